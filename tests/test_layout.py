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
    assert [ring.kind for ring in rings] == ["deep_nwell", "ntap", "ptap"]
    assert rings[0].well_net == "VDD" and rings[0].net == "VSS"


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
