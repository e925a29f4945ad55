"""Common-centroid MIM array"""

import importlib.util
import math

import pytest

from tubcap import ROOT, build, kits, netlist
from tubcap.layout import capacitors

CASES = ROOT / "tests" / "cases" / "capacitors"
CELL = "mim_array_4x4"


def measurement():
    spec = importlib.util.spec_from_file_location("array_measure", ROOT / "benches" / "array" / "measure.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def counted(grid):
    found = {}
    for row in grid:
        for index in row:
            found[index] = found.get(index, 0) + 1
    return found


# Placement

@pytest.mark.parametrize("rows, columns, counts", [
    (4, 4, [4, 12]), (4, 4, [12, 4]), (2, 6, [2, 4, 6]), (2, 6, [6, 4, 2]),
    (8, 8, [2, 2, 4, 8, 16, 32]), (8, 8, [32, 16, 8, 4, 2, 2]),
])
def test_even_counts_centred(rows, columns, counts):
    print(f"checking {rows} by {columns} units in groups of {counts}")
    grid = capacitors.pattern(rows, columns, counts)
    assert counted(grid) == dict(enumerate(counts))
    for index, offset in capacitors.centroid_offsets(grid).items():
        print(f"group {index} of {counts[index]} units off centre by {offset}")
        assert offset == pytest.approx((0, 0), abs=1e-9)


@pytest.mark.parametrize("counts", [[1, 8], [8, 1]])
def test_odd_count_takes_centre(counts):
    print(f"checking 3 by 3 units in groups of {counts}")
    grid = capacitors.pattern(3, 3, counts)
    single = counts.index(1)
    assert grid[1][1] == single
    assert all(offset == pytest.approx((0, 0)) for offset in capacitors.centroid_offsets(grid).values())


@pytest.mark.parametrize("counts", [[1, 3, 4, 8], [8, 4, 3, 1]])
def test_odd_counts_share_innermost_pair(counts):
    print(f"checking 4 by 4 units in groups of {counts}; the odd groups can't be centred")
    grid = capacitors.pattern(4, 4, counts)
    assert counted(grid) == dict(enumerate(counts))
    offsets = capacitors.centroid_offsets(grid)
    for index, count in enumerate(counts):
        distance = math.hypot(*offsets[index])
        print(f"group of {count} units off centre by {distance:.4f} pitches")
        # one unit of an odd group sits on the innermost pair, half a pitch from the centre each way
        assert distance == pytest.approx(math.hypot(0.5, 0.5) / count if count % 2 else 0, abs=1e-9)


def test_bank_of_six_bits():
    counts = [1, 1, 2, 4, 8, 16, 32]
    print(f"checking the 8 by 8 bank in groups of {counts}")
    grid = capacitors.pattern(8, 8, counts)
    offsets = capacitors.centroid_offsets(grid)
    assert offsets[0] == pytest.approx((-offsets[1][0], -offsets[1][1]))
    assert all(offsets[index] == pytest.approx((0, 0)) for index in range(2, len(counts)))


@pytest.mark.parametrize("rows, columns, counts", [
    (4, 4, [4, 11]), (4, 4, [4, 13]), (4, 4, [13, 4]), (4, 4, [0, 16]), (4, 4, [-4, 20]),
    (4, 4, [4.0, 12]), (4, 4, []), (0, 4, [4]),
])
def test_counts_that_dont_fit(rows, columns, counts):
    print(f"refusing {counts} in {rows} by {columns}")
    with pytest.raises(capacitors.PatternError):
        capacitors.pattern(rows, columns, counts)


def test_ring_around_grid():
    print("checking the dummy ring around 2 by 3 units")
    ringed = capacitors.with_ring([[0, 1, 0], [1, 0, 1]], None)
    assert len(ringed) == 4 and all(len(row) == 5 for row in ringed)
    assert sum(row.count(None) for row in ringed) == 2 * (2 + 3) + 4


# Kit rules

def test_array_rules_of_both_kits():
    for kit_name in ("sky130", "sg13g2"):
        print(f"reading the [array] rules of {kit_name}")
        rules = capacitors.array_rules(kits.load(kit_name))
        assert rules["clearance"] > 0 and rules["bottom"]


@pytest.mark.parametrize("name, value", [("clearance", 0), ("clearance", -1.4), ("track_pitch", "0.8"), ("top", ""), ("bottom_via", None)])
def test_array_rules_refused(name, value):
    print(f"refusing {name} = {value!r}")
    kit = kits.load("sky130")
    data = dict(kit.data, array=dict(kit["array"]))
    if value is None:
        del data["array"][name]
    else:
        data["array"][name] = value
    with pytest.raises(ValueError, match=name):
        capacitors.array_rules(kits.Kit(kit.name, data))


def test_cell_refuses_unknown_kit(tmp_path):
    print("refusing to draw on nokit")
    with pytest.raises(kits.UnknownKit):
        build.recipe(CELL).build("nokit", tmp_path)


# Cards

@pytest.mark.parametrize("kit_name, form", [("sky130", "XC_1 T B sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03"),
                                            ("sg13g2", "XC_1 T B cap_cmim w=12.86u l=12.86u")])
def test_mim_card_in_kit_form(kit_name, form):
    print(f"rendering two MIM units on {kit_name}")
    kit = kits.load(kit_name)
    side = float(form.split("w=")[1].split()[0].rstrip("u"))
    text = netlist.environment(kit).from_string('{{ mim("C", "T", "B", {"w": %g, "l": %g, "m": 2}) }}' % (side, side)).render()
    assert text.splitlines() == [form, form.replace("XC_1", "XC_2")]
    cards = netlist.capacitors(text, kit_name)
    assert [(card["name"], card["top"], card["bottom"], card["w"], card["unit_of"]) for card in cards] == \
        [("C_1", "T", "B", side, "C"), ("C_2", "T", "B", side, "C")]


@pytest.mark.parametrize("name", ["multiplied_card.spice", "card_without_length.spice"])
def test_mim_cards_refused(name):
    print(f"refusing the card in {name}")
    with pytest.raises(ValueError):
        netlist.capacitors((CASES / name).read_text(), "sky130")


def test_cell_groups_from_schematic():
    recipe = build.recipe(CELL)
    for kit_name in recipe.KITS:
        print(f"reading the groups of {CELL} on {kit_name}")
        cards = netlist.capacitors(netlist.render_cell(CELL, kit_name), kit_name)
        groups = recipe.groups_of(cards)
        assert [(group.name, group.count) for group in groups] == [("CA", 4), ("CB", 12)]


def test_cell_refuses_short_dummy_ring():
    recipe = build.recipe(CELL)
    print("refusing a dummy ring one unit short")
    cards = netlist.capacitors(netlist.render_cell(CELL, "sky130"), "sky130")
    with pytest.raises(ValueError):
        recipe.groups_of([card for card in cards if card["name"] != "CDUMMY_20"])


# Measurement

def test_measure_missing_netlist(tmp_path):
    module = measurement()
    print("measuring with no extracted netlist")
    schematic = tmp_path / f"{CELL}.spice"
    schematic.write_text(netlist.render_cell(CELL, "sky130"))
    with pytest.raises(module.MeasureError, match="missing"):
        module.measure("sky130", schematic, tmp_path / "absent.spice", tmp_path)


@pytest.mark.parametrize("name", ["no_ends.spice", "one_group_short.spice"])
def test_measure_garbled_netlist(tmp_path, name):
    module = measurement()
    print(f"measuring against {name}")
    schematic = tmp_path / f"{CELL}.spice"
    schematic.write_text(netlist.render_cell(CELL, "sky130"))
    with pytest.raises(module.MeasureError):
        module.measure("sky130", schematic, CASES / name, tmp_path)


@pytest.mark.parametrize("name", ["garbled_result.txt", "negative_result.txt"])
def test_measure_unparsed_result(name):
    module = measurement()
    print(f"reading {name}")
    pairs = [("A_TOP", "A_BOTTOM"), ("B_TOP", "B_BOTTOM")]
    with pytest.raises(module.MeasureError, match="B_TOP"):
        module.capacitances((CASES / name).read_text(), pairs)


def test_measure_reads_result():
    module = measurement()
    print("reading a good group and refusing the log without the other")
    log = "c_a_top_a_bottom = 1.048940e-12\n"
    assert module.capacitances(log, [("A_TOP", "A_BOTTOM")]) == {("A_TOP", "A_BOTTOM"): pytest.approx(1048.94)}
    with pytest.raises(module.MeasureError):
        module.capacitances(log, [("A_TOP", "A_BOTTOM"), ("B_TOP", "B_BOTTOM")])


@pytest.mark.parametrize("first, second", [((1000.0, 1010.0), (3000.0, 3060.0)), ((1000.0, 1020.0), (3000.0, 3030.0))])
def test_measure_picks_largest_difference(first, second):
    module = measurement()
    a, b = ("A_TOP", "A_BOTTOM"), ("B_TOP", "B_BOTTOM")
    expected = b if second[1] / second[0] > first[1] / first[0] else a
    for order in ([a, b], [b, a]):
        print(f"picking from {first} and {second}, {order[0][0]} first")
        values = {a: first, b: second}
        drawn = {pair: values[pair][0] for pair in order}
        extracted = {pair: values[pair][1] for pair in order}
        rows, worst = module.compare(drawn, extracted)
        assert worst[0] == expected
        assert worst[4] == pytest.approx(2.0)


@pytest.mark.parametrize("extracted_b", [3003.0, 2997.0])
def test_ratio_error_against_largest_group(extracted_b):
    module = measurement()
    a, b = ("A_TOP", "A_BOTTOM"), ("B_TOP", "B_BOTTOM")
    for order in ([a, b], [b, a]):
        print(f"ratio of A to B with B extracted at {extracted_b} fF, {order[0][0]} first")
        drawn = {pair: {a: 1000.0, b: 3000.0}[pair] for pair in order}
        extracted = {pair: {a: 1000.0, b: extracted_b}[pair] for pair in order}
        errors, worst = module.ratio_errors(drawn, extracted)
        assert worst == a
        assert errors[a] == pytest.approx(100 * (3000.0 / extracted_b - 1))


def test_ratio_error_picks_worst_of_three():
    module = measurement()
    a, b, c = ("A", "A0"), ("B", "B0"), ("C", "C0")
    drawn = {a: 1000.0, b: 1000.0, c: 4000.0}
    for extracted in ({a: 1001.0, b: 998.0, c: 4000.0}, {a: 998.0, b: 1001.0, c: 4000.0}):
        print(f"three groups extracted at {extracted}")
        errors, worst = module.ratio_errors(drawn, extracted)
        assert extracted[worst] == 998.0
        assert errors[worst] == pytest.approx(-0.2)


def test_ratio_error_needs_two_groups():
    module = measurement()
    with pytest.raises(module.MeasureError, match="two groups"):
        module.ratio_errors({("A", "B"): 1000.0}, {("A", "B"): 1001.0})


@pytest.mark.parametrize("unset", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_TEMP"])
def test_signoff_inputs_missing(unset):
    module = measurement()
    environment = {"SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_DIR": "run", "SIGNOFF_TEMP": "85"}
    print(f"running as a sign-off bench without {unset}")
    assert module.signoff_inputs(environment)[2] == [".include header.spice", ".temp 85"]
    del environment[unset]
    with pytest.raises(module.MeasureError, match=unset):
        module.signoff_inputs(environment)


def test_signoff_inputs_garbled_temperature():
    module = measurement()
    environment = {"SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_DIR": "run", "SIGNOFF_TEMP": "hot"}
    with pytest.raises(module.MeasureError, match="SIGNOFF_TEMP"):
        module.signoff_inputs(environment)


@pytest.mark.slow
def test_measure_matches_hand_calculation(tmp_path):
    """The schematic's groups against the count times the 250 fF that the unit was sized to."""
    module = measurement()
    for kit_name in ("sky130", "sg13g2"):
        kit = kits.load(kit_name)
        text = netlist.render_cell(CELL, kit_name)
        cell, ports = module.subcircuit(text, CELL)
        groups = module.groups_of(text, kit_name, CELL)
        found = module.simulate(kit, cell, ports, text, sorted(groups), tmp_path / kit_name, f"{CELL}-drawn")
        unit = 250.0
        for pair, count in groups.items():
            print(f"{kit_name} {pair[0]}: {found[pair]:.1f} fF in ngspice, {count} x {unit:.2f} fF = {count * unit:.1f} fF by hand")
            assert found[pair] == pytest.approx(count * unit, rel=0.02)


# Drawing

@pytest.mark.slow
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_every_unit_drawn(tmp_path, kit_name):
    import klayout.db as db
    recipe = build.recipe(CELL)
    kit = kits.load(kit_name)
    print(f"drawing {CELL} on {kit_name}")
    gds = recipe.build(kit_name, tmp_path / "magic")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    caps = db.Region(top.begin_shapes_rec(layout.layer(*kit["gds"]["mim"]))).merged()

    # every unit and dummy at its place on the grid
    side = netlist.capacitors(netlist.render_cell(CELL, kit_name), kit_name)[0]["w"]
    print(f"found {caps.count()} caps of {side} um; expecting {(recipe.ROWS + 2) * (recipe.COLUMNS + 2)}")
    assert caps.count() == (recipe.ROWS + 2) * (recipe.COLUMNS + 2)
    for polygon in caps.each():
        box = polygon.bbox()
        assert box.width() * layout.dbu == pytest.approx(side, abs=0.01)
        assert box.height() * layout.dbu == pytest.approx(side, abs=0.01)
    xs = sorted({round(polygon.bbox().center().x * layout.dbu, 2) for polygon in caps.each()})
    ys = sorted({round(polygon.bbox().center().y * layout.dbu, 2) for polygon in caps.each()})
    assert len(xs) == recipe.COLUMNS + 2 and len(ys) == recipe.ROWS + 2

    # every port labelled in the top cell
    labels = set()
    for layer, purpose in kit["gds"]["labels"][{"metal3": "m3", "metal5": "m5"}[kit["array"]["bottom"]]]:
        for shape in top.shapes(layout.layer(layer, purpose)).each():
            if shape.is_text():
                labels.add(shape.text.string)
    print(f"labels: {sorted(labels)}")
    assert labels == {"A_TOP", "A_BOTTOM", "B_TOP", "B_BOTTOM", "VSS"}
