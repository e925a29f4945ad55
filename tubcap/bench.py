"""Bench runs of our own"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import ROOT, kits, netlist

RUNS = ROOT / "build" / "runs"
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                     r"Unable to open input file|no such command|is not a valid .* line, ignored|"
                     r"^Undefined parameter|^Too (few|many) parameters for subcircuit")


class SimulationFailed(RuntimeError):
    pass


def models(kit, corner="tt", mismatch=False, res="typ", cap="typ"):
    """The lines that load the kit's device models at a process corner and passive corners (low, typ or high)."""
    table = kit["models"]
    suffix = table["mismatch_suffix"] if mismatch else ""
    passives = table["passives"]
    for part, value in (("res", res), ("cap", cap)):
        if value not in ("low", "typ", "high"):
            raise ValueError(f"{part} corner {value!r} is not one of low, typ, high")
    if "library" in table:
        if corner not in table["sections"]:
            raise ValueError(f"kit {kit.name} has no corner {corner!r}; it has {', '.join(table['sections'])}")
        section = table["sections"][corner]
        if (res, cap) != ("typ", "typ"):
            # The kit pairs its passive corners with typical transistors only, and moves res and cap together
            key = f"{res}_{cap}"
            if corner != "tt" or key not in passives:
                raise ValueError(f"kit {kit.name} has no section for {corner} with res {res} and cap {cap}")
            section = passives[key]
        return [f".lib {kit.path(table['library'])} {section}{suffix}"]
    if corner not in ("tt", "ss", "ff", "sf", "fs"):
        raise ValueError(f"kit {kit.name} has no corner {corner!r}")
    folder = kit.path(table["folder"])
    return [f".lib {folder}/corner{name}.lib {section.format(process=corner, res=passives[res], cap=passives[cap])}{suffix}"
            for name, section in table["libraries"].items()]


def startup(kit):
    """ngspice's start-up file for the kit: the kit's own, on one thread."""
    path = kit.path(kit["models"]["spiceinit"]) if "spiceinit" in kit["models"] else \
        kit.path(f"$PDK_ROOT/{kit['pdk']}/libs.tech/ngspice/spinit")
    lines = path.read_text().splitlines() if path.is_file() else []
    return "\n".join(lines + ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]) + "\n"


def figures(log):
    """{name: value} of the lines 'name = number'; the last one counts, and a non-number is nan."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                found[match[1]] = math.nan
    return found


def run_folder(run):
    """The default folder of a run under build/runs.

    Under pytest-xdist each worker takes a folder of its own (RUN-gw0), because tests on parallel
    workers would otherwise write the same deck and log.
    """
    worker = os.environ.get("PYTEST_XDIST_WORKER")
    return RUNS / (f"{run}-{worker}" if worker else run)


def standalone(bench, kit_name, cell_netlist_path, corner="tt", seed=None, folder=None, minutes=10, may_fail=(), temp=None):
    """Run a bench on a cell netlist with the kit's models, and return its figures.

    A seed draws one mismatch sample; corner None loads no models, for behavioural cells.
    The deck and its log stay in the run folder."""
    kit = kits.load(kit_name)
    cell = Path(cell_netlist_path).read_text()
    title, _, body = netlist.render_bench(bench, kit.name).partition("\n")
    run = f"{bench}-{kit.name}-{corner or 'behavioural'}" + ("" if seed is None else f"-seed{seed}") + \
        ("" if temp is None else f"-{float(temp):g}C")
    folder = Path(folder) if folder else run_folder(run)

    # write the deck
    header = [] if corner is None else models(kit, corner, seed is not None)
    if seed is not None:
        header.append(f".option seed={int(seed)}")
    if temp is not None:
        header.append(f".temp {float(temp):g}")
    header.append(f".param vdd={kit.vdd}")
    text = "\n".join([title, "", "* models", *header, "", "* cell", cell.rstrip(), "", body])
    deck = netlist.write(text, folder / f"{run}.sp")

    log = run_deck(deck, kit, minutes, what=f"{bench} on {kit.name}", may_fail=may_fail)
    return figures(log)


def _allowed(line, may_fail):
    match = re.match(r"\s*Error: measure\s+(\w+)\s", line)
    return bool(match) and match[1] in may_fail


def run_deck(deck, kit, minutes=10, what=None, may_fail=()):
    """Run a deck with ngspice in batch in its own folder, on one thread, and return its output.

    The output is kept beside the deck as a .log; a run with errors raises SimulationFailed, except a
    measure named in may_fail that finds nothing."""
    deck = Path(deck)
    folder = deck.parent
    if shutil.which("ngspice") is None:
        raise SimulationFailed(f"ngspice is not on PATH, so {what or deck.name} can't run")
    (folder / ".spiceinit").write_text(startup(kit))
    command = ["ngspice", "-b", deck.name]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", *command]
    environment = os.environ | {"OMP_NUM_THREADS": "1", "PDK": kit["pdk"], "SPICE_USERINIT_DIR": str(folder)}
    try:
        done = subprocess.run(command, cwd=folder, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationFailed(f"{what or deck.name} took longer than {minutes} minutes") from None
    log = deck.with_suffix(".log")
    log.write_text(done.stdout)

    # refuse a run with errors
    failures = [line.strip() for line in done.stdout.splitlines() if FAILURE.search(line) and not _allowed(line, may_fail)]
    if done.returncode != 0 or failures:
        reason = "; ".join(failures[:3]) or f"exit code {done.returncode}"
        raise SimulationFailed(f"{what or deck.name} failed: {reason}; see {log}")
    return done.stdout
