"""The comparator's crossings table, from what `signoff sim` printed for each kit

`make crossings` runs the comparator bench with `signoff sim` on each kit's crossings configuration
(`signoff/crossings_KIT.toml`) and hands the printed output here. Every corner of the configuration
must have printed offset_mv, hold_errors and kickback_mv as numbers; each row of the configuration
is judged at each corner, and the table is written between the crossings markers of the README.
"""

import argparse
import datetime
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ROOT

FIGURES = ("offset_mv", "kickback_mv", "hold_errors")
BEGIN = "<!-- crossings table: written by python3 -m tubcap.crossings in make crossings; edit the generator, not the table -->"
END = "<!-- end of crossings table -->"
LINE = re.compile(r"^comparator (\S+): (.*)$")
KIT_NAMES = {"sky130": "SKY130", "sg13g2": "SG13G2"}


class CrossingsError(Exception):
    pass


@dataclass
class Corner:
    kit: str
    name: str
    process: str
    vdd: float
    temp: float
    passives: str
    figures: dict
    missed: list


def configuration(kit, root=ROOT):
    path = root / "signoff" / f"crossings_{kit}.toml"
    try:
        with path.open("rb") as stream:
            config = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"can't read {path.name} ({error})") from None
    if not config.get("corner") or not config.get("spec"):
        raise CrossingsError(f"{path.name} names no corner or no row")
    return config


def printed(text):
    """{corner: {figure: value}} from the lines that signoff sim prints for each corner."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        corner, items = match.groups()
        if corner in found:
            raise CrossingsError(f"corner {corner} is printed twice")
        figures = {}
        for item in items.split(", "):
            name, equals, value = item.partition("=")
            if not equals:
                raise CrossingsError(f"can't read {item!r} at corner {corner}")
            try:
                number = float(value)
            except ValueError:
                raise CrossingsError(f"{name} at corner {corner} is {value!r}, no number") from None
            if not math.isfinite(number):
                raise CrossingsError(f"{name} at corner {corner} is {value}")
            figures[name] = number
        found[corner] = figures
    return found


def missed(config, figures):
    """The rows of config that the figures miss, by name."""
    found = []
    for row in config["spec"]:
        figure = row["figure"].split(".", 1)[-1]
        if figure not in figures:
            raise CrossingsError(f"row {row['name']} reads {figure}, which was not printed")
        value = figures[figure]
        if ("min" in row and value < row["min"]) or ("max" in row and value > row["max"]):
            found.append(row["name"])
    return found


def passives(corner):
    words = [f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner]
    return ", ".join(words) or "typical"


def corners(kit, text, config):
    """Every corner of config with its figures and missed rows, in the configuration's order."""
    found = printed(text)
    names = [corner["name"] for corner in config["corner"]]
    if extra := set(found) - set(names):
        raise CrossingsError(f"{kit}: printed corners {sorted(extra)} are not in the configuration")
    result = []
    for corner in config["corner"]:
        if corner["name"] not in found:
            raise CrossingsError(f"{kit}: corner {corner['name']} printed no figures")
        figures = found[corner["name"]]
        if lacking := [name for name in FIGURES if name not in figures]:
            raise CrossingsError(f"{kit}: corner {corner['name']} printed no {', '.join(lacking)}")
        result.append(Corner(kit, corner["name"], corner["process"], corner["vdd"], corner["temp"], passives(corner),
                             figures, missed(config, figures)))
    return result


def table(rows, date):
    lines = [f"From `make crossings` of {date}: `signoff sim` of the `comparator` bench on the extracted comparator, "
             "one run a corner without mismatch.", "",
             "| Kit | Corner | Devices, supply, temperature, passives | Offset without mismatch | Kickback | `hold_errors` | Rows missed |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        figures = row.figures
        lines.append(f"| {KIT_NAMES.get(row.kit, row.kit)} | `{row.name}` | {row.process}, {row.vdd:g} V, {row.temp:g} °C, "
                     f"{row.passives} | {figures['offset_mv']:.2f} mV | {figures['kickback_mv']:.1f} mV | "
                     f"{figures['hold_errors']:g} | {', '.join(row.missed) or 'none'} |")
    return "\n".join(lines)


def written(readme, text):
    """The README's text with the table between the markers replaced."""
    if readme.count(BEGIN) != 1 or readme.count(END) != 1 or readme.index(BEGIN) > readme.index(END):
        raise CrossingsError("the README must hold each crossings marker once, the beginning first")
    head, rest = readme.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{text}\n{END}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tubcap.crossings", description=__doc__.splitlines()[0])
    parser.add_argument("--run", nargs=2, action="append", metavar=("KIT", "OUTPUT"), required=True,
                        help="a kit and the file that holds what signoff sim printed for it")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    parser.add_argument("--date", default=datetime.date.today().isoformat())
    args = parser.parse_args(argv)
    try:
        rows = []
        for kit, output in args.run:
            try:
                text = Path(output).read_text()
            except OSError as error:
                raise CrossingsError(f"{kit}: can't read {output} ({error})") from None
            rows += corners(kit, text, configuration(kit))
        text = table(rows, args.date)
        args.readme.write_text(written(args.readme.read_text(), text))
    except CrossingsError as error:
        print(f"crossings: FAIL, {error}", flush=True)
        return 1
    print(text, flush=True)
    failing = [f"{row.kit} {row.name} ({', '.join(row.missed)})" for row in rows if row.missed]
    if failing:
        print(f"crossings: FAIL, rows missed at {'; '.join(failing)}", flush=True)
        return 1
    print(f"crossings: PASS, {len(rows)} corners meet every row", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
