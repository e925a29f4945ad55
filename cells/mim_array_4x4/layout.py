"""MIM array layout, 4 by 4 with a dummy ring"""

from pathlib import Path

from tubcap import kits, netlist
from tubcap.layout import capacitors

CELL = "mim_array_4x4"
KITS = ("sky130", "sg13g2")
HERE = Path(__file__).resolve().parent
ROWS, COLUMNS = 4, 4

# Groups in port order, by the schematic name of their units
GROUPS = {"CA": ("A_TOP", "A_BOTTOM"), "CB": ("B_TOP", "B_BOTTOM")}
DUMMY = "CDUMMY"
DUMMY_NET = "VSS"


def groups_of(cards):
    """The groups of the schematic, checked against the nets and the dummy count that the recipe draws."""
    owners = {}
    for card in cards:
        owners.setdefault(card["unit_of"] or card["name"], []).append(card)
    if set(owners) != set(GROUPS) | {DUMMY}:
        raise ValueError(f"{CELL} has units of {sorted(owners)}, not of {sorted(set(GROUPS) | {DUMMY})}")
    sides = {(card["w"], card["l"]) for card in cards}
    if len(sides) != 1 or len(set(sides.pop())) != 1:
        raise ValueError(f"{CELL} units are not all one square")
    found = []
    for name, (top, bottom) in GROUPS.items():
        if {(card["top"], card["bottom"]) for card in owners[name]} != {(top, bottom)}:
            raise ValueError(f"{name} units don't all join {top} and {bottom}")
        found.append(capacitors.Group(name, top, bottom, len(owners[name])))
    ring = 2 * (ROWS + COLUMNS) + 4
    if len(owners[DUMMY]) != ring or {(card["top"], card["bottom"]) for card in owners[DUMMY]} != {(DUMMY_NET, DUMMY_NET)}:
        raise ValueError(f"the dummy ring needs {ring} units with both plates on {DUMMY_NET}")
    return found


def build(kit_name, folder):
    kit = kits.load(kit_name)
    if kit.name not in KITS:
        raise ValueError(f"{CELL} has no layout for kit {kit.name}")
    cards = netlist.capacitors(netlist.render_cell(CELL, kit.name), kit.name)
    groups = groups_of(cards)
    side = cards[0]["w"]
    gds, drawn, _ = capacitors.build(kit, CELL, groups, ROWS, COLUMNS, side, DUMMY_NET, folder)

    # report the pattern and how near each centroid lies to the centre
    letters = {index: group.name[-1] for index, group in enumerate(groups)} | {None: "."}
    for line in capacitors.picture(drawn.grid, letters).splitlines():
        print(f"{kit.name}: {CELL} {line}", flush=True)
    for index, (row, column) in capacitors.centroid_offsets(drawn.grid).items():
        name = "dummy ring" if index is None else groups[index].name
        print(f"{kit.name}: {CELL} {name} centroid off centre by {row * drawn.pitch[1]:.3f} um in y, {column * drawn.pitch[0]:.3f} um in x", flush=True)
    return gds
