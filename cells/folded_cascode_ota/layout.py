"""Folded-cascode OTA layout"""

import math
from pathlib import Path

from tubcap import kits, netlist
from tubcap.layout import capacitors, cell, devices, guard, pair
from tubcap.layout.magic import Script, fresh, rules, snap

CELL = "folded_cascode_ota"
KITS = ("sky130", "sg13g2")
HERE = Path(__file__).resolve().parent
PORTS = ["INP", "INN", "OUTP", "OUTN", "CMFB", "VCMO", "IBIAS", "ON", "FULL", "RST", "VDD", "VSS"]

PAIR = ("MINP", "MINN")
COMMON = "cs"

# Order along each row. A stack's devices follow in series order and a device's units in turn.
ORDER = [
    "MREF", "MSTANDBY", "MQUARTER", "MSWQ", "MFULL", "MSWF", "MNM", "MLTAIL", "MLTOP", "MLPC",
    "MDNX", "MDNC",
    "MSHORTA_N", "MSENSEA_N", "MLEVELA_N", "MRSTB_N", "MLEVELB_N", "MSENSEB_N", "MSHORTB_N",
    "MDSINK", "MSA", "MNCA", "MNCB", "MSB",
    "MDTAIL", "MTAIL", "MCTAIL",
    "MDTOP", "MTOPA", "MPCA", "MPCB", "MTOPB",
    "MDPX", "MDPC",
    "MPM", "MLNM", "MLSINK", "MLNC", "MCTOP",
    "MSENSEA_P", "MLEVELA_P", "MSHORTA_P", "MRSTB_P", "MSHORTB_P", "MLEVELB_P", "MSENSEB_P",
]

# Bus columns left to right. The outputs and the CMFB's plates lie mirrored about the CMFB node, and
# the supplies keep them and the summing nodes away from the bias lines, which they would otherwise
# drive through the columns' side capacitance. The logic lines come last.
SIGNAL_BUSES = ["OUTN", "sa", "CMFB", "sb", "OUTP", "VSS", "INN", "INP", "VDD"]
LOGIC_BUSES = ["VCMO", "ON", "FULL", "RST", "rstb"]


def bus_place(net):
    """Where a net's bus column goes: the signal group, the bias lines by name, then the logic lines."""
    if net in SIGNAL_BUSES:
        return (0, SIGNAL_BUSES.index(net), "")
    if net in LOGIC_BUSES:
        return (2, LOGIC_BUSES.index(net), "")
    return (1, 0, net)


def plan(cards, rings):
    """Each ring of devices with what it holds: rows of devices, or the input pair's rows."""
    return cell.plan(cards, rings, ORDER, PAIR, COMMON, called="input pair")


def dummies(kit_name, guards=HERE / "guards.toml"):
    """The devices that the layout draws and the schematic doesn't: the dummies at the pair's row ends."""
    cards = netlist.transistors(netlist.render_cell(CELL, kit_name), kit_name)
    around_devices, _ = guard.split(guard.declared(guards))
    return cell.dummies(plan(cards, around_devices))


def build(kit_name, folder, guards=HERE / "guards.toml"):
    kit = kits.load(kit_name)
    if kit.name not in KITS:
        raise ValueError(f"{CELL} has no layout for kit {kit.name} yet")
    folder = fresh(folder)
    text = netlist.render_cell(CELL, kit.name)
    cards = netlist.transistors(text, kit.name)
    caps = netlist.capacitors(text, kit.name)
    around_devices, around_rings = guard.split(guard.declared(guards))
    blocks = plan(cards, around_devices)
    if len(around_rings) > 1 or (around_rings and set(around_rings[0].encloses) != {ring.name for ring in around_devices}):
        raise ValueError("only one ring may enclose rings, and it must enclose them all")
    shapes = devices.generate(kit, [device for block in blocks for device in block.every], folder)

    rule = rules(kit, "route", cell.ROUTE)
    gap = rules(kit, "ring", ("block_space",))["block_space"]

    # split the rings into rows of one width, so that the cell is about as tall as it is wide
    length = sum(shapes[device.key].box.width + rule["device_gap"] for block in blocks for device in block.devices)
    height = 3 * max(shape.box.height for shape in shapes.values()) + gap
    pair_box = pair.draw(Script("scratch"), kit, next(block.rows for block in blocks if block.rows), shapes, 0.0).outline
    side = max((card["w"] + capacitors.array_rules(kit)["unit_gap"]) for card in caps) if caps else 0.0
    width = max(math.sqrt(length * height + pair_box.width * pair_box.height + len(caps) * side * side * 2), pair_box.width)
    for block in blocks:
        if not block.rows:
            block.lines = cell.split(block.devices, shapes, width, rule["device_gap"])

    # stack the blocks with a bus for every net that two rows share and for every ring's net
    ring_nets, bus_nets = cell.bus_nets(blocks, caps, around_devices, around_rings, bus_place)
    script = Script(CELL)
    results, buses, outer, taps = cell.draw_stack(script, kit, blocks, shapes, bus_nets, around_rings[0] if around_rings else None)

    # draw the sense capacitors above and drop them to their buses
    if caps:
        for net, y in cell.draw_caps(script, kit, caps, folder, 0.0, snap(outer.y1 + capacitors.array_rules(kit)["clearance"]), buses).items():
            taps[net].append(y)

    # run the bus columns, label the ports and the ring nets, and write the GDS
    right = cell.draw_buses(script, kit, buses, taps)
    cell.label(script, kit, results, PORTS, ring_nets)
    path = cell.save(kit, script, folder, results)
    print(f"{kit.name}: {CELL} {len(blocks)} rings, {len(bus_nets)} buses, "
          f"{right - min(outer.x0, 0.0):.1f} by {outer.y1 - outer.y0:.1f} um before the capacitors", flush=True)
    return path
