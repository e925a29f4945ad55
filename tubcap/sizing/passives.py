"""Passive devices at their corners"""

import argparse
import json
import math
import re
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ROOT, bench, kits, netlist

FOLDER = ROOT / "build" / "sizing" / "passives"
CORNERS = ("low", "typ", "high")
TEMPERATURES = (-40, 27, 85)
GENERATOR = "python3 -m tubcap.sizing.passives"

SQUARES = (4, 8, 16)
VOLTS = 0.01
FIT_SIDES_UM = (5.0, 10.0, 20.0)
HERTZ = 1e6
TARGET_FF = 250.0
GRID_UM = 0.01
PLATES_AGREE = 0.01
UNITS = 100
SEED = 1
MINUTES = 5


class PassiveError(ValueError):
    pass


def _ratio(table, corner, temp):
    try:
        return table[(corner, temp)] / table[("typ", 27)]
    except KeyError:
        raise PassiveError(f"no value at corner {corner!r} and {temp} C; the corners are {', '.join(CORNERS)} "
                           f"and the temperatures {', '.join(map(str, TEMPERATURES))} C") from None


@dataclass(frozen=True)
class Resistor:
    model: str
    sheet_ohm: dict
    end_ohm: dict
    tc1: dict
    tc2: dict
    width_um: float | None = None
    lower_section: str | None = None
    simulated_tc1: dict | None = None

    def ratio(self, corner, temp):
        """Sheet resistance at (corner, temp) over that at (typ, 27)."""
        return _ratio(self.sheet_ohm, corner, temp)

    def simulated_ratio(self, corner, temp):
        """The same ratio as ngspice gives it, where its coefficient differs from the card's."""
        if self.simulated_tc1 is None:
            return self.ratio(corner, temp)
        return self.ratio(corner, 27) * (1 + self.simulated_tc1[corner] * (temp - 27))


@dataclass(frozen=True)
class Mim:
    model: str
    density_ff_um2: float
    perimeter_ff_um: float
    unit_um: tuple
    unit_ff: dict
    mismatch_pct: float | None
    ground_ff: dict | None = None

    def ratio(self, corner, temp=27):
        """The drawn unit at (corner, temp) over the unit at (typ, 27)."""
        return _ratio(self.unit_ff, corner, temp)


@dataclass(frozen=True)
class Passives:
    kit_name: str
    resistor: Resistor
    mim: Mim


# Fits

def sheet_fit(squares, ohms):
    """Sheet resistance and end resistance, the slope and intercept of R against squares."""
    if len(set(squares)) < 2 or len(squares) != len(ohms):
        raise PassiveError(f"a sheet fit needs two or more lengths with one R each, not {squares} and {ohms}")
    slope, intercept = np.polyfit(np.asarray(squares, float), np.asarray(ohms, float), 1)
    return float(slope), float(intercept)


def temperature_fit(values):
    """First- and second-order coefficients about 27 C of {temp: value}, by a quadratic through the points."""
    if 27 not in values or len(values) < 3:
        raise PassiveError(f"a temperature fit needs 27 C and two more temperatures, not {sorted(values)}")
    temps = sorted(values)
    second, first, nominal = np.polyfit([temp - 27 for temp in temps], [values[temp] for temp in temps], 2)
    return float(first / nominal), float(second / nominal)


def area_fit(sides_um, farads):
    """Area density (fF/um2) and perimeter term (fF/um) of square plates, by least squares without a constant."""
    if len(set(sides_um)) < 2 or len(sides_um) != len(farads):
        raise PassiveError(f"an area fit needs two or more sizes with one C each, not {sides_um} and {farads}")
    sides = np.asarray(sides_um, float)
    femto = np.asarray(farads, float) * 1e15
    (density, perimeter), *_ = np.linalg.lstsq(np.column_stack([sides**2, 4 * sides]), femto, rcond=None)
    worst = max(abs(density * side**2 + perimeter * 4 * side - value) / value for side, value in zip(sides, femto))
    if worst > 0.01:
        raise PassiveError(f"area and perimeter miss a measured size by {100 * worst:.2f} %")
    return float(density), float(perimeter)


def unit_side(density_ff_um2, perimeter_ff_um, target_ff=TARGET_FF, grid_um=GRID_UM, side_range=(2.0, 30.0)):
    """Side of the square unit on the grid whose capacitance is nearest the target, within side_range."""
    if not density_ff_um2 > 0 or not target_ff > 0 or not grid_um > 0:
        raise PassiveError(f"no unit for density {density_ff_um2} fF/um2, target {target_ff} fF, grid {grid_um} um")
    least, most = side_range
    if not 0 < least <= most:
        raise PassiveError(f"side range {side_range} holds no square")

    def farads(side):
        return density_ff_um2 * side**2 + 4 * perimeter_ff_um * side

    # solve the quadratic, then compare its two grid neighbours
    discriminant = (4 * perimeter_ff_um) ** 2 + 4 * density_ff_um2 * target_ff
    ideal = (-4 * perimeter_ff_um + math.sqrt(discriminant)) / (2 * density_ff_um2)
    steps = math.floor(ideal / grid_um + 1e-9)
    low = min(max(round(steps * grid_um, 6), least), most)
    high = min(max(round((steps + 1) * grid_um, 6), least), most)
    return min((low, high), key=lambda side: (abs(farads(side) - target_ff), side))


def spread_pct(values):
    """Standard deviation over mean in percent, or None where every value is the same."""
    if len(values) < 2:
        raise PassiveError(f"a spread needs two or more values, not {len(values)}")
    if len(set(values)) == 1:
        return None
    return 100 * statistics.stdev(values) / statistics.mean(values)


# Runs

def _kit(kit_name):
    kit = kits.load(kit_name)
    if "passives" not in kit.data:
        raise PassiveError(f"kit {kit.name} describes no passives; add a [passives] table to its description")
    return kit


def _number(found, name, what):
    value = found.get(name)
    if value is None or not math.isfinite(value):
        raise PassiveError(f"{what}: {name} is {'missing' if value is None else 'not a number'} in the ngspice output")
    return value


def _section(kit, corner):
    """The kit's own name of a passive corner, the model sections that no other passive corner loads."""
    loaded = {other: [line.split()[-1] for line in bench.models(kit, "tt", res=other, cap=other)] for other in CORNERS}
    others = {word for other in CORNERS if other != corner for word in loaded[other]}
    return "/".join(word for word in loaded[corner] if word not in others) or "/".join(loaded[corner])


def _run(kit, template, name, folder, **context):
    """Render one deck of benches/sizing into a folder of its own, run it and return its figures."""
    text = netlist.environment(kit).get_template(f"sizing/{template}.sp.j2").render(**context)
    deck = netlist.write(text, Path(folder) / name / f"{name}.sp")
    log = bench.run_deck(deck, kit, MINUTES, what=f"{name} on {kit.name}")
    return bench.figures(log)


def _resistor(kit):
    """Model name and drawn width of the kit's bias resistor."""
    table = kit["passives"]
    model, width = kit.device("resistor")["model"], table["resistor_width"]
    if "resistor_widths" in table and width not in table["resistor_widths"]:
        raise PassiveError(f"kit {kit.name} draws {model} only {', '.join(map(str, table['resistor_widths']))} um wide, not {width}")
    if width < table.get("resistor_least_width", 0):
        raise PassiveError(f"{model} can't be {width} um wide on {kit.name}")
    return model, width


def _included(path, section):
    """The files that a section of a model library includes, sections that it calls written out."""
    text = Path(path).read_text()
    match = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", text, re.S | re.M | re.I)
    if not match:
        raise PassiveError(f"{path} has no section {section}")
    for line in match[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if words and words[0].lower() == ".include":
            yield Path(path).parent / words[1]
        elif words and words[0].lower() == ".lib":
            yield from _included(Path(path).parent / words[1], words[2])


def body_card(kit):
    """The temperature words (tc1, tc2, tnom) of the card of the resistor's body element, from the kit's models."""
    model, body = kit.device("resistor")["model"], kit["passives"]["body"]
    library, section = bench.models(kit, "tt")[0].split()[1:3]
    for path in _included(library, section):
        text = re.sub(r"\n\+", " ", path.read_text())
        subcircuit = re.search(rf"^\.subckt\s+{model}\s(.*?)^\.ends", text, re.S | re.M | re.I)
        if not subcircuit:
            continue
        element = re.search(rf"^{body}\s+\S+\s+\S+\s+(\w+)", subcircuit[1], re.M | re.I)
        card = element and re.search(rf"^\.model\s+{element[1]}\s+r\s+(.*)$", subcircuit[1], re.M | re.I)
        if not card:
            raise PassiveError(f"{path}: {model} has no element {body} with a .model card")
        words = re.findall(r"(tc1|tc2|tnom)\s*=\s*(\{[^}]*\}|\S+)", card[1], re.I)
        if not any(name.lower() == "tc1" for name, _ in words):
            raise PassiveError(f"{path}: the card of {model}'s body gives no tc1")
        return " ".join(f"{name.lower()}={value}" for name, value in words)
    raise PassiveError(f"no file of section {section} in {library} holds the subcircuit {model}")


def body_ratios(kit, corner, folder, temperatures=TEMPERATURES):
    """{temp: R over R at 27 C} of a constant resistor with the body card's temperature coefficients."""
    model = kit.device("resistor")["model"]
    found = _run(kit, "resistor_body", f"resistor-body-{corner}", folder, model=model, corner=corner,
                 card=body_card(kit), volts=VOLTS, temperatures=temperatures,
                 models=bench.models(kit, "tt", res=corner, cap=corner))
    ohms = {temp: _number(found, f"ohm_{index}", f"{model} body card at {corner}, {temp} C")
            for index, temp in enumerate(temperatures, 1)}
    return {temp: value / ohms[27] for temp, value in ohms.items()}


def resistances(kit_name, squares, corner="typ", folder=FOLDER, temperatures=TEMPERATURES):
    """{(temp, squares): ohm} of the kit's bias resistor, one run at a resistor corner."""
    kit = _kit(kit_name)
    model, width = _resistor(kit)
    least = kit["passives"]["resistor_least_length"]
    lengths = [round(count * width, 6) for count in squares]
    if min(lengths) < least:
        raise PassiveError(f"{model} on {kit.name} is at least {least} um long, not {min(lengths)}")
    cards = [kit["passives"]["resistor_card"].format(model=model, width=width, width_name=f"{width:.2f}".replace(".", "p"),
                                                     length=length) for length in lengths]
    found = _run(kit, "resistor", f"resistor-{corner}", folder, model=model, corner=corner, cards=cards, volts=VOLTS,
                 temperatures=temperatures, models=bench.models(kit, "tt", res=corner, cap=corner))
    return {(temp, count): _number(found, f"ohm_{step}_{index}", f"{model} at {corner}, {temp} C, {count} squares")
            for step, temp in enumerate(temperatures, 1) for index, count in enumerate(squares, 1)}


def _capacitances(kit, corner, sides, temperatures, folder, name):
    """{(temp, side): {top, bottom, plates}} in farad: the top plate driven with the bottom at ground, the other
    way round, and both plates driven together."""
    model = kit.device("mim")["model"]
    least, most = kit["passives"]["mim_side"]
    if not all(least <= side <= most for side in sides):
        raise PassiveError(f"{model} sides on {kit.name} are {least} um to {most} um, not {sides}")
    cards = [kit["passives"]["mim_card"].format(model=model, width=side, length=side) for side in sides]
    found = _run(kit, "mim", name, folder, model=model, corner=corner, cards=cards, hertz=f"{HERTZ:g}",
                 temperatures=temperatures, models=bench.models(kit, "tt", res=corner, cap=corner))
    measured = {}
    for step, temp in enumerate(temperatures, 1):
        for index, side in enumerate(sides, 1):
            what = f"{model} {side} um at {corner}, {temp} C"
            top, bottom, plates = (_number(found, f"{plate}_{step}_{index}", what) for plate in ("top", "bottom", "plates"))
            if not top > 0:
                raise PassiveError(f"{what}: the capacitance is {top} F")
            # refuse plates that disagree, since a unit must read the same either way round
            if abs(top - bottom) > PLATES_AGREE * top:
                raise PassiveError(f"{what}: {top * 1e15:.4f} fF from the top plate and {bottom * 1e15:.4f} fF from the bottom")
            measured[(temp, side)] = {"top": top, "bottom": bottom, "plates": plates}
    return measured


def _mismatch(kit, side, folder):
    model = kit.device("mim")["model"]
    card = kit["passives"]["mim_card"].format(model=model, width=side, length=side)
    found = _run(kit, "mim_mismatch", "mim-mismatch", folder, model=model, card=card, count=UNITS, seed=SEED,
                 hertz=f"{HERTZ:g}", models=bench.models(kit, "tt", mismatch=True))
    return [_number(found, f"unit_{index}", f"{model} unit {index} with mismatch") for index in range(1, UNITS + 1)]


def measure(kit_name, folder=FOLDER, jobs=2):
    """Measure the kit's bias resistor and MIM unit in ngspice, write folder/KIT.json and return them."""
    kit = _kit(kit_name)
    if jobs < 1:
        raise PassiveError(f"jobs must be 1 or more, not {jobs}")
    folder = Path(folder)
    runs = folder / kit.name
    model, width = _resistor(kit)
    mim_model = kit.device("mim")["model"]

    # run the resistor corners beside the MIM fit, then the unit's corners and its mismatch
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        fit = pool.submit(_capacitances, kit, "typ", FIT_SIDES_UM, (27,), runs, "mim-fit")
        ohms = {corner: pool.submit(resistances, kit.name, SQUARES, corner, runs) for corner in CORNERS}
        cards = {corner: pool.submit(body_ratios, kit, corner, runs) for corner in CORNERS} \
            if "body" in kit["passives"] else {}
        fitted = fit.result()
        density, perimeter = area_fit(FIT_SIDES_UM, [fitted[(27, side)]["top"] for side in FIT_SIDES_UM])
        side = unit_side(density, perimeter, TARGET_FF, GRID_UM, tuple(kit["passives"]["mim_side"]))
        units = {corner: pool.submit(_capacitances, kit, corner, (side,), TEMPERATURES, runs, f"mim-{corner}")
                 for corner in CORNERS}
        spread = pool.submit(_mismatch, kit, side, runs)
        ohms = {corner: job.result() for corner, job in ohms.items()}
        cards = {corner: job.result() for corner, job in cards.items()}
        units = {corner: job.result() for corner, job in units.items()}
        samples = spread.result()

    # fit sheet and end at each corner and temperature, then the sheet's temperature coefficients
    # ngspice applies no tc1 or tc2 to a resistor whose value is an expression of node voltages. The
    # SKY130 res_xhigh_po body is one, so its simulated sheet is flat over temperature and is scaled
    # here by its own card's coefficients instead; the flat figure is kept as simulated_tc1.
    sheet, end, tc1, tc2, record = {}, {}, {}, {}, {}
    simulated = {} if cards else None
    for corner in CORNERS:
        for temp in TEMPERATURES:
            values = [ohms[corner][(temp, count)] for count in SQUARES]
            sheet[(corner, temp)], end[(corner, temp)] = sheet_fit(SQUARES, values)
            record[(corner, temp)] = values
        if cards:
            simulated[corner] = temperature_fit({temp: sheet[(corner, temp)] for temp in TEMPERATURES})[0]
            for temp in TEMPERATURES:
                sheet[(corner, temp)] = sheet[(corner, 27)] * cards[corner][temp]
        tc1[corner], tc2[corner] = temperature_fit({temp: sheet[(corner, temp)] for temp in TEMPERATURES})
    lower = min(CORNERS, key=lambda corner: sheet[(corner, 27)])

    # take the unit at each corner, and the plate-to-ground parasitics at typical
    unit_ff = {(corner, temp): units[corner][(temp, side)]["top"] * 1e15 for corner in CORNERS for temp in TEMPERATURES}
    typical = units["typ"][(27, side)]
    ground = {"top": (typical["plates"] + typical["top"] - typical["bottom"]) / 2 * 1e15,
              "bottom": (typical["plates"] - typical["top"] + typical["bottom"]) / 2 * 1e15}

    passives = Passives(
        kit.name,
        Resistor(model, sheet, end, tc1, tc2, width, _section(kit, lower), simulated),
        Mim(mim_model, density, perimeter, (side, side), unit_ff, spread_pct(samples), ground),
    )
    _write(passives, folder, {
        "squares": list(SQUARES), "volts": VOLTS, "ohm": _nested(record),
        "fit_sides_um": list(FIT_SIDES_UM), "fit_ff": {f"{side:g}": fitted[(27, side)]["top"] * 1e15 for side in FIT_SIDES_UM},
        "sections": {corner: _section(kit, corner) for corner in CORNERS},
        "body_card": body_card(kit) if cards else None,
        "mismatch_units": UNITS, "seed": SEED, "hertz": HERTZ,
    })
    return passives


# Files

def _nested(table):
    return {corner: {str(temp): table[(corner, temp)] for temp in TEMPERATURES} for corner in CORNERS}


def _write(passives, folder, record):
    resistor, mim = passives.resistor, passives.mim
    data = {
        "generator": GENERATOR,
        "kit": passives.kit_name,
        "resistor": {
            "model": resistor.model, "width_um": resistor.width_um, "lower_section": resistor.lower_section,
            "sheet_ohm": _nested(resistor.sheet_ohm), "end_ohm": _nested(resistor.end_ohm),
            "tc1": dict(resistor.tc1), "tc2": dict(resistor.tc2), "simulated_tc1": resistor.simulated_tc1,
        },
        "mim": {
            "model": mim.model, "density_ff_um2": mim.density_ff_um2, "perimeter_ff_um": mim.perimeter_ff_um,
            "unit_um": list(mim.unit_um), "unit_ff": _nested(mim.unit_ff), "mismatch_pct": mim.mismatch_pct,
            "ground_ff": mim.ground_ff,
        },
        "record": record,
    }
    # keep the generator on the first line, so the file says what wrote it
    text = json.dumps(data, indent=1)
    path = Path(folder) / f"{passives.kit_name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("{" + text[1:].lstrip() + "\n")
    return path


def _get(data, *keys):
    for key in keys:
        if not isinstance(data, dict) or key not in data:
            raise PassiveError(f"no {'.'.join(keys)}")
        data = data[key]
    return data


def _checked(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PassiveError(f"{name} is {value!r}, not a number")
    return float(value)


def _float(data, *keys):
    return _checked(_get(data, *keys), ".".join(keys))


def _text(data, *keys):
    value = _get(data, *keys)
    if not isinstance(value, str) or not value:
        raise PassiveError(f"{'.'.join(keys)} is {value!r}, not a name")
    return value


def _table(data, *keys):
    return {(corner, temp): _float(data, *keys, corner, str(temp)) for corner in CORNERS for temp in TEMPERATURES}


def load(kit_name, folder=FOLDER):
    """The passives that measure wrote for the kit."""
    path = Path(folder) / f"{kit_name}.json"
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise PassiveError(f"{path} is missing; run {GENERATOR} --kit {kit_name}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PassiveError(f"{path} is not JSON: {error}") from None
    try:
        if _text(data, "generator") != GENERATOR:
            raise PassiveError(f"generator is {data['generator']!r}, not {GENERATOR!r}")
        if _text(data, "kit") != kit_name:
            raise PassiveError(f"kit is {data['kit']!r}, not {kit_name!r}")
        mismatch = _get(data, "mim", "mismatch_pct")
        simulated = _get(data, "resistor", "simulated_tc1")
        unit = _get(data, "mim", "unit_um")
        if not isinstance(unit, list) or len(unit) != 2:
            raise PassiveError(f"mim.unit_um is {unit!r}, not a width and a length")
        unit = tuple(_checked(value, "mim.unit_um") for value in unit)
        resistor = Resistor(
            _text(data, "resistor", "model"), _table(data, "resistor", "sheet_ohm"), _table(data, "resistor", "end_ohm"),
            {corner: _float(data, "resistor", "tc1", corner) for corner in CORNERS},
            {corner: _float(data, "resistor", "tc2", corner) for corner in CORNERS},
            _float(data, "resistor", "width_um"), _text(data, "resistor", "lower_section"),
            None if simulated is None else {corner: _float(data, "resistor", "simulated_tc1", corner) for corner in CORNERS},
        )
        mim = Mim(
            _text(data, "mim", "model"), _float(data, "mim", "density_ff_um2"), _float(data, "mim", "perimeter_ff_um"),
            unit,
            _table(data, "mim", "unit_ff"),
            None if mismatch is None else _float(data, "mim", "mismatch_pct"),
            {plate: _float(data, "mim", "ground_ff", plate) for plate in ("top", "bottom")},
        )
    except PassiveError as error:
        raise PassiveError(f"{path}: {error}") from None
    return Passives(kit_name, resistor, mim)


# Tables

def table(passives):
    """The measured passives of one kit as printed tables."""
    resistor, mim = passives.resistor, passives.mim
    width = "" if resistor.width_um is None else f", {resistor.width_um:g} um wide"
    lines = [f"{passives.kit_name}: {resistor.model}{width}, lower sheet at kit corner {resistor.lower_section}", ""]
    heads = "".join(f"{f'sheet {temp} C':>13}" for temp in TEMPERATURES) + f"{'end 27 C':>11}{'tc1 1/K':>12}{'tc2 1/K2':>12}"
    lines.append(f"{'corner':8}{heads}")
    for corner in CORNERS:
        sheets = "".join(f"{resistor.sheet_ohm[(corner, temp)]:13.2f}" for temp in TEMPERATURES)
        lines.append(f"{corner:8}{sheets}{resistor.end_ohm[(corner, 27)]:11.2f}{resistor.tc1[corner]:12.3e}{resistor.tc2[corner]:12.3e}")
    lines.append(f"{'ratio':8}" + "".join(f"{resistor.ratio('low', temp):13.4f}" for temp in TEMPERATURES) + "   (low over typ at 27 C)")
    if resistor.simulated_tc1 is not None:
        flat = ", ".join(f"{corner} {resistor.simulated_tc1[corner]:.2e}" for corner in CORNERS)
        lines.append(f"sheet over temperature from the body's own card; ngspice simulates tc1 of {flat} 1/K")
    lines += ["", f"{mim.model}: {mim.density_ff_um2:.4f} fF/um2 and {mim.perimeter_ff_um:.4f} fF/um, "
              f"unit {mim.unit_um[0]:g} um by {mim.unit_um[1]:g} um", ""]
    lines.append(f"{'corner':8}" + "".join(f"{f'unit {temp} C':>13}" for temp in TEMPERATURES) + f"{'ratio 27 C':>12}")
    for corner in CORNERS:
        units = "".join(f"{mim.unit_ff[(corner, temp)]:13.3f}" for temp in TEMPERATURES)
        lines.append(f"{corner:8}{units}{mim.ratio(corner):12.4f}")
    mismatch = "none in the kit's model" if mim.mismatch_pct is None else f"{mim.mismatch_pct:.4f} %"
    lines.append(f"unit mismatch sigma(C)/C: {mismatch}")
    if mim.ground_ff == {"top": 0.0, "bottom": 0.0}:
        lines.append("plate to ground at typ, 27 C: none in the kit's model (both plates driven together draw no current)")
    elif mim.ground_ff is not None:
        lines.append(f"plate to ground at typ, 27 C: top {mim.ground_ff['top']:.4f} fF, bottom {mim.ground_ff['bottom']:.4f} fF")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Measure the kits' passives at their corners in ngspice.")
    parser.add_argument("--kit", action="append", required=True, help="kit name; give it again for more kits")
    parser.add_argument("--out", type=Path, default=FOLDER, help="folder of the runs and the KIT.json files")
    options = parser.parse_args(argv)
    started = time.monotonic()
    for kit_name in options.kit:
        begun = time.monotonic()
        print(f"measuring {kit_name} in {options.out}", flush=True)
        passives = measure(kit_name, options.out)
        print(table(passives))
        print(f"{kit_name}: {time.monotonic() - begun:.1f} s wall\n", flush=True)
    print(f"all kits: {time.monotonic() - started:.1f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
