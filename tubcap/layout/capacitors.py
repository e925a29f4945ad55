"""Common-centroid MIM array"""

import math
from dataclasses import dataclass
from pathlib import Path

from .magic import Box, Script, fresh, merged, read_mag, run

GRID = 0.01


class PatternError(ValueError):
    pass


@dataclass(frozen=True)
class Group:
    """Units whose top plates share one net and whose bottom plates share another."""

    name: str
    top: str
    bottom: str
    count: int


@dataclass(frozen=True)
class Unit:
    """The generated unit cell and its plates, in microns about its origin."""

    cell: str
    plate: Box
    cap: Box
    contact: Box


LAYERS = ("bottom", "top", "track", "bottom_via", "top_via")
LENGTHS = ("unit_gap", "clearance", "bottom_width", "top_width", "track_width", "track_pitch", "bottom_via_size",
           "top_via_size", "via_enclosure", "spine_pitch", "bottom_inset", "top_overlap", "bottom_overlap", "label_length")


def on_grid(value):
    return round(round(value / GRID) * GRID, 4)


def array_rules(kit):
    """The kit's [array] section, checked before anything is drawn with it."""
    table = kit.get("array")
    if not isinstance(table, dict):
        raise ValueError(f"kit {kit.name} has no [array] section")
    for name in LAYERS + ("generator_options",):
        if not isinstance(table.get(name), str) or (name != "generator_options" and not table[name]):
            raise ValueError(f"kit {kit.name} has no Magic type or setting {name} in [array]")
    for name in LENGTHS:
        value = table.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise ValueError(f"kit {kit.name} has {name} = {value!r} in [array], which is no length")
    return table


# Placement

def _mirror(position, rows, columns):
    row, column = position
    return rows - 1 - row, columns - 1 - column


def _distance(position, rows, columns):
    row, column = position
    return math.hypot(row - (rows - 1) / 2, column - (columns - 1) / 2)


def _pairs(rows, columns):
    """Positions and their images through the centre, nearest the centre first."""
    found, seen = [], set()
    centre_row, centre_column = (rows - 1) / 2, (columns - 1) / 2
    order = sorted(((row, column) for row in range(rows) for column in range(columns)),
                   key=lambda position: (round(_distance(position, rows, columns), 9),
                                         round(math.atan2(position[0] - centre_row, position[1] - centre_column), 9)))
    for position in order:
        if position in seen:
            continue
        image = _mirror(position, rows, columns)
        seen.update((position, image))
        found.append((position, image))
    return found


def pattern(rows, columns, counts):
    """Group index of every unit, as rows of columns, with each group placed in pairs mirrored through the centre.

    Pairs are dealt out nearest the centre first to the group furthest behind its share, so every group
    is spread over the array. The least group of odd count takes the centre where there is one, and the
    other odd groups share the innermost free pairs two by two, one unit each.
    """
    if rows < 1 or columns < 1:
        raise PatternError(f"an array of {rows} by {columns} units has no units")
    if not counts or any(not isinstance(count, int) or count < 1 for count in counts):
        raise PatternError(f"every group needs a whole number of units of at least one, not {counts}")
    if sum(counts) != rows * columns:
        raise PatternError(f"{sum(counts)} units in groups of {counts} don't fill an array of {rows} by {columns}")
    grid = [[None] * columns for _ in range(rows)]
    pairs = _pairs(rows, columns)

    # take the centre for the least odd group
    odd = sorted((index for index, count in enumerate(counts) if count % 2), key=lambda index: (counts[index], index))
    if pairs and pairs[0][0] == pairs[0][1]:
        (row, column), _ = pairs.pop(0)
        grid[row][column] = odd.pop(0)

    # split the innermost free pairs between the other odd groups
    for first, second in zip(odd[::2], odd[1::2]):
        (row, column), (image_row, image_column) = pairs.pop(0)
        grid[row][column], grid[image_row][image_column] = first, second

    # deal the remaining pairs by the largest shortfall
    needed = [count // 2 for count in counts]
    total = sum(needed)
    dealt = [0] * len(counts)
    for step, ((row, column), (image_row, image_column)) in enumerate(pairs):
        shortfall = [(step + 1) * need / total - got if got < need else -math.inf for need, got in zip(needed, dealt)]
        chosen = max(range(len(counts)), key=lambda index: (round(shortfall[index], 9), -counts[index], -index))
        dealt[chosen] += 1
        grid[row][column] = grid[image_row][image_column] = chosen
    return grid


def centroid_offsets(grid):
    """Distance of each group's centroid from the array's centre, in unit pitches along rows and columns."""
    rows, columns = len(grid), len(grid[0])
    sums = {}
    for row in range(rows):
        for column in range(columns):
            total = sums.setdefault(grid[row][column], [0.0, 0.0, 0])
            total[0] += row - (rows - 1) / 2
            total[1] += column - (columns - 1) / 2
            total[2] += 1
    order = sorted(sums, key=lambda group: (group is None, group or 0))
    return {group: (sums[group][0] / sums[group][2], sums[group][1] / sums[group][2]) for group in order}


def with_ring(grid, dummy):
    """The grid inside a full ring of dummy units."""
    columns = len(grid[0])
    edge = [dummy] * (columns + 2)
    return [edge] + [[dummy, *row, dummy] for row in grid] + [list(edge)]


def picture(grid, letters):
    """Rows top first, one letter a unit."""
    return "\n".join(" ".join(letters[index] for index in row) for row in reversed(grid))


# Unit cell

def _microns(path):
    """Boxes of a .mag file; a file without magscale is at 1 1, which read_mag doesn't assume."""
    shapes = read_mag(path)
    if any(line.startswith("magscale") for line in Path(path).read_text().splitlines()):
        return shapes
    return {layer: [Box(*(round(value * 2, 4) for value in (box.x0, box.y0, box.x1, box.y1))) for box in boxes]
            for layer, boxes in shapes.items()}


def generate_unit(kit, side, folder):
    """Draw one square unit of the given side with the kit's generator and read back its plates."""
    rules = array_rules(kit)
    generator = kit.device("mim")["generator"]
    script = Script("generated")
    script.add(f"magic::gencell {generator} unit w {side:g} l {side:g} {rules['generator_options']}".rstrip())
    script.add("puts \"GENERATED [instance list celldef unit]\"")
    script.add("writeall force")
    scratch = fresh(Path(folder) / "unit")
    output = run(kit, script, scratch, "generate")
    made = [line.split()[1] for line in output.splitlines() if line.startswith("GENERATED ") and len(line.split()) == 2]
    if len(made) != 1:
        raise ValueError(f"the generator made no unit of {side} um; see {scratch / 'generate.log'}")
    drawn = _microns(scratch / f"{made[0]}.mag")
    layers = {"plate": rules["bottom"], "cap": kit["layers"]["mim"], "contact": kit["layers"]["mim_via"]}
    pieces = {name: merged(drawn.get(layer, [])) for name, layer in layers.items()}
    for name, found in pieces.items():
        if len(found) != 1:
            raise ValueError(f"{made[0]}: expected one {name}, found {len(found)}")
    cap = pieces["cap"][0]
    if abs(cap.width - side) > 0.01 or abs(cap.height - side) > 0.01:
        raise ValueError(f"{made[0]}: the cap is {cap.width:g} by {cap.height:g} um, not {side:g} um square")
    named = Path(folder) / f"{made[0]}.mag"
    named.write_text((scratch / f"{made[0]}.mag").read_text())
    return Unit(made[0], pieces["plate"][0], cap, pieces["contact"][0])


# Drawing

class Painter:
    """Magic commands in microns, which hold on either kit's internal grid."""

    def __init__(self, top):
        self.script = Script(top)

    def add(self, line):
        self.script.add(line)

    def box(self, box):
        self.add("box values " + " ".join(f"{on_grid(value):g}um" for value in (box.x0, box.y0, box.x1, box.y1)))

    def paint(self, layer, box):
        self.box(box)
        self.add(f"paint {layer}")

    def label(self, text, layer, box, port):
        self.box(box)
        self.add(f"label {text} FreeSans 0.1um 0 0 0 c {layer}")
        self.add(f"port make {port}")

    def place(self, cell, x, y):
        self.add(f"box values {on_grid(x):g}um {on_grid(y):g}um {on_grid(x):g}um {on_grid(y):g}um")
        self.add(f"getcell {cell} child 0 0")


def _square(x, y, size):
    half = size / 2
    return Box(x - half, y - half, x + half, y + half)


@dataclass
class Layout:
    """Where the array was drawn: unit origins, channel tracks and the ports."""

    grid: list
    origins: dict
    tracks: dict
    ports: dict
    outline: Box
    pitch: tuple


def draw(painter, kit, unit, grid, groups, dummy_net):
    """Place the units of grid (group indices, None for a dummy) and route their plates to a spine per net.

    Each row of units drops its plates into the channel below it: the bottom plate by a stub on its own
    layer, the top plate by a stub that steps down to the bottom layer on a pad clear of the caps. A
    net's track in a channel reaches only as far as its last unit in the row above, so each group's
    wiring grows with its unit count, and every unit has the same stubs.
    """
    rules = array_rules(kit)
    bottom, top, track, bottom_via, top_via = (rules[key] for key in ("bottom", "top", "track", "bottom_via", "top_via"))
    clearance, pitch = rules["clearance"], rules["track_pitch"]
    rows, columns = len(grid), len(grid[0])
    nets = [net for group in groups for net in (group.top, group.bottom)] + [dummy_net]

    # tracks of a full channel, tops nearest the pads and the dummy net between tops and bottoms
    full = [group.top for group in groups] + [dummy_net] + [group.bottom for group in groups]
    pad = max(rules["bottom_width"], rules["top_via_size"] + 2 * rules["via_enclosure"])
    depth_full = clearance + pad + len(full) * pitch + clearance
    depth_first = clearance + pad + pitch + clearance
    plate = unit.plate
    step_x = on_grid(plate.width + rules["unit_gap"])
    step_y = on_grid(plate.height + depth_full)

    # place the units, row 0 lowest
    origins = {}
    for row in range(rows):
        for column in range(columns):
            x = on_grid(column * step_x - plate.x0)
            y = on_grid(depth_first + row * step_y - plate.y0)
            origins[(row, column)] = (x, y)
            painter.place(unit.cell, x, y)

    # drop both plates of every unit into the channel below its row
    stub_top_x = on_grid(unit.contact.cx)
    stub_bottom_x = on_grid(plate.x1 - rules["bottom_width"] / 2 - rules["bottom_inset"])
    tracks = {}
    risers = []
    for row in range(rows):
        channel = full if row else [dummy_net]
        edge = origins[(row, 0)][1] + plate.y0
        pad_y = on_grid(edge - clearance - pad / 2)
        for column in range(columns):
            x0, y0 = origins[(row, column)]
            index = grid[row][column]
            top_net, bottom_net = (dummy_net, dummy_net) if index is None else (groups[index].top, groups[index].bottom)
            top_x, bottom_x = x0 + stub_top_x, x0 + stub_bottom_x
            top_track = on_grid(pad_y - (channel.index(top_net) + 1) * pitch)
            bottom_track = on_grid(pad_y - (channel.index(bottom_net) + 1) * pitch)

            # top plate down to its pad, then on the bottom layer to its track
            half = rules["top_width"] / 2
            painter.paint(top, Box(top_x - half, pad_y - half, top_x + half, y0 + unit.contact.y0 + rules["top_overlap"]))
            half = rules["bottom_width"] / 2
            painter.paint(bottom, Box(top_x - half, top_track - half, top_x + half, pad_y + pad / 2))
            painter.paint(top_via, _square(top_x, pad_y, rules["top_via_size"]))
            risers.append((top_net, top_x, top_track))

            # bottom plate straight down to its track
            painter.paint(bottom, Box(bottom_x - half, bottom_track - half, bottom_x + half, y0 + plate.y0 + rules["bottom_overlap"]))
            risers.append((bottom_net, bottom_x, bottom_track))

    # reach of each track, to its net's last riser in the channel
    for net, x, y in risers:
        reach = tracks.setdefault(net, {})
        reach[y] = max(reach.get(y, x), x)

    # a spine per net left of the array
    left = origins[(0, 0)][0] + plate.x0
    right = origins[(0, columns - 1)][0] + plate.x1
    spines = {}
    for index, net in enumerate(nets):
        spines[net] = on_grid(left - clearance - rules["bottom_width"] / 2 - index * rules["spine_pitch"])

    # tracks from each net's spine to its last riser
    half_track = rules["track_width"] / 2
    for net in nets:
        for y, x in tracks[net].items():
            painter.paint(track, Box(spines[net] - pad / 2, y - half_track, x + pad / 2, y + half_track))

    # vias from the tracks to the risers and spines
    for net, x, y in risers + [(net, spines[net], y) for net in nets for y in tracks[net]]:
        painter.paint(bottom_via, _square(x, y, rules["bottom_via_size"]))

    # spines, labelled at their top ends
    ports = {}
    half = rules["bottom_width"] / 2
    for number, net in enumerate(nets, start=1):
        low, high = min(tracks[net]), max(tracks[net])
        spine = Box(spines[net] - half, low - half, spines[net] + half, high + half + rules["label_length"])
        painter.paint(bottom, spine)
        ports[net] = Box(spine.x0, spine.y1 - rules["label_length"], spine.x1, spine.y1)
        painter.label(net, bottom, ports[net], number)

    outline = Box(min(spines.values()) - pad, min(min(ys) for ys in tracks.values()) - pad,
                  right, origins[(rows - 1, 0)][1] + plate.y1)
    return Layout(grid, origins, tracks, ports, outline, (step_x, step_y))


def build(kit, name, groups, rows, columns, side, dummy_net, folder):
    """Draw the array of groups in rows by columns units of side um inside a dummy ring and write name.gds."""
    folder = fresh(folder)
    inner = pattern(rows, columns, [group.count for group in groups])
    grid = with_ring(inner, None)
    unit = generate_unit(kit, side, folder)
    painter = Painter(name)
    drawn = draw(painter, kit, unit, grid, groups, dummy_net)
    painter.add(f"save {name}")
    painter.add(f"gds write {name}.gds")
    run(kit, painter.script, folder, "layout")
    return folder / f"{name}.gds", drawn, unit
