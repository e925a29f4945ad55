"""Shielded route"""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .magic import UNIT, Box, Script, fresh, read_mag, run, snap

# Keys of one [[shield]] entry and the kind of value each takes
KEYS = {"name": str, "net": str, "wire": str, "layer": str, "below": str, "above": str,
        "width": float, "spacing": float, "shield_width": float, "path": list}

TOLERANCE = 1e-9


@dataclass(frozen=True)
class Segment:
    """One straight, axis-parallel piece of a path."""

    start: tuple
    end: tuple

    @property
    def length(self):
        return abs(self.end[0] - self.start[0]) + abs(self.end[1] - self.start[1])

    @property
    def direction(self):
        dx, dy = self.end[0] - self.start[0], self.end[1] - self.start[1]
        return (int(math.copysign(1, dx)) if dx else 0, int(math.copysign(1, dy)) if dy else 0)

    @property
    def left(self):
        dx, dy = self.direction
        return (-dy, dx)


@dataclass(frozen=True)
class Shield:
    """A declared shield: a wire of net wire on layer, guarded beside on layer and by plates below and above, all of net net."""

    name: str
    net: str
    wire: str
    layer: str
    below: str
    above: str
    width: float
    spacing: float
    shield_width: float
    path: tuple

    @property
    def swath(self):
        """Full width of wire, gaps and beside shields, which the plates cover."""
        return self.width + 2 * self.spacing + 2 * self.shield_width

    @property
    def inner(self):
        """Distance from the centreline to the inner edge of a beside shield."""
        return self.width / 2 + self.spacing


@dataclass(frozen=True)
class Piece:
    """One rectangle of a beside shield or a tie, with the segment and side that it belongs to."""

    segment: int
    side: str
    box: Box
    via: str = ""


@dataclass(frozen=True)
class Diode:
    """A generated antenna diode: its cell, how far its tap ring's metal 1 reaches from its centre, and
    whether the generator already put via1 and metal 2 on its cathode."""

    cell: str
    reach: float
    via: bool


@dataclass
class Drawn:
    """The rectangles of one shielded route, per layer role, before they are painted."""

    shield: Shield
    wire: list
    beside: list
    below: list
    above: list
    ties: list
    ends: tuple


def segments(path):
    """The straight pieces of a path of (x, y) points in um. Diagonal and zero-length steps are refused."""
    points = [tuple(float(value) for value in point) for point in path]
    if len(points) < 2:
        raise ValueError(f"a path needs two points or more, not {len(points)}")
    found = []
    for start, end in zip(points, points[1:]):
        dx, dy = end[0] - start[0], end[1] - start[1]
        if abs(dx) > TOLERANCE and abs(dy) > TOLERANCE:
            raise ValueError(f"the step from {start} to {end} is not parallel to an axis, so its bend would not be square")
        if abs(dx) <= TOLERANCE and abs(dy) <= TOLERANCE:
            raise ValueError(f"the path repeats the point {start}")
        found.append(Segment(start, end))
    turns(found)
    return found


def turns(pieces):
    """Turn at each inner point: +1 left, -1 right, 0 straight on. A path that doubles back is refused."""
    found = []
    for before, after in zip(pieces, pieces[1:]):
        (ax, ay), (bx, by) = before.direction, after.direction
        if ax * bx + ay * by < 0:
            raise ValueError(f"the path doubles back at {before.end}")
        found.append(ax * by - ay * bx)
    return found


def length(path):
    return sum(piece.length for piece in segments(path))


def _reach(turn, low, high):
    """How far a band between offsets low and high runs past a bend so that it meets the next segment's band."""
    return -low if turn > 0 else high if turn < 0 else 0.0


def band(path, low, high, ends=0.0):
    """Rectangles, one a segment, of the band between signed offsets low and high from the centreline (left positive).

    At a bend each rectangle runs on to the far edge of the next segment's band, so the corner is filled.
    At the two open ends the band runs ends past the path's end points.
    """
    if high <= low:
        raise ValueError(f"a band needs high > low, not {low} and {high}")
    pieces = segments(path)
    bends = turns(pieces)
    found = []
    for index, piece in enumerate(pieces):
        back = ends if index == 0 else _reach(bends[index - 1], low, high)
        on = ends if index == len(pieces) - 1 else _reach(bends[index], low, high)
        (dx, dy), (nx, ny) = piece.direction, piece.left
        first = (piece.start[0] - dx * back, piece.start[1] - dy * back)
        last = (piece.end[0] + dx * on, piece.end[1] + dy * on)
        corners = [(x + nx * offset, y + ny * offset) for x, y in (first, last) for offset in (low, high)]
        xs, ys = [x for x, _ in corners], [y for _, y in corners]
        found.append(Box(min(xs), min(ys), max(xs), max(ys)))
    return found


def _value(entry, key, where):
    if key not in entry:
        raise ValueError(f"{where} has no {key}")
    value = entry[key]
    kind = KEYS[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ValueError(f"{where}: {key} must be a positive number in um, not {value!r}")
        return float(value)
    if not isinstance(value, kind) or not value:
        raise ValueError(f"{where}: {key} must be a non-empty {kind.__name__}, not {value!r}")
    return value


def declared(path):
    """The shields of a cell's guard declaration."""
    path = Path(path)
    with path.open("rb") as stream:
        table = tomllib.load(stream)
    shields = []
    for number, entry in enumerate(table.get("shield", []), start=1):
        where = f"{path.name}: shield {entry.get('name', number)}"
        if unknown := sorted(set(entry) - set(KEYS)):
            raise ValueError(f"{where} has unknown keys {unknown}")
        values = {key: _value(entry, key, where) for key in KEYS}
        points = []
        for point in values["path"]:
            if not isinstance(point, list) or len(point) != 2 or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in point):
                raise ValueError(f"{where}: each path point must be [x, y] in um, not {point!r}")
            points.append((float(point[0]), float(point[1])))
        values["path"] = tuple(points)
        shield = Shield(**values)
        if shield.net == shield.wire:
            raise ValueError(f"{where}: the shield and the wire it guards are both on {shield.net}")
        if len({shield.layer, shield.below, shield.above}) != 3:
            raise ValueError(f"{where}: layer, below and above must be three different metals")
        segments(shield.path)
        vias(shield)
        shields.append(shield)
    names = [shield.name for shield in shields]
    if len(set(names)) != len(names):
        raise ValueError(f"{path.name}: shield names repeat")
    return shields


def _metal(name):
    found = re.fullmatch(r"m(\d)", name)
    if not found:
        raise ValueError(f"{name} is not a metal (m1, m2, ...)")
    return int(found.group(1))


def vias(shield):
    """Kit names of the via from the lower plate to the wire's metal and from there to the upper plate."""
    level = _metal(shield.layer)
    if _metal(shield.below) != level - 1 or _metal(shield.above) != level + 1:
        raise ValueError(f"shield {shield.name}: the plates must lie on the metals next to {shield.layer}, "
                         f"not {shield.below} and {shield.above}")
    return f"via{level - 1}", f"via{level}"


def check(kit, shield):
    """Refuse a shield that the kit's rules don't allow. Returns the kit's shield rules."""
    rules = kit.get("shield")
    if rules is None:
        raise ValueError(f"kit {kit.name} has no [shield] rules")
    for name in (shield.below, shield.layer, shield.above, *vias(shield)):
        if name not in rules or name not in kit["layers"]:
            raise ValueError(f"kit {kit.name} has no shield rules or Magic layer for {name}")
    metal = rules[shield.layer]
    widest = max(shield.width, shield.shield_width)
    least = metal["wide_spacing"] if widest > metal["wide_width"] + TOLERANCE else metal["spacing"]
    for what, value, limit in (("width", shield.width, metal["width"]), ("shield_width", shield.shield_width, metal["width"]),
                               ("spacing", shield.spacing, least)):
        if value < limit - TOLERANCE:
            raise ValueError(f"shield {shield.name}: {what} {value} um is under the {kit.name} least of {limit} um on {shield.layer}")
    for via, enclosure in zip(vias(shield), ("upper", "lower")):
        needed = rules[via]["size"] + 2 * rules[via][enclosure]
        if shield.shield_width < needed - TOLERANCE:
            raise ValueError(f"shield {shield.name}: shield_width {shield.shield_width} um can't hold a {via} tie, which needs {needed:.3f} um")
    for piece in segments(shield.path):
        if piece.length < shield.swath - TOLERANCE:
            raise ValueError(f"shield {shield.name}: the segment from {piece.start} to {piece.end} is shorter than the swath of {shield.swath} um")
    return rules


def ties(shield, rules):
    """Vias between each beside shield and the plates, alternating below and above along every segment.

    Ties keep a swath half-width away from each bend, where the beside shields of two segments overlap.
    """
    pieces = segments(shield.path)
    bends = [0, *turns(pieces), 0]
    pitch = rules["tie_pitch"]
    centre = shield.inner + shield.shield_width / 2
    found = []
    for index, piece in enumerate(pieces):
        back = shield.swath / 2 if bends[index] else 0.0
        on = shield.swath / 2 if bends[index + 1] else 0.0
        clear = piece.length - back - on
        count = max(1, math.floor(clear / pitch + TOLERANCE))
        first = back + (clear - (count - 1) * pitch) / 2
        (dx, dy), (nx, ny) = piece.direction, piece.left
        for number in range(count):
            along = first + number * pitch
            via = vias(shield)[number % 2]
            half = rules[via]["size"] / 2
            for side, sense in (("left", 1), ("right", -1)):
                x = snap(piece.start[0] + dx * along + nx * sense * centre)
                y = snap(piece.start[1] + dy * along + ny * sense * centre)
                found.append(Piece(index, side, Box(x - half, y - half, x + half, y + half), via))
    return found


def layout(kit, shield, exit):
    """The rectangles of a shielded route whose wire runs exit um past both open ends."""
    rules = check(kit, shield)
    path, half, inner = shield.path, shield.width / 2, shield.inner
    outer = inner + shield.shield_width
    beside = [Piece(index, side, box) for side, low, high in (("left", inner, outer), ("right", -outer, -inner))
              for index, box in enumerate(band(path, low, high))]
    wire = band(path, -half, half, exit)
    plate = band(path, -outer, outer)
    pieces = segments(path)
    ends = (_stub(pieces[0].start, pieces[0].direction, -exit, half), _stub(pieces[-1].end, pieces[-1].direction, exit, half))
    return Drawn(shield, wire, beside, list(plate), list(plate), ties(shield, rules), ends)


def _stub(point, direction, reach, half):
    """The wire past one open end, from point to reach um along direction."""
    if reach == 0:
        raise ValueError("the wire must run past the shield's open ends")
    far = (point[0] + direction[0] * reach, point[1] + direction[1] * reach)
    return band([point, far] if reach > 0 else [far, point], -half, half)[0]


def paint(script, kit, drawn):
    """Paint plates, wire and beside shields, then the ties, which must go last so that metal doesn't cover them."""
    layers, shield = kit["layers"], drawn.shield
    for layer, boxes in ((shield.below, drawn.below), (shield.above, drawn.above), (shield.layer, drawn.wire),
                         (shield.layer, [piece.box for piece in drawn.beside])):
        for box in boxes:
            script.paint(layers[layer], box)
    for tie in drawn.ties:
        script.paint(layers[tie.via], tie.box)


def facing(shield):
    """The side of a diode past the far end of the route that faces back along it: left, right, top or bottom."""
    dx, dy = segments(shield.path)[-1].direction
    return {(1, 0): "left", (-1, 0): "right", (0, 1): "bottom", (0, -1): "top"}[dx, dy]


def generate_diode(kit, size, folder, cell, side):
    """Draw the antenna diode with the kit's generator as cell.mag in folder and read back its extent.

    side is the side that faces the route, which the kit's generator options may name by its first letter.
    """
    folder = Path(folder)
    part = kit["shield"]["diode"]
    options = part["options"].format(side=side[0])
    script = Script("generated")
    script.add(f"magic::gencell {part['generator']} diode w {size['w']} l {size['l']} {options}")
    script.add('puts "GENERATED [instance list celldef diode]"')
    script.add("writeall force")
    scratch = fresh(folder / "generator")
    output = run(kit, script, scratch, "generate")
    made = [line.split()[1:] for line in output.splitlines() if line.startswith("GENERATED ")]
    if not made or not made[0]:
        raise ValueError(f"the generator made no diode; see {scratch / 'generate.log'}")
    named = folder / f"{cell}.mag"
    named.write_text((scratch / f"{made[0][0]}.mag").read_text())
    shapes = read_mag(named)
    metal = shapes.get(kit["layers"]["m1"], [])
    if not metal:
        raise ValueError(f"{named.name}: the diode has no {kit['layers']['m1']}")
    reach = max(max(abs(box.x0), abs(box.x1), abs(box.y0), abs(box.y1)) for box in metal)
    return Diode(cell, reach, kit["layers"]["via1"] in shapes)


def tie_diode(script, kit, drawn, diode):
    """Place the antenna diode past the far end of the route, its cathode on the wire and its tap ring on the lower plate.

    The tap ring reaches the plate through a metal 1 pad and via1 on the diode's near side. The cathode
    goes up through via1 and the via below the wire, which the wire reaches by running on past its stub.
    """
    rules, layers, shield = kit["shield"], kit["layers"], drawn.shield
    if shield.below != "m2":
        raise ValueError(f"shield {shield.name}: the antenna diode ties to a lower plate on m2, not {shield.below}")
    piece = segments(shield.path)[-1]
    (x, y), (dx, dy) = piece.end, piece.direction

    def rectangle(along, half_along, half_across):
        cx, cy = x + dx * along, y + dy * along
        half_x, half_y = (half_along, half_across) if dx else (half_across, half_along)
        return Box(snap(cx - half_x), snap(cy - half_y), snap(cx + half_x), snap(cy + half_y))

    one, two = rules["via1"], rules[vias(shield)[0]]
    half_one, half_two = one["size"] / 2, two["size"] / 2
    pad_one_low, pad_one_high = half_one + one["lower"], half_one + one["upper"]
    pad_two_low, pad_two_high = half_two + two["lower"], half_two + two["upper"]

    # tie the tap ring to the lower plate
    near = pad_one_high
    centre = snap(near + pad_one_low + diode.reach)
    script.paint(layers["m2"], rectangle(near, pad_one_high, pad_one_high))
    reach_in = centre - diode.reach + rules["m1"]["width"]
    script.paint(layers["m1"], rectangle((near - pad_one_low + reach_in) / 2, (reach_in - near + pad_one_low) / 2, pad_one_low))
    script.paint(layers["via1"], rectangle(near, half_one, half_one))

    # bring the cathode up to the wire
    if not diode.via:
        script.paint(layers["m2"], rectangle(centre, pad_one_high, pad_one_high))
        script.paint(layers["via1"], rectangle(centre, half_one, half_one))
    up = snap(centre + pad_one_high + pad_two_low)
    start, stop = centre - pad_one_high, up + pad_two_low
    script.paint(layers["m2"], rectangle((start + stop) / 2, (stop - start) / 2, max(pad_one_high, pad_two_low)))
    end = up + pad_two_high
    script.paint(layers[shield.layer], rectangle(end / 2, end / 2, max(shield.width / 2, pad_two_high)))
    script.paint(layers[vias(shield)[0]], rectangle(up, half_two, half_two))

    # place the diode
    cx, cy = x + dx * centre, y + dy * centre
    script.add(f"getcell {diode.cell} child 0 0 parent {round(snap(cx) / UNIT)}i {round(snap(cy) / UNIT)}i")
