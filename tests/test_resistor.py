"""Resistor chains"""

import copy

import pytest

from tubcap import kits
from tubcap.layout import resistor
from tubcap.layout.magic import Box, Script

DIVIDER = [resistor.Chain("RT", 4), resistor.Chain("RM", 2), resistor.Chain("RB", 2)]
NETS = ["VREF", "vcr", "vfr", "VSS"]

# Outline, body and heads of a generated 0.35 um by 50 um SKY130 segment, in um about its origin
SHAPE = resistor.Shape("segment", Box(-0.175, -27.08, 0.175, 27.08), Box(-0.175, -24.92, 0.175, 24.92),
                       {"bottom": Box(-0.125, -27.05, 0.125, -24.945), "top": Box(-0.125, 24.945, 0.125, 27.05)})


def labels(segments):
    return [f"{one.chain}_{one.number}" for one in sorted(segments, key=lambda one: one.column)]


# placement

def test_divider_columns_and_series():
    segments = resistor.arrange(DIVIDER)
    print(f"left to right: {labels(segments)}")
    assert labels(segments) == ["RB_1", "RM_2", "RT_1", "RT_2", "RT_3", "RT_4", "RM_1", "RB_2"]
    assert [one.index for one in segments] == list(range(8))
    assert [one.entry for one in segments[:3]] == ["bottom", "top", "bottom"]


def test_jumps_only_between_halves():
    found = resistor.joints(resistor.arrange(DIVIDER))
    jumps = [(joint.first.chain, joint.first.number, joint.second.number) for joint in found if not joint.adjacent]
    print(f"jumps: {jumps}")
    assert jumps == [("RM", 1, 2), ("RB", 1, 2)]
    for joint in found:
        assert joint.first.exit == joint.second.entry == joint.side


@pytest.mark.parametrize("counts", [(4, 2, 2), (60, 10, 10), (105, 30, 15), (1,), (32,), (3, 1), (5, 3, 4, 7)])
def test_every_column_once_and_parts_in_turn(counts):
    chains = [resistor.Chain(f"R{index}", count) for index, count in enumerate(counts)]
    segments = resistor.arrange(chains)
    offsets = resistor.centroids(segments)
    print(f"{counts}: centroids {offsets}")
    assert sorted(one.column for one in segments) == list(range(sum(counts)))
    assert [one.chain for one in segments] == [chain.name for chain in chains for _ in range(chain.count)]

    # An even part shares the first part's centroid while every part before it is even, and otherwise
    # lies within half a column of it. An odd part is off by at most one segment's share of the spread.
    for number, chain in enumerate(chains):
        if chain.count % 2 == 0 and all(one.count % 2 == 0 for one in chains[1:number]):
            assert offsets[chain.name] == pytest.approx(0.0)
        elif chain.count % 2 == 0:
            assert abs(offsets[chain.name]) <= 0.5
        else:
            assert abs(offsets[chain.name]) <= sum(counts) / (2 * chain.count) + 1

    # each part starts beside the end of the one before
    for joint in resistor.joints(segments):
        if joint.first.chain != joint.second.chain:
            assert joint.adjacent


@pytest.mark.parametrize("chains, words", [
    ([], "at least one part"),
    ([resistor.Chain("RT", 0)], "1 or more, not 0"),
    ([resistor.Chain("RT", 2), resistor.Chain("RM", -1)], "1 or more, not -1"),
    ([resistor.Chain("RT", 2.0)], "1 or more, not 2.0"),
    ([resistor.Chain("RT", True)], "1 or more, not True"),
    ([resistor.Chain("RT", 2), resistor.Chain("RT", 3)], "names repeat"),
], ids=["no part", "no segment", "negative count", "count not whole", "count a flag", "names repeat"])
def test_chain_refused(chains, words):
    print(f"arranging {chains}, which must be refused")
    with pytest.raises(ValueError, match=words):
        resistor.arrange(chains)


# taps and nodes

def test_taps_in_series_order():
    segments = resistor.arrange(DIVIDER)
    found = resistor.taps(segments, DIVIDER, NETS)
    print(f"taps: {found}")
    assert [tap.net for tap in found] == NETS
    assert [(tap.column, tap.side) for tap in found] == [(2, "bottom"), (5, "bottom"), (1, "bottom"), (7, "bottom")]


@pytest.mark.parametrize("nets", [NETS[:3], NETS + ["x"], []], ids=["one short", "one too many", "none"])
def test_taps_out_of_range_refused(nets):
    print(f"tapping the divider with {nets}, which must be refused")
    with pytest.raises(ValueError, match="4 taps"):
        resistor.taps(resistor.arrange(DIVIDER), DIVIDER, nets)


def test_taps_of_other_segments_refused():
    with pytest.raises(ValueError, match="don't belong"):
        resistor.taps(resistor.arrange(DIVIDER[:2]), DIVIDER, NETS)


def test_node_names_follow_the_schematic():
    nodes = resistor.node_names(DIVIDER, NETS)
    print(nodes)
    assert nodes[:4] == [("VREF", "rt_1"), ("rt_1", "rt_2"), ("rt_2", "rt_3"), ("rt_3", "vcr")]
    assert nodes[4:6] == [("vcr", "rm_1"), ("rm_1", "vfr")]
    assert nodes[-1] == ("rb_1", "VSS")


# cards of the schematic

SKY130_CARDS = """XRT_1 VREF rt_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
XRT_2 rt_1 vcr VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
XRM vcr VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
XRB VSS vr VSS sky130_fd_pr__res_high_po_0p35 l=50
XM1 a b c d sky130_fd_pr__nfet_01v8 w=5 l=8
"""


def test_cards_of_both_kits():
    found = resistor.cards(SKY130_CARDS, kits.load("sky130"))
    print(found)
    assert [(card.name, card.device, card.w, card.l) for card in found] == [
        ("RT_1", "divider", 0.35, 50.0), ("RT_2", "divider", 0.35, 50.0), ("RM", "divider", 0.35, 50.0), ("RB", "resistor", 0.35, 50.0)]
    found = resistor.cards("XRD_1 a b VSS rhigh w=0.5u l=50u b=0\nXRB c VSS VSS rppd w=0.5u l=50u b=0\n", kits.load("sg13g2"))
    assert [(card.name, card.plus, card.minus, card.body, card.device, card.w) for card in found] == [
        ("RD_1", "a", "b", "VSS", "divider", 0.5), ("RB", "c", "VSS", "VSS", "resistor", 0.5)]


def test_chain_of_cards():
    parts, nets, size = resistor.chain_of(resistor.cards(SKY130_CARDS, kits.load("sky130")), ["RT", "RM"])
    assert parts == [resistor.Chain("RT", 2), resistor.Chain("RM", 1)]
    assert nets == ["VREF", "vcr", "VSS"]
    assert size == ("divider", 0.35, 50.0, "VSS")


@pytest.mark.parametrize("old, new, names, words", [
    ("XRT_2 rt_1 vcr", "XRT_2 rt_9 vcr", ["RT"], "does not follow"),
    ("XRM vcr VSS", "XRM vfr VSS", ["RT", "RM"], "does not start where"),
    ("XRT_2", "XRT_3", ["RT"], "numbered 1 to 2"),
    ("XRM vcr VSS VSS sky130_fd_pr__res_xhigh_po_0p35", "XRM vcr VSS VSS sky130_fd_pr__res_xhigh_po_0p69", ["RT", "RM"], "one device, size"),
    ("XRT_1 VREF rt_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=50", "XRT_1 VREF rt_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=50 m=2", ["RT"], "a card of its own"),
    ("", "", ["RX"], "no resistor card of RX"),
], ids=["broken series", "part starts elsewhere", "numbers skip", "other width", "units in parallel", "no such part"])
def test_chain_of_cards_refused(old, new, names, words):
    print(f"cards changed from {old!r} to {new!r}, chain {names}, which must be refused")
    with pytest.raises(ValueError, match=words):
        resistor.chain_of(resistor.cards(SKY130_CARDS.replace(old, new, 1), kits.load("sky130")), names)


# drawing

def test_block_places_columns_at_its_pitch():
    kit = kits.load("sky130")
    pitch = resistor.pitch(kit, SHAPE)
    block = resistor.place(DIVIDER, NETS, SHAPE, 1.0, 2.0, pitch)
    print(f"pitch {pitch}, outline {block.outline}")
    assert pitch == pytest.approx(0.35 + kit["resistor"]["spacing"])
    assert block.outline == Box(1.0, 2.0 - 27.08 + 24.92, 1.0 + 7 * pitch + 0.35, 2.0 + 27.08 + 24.92)
    assert block.origin(0)[1] + SHAPE.body.y0 == pytest.approx(2.0)
    assert block.head(3, "top").cx == pytest.approx(1.175 + 3 * pitch)


def test_draw_joins_neighbours_and_pins_taps_and_jumps():
    kit = kits.load("sky130")
    block = resistor.place(DIVIDER, NETS, SHAPE, 0.0, 0.0, resistor.pitch(kit, SHAPE))
    script = Script("block")
    pins = resistor.draw(script, kit, block)
    print(sorted((pin.net, round(pin.x, 3), pin.side) for pin in pins))
    assert sum(line.startswith("getcell segment") for line in script.lines) == 8
    assert sum(line == "paint metal1" for line in script.lines) == 5
    nets = sorted(pin.net for pin in pins)
    assert nets == sorted(NETS + ["rm_1", "rm_1", "rb_1", "rb_1"])
    assert {pin.side for pin in pins if pin.net == "VREF"} == {"down"}


def test_missing_rule_fails():
    kit = kits.load("sg13g2")
    data = copy.deepcopy(kit.data)
    del data["resistor"]["spacing"]
    with pytest.raises(ValueError, match="no spacing in \\[resistor\\]"):
        resistor.pitch(kits.Kit(kit.name, data), SHAPE)


# layers added to the GDS

def implant_gds(path, reach):
    """A top cell with pSD over a 10 um by 5 um block, reaching reach past it, and a p-tap's pSD 3 um away."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cell")
    psd = layout.layer(14, 0)
    top.shapes(psd).insert(db.DBox(-0.2, -0.2, 10.0 + reach, 5.2))
    top.shapes(psd).insert(db.DBox(13.0, 0.0, 14.0, 5.0))
    layout.write(str(path))
    return path


def layer_boxes(path, pair):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    return [str(polygon.bbox()) for polygon in db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*pair))).each()]


@pytest.mark.parametrize("device, layers", [("divider", [(111, 0), (7, 0)]), ("resistor", [(111, 0)])])
def test_missing_layers_copied_from_psd(tmp_path, device, layers):
    kit = kits.load("sg13g2")
    path = resistor.add_layers(kit, implant_gds(tmp_path / "cell.gds", 0.2), "cell", [(device, Box(0.0, 0.0, 10.0, 5.0))])
    for pair in [(111, 0), (7, 0)]:
        found = layer_boxes(path, pair)
        print(f"{device}: {pair} {found}")
        assert found == (["(-200,-200;10200,5200)"] if pair in layers else [])


def test_nothing_added_on_sky130(tmp_path):
    path = implant_gds(tmp_path / "cell.gds", 0.2)
    resistor.add_layers(kits.load("sky130"), path, "cell", [("divider", Box(0.0, 0.0, 10.0, 5.0))])
    assert layer_boxes(path, (111, 0)) == []


@pytest.mark.parametrize("reach, box, words", [
    (3.0, Box(0.0, 0.0, 10.0, 5.0), "reaches past it"),
    (0.2, Box(20.0, 0.0, 30.0, 5.0), "no layer"),
], ids=["merged with a neighbour", "no pSD over the block"])
def test_missing_layers_refused(tmp_path, reach, box, words):
    print(f"pSD reaching {reach} um past the block, block at {box}, which must be refused")
    with pytest.raises(ValueError, match=words):
        resistor.add_layers(kits.load("sg13g2"), implant_gds(tmp_path / "cell.gds", reach), "cell", [("divider", box)])
