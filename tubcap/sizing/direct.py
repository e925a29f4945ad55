"""Direct runs of the sized devices"""

import argparse
import concurrent.futures
import math
import os
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from .. import ROOT, bench, kits, netlist
from . import tables
from .design import TYPICAL

COMMAND = "python3 -m tubcap.sizing.direct"
DEVICES = ROOT / "doc" / "sizing.toml"
FOLDER = ROOT / "build" / "sizing" / "direct"
KINDS = ("nmos", "pmos")
STEP = 0.001
VGS_TOLERANCE = 0.020
GM_ID_TOLERANCE = 0.05

# keys of a device in the devices file, with the type that each must have
FIELDS = {"kind": str, "model": str, "l": float, "w": float, "units": int, "current_ua": float, "vgs": float,
          "gm_id": float}
RUN_FIELDS = ("kind", "l", "w", "units", "current_ua")
POSITIVE = ("l", "w", "units", "current_ua", "gm_id")


class DirectError(ValueError):
    pass


def _kit(kit):
    return kits.load(kit) if isinstance(kit, str) else kit


def _checked(device, where, keys):
    """The device's keys among keys, numbers as float; a missing key, a wrong type or a wrong value raises."""
    if not isinstance(device, dict):
        raise DirectError(f"{where} is a {type(device).__name__}, not a table of keys")
    found = {}
    for key in keys:
        if key not in device:
            raise DirectError(f"{where} has no {key}")
        value, due = device[key], FIELDS[key]

        # take an int where a float is due, never a bool
        if isinstance(value, bool) or not isinstance(value, (int, float) if due is float else due):
            raise DirectError(f"{where}: {key} = {value!r} is a {type(value).__name__} where a {due.__name__} is due")
        if due is float:
            value = float(value)
            if not math.isfinite(value):
                raise DirectError(f"{where}: {key} = {value!r} is not a finite number")
        if key in POSITIVE and not value > 0:
            raise DirectError(f"{where}: {key} = {value!r} is not above zero")
        found[key] = value

    if "kind" in found and found["kind"] not in KINDS:
        raise DirectError(f"{where}: kind {found['kind']!r} is not one of {', '.join(KINDS)}")
    return found


def describe(device):
    return (f"{device['kind']} L {device['l']:g} um, {device['units']} x {device['w']:g} um "
            f"at {device['current_ua']:g} uA")


def point_count(kit):
    return round(_kit(kit).vdd / STEP) + 1


def render(kit, device, process="tt", temp=27):
    """The deck of one device: its units as cards of their own, the gate swept from 0 V to VDD."""
    kit = _kit(kit)
    device = _checked(device, "device", RUN_FIELDS)
    polarity = 1 if device["kind"] == "nmos" else -1
    template = netlist.environment(kit).get_template("sizing/direct.sp.j2")
    return template.render(
        model=kit.device(device["kind"])["model"], kind=device["kind"], units=device["units"], process=process,
        temp=temp, models=bench.models(kit, process), polarity=polarity, source=f"{0 if polarity > 0 else kit.vdd:g}",
        drain=f"{kit.vdd / 2:g}", size={"w": device["w"], "l": device["l"], "m": device["units"]},
        sweep=(0, f"{kit.vdd:g}", f"{STEP:g}"),
    )


def parse(log, count):
    """VGS, ID and gm of every point that a run printed; a line missing, repeated or garbled fails."""
    printed = None
    found = np.full((count, 3), np.nan)
    seen = set()
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] not in ("points", "point"):
            continue

        # check the size of the sweep
        if words[0] == "points":
            if len(words) != 2:
                raise DirectError(f"{len(words) - 1} fields where 1 is due in {line.strip()!r}")
            if printed is not None:
                raise DirectError(f"a second count of points in {line.strip()!r}")
            (printed,) = tables.numbers(words[1:], line, DirectError)
            if printed != count:
                raise DirectError(f"the sweep has {printed:g} points where {count} are due")
            continue

        # place each point by its index
        if len(words) != 5:
            raise DirectError(f"{len(words) - 1} fields where 4 are due in {line.strip()!r}")
        index, vgs, current, gm = tables.numbers(words[1:], line, DirectError)
        if index != int(index) or not 0 <= index < count:
            raise DirectError(f"point {index:g} is outside the {count} points of the sweep in {line.strip()!r}")
        index = int(index)
        if index in seen:
            raise DirectError(f"a second line for point {index} in {line.strip()!r}")
        if abs(vgs - index * STEP) > 1e-6:
            raise DirectError(f"VGS {vgs:g} V is not point {index} of a {STEP * 1000:g} mV sweep in {line.strip()!r}")
        seen.add(index)
        found[index] = vgs + 0.0, current, gm

    # demand every line
    if printed is None:
        raise DirectError("no count of points in the run's output")
    if len(seen) != count:
        raise DirectError(f"{len(seen)} point lines where {count} are due")
    return {"vgs": found[:, 0], "id": found[:, 1], "gm": found[:, 2]}


def crossing(sweep, current, floor=0.0):
    """VGS and gm/ID where the drain current of a sweep crosses current (A), interpolated in log current.

    Below floor (A) the drain current is mostly junction leakage, which is flat, so the current must rise
    at every step only from there on."""
    vgs, drain, gm = sweep["vgs"], sweep["id"], sweep["gm"]
    if not drain[-1] >= floor:
        raise DirectError(f"the drain current stays under the floor of {floor:.4g} A up to VGS {vgs[-1]:g} V")
    first = int(np.argmax(drain >= floor))

    # refuse a sweep that doesn't rise from the floor up
    falling = first + np.flatnonzero(np.diff(drain[first:]) <= 0)
    if len(falling):
        where = falling[0]
        raise DirectError(f"the drain current doesn't rise from {drain[where]:.6g} A at VGS {vgs[where]:g} V to "
                          f"{drain[where + 1]:.6g} A at {vgs[where + 1]:g} V")
    lowest = int(np.argmin(gm[first:])) + first
    if not gm[lowest] > 0:
        raise DirectError(f"a gm of {gm[lowest]:.4g} S at VGS {vgs[lowest]:g} V, over the current floor")
    if not drain[first] <= current <= drain[-1]:
        raise DirectError(f"a current of {current:.4g} A is outside {drain[first]:.4g} A to {drain[-1]:.4g} A of the "
                          f"sweep from VGS {vgs[first]:g} V to {vgs[-1]:g} V")

    # interpolate between the two points either side
    index = min(int(np.searchsorted(drain[first:], current, side="right")) - 1 + first, len(drain) - 2)
    fraction = (math.log(current) - math.log(drain[index])) / (math.log(drain[index + 1]) - math.log(drain[index]))
    gm_id = gm / drain
    return {
        "vgs": float(vgs[index] + fraction * (vgs[index + 1] - vgs[index])),
        "gm_id": float(gm_id[index] + fraction * (gm_id[index + 1] - gm_id[index])),
    }


def measure(kit_name, device, run_folder, process="tt", temp=27):
    """Run one device in run_folder and return its VGS (V) and gm/ID (1/V) at its own current."""
    kit = kits.load(kit_name)
    device = _checked(device, "device", RUN_FIELDS)
    deck = netlist.write(render(kit, device, process, temp), Path(run_folder) / "direct.sp")
    log = bench.run_deck(deck, kit, what=f"direct run of the {kit.name} {describe(device)}")
    floor = tables.FLOOR_A_UM * device["w"] * device["units"]
    return crossing(parse(log, point_count(kit)), device["current_ua"] * 1e-6, floor)


def compare(direct, expected, vgs_tolerance=VGS_TOLERANCE, gm_id_tolerance=GM_ID_TOLERANCE):
    """The misses of a direct run against the expected figures, as text; empty when both hold."""
    for name, figures in (("direct", direct), ("expected", expected)):
        for key in ("vgs", "gm_id"):
            if not math.isfinite(figures.get(key, math.nan)):
                raise DirectError(f"the {name} {key} is {figures.get(key)!r}, not a finite number")
    if not expected["gm_id"] > 0:
        raise DirectError(f"an expected gm/ID of {expected['gm_id']:g} /V is not above zero")

    misses = []
    apart = direct["vgs"] - expected["vgs"]
    if abs(apart) > vgs_tolerance:
        misses.append(f"VGS {direct['vgs']:.4f} V against {expected['vgs']:.4f} V, {apart * 1000:+.1f} mV apart "
                      f"where {vgs_tolerance * 1000:g} mV are allowed")
    share = direct["gm_id"] / expected["gm_id"] - 1
    if abs(share) > gm_id_tolerance:
        misses.append(f"gm/ID {direct['gm_id']:.3f} /V against {expected['gm_id']:.3f} /V, {share * 100:+.1f} % apart "
                      f"where {gm_id_tolerance * 100:g} % are allowed")
    return misses


def chosen(study):
    """A sizing study's chosen devices as the devices file holds them, with their table figures at typical."""
    front, step = study["front"], study["chosen"]
    typical = next(record for record in step["records"] if record["condition"] == TYPICAL)
    found = {}
    for role, device in step["sizing"].devices.items():
        point = typical["point"][role]
        found[role] = {
            "kind": device.kind, "model": front.kit.device(device.kind)["model"], "l": device.length,
            "w": device.unit_width, "units": device.units, "current_ua": round(device.current * 1e6, 4),
            "vgs": round(point["vgs_v"], 4), "gm_id": round(point["gm_id_per_v"], 3),
        }
    return found


def text(devices, header):
    """The devices file for {kit: {role: device}}, under the comment lines of header."""
    lines = [f"# {line}" for line in header]
    for kit_name, roles in devices.items():
        for role, device in roles.items():
            lines += ["", f"[{kit_name}.{role}]"]
            lines += [f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value!r}"
                      for key, value in device.items()]
    return "\n".join(lines) + "\n"


def load(path=DEVICES):
    """The devices of a devices file as {kit: {role: device}}; a missing key or a wrong type raises."""
    path = Path(path)
    if not path.is_file():
        raise DirectError(f"no devices file {path}; python3 -m tubcap.sizing --sweep --doc writes it")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DirectError(f"{path} is not TOML: {error}") from None

    devices = {}
    for kit_name, roles in data.items():
        if kit_name not in kits.names():
            raise DirectError(f"{path}: unknown kit {kit_name!r}; the kits are {', '.join(kits.names())}")
        if not isinstance(roles, dict) or not roles:
            raise DirectError(f"{path}: [{kit_name}] holds no devices")
        kit = kits.load(kit_name)
        devices[kit_name] = {}
        for role, device in roles.items():
            where = f"{path}, [{kit_name}.{role}]"
            checked = _checked(device, where, FIELDS)

            # refuse a key that would otherwise be dropped unread
            unknown = sorted(set(device) - set(FIELDS))
            if unknown:
                raise DirectError(f"{where} has the unknown keys {', '.join(unknown)}")
            model = kit.device(checked["kind"])["model"]
            if checked["model"] != model:
                raise DirectError(f"{where}: model {checked['model']!r} is not the kit's {checked['kind']}, {model}")
            devices[kit_name][role] = checked
    if not devices:
        raise DirectError(f"{path} holds no devices")
    return devices


def _run_one(kit_name, role, device, run_folder, process, temp):
    start = time.monotonic()
    try:
        return measure(kit_name, device, run_folder, process, temp), None, time.monotonic() - start
    except (ValueError, bench.SimulationFailed) as error:
        return None, str(error), time.monotonic() - start


def _print(text):
    print(text, flush=True)


def run(devices, folder=FOLDER, process="tt", temp=27, jobs=None, report=_print):
    """Run every device of {kit: {role: device}} in a run folder of its own, jobs at a time.

    Each result is a dict of kit, role, device, direct figures (None where the run failed), error and misses,
    in the order of the devices."""
    work = [(kit_name, role, device) for kit_name, roles in devices.items() for role, device in roles.items()]
    workers = min(jobs or len(os.sched_getaffinity(0)), len(os.sched_getaffinity(0)), max(len(work), 1))
    results = [None] * len(work)

    # run one ngspice a worker, each on one thread
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_run_one, kit_name, role, device, Path(folder) / kit_name / role, process, temp): index
                   for index, (kit_name, role, device) in enumerate(work)}
        try:
            for future in concurrent.futures.as_completed(futures):
                index = futures[future]
                kit_name, role, device = work[index]
                direct, error, seconds = future.result()
                misses = compare(direct, device) if direct and "vgs" in device else []
                results[index] = {"kit": kit_name, "role": role, "device": device, "direct": direct, "error": error,
                                  "misses": misses}
                if direct:
                    report(f"{kit_name} {role}: VGS {direct['vgs']:.4f} V, gm/ID {direct['gm_id']:.2f} /V, "
                           f"{seconds:.1f} s")
                else:
                    report(f"{kit_name} {role}: failed, {error}")
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results


def verdict(result):
    if result["error"]:
        return "error"
    return "miss" if result["misses"] else "pass"


def table(results):
    """The results as an aligned text table."""
    header = ["kit", "role", "kind", "L (um)", "W (um) x units", "current (uA)", "VGS table (V)", "VGS direct (V)",
              "gm/ID table (/V)", "gm/ID direct (/V)", "verdict"]
    rows = [header]
    for result in results:
        device, direct = result["device"], result["direct"] or {"vgs": math.nan, "gm_id": math.nan}
        rows.append([result["kit"], result["role"], device["kind"], f"{device['l']:g}",
                     f"{device['w']:g} x {device['units']}", f"{device['current_ua']:g}", f"{device['vgs']:.4f}",
                     f"{direct['vgs']:.4f}", f"{device['gm_id']:.2f}", f"{direct['gm_id']:.2f}", verdict(result)])
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    return "\n".join("  ".join(word.ljust(width) for word, width in zip(row, widths)).rstrip() for row in rows)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Run each sized device directly in ngspice and hold "
                                                               "it against its gm/ID table.")
    parser.add_argument("--devices", type=Path, default=DEVICES, help="devices file, doc/sizing.toml unless given")
    parser.add_argument("--kit", action="append", help="kit name, once a kit; every kit of the file unless given")
    parser.add_argument("--jobs", type=int, help="parallel ngspice runs, the number of cores unless given")
    parser.add_argument("--out", type=Path, default=FOLDER, help="folder of the run folders, build/sizing/direct unless given")
    options = parser.parse_args(arguments)

    # read the devices
    start = time.monotonic()
    try:
        devices = load(options.devices)
        for kit_name in options.kit or []:
            if kit_name not in devices:
                raise DirectError(f"{options.devices} holds no devices of kit {kit_name!r}, only "
                                  f"{', '.join(devices)}")
    except ValueError as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    if options.kit:
        devices = {kit_name: devices[kit_name] for kit_name in options.kit}
    count = sum(len(roles) for roles in devices.values())
    print(f"{count} devices of {options.devices}, each at tt, 27 C, VDS = VDD/2", flush=True)

    # run them and print the table
    results = run(devices, options.out, jobs=options.jobs)
    print()
    print(table(results))
    for result in results:
        for reason in result["misses"] + ([result["error"]] if result["error"] else []):
            print(f"{result['kit']} {result['role']}: {reason}")
    failed = [result for result in results if verdict(result) != "pass"]
    print(f"{count - len(failed)} of {count} devices within {VGS_TOLERANCE * 1000:g} mV and "
          f"{GM_ID_TOLERANCE * 100:g} % of the table, {time.monotonic() - start:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
