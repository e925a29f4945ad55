"""Shielded route"""

from dataclasses import replace

import pytest

from tubcap import ROOT, kits
from tubcap.layout import shield
from tubcap.layout.magic import Box

CASES = ROOT / "tests" / "cases" / "shield"
CELL = ROOT / "cells" / "shielded_route_100um"
PATH = [[0.0, 0.0], [40.0, 0.0], [40.0, 20.0], [80.0, 20.0]]


def route(**changes):
    return replace(shield.declared(CELL / "guards.toml")[0], **changes)


# Path geometry

def test_segments_and_bends():
    print("the cell's path: three segments, a left bend, then a right bend")
    pieces = shield.segments(PATH)
    assert [piece.length for piece in pieces] == [40.0, 20.0, 40.0]
    assert [piece.direction for piece in pieces] == [(1, 0), (0, 1), (1, 0)]
    assert shield.turns(pieces) == [1, -1]
    assert shield.length(PATH) == 100.0


def test_straight_on_is_no_bend():
    print("a point in the middle of a straight run")
    assert shield.turns(shield.segments([[0, 0], [5, 0], [9, 0]])) == [0]


@pytest.mark.parametrize("path, words", [
    ([[0, 0], [10, 5]], "not parallel"),
    ([[0, 0], [10, 0], [13, 4]], "not parallel"),
    ([[0, 0]], "two points"),
    ([], "two points"),
    ([[0, 0], [0, 0], [5, 0]], "repeats"),
    ([[0, 0], [10, 0], [4, 0]], "doubles back"),
])
def test_bad_paths_refused(path, words):
    print(f"refusing {path}")
    with pytest.raises(ValueError, match=words):
        shield.segments(path)


@pytest.mark.parametrize("path, inner, outer", [
    # left turn: the left band is inside the bend
    ([[0, 0], [10, 0], [10, 10]], [Box(0, 1, 9, 2), Box(8, 1, 9, 10)], [Box(0, -2, 12, -1), Box(11, -2, 12, 10)]),
    # right turn: the right band is inside the bend
    ([[0, 0], [10, 0], [10, -10]], [Box(0, -2, 9, -1), Box(8, -10, 9, -1)], [Box(0, 1, 12, 2), Box(11, -10, 12, 2)]),
])
def test_band_meets_at_bends(path, inner, outer):
    print(f"bands between offsets 1 and 2 on either side of {path}")
    left, right = shield.band(path, 1, 2), shield.band(path, -2, -1)
    turn = shield.turns(shield.segments(path))[0]
    assert (left, right) == ((inner, outer) if turn > 0 else (outer, inner))


def test_band_open_ends_and_corner():
    print("a full swath fills the corner and runs past the open ends only when asked")
    first, second = shield.band([[0, 0], [10, 0], [10, 10]], -2, 2, ends=1)
    assert first == Box(-1, -2, 12, 2)
    assert second == Box(8, -2, 12, 11)
    assert shield.band([[0, 0], [10, 0]], -2, 2) == [Box(0, -2, 10, 2)]
    with pytest.raises(ValueError):
        shield.band([[0, 0], [10, 0]], 2, 2)


# Declaration

def test_cell_declaration():
    found = shield.declared(CELL / "guards.toml")
    print(f"read {found}")
    assert len(found) == 1
    one = found[0]
    assert (one.name, one.net, one.wire, one.layer, one.below, one.above) == ("route", "VSS", "SIG", "m3", "m2", "m4")
    assert one.path == tuple(tuple(point) for point in PATH)
    assert one.swath == pytest.approx(2.5)
    assert shield.vias(one) == ("via2", "via3")


@pytest.mark.parametrize("name, words", [
    ("missing_width.toml", "no width"),
    ("garbled_width.toml", "width must be"),
    ("negative_width.toml", "width must be"),
    ("boolean_width.toml", "width must be"),
    ("unknown_key.toml", "unknown keys"),
    ("bad_point.toml", "path point"),
    ("same_net.toml", "both on SIG"),
    ("repeated.toml", "names repeat"),
    ("diagonal.toml", "not parallel"),
    ("one_point.toml", "two points"),
    ("doubles_back.toml", "doubles back"),
    ("plate_not_adjacent.toml", "next to m3"),
    ("broken.toml", "Unclosed array"),
])
def test_declarations_refused(name, words):
    print(f"refusing {name}")
    with pytest.raises(ValueError, match=words):
        shield.declared(CASES / name)


def test_declaration_missing_file():
    with pytest.raises(FileNotFoundError):
        shield.declared(CASES / "absent.toml")


# Kit rules

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_cell_route_meets_kit_rules(kit_name):
    print(f"the cell's route against the {kit_name} rules")
    shield.check(kits.load(kit_name), route())


@pytest.mark.parametrize("changes", [
    {"width": 0.3}, {"shield_width": 0.38}, {"spacing": 0.4}, {"width": 3.0, "spacing": 0.3},
])
def test_sky130_limits_met(changes):
    print(f"sky130 allows {changes}")
    shield.check(kits.load("sky130"), route(**changes))


@pytest.mark.parametrize("changes, words", [
    ({"width": 0.295}, "width 0.295"),
    ({"shield_width": 0.375}, "via3 tie"),
    ({"spacing": 0.295}, "spacing 0.295"),
    ({"width": 3.005, "spacing": 0.395}, "spacing 0.395"),
    ({"shield_width": 3.005, "spacing": 0.395}, "spacing 0.395"),
    ({"path": ((0.0, 0.0), (40.0, 0.0), (40.0, 2.495), (80.0, 2.495))}, "shorter than the swath"),
])
def test_sky130_limits_broken(changes, words):
    print(f"sky130 refuses {changes}")
    with pytest.raises(ValueError, match=words):
        shield.check(kits.load("sky130"), route(**changes))


@pytest.mark.parametrize("changes, words", [
    ({"width": 0.195}, "width 0.195"),
    ({"shield_width": 0.285}, "via2 tie"),
    ({"spacing": 0.235}, "spacing 0.235"),
])
def test_sg13g2_limits_broken(changes, words):
    print(f"sg13g2 refuses {changes}")
    kit = kits.load("sg13g2")
    with pytest.raises(ValueError, match=words):
        shield.check(kit, route(**changes))
    print("and allows the least values")
    shield.check(kit, route(width=0.2, shield_width=0.29, spacing=0.21))
    shield.check(kit, route(width=0.4, shield_width=0.29, spacing=0.24))


def test_unknown_kit():
    with pytest.raises(kits.UnknownKit):
        kits.load("nokit")


# Drawn rectangles

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_layout_rectangles(kit_name):
    kit = kits.load(kit_name)
    drawn = shield.layout(kit, route(), 1.0)
    print(f"{kit_name}: {len(drawn.wire)} wire, {len(drawn.beside)} beside and {len(drawn.ties)} tie rectangles")
    assert len(drawn.wire) == len(drawn.below) == len(drawn.above) == 3
    assert len(drawn.beside) == 6
    assert drawn.wire[0].x0 == -1.0 and drawn.wire[-1].x1 == 81.0
    assert drawn.ends == (Box(-1.0, -0.25, 0.0, 0.25), Box(80.0, 19.75, 81.0, 20.25))

    # every tie lies inside its own beside shield
    for tie in drawn.ties:
        band = next(piece.box for piece in drawn.beside if (piece.segment, piece.side) == (tie.segment, tie.side))
        assert band.x0 <= tie.box.x0 and tie.box.x1 <= band.x1 and band.y0 <= tie.box.y0 and tie.box.y1 <= band.y1, tie

    # ties alternate between the via below and the via above
    first = [tie.via for tie in drawn.ties if tie.segment == 0 and tie.side == "left"]
    assert first[:4] == ["via2", "via3", "via2", "via3"]


def test_exit_needed():
    with pytest.raises(ValueError, match="run past"):
        shield.layout(kits.load("sky130"), route(), 0.0)


def test_facing_side():
    print("the diode's side that faces back along the route")
    assert shield.facing(route()) == "left"
    assert shield.facing(route(path=((0.0, 0.0), (0.0, -10.0)))) == "top"


@pytest.mark.parametrize("via, count", [(False, 2), (True, 1)])
def test_diode_tied_past_the_end(via, count):
    from tubcap.layout.magic import Script

    print(f"tying a diode {'with' if via else 'without'} its own via1 on the cathode")
    kit = kits.load("sky130")
    script = Script("probe")
    shield.tie_diode(script, kit, shield.layout(kit, route(), 1.0), shield.Diode("probe_diode", 0.765, via))
    lines = script.text().splitlines()
    assert sum(line == "paint via1" for line in lines) == count
    assert lines.count("paint via2") == 1
    place = next(line for line in lines if line.startswith("getcell probe_diode"))
    x = int(place.split()[-2].rstrip("i")) * 0.005
    print(f"diode centre at x = {x:.3f} um, past the path's end at 80 um")
    assert x > 80.0 + 0.765


def test_diode_needs_plate_on_m2():
    from tubcap.layout.magic import Script

    kit = kits.load("sky130")
    moved = route(layer="m4", below="m3", above="m5")
    drawn = shield.Drawn(moved, [], [], [], [], [], ())
    with pytest.raises(ValueError, match="on m2"):
        shield.tie_diode(Script("probe"), kit, drawn, shield.Diode("probe_diode", 0.765, False))


# Drawn cell, read back with KLayout

def regions(db, layout, top, kit):
    found = {}
    for name in ("m2", "m3", "m4"):
        layer, datatype = kit["gds"][name]
        found[name] = db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()
    return found


def expected(db, one, dbu):
    """The wire, beside bands and swath as KLayout paths of the declared path, apart from the drawing code."""
    points = [db.DPoint(x, y) for x, y in one.path]

    def region(width):
        return db.Region(db.DPath(points, width, 0, 0).to_itype(dbu).polygon())

    inner = region(2 * one.inner)
    return region(one.width), region(one.swath) - inner, region(one.swath)


@pytest.mark.slow
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_cell_drawn(tmp_path, kit_name):
    import klayout.db as db
    from tubcap import build

    kit = kits.load(kit_name)
    print(f"drawing the shielded route for {kit_name}")
    path = build.recipe("shielded_route_100um").build(kit_name, tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == "shielded_route_100um"
    drawn = regions(db, layout, top, kit)
    wire, bands, swath = expected(db, route(), layout.dbu)

    # find the wire's metal by its label
    labels, texts = {}, []
    for metal, purposes in kit["gds"]["labels"].items():
        for purpose in purposes:
            for shape in top.shapes(layout.layer(*purpose)).each():
                if shape.is_text():
                    texts.append(shape.text.string)
                    if metal == "m3":
                        labels[shape.text.string] = shape.text.trans.disp
    print(f"labels: {sorted(texts)}")
    assert sorted(texts) == ["SIG", "VSS"], "SIG and VSS must each be labelled once"
    assert "SIG" in labels
    point = db.Region(db.Box(labels["SIG"] - db.Vector(1, 1), labels["SIG"] + db.Vector(1, 1)))
    signal = drawn["m3"].interacting(point)
    others = drawn["m3"] - signal

    print("checking the wire, both beside shields and both plates")
    assert (wire - signal).is_empty(), "the wire swath is not covered by SIG on m3"
    assert not signal.interacting(bands).count(), "the wire touches a beside shield"
    middle = route().inner + route().shield_width / 2
    for side, sign in (("left", 1), ("right", -1)):
        probe = db.Region(db.DBox(19.0, sign * middle - 0.01, 21.0, sign * middle + 0.01).to_itype(layout.dbu))
        assert (probe - others).is_empty(), f"no {side} beside shield on the first segment"
    assert (bands - others).is_empty(), "the beside bands are not covered on m3"
    for plate in ("m2", "m4"):
        assert (swath - drawn[plate]).is_empty(), f"the {plate} plate does not cover the swath"
        print(f"{plate} covers the swath of {swath.area() * layout.dbu ** 2:.1f} um2")
