"""Cascoded 1:4 mirror layout"""

from pathlib import Path

from tubcap import kits, netlist
from tubcap.layout import devices, guard, mirror, route, row
from tubcap.layout.magic import UNIT, Box, Script, fresh, rules, run, snap

CELL = "cascoded_mirror_1to4"
KITS = ("sky130", "sg13g2")
HERE = Path(__file__).resolve().parent

# Each mirror as (reference, output, reference cascode, output cascode, supply) and the ports on its channel
MIRRORS = {
    "nmos": (("MNREF", "MNOUT", "MNCASREF", "MNCASOUT", "VSS"), ("IREFN", "IOUTN", "VCN")),
    "pmos": (("MPREF", "MPOUT", "MPCASREF", "MPCASOUT", "VDD"), ("IREFP", "IOUTP", "VCP")),
}
SUPPLY_PORTS = ["VDD", "VSS"]


def drawn(card):
    return devices.Device(card["name"], card["kind"], card["w"], card["l"], card["drain"], card["gate"], card["source"], card["body"])


def units_of(cards, name):
    return [card for card in cards.values() if card["unit_of"] == name] or [cards[name]]


def plan(cards, rings):
    """{ring: (mirror, Rows)} for every ring of devices, which must hold exactly one whole mirror."""
    names = {ring.name for ring in rings}
    found = {}
    for ring in rings:
        if set(ring.encloses) & names:
            continue
        chosen = [key for key, (members, _) in MIRRORS.items() if set(members[:4]) == set(ring.encloses)]
        if not chosen:
            raise ValueError(f"ring {ring.name} must enclose exactly the four devices of one mirror, not {ring.encloses}")
        reference, output, reference_cascode, output_cascode, supply = MIRRORS[chosen[0]][0]
        found[ring.name] = (chosen[0], mirror.units(
            *[[drawn(card) for card in units_of(cards, name)] for name in (reference, output, reference_cascode, output_cascode)], supply))
    placed = [key for key, _ in found.values()]
    if sorted(placed) != sorted(MIRRORS):
        raise ValueError(f"each mirror must lie in exactly one ring; the rings hold {placed or 'none'}")
    drawn_names = {device.name for _, rows in found.values() for device in rows.mirror + rows.cascode}
    if missing := set(cards) - drawn_names:
        raise ValueError(f"devices not placed: {sorted(missing)}")
    return found


def dummies(kit_name):
    """The devices that the layout draws and the schematic doesn't: each mirror's end dummies."""
    cards = {card["name"]: card for card in netlist.transistors(netlist.render_cell(CELL, kit_name), kit_name)}
    plans = plan(cards, guard.declared(HERE / "guards.toml"))
    return [device for _, rows in plans.values() for device in rows.mirror + rows.cascode if device.name not in cards]


def build(kit_name, folder, guards=HERE / "guards.toml"):
    kit = kits.load(kit_name)
    if kit.name not in KITS:
        raise ValueError(f"{CELL} has no layout for kit {kit.name} yet")
    folder = fresh(folder)
    cards = {card["name"]: card for card in netlist.transistors(netlist.render_cell(CELL, kit_name), kit_name)}
    rings = guard.declared(guards)
    around_devices, around_rings = guard.split(rings)
    plans = plan(cards, rings)
    for ring in around_devices:
        rows = plans[ring.name][1]
        if ring.dummies != rows.dummies:
            raise ValueError(f"ring {ring.name} declares {ring.dummies} dummies and holds {rows.dummies}")
        offset = mirror.centroid_offset(rows.labels)
        print(f"{kit.name}: {ring.name} order {' '.join(rows.labels)}, centroid offset {offset:+.3f} pitch, {rows.dummies} dummies"
              + ("" if abs(offset) < 1e-9 else ", since these counts have no common-centroid order"), flush=True)
    shapes = devices.generate(kit, [device for _, rows in plans.values() for device in rows.mirror + rows.cascode], folder)

    script = Script(CELL)
    spacing = rules(kit, "ring", ("tap_to_well",))["tap_to_well"]
    channel = rules(kit, "route", ("channel_gap",))["channel_gap"]
    metal = rules(kit, "layers", {"m3": str})["m3"]
    ties, outers, blocks = [], {}, {}

    # draw each mirror and its ring, left to right
    x, before = 0.0, None
    for ring in around_devices:
        if before:
            x = guard.next_inner_x(kit, before.kind, outers[before.name], ring.kind) + spacing
        block = mirror.draw(script, kit, plans[ring.name][1], shapes, snap(x))
        inner = block.outline.grown(spacing)
        outers[ring.name], found = guard.draw(script, kit, ring, inner, ("left", "right"))
        mirror.tie(script, kit, block, inner)
        ties += found
        blocks[ring.name] = block
        before = ring

    # draw the rings that enclose rings
    for ring in around_rings:
        inner = outers[ring.encloses[0]]
        for name in ring.encloses[1:]:
            inner = inner.union(outers[name])
        outers[ring.name], found = guard.draw(script, kit, ring, inner.grown(spacing), ("left", "right"))
        ties += found
    outer = outers[around_rings[-1].name] if around_rings else outers[before.name]

    # route the ring ties to the supply tracks above
    pins = [route.Pin(net, snap(x), snap(y), "up") for net, x, y in ties]
    tracks = route.route(script, kit, pins, snap(outer.y1 + channel), snap(outer.y0 - channel), snap(outer.x1))

    # label the ports, each mirror's on its own channel
    number = 1
    for name, block in blocks.items():
        for port, role in zip(MIRRORS[plans[name][0]][1], ("gate", "outputs", "cascode_gate")):
            net = block.nets[role][0] if role == "outputs" else block.nets[role]
            if net != port:
                raise ValueError(f"the {role} net of {name} is {net}, not the port {port}")
            track = block.tracks[net]
            script.label(port, metal, Box(track.x0, track.y0, track.x0 + 0.3, track.y1), number)
            number += 1
    for port in SUPPLY_PORTS:
        track = min(tracks[port], key=lambda box: box.x0)
        script.label(port, metal, Box(track.x0, track.y0, track.x0 + 0.3, track.y1), number)
        number += 1

    # place the devices and write the GDS
    for block in blocks.values():
        row.script_instances(script, block.placed, 1 / UNIT)
    script.add(f"save {CELL}")
    script.add(f"gds write {CELL}.gds")
    run(kit, script, folder, "layout")
    return folder / f"{CELL}.gds"
