"""Channel routing over a row of devices"""

import math
from dataclasses import dataclass

from .magic import UNIT, Box, rules

ROUTE = ("via1", "via1_end", "via1_side", "m1_area", "via2", "via2_end", "via2_m3", "column", "column_pitch", "track_width", "track_pitch", "track_least")
LAYERS = dict.fromkeys(("m1", "via1", "m2", "via2", "m3"), str)


@dataclass
class Pin:
    """A via from metal 1 to a metal 2 column at (x, y), going up or down to its net's track."""

    net: str
    x: float
    y: float
    side: str


def pad_reach(kit):
    """How far a Via1's metal 1 pad reaches past its nominal end, on the side its column leaves.

    The pad alone is given the kit's least metal 1 area, because on a short device strip it is most
    of the metal 1 there.
    """
    rule = rules(kit, "route", ROUTE)
    width, length = rule["via1"] + 2 * rule["via1_side"], rule["via1"] + 2 * rule["via1_end"]
    short = rule["m1_area"] / width - length
    return math.ceil(round(short / UNIT, 6)) * UNIT if short > 0 else 0.0


def _via1(script, kit, x, y, side=None):
    """A Via1 and its pads. Given the side that its column leaves, the metal 1 pad reaches that way to its least area."""
    rule, layers = rules(kit, "route", ROUTE), rules(kit, "layers", LAYERS)
    half, beside, end = rule["via1"] / 2, rule["via1_side"], rule["via1_end"]
    pad = Box(x - half - beside, y - half - end, x + half + beside, y + half + end)
    extra = pad_reach(kit) if side else 0.0
    script.paint(layers["m1"], Box(pad.x0, pad.y0, pad.x1, pad.y1 + extra) if side == "up" else Box(pad.x0, pad.y0 - extra, pad.x1, pad.y1))
    script.paint(layers["m2"], pad)
    script.paint(layers["via1"], Box(x - half, y - half, x + half, y + half))


def _via2(script, kit, x, y):
    rule, layers = rules(kit, "route", ROUTE), rules(kit, "layers", LAYERS)
    half = rule["via2"] / 2
    script.paint(layers["m2"], Box(x - half, y - half - rule["via2_end"], x + half, y + half + rule["via2_end"]))
    script.paint(layers["m3"], Box(x - half - rule["via2_m3"], y - half - rule["via2_m3"], x + half + rule["via2_m3"], y + half + rule["via2_m3"]))
    script.paint(layers["via2"], Box(x - half, y - half, x + half, y + half))


def check_columns(pins, least):
    """Columns that go the same way must not share an x."""
    for side in ("up", "down"):
        places = sorted((pin.x, pin.net) for pin in pins if pin.side == side)
        for (x0, net0), (x1, net1) in zip(places, places[1:]):
            if x1 - x0 < least - 1e-6 and net0 != net1:
                raise ValueError(f"columns of {net0} and {net1} at x = {x0:.3f} and {x1:.3f} are closer than {least} um")


def pack(spans, clearance):
    """Left-edge channel assignment: {net: track index}, nets whose spans lie apart sharing a track."""
    ends, found = [], {}
    for net in sorted(spans, key=lambda net: (min(spans[net]), net)):
        low, high = min(spans[net]), max(spans[net])
        index = next((index for index, end in enumerate(ends) if end + clearance <= low), len(ends))
        if index == len(ends):
            ends.append(high)
        ends[index] = high
        found[net] = index
    return found


@dataclass
class Mirror:
    """Mirror symmetry about x = axis, with each net of pairs drawn as the mirror image of its partner.

    Nets in loose are left out of the symmetry, such as those of a common-centroid pair, which is its own
    image. A loose net may still have a partner in pairs, and its tracks are then paired with the partner's.
    """

    axis: float
    pairs: dict
    loose: tuple = ()

    def of(self, net):
        return self.pairs.get(net, net)

    def check(self, pins):
        """Every pin but those of loose nets must have its mirror image on the partner net."""
        spots = {(round(pin.x, 3), round(pin.y, 3), pin.side, pin.net) for pin in pins}
        for pin in pins:
            if pin.net in self.loose:
                continue
            image = (round(2 * self.axis - pin.x, 3), round(pin.y, 3), pin.side, self.of(pin.net))
            if image not in spots:
                raise ValueError(f"the {pin.side} pin of {pin.net} at x = {pin.x:.3f} has no mirror image on {image[3]} at x = {image[0]:.3f}")


def _rows(spans, clearance, mirror):
    """{net: track index}, packed from the left edge, or with a mirror in an order that loads partners alike.

    With a mirror, the nets that are their own image (and partners whose spans lie apart, which share a
    row) come first, nearest the devices, so that both columns of every pair cross them. Each pair then
    takes two adjacent rows with a free row on each side, so that each partner has the other and one
    free row for neighbours. Loose nets with a partner are paired in the same way, the one whose pins
    lie further left (or, level, the first by name) nearer the devices.
    """
    if mirror is None:
        return pack(spans, clearance)
    singles, pairs, seen = [], [], set()
    for net in sorted(spans):
        if net in seen:
            continue
        partner = mirror.of(net)
        if partner == net:
            singles.append([net])
            continue
        if partner not in spans:
            raise ValueError(f"{net} has a track in this channel and its partner {partner} has none")
        seen |= {net, partner}
        left, right = sorted((net, partner), key=lambda one: (sum(spans[one]) / len(spans[one]), one))
        if max(spans[left]) + clearance <= min(spans[right]):
            singles.append([left, right])
        else:
            pairs.append((left, right))
    found = {net: index for index, nets in enumerate(singles) for net in nets}
    start = len(singles) + 1 if singles else 0
    for number, (left, right) in enumerate(pairs):
        found[left] = start + 3 * number
        found[right] = start + 3 * number + 1
    return found


def route(script, kit, pins, top, bottom, right, mirror=None):
    """Join every net's pins with metal 2 columns and metal 3 tracks.

    Tracks of nets with pins going up lie from y = top upwards, the others from y = bottom downwards.
    A net with pins both ways gets a column of its own right of x = right. With a mirror, a net whose pins
    lie left of the axis gets the mirror image of its partner's column, and a net that is its own mirror
    image gets a column on each side.
    Returns {net: track boxes}.
    """
    rule, layers = rules(kit, "route", ROUTE), rules(kit, "layers", LAYERS)
    check_columns(pins, rule["column_pitch"])
    if mirror:
        mirror.check(pins)
    nets = list(dict.fromkeys(pin.net for pin in pins))
    upper = [net for net in nets if any(pin.net == net and pin.side == "up" for pin in pins)]
    lower = [net for net in nets if any(pin.net == net and pin.side == "down" for pin in pins)]
    both = [net for net in nets if net in upper and net in lower]

    # place the columns that join a net's two tracks
    joins = {}
    if mirror is None:
        joins = {net: [right + rule["column_pitch"] * (index + 1)] for index, net in enumerate(both)}
    else:
        index = 0
        for net in sorted(both):
            xs = [pin.x for pin in pins if pin.net == net]
            if net in mirror.loose:
                raise ValueError(f"{net} is left out of the symmetry and needs a column to join its tracks")
            if mirror.of(net) == net or sum(xs) / len(xs) > mirror.axis:
                x = right + rule["column_pitch"] * (index + 1)
                joins.setdefault(net, []).append(x)
                joins.setdefault(mirror.of(net), []).append(2 * mirror.axis - x)
                index += 1

    track_y = {}
    for side, chosen, start, sense in (("up", upper, top, 1), ("down", lower, bottom, -1)):
        spans = {net: [pin.x for pin in pins if pin.net == net and pin.side == side] + joins.get(net, []) for net in chosen}
        for net, index in _rows(spans, rule["track_least"] + rule["track_pitch"], mirror).items():
            track_y[side, net] = start + sense * (rule["track_width"] / 2 + index * rule["track_pitch"])

    # drop each pin to its track
    columns = {}
    for pin in pins:
        _via1(script, kit, pin.x, pin.y, pin.side)
        y = track_y[pin.side, pin.net]
        half = rule["column"] / 2
        script.paint(layers["m2"], Box(pin.x - half, min(pin.y, y), pin.x + half, max(pin.y, y)))
        _via2(script, kit, pin.x, y)
        columns.setdefault((pin.side, pin.net), []).append(pin.x)

    # join the two tracks of a net that has both
    for net, xs in joins.items():
        low, high = track_y["down", net], track_y["up", net]
        half = rule["column"] / 2
        for x in xs:
            script.paint(layers["m2"], Box(x - half, low, x + half, high))
            _via2(script, kit, x, low)
            _via2(script, kit, x, high)
            columns["down", net].append(x)
            columns["up", net].append(x)

    # lay the tracks
    tracks = {}
    for (side, net), xs in columns.items():
        y, half = track_y[side, net], rule["track_width"] / 2
        end = rule["via2"] / 2 + rule["via2_m3"]
        box = Box(min(xs) - end, y - half, max(xs) + end, y + half)
        if box.width < rule["track_least"]:
            box = Box(box.cx - rule["track_least"] / 2, box.y0, box.cx + rule["track_least"] / 2, box.y1)
        script.paint(layers["m3"], box)
        tracks.setdefault(net, []).append(box)
    return tracks
