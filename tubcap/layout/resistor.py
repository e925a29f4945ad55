"""Resistor chains of straight segments"""

import re
from dataclasses import dataclass
from pathlib import Path

from . import route
from .magic import UNIT, Box, Script, fresh, merged, read_mag, rules, run, snap

SIDES = ("bottom", "top")


@dataclass(frozen=True)
class Chain:
    """A named part of a series chain, count segments long, as the schematic's NAME_1 to NAME_count."""

    name: str
    count: int


@dataclass(frozen=True)
class Segment:
    """One segment: its chain, its number there (from 1), its place along the whole series (from 0) and its column.

    Segments run up and down in turn along the series, so that every joint lies at one end.
    """

    chain: str
    number: int
    index: int
    column: int

    @property
    def entry(self):
        return SIDES[self.index % 2]

    @property
    def exit(self):
        return SIDES[1 - self.index % 2]


@dataclass(frozen=True)
class Joint:
    """Two segments that follow each other in the series, joined at one end."""

    first: Segment
    second: Segment

    @property
    def side(self):
        return self.first.exit

    @property
    def adjacent(self):
        return abs(self.first.column - self.second.column) == 1


@dataclass(frozen=True)
class Tap:
    """A node of the chain brought out: its net, its segment's column and the end where it lies."""

    net: str
    column: int
    side: str


def _check(chains):
    if not chains:
        raise ValueError("a resistor chain needs at least one part")
    names = [chain.name for chain in chains]
    if len(set(names)) != len(names):
        raise ValueError(f"the chain's part names repeat: {names}")
    for chain in chains:
        if not isinstance(chain.count, int) or isinstance(chain.count, bool) or chain.count < 1:
            raise ValueError(f"the part {chain.name} needs a whole number of segments of 1 or more, not {chain.count!r}")


def arrange(chains):
    """Every segment in series order with its column, each part's centroid on or near the first part's.

    The first part takes the middle columns, left to right. Each later part is split in two halves that
    lie either side of the parts before it: the first half runs outwards on one side from the inner end,
    and the series then jumps to the inner end of the other side and runs outwards again. The sides take
    turns, so that every part starts beside the end of the one before. An odd part puts its larger half on
    the side where it starts, which moves its centroid outwards on that side and the halves of the parts
    beyond it by half a column.
    """
    _check(chains)
    first, later = chains[0], chains[1:]
    halves = [((chain.count + 1) // 2, chain.count // 2) for chain in later]
    sides = ["right" if number % 2 else "left" for number in range(1, len(later) + 1)]
    widths = {"left": 0, "right": 0}
    for (leading, trailing), side in zip(halves, sides):
        widths[side] += leading
        widths["left" if side == "right" else "right"] += trailing

    # place the first part in the middle
    start = widths["left"]
    segments = [Segment(first.name, number, number - 1, start + number - 1) for number in range(1, first.count + 1)]
    used = {"left": 0, "right": 0}
    edge = {"left": start - 1, "right": start + first.count}

    # lay each later part outwards, its first half on its own side
    for chain, (leading, trailing), side in zip(later, halves, sides):
        other = "left" if side == "right" else "right"
        number = 1
        for where, count in ((side, leading), (other, trailing)):
            step = -1 if where == "left" else 1
            for _ in range(count):
                column = edge[where] + step * used[where]
                segments.append(Segment(chain.name, number, len(segments), column))
                used[where] += 1
                number += 1
    columns = sorted(segment.column for segment in segments)
    if columns != list(range(len(segments))):
        raise ValueError(f"the chain's segments don't fill their columns: {columns}")
    return segments


def joints(segments):
    return [Joint(first, second) for first, second in zip(segments, segments[1:])]


def taps(segments, chains, nets):
    """The chain's ends and the nodes between its parts, with the nets given for them in series order."""
    _check(chains)
    if len(nets) != len(chains) + 1:
        raise ValueError(f"a chain of {len(chains)} parts has {len(chains) + 1} taps, not {len(nets)} nets")
    if len(segments) != sum(chain.count for chain in chains):
        raise ValueError("the segments don't belong to these parts")
    found, index = [Tap(nets[0], segments[0].column, segments[0].entry)], 0
    for chain, net in zip(chains, nets[1:]):
        index += chain.count
        last = segments[index - 1]
        found.append(Tap(net, last.column, last.exit))
    return found


def node_names(chains, nets):
    """The net at each segment's entry and exit, named as the schematic names a chain's inner nodes."""
    found = []
    for chain, plus, minus in zip(chains, nets, nets[1:]):
        inner = [f"{chain.name.lower()}_{number}" for number in range(1, chain.count)]
        points = [plus, *inner, minus]
        found += list(zip(points, points[1:]))
    return found


def centroids(segments):
    """Each part's centroid in columns from the first part's centroid."""
    parts = {}
    for segment in segments:
        parts.setdefault(segment.chain, []).append(segment.column)
    centre = sum(parts[segments[0].chain]) / len(parts[segments[0].chain])
    return {name: sum(columns) / len(columns) - centre for name, columns in parts.items()}


# Cards of the schematic

@dataclass(frozen=True)
class Card:
    name: str
    plus: str
    minus: str
    body: str
    device: str
    w: float
    l: float


def _number(word, unit):
    return float(word.split("=", 1)[1].removesuffix(unit)) if unit else float(word.split("=", 1)[1])


def cards(text, kit):
    """The resistor cards of a rendered cell, as the kit's resistor and divider devices write them."""
    unit = kit["netlist"]["unit"]
    models = {}
    for device in ("resistor", "divider"):
        if device in kit["devices"]:
            models[kit.device(device)["model"]] = device
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 5 or words[0].startswith("*") or words[0].startswith("."):
            continue
        model = words[4]
        base = next((one for one in models if model == one or re.fullmatch(re.escape(one) + r"_\d+p\d+", model)), None)
        if base is None:
            continue
        settings = {word.split("=", 1)[0].lower(): word for word in words[5:] if "=" in word}
        if "m" in settings and _number(settings["m"], "") != 1:
            raise ValueError(f"{words[0]}: the layout draws each segment as a card of its own")
        if "l" not in settings:
            raise ValueError(f"{words[0]}: a resistor card needs l")
        if model != base:
            w = float(model[len(base) + 1:].replace("p", "."))
        elif "w" in settings:
            w = _number(settings["w"], unit)
        else:
            raise ValueError(f"{words[0]}: a resistor card needs w")
        found.append(Card(words[0][len(kit["netlist"]["prefix"]):], words[1], words[2], words[3], models[base], w, _number(settings["l"], unit)))
    return found


def chain_of(found, names):
    """The parts named, in series order, and their nets: the chain's start, the nodes between parts and its end.

    Every segment of a part must follow the one before it, and each part must start where the one before ends.
    """
    parts, nets, size = [], [], None
    for name in names:
        own = [card for card in found if card.name == name or card.name.rsplit("_", 1)[0] == name]
        if not own:
            raise ValueError(f"no resistor card of {name}")
        numbers = [int(card.name.rsplit("_", 1)[1]) if "_" in card.name else 1 for card in own]
        if numbers != list(range(1, len(own) + 1)):
            raise ValueError(f"the segments of {name} are not numbered 1 to {len(own)} in order")
        for card, following in zip(own, own[1:]):
            if card.minus != following.plus:
                raise ValueError(f"{following.name} does not follow {card.name} in series")
        if nets and nets[-1] != own[0].plus:
            raise ValueError(f"{name} does not start where {parts[-1].name} ends")
        shapes = {(card.device, card.w, card.l, card.body) for card in own}
        if len(shapes) != 1 or (size is not None and shapes != {size}):
            raise ValueError(f"every segment of one chain must be of one device, size and body, not {sorted(shapes | {size} - {None})}")
        size = next(iter(shapes))
        if not nets:
            nets.append(own[0].plus)
        nets.append(own[-1].minus)
        parts.append(Chain(name, len(own)))
    return parts, nets, size


# Generated segment

@dataclass(frozen=True)
class Shape:
    """A generated segment cell: its outline, body and the metal 1 over each head, in um about its origin."""

    cell: str
    box: Box
    body: Box
    heads: dict


def resistor_rules(kit):
    return rules(kit, "resistor", {"generator": str, "generator_options": str, "body": list, "head_metal1": list, "spacing": float, "chain_space": float})


def generator_name(kit, device, w):
    table = resistor_rules(kit)
    return table["generator"].format(generator=kit.device(device)["generator"], width_name=f"{w:.2f}".replace(".", "p"))


def generate(kit, device, w, l, folder, cell):
    """Draw one segment with the kit's generator as cell.mag in folder and read back its body and heads."""
    table = resistor_rules(kit)
    script = Script("generated")
    script.add(f"magic::gencell {generator_name(kit, device, w)} segment w {w:g} l {l:g} {table['generator_options']}".rstrip())
    script.add('puts "GENERATED [instance list celldef segment]"')
    script.add("writeall force")
    scratch = fresh(Path(folder) / f"generator_{cell}")
    output = run(kit, script, scratch, "generate")
    made = [line.split()[1] for line in output.splitlines() if line.startswith("GENERATED ") and len(line.split()) == 2]
    if len(made) != 1:
        raise ValueError(f"the generator made no {device} segment of {w:g} by {l:g} um; see {scratch / 'generate.log'}")
    named = Path(folder) / f"{cell}.mag"
    text = (scratch / f"{made[0]}.mag").read_text().replace(made[0], cell)

    # Magic leaves out the scale of a cell drawn on whole lambda, which the reader must then be told
    if "\nmagscale " not in text:
        lines = text.splitlines(keepends=True)
        lines.insert(2, "magscale 1 1\n")
        text = "".join(lines)
    named.write_text(text)
    return measure(named, kit)


def measure(path, kit):
    """Read a generated segment back: its outline, one body and two metal 1 heads."""
    table = resistor_rules(kit)
    drawn = read_mag(path)
    bodies = merged([box for layer in table["body"] for box in drawn.get(layer, [])])
    heads = sorted(merged([box for layer in table["head_metal1"] for box in drawn.get(layer, [])]), key=lambda box: box.cy)
    if len(bodies) != 1 or len(heads) != 2:
        raise ValueError(f"{Path(path).name}: expected one resistor body and two metal 1 heads, found {len(bodies)} and {len(heads)}")
    body = bodies[0]
    if not heads[0].y1 <= body.y0 + 1e-6 or not body.y1 - 1e-6 <= heads[1].y0:
        raise ValueError(f"{Path(path).name}: the heads don't lie beyond the ends of the body")
    every = [box for layer, boxes in drawn.items() if layer not in ("checkpaint", "properties") for box in boxes]
    outline = every[0]
    for box in every[1:]:
        outline = outline.union(box)
    return Shape(Path(path).stem, outline, body, dict(zip(SIDES, heads)))


# Drawing

@dataclass
class Block:
    """A chain's segments side by side from x, with their bodies' bottom at y."""

    segments: list
    nodes: list
    taps: list
    shape: Shape
    x: float
    y: float
    pitch: float

    def origin(self, column):
        return snap(self.x - self.shape.box.x0 + column * self.pitch), snap(self.y - self.shape.body.y0)

    def head(self, column, side):
        x, y = self.origin(column)
        return self.shape.heads[side].moved(x, y)

    @property
    def outline(self):
        left, bottom = self.origin(0)
        right, _ = self.origin(len(self.segments) - 1)
        return Box(self.shape.box.x0 + left, self.shape.box.y0 + bottom, self.shape.box.x1 + right, self.shape.box.y1 + bottom)


def place(chains, nets, shape, x, y, pitch):
    segments = arrange(chains)
    return Block(segments, node_names(chains, nets), taps(segments, chains, nets), shape, x, y, pitch)


def pitch(kit, shape):
    return snap(shape.box.width + resistor_rules(kit)["spacing"])


def draw(script, kit, block):
    """Place the segments, join neighbours in the series with metal 1 across their heads, and return the pins.

    Taps and the ends of each jump between columns that are not neighbours get a pin on the middle of
    their head, going up from a top head and down from a bottom one, for the channel router.
    """
    layers = rules(kit, "layers", {"m1": str})
    for column in range(len(block.segments)):
        x, y = block.origin(column)
        script.add(f"getcell {block.shape.cell} child 0 0 parent {round(x / UNIT)}i {round(y / UNIT)}i")

    # join neighbours across their heads
    pins = []
    for joint in joints(block.segments):
        net = block.nodes[joint.first.index][1]
        first, second = block.head(joint.first.column, joint.side), block.head(joint.second.column, joint.side)
        if joint.adjacent:
            script.paint(layers["m1"], first.union(second))
        else:
            pins += [_pin(net, first, joint.side), _pin(net, second, joint.side)]

    # bring the taps out
    for tap in block.taps:
        pins.append(_pin(tap.net, block.head(tap.column, tap.side), tap.side))
    return pins


def _pin(net, head, side):
    return route.Pin(net, snap(head.cx), snap(head.cy), "up" if side == "top" else "down")


# Layers that Magic leaves out of the GDS

def add_layers(kit, path, cell, blocks):
    """Copy the layer that Magic writes over each block onto the layers that it leaves out, as the kit lists them.

    blocks are (device, outline) pairs. A copied shape may reach no further than the kit's copy_margin
    past its block's outline, so that no implant of a neighbour is copied with it.
    """
    extra = kit["resistor"].get("add_layers", {})
    wanted = [(device, box) for device, box in blocks if extra.get(kit.device(device)["model"])]
    if not wanted:
        return path
    table = rules(kit, "resistor", {"copy_from": list, "copy_margin": float})
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    tops = [one for one in layout.each_top_cell() if layout.cell(one).name == cell]
    if len(tops) != 1:
        raise ValueError(f"{path} has no top cell {cell}")
    top = layout.cell(tops[0])
    source = db.Region(top.begin_shapes_rec(layout.layer(*table["copy_from"]))).merged()
    dbu, margin = layout.dbu, table["copy_margin"]
    for device, box in wanted:
        area = db.Box(round(box.x0 / dbu), round(box.y0 / dbu), round(box.x1 / dbu), round(box.y1 / dbu))
        found = source.interacting(db.Region(area))
        if found.is_empty():
            raise ValueError(f"{path.name}: no layer {tuple(table['copy_from'])} over the {device} block at {box}")
        if not (found - db.Region(area.enlarged(round(margin / dbu), round(margin / dbu)))).is_empty():
            raise ValueError(f"{path.name}: the layer {tuple(table['copy_from'])} over the {device} block at {box} reaches past it, "
                             f"so it would be copied with a neighbour's")
        for pair in extra[kit.device(device)["model"]]:
            top.shapes(layout.layer(*pair)).insert(found)
    layout.write(str(path))
    return path
