"""Shielded route of 100 um"""

from pathlib import Path

from tubcap import kits, netlist
from tubcap.layout import shield
from tubcap.layout.magic import Script, fresh, run

CELL = "shielded_route_100um"
KITS = ("sky130", "sg13g2")
HERE = Path(__file__).resolve().parent
PORTS = ["SIG", "VSS"]

# Wire length past each open end of the shield, in um
EXIT = 1.0


def build(kit_name, folder, guards=HERE / "guards.toml"):
    kit = kits.load(kit_name)
    if kit.name not in KITS:
        raise ValueError(f"{CELL} has no layout for kit {kit.name} yet")
    shields = shield.declared(guards)
    if [(one.wire, one.net) for one in shields] != [tuple(PORTS)]:
        raise ValueError(f"{CELL} draws one shield of {PORTS[1]} around {PORTS[0]}")
    folder = fresh(folder)
    diode = shield.generate_diode(kit, netlist.sizes(CELL, kit)["diode"], folder, f"{CELL}_diode", shield.facing(shields[0]))
    script = Script(CELL)

    # lay out and paint the route
    drawn = shield.layout(kit, shields[0], EXIT)
    shield.paint(script, kit, drawn)

    # tie the antenna diode on at the far end
    shield.tie_diode(script, kit, drawn, diode)

    # label SIG once, at the start, and VSS on the upper plate over the first tie
    layers, route = kit["layers"], drawn.shield
    script.label(PORTS[0], layers[route.layer], drawn.ends[0], 1)
    script.label(PORTS[1], layers[route.above], drawn.ties[0].box, 2)

    script.add(f"save {CELL}")
    script.add(f"gds write {CELL}.gds")
    run(kit, script, folder, "layout")
    return folder / f"{CELL}.gds"
