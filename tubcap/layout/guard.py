"""Guard rings and their declarations"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .magic import Box, rules

# An isolated ring is a p-tap ring in a p-well cut off from the substrate: deep n-well on SKY130,
# the buried n-layer on SG13G2, under an n-well ring with its own n-tap
KINDS = ("ptap", "ntap", "isolated")


@dataclass
class Ring:
    """A declared ring: which devices it encloses and which nets it carries."""

    name: str
    kind: str
    net: str
    encloses: list
    well_net: str = ""
    dummies: int = 0


def declared(path):
    """The rings of a cell's guard declaration."""
    path = Path(path)
    with path.open("rb") as stream:
        table = tomllib.load(stream)
    rings = []
    for entry in table.get("ring", []):
        ring = Ring(entry["name"], entry["kind"], entry["net"], list(entry["encloses"]), entry.get("well_net", ""), entry.get("dummies", 0))
        if not isinstance(ring.dummies, int) or isinstance(ring.dummies, bool) or ring.dummies < 0:
            raise ValueError(f"{path.name}: ring {ring.name} declares dummies = {ring.dummies!r}, which is no count")
        if ring.kind not in KINDS:
            raise ValueError(f"{path.name}: ring {ring.name} has kind {ring.kind!r}; the kinds are {', '.join(KINDS)}")
        if ring.kind == "isolated" and not ring.well_net:
            raise ValueError(f"{path.name}: ring {ring.name} is isolated and needs the net of its n-well ring (well_net)")
        if not ring.encloses:
            raise ValueError(f"{path.name}: ring {ring.name} encloses nothing")
        rings.append(ring)
    names = [ring.name for ring in rings]
    if len(set(names)) != len(names):
        raise ValueError(f"{path.name}: ring names repeat")
    return rings


def split(rings):
    """(rings around devices, rings around rings), refusing a ring that encloses both."""
    names = {ring.name for ring in rings}
    around_devices = [ring for ring in rings if not set(ring.encloses) & names]
    around_rings = [ring for ring in rings if set(ring.encloses) <= names]
    if len(around_devices) + len(around_rings) != len(rings):
        raise ValueError("a ring encloses both devices and rings")
    return around_devices, around_rings


def sides(inner, width):
    """Four rectangles of a ring of this width around inner."""
    outer = inner.grown(width)
    return [Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
            Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)]


RING = ("tap_width", "contact", "m1", "tap_to_well", "nwell_inside_isolation", "nwell_over_isolation", "well_over_tap", "well_overlap")
LAYERS = ("ptap", "ntap", "ptap_contact", "ntap_contact", "m1", "nwell", "isolation")


def ring_rules(kit):
    """The kit's ring geometry, and the li width too where the kit has local interconnect."""
    return rules(kit, "ring", RING + (("li",) if "li" in kit["layers"] else ()))


def ring_layers(kit):
    return rules(kit, "layers", dict.fromkeys(LAYERS + (("li", "li_via") if "li" in kit["layers"] else ()), str))


def tap_ring(script, kit, inner, kind):
    """A tap ring with contacts and metal 1, its inner edge on inner. Returns its outer box.

    A kit with local interconnect gets it under the metal 1, joined by its own contacts.
    """
    layers, rule = ring_layers(kit), ring_rules(kit)
    diffusion, contact = (layers["ptap"], layers["ptap_contact"]) if kind == "ptap" else (layers["ntap"], layers["ntap_contact"])
    width = rule["tap_width"]
    for side in sides(inner, width):
        script.paint(diffusion, side)
    middle = inner.grown(width / 2)
    strips = [(contact, rule["contact"])]
    if "li" in layers:
        strips += [(layers["li"], rule["li"]), (layers["li_via"], rule["contact"])]
    strips.append((layers["m1"], rule["m1"]))
    for layer, strip in strips:
        for side in sides(middle.grown(-strip / 2), strip):
            script.paint(layer, side)
    return inner.grown(width)


def isolated_ring(script, kit, inner):
    """A p-tap ring in isolated p-well, the isolating n-layer under it, and the n-well ring with its n-tap on that layer's edge.

    Returns (the p-tap ring's inner box, the n-tap ring's inner box, the outer box of the n-well).
    """
    layers, rule = ring_layers(kit), ring_rules(kit)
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
    rule = ring_rules(kit)
    return {"ptap": rule["tap_width"], "ntap": rule["tap_width"] + rule["well_over_tap"],
            "isolated": rule["tap_width"] + rule["tap_to_well"] + rule["nwell_inside_isolation"] + rule["nwell_over_isolation"]}[kind]


def wells_join(before, after):
    """Rings side by side whose outer n-wells overlap and merge."""
    return before in ("ntap", "isolated") and after in ("ntap", "isolated")


def next_inner_x(kit, before, outer, after):
    """The left edge of the next ring's inner box, beside a ring of kind before whose outer box is outer."""
    rule = ring_rules(kit)
    if wells_join(before, after):
        return outer.x1 - rule["well_overlap"] + thickness(kit, after)
    return outer.x1 + rule["tap_to_well"] + thickness(kit, after)


def corners(inner, kit, ends):
    """Top corners of a tap ring's metal, where vias tie it to its net: "left", "right" or both."""
    half = ring_rules(kit)["tap_width"] / 2
    places = {"left": (inner.x0 - half, inner.y1 + half), "right": (inner.x1 + half, inner.y1 + half)}
    return [places[end] for end in ends]


def draw(script, kit, ring, inner, ties=("left",)):
    """Draw a declared ring around inner: (its outer box, [(net, x, y)] of the vias that tie it)."""
    if ring.kind == "isolated":
        ptap_inner, ntap_inner, outer = isolated_ring(script, kit, inner)
        return outer, [(ring.net, *place) for place in corners(ptap_inner, kit, ties)] + \
            [(ring.well_net, *place) for place in corners(ntap_inner, kit, ties)]
    outer = tap_ring(script, kit, inner, ring.kind)
    if ring.kind == "ntap":
        outer = outer.grown(ring_rules(kit)["well_over_tap"])
        script.paint(ring_layers(kit)["nwell"], outer)
    return outer, [(ring.net, *place) for place in corners(inner, kit, ties)]
