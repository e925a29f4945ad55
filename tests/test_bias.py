"""The bias generator against its current by hand"""

import math

import pytest

from tubcap import bench, kits, netlist
from tubcap.sizing import bias


def test_hand_current_by_hand():
    # SKY130: the bottom part's share of the divider's segments, and the bias resistor's segments at 319.8 ohm a square
    expected = bias.hand("sky130")
    size = netlist.sizes("bias_generator", kits.load("sky130"))
    segments = size["divider_bottom"]["m"] + size["divider_middle"]["m"] + size["divider_top"]["m"]
    ohm = size["bias"]["m"] * 319.8 * size["bias"]["l"] / size["bias"]["w"]
    current = 1.2 * size["divider_bottom"]["m"] / segments / ohm * 1e6
    print(f"hand {expected['current_ua']:.5f} uA against {current:.5f} uA, fraction {expected['fraction']:.4f}")
    assert expected["fraction"] == pytest.approx(size["divider_bottom"]["m"] / segments, rel=1e-12)
    assert expected["current_ua"] == pytest.approx(current, rel=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_the_tolerance_fails(sign):
    inside = bias.compare(0.1 * (1 + sign * 0.19), 0.1)
    outside = bias.compare(0.1 * (1 + sign * 0.21), 0.1)
    print(f"{sign * 19:+d} %: {inside}, {sign * 21:+d} %: {outside}")
    assert inside[1] and not outside[1]


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_fails(factor):
    assert not bias.compare(0.1 * factor, 0.1)[1]


def test_wrong_tap_fails():
    # the tap two segments up instead of one doubles the hand value
    size = netlist.sizes("bias_generator", kits.load("sg13g2"))
    right = bias.hand("sg13g2", size)["current_ua"]
    wrong = dict(size, divider_bottom=dict(size["divider_bottom"], m=2 * size["divider_bottom"]["m"]),
                 divider_middle=dict(size["divider_middle"], m=size["divider_middle"]["m"] - size["divider_bottom"]["m"]))
    print(f"right tap {right:.5f} uA, wrong tap {bias.hand('sg13g2', wrong)['current_ua']:.5f} uA")
    assert not bias.compare(right, bias.hand("sg13g2", wrong)["current_ua"])[1]


@pytest.mark.parametrize("value", [None, math.nan, math.inf, True, "0.1", 0.0, -0.1])
@pytest.mark.parametrize("which", ["bench", "hand"])
def test_missing_or_garbled_current_fails(value, which):
    with pytest.raises(bias.BiasError):
        bias.compare(value, 0.1) if which == "bench" else bias.compare(0.1, value)


@pytest.mark.parametrize("counts", [(0, 10, 10), (60, 10, 0), (60.0, 10, 10)])
def test_garbled_divider_fails(counts):
    size = {"divider_top": {"m": counts[0]}, "divider_middle": {"m": counts[1]}, "divider_bottom": {"m": counts[2]}}
    with pytest.raises(bias.BiasError):
        bias.fraction(size)


def test_resistor_ratio_by_hand():
    # res_high_po's body: tc1 0.514e-3, tc2 1.22e-6 about 30 C
    hot = 1 + 0.514e-3 * 55 + 1.22e-6 * 55**2
    cold = 1 - 0.514e-3 * 70 + 1.22e-6 * 70**2
    found = bias.resistor_ratio(kits.load("sky130"), 85, -40)
    print(f"R(85 C) / R(-40 C) {found:.5f} against {hot / cold:.5f}")
    assert found == pytest.approx(hot / cold, rel=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_temperature_just_past_its_points_fails(sign):
    expected = 1 / 1.05
    inside = bias.compare_temperature(expected + sign * 0.014, 1.0, 1.05)
    outside = bias.compare_temperature(expected + sign * 0.016, 1.0, 1.05)
    print(f"{sign * 1.4:+.1f} points: {inside[2]}, {sign * 1.6:+.1f} points: {outside[2]}")
    assert inside[2] and not outside[2]


def test_temperatures_swapped_fail():
    # a current that follows the resistor read hot over cold, and the same read the wrong way round
    right = bias.compare_temperature(1 / 1.064, 1.0, 1.064)
    swapped = bias.compare_temperature(1.0, 1 / 1.064, 1.064)
    print(f"in order {right}, swapped {swapped}")
    assert right[2] and not swapped[2]


@pytest.mark.parametrize("value", [None, math.nan, "1", 0.0])
def test_garbled_temperature_figure_fails(value):
    with pytest.raises(bias.BiasError):
        bias.compare_temperature(value, 1.0, 1.05)


def spread_run(tmp_path, kit_name, temp=None):
    cell = netlist.write(netlist.render_cell("bias_generator", kit_name), tmp_path / f"{kit_name}.spice")
    folder = tmp_path / f"run-{kit_name}-{temp}"
    figures = bench.standalone("bias_spread", kit_name, cell, folder=folder, minutes=5, temp=temp)
    print(f"{kit_name} at {27 if temp is None else temp} C: " + ", ".join(f"{name} {value:.5g}" for name, value in figures.items()))
    return figures


@pytest.mark.slow
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_current_at_typical_against_hand(tmp_path, kit_name):
    print(f"running the bias_spread bench at typical on the {kit_name} schematic")
    figures = spread_run(tmp_path, kit_name)
    expected = bias.hand(kit_name)
    share, passed = bias.compare(figures.get("iota_ua"), expected["current_ua"])
    print(f"{kit_name}: bench {figures['iota_ua']:.5f} uA, hand {expected['current_ua']:.5f} uA, {100 * share:+.1f} %")
    assert passed


@pytest.mark.slow
@pytest.mark.parametrize("kit_name", [
    pytest.param("sky130", marks=pytest.mark.xfail(strict=True, reason="listed as tubcap:bias:temperature_coefficient")),
    "sg13g2",
])
def test_temperature_coefficient_follows_the_resistor(tmp_path, kit_name):
    print(f"running the bias_spread bench at -40 C and 85 C on the {kit_name} schematic")
    cold, hot = (spread_run(tmp_path, kit_name, temp)["iota_ua"] for temp in (-40, 85))
    ratio, expected, passed = bias.compare_temperature(hot, cold, bias.resistor_ratio(kits.load(kit_name), 85, -40))
    print(f"{kit_name}: current hot over cold {ratio:.4f}, the resistor's inverse {expected:.4f}")
    assert passed
