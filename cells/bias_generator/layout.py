"""Bias generator layout"""

from pathlib import Path

from tubcap import kits, netlist
from tubcap.layout import capacitors, cell, devices, guard, resistor
from tubcap.layout.magic import Script, fresh, rules, snap, span

CELL = "bias_generator"
KITS = ("sky130", "sg13g2")
HERE = Path(__file__).resolve().parent
PORTS = ["VREF", "IOTA", "ICMP", "VCMI", "VCMO", "VDD", "VSS"]

PAIR = ("MAP", "MAN")
COMMON = "ta"

# Order along each ring's rows, by device or stack, with a device's units and a stack's devices in turn.
# Devices that the list leaves out follow by name.
ORDER = [
    "MALA", "MALB", "MCILA", "MCILB", "MSENSED", "MKILL", "MFOLLOW", "MSTART", "MCOTAIL", "MCOP", "MCON", "MCG", "MCMID", "MCVCMO",
    "MCIP", "MCIN", "MHALFLO",
    "MATAIL", "MCMP", "MMASTER", "MOTA", "MCITAIL", "MSENSE",
    "MCOLA", "MCOLB", "MHALFHI", "MCBP",
    "MPULL",
]

# Resistor chains left to right in one block below the rings, each with its parts in series order
CHAINS = [("RDTOP", "RDMID", "RDBOT"), ("RBIAS",)]

# The supplies take the first bus columns, the other nets follow by name
SUPPLIES = ["VSS", "VDD"]


def plan(cards, rings):
    """Each ring of devices with its devices in row order, or the pair's rows for the ring that holds the pair."""
    return cell.plan(cards, rings, ORDER, PAIR, COMMON)


def dummies(kit_name, guards=HERE / "guards.toml"):
    """The devices that the layout draws and the schematic doesn't: the dummies at the pair's row ends."""
    cards = netlist.transistors(netlist.render_cell(CELL, kit_name), kit_name)
    around_devices, _ = guard.split(guard.declared(guards))
    return cell.dummies(plan(cards, around_devices))


def chains(kit, text, folder):
    """The resistor chains of CHAINS placed left to right, [(device, placed chain)], their segments drawn by the kit's generator."""
    cards = resistor.cards(text, kit)
    named = {name for names in CHAINS for name in names}
    if missing := sorted({cell.group_of(card.name)[0] for card in cards} - named):
        raise ValueError(f"resistors in no chain: {missing}")
    found, x = [], 0.0
    space = resistor.resistor_rules(kit)["chain_space"]
    for names in CHAINS:
        parts, nets, (device, w, l, _) = resistor.chain_of(cards, names)
        shape = resistor.generate(kit, device, w, l, folder, f"{CELL}_{names[0].lower()}_segment")
        placed = resistor.place(parts, nets, shape, x, 0.0, resistor.pitch(kit, shape))
        x = snap(placed.outline.x1 + space)
        offsets = ", ".join(f"{name} {offset:+.2f}" for name, offset in resistor.centroids(placed.segments).items())
        print(f"{kit.name}: {' '.join(names)} in {len(placed.segments)} segments of {device} {w:g} by {l:g} um, "
              f"taps {' '.join(nets)}, centroids in columns from the first part's: {offsets}", flush=True)
        found.append((device, placed))
    return found


def build(kit_name, folder, guards=HERE / "guards.toml"):
    kit = kits.load(kit_name)
    if kit.name not in KITS:
        raise ValueError(f"{CELL} has no layout for kit {kit.name} yet")
    folder = fresh(folder)
    text = netlist.render_cell(CELL, kit.name)
    cards = netlist.transistors(text, kit.name)
    caps = netlist.capacitors(text, kit.name)
    around_devices, around_rings = guard.split(guard.declared(guards))
    if len(around_rings) != 1 or set(around_rings[0].encloses) != {ring.name for ring in around_devices}:
        raise ValueError("one ring must enclose every ring of devices")
    resistors = chains(kit, text, folder)
    blocks = [cell.Block(chains=[placed for _, placed in resistors])] + plan(cards, around_devices)
    shapes = devices.generate(kit, [device for block in blocks for device in block.every], folder)

    rule = rules(kit, "route", cell.ROUTE)

    # split the rings into rows as wide as the resistor chains, or the widest device
    width = max([span(*(placed.outline for _, placed in resistors)).width] +
                [shapes[device.key].box.width + rule["device_gap"] for block in blocks for device in block.devices])
    for block in blocks:
        if block.devices:
            block.lines = cell.split(block.devices, shapes, width, rule["device_gap"])

    # stack the blocks with a bus for every net that two routed pieces share and for every ring's net
    ring_nets, bus_nets = cell.bus_nets(blocks, caps, around_devices, around_rings,
                                        lambda net: (SUPPLIES.index(net) if net in SUPPLIES else len(SUPPLIES), net))
    script = Script(CELL)
    results, buses, outer, taps = cell.draw_stack(script, kit, blocks, shapes, bus_nets, around_rings[0], strips=True)

    # draw the capacitors above and drop them to their buses
    top = outer.y1
    if caps:
        clearance = capacitors.array_rules(kit)["clearance"]
        for net, y in cell.draw_caps(script, kit, caps, folder, 0.0, snap(outer.y1 + clearance), buses).items():
            taps[net].append(y)
            top = max(top, y)
        top = snap(top + clearance + max(card["l"] for card in caps))

    # run the bus columns, label the ports and the ring nets, and write the GDS
    right = cell.draw_buses(script, kit, buses, taps)
    cell.label(script, kit, results, PORTS, ring_nets)
    drawn = cell.save(kit, script, folder, results)

    # add the layers that Magic leaves out of the resistors
    path = resistor.add_layers(kit, drawn, CELL, [(device, placed.outline) for device, placed in resistors])
    print(f"{kit.name}: {CELL} {len(around_devices)} rings, {len(resistors)} resistor chains, {len(caps)} capacitors, "
          f"{len(bus_nets)} buses, about {right - outer.x0:.1f} by {top - outer.y0:.1f} um", flush=True)
    return path
