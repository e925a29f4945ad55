"""StrongARM comparator layout"""

from pathlib import Path

from tubcap import kits, netlist
from tubcap.layout import devices, guard, pair, route, row
from tubcap.layout.magic import UNIT, Box, Script, fresh, run, snap

CELL = "strongarm_comparator"
KITS = ("sky130",)
HERE = Path(__file__).resolve().parent
PORTS = ["CLK", "INP", "INN", "CMP", "VDD", "VSS"]

# Drawing order inside each ring
NMOS = ["MTAIL", "PAIR", "MLNP", "MLNN", "MISN", "MIRN", "MHQN1", "MHQN2", "MHBN1", "MHBN2"]
PMOS = ["MLPN", "MLPP", "MRLP", "MRLN", "MRXP", "MRXN", "MISP", "MIRP", "MHQP1", "MHQP2", "MHBP1", "MHBP2"]
TRACKS = ["VDD", "VSS", "CLK", "INP", "INN", "CMP"]


def drawn(card):
    return devices.Device(card["name"], card["kind"], card["w"], card["l"], card["drain"], card["gate"], card["source"], card["body"])


def expand(names, cards):
    """Cards in drawing order, with the input pair as its common-centroid units."""
    found = []
    for name in names:
        if name == "PAIR":
            sides = [[card for card in cards.values() if card["unit_of"] == side] for side in ("MINP", "MINN")]
            found += pair.units(*sides, "VSS", drawn)
        else:
            found.append(drawn(cards[name]))
    return found


def build(kit_name, folder):
    kit = kits.load(kit_name)
    if kit.name not in KITS:
        raise ValueError(f"{CELL} has no layout for kit {kit.name} yet")
    folder = fresh(folder)
    cards = {card["name"]: card for card in netlist.transistors(netlist.render_cell(CELL, kit_name), kit_name)}
    rings = {ring.name: ring for ring in guard.declared(HERE / "guards.toml")}
    groups = [expand(NMOS, cards), expand(PMOS, cards)]
    if missing := set(cards) - {device.name for group in groups for device in group}:
        raise ValueError(f"devices not placed: {sorted(missing)}")
    shapes = devices.generate(kit, [device for group in groups for device in group], folder)

    script = Script(CELL)
    rule, spacing = kit["ring"], kit["ring"]["tap_to_well"]
    pins, outers = [], []

    # place the isolated NMOS and their deep n-well ring
    nmos = row.place(groups[0], shapes, 0.0, kit["route"]["device_gap"])
    inner = row.outline(nmos).grown(spacing)
    ptap_inner, ntap_inner, well = guard.deep_nwell_ring(script, kit, inner)
    pins += [route.Pin("VSS", snap(ptap_inner.x0 - rule["tap_width"] / 2), snap(ptap_inner.y1 + rule["tap_width"] / 2), "up"),
             route.Pin("VDD", snap(ntap_inner.x0 - rule["tap_width"] / 2), snap(ntap_inner.y1 + rule["tap_width"] / 2), "up")]
    outers.append(well)

    # place the PMOS in their n-well, which joins the deep n-well's ring
    start = well.x1 - kit["ring"]["well_overlap"] + rule["well_over_tap"] + rule["tap_width"] + spacing
    pmos = row.place(groups[1], shapes, snap(start), kit["route"]["device_gap"])
    inner = row.outline(pmos).grown(spacing)
    outer = guard.tap_ring(script, kit, inner, "ntap")
    nwell = outer.grown(rule["well_over_tap"])
    script.paint(kit["layers"]["nwell"], nwell)
    pins.append(route.Pin("VDD", snap(inner.x1 + rule["tap_width"] / 2), snap(inner.y1 + rule["tap_width"] / 2), "up"))
    outers.append(nwell)

    # tie the substrate around both
    inner = outers[0].union(outers[1]).grown(spacing)
    outer = guard.tap_ring(script, kit, inner, "ptap")
    pins.append(route.Pin("VSS", snap(inner.x0 - rule["tap_width"] / 2 - 0.0), snap(inner.y1 + rule["tap_width"] / 2), "up"))

    # route every terminal through the channels above and below
    for one in nmos + pmos:
        pins += one.pins(kit)
    pins = [route.Pin(pin.net, snap(pin.x), snap(pin.y), pin.side) for pin in pins]
    channel = kit["route"]["channel_gap"]
    tracks = route.route(script, kit, pins, snap(outer.y1 + channel), snap(outer.y0 - channel), snap(outer.x1), TRACKS)

    # label the ports on their tracks
    for index, port in enumerate(PORTS, start=1):
        track = min(tracks[port], key=lambda box: box.x0)
        script.label(port, kit["layers"]["m3"], Box(track.x0, track.y0, track.x0 + 0.3, track.y1), index)

    row.script_instances(script, nmos + pmos, 1 / UNIT)
    script.add(f"save {CELL}")
    script.add(f"gds write {CELL}.gds")
    run(kit, script, folder, "layout")
    return folder / f"{CELL}.gds"
