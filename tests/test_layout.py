"""Layout primitives"""

import shutil

import pytest

from tubcap import ROOT, kits
from tubcap.layout import guard, pair, route
from tubcap.layout.magic import Box, MagicError, Script, merged, read_mag, snap

CASES = ROOT / "tests" / "cases" / "layout"


def test_box_rejects_negative_size():
    with pytest.raises(ValueError):
        Box(1, 0, 0, 1)


def test_merged_groups_touching_boxes():
    pieces = merged([Box(0, 0, 1, 1), Box(5, 5, 6, 6), Box(1, 0, 2, 1)])
    assert sorted((box.x0, box.x1) for box in pieces) == [(0, 2), (5, 6)]


def test_snap_to_internal_grid():
    assert snap(0.1234) == 0.125
    assert snap(-0.0026) == -0.005


def test_script_writes_internal_units():
    script = Script("top")
    script.paint("metal1", Box(0, 0, 0.26, 0.13))
    assert "box values 0i 0i 52i 26i" in script.text()
    assert script.text().rstrip().endswith("quit -noprompt")


@pytest.mark.parametrize("name", ["garbled.mag", "not_magic.mag"])
def test_read_mag_refuses_bad_files(name):
    with pytest.raises((MagicError, ValueError)):
        read_mag(CASES / name)


def test_read_mag_missing_file():
    with pytest.raises(FileNotFoundError):
        read_mag(CASES / "absent.mag")


@pytest.mark.parametrize("name", ["rings_bad_kind.toml", "rings_no_well_net.toml", "rings_empty.toml", "rings_repeated.toml"])
def test_ring_declarations_refused(name):
    with pytest.raises(ValueError):
        guard.declared(CASES / name)


def test_comparator_ring_declaration():
    rings = guard.declared(ROOT / "cells" / "strongarm_comparator" / "guards.toml")
    assert [ring.kind for ring in rings] == ["ntap", "deep_nwell", "ntap", "ptap"]
    assert rings[1].well_net == "VDD" and rings[1].net == "VSS"
    assert rings[3].encloses == [ring.name for ring in rings[:3]]


def test_pack_shares_tracks_only_when_apart():
    print("packing three spans")
    found = route.pack({"a": [0, 2], "b": [2.5, 5], "c": [1, 4]}, 1.0)
    assert found == {"a": 0, "c": 1, "b": 2}


@pytest.mark.parametrize("spans", [{"a": [0, 1], "b": [2.5, 3]}, {"b": [2.5, 3], "a": [0, 1]}])
def test_pack_either_order(spans):
    assert route.pack(spans, 1.5) == {"a": 0, "b": 0}
    assert route.pack(spans, 1.6) == {"a": 0, "b": 1}


def test_columns_too_close():
    pins = [route.Pin("a", 0.0, 0.0, "up"), route.Pin("b", 0.43, 0.0, "up")]
    with pytest.raises(ValueError):
        route.check_columns(pins, 0.44)
    route.check_columns([route.Pin("a", 0.0, 0.0, "up"), route.Pin("b", 0.44, 0.0, "up")], 0.44)
    route.check_columns([route.Pin("a", 0.0, 0.0, "up"), route.Pin("b", 0.1, 0.0, "down")], 0.44)


def cards(name, count):
    return [{"name": f"{name}_{index}"} for index in range(1, count + 1)]


def test_interleave_common_centroid():
    order = [one["name"][0] for one in pair.interleave(cards("A", 4), cards("B", 4))]
    assert order == ["A", "B", "B", "A", "B", "A", "A", "B"]
    for name in "AB":
        assert sum(index for index, one in enumerate(order) if one == name) / 4 == 3.5


@pytest.mark.parametrize("sizes", [(2, 4), (4, 2), (3, 3)])
def test_interleave_refuses_unequal_or_odd(sizes):
    with pytest.raises(ValueError):
        pair.interleave(cards("A", sizes[0]), cards("B", sizes[1]))


def test_pair_units_with_dummies():
    from tubcap.layout.devices import Device

    def make(card):
        return Device(card["name"], "nmos", 4.0, 1.0, "d", "g", "s", "b")

    drawn = pair.units(cards("A", 2), cards("B", 2), "VSS", make)
    assert [one.name for one in drawn] == ["DUMMY_LEFT", "A_1", "B_1", "B_2", "A_2", "DUMMY_RIGHT"]
    assert {drawn[0].drain, drawn[0].gate, drawn[0].source} == {"VSS"}


def test_layout_refuses_kit_without_recipe():
    from tubcap import build

    module = build.recipe("strongarm_comparator")
    with pytest.raises(ValueError, match="no layout for kit sg13g2"):
        module.build("sg13g2", ROOT / "build" / "unused")


@pytest.mark.slow
@pytest.mark.skipif(shutil.which("magic") is None, reason="needs Magic")
def test_comparator_layout(tmp_path):
    klayout = pytest.importorskip("klayout.db")
    from tubcap import build

    print("drawing the comparator for sky130")
    path = build.recipe("strongarm_comparator").build("sky130", tmp_path)
    layout = klayout.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == "strongarm_comparator"
    labels = {shape.text.string for shape in top.shapes(layout.layer(70, 5)).each() if shape.is_text()}
    labels |= {shape.text.string for shape in top.shapes(layout.layer(70, 16)).each() if shape.is_text()}
    print(f"labels on metal 3: {sorted(labels)}")
    assert {"CLK", "INP", "INN", "CMP", "VDD", "VSS"} <= labels
    deep_nwell = top.begin_shapes_rec(layout.layer(64, 18))
    assert not deep_nwell.at_end(), "the comparator's NMOS must sit in deep n-well"


@pytest.mark.parametrize("name", ["comparator_rings_without_tail.toml", "comparator_rings_tail_twice.toml"])
def test_comparator_devices_in_one_ring_each(tmp_path, name):
    from tubcap import build

    module = build.recipe("strongarm_comparator")
    with pytest.raises(ValueError, match="MTAIL must lie in exactly one ring"):
        module.build("sky130", tmp_path, guards=CASES / name)


def test_pair_units_around_the_tail():
    from tubcap.layout.devices import Device

    def make(card):
        return Device(card["name"], "nmos", 4.0, 1.0, "d", "g", "s", "b")

    tail = [make({"name": "T_1"}), make({"name": "T_2"})]
    drawn = pair.units(cards("A", 2), cards("B", 2), "VSS", make, tail)
    assert [one.name for one in drawn] == ["DUMMY_LEFT", "A_1", "B_1", "T_1", "T_2", "B_2", "A_2", "DUMMY_RIGHT"]


def mirrored_pins(shift=0.0):
    return [route.Pin("p", -1.0, 0.0, "up"), route.Pin("n", 1.0 + shift, 0.0, "up"),
            route.Pin("c", -2.0, 0.0, "down"), route.Pin("c", 2.0, 0.0, "down")]


def test_mirror_check():
    mirror = route.Mirror(0.0, {"p": "n", "n": "p"})
    mirror.check(mirrored_pins())
    with pytest.raises(ValueError, match="no mirror image"):
        mirror.check(mirrored_pins(shift=0.005))
    with pytest.raises(ValueError, match="no mirror image"):
        route.Mirror(0.0, {}).check(mirrored_pins())
    route.Mirror(0.0, {}, loose=("p", "n")).check(mirrored_pins(shift=0.5))


@pytest.mark.parametrize("spans", [{"p": [-3, 1], "n": [-1, 3], "c": [-2, 2], "q": [-4, 0.5], "m": [-0.5, 4]},
                                   {"m": [-0.5, 4], "q": [-4, 0.5], "c": [-2, 2], "n": [-1, 3], "p": [-3, 1]}])
def test_mirror_rows_in_either_order(spans):
    mirror = route.Mirror(0.0, {"p": "n", "n": "p", "q": "m", "m": "q"})
    rows = route._rows(spans, 0.5, mirror)
    print(f"rows {rows}")
    assert rows["c"] == 0
    assert rows["n"] == rows["p"] + 1 and rows["m"] == rows["q"] + 1
    assert abs(rows["q"] - rows["p"]) == 3


def test_mirror_rows_share_when_apart():
    mirror = route.Mirror(0.0, {"p": "n", "n": "p"})
    assert route._rows({"p": [-3, -1], "n": [1, 3]}, 1.0, mirror) == {"p": 0, "n": 0}
    assert route._rows({"p": [-3, -0.5], "n": [0.5, 3]}, 1.5, mirror) == {"p": 0, "n": 1}


def test_mirror_rows_need_both_partners():
    with pytest.raises(ValueError, match="partner"):
        route._rows({"p": [-3, -1]}, 1.0, route.Mirror(0.0, {"p": "n", "n": "p"}))


def test_ring_ties_on_chosen_corners():
    kit = kits.load("sky130")
    inner = Box(0, 0, 10, 4)
    half = kit["ring"]["tap_width"] / 2
    assert guard.corners(inner, kit, ("left",)) == [(-half, 4 + half)]
    assert guard.corners(inner, kit, ("right", "left")) == [(10 + half, 4 + half), (-half, 4 + half)]
