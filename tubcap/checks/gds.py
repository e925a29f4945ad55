"""GDS shapes, gates and nets"""

from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db


class GdsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Gate:
    kind: str
    w: float
    l: float
    polygon: object

    @property
    def key(self):
        return (self.kind, self.w, self.l)


@dataclass
class Loop:
    """One hole of a merged tap polygon: the tap around it and what lies inside."""

    kind: str
    polygon: object
    hole: object
    gates: Counter

    @property
    def ring(self):
        return db.Region(self.polygon)

    @property
    def hole_region(self):
        return db.Region(self.hole)

    @property
    def hull(self):
        return db.Region(db.Polygon(list(self.polygon.each_point_hull())))


def size_key(value):
    """W or L rounded so that drawn and schematic sizes compare equal."""
    return round(value, 3)


def hole_polygon(polygon, index):
    return db.Polygon(list(polygon.each_point_hole(index)))


def inner_point(polygon):
    """A point inside a polygon, in database units."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.DPoint(sum(point.x for point in points) / len(points), sum(point.y for point in points) / len(points))


def box_text(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})"


class Drawing:
    """The flattened top cell of a GDS with its nets, read with the layers of one kit."""

    def __init__(self, path, kit, cell=None):
        path = Path(path)
        if not path.is_file():
            raise GdsError(f"no GDS {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise GdsError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
        tops = list(self.layout.each_top_cell())
        named = [index for index in tops if self.layout.cell(index).name == cell]
        if named:
            top = self.layout.cell(named[0])
        elif len(tops) == 1:
            top = self.layout.cell(tops[0])
        else:
            raise GdsError(f"{path}: {len(tops)} top cells and none named {cell}")
        self.top, self.dbu, self.kit = top, self.layout.dbu, kit
        self.gds = kit["gds"]
        self.check = kit["check"]

        # Take labels from the top cell alone, before flattening, because the kit's device
        # generators label their own terminals (D, G, S) inside each device cell.
        self.texts = []
        for metal, pairs in self.gds.get("labels", {}).items():
            for pair in pairs:
                for shape in top.shapes(self.layout.layer(*pair)).each():
                    if shape.is_text():
                        self.texts.append((metal, shape.text.string, shape.text.x * self.dbu, shape.text.y * self.dbu))
        top.flatten(-1, True)
        self._gates()
        self._nets()

    def index(self, name):
        layer, datatype = self.gds[name]
        return self.layout.layer(layer, datatype)

    def flat(self, name):
        return db.Region(self.top.shapes(self.index(name)))

    # devices

    def _gates(self):
        poly, diffusion = self.flat("poly"), self.flat("diffusion")
        self.nwell = self.flat("nwell").merged()
        self.isolation = self.flat("isolation").merged()
        gates = (poly & diffusion).merged()
        self.gate_region = gates
        pmos = {polygon for polygon in gates.inside(self.nwell).each()}
        channel_edges = gates.edges() & (diffusion - poly).edges()
        self.gates = []
        for polygon in gates.each():
            shared = channel_edges.interacting(db.Region(polygon))
            width = shared.length() / 2 * self.dbu
            if width <= 0:
                raise GdsError(f"gate at {box_text(polygon.bbox(), self.dbu)} has no source or drain edge")
            length = polygon.area() * self.dbu ** 2 / width
            kind = "pmos" if polygon in pmos else "nmos"
            self.gates.append(Gate(kind, size_key(width), size_key(length), polygon))
        self._by_polygon = {gate.polygon: gate for gate in self.gates}

    def content(self, region):
        """Counter of the (kind, W, L) of the gates wholly inside region."""
        return Counter(self._by_polygon[polygon].key for polygon in self.gate_region.inside(region).each())

    def loops(self):
        """Every closed p-tap and n-tap loop, one for each hole of a merged tap polygon."""
        taps = self.flat("tap").merged().not_interacting(self.gate_region)
        pplus = self.flat("pplus")
        kinds = {"ptap": (taps & pplus) - self.nwell, "ntap": (taps & self.nwell) - pplus}
        found = []
        for kind, region in kinds.items():
            for polygon in region.merged().each():
                for index in range(polygon.holes()):
                    hole = hole_polygon(polygon, index)
                    found.append(Loop(kind, polygon, hole, self.content(db.Region(hole))))
        self.taps = {kind: region.merged() for kind, region in kinds.items()}
        return found

    # connectivity

    def _nets(self):
        check, gds = self.check, self.gds
        self.l2n = l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        made = {}

        def layer(name):
            if name not in made:
                made[name] = l2n.make_layer(self.index(name), name)
            return made[name]

        poly = layer("poly")
        self.conductors = {}

        # A resistor's body joins its two ends only through the resistor, so it is cut out of the poly
        if "resistor" in gds:
            poly = poly - layer("resistor")
            l2n.register(poly, "poly_wire")

        # source, drain and tap, each GDS layer once, cut by the gate poly
        for pair in dict.fromkeys(tuple(gds[name]) for name in ("tap", "diffusion")):
            names = [name for name in ("tap", "diffusion") if tuple(gds[name]) == pair]
            region = layer(names[0]) - poly
            l2n.register(region, f"{names[0]}_active")
            for name in names:
                self.conductors[name] = region
        self.conductors["poly"] = poly

        # contacts, metals and the cuts between them
        stack = check["stack"]
        if len(stack) % 2 == 0:
            raise GdsError("the kit's [check] stack must alternate conductor, cut, conductor")
        for name in stack[0::2]:
            self.conductors[name] = layer(name)
        contact = layer(check["contact"])
        for name in ("tap", "diffusion", "poly"):
            l2n.connect(self.conductors[name], contact)
        l2n.connect(contact, self.conductors[stack[0]])
        plate = None
        if "mim" in check:
            plate_name, plate_cut, plate_metal = check["mim"]
            plate = layer(plate_name)
            self.conductors[plate_name] = plate
            plate_via = layer(plate_cut) & plate
            l2n.register(plate_via, "plate_via")
            l2n.connect(plate, plate_via)
            l2n.connect(plate_via, self.conductors[plate_metal])
        for below, cut, above in zip(stack[0::2], stack[1::2], stack[2::2]):
            via = layer(cut)
            # A cut on the MIM plate's own GDS layer joins the plate, not the metal below it
            if plate is not None and tuple(gds[cut]) == tuple(gds[check["mim"][1]]):
                via = via - plate
                l2n.register(via, f"{cut}_off_plate")
            l2n.connect(self.conductors[below], via)
            l2n.connect(via, self.conductors[above])
        for name in self.conductors:
            l2n.connect(self.conductors[name])

        l2n.extract_netlist()

        # attach every label to the net under it
        self.labels = {}
        self.nets = {}
        for metal, text, x, y in self.texts:
            if metal not in self.conductors:
                continue
            net = l2n.probe_net(self.conductors[metal], db.DPoint(x, y))
            if net is not None:
                self.nets[net.cluster_id] = net
                self.labels.setdefault(net.cluster_id, set()).add(text)

    def net_at(self, conductor, polygon):
        """The net of the shape of conductor under polygon, or None."""
        point = inner_point(polygon)
        return self.l2n.probe_net(self.conductors[conductor], db.DPoint(point.x * self.dbu, point.y * self.dbu))

    def names(self, net):
        """Labels on a net, empty where it reaches no label."""
        return set() if net is None else self.labels.get(net.cluster_id, set())

    def labelled(self, name):
        """Nets that carry the label name."""
        return [self.nets[key] for key, names in self.labels.items() if name in names]

    def shapes(self, net, conductor):
        return self.l2n.shapes_of_net(net, self.conductors[conductor], True)
