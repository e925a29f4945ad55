"""Cascoded current mirror"""

from dataclasses import dataclass, replace

from . import route
from .magic import Box, rules, snap, span
from .row import Placed

REFERENCE, OUTPUT = "R", "O"
ROUTE = ("via1", "via1_end", "via2", "via2_end", "via2_m3", "column", "column_pitch", "track_width", "track_pitch", "track_least",
         "gate_drop", "device_gap", "channel_gap")


def _palindrome(first, second):
    """Labels of first R and second O units, read the same both ways and spread evenly."""
    if first % 2 and second % 2:
        raise ValueError(f"{first} and {second} units have no palindromic order")
    half, count = (first + second) // 2, first // 2
    left = [OUTPUT] * half
    for j in range(count):
        left[int((j + 0.5) * half / count)] = REFERENCE
    middle = [REFERENCE] if first % 2 else [OUTPUT] if second % 2 else []
    return left + middle + left[::-1]


def order(reference, output):
    """Unit labels left to right with the least centroid offset.

    Counts that are both odd have no palindromic order. The extra output unit then goes just left of
    the middle reference unit, which leaves the offset at its least, (reference + output) / (2 reference output).
    """
    if reference < 1 or output < 1:
        raise ValueError(f"a mirror needs at least one unit on each side, not {reference} and {output}")
    if reference % 2 and output % 2:
        labels = _palindrome(reference, output - 1)
        middle = len(labels) // 2
        return labels[:middle] + [OUTPUT] + labels[middle:]
    return _palindrome(reference, output)


def centroid_offset(labels):
    """Reference centroid less output centroid, in unit pitches."""
    reference = [index for index, label in enumerate(labels) if label == REFERENCE]
    output = [index for index, label in enumerate(labels) if label == OUTPUT]
    if not reference or not output or len(reference) + len(output) != len(labels):
        raise ValueError(f"labels {''.join(labels)} need both R and O and nothing else")
    return sum(reference) / len(reference) - sum(output) / len(output)


@dataclass
class Rows:
    """The mirror row and the cascode row above it, unit over unit, with a dummy at each end."""

    labels: list
    mirror: list
    cascode: list
    supply: str

    @property
    def dummies(self):
        return sum(device.name.startswith("DUMMY") for device in self.mirror + self.cascode)


def _one_size(devices, what):
    keys = {device.key for device in devices}
    if len(keys) != 1:
        raise ValueError(f"the {what} units must all be of one size, not {sorted(keys)}")


def units(reference, output, reference_cascodes, output_cascodes, supply):
    """Both rows of a mirror in drawing order from the unit devices of each side."""
    if not reference:
        raise ValueError("the mirror has no reference unit")
    if not output or len(output) % len(reference):
        raise ValueError(f"{len(output)} output units over {len(reference)} reference units is no whole ratio of 1 or more")
    if len(reference_cascodes) != len(reference) or len(output_cascodes) != len(output):
        raise ValueError("every mirror unit needs a cascode unit of its own")
    _one_size(reference + output, "mirror")
    _one_size(reference_cascodes + output_cascodes, "cascode")

    # check the nets of each side
    for mirrors, cascodes in ((reference, reference_cascodes), (output, output_cascodes)):
        for device in mirrors:
            if device.source != supply or device.gate != reference[0].gate:
                raise ValueError(f"{device.name} must have its source on {supply} and its gate on {reference[0].gate}")
        for device in cascodes:
            if device.source != mirrors[0].drain or device.gate != reference_cascodes[0].gate:
                raise ValueError(f"{device.name} must sit on {mirrors[0].drain} with its gate on {reference_cascodes[0].gate}")
    if reference[0].drain == output[0].drain:
        raise ValueError(f"the reference and output sides share the node {reference[0].drain}")

    # interleave the units
    labels = order(len(reference), len(output))
    pools = {REFERENCE: (list(reference), list(reference_cascodes)), OUTPUT: (list(output), list(output_cascodes))}
    mirror, cascode = [], []
    for label in labels:
        mirror.append(pools[label][0].pop(0))
        cascode.append(pools[label][1].pop(0))

    # add the dummies, every terminal on the supply
    def dummy(device, row, side):
        return replace(device, name=f"DUMMY_{row}_{side}", drain=supply, gate=supply, source=supply)

    mirror = [dummy(mirror[0], "MIRROR", "LEFT"), *mirror, dummy(mirror[0], "MIRROR", "RIGHT")]
    cascode = [dummy(cascode[0], "CASCODE", "LEFT"), *cascode, dummy(cascode[0], "CASCODE", "RIGHT")]
    return Rows(labels, mirror, cascode, supply)


@dataclass
class Column:
    """A metal 2 column from a device pin at height y to its track at height track."""

    net: str
    x: float
    y: float
    track: float

    @property
    def low(self):
        return min(self.y, self.track)

    @property
    def high(self):
        return max(self.y, self.track)


def check_columns(columns, least, margin):
    """Columns of different nets that overlap in height, their pads of margin included, must lie least apart."""
    for index, one in enumerate(columns):
        for other in columns[index + 1:]:
            if one.net == other.net or abs(one.x - other.x) >= least - 1e-6:
                continue
            if one.low - margin < other.high + margin and other.low - margin < one.high + margin:
                raise ValueError(f"columns of {one.net} and {other.net} at x = {one.x:.3f} and {other.x:.3f} are closer than {least} um")


@dataclass
class Block:
    """A drawn mirror: its placed devices, outline and channel tracks."""

    rows: Rows
    placed: list
    outline: Box
    tracks: dict

    @property
    def nets(self):
        first = self.rows.labels.index(REFERENCE) + 1
        return {"supply": self.rows.supply, "gate": self.rows.mirror[first].gate,
                "cascode_gate": self.rows.cascode[first].gate,
                "outputs": [device.drain for device in self.rows.cascode[1:-1] if device.drain != self.rows.mirror[first].gate]}


def _track_order(rows):
    """Supply, mirror gate, the two inner nodes, the cascode drains and the cascode gate, bottom to top.

    In this order a column from the mirror row never reaches past a track that a column from the
    cascode row comes down to at the same place, so unit columns may line up.
    """
    units = range(1, len(rows.mirror) - 1)
    nets = [rows.supply, rows.mirror[units[0]].gate]
    nets += [rows.mirror[index].drain for index in units]
    nets += [rows.cascode[index].drain for index in units]
    nets += [rows.cascode[units[0]].gate]
    return list(dict.fromkeys(nets))


def draw(script, kit, rows, shapes, x, y=0.0):
    """Place both rows from (x, y) and join every unit through the channel between them.

    Mirror pins go up into the channel, the gate's column over its own device. Cascode pins go down
    into it, its inner node on the same side as the mirror's drain.
    """
    rule = rules(kit, "route", ROUTE)
    layers = rules(kit, "layers", {"m2": str, "m3": str})
    widest = max(shapes[device.key].box.width for device in rows.mirror + rows.cascode)
    pitch = widest + rule["device_gap"]
    reach = rule["via1"] / 2 + rule["via1_end"]

    # place the mirror row with its diffusion on y
    placed, columns = [], []
    centers = [snap(x + widest / 2 + index * pitch) for index in range(len(rows.mirror))]
    for center, device in zip(centers, rows.mirror):
        shape = shapes[device.key]
        placed.append(Placed(device, shape, snap(center - shape.gate.cx), snap(y - shape.diffusion.y0)))
    mirror_top = max(one.box.y1 for one in placed)

    # lay the channel's tracks
    nets = _track_order(rows)
    first = mirror_top + rule["channel_gap"] + rule["track_width"] / 2
    track_y = {net: snap(first + index * rule["track_pitch"]) for index, net in enumerate(nets)}

    # place the cascode row above the channel
    lowest = track_y[nets[-1]] + rule["track_width"] / 2 + rule["channel_gap"]
    for center, device in zip(centers, rows.cascode):
        shape = shapes[device.key]
        bottom = min(shape.box.y0, shape.gate.cy - rule["gate_drop"] - reach)
        placed.append(Placed(device, shape, snap(center - shape.gate.cx), snap(lowest - bottom)))

    # gather the columns
    for one in placed[:len(rows.mirror)]:
        source, drain, gate = one.terminal("source"), one.terminal("drain"), one.terminal("gate")
        for net, x_pin, y_pin in ((one.device.source, source.cx, source.y1 - reach), (one.device.drain, drain.cx, drain.y1 - reach),
                                  (one.device.gate, gate.cx, gate.cy - rule["gate_drop"])):
            columns.append(Column(net, x_pin, y_pin, track_y[net]))
    for one in placed[len(rows.mirror):]:
        source, drain, gate = one.terminal("source"), one.terminal("drain"), one.terminal("gate")
        for net, x_pin, y_pin in ((one.device.drain, source.cx, source.y0 + reach), (one.device.source, drain.cx, drain.y0 + reach),
                                  (one.device.gate, gate.cx, gate.cy - rule["gate_drop"])):
            columns.append(Column(net, x_pin, y_pin, track_y[net]))
    check_columns(columns, rule["column_pitch"], max(reach, rule["via2"] / 2 + rule["via2_end"]))

    # draw each column with its two vias
    half = rule["column"] / 2
    for column in columns:
        route._via1(script, kit, column.x, column.y)
        script.paint(layers["m2"], Box(column.x - half, column.low, column.x + half, column.high))
        route._via2(script, kit, column.x, column.track)

    # lay the tracks
    tracks = {}
    end = rule["via2"] / 2 + rule["via2_m3"]
    for net in nets:
        xs = [column.x for column in columns if column.net == net]
        if not xs:
            raise ValueError(f"the channel has a track for {net} and no column reaches it")
        box = Box(min(xs) - end, track_y[net] - rule["track_width"] / 2, max(xs) + end, track_y[net] + rule["track_width"] / 2)
        if box.width < rule["track_least"]:
            box = Box(box.cx - rule["track_least"] / 2, box.y0, box.cx + rule["track_least"] / 2, box.y1)
        script.paint(layers["m3"], box)
        tracks[net] = box

    pads = [Box(column.x - half, column.y - reach, column.x + half, column.y + reach) for column in columns]
    outline = span(*[one.box for one in placed], *tracks.values(), *pads)
    return Block(rows, placed, outline, tracks)


def tie(script, kit, block, inner):
    """Run the supply track out to both sides of the tap ring whose inner box is inner, with a via stack on each."""
    track = block.tracks[block.rows.supply]
    half = rules(kit, "ring", ("tap_width",))["tap_width"] / 2
    rule = rules(kit, "route", ("via2", "via2_m3", "column"))
    length = rules(kit, "mirror", ("tie_length",))["tie_length"]
    layers = rules(kit, "layers", {"m2": str, "m3": str})
    left, right = inner.x0 - half, inner.x1 + half
    end = rule["via2"] / 2 + rule["via2_m3"]
    block.tracks[block.rows.supply] = Box(left - end, track.y0, right + end, track.y1)
    script.paint(layers["m3"], block.tracks[block.rows.supply])

    # stack the vias on a strip long enough for its area
    for x in (left, right):
        script.paint(layers["m2"], Box(x - rule["column"] / 2, track.cy - length / 2, x + rule["column"] / 2, track.cy + length / 2))
        route._via1(script, kit, x, track.cy)
        route._via2(script, kit, x, track.cy)
