"""Devices placed in a row on one diffusion baseline"""

from dataclasses import dataclass

from .devices import Device, Shape
from .magic import rules
from .route import Pin


@dataclass
class Placed:
    device: Device
    shape: Shape
    x: float
    y: float

    @property
    def box(self):
        return self.shape.box.moved(self.x, self.y)

    def terminal(self, which):
        return getattr(self.shape, which).moved(self.x, self.y)

    def pins(self, kit):
        """Source and drain go up from the tops of their strips, the gate goes down from below its contact.

        A strip shorter than the via's pad gets the pad on its bottom edge instead, so that the pad
        rises above the device rather than hanging down beside the gate contact.
        """
        rule = rules(kit, "route", ("via1", "via1_end", "gate_drop"))
        reach = rule["via1"] / 2 + rule["via1_end"]
        found = []
        for which, net in (("source", self.device.source), ("drain", self.device.drain)):
            strip = self.terminal(which)
            found.append(Pin(net, strip.cx, max(strip.y1 - reach, strip.y0 + reach), "up"))
        gate = self.terminal("gate")
        found.append(Pin(self.device.gate, gate.cx, gate.cy - rule["gate_drop"], "down"))
        return found


def place(devices, shapes, x, gap):
    """Place devices left to right from x, with gap between their outlines and every diffusion bottom at y = 0."""
    placed = []
    for device in devices:
        shape = shapes[device.key]
        origin_x = x - shape.box.x0
        placed.append(Placed(device, shape, origin_x, -shape.diffusion.y0))
        x = origin_x + shape.box.x1 + gap
    return placed


def outline(placed):
    box = placed[0].box
    for one in placed[1:]:
        box = box.union(one.box)
    return box


def script_instances(script, placed, units_per_micron):
    for one in placed:
        script.add(f"getcell {one.shape.cell} child 0 0 parent {round(one.x * units_per_micron)}i {round(one.y * units_per_micron)}i")
