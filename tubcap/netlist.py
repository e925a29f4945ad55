"""Cell and bench netlists"""

import re
import tomllib
from pathlib import Path

import jinja2

from . import ROOT, kits

CELLS = ROOT / "cells"
BENCHES = ROOT / "benches"


def _number(value):
    return f"{value:.6g}"


def _card(kit):
    """The global that writes one device card in the kit's own form."""
    form = kit["netlist"]

    def mos(name, kind, drain, gate, source, body, size):
        """One card, or one card a unit where size has m units, so that every unit draws its own mismatch."""
        unit, fingers = form["unit"], form["fingers"]
        words = [drain, gate, source, body, kit.device(kind)["model"], f"w={_number(size['w'])}{unit}", f"l={_number(size['l'])}{unit}"]
        if size.get("nf", 1) != 1:
            words.append(f"{fingers}={size['nf']}")
        count = size.get("m", 1)
        names = [f"{form['prefix']}{name}"] if count == 1 else [f"{form['prefix']}{name}_{index}" for index in range(1, count + 1)]
        return "\n".join(" ".join([one, *words]) for one in names)

    return mos


def _mim_card(kit):
    """The global that writes one MIM card in the kit's own form, top plate first."""

    def mim(name, top, bottom, size):
        """One card, or one card a unit where size has m units, as the layout draws each unit apart."""
        form = kit["netlist"]
        words = kit["passives"]["mim_card"].format(model=kit.device("mim")["model"], width=_number(size["w"]), length=_number(size["l"]))
        count = size.get("m", 1)
        names = [f"{form['prefix']}{name}"] if count == 1 else [f"{form['prefix']}{name}_{index}" for index in range(1, count + 1)]
        return "\n".join(f"{one} {top} {bottom} {words}" for one in names)

    return mim


def _resistor_card(kit):
    """The global that writes resistor cards in the kit's own form, one card a segment in series."""

    def res(name, plus, minus, body, size, device="resistor"):
        """A chain of size's m segments from plus to minus, each a card of its own as the layout draws it."""
        form, width = kit["netlist"], size["w"]
        words = kit["passives"]["resistor_card"].format(model=kit.device(device)["model"], width=_number(width),
                                                        width_name=f"{width:.2f}".replace(".", "p"), length=_number(size["l"]))
        count = size.get("m", 1)
        nets = [plus, *(f"{name.lower()}_{index}" for index in range(1, count)), minus]
        names = [f"{form['prefix']}{name}"] if count == 1 else [f"{form['prefix']}{name}_{index}" for index in range(1, count + 1)]
        return "\n".join(f"{one} {nets[index]} {nets[index + 1]} {body} {words}" for index, one in enumerate(names))

    return res


def environment(kit):
    loader = jinja2.FileSystemLoader([str(CELLS), str(BENCHES)])
    env = jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                             trim_blocks=True, lstrip_blocks=True)
    env.globals.update(kit=kit, mos=_card(kit), mim=_mim_card(kit), res=_resistor_card(kit), one=lambda size: {**size, "m": 1},
                       sizes_of=lambda cell: sizes(cell, kit))
    return env


def sizes(cell, kit):
    """The cell's per-kit sizes.

    A file that names a hand-sizing result in sizing takes that result's devices for the kit as well,
    each as w, l and m units, under the names that the result gives them.
    """
    path = CELLS / cell / "sizes.toml"
    where = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    with path.open("rb") as stream:
        table = tomllib.load(stream)
    if kit.name not in table:
        raise KeyError(f"{where} has no sizes for kit {kit.name}")
    found = dict(table[kit.name])
    if "sizing" in table:
        source = ROOT / table["sizing"]
        with source.open("rb") as stream:
            chosen = tomllib.load(stream)
        if kit.name not in chosen:
            raise KeyError(f"{table['sizing']} has no devices for kit {kit.name}")
        for role, device in chosen[kit.name].items():
            if role in found:
                raise KeyError(f"{where} sizes {role}, which {table['sizing']} sizes already")
            found[role] = {"w": device["w"], "l": device["l"], "m": device["units"]}
    return found


def render_cell(cell, kit_name):
    kit = kits.load(kit_name)
    template = environment(kit).get_template(f"{cell}/{cell}.spice.j2")
    return template.render(size=sizes(cell, kit))


def render_bench(bench, kit_name, **context):
    kit = kits.load(kit_name)
    return environment(kit).get_template(f"{bench}.sp.j2").render(**context)


def write(text, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path


def _value(word, unit):
    text = word.split("=", 1)[1]
    if unit and text.endswith(unit):
        text = text[: -len(unit)]
    return float(text)


def transistors(text, kit_name):
    """The MOS cards of a rendered cell as dicts of name, kind, nets, w, l and the device that a unit belongs to."""
    kit = kits.load(kit_name)
    models = {kit.device(kind)["model"]: kind for kind in ("nmos", "pmos")}
    unit, fingers = kit["netlist"]["unit"], kit["netlist"]["fingers"]
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or words[5] not in models:
            continue
        settings = {word.split("=")[0].lower(): word for word in words[6:] if "=" in word}
        for key in (fingers, "m"):
            if key in settings and _value(settings[key], "") != 1:
                raise ValueError(f"{words[0]}: the layout draws one finger a unit and each unit as a card of its own")
        name = words[0][len(kit["netlist"]["prefix"]):]
        found.append({
            "name": name, "kind": models[words[5]],
            "drain": words[1], "gate": words[2], "source": words[3], "body": words[4],
            "w": _value(settings["w"], unit), "l": _value(settings["l"], unit),
            "unit_of": name.rsplit("_", 1)[0] if re.search(r"_\d+$", name) else "",
        })
    return found


def capacitors(text, kit_name):
    """The MIM cards of a rendered cell as dicts of name, top, bottom, w, l and the device that a unit belongs to."""
    kit = kits.load(kit_name)
    model, unit = kit.device("mim")["model"], kit["netlist"]["unit"]
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or words[3] != model:
            continue
        settings = {word.split("=")[0].lower(): word for word in words[4:] if "=" in word}
        if "m" in settings and _value(settings["m"], "") != 1:
            raise ValueError(f"{words[0]}: the layout draws each unit as a card of its own")
        if "w" not in settings or "l" not in settings:
            raise ValueError(f"{words[0]}: a MIM card needs w and l")
        name = words[0][len(kit["netlist"]["prefix"]):]
        found.append({
            "name": name, "top": words[1], "bottom": words[2],
            "w": _value(settings["w"], unit), "l": _value(settings["l"], unit),
            "unit_of": name.rsplit("_", 1)[0] if re.search(r"_\d+$", name) else "",
        })
    return found
