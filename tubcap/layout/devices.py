"""Device wrapper over the kit's Magic generator"""

import hashlib
from dataclasses import dataclass, field
from pathlib import Path

from .magic import Box, Script, fresh, merged, read_mag, rules, run

# Magic types of a generated device when no kit is given
PLAIN = {"device_diffusion": {"nmos": ["ndiff", "nmos"], "pmos": ["pdiff", "pmos"]}, "device_metal1": ["metal1"]}


@dataclass
class Device:
    """One transistor with its nets, as it will be drawn."""

    name: str
    kind: str
    w: float
    l: float
    drain: str
    gate: str
    source: str
    body: str

    @property
    def key(self):
        return (self.kind, round(self.w, 4), round(self.l, 4))


@dataclass
class Shape:
    """A generated device cell and where its terminals lie, in microns about its origin."""

    cell: str
    box: Box
    diffusion: Box
    source: Box
    drain: Box
    gate: Box
    shapes: dict = field(default_factory=dict)


def cell_name(kit, key):
    kind, w, l = key
    digest = hashlib.sha1(f"{kit.name} {kind} {w} {l}".encode()).hexdigest()[:6]
    return f"tubcap_{kind}_w{w:g}_l{l:g}_{digest}".replace(".", "p")


def generate(kit, devices, folder):
    """Draw each distinct device once with the kit's generator and read back its terminals."""
    folder = Path(folder)
    options = rules(kit, "magic", {"device_options": str})["device_options"]
    keys = sorted({device.key for device in devices})
    script = Script("generated")
    for index, key in enumerate(keys):
        kind, w, l = key
        generator = kit.device(kind)["generator"]
        script.add("box 0 0 0 0")
        script.add(f"magic::gencell {generator} device{index} w {w} l {l} {options}")
        script.add(f"puts \"GENERATED {index} [instance list celldef device{index}]\"")
    script.add("writeall force")
    scratch = fresh(folder / "generator")
    output = run(kit, script, scratch, "generate")
    made = {words[1]: words[2] for words in (line.split() + [""] for line in output.splitlines() if line.startswith("GENERATED "))}
    shapes = {}
    for index, key in enumerate(keys):
        if not made.get(str(index)):
            raise ValueError(f"the generator made no cell for {key}; see {scratch / 'generate.log'}")
        generated = scratch / f"{made[str(index)]}.mag"
        named = folder / f"{cell_name(kit, key)}.mag"
        named.write_text(generated.read_text())
        shapes[key] = measure(named, key[0], kit)
    return shapes


def measure(path, kind, kit=None):
    """Read a generated device back: its outline, one diffusion and three metal 1 terminals.

    The kit names the Magic types that make up the diffusion and the metal 1. A contact type that
    carries metal 1 must be listed too, because on a kit without local interconnect the metal 1
    is drawn in pieces around the contacts.
    """
    types = rules(kit, "magic", {"device_diffusion": dict, "device_metal1": list}) if kit else PLAIN
    if kind not in types["device_diffusion"]:
        raise ValueError(f"no diffusion types for a {kind} device in [magic] device_diffusion")
    drawn = read_mag(path)
    diffusion = merged([box for layer in types["device_diffusion"][kind] for box in drawn.get(layer, [])])
    pieces = sorted(merged([box for layer in types["device_metal1"] for box in drawn.get(layer, [])]), key=lambda box: (box.y0, box.x0))
    if len(diffusion) != 1 or len(pieces) != 3:
        raise ValueError(f"{path.name}: expected one diffusion and three metal 1 terminals, found {len(diffusion)} and {len(pieces)}")
    gate, first, second = pieces
    source, drain = sorted((first, second), key=lambda box: box.x0)
    every = [box for layer, boxes in drawn.items() if layer not in ("checkpaint", "properties") for box in boxes]
    outline = every[0]
    for box in every[1:]:
        outline = outline.union(box)
    return Shape(path.stem, outline, diffusion[0], source, drain, gate, drawn)
