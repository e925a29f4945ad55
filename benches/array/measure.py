"""Group capacitance of a MIM array, drawn against extracted"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tubcap import bench, kits, netlist  # noqa: E402

HERTZ = 1e6
RUNS = ROOT / "build" / "runs"


class MeasureError(RuntimeError):
    pass


def subcircuit(text, where):
    """Name and ports of the one .subckt in a netlist."""
    heads = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    if len(heads) != 1 or len(heads[0]) < 3:
        raise MeasureError(f"{where} holds {len(heads)} subcircuits with ports, not one")
    if not re.search(r"^\.ends\b", text, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"{where} has no .ends")
    return heads[0][1], heads[0][2:]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        return path.read_text()
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not text") from None


def groups_of(text, kit_name, where):
    """{(top, bottom): unit count} of the MIM cards whose plates differ; dummies with both plates on one net are left out."""
    found = {}
    for card in netlist.capacitors(text, kit_name):
        if card["top"] != card["bottom"]:
            key = (card["top"], card["bottom"])
            found[key] = found.get(key, 0) + 1
    if not found:
        raise MeasureError(f"{where} has no MIM group between two nets")
    return found


def figure_name(top, bottom):
    return f"c_{top}_{bottom}".lower()


def deck(kit, cell, ports, cell_netlist, pairs, models=None):
    groups = []
    for index, (top, bottom) in enumerate(pairs, start=1):
        wired = [f"top{index}" if port == top else f"bottom{index}" if port == bottom else "0" for port in ports]
        groups.append({"ports": wired, "figure": figure_name(top, bottom)})
    return netlist.render_bench("array/capacitance", kit.name, cell=cell, models=models or bench.models(kit, "tt"),
                                cell_netlist=cell_netlist.strip(), groups=groups, hertz=f"{HERTZ:g}")


def capacitances(log, pairs):
    """{(top, bottom): fF} from an ngspice log; a group without a positive number fails."""
    found = bench.figures(log)
    values = {}
    for pair in pairs:
        value = found.get(figure_name(*pair))
        if value is None or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"no capacitance for {pair[0]} to {pair[1]} in the ngspice output (read {value})")
        values[pair] = value * 1e15
    return values


def simulate(kit, cell, ports, cell_netlist, pairs, folder, name, models=None):
    text = deck(kit, cell, ports, cell_netlist, pairs, models)
    path = netlist.write(text, Path(folder) / f"{name}.sp")
    print(f"{kit.name}: running {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}", flush=True)
    try:
        log = bench.run_deck(path, kit, minutes=5, what=f"{name} on {kit.name}")
    except bench.SimulationFailed as error:
        raise MeasureError(str(error)) from None
    return capacitances(log, pairs)


def compare(drawn, extracted):
    """Rows of group, drawn fF, extracted fF, difference fF and %, and the row of the largest difference in %."""
    rows = []
    for pair in drawn:
        difference = extracted[pair] - drawn[pair]
        rows.append((pair, drawn[pair], extracted[pair], difference, 100 * difference / drawn[pair]))
    worst = max(rows, key=lambda row: (abs(row[4]), row[0]))
    return rows, worst


def ratio_errors(drawn, extracted):
    """{group: % error of its ratio to the largest group, extracted against drawn}, and the group of the largest error."""
    largest = max(drawn, key=lambda pair: (drawn[pair], pair))
    errors = {}
    for pair in drawn:
        if pair != largest:
            errors[pair] = 100 * ((extracted[pair] / extracted[largest]) / (drawn[pair] / drawn[largest]) - 1)
    if not errors:
        raise MeasureError("a ratio needs two groups or more")
    worst = max(errors, key=lambda pair: (abs(errors[pair]), pair))
    return errors, worst


def measure(kit_name, schematic, extracted, folder=None, models=None, table=True):
    """Each group drawn and extracted. models replaces the kit's typical models, as the sign-off's header does."""
    kit = kits.load(kit_name)
    schematic_text, extracted_text = read(schematic), read(extracted)

    # match the two netlists
    cell, ports = subcircuit(schematic_text, schematic)
    extracted_cell, extracted_ports = subcircuit(extracted_text, extracted)
    if (extracted_cell, extracted_ports) != (cell, ports):
        raise MeasureError(f"{extracted} is {extracted_cell} ({' '.join(extracted_ports)}), not {cell} ({' '.join(ports)})")
    drawn_groups = groups_of(schematic_text, kit.name, schematic)
    extracted_groups = groups_of(extracted_text, kit.name, extracted)
    if extracted_groups != drawn_groups:
        raise MeasureError(f"{extracted} has the groups {extracted_groups}, the schematic {drawn_groups}")
    pairs = sorted(drawn_groups)
    for top, bottom in pairs:
        if top not in ports or bottom not in ports:
            raise MeasureError(f"the plates {top} and {bottom} are not both ports of {cell}")

    # measure both netlists
    folder = Path(folder) if folder else RUNS / f"array-{cell}-{kit.name}"
    drawn = simulate(kit, cell, ports, schematic_text, pairs, folder, f"{cell}-drawn", models)
    found = simulate(kit, cell, ports, extracted_text, pairs, folder, f"{cell}-extracted", models)
    rows, worst = compare(drawn, found)
    errors, worst_ratio = ratio_errors(drawn, found)

    # print the table and the figures
    if table:
        print_table(rows, drawn_groups)
    for pair, before, after, difference, percent in rows:
        name = figure_name(*pair)
        print(f"{name}_drawn_ff = {before:.4f}")
        print(f"{name}_extracted_ff = {after:.4f}")
        print(f"{name}_difference_pct = {percent:.4f}")
    print(f"worst_difference_pct = {worst[4]:.4f}")
    print(f"ratio_error_pct = {errors[worst_ratio]:.4f}")
    return rows, worst


def print_table(rows, drawn_groups):
    print(f"{'group':24}{'units':>6}{'drawn fF':>12}{'extracted fF':>14}{'difference fF':>15}{'difference %':>14}")
    for pair, before, after, difference, percent in rows:
        print(f"{pair[0] + ' to ' + pair[1]:24}{drawn_groups[pair]:6d}{before:12.2f}{after:14.2f}{difference:15.2f}{percent:14.2f}")


def signoff_inputs(environment=None):
    """The extracted netlist, run folder and model lines that signoff hands a bench command."""
    environment = os.environ if environment is None else environment
    missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_TEMP") if not environment.get(name)]
    if missing:
        raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
    try:
        temp = float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP is {environment['SIGNOFF_TEMP']!r}, not a number") from None
    models = [f".include {environment['SIGNOFF_HEADER']}", f".temp {temp:g}"]
    return environment["SIGNOFF_NETLIST"], environment["SIGNOFF_DIR"], models


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True, help="kit name, sky130 or sg13g2")
    parser.add_argument("--schematic", required=True, help="the rendered cell netlist")
    parser.add_argument("--extracted", help="the netlist that signoff extract wrote")
    parser.add_argument("--folder", help="run folder (default build/runs/array-CELL-KIT)")
    parser.add_argument("--signoff", action="store_true",
                        help="run as a sign-off bench: the extracted netlist, models, temperature and folder from signoff's environment")
    args = parser.parse_args(argv)
    try:
        if args.signoff:
            measure(args.kit, args.schematic, *signoff_inputs(), table=False)
        elif not args.extracted:
            raise MeasureError("--extracted is needed outside a sign-off run")
        else:
            measure(args.kit, args.schematic, args.extracted, args.folder)
    except (MeasureError, kits.UnknownKit, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
