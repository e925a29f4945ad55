"""Guard rings and their declarations"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .magic import Box

KINDS = ("ptap", "ntap", "deep_nwell")


@dataclass
class Ring:
    """A declared ring: which devices it encloses and which nets it carries."""

    name: str
    kind: str
    net: str
    encloses: list
    well_net: str = ""


def declared(path):
    """The rings of a cell's guard declaration."""
    path = Path(path)
    with path.open("rb") as stream:
        table = tomllib.load(stream)
    rings = []
    for entry in table.get("ring", []):
        ring = Ring(entry["name"], entry["kind"], entry["net"], list(entry["encloses"]), entry.get("well_net", ""))
        if ring.kind not in KINDS:
            raise ValueError(f"{path.name}: ring {ring.name} has kind {ring.kind!r}; the kinds are {', '.join(KINDS)}")
        if ring.kind == "deep_nwell" and not ring.well_net:
            raise ValueError(f"{path.name}: ring {ring.name} isolates with deep n-well and needs its well_net")
        if not ring.encloses:
            raise ValueError(f"{path.name}: ring {ring.name} encloses nothing")
        rings.append(ring)
    names = [ring.name for ring in rings]
    if len(set(names)) != len(names):
        raise ValueError(f"{path.name}: ring names repeat")
    return rings


def sides(inner, width):
    """Four rectangles of a ring of this width around inner."""
    outer = inner.grown(width)
    return [Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
            Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)]


def tap_ring(script, kit, inner, kind):
    """A tap ring with contacts, local interconnect and metal 1, its inner edge on inner. Returns its outer box."""
    layers, rule = kit["layers"], kit["ring"]
    diffusion, contact = (layers["ptap"], layers["ptap_contact"]) if kind == "ptap" else (layers["ntap"], layers["ntap_contact"])
    width = rule["tap_width"]
    for side in sides(inner, width):
        script.paint(diffusion, side)
    middle = inner.grown(width / 2)
    for layer, strip in ((contact, rule["contact"]), (layers["li"], rule["li"]), (layers["li_via"], rule["contact"]), (layers["m1"], rule["m1"])):
        for side in sides(middle.grown(-strip / 2), strip):
            script.paint(layer, side)
    return inner.grown(width)


def deep_nwell_ring(script, kit, inner):
    """A p-tap ring in isolated p-well, the deep n-well under it, and the n-well ring with its n-tap on the deep n-well's edge.

    Returns (the p-tap ring's inner box, the n-tap ring's inner box, the outer box of the n-well).
    """
    layers, rule = kit["layers"], kit["ring"]
    ptap_outer = tap_ring(script, kit, inner, "ptap")
    hole = ptap_outer.grown(rule["tap_to_well"])
    deep = hole.grown(rule["nwell_inside_isolation"])
    well_outer = deep.grown(rule["nwell_over_isolation"])
    script.paint(layers["isolation"], deep)
    for side in sides(hole, (well_outer.x1 - hole.x1)):
        script.paint(layers["nwell"], side)
    tap_inner = hole.grown((well_outer.x1 - hole.x1 - rule["tap_width"]) / 2)
    tap_ring(script, kit, tap_inner, "ntap")
    return inner, tap_inner, well_outer


def thickness(kit, kind):
    """How far a ring's outer box lies beyond its inner box."""
    rule = kit["ring"]
    return {"ptap": rule["tap_width"], "ntap": rule["tap_width"] + rule["well_over_tap"],
            "deep_nwell": rule["tap_width"] + rule["tap_to_well"] + rule["nwell_inside_isolation"] + rule["nwell_over_isolation"]}[kind]


def wells_join(before, after):
    """Rings side by side whose outer n-wells overlap and merge."""
    return before in ("ntap", "deep_nwell") and after in ("ntap", "deep_nwell")


def next_inner_x(kit, before, outer, after):
    """The left edge of the next ring's inner box, beside a ring of kind before whose outer box is outer."""
    rule = kit["ring"]
    if wells_join(before, after):
        return outer.x1 - rule["well_overlap"] + thickness(kit, after)
    return outer.x1 + rule["tap_to_well"] + thickness(kit, after)


def corners(inner, kit, ends):
    """Top corners of a tap ring's metal, where vias tie it to its net: "left", "right" or both."""
    half = kit["ring"]["tap_width"] / 2
    places = {"left": (inner.x0 - half, inner.y1 + half), "right": (inner.x1 + half, inner.y1 + half)}
    return [places[end] for end in ends]


def draw(script, kit, ring, inner, ties=("left",)):
    """Draw a declared ring around inner: (its outer box, [(net, x, y)] of the vias that tie it)."""
    if ring.kind == "deep_nwell":
        ptap_inner, ntap_inner, outer = deep_nwell_ring(script, kit, inner)
        return outer, [(ring.net, *place) for place in corners(ptap_inner, kit, ties)] + \
            [(ring.well_net, *place) for place in corners(ntap_inner, kit, ties)]
    outer = tap_ring(script, kit, inner, ring.kind)
    if ring.kind == "ntap":
        outer = outer.grown(kit["ring"]["well_over_tap"])
        script.paint(kit["layers"]["nwell"], outer)
    return outer, [(ring.net, *place) for place in corners(inner, kit, ties)]
