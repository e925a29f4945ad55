"""Cascoded mirror"""

import itertools
from collections import Counter
from dataclasses import replace

import pytest

from tubcap import ROOT, build, kits, netlist
from tubcap.layout import mirror
from tubcap.layout.devices import Device
from tubcap.layout.magic import Box, Script

CASES = ROOT / "tests" / "cases" / "mirror"
CELL = "cascoded_mirror_1to4"


def least_offset(reference, output):
    """The least centroid offset over every order of the units, by exhaustion."""
    size = reference + output
    found = None
    for places in itertools.combinations(range(size), reference):
        labels = [mirror.REFERENCE if index in places else mirror.OUTPUT for index in range(size)]
        offset = abs(mirror.centroid_offset(labels))
        found = offset if found is None else min(found, offset)
    return found


def side(name, count, kind="nmos", w=2.0, l=2.0, drain="x", gate="g", source="VSS"):
    names = [name] if count == 1 else [f"{name}_{index}" for index in range(1, count + 1)]
    return [Device(one, kind, w, l, drain, gate, source, "VSS") for one in names]


def mirror_sides(reference, output):
    """Unit devices of a mirror with reference and output units."""
    return (side("MR", reference, drain="xr", gate="IREF"), side("MO", output, drain="xo", gate="IREF"),
            side("CR", reference, l=1.0, drain="IREF", gate="VC", source="xr"),
            side("CO", output, l=1.0, drain="IOUT", gate="VC", source="xo"))


# order and centroid
@pytest.mark.parametrize("counts, labels, offset", [
    ((1, 1), "OR", 1.0),
    ((1, 3), "OORO", 2 / 3),
    ((1, 4), "OOROO", 0.0),
    ((2, 3), "ORORO", 0.0),
    ((2, 5), "OROOORO", 0.0),
])
def test_order_of_ratios(counts, labels, offset):
    print(f"order of {counts[0]}:{counts[1]} units, expecting {labels} with offset {offset:.3f}")
    found = mirror.order(*counts)
    assert "".join(found) == labels
    assert found.count("R") == counts[0] and found.count("O") == counts[1]
    assert mirror.centroid_offset(found) == pytest.approx(offset)


@pytest.mark.parametrize("reference", range(1, 6))
@pytest.mark.parametrize("output", range(1, 7))
def test_order_has_least_offset(reference, output):
    least = least_offset(reference, output)
    found = abs(mirror.centroid_offset(mirror.order(reference, output)))
    print(f"{reference}:{output} offset {found:.4f}, least by exhaustion {least:.4f}")
    assert found == pytest.approx(least, abs=1e-9)
    if reference % 2 == 0 or output % 2 == 0:
        assert mirror.order(reference, output) == mirror.order(reference, output)[::-1]


@pytest.mark.parametrize("counts", [(1, 3), (3, 1), (2, 5), (5, 2), (3, 5), (5, 3)])
def test_order_unequal_counts_either_way(counts):
    first, second = counts
    found = abs(mirror.centroid_offset(mirror.order(first, second)))
    swapped = abs(mirror.centroid_offset(mirror.order(second, first)))
    print(f"{first}:{second} offset {found:.4f}, {second}:{first} offset {swapped:.4f}")
    assert found == pytest.approx(swapped)


def test_centroid_offset_by_hand():
    # R at 1, 4 and 6; O at 0, 2, 3, 5 and 7: 11/3 - 17/5 = 4/15, which is (3 + 5) / (2 * 3 * 5)
    labels = mirror.order(3, 5)
    print(f"3:5 order {''.join(labels)}, hand offset 4/15")
    assert "".join(labels) == "OROORORO"
    assert mirror.centroid_offset(labels) == pytest.approx(4 / 15)


@pytest.mark.parametrize("labels", ["RRR", "OOO", "", "ROX"])
def test_centroid_offset_refuses_garbled_labels(labels):
    print(f"labels {labels!r} must be refused")
    with pytest.raises(ValueError):
        mirror.centroid_offset(list(labels))


@pytest.mark.parametrize("counts", [(0, 4), (1, 0), (-1, 2)])
def test_order_refuses_empty_side(counts):
    print(f"counts {counts} must be refused")
    with pytest.raises(ValueError):
        mirror.order(*counts)


# units of both rows
def test_units_of_one_to_four():
    rows = mirror.units(*mirror_sides(1, 4), "VSS")
    names = [device.name for device in rows.mirror]
    print(f"mirror row {names}")
    assert names == ["DUMMY_MIRROR_LEFT", "MO_1", "MO_2", "MR", "MO_3", "MO_4", "DUMMY_MIRROR_RIGHT"]
    assert [device.name for device in rows.cascode] == ["DUMMY_CASCODE_LEFT", "CO_1", "CO_2", "CR", "CO_3", "CO_4", "DUMMY_CASCODE_RIGHT"]
    assert rows.dummies == 4
    for below, above in zip(rows.mirror[1:-1], rows.cascode[1:-1]):
        assert above.source == below.drain
    for dummy in (rows.mirror[0], rows.mirror[-1], rows.cascode[0], rows.cascode[-1]):
        assert {dummy.drain, dummy.gate, dummy.source} == {"VSS"}
    assert rows.mirror[0].key == rows.mirror[1].key and rows.cascode[0].key == rows.cascode[1].key


@pytest.mark.parametrize("counts", [(1, 1), (1, 3), (2, 4), (3, 6)])
def test_units_of_whole_ratios(counts):
    rows = mirror.units(*mirror_sides(*counts), "VSS")
    print(f"{counts[0]}:{counts[1]} order {''.join(rows.labels)}, {len(rows.mirror)} devices a row")
    assert len(rows.mirror) == len(rows.cascode) == sum(counts) + 2


@pytest.mark.parametrize("counts", [(1, 0), (2, 3), (2, 1), (0, 2)])
def test_units_refuse_ratio(counts):
    print(f"{counts[0]} reference and {counts[1]} output units must be refused")
    with pytest.raises(ValueError):
        mirror.units(*mirror_sides(*counts), "VSS")


@pytest.mark.parametrize("which, row", [(0, "mirror"), (1, "mirror"), (2, "cascode"), (3, "cascode")])
def test_units_refuse_unequal_size(which, row):
    sides = list(mirror_sides(1, 4))
    sides[which] = [replace(sides[which][0], w=2.5)] + sides[which][1:]
    print(f"a wider unit on side {which} must be refused as a {row} unit")
    with pytest.raises(ValueError, match=f"{row} units must all be of one size"):
        mirror.units(*sides, "VSS")


def test_units_refuse_cascode_off_its_node():
    reference, output, reference_cascodes, output_cascodes = mirror_sides(1, 4)
    output_cascodes[2] = Device("CO_3", "nmos", 2.0, 1.0, "IOUT", "VC", "xr", "VSS")
    print("an output cascode on the reference node must be refused")
    with pytest.raises(ValueError, match="CO_3 must sit on xo"):
        mirror.units(reference, output, reference_cascodes, output_cascodes, "VSS")


# column spacing
@pytest.mark.parametrize("apart, fails", [(0.44, False), (0.435, True)])
@pytest.mark.parametrize("swap", [False, True])
def test_columns_just_past_pitch(apart, fails, swap):
    columns = [mirror.Column("a", 0.0, 0.0, 2.0), mirror.Column("b", apart, 1.0, 3.0)]
    columns = columns[::-1] if swap else columns
    print(f"columns {apart} um apart, swapped {swap}, expected to fail {fails}")
    if fails:
        with pytest.raises(ValueError, match="closer than"):
            mirror.check_columns(columns, 0.44, 0.16)
    else:
        mirror.check_columns(columns, 0.44, 0.16)


def test_columns_at_one_place_apart_in_height():
    columns = [mirror.Column("a", 0.0, 0.0, 1.0), mirror.Column("b", 0.0, 1.5, 3.0), mirror.Column("a", 0.1, 0.0, 3.0)]
    print("columns of one x that lie apart in height pass; one of the same net beside them passes")
    mirror.check_columns(columns[:2], 0.44, 0.16)
    with pytest.raises(ValueError):
        mirror.check_columns(columns, 0.44, 0.16)


# recipe
@pytest.mark.parametrize("name, message", [
    ("guards_dummies_missing.toml", "declares 0 dummies and holds 4"),
    ("guards_dummies_short.toml", "declares 3 dummies and holds 4"),
    ("guards_dummies_over.toml", "declares 5 dummies and holds 4"),
    ("guards_split_mirror.toml", "must enclose exactly the four devices"),
    ("guards_mirror_twice.toml", "each mirror must lie in exactly one ring"),
    ("guards_dummies_garbled.toml", "declares dummies = 'four', which is no count"),
])
def test_recipe_refuses_declaration(tmp_path, name, message):
    module = build.recipe(CELL)
    print(f"{name} must be refused with '{message}'")
    with pytest.raises(ValueError, match=message):
        module.build("sky130", tmp_path, guards=CASES / name)


def test_recipe_refuses_missing_declaration(tmp_path):
    module = build.recipe(CELL)
    print("a missing guard declaration must be refused")
    with pytest.raises(FileNotFoundError):
        module.build("sky130", tmp_path, guards=CASES / "missing.toml")


def test_tie_refuses_kit_without_mirror_values():
    kit = kits.load("sky130")
    data = {key: value for key, value in kit.data.items() if key != "mirror"}
    block = mirror.Block(mirror.units(*mirror_sides(1, 1), "VSS"), [], Box(0, 0, 1, 1), {"VSS": Box(0, 0, 1, 0.34)})
    print("a kit with no [mirror] section must be refused before the tie is drawn")
    with pytest.raises(ValueError, match=r"no \[mirror\] section"):
        mirror.tie(Script("probe"), kits.Kit("sky130", data), block, Box(-1, -1, 2, 2))


def test_recipe_refuses_unknown_kit(tmp_path):
    module = build.recipe(CELL)
    print("kit nokit must be refused")
    with pytest.raises(kits.UnknownKit):
        module.build("nokit", tmp_path)


def channels(layout, top, kit):
    """{(kind, w, l): count} of the transistor channels in the GDS, PMOS being those in n-well."""
    import klayout.db as klayout
    table = kit["gds"]

    def region(name):
        return klayout.Region(top.begin_shapes_rec(layout.layer(*table[name])))

    gates = (region("diffusion") & region("poly")).merged()
    wells = region("nwell").merged()
    found = Counter()
    for polygon in gates.each():
        box = polygon.bbox()
        kind = "pmos" if not (klayout.Region(polygon) & wells).is_empty() else "nmos"
        found[kind, round(box.height() * layout.dbu, 3), round(box.width() * layout.dbu, 3)] += 1
    return found


@pytest.mark.slow
@pytest.mark.parametrize("kit_name", build.recipe(CELL).KITS)
def test_cell_draws_every_unit_and_dummy(tmp_path, kit_name):
    import klayout.db as klayout
    kit = kits.load(kit_name)
    print(f"drawing {CELL} for {kit_name}")
    path = build.recipe(CELL).build(kit_name, tmp_path)
    layout = klayout.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == CELL

    # every unit and a dummy at each end of each row
    cards = netlist.transistors(netlist.render_cell(CELL, kit_name), kit_name)
    expected = Counter((card["kind"], card["w"], card["l"]) for card in cards)
    assert len(expected) == 4, "mirror and cascode units must differ in size for this count"
    for key in expected:
        expected[key] += 2
    found = channels(layout, top, kit)
    print(f"channels found {dict(found)}, expected {dict(expected)}")
    assert found == expected

    # the ports on metal 3
    labels = set()
    for purpose in kit["gds"]["labels"]["m3"]:
        labels |= {shape.text.string for shape in top.shapes(layout.layer(*purpose)).each() if shape.is_text()}
    print(f"labels on metal 3: {sorted(labels)}")
    assert {"IREFN", "IOUTN", "VCN", "IREFP", "IOUTP", "VCP", "VDD", "VSS"} <= labels
