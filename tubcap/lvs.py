"""KLayout LVS with the kit's own deck, on every layout built for a kit

The kit's runner extracts the GDS and compares it with a copy of the cell's schematic written in the
cards that its reader takes, with the devices that the recipe draws and the schematic doesn't (the
shorted end dummies) added, since the deck does not drop them. A cell passes only when the runner
ends, its summary says PASS, and its report reads back with the top cell and every device and net
matched.
"""

import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, kits
from .build import BUILD, cells, recipe
from .netlist import _value


class LvsError(Exception):
    pass


@dataclass
class Result:
    cell: str
    passed: bool
    lines: list = field(default_factory=list)


def load_kit(name):
    try:
        kit = kits.load(name)
    except kits.UnknownKit as error:
        raise LvsError(str(error)) from None
    if "lvs" not in kit.data:
        raise LvsError(f"kit {kit.name} describes no KLayout LVS deck")
    for key in ("runner", "mode", "cards"):
        if key not in kit["lvs"]:
            raise LvsError(f"kit {kit.name} gives no lvs.{key}")
    return kit


def _size(words, key, unit, name):
    found = [word for word in words if word.lower().startswith(f"{key}=")]
    if len(found) != 1:
        raise LvsError(f"{name}: needs one {key}=")
    try:
        return _value(found[0], unit)
    except ValueError:
        raise LvsError(f"{name}: can't read {found[0]}") from None


def deck_netlist(text, kit, extra=()):
    """The schematic text in the deck's cards, with the devices of extra added to its one subcircuit.

    Each kit device called by an X card becomes the element letter that [lvs] cards gives its model; a
    diode also gets its area and perimeter, and a resistor must give its two ends, its body, w and l. A
    call of anything else, an element card of the schematic's own, or a schematic with other than one
    subcircuit can't be written.
    """
    letters, unit = kit["lvs"]["cards"], kit["netlist"]["unit"]
    lines, subcircuits, ended = [], 0, 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            lines.append(line)
            continue
        head = words[0].lower()
        if head == ".subckt":
            subcircuits += 1
            lines.append(line)
            continue
        if head == ".ends":
            for index, device in enumerate(extra, 1):
                model = kit.device(device.kind)["model"]
                if letters.get(model) != "M":
                    raise LvsError(f"drawn device {device.name}: {model} is no MOS of the deck")
                lines.append(f"MDUMMY{index} {device.drain} {device.gate} {device.source} {device.body} {model} "
                             f"w={device.w:g}{unit} l={device.l:g}{unit}")
            ended += 1
            lines.append(line)
            continue
        if not head.startswith("x"):
            raise LvsError(f"line {number}: only kit devices called by X cards are written, not {words[0]}")
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise LvsError(f"line {number}: a card needs nets and a model: {line.strip()}")
        model, nets, settings = plain[-1], plain[:-1], [word for word in words[1:] if "=" in word]
        if model not in letters:
            raise LvsError(f"line {number}: the deck's cards name no letter for {model}")
        letter, name = letters[model], words[0][1:]
        if letter == "D":
            w, l = _size(settings, "w", unit, words[0]), _size(settings, "l", unit, words[0])
            settings = [*settings, f"a={w * l:.6g}p", f"p={2 * (w + l):.6g}{unit}"]
        if letter == "R":
            if len(nets) != 3:
                raise LvsError(f"line {number}: a resistor card needs its two ends and its body, not {len(nets)} nets")
            for key in ("w", "l"):
                if _size(settings, key, unit, words[0]) <= 0:
                    raise LvsError(f"{words[0]}: {key} must be more than 0")
        lines.append(" ".join([f"{letter}{name}", *nets, model, *settings]))
    if subcircuits != 1 or ended != 1:
        raise LvsError(f"the schematic must hold one subcircuit, not {subcircuits} opened and {ended} closed")
    return "\n".join(lines) + "\n"


SUMMARY = re.compile(r"\|\s*Status\s*\|\s*(\S+)\s*\|")


def summary(output):
    """The runner's status word, PASS or FAIL."""
    found = SUMMARY.findall(output)
    if len(found) != 1 or found[0] not in ("PASS", "FAIL"):
        raise LvsError(f"the runner's summary has {len(found)} status lines ({', '.join(found) or 'none'}), not one PASS or FAIL")
    return found[0]


def verdict(report, top):
    """(passed, lines) from the runner's .lvsdb: the top cell compared and every device and net matched."""
    import klayout.db as db

    report = Path(report)
    if not report.is_file():
        raise LvsError(f"no report {report}")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(report))
    except Exception as error:
        raise LvsError(f"the report {report.name} can't be read ({error})") from None
    xref = lvs.xref()
    if xref is None or lvs.netlist() is None or lvs.reference is None:
        raise LvsError(f"the report {report.name} holds no comparison")
    pairs = [pair for pair in xref.each_circuit_pair()
             if pair.first() and pair.second() and pair.first().name.lower() == pair.second().name.lower() == top.lower()]
    if len(pairs) != 1:
        raise LvsError(f"the report {report.name} compares no top cell {top}")
    pair = pairs[0]
    layout, schematic = pair.first(), pair.second()
    counts = (sum(1 for _ in layout.each_device()), sum(1 for _ in schematic.each_device()))
    if min(counts) == 0:
        raise LvsError(f"the comparison of {top} holds {counts[0]} layout and {counts[1]} schematic devices")
    match = db.NetlistCrossReference.Match
    lines = []
    for device in xref.each_device_pair(pair):
        if device.status() != match:
            drawn = device.first().expanded_name() if device.first() else "none"
            wanted = device.second().expanded_name() if device.second() else "none"
            lines.append(f"device {wanted} of the schematic against {drawn} of the layout: {device.status()}")
    for net in xref.each_net_pair(pair):
        if net.status() != match:
            drawn = net.first().expanded_name() if net.first() else "none"
            wanted = net.second().expanded_name() if net.second() else "none"
            lines.append(f"net {wanted} of the schematic against {drawn} of the layout: {net.status()}")
    passed = pair.status() == match and not lines and counts[0] == counts[1]
    head = f"{counts[0]} layout and {counts[1]} schematic devices, top cell {pair.status()}"
    return passed, [head, *lines]


def check_cell(kit, cell, gds=None, schematic=None, folder=None):
    """Run the kit's deck on one cell and read its verdict."""
    gds = Path(gds) if gds else BUILD / kit.name / cell / f"{cell}.gds"
    schematic = Path(schematic) if schematic else BUILD / kit.name / cell / f"{cell}.spice"
    folder = Path(folder) if folder else BUILD / kit.name / cell / "klayout_lvs"
    for path, what in ((gds, "GDS"), (schematic, "schematic")):
        if not path.is_file():
            raise LvsError(f"no {what} {path}")
    module = recipe(cell)
    extra = module.dummies(kit.name) if module is not None and hasattr(module, "dummies") else []
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    netlist = folder / f"{cell}.cdl"
    netlist.write_text(deck_netlist(schematic.read_text(), kit, extra))

    runner = kit.path(kit["lvs"]["runner"])
    if not runner.is_file():
        raise LvsError(f"the kit's runner {runner} is missing")
    command = [sys.executable, str(runner), f"--layout={gds.resolve()}", f"--netlist={netlist.resolve()}",
               f"--run_dir={(folder / 'run').resolve()}", f"--topcell={cell}", f"--run_mode={kit['lvs']['mode']}"]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise LvsError(f"the runner can't be started ({error})") from None
    output = done.stdout + done.stderr
    (folder / "runner.txt").write_text(output)
    if done.returncode != 0:
        raise LvsError(f"the runner ended with exit {done.returncode}; see {folder / 'runner.txt'}")
    status = summary(output)
    passed, lines = verdict(folder / "run" / f"{cell}.lvsdb", cell)
    if passed != (status == "PASS"):
        raise LvsError(f"the runner's summary says {status} and its report says {'match' if passed else 'no match'}")
    return Result(cell, passed, [f"{len(extra)} drawn dummies added", *lines])


def drawn_cells(kit):
    """Every cell whose recipe draws it for the kit."""
    found = []
    for cell in cells():
        module = recipe(cell)
        if module is not None and kit.name in getattr(module, "KITS", ()):
            found.append(cell)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tubcap.lvs", description=__doc__.splitlines()[0])
    parser.add_argument("--kit", required=True, help="kit name")
    parser.add_argument("--cell", action="append", help="cell name (default: every cell drawn for the kit)")
    parser.add_argument("--gds", help="GDS to read instead of build/KIT/CELL/CELL.gds")
    parser.add_argument("--schematic", help="schematic to read instead of build/KIT/CELL/CELL.spice")
    parser.add_argument("--folder", help="run folder instead of build/KIT/CELL/klayout_lvs")
    args = parser.parse_args(argv)
    if (args.gds or args.schematic or args.folder) and len(args.cell or []) != 1:
        parser.error("--gds, --schematic and --folder need exactly one --cell")

    try:
        kit = load_kit(args.kit)
        names = args.cell or drawn_cells(kit)
    except (LvsError, RuntimeError) as error:
        print(f"klayout lvs: FAIL, {error}", flush=True)
        return 1
    if not names:
        print(f"klayout lvs: FAIL, no cell is drawn for {kit.name}", flush=True)
        return 1

    passed = 0
    for cell in names:
        try:
            result = check_cell(kit, cell, args.gds, args.schematic, args.folder)
        except (LvsError, RuntimeError) as error:
            print(f"{cell}: FAIL, {error}", flush=True)
            continue
        except Exception as error:
            print(f"{cell}: FAIL, the check crashed ({type(error).__name__}: {error})", flush=True)
            continue
        print(f"{cell}: {'pass' if result.passed else 'FAIL'}, {'; '.join(result.lines)}", flush=True)
        passed += result.passed

    verdict_word = "PASS" if passed == len(names) else "FAIL"
    print(f"klayout lvs on {kit.name}: {passed} of {len(names)} cells match, {verdict_word}", flush=True)
    return 0 if verdict_word == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
