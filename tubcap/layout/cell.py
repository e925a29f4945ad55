"""Cells of stacked rings joined by bus columns"""

import math
import re
from dataclasses import dataclass, field

from . import capacitors, devices, guard, pair, resistor, route, row
from .magic import UNIT, Box, Script, rules, run, snap, span

ROUTE = ("via1", "via2", "via2_end", "via2_m3", "column", "column_pitch", "track_width", "track_pitch", "device_gap", "channel_gap")


def drawn(card):
    return devices.Device(card["name"], card["kind"], card["w"], card["l"], card["drain"], card["gate"], card["source"], card["body"])


def group_of(name):
    """The device or stack that a unit or a stack's device belongs to, and its number there."""
    if match := re.fullmatch(r"(.*)_(\d+)", name):
        return match.group(1), int(match.group(2))
    return name, 0


def place_key(card, position, order):
    """Where a card goes along its ring's rows: by its device or stack in order, then by unit or series number."""
    name, number = group_of(card["name"])
    return (order.index(name) if name in order else len(order), name, number, position)


def members(cards, rings, order):
    """{ring name: cards in row order} for the rings of devices, with every card in exactly one.

    A series stack's devices are named as units of the stack, so a ring that names the stack takes them all.
    """
    found = {ring.name: [] for ring in rings}
    for position, card in enumerate(cards):
        owners = [ring.name for ring in rings if card["name"] in ring.encloses or group_of(card["name"])[0] in ring.encloses]
        if len(owners) != 1:
            raise ValueError(f"{group_of(card['name'])[0]} must lie in exactly one ring of devices")
        found[owners[0]].append((place_key(card, position, order), card))
    return {name: [card for _, card in sorted(pairs, key=lambda one: one[0])] for name, pairs in found.items()}


def plan(cards, rings, order, sides, common, called="pair"):
    """A block for each ring of devices: its devices in row order, or the pair's rows for the ring that holds the pair.

    The pair's two sides are the devices named in sides, and its rows take one dummy on net common at each
    end, as many as the ring declares. The errors name the pair as called.
    """
    def in_pair(card):
        return group_of(card["name"])[0] in sides

    found = []
    held = members(cards, rings, order)
    for ring in rings:
        own = held[ring.name]
        if any(in_pair(card) for card in own):
            if not all(in_pair(card) for card in own):
                raise ValueError(f"ring {ring.name} holds the {called} and must hold nothing else")
            if ring.dummies % 2 or not ring.dummies:
                raise ValueError(f"ring {ring.name} declares {ring.dummies} dummies, and the pair needs two a row")
            units = [[card for card in own if group_of(card["name"])[0] == side] for side in sides]
            found.append(Block(ring, rows=pair.rows(*units, ring.dummies // 2, common, drawn)))
        else:
            if ring.dummies:
                raise ValueError(f"ring {ring.name} declares {ring.dummies} dummies and holds none")
            found.append(Block(ring, devices=[drawn(card) for card in own]))
    if sum(block.rows is not None for block in found) != 1:
        raise ValueError(f"the {called} {' and '.join(sides)} must lie in a ring of its own")
    return found


def dummies(blocks):
    """The devices that the layout draws and the schematic doesn't: the dummies at the pair's row ends."""
    return [device for block in blocks if block.rows for line in block.rows.devices for device in line if device.name.startswith("DUMMY")]


def split(devices, shapes, width, gap):
    """Rows of devices about width wide, broken between devices and stacks where that can be done."""
    def extent(line):
        return sum(shapes[device.key].box.width + gap for device in line)

    groups = []
    for device in devices:
        if groups and group_of(groups[-1][-1].name)[0] == group_of(device.name)[0]:
            groups[-1].append(device)
        else:
            groups.append([device])
    count = max(1, math.ceil(extent(devices) / width))
    target = extent(devices) / count
    lines = [[]]
    for group in groups:
        for device in group if extent(group) > target else [group]:
            piece = device if isinstance(device, list) else [device]
            if lines[-1] and extent(lines[-1]) + extent(piece) / 2 > target:
                lines.append([])
            lines[-1].extend(piece)
    return lines


@dataclass
class Block:
    """One block of the stack: a ring's devices in rows (lines), a ring around the pair's rows, or resistor chains."""

    ring: guard.Ring = None
    devices: list = field(default_factory=list)
    rows: pair.Rows = None
    chains: list = field(default_factory=list)
    lines: list = field(default_factory=list)

    @property
    def every(self):
        return self.devices + ([device for line in self.rows.devices for device in line] if self.rows else [])

    def nets(self):
        """The nets of each piece that is routed on its own: a row, the pair's rows or the chains."""
        if self.chains:
            return [{tap.net for chain in self.chains for tap in chain.taps}]
        lines = [[device for line in self.rows.devices for device in line]] if self.rows else self.lines
        return [{net for device in line for net in (device.drain, device.gate, device.source)} for line in lines]


@dataclass
class Drawn:
    """A drawn block: its outer box, its tracks, its placed devices and where it meets the buses."""

    outer: Box
    tracks: dict
    placed: list
    ties: list
    taps: list


def _spacing(kit):
    return rules(kit, "ring", ("tap_to_well",))["tap_to_well"]


def route_pins(script, kit, pins, box, buses):
    """Pins routed in channels above and below box, each bus net also to its bus column.

    A net that has a bus gets one more pin on the bus column, on the side where its own pins go, so that
    its track reaches the bus and no other net shares that track beyond it.
    Returns (tracks, the box that the pins' owner and its channels take up, [(net, y)] at the buses).
    """
    rule = rules(kit, "route", ROUTE)
    top, bottom, right = snap(box.y1 + rule["channel_gap"]), snap(box.y0 - rule["channel_gap"]), snap(box.x1)
    pins = [route.Pin(pin.net, snap(pin.x), snap(pin.y), pin.side) for pin in pins]
    sides = {}
    for pin in pins:
        sides.setdefault(pin.net, set()).add(pin.side)
    extra = [route.Pin(net, buses[net], top if "up" in found else bottom, "up" if "up" in found else "down")
             for net, found in sides.items() if net in buses]
    tracks = route.route(script, kit, pins + extra, top, bottom, right)

    every = [track for boxes in tracks.values() for track in boxes]
    joined = sum(len(found) == 2 for found in sides.values())
    taken = Box(box.x0, min(box.y0, *(track.y0 for track in every)), snap(right + rule["column_pitch"] * (joined + 1)),
                max(box.y1, *(track.y1 for track in every)))
    taps = [(net, track.cy) for net, boxes in tracks.items() if net in buses for track in boxes if track.x1 >= buses[net]]
    return tracks, taken, taps


def route_row(script, kit, devices, shapes, shift, buses):
    """One row of devices placed with its diffusion at shift and routed in its own channels."""
    gap = rules(kit, "route", ROUTE)["device_gap"]
    placed = [row.Placed(one.device, one.shape, one.x, snap(one.y + shift)) for one in row.place(devices, shapes, 0.0, gap)]
    pins = [pin for one in placed for pin in one.pins(kit)]
    return (placed, *route_pins(script, kit, pins, row.outline(placed), buses))


def draw_rows(script, kit, block, shapes, shift, buses, strips=False):
    """The ring's rows stacked upwards from shift, each in its own channels, and the ring around them.

    With strips, a tap strip runs between every two rows, under the channels, and metal 1 joins its left
    end to the ring. It keeps every diffusion of a ring of several rows within the latch-up distance of a tap.
    """
    rule = rules(kit, "route", ROUTE)
    space = rule["track_pitch"] - rule["track_width"]
    placed, tracks, taps, taken, outlines = [], {}, [], [], []
    level = None
    for line in block.lines:
        trial = route_row(Script("scratch"), kit, line, shapes, 0.0, buses)[2]
        base = 0.0 if level is None else snap(level + rule["track_pitch"] - trial.y0)
        found = route_row(script, kit, line, shapes, snap(shift + base), buses)
        placed += found[0]
        outlines.append(row.outline(found[0]))
        for net, boxes in found[1].items():
            tracks.setdefault(net, []).extend(boxes)
        taken.append(found[2])
        taps += found[3]
        level = found[2].y1 - shift
    outline = span(*taken)
    inner = Box(snap(outline.x0 - _spacing(kit)), snap(outline.y0 - space), outline.x1, snap(outline.y1 + space))
    outer, ties = guard.draw(script, kit, block.ring, inner, ("right",))
    if not strips:
        return Drawn(outer, tracks, placed, ties, taps)

    # lay a tap strip between each two rows and join it to the ring
    ring = guard.ring_rules(kit)
    kind = "ptap" if block.ring.kind in ("ptap", "isolated") else "ntap"
    width = ring["tap_width"]
    for below, above in zip(outlines, outlines[1:]):
        middle = snap((below.y1 + above.y0) / 2)
        pair._strip(script, kit, kind, Box(outline.x0, snap(middle - width / 2), snap(max(below.x1, above.x1)), snap(middle + width / 2)))
        script.paint(kit["layers"]["m1"], Box(snap(inner.x0 - width / 2), snap(middle - ring["m1"] / 2), snap(outline.x0 + width), snap(middle + ring["m1"] / 2)))
    return Drawn(outer, tracks, placed, ties, taps)


def draw_pair(script, kit, block, shapes, shift, buses):
    """The pair's rows in their ring, with one track of each bus net run on to its bus column."""
    layers = rules(kit, "layers", {"m3": str})
    rule = rules(kit, "route", ROUTE)
    end = rule["via2"] / 2 + rule["via2_m3"]
    drawn_pair = pair.draw(script, kit, block.rows, shapes, 0.0, shift, taps=True)
    outer, ties = guard.draw(script, kit, block.ring, drawn_pair.outline.grown(_spacing(kit)), ("right",))
    taps = []
    for net, boxes in drawn_pair.tracks.items():
        if net not in buses:
            continue
        track = max(boxes, key=lambda box: box.x1)
        clash = [other for other, found in drawn_pair.tracks.items() if other != net
                 and any(one.x0 > track.x1 and one.y0 < track.y1 + 1e-6 and track.y0 < one.y1 + 1e-6 for one in found)]
        if clash:
            raise ValueError(f"the pair's track of {net} can't reach its bus past the track of {clash[0]}")
        script.paint(layers["m3"], Box(track.x0, track.y0, snap(buses[net] + end), track.y1))
        route._via2(script, kit, buses[net], track.cy)
        taps.append((net, track.cy))
    return Drawn(outer, drawn_pair.tracks, drawn_pair.placed, ties, taps)


def draw_chains(script, kit, block, shift, buses):
    """The resistor chains side by side with their bodies' bottom at shift, their taps and jumps routed in shared channels."""
    pins = []
    for chain in block.chains:
        chain.y = shift
        pins += resistor.draw(script, kit, chain)
    tracks, taken, taps = route_pins(script, kit, pins, span(*(chain.outline for chain in block.chains)), buses)
    return Drawn(taken, tracks, [], [], taps)


def draw_block(script, kit, block, shapes, shift, buses, strips=False):
    if block.chains:
        return draw_chains(script, kit, block, shift, buses)
    if block.rows:
        return draw_pair(script, kit, block, shapes, shift, buses)
    return draw_rows(script, kit, block, shapes, shift, buses, strips)


def tie(script, kit, net, x, y, bus):
    """Tie a ring's corner to its net's bus with a via stack and a metal 3 stub.

    The vias stand on a metal 2 strip along the ring as long as the mirror's, which gives it metal 2's least area.
    """
    rule = rules(kit, "route", ROUTE)
    end = rule["via2"] / 2 + rule["via2_m3"]
    length = rules(kit, "mirror", ("tie_length",))["tie_length"]
    script.paint(kit["layers"]["m2"], Box(snap(x - rule["column"] / 2), snap(y - length / 2), snap(x + rule["column"] / 2), snap(y + length / 2)))
    route._via1(script, kit, x, y)
    route._via2(script, kit, x, y)
    script.paint(kit["layers"]["m3"], Box(snap(x - end), snap(y - rule["track_width"] / 2), snap(bus + end), snap(y + rule["track_width"] / 2)))
    route._via2(script, kit, bus, y)


def drop(script, kit, layer, x, y):
    """Join a track on layer to the metal 2 bus column under it at (x, y)."""
    layers = kit["layers"]
    rule = rules(kit, "route", ("track_width", "track_least"))
    if layer == layers["m2"]:
        return
    if layer not in (layers["m3"], layers["m4"]):
        raise ValueError(f"no via stack from {layer} down to {layers['m2']}")
    half = rule["track_least"] / 2
    script.paint(layers["m3"], Box(snap(x - half), snap(y - rule["track_width"] / 2), snap(x + half), snap(y + rule["track_width"] / 2)))
    if layer == layers["m4"]:
        via = rules(kit, "shield", {"via3": dict})["via3"]
        size = via["size"] / 2
        script.paint(layers["m4"], Box(x - size - via["upper"], y - size - via["upper"], x + size + via["upper"], y + size + via["upper"]))
        script.paint(layers["via3"], Box(x - size, y - size, x + size, y + size))
    route._via2(script, kit, x, y)


def draw_caps(script, kit, cards, folder, x, y, buses):
    """The capacitors left to right from x, above y, each plate dropped to its net's track below them.

    The tracks run right to the buses. On a kit whose tracks are metal 2 like the buses, the net whose bus
    lies furthest right takes the highest track, so that no track crosses another net's bus.
    Returns {net: track y}.
    """
    sides = {(card["w"], card["l"]) for card in cards}
    if len(sides) != 1 or len(set(next(iter(sides)))) != 1:
        raise ValueError(f"the capacitors must all be one square, not {sorted(sides)}")
    side = next(iter(sides))[0]
    array = capacitors.array_rules(kit)
    unit = capacitors.generate_unit(kit, side, folder)
    on_grid = capacitors.on_grid

    # stack the tracks under the units, the furthest bus highest
    nets = sorted({net for card in cards for net in (card["top"], card["bottom"])}, key=lambda net: -buses[net])
    pad = max(array["bottom_width"], array["top_via_size"] + 2 * array["via_enclosure"])
    pitch = array["track_pitch"]
    pad_y = on_grid(y + array["track_width"] / 2 + len(nets) * pitch)
    track_y = {net: on_grid(pad_y - (index + 1) * pitch) for index, net in enumerate(nets)}
    base = on_grid(pad_y + pad / 2 + array["clearance"] - unit.plate.y0)
    step = on_grid(unit.plate.width + array["unit_gap"])

    # place each unit and drop its plates
    risers = []
    for index, card in enumerate(cards):
        origin = on_grid(x + index * step - unit.plate.x0)
        script.add(f"box values {origin:g}um {base:g}um {origin:g}um {base:g}um")
        script.add(f"getcell {unit.cell} child 0 0")
        top_x = on_grid(origin + unit.contact.cx)
        bottom_x = on_grid(origin + unit.plate.x1 - array["bottom_width"] / 2 - array["bottom_inset"])
        half = array["top_width"] / 2
        script.paint(array["top"], Box(top_x - half, pad_y - half, top_x + half, base + unit.contact.y0 + array["top_overlap"]))
        half = array["bottom_width"] / 2
        script.paint(array["bottom"], Box(top_x - half, track_y[card["top"]] - half, top_x + half, pad_y + pad / 2))
        script.paint(array["top_via"], Box(top_x - array["top_via_size"] / 2, pad_y - array["top_via_size"] / 2,
                                           top_x + array["top_via_size"] / 2, pad_y + array["top_via_size"] / 2))
        script.paint(array["bottom"], Box(bottom_x - half, track_y[card["bottom"]] - half, bottom_x + half, base + unit.plate.y0 + array["bottom_overlap"]))
        risers += [(card["top"], top_x), (card["bottom"], bottom_x)]

    # lay the tracks out to the buses
    half, size = array["track_width"] / 2, array["bottom_via_size"] / 2
    for net, riser_x in risers:
        script.paint(array["bottom_via"], Box(riser_x - size, track_y[net] - size, riser_x + size, track_y[net] + size))
    for net in nets:
        start = min(riser_x for one, riser_x in risers if one == net)
        end = buses[net] + rules(kit, "route", ("column",))["column"] / 2
        script.paint(array["track"], Box(on_grid(start - pad / 2), track_y[net] - half, snap(end), track_y[net] + half))
        drop(script, kit, array["track"], buses[net], track_y[net])
    return track_y


def bus_nets(blocks, caps, around_devices, around_rings, key):
    """(the rings' nets, the nets that get a bus column, in the order of key).

    A net gets a bus where two pieces that are routed on their own share it, or a piece and a ring or the
    capacitors, and every ring's net gets one.
    """
    uses = {}
    for index, block in enumerate(blocks):
        for number, nets in enumerate(block.nets()):
            for net in nets:
                uses.setdefault(net, set()).add((index, number))
        if block.ring:
            for net in {block.ring.net, block.ring.well_net} - {""}:
                uses.setdefault(net, set()).add((index, "ring"))
    for card in caps:
        for net in (card["top"], card["bottom"]):
            uses.setdefault(net, set()).add("caps")
    ring_nets = {ring.net for ring in around_devices + around_rings} | {ring.well_net for ring in around_devices if ring.well_net}
    return ring_nets, sorted((net for net in uses if len(uses[net]) > 1 or net in ring_nets), key=key)


def draw_stack(script, kit, blocks, shapes, nets, around=None, strips=False):
    """Draw the blocks stacked upwards in the ring around, with a bus column for each of nets right of them, and tie the rings to the buses.

    Every block is drawn once with the buses far right to measure it before it is placed.
    Returns (drawn blocks, {net: bus x}, the outer box, {net: [y where something meets its bus]}).
    """
    rule = rules(kit, "route", ROUTE)
    gap = rules(kit, "ring", ("block_space",))["block_space"]

    # measure each block with the buses far right, then stack the blocks upwards
    far = {net: snap(1e4 + index * rule["column_pitch"]) for index, net in enumerate(nets)}
    shifts, level = [], None
    for block in blocks:
        outer = draw_block(Script("scratch"), kit, block, shapes, 0.0, far, strips).outer
        shift = 0.0 if level is None else snap(level + gap - outer.y0)
        shifts.append(shift)
        level = outer.y1 + shift

    # draw the blocks with the buses right of the enclosing ring
    measured = [draw_block(Script("scratch"), kit, block, shapes, shift, far, strips).outer for block, shift in zip(blocks, shifts)]
    inner = span(*measured).grown(_spacing(kit))
    outer = guard.draw(Script("scratch"), kit, around, inner)[0] if around is not None else span(*measured)
    start = snap(outer.x1 + rule["channel_gap"])
    buses = {net: snap(start + index * rule["column_pitch"]) for index, net in enumerate(nets)}
    results = [draw_block(script, kit, block, shapes, shift, buses, strips) for block, shift in zip(blocks, shifts)]
    ties = [one for result in results for one in result.ties]
    if around is not None:
        outer, found = guard.draw(script, kit, around, inner, ("right",))
        ties += found

    # tie the rings to their buses
    taps = {net: [] for net in nets}
    for result in results:
        for net, y in result.taps:
            taps[net].append(y)
    for net, x, y in ties:
        tie(script, kit, net, x, y, buses[net])
        taps[net].append(y)
    return results, buses, outer, taps


def draw_buses(script, kit, buses, taps):
    """Run each bus column over its taps. Returns the right edge of the columns."""
    rule = rules(kit, "route", ROUTE)
    half = rule["column"] / 2
    reach = rule["via2"] / 2 + rule["via2_end"]
    for net, ys in taps.items():
        if not ys:
            raise ValueError(f"the bus of {net} meets nothing")
        script.paint(kit["layers"]["m2"], Box(buses[net] - half, snap(min(ys) - reach), buses[net] + half, snap(max(ys) + reach)))
    return max(buses.values()) + half


def label(script, kit, results, ports, others):
    """Label the ports as numbered ports, then the other nets, each on its leftmost track.

    The ring check finds a ring's net by its label, so the rings' nets that are no ports go in others.
    """
    tracks = {}
    for result in results:
        for net, boxes in result.tracks.items():
            tracks.setdefault(net, []).extend(boxes)
    for index, net in enumerate(ports + sorted(set(others) - set(ports)), start=1):
        if net not in tracks:
            raise ValueError(f"the {'port' if net in ports else 'net'} {net} has no track to be labelled on")
        track = min(tracks[net], key=lambda box: (box.x0, box.y0))
        script.label(net, kit["layers"]["m3"], Box(track.x0, track.y0, track.x0 + 0.3, track.y1), index if net in ports else None)


def save(kit, script, folder, results):
    """Place the blocks' devices, save the cell and write its GDS. Returns the GDS path."""
    for result in results:
        row.script_instances(script, result.placed, 1 / UNIT)
    script.add(f"save {script.top}")
    script.add(f"gds write {script.top}.gds")
    run(kit, script, folder, "layout")
    return folder / f"{script.top}.gds"
