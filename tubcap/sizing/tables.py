"""gm/ID tables from the kits' own models"""

import argparse
import concurrent.futures
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from .. import ROOT, bench, kits, netlist
from . import budgets

PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 85)
DEVICES = ("nmos", "pmos")
COLUMNS = ("l_um", "vgs_v", "id_w_a_um", "gm_id_per_v", "gm_gds", "ft_hz", "cgg_w_f_um", "gamma", "flicker_w_a2_hz_um",
           "flicker_slope")
# columns that may be nan: below the current floor, or where the 1/f part is too small to measure
MAY_BE_NAN = ("gamma", "flicker_w_a2_hz_um", "flicker_slope")
FOLDER = ROOT / "build" / "sizing" / "tables"
WIDTH_UM = 5.0

EXCERPT = ROOT / "tests" / "cases" / "sizing"
EXCERPT_RUNS = ROOT / "build" / "sizing" / "excerpt"
EXCERPT_LENGTHS_UM = (1.0, 4.0)
GRID_UM = (0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
COMMAND = "python3 -m tubcap.sizing.tables"

SWEEP_STEP = 0.005
DRAIN_STEP = 0.005
CGG_FREQUENCY = 1e6
NOISE_BELOW_FT = 10
NOISE_LEAST_HZ = 1e4
# the 1/f part of the drain noise is taken at these two frequencies; the table gives it at the second
FLICKER_HZ = (1e3, 1e4)
FLICKER_LEAST = 0.01
FLOOR_A_UM = 1e-12

# SKY130 cards are in um under the kit's own scale option, SG13G2 cards in metres
LENGTH_SCALE = {"": "1", "u": "1e-6"}
LOG_COLUMNS = ("id_w_a_um", "ft_hz", "flicker_w_a2_hz_um")
FIGURES = ("vgs", "id", "gm", "gds", "cgg", "gm_op", "low_hz", "high_hz", "noise_low", "noise_high", "flicker_low",
           "flicker_high")
FIELDS = {"sweep": 2, "dc": 5, "ac": 4, "noise": 6, "flicker": 6}


class TableError(ValueError):
    pass


def _kit(kit):
    return kits.load(kit) if isinstance(kit, str) else kit


def lengths(kit):
    """The gate lengths of a table in um: the kit's minimum, then the grid above it."""
    return _grid(kit)


def _grid(kit):
    kit = _kit(kit)
    shortest = {kit.device(kind)["lmin"] for kind in DEVICES}
    if len(shortest) != 1:
        raise ValueError(f"kit {kit.name} gives its devices the different minimum lengths {sorted(shortest)}")
    (shortest,) = shortest
    return [shortest] + [length for length in GRID_UM if length > shortest + 1e-9]


def _temp_text(temp):
    if temp != int(temp):
        raise ValueError(f"a temperature of {temp} C is not a whole number of degrees")
    return f"m{-int(temp)}" if temp < 0 else str(int(temp))


def _check_device(device):
    if device not in DEVICES:
        raise ValueError(f"device {device!r} is not one of {', '.join(DEVICES)}")


def path(kit_name, device, process, temp, folder=FOLDER):
    _check_device(device)
    return Path(folder) / kit_name / f"{device}-{process}-{_temp_text(temp)}.csv"


def _points(vdd, step):
    """The table's VGS points as text, from 0 to vdd, and how many sweep steps lie between two of them."""
    stride = round(step / SWEEP_STEP)
    if stride < 1 or abs(stride * SWEEP_STEP - step) > 1e-12:
        raise ValueError(f"a VGS step of {step} V is not a whole number of {SWEEP_STEP * 1000:g} mV sweep steps")
    count = math.floor(vdd / step + 1e-9) + 1
    return [f"{round(index * step, 6):g}" for index in range(count)], stride


def _length_text(length):
    return f"{length:g}"


def _sweep_count(kit):
    """Points of the nested sweep: the gate from -5 mV to VDD + 5 mV, at three drain voltages."""
    return 3 * (round(kit.vdd / SWEEP_STEP) + 3)


def render(kit, device, process, temp, length_list, step=0.025):
    """The deck of one run: every length and every VGS point of one device at one corner."""
    kit = _kit(kit)
    _check_device(device)
    model = kit.device(device)["model"]
    points, stride = _points(kit.vdd, step)
    polarity = 1 if device == "nmos" else -1
    instance = f"{kit['netlist']['prefix']}M1"
    middle = kit.vdd / 2
    template = netlist.environment(kit).get_template("sizing/gm_id.sp.j2")
    return template.render(
        model=model, process=process, temp=temp, models=bench.models(kit, process),
        lengths=[_length_text(length) for length in length_list], length_scale=LENGTH_SCALE[kit["netlist"]["unit"]],
        polarity=polarity, source=0 if polarity > 0 else kit.vdd, instance=instance, width=f"{WIDTH_UM:g}",
        drain=[round(middle - DRAIN_STEP, 6), middle, round(middle + DRAIN_STEP, 6)], drain_step=DRAIN_STEP,
        sweep=(-SWEEP_STEP, round(kit.vdd + SWEEP_STEP, 6), SWEEP_STEP), points_per_sweep=_sweep_count(kit) // 3,
        stride=stride, points=points, cgg_frequency=f"{CGG_FREQUENCY:g}",
        noise_below_ft=NOISE_BELOW_FT, noise_least=f"{NOISE_LEAST_HZ:g}", flicker=[f"{value:g}" for value in FLICKER_HZ],
        gm_vector=kit["netlist"]["operating_point"].format(instance=instance.lower(), model=model, parameter="gm"),
    )


def numbers(words, line, error=None):
    """The words of a printed line as finite floats; anything else raises error, TableError unless given."""
    error = error or TableError
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise error(f"not a number in {line.strip()!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise error(f"not a finite number in {line.strip()!r}")
    return values


def parse(log, length_list, points, sweep_count):
    """The figures that a run printed, as arrays of lengths by VGS points; a line missing, repeated or garbled fails."""
    lengths_text = [_length_text(length) for length in length_list]
    shape = (len(lengths_text), len(points))
    found = {name: np.full(shape, np.nan) for name in FIGURES}
    seen = {kind: set() for kind in FIELDS}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] not in FIELDS:
            continue
        kind = words[0]
        if len(words) != FIELDS[kind] + 1:
            raise TableError(f"{len(words) - 1} fields where {FIELDS[kind]} are due in {line.strip()!r}")
        if words[1] not in lengths_text:
            raise TableError(f"a length of {words[1]} um that wasn't swept in {line.strip()!r}")
        row = lengths_text.index(words[1])
        values = numbers(words[2:], line)

        # check the size of the nested sweep
        if kind == "sweep":
            if values[0] != sweep_count:
                raise TableError(f"the sweep at L = {words[1]} um has {values[0]:g} points where {sweep_count} are due")
            key = (row,)

        # match the swept VGS to the nearest table point
        elif kind == "dc":
            column = min(range(len(points)), key=lambda index: abs(float(points[index]) - values[0]))
            if abs(float(points[column]) - values[0]) > 1e-4:
                raise TableError(f"VGS {values[0]:g} V is no table point in {line.strip()!r}")
            key = (row, column)
            for name, value in zip(("vgs", "id", "gm", "gds"), values):
                found[name][key] = value

        # take capacitance, the model's gm and the noise at their own point
        else:
            if words[2] not in points:
                raise TableError(f"VGS {words[2]} V is no table point in {line.strip()!r}")
            key = (row, points.index(words[2]))
            if kind == "ac":
                found["cgg"][key], found["gm_op"][key] = values[1:]
            elif kind == "flicker":
                low, high, found["flicker_low"][key], found["flicker_high"][key] = values[1:]
                if not all(math.isclose(value, due, rel_tol=1e-6) for value, due in zip((low, high), FLICKER_HZ)):
                    raise TableError(f"1/f noise at {low:g} Hz and {high:g} Hz, not at {FLICKER_HZ[0]:g} Hz and "
                                     f"{FLICKER_HZ[1]:g} Hz")
            else:
                low, high, found["noise_low"][key], found["noise_high"][key] = values[1:]
                if not (low > 0 and math.isclose(high, 10 * low, rel_tol=1e-5)):
                    raise TableError(f"noise at {low:g} Hz and {high:g} Hz, which are not a decade apart")
                found["low_hz"][key], found["high_hz"][key] = low, high

        if key in seen[kind]:
            raise TableError(f"a second {kind} line for the same point in {line.strip()!r}")
        seen[kind].add(key)

    # demand every line
    due = {"sweep": shape[0], **{kind: shape[0] * shape[1] for kind in ("dc", "ac", "noise", "flicker")}}
    for kind, count in due.items():
        if len(seen[kind]) != count:
            raise TableError(f"{len(seen[kind])} {kind} lines where {count} are due")
    return found


def columns(found, length_list, points, temp):
    """The table's columns from the figures of one run, flat and ordered by length, then VGS.

    Two more entries give gm in S, from the central difference (gm_s) and from the model (gm_op_s)."""
    flat = {name: values.reshape(-1) for name, values in found.items()}
    if not np.all(flat["id"] > 0):
        raise TableError("a drain current of zero or of the wrong sign")
    if not np.all(flat["cgg"] > 0):
        raise TableError("a gate capacitance of zero or of the wrong sign")

    # refuse noise taken anywhere but a decade below fT
    expected = np.maximum(np.abs(flat["gm_op"]) / (2 * math.pi * flat["cgg"]) / NOISE_BELOW_FT, NOISE_LEAST_HZ)
    if not np.allclose(flat["high_hz"], expected, rtol=1e-4, atol=0):
        raise TableError("noise taken at other frequencies than a decade below fT")

    # remove the 1/f part of the noise power
    low, high = flat["low_hz"], flat["high_hz"]
    white = (high * flat["noise_high"] ** 2 - low * flat["noise_low"] ** 2) / (high - low)

    # gamma only where the current carries meaning
    id_w = flat["id"] / WIDTH_UM
    meaningful = (id_w >= FLOOR_A_UM) & (flat["gm"] / WIDTH_UM >= FLOOR_A_UM)
    if np.any(meaningful & ~(white > 0)):
        raise TableError("a white drain noise of zero or less above the current floor")
    thermal = 4 * budgets.BOLTZMANN * budgets.kelvin(temp) * np.where(meaningful, flat["gm"], 1.0)
    gamma = np.where(meaningful, white / thermal, np.nan)

    # the 1/f part at its two frequencies: its size at the second, per um, and its slope; a part
    # under a hundredth of the white noise there is counted as none
    part_low, part_high = flat["flicker_low"] ** 2 - white, flat["flicker_high"] ** 2 - white
    counted = meaningful & (part_high > FLICKER_LEAST * white)
    if np.any(counted & ~(part_low > part_high)):
        raise TableError(f"a 1/f part that doesn't fall from {FLICKER_HZ[0]:g} Hz to {FLICKER_HZ[1]:g} Hz")
    flicker = np.where(counted, part_high, 0.0) / WIDTH_UM
    slope = np.full(part_high.shape, np.nan)
    slope[counted] = np.log(part_low[counted] / part_high[counted]) / math.log(FLICKER_HZ[1] / FLICKER_HZ[0])

    # refuse a ratio that no table can hold
    if not np.all(flat["gds"] != 0):
        raise TableError("an output conductance of exactly zero")
    return {
        "l_um": np.repeat(np.asarray(length_list, float), len(points)),
        "vgs_v": np.tile(np.asarray(points, float), len(length_list)),
        "id_w_a_um": id_w,
        "gm_id_per_v": flat["gm"] / flat["id"],
        "gm_gds": flat["gm"] / flat["gds"],
        "ft_hz": flat["gm"] / (2 * math.pi * flat["cgg"]),
        "cgg_w_f_um": flat["cgg"] / WIDTH_UM,
        "gamma": gamma,
        "flicker_w_a2_hz_um": np.where(meaningful, flicker, np.nan),
        "flicker_slope": slope,
        "gm_s": flat["gm"],
        "gm_op_s": flat["gm_op"],
    }


def measure(kit_name, device, process, temp, run_folder, lengths=None, step=0.025):
    """Run the deck of one device at one corner in run_folder and return its columns."""
    kit = kits.load(kit_name)
    _check_device(device)
    length_list = list(lengths) if lengths else _grid(kit)
    points, _ = _points(kit.vdd, step)
    name = f"{device}-{process}-{_temp_text(temp)}"
    deck = netlist.write(render(kit, device, process, temp, length_list, step), Path(run_folder) / f"{name}.sp")
    log = bench.run_deck(deck, kit, minutes=30, what=f"gm/ID sweep of {kit.name} {device} at {process}, {temp} C")
    return columns(parse(log, length_list, points, _sweep_count(kit)), length_list, points, temp)


def _text(value):
    return "nan" if math.isnan(value) else f"{value:.7g}"


def write(table_path, measured, comment):
    lines = [f"# {comment}", ",".join(COLUMNS)]
    for index in range(len(measured[COLUMNS[0]])):
        lines.append(",".join(_text(float(measured[name][index])) for name in COLUMNS))
    table_path = Path(table_path)
    table_path.parent.mkdir(parents=True, exist_ok=True)
    table_path.write_text("\n".join(lines) + "\n")
    return table_path


def _generator(kit_name, process, temp, excerpt):
    command = COMMAND + (" --excerpt" if excerpt else "")
    return f"generated by {command} from the {kit_name} models at {process}, {temp} C; do not edit"


def _sweep_one(kit_name, device, process, temp, folder, runs, length_list, step, excerpt):
    start = time.monotonic()
    run_folder = Path(runs) / f"{device}-{process}-{_temp_text(temp)}"
    measured = measure(kit_name, device, process, temp, run_folder, length_list, step)
    table_path = write(path(kit_name, device, process, temp, folder), measured, _generator(kit_name, process, temp, excerpt))
    points = len(measured["vgs_v"]) // len(length_list)
    seconds = time.monotonic() - start
    return table_path, f"{kit_name} {device} {process} {temp} C: {len(length_list)} lengths, {points} points, {seconds:.1f} s"


def sweep(kit_name, folder=FOLDER, jobs=None, processes=PROCESSES, temperatures=TEMPERATURES, devices=DEVICES,
          lengths=None, step=0.025, runs=None, excerpt=False):
    """Sweep and write a table for each device, process and temperature, jobs runs at a time.

    Each run has a folder of its own under runs, by default the runs folder beside the kit's tables.
    The tables' paths come back in the order of devices, processes and temperatures."""
    kit = kits.load(kit_name)
    length_list = list(lengths) if lengths else _grid(kit)
    runs = Path(runs) if runs else Path(folder) / kit.name / "runs"
    work = [(kit.name, device, process, temp, folder, runs, length_list, step, excerpt)
            for device in devices for process in processes for temp in temperatures]

    # refuse a wrong argument before the first run
    _points(kit.vdd, step)
    for process in processes:
        bench.models(kit, process)
    for _, device, process, temp, *_ in work:
        path(kit.name, device, process, temp, folder)

    # run one ngspice a job, each on one thread
    written = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        futures = {pool.submit(_sweep_one, *arguments): index for index, arguments in enumerate(work)}
        try:
            for future in concurrent.futures.as_completed(futures):
                table_path, report = future.result()
                print(report, flush=True)
                written[futures[future]] = table_path
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return [written[index] for index in range(len(work))]


def _float(word, name, where):
    try:
        value = float(word)
    except ValueError:
        raise TableError(f"{where}: {word!r} in {name} is not a number") from None
    if math.isinf(value) or (math.isnan(value) and name not in MAY_BE_NAN):
        raise TableError(f"{where}: {word!r} in {name} is not a finite number")
    return value


def load(kit_name, device, process, temp, folder=FOLDER):
    table_path = path(kit_name, device, process, temp, folder)
    if not table_path.is_file():
        raise TableError(f"no table {table_path}; {COMMAND} --kit {kit_name} writes it")
    lines = [(number, line) for number, line in enumerate(table_path.read_text().splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise TableError(f"{table_path} is empty")

    # read the header
    header = [word.strip() for word in lines[0][1].split(",")]
    if sorted(header) != sorted(COLUMNS):
        missing = [name for name in COLUMNS if name not in header]
        raise TableError(f"{table_path} has the columns {', '.join(header)}; missing {', '.join(missing) or 'none'}, "
                         f"{len(header)} where {len(COLUMNS)} are due")

    # read the rows
    data = {name: [] for name in COLUMNS}
    for number, line in lines[1:]:
        words = line.split(",")
        where = f"{table_path}, line {number}"
        if len(words) != len(header):
            raise TableError(f"{where}: {len(words)} fields where {len(header)} are due")
        for name, word in zip(header, words):
            data[name].append(_float(word.strip(), name, where))
    return Table(kit_name, device, process, temp, data, str(table_path))


class Table:
    """One device at one corner: every column over length and VGS."""

    def __init__(self, kit_name, device, process, temp, data, source="table"):
        self.kit_name, self.device, self.process, self.temp = kit_name, device, process, temp
        self.source = source
        values = {name: np.asarray(data[name], float) for name in COLUMNS}
        if len(values["l_um"]) < 2:
            raise TableError(f"{source} has fewer than two rows")
        order = np.lexsort((values["vgs_v"], values["l_um"]))
        self.data = {name: column[order] for name, column in values.items()}
        self._lengths = tuple(float(value) for value in np.unique(self.data["l_um"]))
        for length in self._lengths:
            rows = self.rows(length)
            if len(rows["vgs_v"]) < 2 or not np.all(np.diff(rows["vgs_v"]) > 0):
                raise TableError(f"{source}: L = {length:g} um has fewer than two rows or a VGS twice")
            if not np.all(rows["id_w_a_um"] > 0):
                raise TableError(f"{source}: L = {length:g} um has a drain current of zero or less")

    @property
    def lengths(self):
        return self._lengths

    def _describe(self, l):
        return f"{self.kit_name} {self.device} at {self.process}, {self.temp} C, L = {l:g} um"

    def rows(self, l):
        """Every column at length l, ordered by VGS."""
        match = [length for length in self._lengths if math.isclose(length, l, rel_tol=1e-9, abs_tol=1e-12)]
        if not match:
            raise TableError(f"{self.source} has no L = {l} um, only {', '.join(f'{x:g}' for x in self._lengths)}")
        chosen = self.data["l_um"] == match[0]
        return {name: values[chosen] for name, values in self.data.items()}

    @staticmethod
    def _between(rows, index, fraction):
        """Every column a fraction of the way from one row to the next, in log for the exponential ones."""
        if fraction == 0:
            return {name: float(values[index]) for name, values in rows.items()}
        if fraction == 1:
            return {name: float(values[index + 1]) for name, values in rows.items()}
        found = {}
        for name, values in rows.items():
            low, high = float(values[index]), float(values[index + 1])
            if name in LOG_COLUMNS and low > 0 and high > 0:
                found[name] = math.exp(math.log(low) + fraction * (math.log(high) - math.log(low)))
            else:
                found[name] = float(low + fraction * (high - low))
        return found

    def at_vgs(self, l, vgs):
        rows = self.rows(l)
        axis = rows["vgs_v"]
        for index in range(len(axis) - 1):
            if axis[index] <= vgs <= axis[index + 1]:
                return self._between(rows, index, (vgs - axis[index]) / (axis[index + 1] - axis[index]))
        raise TableError(f"VGS {vgs} V is outside {axis[0]:g} V to {axis[-1]:g} V of {self._describe(l)}")

    def at_density(self, l, id_w):
        """Every column at a drain current density in A/um, interpolated in log ID/W."""
        rows = self.rows(l)
        axis = rows["id_w_a_um"]
        if id_w > 0:
            for index in reversed(range(len(axis) - 1)):
                if axis[index] <= id_w <= axis[index + 1]:
                    span = math.log(axis[index + 1]) - math.log(axis[index])
                    return self._between(rows, index, 0.0 if span == 0 else (math.log(id_w) - math.log(axis[index])) / span)
        raise TableError(f"ID/W {id_w:g} A/um is outside {axis.min():.3g} to {axis.max():.3g} A/um of {self._describe(l)}")

    def at_gm_id(self, l, gm_id):
        """Every column at a gm/ID, on the moderate-to-strong side of the largest gm/ID.

        Where gm/ID passes the value more than once on that side, the crossing at the highest VGS counts."""
        rows = self.rows(l)
        axis = rows["gm_id_per_v"]
        peak = self._peak(rows)
        if gm_id == axis[peak]:
            return {name: float(values[peak]) for name, values in rows.items()}
        for index in reversed(range(peak, len(axis) - 1)):
            if axis[index] >= gm_id >= axis[index + 1]:
                span = axis[index] - axis[index + 1]
                return self._between(rows, index, 0.0 if span == 0 else (axis[index] - gm_id) / span)
        raise TableError(f"gm/ID {gm_id:g} /V is outside {axis[peak:].min():.3g} to {axis[peak]:.3g} /V "
                         f"above the peak of {self._describe(l)}")

    def _peak(self, rows):
        """The row of the largest gm/ID among those over the current floor."""
        above = rows["id_w_a_um"] >= FLOOR_A_UM
        if not above.any():
            raise TableError(f"no row of {self._describe(rows['l_um'][0])} has a current over {FLOOR_A_UM:g} A/um")
        return int(np.argmax(np.where(above, rows["gm_id_per_v"], -np.inf)))

    def slope_factor(self, l):
        """n = (dVGS / d ln ID) / UT, from the steepest slope between neighbouring rows over the current floor."""
        rows = self.rows(l)
        density = rows["id_w_a_um"]
        slopes = np.diff(np.log(density)) / np.diff(rows["vgs_v"])
        above = (density[:-1] >= FLOOR_A_UM) & (density[1:] >= FLOOR_A_UM)
        steepest = float(np.max(slopes[above])) if above.any() else math.nan
        if not steepest > 0:
            raise TableError(f"no rising drain current to take a subthreshold slope from in {self._describe(l)}")
        return 1 / (steepest * budgets.thermal_voltage(self.temp))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Sweep gm/ID tables in ngspice from the kits' models.")
    parser.add_argument("--kit", action="append", required=True, help="kit name, once a kit")
    parser.add_argument("--out", type=Path, help="folder of the tables")
    parser.add_argument("--jobs", type=int, help="parallel ngspice runs, the number of cores unless given")
    parser.add_argument("--excerpt", action="store_true", help="write the tests' excerpt: tt, 27 C, three lengths")
    options = parser.parse_args(arguments)

    start = time.monotonic()
    written = []
    try:
        for kit_name in options.kit:
            if options.excerpt:
                kit = kits.load(kit_name)
                written += sweep(kit.name, options.out or EXCERPT, options.jobs, ("tt",), (27,), DEVICES,
                                 [_grid(kit)[0], *EXCERPT_LENGTHS_UM], runs=EXCERPT_RUNS / kit.name, excerpt=True)
            else:
                written += sweep(kit_name, options.out or FOLDER, options.jobs)
    except (ValueError, bench.SimulationFailed) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    print(f"{len(written)} tables written in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
