"""Layout primitives"""

import copy

import pytest

from tubcap import ROOT, kits, netlist
from tubcap.layout import cell, devices, guard, pair, route, row
from tubcap.layout.magic import UNIT, Box, MagicError, Script, fresh, merged, read_mag, rules, run, snap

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


@pytest.mark.parametrize("value", ["-1", "1.5", "true", '"two"'])
def test_ring_dummies_refused(tmp_path, value):
    print(f"a ring declaring dummies = {value}")
    path = tmp_path / "guards.toml"
    path.write_text(f'[[ring]]\nname = "a"\nkind = "ptap"\nnet = "VSS"\nencloses = ["M1"]\ndummies = {value}\n')
    with pytest.raises(ValueError, match="no count"):
        guard.declared(path)


def test_ring_split_refuses_mixed():
    rings = [guard.Ring("a", "ptap", "VSS", ["M1"]), guard.Ring("b", "ptap", "VSS", ["a", "M2"])]
    with pytest.raises(ValueError, match="both devices and rings"):
        guard.split(rings)
    around_devices, around_rings = guard.split([rings[0], guard.Ring("c", "ptap", "VSS", ["a"])])
    assert [ring.name for ring in around_devices] == ["a"] and [ring.name for ring in around_rings] == ["c"]


def test_comparator_ring_declaration():
    rings = guard.declared(ROOT / "cells" / "strongarm_comparator" / "guards.toml")
    assert [ring.kind for ring in rings] == ["ntap", "isolated", "ntap", "ptap"]
    assert rings[1].well_net == "VDD" and rings[1].net == "VSS" and rings[1].dummies == 2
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


def test_layout_refuses_kit_without_recipe(monkeypatch):
    from tubcap import build

    module = build.recipe("strongarm_comparator")
    monkeypatch.setattr(module, "KITS", ("sky130",))
    with pytest.raises(ValueError, match="no layout for kit sg13g2"):
        module.build("sg13g2", ROOT / "build" / "unused")


@pytest.mark.slow
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_comparator_layout(tmp_path, kit_name):
    import klayout.db as klayout
    from tubcap import build

    print(f"drawing the comparator for {kit_name}")
    kit = kits.load(kit_name)
    path = build.recipe("strongarm_comparator").build(kit_name, tmp_path)
    layout = klayout.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == "strongarm_comparator"
    labels = set()
    for number in kit["gds"]["labels"]["m3"]:
        labels |= {shape.text.string for shape in top.shapes(layout.layer(*number)).each() if shape.is_text()}
    print(f"labels on metal 3: {sorted(labels)}")
    assert {"CLK", "INP", "INN", "CMP", "VDD", "VSS"} <= labels
    isolation = top.begin_shapes_rec(layout.layer(*kit["gds"]["isolation"]))
    assert not isolation.at_end(), "the comparator's NMOS must sit in the kit's isolation"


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


def transistor(name):
    return {"name": name, "kind": "nmos", "w": 4.0, "l": 1.0, "drain": "d", "gate": "g", "source": "s", "body": "VSS"}


def stack_rings(pair_dummies=2, device_dummies=0):
    return [guard.Ring("bias", "ptap", "VSS", ["MY", "MX"], dummies=device_dummies),
            guard.Ring("input", "ptap", "VSS", ["MA", "MB"], dummies=pair_dummies)]


def stack_cards():
    return ([transistor("MX")] + [transistor(f"MY_{index}") for index in (2, 1)]
            + [transistor(f"{side}_{index}") for side in ("MA", "MB") for index in (1, 2)])


def test_cell_plan_orders_rows_and_pair():
    blocks = cell.plan(stack_cards(), stack_rings(), ["MY", "MX"], ("MA", "MB"), "VSS")
    names = [device.name for device in blocks[0].devices]
    print(f"bias ring in row order: {names}")
    assert names == ["MY_1", "MY_2", "MX"]
    assert blocks[1].rows is not None and not blocks[1].devices
    assert [device.name for device in cell.dummies(blocks)] == ["DUMMY_1_LEFT", "DUMMY_1_RIGHT"]


@pytest.mark.parametrize("rings, cards, message", [
    (stack_rings(pair_dummies=1), stack_cards(), "1 dummies, and the pair needs two a row"),
    (stack_rings(pair_dummies=0), stack_cards(), "0 dummies, and the pair needs two a row"),
    (stack_rings(device_dummies=2), stack_cards(), "declares 2 dummies and holds none"),
    ([guard.Ring("all", "ptap", "VSS", ["MX", "MY", "MA", "MB"], dummies=2)], stack_cards(), "holds the input pair and must hold nothing"),
    (stack_rings(), stack_cards() + [transistor("MZ")], "MZ must lie in exactly one ring"),
    (stack_rings() + [guard.Ring("again", "ptap", "VSS", ["MX"])], stack_cards(), "MX must lie in exactly one ring"),
    (stack_rings()[:1], stack_cards()[:3], "the input pair MA and MB must lie in a ring of its own"),
])
def test_cell_plan_refuses(rings, cards, message):
    print(f"expecting: {message}")
    with pytest.raises(ValueError, match=message):
        cell.plan(cards, rings, ["MY", "MX"], ("MA", "MB"), "VSS", called="input pair")


@pytest.mark.parametrize("width, rows", [(6.0, [["A_1", "A_2", "A_3"], ["B", "C_1", "C_2"]]),
                                         (4.0, [["A_1", "A_2"], ["A_3", "B"], ["C_1", "C_2"]])])
def test_cell_split_keeps_short_stacks_whole(width, rows):
    from types import SimpleNamespace

    found = [devices.Device(name, "nmos", 2.0, 1.0, "d", "g", "s", "VSS") for name in ("A_1", "A_2", "A_3", "B", "C_1", "C_2")]
    shapes = {found[0].key: SimpleNamespace(box=Box(0, 0, 2.0, 1.0))}
    lines = [[device.name for device in line] for line in cell.split(found, shapes, width, 0.0)]
    print(f"rows about {width} um wide: {lines}")
    assert lines == rows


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


@pytest.mark.parametrize("spans", [{"c": [-2, 2], "xp": [-3, 1], "xn": [-1, 3]}, {"xn": [-1, 3], "xp": [-3, 1], "c": [-2, 2]}])
def test_loose_partners_take_paired_rows(spans):
    print("xp and xn are left out of the mirror check and still get paired rows, with a free row each side")
    mirror = route.Mirror(0.0, {"xp": "xn", "xn": "xp"}, loose=("xp", "xn"))
    rows = route._rows(spans, 0.5, mirror)
    print(f"rows {rows}")
    assert rows == {"c": 0, "xp": 2, "xn": 3}


def test_level_partners_take_rows_by_name():
    print("partners whose pins lie level take their rows by name")
    mirror = route.Mirror(0.0, {"INP": "INN", "INN": "INP"}, loose=("INP", "INN"))
    assert route._rows({"INP": [-2, 2], "INN": [-1, 1]}, 0.5, mirror) == {"INN": 0, "INP": 1}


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


def painted(script):
    """(layer, Box) of every paint in a script, in um."""
    found, box = [], None
    for line in script.lines:
        if line.startswith("box values "):
            box = Box(*(int(word[:-1]) * UNIT for word in line.split()[2:]))
        elif line.startswith("paint "):
            found.append((line.split()[1], box))
    return found


def span_of(paints, layer):
    boxes = [box for name, box in paints if name == layer]
    assert boxes, f"nothing painted on {layer}"
    return Box(min(box.x0 for box in boxes), min(box.y0 for box in boxes), max(box.x1 for box in boxes), max(box.y1 for box in boxes))


def changed_kit(name, section, key, value=None):
    """A copy of a kit with one value replaced, or taken away when value is None."""
    kit = kits.load(name)
    data = copy.deepcopy(kit.data)
    if value is None:
        data[section].pop(key)
    else:
        data[section][key] = value
    return kits.Kit(kit.name, data)


def test_sg13g2_isolated_ring_geometry():
    kit = kits.load("sg13g2")
    rule = kit["ring"]
    inner = Box(0, 0, 10, 4)
    script = Script("ring")
    outer, ties = guard.draw(script, kit, guard.Ring("iso", "isolated", "VSSI", ["M1"], "VDD"), inner, ("left", "right"))
    paints = painted(script)
    layers = {name for name, _ in paints}
    print(f"isolated ring on sg13g2 paints {sorted(layers)}, outer {outer}")
    assert layers == {"psubdiff", "psubdiffcont", "nsubdiff", "nsubdiffcont", "metal1", "dnwell", "nwell"}
    assert not layers & {"locali", "viali"}

    # nBuLay encloses the p-tap by nmosi.b and the n-well covers its edge by nmosi.d
    ptap = span_of(paints, "psubdiff")
    deep = span_of(paints, "dnwell")
    well = span_of(paints, "nwell")
    assert abs((ptap.x0 - deep.x0) - (rule["tap_to_well"] + rule["nwell_inside_isolation"])) < 1e-6
    assert ptap.x0 - deep.x0 >= 1.24 and rule["tap_to_well"] >= 0.39 and rule["nwell_inside_isolation"] >= 0.62
    hole_edge = ptap.x0 - rule["tap_to_well"]
    assert hole_edge - deep.x0 >= 0.62
    assert [well.x0, well.y0, well.x1, well.y1] == pytest.approx([outer.x0, outer.y0, outer.x1, outer.y1])
    assert outer.x0 == pytest.approx(inner.x0 - guard.thickness(kit, "isolated"))

    # four ties: the p-tap ring's two top corners and the n-tap ring's
    assert [net for net, _, _ in ties] == ["VSSI", "VSSI", "VDD", "VDD"]


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_sg13g2_tap_ring_contacts_on_metal1(kind):
    kit = kits.load("sg13g2")
    rule = kit["ring"]
    script = Script("ring")
    outer, _ = guard.draw(script, kit, guard.Ring("r", kind, "N", ["M1"]), Box(0, 0, 4, 4))
    paints = painted(script)
    tap = span_of(paints, kit["layers"][kind])
    contact = span_of(paints, kit["layers"][f"{kind}_contact"])
    metal = span_of(paints, "metal1")
    print(f"{kind} ring: tap {tap}, contact {contact}, metal 1 {metal}")
    assert abs((contact.x0 - tap.x0) - 0.07) < 1e-6, "Cnt.c"
    assert abs((contact.x0 - metal.x0) - 0.05) < 1e-6, "M1.c1 on every side"
    assert rule["contact"] == 0.16
    assert outer.x0 == pytest.approx(-guard.thickness(kit, kind))


def test_ring_without_local_interconnect():
    kit = kits.load("sky130")
    data = copy.deepcopy(kit.data)
    for key in ("li", "li_via"):
        data["layers"].pop(key)
    data["ring"].pop("li")
    bare = kits.Kit(kit.name, data)
    script = Script("ring")
    guard.tap_ring(script, bare, Box(0, 0, 4, 4), "ptap")
    layers = [name for name, _ in painted(script)]
    print(f"sky130 without local interconnect paints {sorted(set(layers))}")
    assert "locali" not in layers and "viali" not in layers
    assert {"psubdiff", "psubdiffcont", "metal1"} == set(layers)

    # the same kit with local interconnect draws it under the metal 1
    script = Script("ring")
    guard.tap_ring(script, kit, Box(0, 0, 4, 4), "ptap")
    assert {"locali", "viali"} <= {name for name, _ in painted(script)}


def test_local_interconnect_needs_its_width():
    kit = changed_kit("sky130", "ring", "li")
    with pytest.raises(ValueError, match="no li in \\[ring\\]"):
        guard.tap_ring(Script("ring"), kit, Box(0, 0, 4, 4), "ptap")


@pytest.mark.parametrize("section, key", [("ring", "tap_width"), ("ring", "nwell_inside_isolation"), ("layers", "isolation")])
def test_ring_missing_rule_fails(section, key):
    kit = changed_kit("sg13g2", section, key)
    with pytest.raises(ValueError, match=key):
        guard.draw(Script("ring"), kit, guard.Ring("iso", "isolated", "VSSI", ["M1"], "VDD"), Box(0, 0, 4, 4))


@pytest.mark.parametrize("value", ["0.3", -0.005, True, float("nan"), [0.3]])
def test_ring_garbled_rule_fails(value):
    kit = changed_kit("sg13g2", "ring", "tap_width", value)
    with pytest.raises(ValueError, match="tap_width"):
        guard.draw(Script("ring"), kit, guard.Ring("sub", "ptap", "VSS", ["M1"]), Box(0, 0, 4, 4))


def test_rule_limits():
    kit = changed_kit("sg13g2", "ring", "well_overlap", 0)
    assert rules(kit, "ring", ["well_overlap"]) == {"well_overlap": 0}
    with pytest.raises(ValueError):
        rules(changed_kit("sg13g2", "ring", "well_overlap", -0.001), "ring", ["well_overlap"])
    with pytest.raises(ValueError, match="no \\[nothing\\] section"):
        rules(kit, "nothing", ["well_overlap"])
    with pytest.raises(ValueError, match="device_options"):
        rules(changed_kit("sg13g2", "magic", "device_options", ""), "magic", {"device_options": str})


@pytest.mark.parametrize("key", ["via1_side", "track_pitch"])
def test_route_missing_rule_fails(key):
    kit = changed_kit("sg13g2", "route", key)
    pins = [route.Pin("a", 0.0, 0.0, "up"), route.Pin("a", 2.0, 0.0, "up")]
    with pytest.raises(ValueError, match=key):
        route.route(Script("route"), kit, pins, 1.0, -1.0, 3.0)


def test_route_layers_on_sg13g2():
    kit = kits.load("sg13g2")
    rule = kit["route"]
    pins = [route.Pin("a", 0.0, 0.0, "up"), route.Pin("a", 2.0, 0.0, "up"), route.Pin("b", 1.0, -0.5, "down")]
    script = Script("route")
    tracks = route.route(script, kit, pins, 1.0, -1.0, 3.0)
    paints = painted(script)
    print(f"tracks {tracks}")
    assert {name for name, _ in paints} == {"metal1", "via1", "metal2", "via2", "metal3"}
    metal1 = [box for name, box in paints if name == "metal1"]
    assert all(box.width == pytest.approx(rule["via1"] + 2 * rule["via1_side"]) for box in metal1), "V1.c"
    assert [box.height for box in tracks["a"] + tracks["b"]] == pytest.approx([rule["track_width"]] * 2)
    assert tracks["b"][0].width == pytest.approx(rule["track_least"]), "M3.d on a one-pin track"


@pytest.mark.parametrize("name, area, reach", [("sg13g2", 0.09, 0.14), ("sg13g2", 0.0903, 0.14), ("sg13g2", 0.0904, 0.145),
                                               ("sky130", 0.083, 0.0), ("sky130", 0.0833, 0.005)])
def test_pad_reach_gives_least_metal1_area(name, area, reach):
    kit = changed_kit(name, "route", "m1_area", area)
    print(f"{name}: m1_area {area} gives a pad reach of {route.pad_reach(kit)}")
    assert route.pad_reach(kit) == pytest.approx(reach)


@pytest.mark.parametrize("side", ["up", "down"])
def test_pad_reaches_toward_its_column(side):
    kit = kits.load("sg13g2")
    script = Script("pad")
    route._via1(script, kit, 0.0, 0.0, side)
    metal1, metal2 = (span_of(painted(script), layer) for layer in ("metal1", "metal2"))
    assert metal1.width * metal1.height >= kit["route"]["m1_area"]
    assert (metal1.y1 > metal2.y1) == (side == "up") and (metal1.y0 < metal2.y0) == (side == "down")


def test_pad_without_side_stays_centred():
    kit = kits.load("sg13g2")
    script = Script("pad")
    route._via1(script, kit, 0.0, 0.0)
    metal1, metal2 = (span_of(painted(script), layer) for layer in ("metal1", "metal2"))
    assert metal1 == metal2


@pytest.mark.parametrize("height, pad_on", [(0.16, "bottom"), (0.29, "top"), (0.3, "top")])
def test_source_drain_pins_on_short_strips(height, pad_on):
    from tubcap.layout.devices import Device, Shape

    kit = kits.load("sg13g2")
    reach = kit["route"]["via1"] / 2 + kit["route"]["via1_end"]
    strip = Box(-0.57, 0.0, -0.31, height)
    shape = Shape("cell", Box(-0.6, -0.8, 0.6, 0.5), Box(-0.59, 0.0, 0.59, 0.3), strip, strip.moved(0.88, 0), Box(-0.23, -0.7, 0.23, -0.54))
    pins = row.Placed(Device("M1", "nmos", 0.3, 0.13, "d", "g", "s", "b"), shape, 0.0, 0.0).pins(kit)
    source = pins[0]
    print(f"strip of {height} um: source pin at y = {source.y:.3f}")
    expected = strip.y0 + reach if pad_on == "bottom" else strip.y1 - reach
    assert source.y == pytest.approx(expected)
    assert pins[2].y == pytest.approx(-0.62 - kit["route"]["gate_drop"])


def test_sg13g2_wells_join_beside_isolated_ring():
    kit = kits.load("sg13g2")
    outer = Box(0, 0, 10, 5)
    after = guard.next_inner_x(kit, "isolated", outer, "ntap")
    apart = guard.next_inner_x(kit, "ptap", outer, "ntap")
    print(f"n-tap ring inner edge at {after} beside an isolated ring, {apart} beside a p-tap ring")
    assert after - guard.thickness(kit, "ntap") == pytest.approx(10 - kit["ring"]["well_overlap"])
    assert apart - guard.thickness(kit, "ntap") == pytest.approx(10 + kit["ring"]["tap_to_well"])


def test_device_options_come_from_the_kit(tmp_path):
    kit = changed_kit("sg13g2", "magic", "device_options")
    from tubcap.layout.devices import Device
    with pytest.raises(ValueError, match="device_options"):
        devices.generate(kit, [Device("M1", "nmos", 1.0, 0.5, "d", "g", "s", "b")], tmp_path)


def test_measure_split_metal1():
    kit = kits.load("sg13g2")
    shape = devices.measure(CASES / "split_metal1.mag", "nmos", kit)
    print(f"source {shape.source}, drain {shape.drain}, gate {shape.gate}")
    assert shape.source.x1 < shape.gate.x0 < shape.gate.x1 < shape.drain.x0
    assert shape.source == Box(-0.57, -0.335, -0.31, 0.525)
    assert shape.diffusion == Box(-0.59, -0.405, 0.59, 0.595)

    # metal 1 alone is in pieces beside the contacts, which must fail
    with pytest.raises(ValueError, match="found 1 and 6"):
        devices.measure(CASES / "split_metal1.mag", "nmos")


def test_measure_refuses_extra_piece_and_unknown_kind():
    kit = kits.load("sg13g2")
    with pytest.raises(ValueError, match="found 1 and 4"):
        devices.measure(CASES / "split_metal1_extra_piece.mag", "nmos", kit)
    with pytest.raises(ValueError, match="no diffusion types"):
        devices.measure(CASES / "split_metal1.mag", "npn", kit)


@pytest.mark.parametrize("value", ["metal1", []])
def test_measure_refuses_garbled_metal1_types(value):
    kit = changed_kit("sg13g2", "magic", "device_metal1", value)
    with pytest.raises(ValueError, match="device_metal1"):
        devices.measure(CASES / "split_metal1.mag", "nmos", kit)


# Probe: NMOS in an isolated ring and PMOS in an n-tap ring, both in a substrate ring
PROBE = "h1_probe"
PROBE_PORTS = ["IN", "OUT", "VDD", "VSS", "VSSI"]
PROBE_CARDS = [
    ("MN1", "nmos", "IN", "IN", "VSSI", "VSSI", {"w": 1.0, "l": 0.5}),
    ("MN2", "nmos", "MID", "IN", "VSSI", "VSSI", {"w": 1.0, "l": 0.5}),
    ("MN3", "nmos", "OUT", "IN", "VSSI", "VSSI", {"w": 1.0, "l": 0.5}),
    ("MP1", "pmos", "MID", "MID", "VDD", "VDD", {"w": 2.0, "l": 0.5}),
    ("MP2", "pmos", "OUT", "MID", "VDD", "VDD", {"w": 2.0, "l": 0.5}),
]
PROBE_RINGS = [
    guard.Ring("nmos_isolation", "isolated", "VSSI", ["MN1", "MN2", "MN3"], "VDD"),
    guard.Ring("pmos_well", "ntap", "VDD", ["MP1", "MP2"]),
    guard.Ring("substrate", "ptap", "VSS", ["nmos_isolation", "pmos_well"]),
]


def probe_schematic(kit):
    mos = netlist.environment(kit).globals["mos"]
    lines = [f"* {PROBE}, {kit.name}", f".subckt {PROBE} {' '.join(PROBE_PORTS)}"]
    return "\n".join(lines + [mos(*card) for card in PROBE_CARDS] + [".ends", ""])


def draw_probe(kit_name, folder):
    """Draw the probe with its schematic beside it, and return the GDS path."""
    kit = kits.load(kit_name)
    folder = fresh(folder)
    (folder / f"{PROBE}.spice").write_text(probe_schematic(kit))
    drawn = [devices.Device(name, kind, size["w"], size["l"], drain, gate, source, body)
             for name, kind, drain, gate, source, body, size in PROBE_CARDS]
    shapes = devices.generate(kit, drawn, folder)
    script = Script(PROBE)
    spacing, gap = kit["ring"]["tap_to_well"], kit["route"]["device_gap"]
    ties, outers, placed = [], {}, []

    # place each ring's devices and draw the ring
    x, before = 0.0, None
    for ring in PROBE_RINGS[:2]:
        if before:
            x = guard.next_inner_x(kit, before.kind, outers[before.name], ring.kind) + spacing
        inside = row.place([device for device in drawn if device.name in ring.encloses], shapes, snap(x), gap)
        outers[ring.name], found = guard.draw(script, kit, ring, row.outline(inside).grown(spacing), ("left", "right"))
        ties += found
        placed += inside
        before = ring

    # draw the substrate ring around both
    inner = outers[PROBE_RINGS[0].name].union(outers[PROBE_RINGS[1].name])
    outer, found = guard.draw(script, kit, PROBE_RINGS[2], inner.grown(spacing), ("left", "right"))
    ties += found

    # route every terminal and tie, and label the ports on metal 3
    pins = [route.Pin(net, x, y, "up") for net, x, y in ties]
    for one in placed:
        pins += one.pins(kit)
    pins = [route.Pin(pin.net, snap(pin.x), snap(pin.y), pin.side) for pin in pins]
    channel = kit["route"]["channel_gap"]
    tracks = route.route(script, kit, pins, snap(outer.y1 + channel), snap(outer.y0 - channel), snap(outer.x1))
    for index, port in enumerate(PROBE_PORTS, start=1):
        track = min(tracks[port], key=lambda box: box.x0)
        script.label(port, kit["layers"]["m3"], Box(track.x0, track.y0, track.x0 + 0.3, track.y1), index)

    row.script_instances(script, placed, 1 / UNIT)
    script.add(f"save {PROBE}")
    script.add(f"gds write {PROBE}.gds")
    run(kit, script, folder, "layout")
    return folder / f"{PROBE}.gds"


@pytest.mark.slow
def test_probe_isolated_ring_on_sg13g2(tmp_path):
    import klayout.db as klayout
    kit = kits.load("sg13g2")
    print("drawing the probe for sg13g2")
    path = draw_probe("sg13g2", tmp_path)
    layout = klayout.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(name):
        return klayout.Region(top.begin_shapes_rec(layout.layer(*kit["gds"][name])))

    nbulay, nwell = region("isolation"), region("nwell")
    print(f"nBuLay {nbulay.count()} polygons, NWell {nwell.merged().count()} polygons")
    assert nbulay.count() == 1, "the isolated ring's nBuLay (32/0) must be drawn once"

    # the n-well ring closes around a hole, and the hole over nBuLay holds every NMOS gate
    holes = nwell.merged().holes()
    isolated = holes & nbulay
    assert isolated.count() == 1, "the n-well ring must close around the isolated p-well"
    gates = (region("poly") & region("diffusion")) - nwell
    print(f"{gates.count()} NMOS gates, {(gates - isolated).count()} of them outside the isolated p-well")
    assert gates.count() == 3 and (gates - isolated).is_empty()

    labels = {shape.text.string for index in kit["gds"]["labels"]["m3"]
              for shape in top.shapes(layout.layer(*index)).each() if shape.is_text()}
    assert set(PROBE_PORTS) <= labels


def drawn_cell(tmp_path, kit_name, cell):
    """Draw a cell with its recipe: (kit, recipe, guards, GDS path, schematic path, KLayout layout)."""
    import klayout.db as klayout
    from tubcap import build

    print(f"drawing {cell} for {kit_name}")
    kit = kits.load(kit_name)
    module = build.recipe(cell)
    guards = ROOT / "cells" / cell / "guards.toml"
    path = module.build(kit_name, tmp_path / "magic", guards=guards)
    schematic = netlist.write(netlist.render_cell(cell, kit_name), tmp_path / f"{cell}.spice")
    layout = klayout.Layout()
    layout.read(str(path))
    return kit, module, guards, path, schematic, layout


def region(layout, pair):
    import klayout.db as klayout
    return klayout.Region(layout.top_cell().begin_shapes_rec(layout.layer(*pair)))


def rings_and_labels_hold(kit, cell, module, guards, path, schematic, layout):
    """The ring check passes and every port is labelled on metal 3."""
    from tubcap.checks import check_cell

    report = check_cell(kit, cell, path, schematic, guards)
    for line in report.lines():
        print(line)
    assert report.passed
    top = layout.top_cell()
    labels = {shape.text.string for index in kit["gds"]["labels"]["m3"]
              for shape in top.shapes(layout.layer(*index)).each() if shape.is_text()}
    print(f"labels on metal 3: {sorted(labels)}")
    assert set(module.PORTS) <= labels


@pytest.mark.slow
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_ota_layout(tmp_path, kit_name):
    kit, module, guards, path, schematic, layout = drawn_cell(tmp_path, kit_name, "folded_cascode_ota")

    # every schematic device and every dummy is drawn once
    cards = netlist.transistors(schematic.read_text(), kit_name)
    gates = (region(layout, kit["gds"]["poly"]) & region(layout, kit["gds"]["diffusion"])).merged().count()
    extra = module.dummies(kit_name, guards)
    print(f"{gates} gates drawn for {len(cards)} devices and {len(extra)} dummies")
    assert gates == len(cards) + len(extra)

    rings_and_labels_hold(kit, "folded_cascode_ota", module, guards, path, schematic, layout)


@pytest.mark.slow
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_bias_generator_layout(tmp_path, kit_name):
    from tubcap.layout import resistor

    kit, module, guards, path, schematic, layout = drawn_cell(tmp_path, kit_name, "bias_generator")

    # every transistor, every dummy and every resistor segment is drawn once
    cards = netlist.transistors(schematic.read_text(), kit_name)
    segments = resistor.cards(schematic.read_text(), kit)
    gates = (region(layout, kit["gds"]["poly"]) & region(layout, kit["gds"]["diffusion"])).merged().count()
    bodies = region(layout, kit["gds"]["resistor"]).merged().count()
    extra = module.dummies(kit_name, guards)
    print(f"{gates} gates drawn for {len(cards)} devices and {len(extra)} dummies, {bodies} resistor bodies for {len(segments)} segments")
    assert gates == len(cards) + len(extra)
    assert bodies == len(segments)

    # the layers that Magic leaves out cover exactly the bodies of the models that the kit lists them for
    wanted = {}
    for card in segments:
        for pair in kit["resistor"].get("add_layers", {}).get(kit.device(card.device)["model"], []):
            wanted[tuple(pair)] = wanted.get(tuple(pair), 0) + 1
    assert bool(wanted) == bool(kit["resistor"].get("add_layers"))
    for pair, count in wanted.items():
        covered = region(layout, kit["gds"]["resistor"]).merged().interacting(region(layout, pair)).count()
        print(f"{covered} bodies under {pair}, {count} wanted")
        assert covered == count

    rings_and_labels_hold(kit, "bias_generator", module, guards, path, schematic, layout)
