"""Guard-ring and shield check on built cells"""

import argparse
import sys

from .. import ROOT
from ..build import cells as all_cells
from ..build import recipe
from . import CheckError, check_cell, declares, load_kit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tubcap.checks", description=__doc__)
    parser.add_argument("--kit", required=True, help="kit name")
    parser.add_argument("--cell", action="append", help="cell name (default: every cell that declares rings or shields)")
    parser.add_argument("--gds", help="GDS to read instead of build/KIT/CELL/CELL.gds")
    parser.add_argument("--schematic", help="schematic to read instead of build/KIT/CELL/CELL.spice")
    parser.add_argument("--guards", help="declaration to read instead of cells/CELL/guards.toml")
    args = parser.parse_args(argv)
    explicit = args.gds or args.schematic or args.guards
    if explicit and len(args.cell or []) != 1:
        parser.error("--gds, --schematic and --guards need exactly one --cell")

    try:
        kit = load_kit(args.kit)
    except CheckError as error:
        print(f"checks: FAIL, {error}", flush=True)
        return 1
    cells = args.cell or [cell for cell in sorted({*all_cells(), *(path.parent.name for path in (ROOT / "cells").glob("*/guards.toml"))})
                          if declares(cell)]
    if not cells:
        print("checks: FAIL, no cell declares a ring or a shield", flush=True)
        return 1

    # check each cell, or say why it can't be checked
    passed = 0
    for cell in cells:
        if not args.gds:
            try:
                module = recipe(cell)
            except Exception as error:
                print(f"{cell}: FAIL, its recipe can't be loaded ({type(error).__name__}: {error})", flush=True)
                continue
            if module is None or kit.name not in getattr(module, "KITS", ()):
                print(f"{cell}: FAIL, not drawn for {kit.name}, since its recipe has no layout for this kit", flush=True)
                continue
        try:
            report = check_cell(kit, cell, args.gds, args.schematic, args.guards)
        except CheckError as error:
            print(f"{cell}: FAIL, {error}", flush=True)
            continue
        except Exception as error:
            print(f"{cell}: FAIL, the check crashed ({type(error).__name__}: {error})", flush=True)
            continue
        for line in report.lines():
            print(line, flush=True)
        passed += report.passed

    verdict = "PASS" if passed == len(cells) else "FAIL"
    print(f"checks on {kit.name}: {passed} of {len(cells)} cells pass, {verdict}", flush=True)
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
