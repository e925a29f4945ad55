"""Magic Tcl writer and batch runner"""

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

UNIT = 0.005  # um per internal unit at magscale 1 2


class MagicError(RuntimeError):
    pass


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"box with negative size: {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def touches(self, other):
        return self.x0 <= other.x1 and other.x0 <= self.x1 and self.y0 <= other.y1 and other.y0 <= self.y1


def snap(value, grid=UNIT):
    return round(round(value / grid) * grid, 4)


def span(*boxes):
    found = boxes[0]
    for box in boxes[1:]:
        found = found.union(box)
    return found


class Script:
    """Magic commands for one top cell, in microns."""

    def __init__(self, top):
        self.top = top
        self.lines = ["snap internal", f"load {top} -silent", "box 0 0 0 0"]

    def add(self, line):
        self.lines.append(line)

    def box(self, box):
        self.add("box values " + " ".join(f"{round(snap(value) / UNIT)}i" for value in (box.x0, box.y0, box.x1, box.y1)))

    def paint(self, layer, box):
        self.box(box)
        self.add(f"paint {layer}")

    def label(self, text, layer, box, port=None):
        self.box(box)
        self.add(f"label {text} FreeSans 0.1um 0 0 0 c {layer}")
        if port is not None:
            self.add(f"port make {port}")

    def text(self):
        return "\n".join(self.lines + ["quit -noprompt", ""])


def rules(kit, section, wanted):
    """Values of one section of the kit description, each checked before it is drawn with.

    wanted is a list of names of lengths in um, or a dict of names and types. A length must be a
    number and not negative; any other value must have its type and not be empty.
    """
    table = kit.get(section)
    if not isinstance(table, dict):
        raise ValueError(f"kit {kit.name} has no [{section}] section")
    if not isinstance(wanted, dict):
        wanted = dict.fromkeys(wanted, float)
    found = {}
    for name, kind in wanted.items():
        if name not in table:
            raise ValueError(f"kit {kit.name} has no {name} in [{section}]")
        value = table[name]
        if kind is float:
            good = isinstance(value, (int, float)) and not isinstance(value, bool) and value >= 0
        else:
            good = isinstance(value, kind) and bool(value)
        if not good:
            raise ValueError(f"kit {kit.name} has {name} = {value!r} in [{section}], which is no {'length' if kind is float else kind.__name__}")
        found[name] = value
    return found


def fresh(folder):
    """An empty build folder, so that Magic reads no cell of an earlier run."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def run(kit, script, folder, name="magic"):
    """Run a script in batch in folder and return what Magic printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.tcl"
    path.write_text(script if isinstance(script, str) else script.text())
    rcfile = kit.path(kit["magic"]["rcfile"])
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), path.name]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise MagicError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MagicError(f"magic ran past 600 s on {path}") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"(Error|.*error while|invalid command)", line)]
    if done.returncode or errors:
        raise MagicError(f"magic failed on {path}: {errors[:3] or done.returncode}")
    return output


def read_mag(path):
    """{layer: [Box]} of one .mag file, in microns."""
    shapes, layer = {}, None
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0] != "magic":
        raise MagicError(f"{path} is not a Magic layout")
    scale = next((line.split() for line in lines if line.startswith("magscale")), ["magscale", "1", "2"])
    unit = 0.01 * int(scale[1]) / int(scale[2])
    for line in lines:
        if line.startswith("<< "):
            layer = line[3:-3].strip()
        elif line.startswith("rect ") and layer:
            x0, y0, x1, y1 = (int(word) * unit for word in line.split()[1:5])
            shapes.setdefault(layer, []).append(Box(round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return shapes


def merged(boxes):
    """Groups of touching boxes, each as its bounding box."""
    groups = []
    for box in boxes:
        joined = [group for group in groups if any(box.touches(other) for other in group)]
        for group in joined:
            groups.remove(group)
        groups.append([box] + [other for group in joined for other in group])
    return [span(*group) for group in groups]
