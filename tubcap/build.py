"""Build every netlist, bench and layout"""

import argparse
import importlib.util
import shutil
import sys
import time

from . import ROOT, kits, netlist

BUILD = ROOT / "build"


def cells():
    return sorted(path.parent.name for path in (ROOT / "cells").glob("*/*.spice.j2"))


def benches():
    return sorted(path.name.removesuffix(".sp.j2") for path in (ROOT / "benches").glob("*.sp.j2"))


def recipe(cell):
    """The cell's layout module, or None where it has no layout yet."""
    path = ROOT / "cells" / cell / "layout.py"
    if not path.exists():
        return None
    spec = importlib.util.spec_from_file_location(f"tubcap_recipe_{cell}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def build(kit_name, out=BUILD):
    kit = kits.load(kit_name)
    folder = out / kit.name

    # render the schematics and benches
    for cell in cells():
        path = netlist.write(netlist.render_cell(cell, kit.name), folder / cell / f"{cell}.spice")
        print(f"{kit.name}: wrote {path.relative_to(ROOT)}", flush=True)
    for bench in benches():
        path = netlist.write(netlist.render_bench(bench, kit.name), folder / "benches" / f"{bench}.sp")
        print(f"{kit.name}: wrote {path.relative_to(ROOT)}", flush=True)

    # draw the layouts that exist for this kit
    for cell in cells():
        module = recipe(cell)
        if module is None or kit.name not in module.KITS:
            print(f"{kit.name}: {cell} has no layout for this kit yet", flush=True)
            continue
        started = time.monotonic()
        drawn = module.build(kit.name, folder / cell / "magic")
        path = folder / cell / f"{cell}.gds"
        shutil.copyfile(drawn, path)
        print(f"{kit.name}: drew {path.relative_to(ROOT)} in {time.monotonic() - started:.1f} s", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tubcap.build", description=__doc__)
    parser.add_argument("--kit", action="append", help="kit name (default: every kit)")
    args = parser.parse_args(argv)
    try:
        chosen = [kits.load(name).name for name in (args.kit or kits.names())]
    except kits.UnknownKit as error:
        parser.error(str(error))
    for name in chosen:
        build(name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
