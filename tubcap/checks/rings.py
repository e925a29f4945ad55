"""Guard ring check"""

from collections import Counter
from dataclasses import dataclass, field

import klayout.db as db

from .gds import box_text, hole_polygon, size_key

TAP = {"ptap": "ptap", "ntap": "ntap", "isolated": "ptap"}
HOLDS = {"ptap": "nmos", "ntap": "pmos", "isolated": "nmos"}
SPOKEN = {"ptap": "p-tap", "ntap": "n-tap"}


class RingError(ValueError):
    pass


@dataclass
class Pattern:
    """Gates that a ring must hold: these sizes exactly, plus extra devices of each kind of any size."""

    known: Counter
    extra: Counter = field(default_factory=Counter)

    def __add__(self, other):
        return Pattern(self.known + other.known, self.extra + other.extra)

    def matches(self, content):
        if self.known - content:
            return False
        left = Counter()
        for (kind, _, _), count in (content - self.known).items():
            left[kind] += count
        return left == self.extra

    def describe(self):
        units = sum(self.known.values())
        dummies = sum(self.extra.values())
        return plural(units, "unit") + (f" and {plural(dummies, 'dummy', 'dummies')}" if dummies else "")


@dataclass
class Result:
    name: str
    passed: bool
    text: str
    kind: str = "ring"


def plural(count, one, many=None):
    return f"{count} {one if count == 1 else many or one + 's'}"


def size_text(key, count):
    kind, w, l = key
    return f"{count} {kind} W={w:g} L={l:g}"


def difference(pattern, content):
    """What a loop holds beyond and short of a pattern, in words."""
    words = []
    if short := pattern.known - content:
        words.append("lacks " + ", ".join(size_text(key, count) for key, count in sorted(short.items())))
    if over := content - pattern.known:
        words.append("holds " + ", ".join(size_text(key, count) for key, count in sorted(over.items())) + " beyond its units")
    dummies = ", ".join(f"{count} {kind}" for kind, count in sorted(pattern.extra.items())) or "none"
    return " and ".join(words) + f" (declared dummies: {dummies})"


class Rings:
    """Matches the declared rings to the loops of one drawing and checks each."""

    def __init__(self, drawing, rings, cards):
        self.drawing, self.rings = drawing, {ring.name: ring for ring in rings}
        self.order = rings
        self.cards = cards
        self.patterns = {}
        for ring in rings:
            self.pattern(ring)
        self.loops = drawing.loops()
        self.m1 = drawing.flat("m1")

    # declared contents

    def units(self, ring, name):
        found = [card for card in self.cards if card["name"] == name] or \
            [card for card in self.cards if card["unit_of"] == name]
        if name in self.rings and found:
            raise RingError(f"ring {ring.name}: {name} is both a ring and a device of the schematic")
        if not found and name not in self.rings:
            raise RingError(f"ring {ring.name}: encloses {name}, which is neither a device of the schematic nor a declared ring")
        return found

    def pattern(self, ring):
        if ring.name in self.patterns:
            return self.patterns[ring.name]
        known, found = Counter(), Pattern(Counter(), Counter({HOLDS[ring.kind]: ring.dummies} if ring.dummies else {}))
        seen = set()
        for name in ring.encloses:
            for card in self.units(ring, name):
                if card["name"] in seen:
                    raise RingError(f"ring {ring.name}: names the unit {card['name']} twice")
                seen.add(card["name"])
                known[(card["kind"], size_key(card["w"]), size_key(card["l"]))] += 1
            if name in self.rings:
                found = found + self.pattern(self.rings[name])
        self.patterns[ring.name] = found = found + Pattern(known)
        return found

    # geometry

    def metal_loop(self, loop):
        """The closed metal 1 loop that lies on the tap loop around its hole, or None."""
        hole, ring = loop.hole_region, loop.ring
        for polygon in (self.m1 & ring).merged().each():
            for index in range(polygon.holes()):
                inside = db.Region(hole_polygon(polygon, index))
                if (hole - inside).is_empty() and (inside - hole - ring).is_empty():
                    return polygon
        return None

    def net_words(self, conductor, polygon, net):
        """Why a shape is not on net, or an empty string."""
        names = self.drawing.names(self.drawing.net_at(conductor, polygon))
        if names == {net}:
            return ""
        if not names:
            return "reaches no label (floating)"
        return f"is on {', '.join(sorted(names))}, declared {net}"

    def tap_loop(self, loop, net, what):
        """Faults of one tap loop with its metal 1 and net, as words."""
        faults = []
        metal = self.metal_loop(loop)
        where = box_text(loop.polygon.bbox(), self.drawing.dbu)
        if metal is None:
            faults.append(f"{what} at {where} has no closed metal 1 loop over it")
        if words := self.net_words("tap", loop.polygon, net):
            faults.append(f"{what} at {where} {words}")
        elif metal is not None and (words := self.net_words("m1", metal, net)):
            faults.append(f"metal 1 loop of the {what} {words}")
        return faults

    def isolation(self, ring, loop):
        """Faults of the isolation under a p-tap loop, its n-well ring and n-tap loop, and the n-tap loop if found."""
        drawing = self.drawing
        if not (loop.hull - drawing.isolation).is_empty():
            return ["the isolation layer does not cover the p-tap loop and its hole"], None
        wells = [db.Region(hole_polygon(polygon, index)) for polygon in drawing.nwell.each() for index in range(polygon.holes())]
        wells = [hole for hole in wells if (loop.hull - hole).is_empty()]
        if not wells:
            return ["no closed n-well ring around the p-tap loop"], None
        well = min(wells, key=lambda region: region.area())
        if not (well - drawing.isolation).is_empty():
            return ["the isolation layer does not cover the whole inside of the n-well ring"], None
        outer = [other for other in self.loops if other.kind == "ntap" and (well - other.hole_region).is_empty()
                 and other.gates == loop.gates]
        if not outer:
            return ["no closed n-tap loop on the n-well ring"], None
        outer = min(outer, key=lambda other: other.polygon.area())
        return self.tap_loop(outer, ring.well_net, "n-tap loop"), outer

    def evaluate(self, ring, loop, found):
        """Faults of one candidate loop for a ring, and the region that the ring takes up."""
        drawing = self.drawing
        faults = self.tap_loop(loop, ring.net, f"{SPOKEN[loop.kind]} loop")
        extent = loop.hull
        if ring.kind == "ptap" and not (loop.ring & drawing.isolation).is_empty():
            faults.append("the p-tap loop lies over the isolation layer, off the substrate")
        if ring.kind == "ntap":
            wells = drawing.nwell.interacting(loop.ring)
            if not drawing.gate_region.inside(loop.hole_region).not_inside(wells).is_empty():
                faults.append("a device inside lies outside the n-well of the n-tap loop")
        if ring.kind == "isolated":
            more, outer = self.isolation(ring, loop)
            faults += more
            if outer is not None:
                extent = outer.hull
        for name in ring.encloses:
            if name in self.rings:
                if name not in found:
                    faults.append(f"the enclosed ring {name} is not found")
                elif not (found[name] - loop.hole_region).is_empty():
                    faults.append(f"the enclosed ring {name} is not inside the hole")
        return faults, extent

    def check(self):
        found, taken, results = {}, set(), {}

        # take each ring's loop by the gates that it holds, the enclosed rings first
        for ring in self.order:
            pattern = self.patterns[ring.name]
            candidates = [index for index, loop in enumerate(self.loops)
                          if index not in taken and loop.kind == TAP[ring.kind] and pattern.matches(loop.gates)]
            if not candidates:
                continue
            tried = [(index, *self.evaluate(ring, self.loops[index], found)) for index in candidates]
            index, faults, extent = min(tried, key=lambda one: bool(one[1]))
            taken.add(index)
            found[ring.name] = extent
            loop = self.loops[index]
            if faults:
                results[ring.name] = Result(ring.name, False, "FAIL, " + "; ".join(faults))
            else:
                kinds = "p-tap loop on " + ring.net + ", n-tap loop on " + ring.well_net if ring.kind == "isolated" \
                    else f"{SPOKEN[loop.kind]} loop on {ring.net}"
                results[ring.name] = Result(ring.name, True, f"pass, {kinds} with metal 1, around {pattern.describe()}")

        # say why the others are not found
        for ring in self.order:
            if ring.name not in results:
                results[ring.name] = Result(ring.name, False, "FAIL, " + self.missing(ring, taken))
        return [results[ring.name] for ring in self.order]

    def missing(self, ring, taken):
        drawing, pattern, kind = self.drawing, self.patterns[ring.name], TAP[ring.kind]
        spoken = SPOKEN[kind]
        for polygon in drawing.taps[kind].each():
            if polygon.holes() == 0 and not pattern.known - drawing.content(db.Region(polygon.bbox())):
                return f"the {spoken} ring at {box_text(polygon.bbox(), drawing.dbu)} is open, so no closed {spoken} loop holds its {pattern.describe()}"
        others = [loop for index, loop in enumerate(self.loops) if index not in taken and loop.kind == kind]
        if not others:
            return f"missing from the GDS, no closed {spoken} loop holds its {pattern.describe()}"

        def distance(loop):
            return sum(((pattern.known - loop.gates) + (loop.gates - pattern.known)).values())

        nearest = min(others, key=distance)
        return f"no closed {spoken} loop holds exactly its {pattern.describe()}; the nearest at " \
            f"{box_text(nearest.polygon.bbox(), drawing.dbu)} {difference(pattern, nearest.gates)}"
