"""Passives at their corners, on made-up figures and in ngspice"""

import dataclasses
import json
import math

import pytest

from tubcap import kits, netlist
from tubcap.sizing import passives
from tubcap.sizing.passives import CORNERS, TEMPERATURES, PassiveError


def made_up():
    """Passives of round made-up figures, for the file tests."""
    step = {"low": 0.9, "typ": 1.0, "high": 1.1}
    sheet = {(corner, temp): 1000 * step[corner] * (1 + 1e-3 * (temp - 27)) for corner in CORNERS for temp in TEMPERATURES}
    end = {(corner, temp): 50.0 for corner in CORNERS for temp in TEMPERATURES}
    unit = {(corner, temp): 250 * step[corner] for corner in CORNERS for temp in TEMPERATURES}
    resistor = passives.Resistor("made_up_res", sheet, end, {c: 1e-3 for c in CORNERS}, {c: 0.0 for c in CORNERS}, 1.0, "ll")
    mim = passives.Mim("made_up_mim", 2.0, 0.15, (11.03, 11.03), unit, 0.05, {"top": 0.0, "bottom": 0.0})
    return passives.Passives("sky130", resistor, mim)


@pytest.fixture
def written(tmp_path):
    path = passives._write(made_up(), tmp_path, {})
    return tmp_path, path


# Files

def test_round_trip(written):
    folder, path = written
    assert path.read_text().splitlines()[0].startswith('{"generator": "python3 -m tubcap.sizing.passives"')
    assert passives.load("sky130", folder) == made_up()


def test_missing_file(tmp_path):
    with pytest.raises(PassiveError, match="missing"):
        passives.load("sky130", tmp_path)


def test_empty_file(tmp_path):
    (tmp_path / "sky130.json").write_text("")
    with pytest.raises(PassiveError, match="not JSON"):
        passives.load("sky130", tmp_path)


def garble(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


@pytest.mark.parametrize("change", [
    lambda data: data.pop("generator"),
    lambda data: data["resistor"].pop("tc1"),
    lambda data: data["resistor"]["sheet_ohm"]["low"].pop("85"),
    lambda data: data["mim"]["unit_ff"].pop("high"),
    lambda data: data["mim"].pop("mismatch_pct"),
    lambda data: data["mim"]["ground_ff"].pop("bottom"),
], ids=["generator", "tc1", "sheet_low_85", "unit_high", "mismatch", "ground_bottom"])
def test_missing_key(written, change):
    folder, path = written
    garble(path, change)
    with pytest.raises(PassiveError, match="no "):
        passives.load("sky130", folder)


@pytest.mark.parametrize("value", ["250", None, True, float("nan"), float("inf")], ids=["text", "null", "bool", "nan", "inf"])
@pytest.mark.parametrize("where", [
    ("resistor", "sheet_ohm", "typ", "27"),
    ("resistor", "end_ohm", "high", "-40"),
    ("resistor", "tc2", "low"),
    ("mim", "density_ff_um2"),
    ("mim", "unit_ff", "typ", "27"),
], ids=lambda where: ".".join(where))
def test_not_a_number(written, where, value):
    folder, path = written

    def change(data):
        *parents, last = where
        for key in parents:
            data = data[key]
        data[last] = value

    garble(path, change)
    with pytest.raises(PassiveError, match="not a number"):
        passives.load("sky130", folder)


def test_mismatch_none_stays_none(written):
    folder, path = written
    garble(path, lambda data: data["mim"].update(mismatch_pct=None))
    assert passives.load("sky130", folder).mim.mismatch_pct is None


def test_bad_unit(written):
    folder, path = written
    garble(path, lambda data: data["mim"].update(unit_um=[11.03]))
    with pytest.raises(PassiveError, match="unit_um"):
        passives.load("sky130", folder)


def test_other_kit_in_file(written):
    folder, path = written
    path.rename(folder / "sg13g2.json")
    with pytest.raises(PassiveError, match="kit is 'sky130'"):
        passives.load("sg13g2", folder)


# Ratios and fits

def test_ratio_one_at_typical():
    made = made_up()
    print(f"resistor low at -40 C {made.resistor.ratio('low', -40):.4f}, unit high {made.mim.ratio('high'):.4f}")
    assert made.resistor.ratio("typ", 27) == 1
    assert made.mim.ratio("typ") == 1 and made.mim.ratio("typ", 27) == 1
    assert made.resistor.ratio("low", 27) == pytest.approx(0.9)


def test_simulated_ratio_by_hand():
    # the card rises by 1e-3/K; ngspice is taken as rising by 2e-4/K from the same value at 27 C
    made = made_up()
    assert made.resistor.simulated_ratio("low", 85) == made.resistor.ratio("low", 85)
    flat = dataclasses.replace(made.resistor, simulated_tc1={corner: 2e-4 for corner in CORNERS})
    print(f"low at 85 C: card {flat.ratio('low', 85):.4f}, as simulated {flat.simulated_ratio('low', 85):.4f}")
    assert flat.ratio("low", 85) == pytest.approx(0.9 * 1.058)
    assert flat.simulated_ratio("low", 85) == pytest.approx(0.9 * 1.0116)
    assert flat.simulated_ratio("high", -40) == pytest.approx(1.1 * (1 - 2e-4 * 67))


def test_ratio_unknown_corner():
    with pytest.raises(PassiveError, match="corner 'slow'"):
        made_up().mim.ratio("slow")
    with pytest.raises(PassiveError, match="0 C"):
        made_up().resistor.ratio("typ", 0)


def test_sheet_fit():
    sheet, end = passives.sheet_fit([4, 8, 16], [4 * 2000 + 100, 8 * 2000 + 100, 16 * 2000 + 100])
    assert sheet == pytest.approx(2000) and end == pytest.approx(100)
    with pytest.raises(PassiveError):
        passives.sheet_fit([4, 4], [8100, 8100])


def test_temperature_fit():
    values = {temp: 1000 * (1 - 2.5e-3 * (temp - 27) + 3e-6 * (temp - 27) ** 2) for temp in TEMPERATURES}
    tc1, tc2 = passives.temperature_fit(values)
    print(f"tc1 {tc1:.4e}, tc2 {tc2:.4e}")
    assert tc1 == pytest.approx(-2.5e-3) and tc2 == pytest.approx(3e-6)
    with pytest.raises(PassiveError, match="27 C"):
        passives.temperature_fit({-40: 1.0, 25: 1.0, 85: 1.0})


def test_area_fit():
    sides = [5.0, 10.0, 20.0]
    density, perimeter = passives.area_fit(sides, [(2.0 * s * s + 0.15 * 4 * s) * 1e-15 for s in sides])
    assert density == pytest.approx(2.0) and perimeter == pytest.approx(0.15)
    # a size 2 % off the two-term model is refused
    with pytest.raises(PassiveError, match="miss"):
        passives.area_fit(sides, [(2.0 * s * s) * (1.02 if s == 5.0 else 1) * 1e-15 for s in sides])


@pytest.mark.parametrize("ideal, expected", [(10.003, 10.00), (10.007, 10.01), (10.0049, 10.00), (10.0051, 10.01)])
@pytest.mark.parametrize("perimeter", [0.0, 0.15])
def test_unit_nearer_neighbour(ideal, expected, perimeter):
    # a made-up density that puts 250 fF exactly at the ideal side
    density = (250 - 4 * perimeter * ideal) / ideal**2
    side = passives.unit_side(density, perimeter, 250, 0.01, (2.0, 30.0))
    print(f"ideal {ideal} um with {perimeter} fF/um: {side} um")
    assert side == expected


@pytest.mark.parametrize("ideal, expected", [(30.004, 30.0), (1.996, 2.0), (29.996, 30.0), (2.004, 2.0)])
def test_unit_at_the_limits(ideal, expected):
    side = passives.unit_side(250 / ideal**2, 0.0, 250, 0.01, (2.0, 30.0))
    assert side == expected


def test_unit_refused():
    with pytest.raises(PassiveError):
        passives.unit_side(0.0, 0.1)
    with pytest.raises(PassiveError):
        passives.unit_side(2.0, 0.1, side_range=(30.0, 2.0))


@pytest.mark.parametrize("found", [{}, {"ohm_1_1": math.nan}, {"ohm_1_2": 1.0}], ids=["missing", "nan", "other"])
def test_figure_refused(found):
    with pytest.raises(PassiveError, match="ohm_1_1"):
        passives._number(found, "ohm_1_1", "made-up run")


def test_spread():
    assert passives.spread_pct([250.0] * 100) is None
    assert passives.spread_pct([249.0, 251.0]) == pytest.approx(100 * math.sqrt(2) / 250)
    assert passives.spread_pct([251.0, 249.0]) == passives.spread_pct([249.0, 251.0])
    with pytest.raises(PassiveError):
        passives.spread_pct([250.0])


# Decks and kits

@pytest.mark.parametrize("kit_name", kits.names())
def test_deck_titles(kit_name):
    kit = kits.load(kit_name)
    env = netlist.environment(kit)
    decks = {
        "resistor": dict(model="r", corner="typ", cards=["r l=1"], volts=0.01, temperatures=TEMPERATURES, models=[".lib x y"]),
        "mim": dict(model="c", corner="typ", cards=["c w=1 l=1"], hertz="1e+06", temperatures=TEMPERATURES, models=[".lib x y"]),
        "mim_mismatch": dict(model="c", card="c w=1 l=1", count=100, seed=1, hertz="1e+06", models=[".lib x y"]),
    }
    for name, context in decks.items():
        text = env.get_template(f"sizing/{name}.sp.j2").render(**context)
        title = text.splitlines()[0]
        print(title)
        assert title.startswith("* ") and kit_name in title
        assert text.rstrip().endswith(".end")
    assert text.count("print unit_") == 100 and ".option seed=1" in text


def test_wrong_kit(tmp_path):
    with pytest.raises(kits.UnknownKit, match="nokit"):
        passives.measure("nokit", tmp_path)
    with pytest.raises(PassiveError, match="missing"):
        passives.load("nokit", tmp_path)
    assert not list(tmp_path.iterdir())


# ngspice

@pytest.fixture(scope="module", params=kits.names())
def measured(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"passives-{request.param}")
    result = passives.measure(request.param, folder)
    print()
    print(passives.table(result))
    return result, folder


@pytest.mark.slow
def test_corners_in_order(measured):
    result, _ = measured
    resistor, mim = result.resistor, result.mim
    for temp in TEMPERATURES:
        sheets = [resistor.sheet_ohm[(corner, temp)] for corner in CORNERS]
        units = [mim.unit_ff[(corner, temp)] for corner in CORNERS]
        print(f"{result.kit_name} {temp} C: sheet {sheets} ohm, unit {units} fF")
        assert sheets[0] < sheets[1] < sheets[2]
        assert units[0] < units[1] < units[2]
    print(f"lower sheet at kit corner {resistor.lower_section}")


@pytest.mark.slow
def test_longest_by_hand(measured, tmp_path):
    result, _ = measured
    squares = passives.SQUARES[-1]
    (ohm,) = passives.resistances(result.kit_name, (squares,), "typ", tmp_path, (27,)).values()
    expected = result.resistor.sheet_ohm[("typ", 27)] * squares + result.resistor.end_ohm[("typ", 27)]
    print(f"{result.kit_name}: {squares} squares alone {ohm:.2f} ohm, sheet times squares plus ends {expected:.2f} ohm")
    assert ohm == pytest.approx(expected, rel=0.01)


@pytest.mark.slow
def test_unit_near_target(measured):
    result, _ = measured
    unit = result.mim.unit_ff[("typ", 27)]
    print(f"{result.kit_name}: unit {result.mim.unit_um} um is {unit:.3f} fF; mismatch {result.mim.mismatch_pct} %; "
          f"plate to ground {result.mim.ground_ff} fF")
    assert unit == pytest.approx(250, rel=0.02)
    least, most = kits.load(result.kit_name)["passives"]["mim_side"]
    assert least <= result.mim.unit_um[0] <= most
    assert result.mim.mismatch_pct is None or result.mim.mismatch_pct > 0


@pytest.mark.slow
def test_temperature_coefficient(measured):
    result, _ = measured
    resistor = result.resistor
    for corner in CORNERS:
        tc1, tc2 = resistor.tc1[corner], resistor.tc2[corner]
        sign = "flat" if abs(tc1) < 1e-9 else "negative" if tc1 < 0 else "positive"
        print(f"{result.kit_name} {corner}: tc1 {tc1:+.3e} 1/K ({sign}), tc2 {tc2:+.3e} 1/K2")
        for temp in TEMPERATURES:
            fitted = 1 + tc1 * (temp - 27) + tc2 * (temp - 27) ** 2
            assert resistor.sheet_ohm[(corner, temp)] / resistor.sheet_ohm[(corner, 27)] == pytest.approx(fitted, rel=0.01)


@pytest.mark.slow
def test_load_after_measure(measured):
    result, folder = measured
    assert passives.load(result.kit_name, folder) == result


# Body card

def test_body_card_read_from_the_kit():
    card = passives.body_card(kits.load("sky130"))
    print(f"sky130 body card: {card}")
    assert card.startswith("tc1={") and "tc2=" in card and "tnom=" in card


def test_body_card_missing(monkeypatch):
    kit = kits.load("sky130")
    data = dict(kit.data, passives=dict(kit["passives"], body="rnobody"))
    with pytest.raises(PassiveError, match="rnobody"):
        passives.body_card(kits.Kit(kit.name, data))
    data = dict(kit.data, devices=dict(kit["devices"], resistor={"model": "sky130_fd_pr__res_nothing"}))
    with pytest.raises(PassiveError, match="res_nothing"):
        passives.body_card(kits.Kit(kit.name, data))


@pytest.mark.slow
def test_body_card_by_hand(tmp_path):
    # res_high_po's body: tc1 = 0.514e-3, tc2 = 1.22e-6, tnom = 30, so R(85) / R(27) by hand
    kit = kits.load("sky130")
    ratios = passives.body_ratios(kit, "typ", tmp_path)
    tc1, tc2 = 0.514e-3, 1.22e-6
    expected = (1 + tc1 * 55 + tc2 * 55**2) / (1 - tc1 * 3 + tc2 * 3**2)
    print(f"body card at 85 C: {ratios[85]:.5f} against {expected:.5f} by hand")
    assert ratios[85] == pytest.approx(expected, rel=1e-4)


@pytest.mark.slow
def test_simulation_follows_the_card(measured):
    # ngspice applies res_high_po's body card, so the simulated coefficient is the card's
    result, _ = measured
    resistor = result.resistor
    if result.kit_name != "sky130":
        assert resistor.simulated_tc1 is None
        return
    print(f"sky130: tc1 {resistor.tc1['typ']:.3e} from the card, {resistor.simulated_tc1['typ']:.3e} as simulated")
    assert resistor.simulated_tc1["typ"] == pytest.approx(resistor.tc1["typ"], rel=0.05)
    assert resistor.tc1["typ"] > 0