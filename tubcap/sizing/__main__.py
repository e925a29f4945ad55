"""Hand sizing from the kits' own models"""

import argparse
import sys
import time
from pathlib import Path

from .. import ROOT, kits
from . import direct, passives, report, tables
from .design import Front, SizingError

PENDING = ROOT / "signoff" / "pending"


def pending_keys(path=PENDING):
    """The keys of the open-items list."""
    keys = set()
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def missing_tables(kit_name, folder):
    return [tables.path(kit_name, device, process, temp, folder) for device in tables.DEVICES
            for process in tables.PROCESSES for temp in tables.TEMPERATURES
            if not tables.path(kit_name, device, process, temp, folder).is_file()]


def prepare(kit_name, table_folder, passive_folder, sweep, jobs):
    """Sweep the tables and measure the passives where asked or where they are missing; return the sweep's time."""
    swept = None
    if sweep or missing_tables(kit_name, table_folder):
        started = time.monotonic()
        print(f"{kit_name}: sweeping the gm/ID tables", flush=True)
        tables.sweep(kit_name, table_folder, jobs=jobs)
        swept = time.monotonic() - started
        print(f"{kit_name}: tables swept in {swept:.0f} s", flush=True)
    if sweep or not (Path(passive_folder) / f"{kit_name}.json").is_file():
        started = time.monotonic()
        print(f"{kit_name}: measuring the passives", flush=True)
        passives.measure(kit_name, passive_folder)
        print(f"{kit_name}: passives measured in {time.monotonic() - started:.0f} s", flush=True)
    return swept


def run(kit_name, table_folder=tables.FOLDER, passive_folder=passives.FOLDER, sweep=False, jobs=None):
    """One kit's front end with every step of levers sized and evaluated."""
    swept = prepare(kit_name, table_folder, passive_folder, sweep, jobs)
    front = Front(kit_name, table_folder, passive_folder)
    return {"front": front, "steps": report.study(front), "swept_s": swept}


def show(kit_name, study, index, listed):
    """Print one kit's budgets at the chosen step; return the keys of rows that are unmet and not listed."""
    front, steps = study["front"], study["steps"]
    chosen = study["chosen"] = steps[index]
    closing, out_of_reach = report.first_closing(steps)
    print(f"\n{kit_name}: hand sizing at {len(chosen['records'])} conditions\n")
    for table in report.tables(front, steps, chosen):
        print(table.text(), end="\n\n")
    print(f"{kit_name}: chosen step '{chosen['label']}'; on this kit alone step '{steps[closing]['label']}' would do")
    if out_of_reach:
        print(f"{kit_name}: no step meets {', '.join(sorted(out_of_reach))}")

    unlisted = []
    for verdict in chosen["verdicts"]:
        if not verdict["met"]:
            key = f"tubcap:sizing:{kit_name}:{verdict['row'].name}"
            state = "listed" if key in listed else "not listed"
            print(f"{kit_name}: {verdict['row'].name} unmet, {state} as {key}")
            if key not in listed:
                unlisted.append(key)
    return unlisted


def check_devices(studies, jobs=None):
    """Run every chosen device directly in ngspice; return the results and whether each held its table."""
    chosen = {name: direct.chosen(study) for name, study in studies.items()}
    print(f"\nrunning the {sum(len(roles) for roles in chosen.values())} chosen devices directly in ngspice", flush=True)
    results = direct.run(chosen, jobs=jobs)
    print()
    print(direct.table(results))
    for result in results:
        for reason in result["misses"] + ([result["error"]] if result["error"] else []):
            print(f"{result['kit']} {result['role']}: {reason}", file=sys.stderr)
    return results, all(direct.verdict(result) == "pass" for result in results)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tubcap.sizing", description=__doc__)
    parser.add_argument("--kit", action="append", help="kit name (default: every kit)")
    parser.add_argument("--tables", type=Path, default=tables.FOLDER, help="folder of the gm/ID tables")
    parser.add_argument("--passives", type=Path, default=passives.FOLDER, help="folder of the measured passives")
    parser.add_argument("--sweep", action="store_true", help="sweep the tables and measure the passives afresh")
    parser.add_argument("--jobs", type=int, help="parallel ngspice runs (default: one a core)")
    parser.add_argument("--doc", action="store_true", help="write doc/sizing.rst and its plots")
    args = parser.parse_args(argv)
    try:
        chosen = [kits.load(name).name for name in (args.kit or kits.names())]
    except kits.UnknownKit as error:
        parser.error(str(error))

    studies = {}
    for name in chosen:
        try:
            studies[name] = run(name, args.tables, args.passives, args.sweep, args.jobs)
        except (SizingError, tables.TableError, passives.PassiveError) as error:
            print(f"{name}: error: {error}", file=sys.stderr)
            return 1

    # choose one step for every kit, then print
    index = report.choose({name: study["steps"] for name, study in studies.items()})
    listed, unlisted = pending_keys(), []
    for name, study in studies.items():
        unlisted += show(name, study, index, listed)
    results, held = check_devices(studies, args.jobs)
    if args.doc:
        from . import doc
        for path in doc.write(studies, args.tables, results=results):
            print(f"wrote {path.relative_to(ROOT)}")
    status = 0
    if not held:
        print("error: a chosen device misses its table in a direct run", file=sys.stderr)
        status = 1
    if unlisted:
        print(f"error: unmet and not in signoff/pending: {', '.join(unlisted)}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
