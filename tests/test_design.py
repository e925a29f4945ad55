"""Hand sizing on stand-in tables and passives"""

import math
from types import SimpleNamespace

import numpy
import pytest

from tubcap.sizing import budgets, design, report
from tubcap.sizing.design import FEMTO, NAMED, TYPICAL, Condition, Front, Levers

UT27 = budgets.thermal_voltage(27)
FLICKER = 2e-25


class StandInTable:
    """An EKV device: ID/W = Is ln^2(1 + exp((VGS - VT) / (2 n UT))), with fixed gamma, Cgg, Early voltage and 1/f noise."""

    def __init__(self, process="tt", temp=27, slope=1.3):
        shift = {"tt": 0.0, "ss": 0.05, "ff": -0.05}[process]
        self.threshold = 0.45 + shift - 1e-3 * (temp - 27)
        self.slope = slope
        self.ut = budgets.thermal_voltage(temp)
        self.vgs = numpy.linspace(0.0, 1.8, 721)

    def _columns(self, length, vgs):
        x = (vgs - self.threshold) / (2 * self.slope * self.ut)
        soft = numpy.logaddexp(0, x)
        density = 2e-7 / length * soft ** 2
        gm_id = 1 / (1 + numpy.exp(-x)) / (self.slope * self.ut * soft)
        return {"l_um": length + 0 * vgs, "vgs_v": vgs, "id_w_a_um": density, "gm_id_per_v": gm_id,
                "gm_gds": gm_id * 5.0 * length, "ft_hz": gm_id * density / (2 * math.pi * 5e-15 * length),
                "cgg_w_f_um": 5e-15 * length + 0 * vgs, "gamma": 0.8 + 0 * vgs,
                "flicker_w_a2_hz_um": FLICKER / length + 0 * vgs, "flicker_slope": 1.0 + 0 * vgs}

    def at_vgs(self, length, vgs):
        return {name: float(value) for name, value in self._columns(length, numpy.array(vgs)).items()}

    def at_density(self, length, density):
        columns = self._columns(length, self.vgs)
        vgs = numpy.interp(math.log(density), numpy.log(columns["id_w_a_um"]), self.vgs)
        return self.at_vgs(length, vgs)

    def at_gm_id(self, length, gm_id):
        columns = self._columns(length, self.vgs)
        vgs = numpy.interp(-gm_id, -columns["gm_id_per_v"], self.vgs)
        return self.at_vgs(length, vgs)

    def slope_factor(self, length):
        return self.slope


def stand_in_passives(res_low=0.85, tc=-2.5e-3, mim_high=1.07):
    resistor = SimpleNamespace(
        model="resistor", tc1={"low": tc, "typ": tc, "high": tc}, simulated_tc1=None,
        sheet_ohm={(corner, temp): 2000 * factor * (1 + tc * (temp - 27))
                   for corner, factor in (("low", res_low), ("typ", 1.0), ("high", 2 - res_low)) for temp in (-40, 27, 85)},
        ratio=lambda corner, temp: {"low": res_low, "typ": 1.0, "high": 2 - res_low}[corner] * (1 + tc * (temp - 27)),
        simulated_ratio=lambda corner, temp: {"low": res_low, "typ": 1.0, "high": 2 - res_low}[corner])
    mim = SimpleNamespace(
        model="mim", unit_um=(11.0, 11.0), mismatch_pct=0.1,
        unit_ff={(corner, temp): 250 * factor for corner, factor in
                 (("low", 2 - mim_high), ("typ", 1.0), ("high", mim_high)) for temp in (-40, 27, 85)},
        ratio=lambda corner, temp=27: {"low": 2 - mim_high, "typ": 1.0, "high": mim_high}[corner])
    return SimpleNamespace(resistor=resistor, mim=mim)


def front(kit_name="sky130", **options):
    return Front(kit_name, tables=lambda kind, process, temp: StandInTable(process, temp),
                 passives=stand_in_passives(**options))


def test_conditions():
    every = design.conditions()
    print(f"{len(every)} conditions")
    assert len(every) == 3 ** 5 and len(set(every)) == len(every)
    assert set(NAMED.values()) <= set(every)


def test_limits_from_the_locked_file():
    limits = design.load_limits("sky130")
    assert limits["supply_current"] == pytest.approx(6e-6)
    assert limits["cap_noise"] == pytest.approx(1e-15)
    assert limits["settling"] == pytest.approx(5e-6)
    with pytest.raises(FileNotFoundError):
        design.load_limits("nokit")


def test_unknown_kit():
    with pytest.raises(design.SizingError):
        design.load_design("nokit")


def test_spread():
    chip = front()
    hot_low = Condition("ff", 85, "low", "low", "low")
    expected = 1 / (0.85 * (1 - 2.5e-3 * 58))
    print(f"bias referred to VREF at the fast, hot, resistors-low crossing: {chip.spread(hot_low, True):.3f}")
    assert chip.spread(hot_low, True) == pytest.approx(expected)
    assert chip.spread(hot_low, False) == pytest.approx(expected * budgets.kelvin(85) / budgets.kelvin(27))
    assert chip.spread(TYPICAL, True) == pytest.approx(1.0)


def test_tail_meets_the_settling_target():
    chip = front()
    sizing = chip.size(Levers(reference_bias=True))
    slowest = max(chip.evaluate(condition, sizing)["settle"] for condition in design.conditions())
    print(f"tail {sizing.tail * 1e6:.2f} uA, slowest settling {slowest * 1e9:.1f} ns")
    assert slowest == pytest.approx(0.9 * 5e-6, rel=2e-3)


def test_kick_branches_are_smaller():
    chip = front()
    half = chip.size(Levers(reference_bias=True))
    kick = chip.size(Levers(reference_bias=True, kick_branches=True))
    print(f"branch {half.branch * 1e6:.2f} uA at half the tail, {kick.branch * 1e6:.2f} uA from the kick")
    assert half.branch == pytest.approx(half.tail / 2)
    assert 0 < kick.branch < half.branch


def test_levers_lower_the_current():
    chip = front()
    worst_current = []
    for label, levers in design.STEPS[:5]:
        sizing = chip.size(levers)
        records = [chip.evaluate(condition, sizing) for condition in design.conditions()]
        worst_current.append(design.worst(records, lambda record: record["current"]["total"])["current"]["total"])
    print(", ".join(f"{value * 1e6:.2f} uA" for value in worst_current))
    assert all(later < earlier for earlier, later in zip(worst_current, worst_current[1:]))


def test_worst_in_both_orders():
    first, second = {"figure": 1.0}, {"figure": 2.0}
    assert design.worst([first, second], lambda r: r["figure"]) is second
    assert design.worst([second, first], lambda r: r["figure"]) is second
    assert design.worst([first, second], lambda r: r["figure"], largest=False) is first
    assert design.worst([second, first], lambda r: r["figure"], largest=False) is first
    with pytest.raises(design.SizingError):
        design.worst([first, {"figure": math.nan}], lambda r: r["figure"])
    with pytest.raises(design.SizingError):
        design.worst([], lambda r: r["figure"])


SETTERS = {
    "supply_current": lambda record, value: record["current"].__setitem__("total", value),
    "cap_noise": lambda record, value: record["noise"].__setitem__("total", value),
    "settling": lambda record, value: record.__setitem__("settle", value),
    "hold_edge_error": lambda record, value: record.__setitem__("hold_error", value),
    "psrr": lambda record, value: record["psrr"].__setitem__("reading_db", value),
    "sense_vdd": lambda record, value: record["psrr"].__setitem__("sense_max", value),
    "transfer_error": lambda record, value: [terms.__setitem__("total", value) for terms in record["error"].values()],
    "release": lambda record, value: record.__setitem__("release", value),
    "headroom": lambda record, value: record.__setitem__("headroom", {"input": value}),
    "residue_range": lambda record, value: record.__setitem__("residue_units", value),
    "kick": lambda record, value: (record.__setitem__("branch", value), record.__setitem__("steered", 1.0)),
    "slew": lambda record, value: (record.__setitem__("branch", value), record.__setitem__("slew_need", 1.0)),
    "loop_gain": lambda record, value: record.__setitem__("loop_gain", 10 ** (value / 20)),
    "ota_psrr": lambda record, value: record["psrr"].__setitem__("own_db", value),
}


@pytest.mark.parametrize("name", SETTERS)
def test_just_past_each_limit(name):
    chip = front()
    sizing = chip.size(Levers(reference_bias=True))
    record = chip.evaluate(TYPICAL, sizing)
    (row, sense, limit), = [entry for entry in report.rows(chip) if entry[0].name == name]
    for factor, met in ((0.999, sense == "max"), (1.001, sense == "min")):
        SETTERS[name](record, limit * factor)
        (verdict,) = [found for found in report.verdicts(chip, [record]) if found["row"].name == name]
        print(f"{name}: {verdict['value']:.6g} against {sense} {limit:.6g}: {'met' if verdict['met'] else 'unmet'}")
        assert verdict["met"] is met


def test_aimed_margin():
    chip = front()
    record = chip.evaluate(TYPICAL, chip.size(Levers(reference_bias=True)))
    for value, aimed in ((5.39e-6, True), (5.41e-6, False)):
        record["current"]["total"] = value
        (verdict,) = [found for found in report.verdicts(chip, [record]) if found["row"].name == "supply_current"]
        assert verdict["met"] and verdict["aimed"] is aimed


def test_noise_referred_through_the_divider():
    # A larger ADC load lowers g, so the clamp term must rise although the node's capacitance grows
    chip = front("sg13g2")
    sizing = chip.size(Levers(reference_bias=True))
    light = chip.evaluate(NAMED["hot_mim_high"], sizing)
    chip.front = dict(chip.front, cadc_pf=2.0)
    heavy = chip.evaluate(NAMED["hot_mim_high"], sizing)
    print(f"g {light['caps']['g']:.3f} to {heavy['caps']['g']:.3f}, clamp {light['noise']['clamp'] / FEMTO:.3f} fF "
          f"to {heavy['noise']['clamp'] / FEMTO:.3f} fF")
    assert heavy["caps"]["g"] < light["caps"]["g"]
    assert heavy["noise"]["clamp"] > light["noise"]["clamp"]


def test_table_failure_stops_the_sizing():
    def broken(kind, process, temp):
        raise design.table_data.TableError(f"{kind} {process} {temp}: garbled")
    chip = Front("sky130", tables=broken, passives=stand_in_passives())
    with pytest.raises(design.table_data.TableError):
        chip.size(Levers())


def test_tables_print():
    chip = front()
    steps = report.study(chip)
    chosen = steps[report.choose({"sky130": steps})]
    printed = [table.text() for table in report.tables(chip, steps, chosen)]
    print(printed[-1])
    assert len(steps) == len(design.STEPS)
    assert any("Supply current" in text for text in printed)
    assert all("nan" not in text for text in printed)


def test_noise_against_the_model():
    # The independent model on the same capacitances and gamma nf must give the same terms
    from tubcap import model
    chip = front("sg13g2")
    sizing = chip.size(Levers(reference_bias=True))
    record = chip.evaluate(NAMED["hot_mim_high"], sizing)
    caps = record["caps"]
    terms = model.noise(celsius=85, gamma_nf=record["gamma_nf"], cf=caps["cf"], ctot=caps["ctot"], cleff=caps["cleff"],
                        vexc=chip.vref, cc=caps["cc"], cadc=caps["cadc"], ch=caps["ch"], chys=caps["chys"],
                        cp_cds=caps["cp"])
    print(f"OTA {record['noise']['ota'] / FEMTO:.4f} / {terms.ota / FEMTO:.4f} fF, clamp "
          f"{record['noise']['clamp'] / FEMTO:.4f} / {terms.clamp / FEMTO:.4f} fF, ADC "
          f"{record['noise']['adc'] / FEMTO:.4f} / {terms.adc / FEMTO:.4f} fF (sizing / model)")
    assert record["noise"]["ota"] == pytest.approx(terms.ota, rel=1e-9)
    assert record["noise"]["clamp"] == pytest.approx(terms.clamp, rel=1e-9)
    assert record["noise"]["adc"] == pytest.approx(terms.adc, rel=1e-9)
    assert record["noise"]["thermal"] == pytest.approx(terms.front_end, rel=1e-9)

    # the 1/f term: every stand-in device has a slope of 1, so the input densities add
    density = sum(term for term, _ in chip.flicker_terms(sizing, record["point"], record["gm"]))
    flicker = model.ota_flicker_noise(density=density, slope=1.0, reference=1e4, cf=caps["cf"], ctot=caps["ctot"],
                                      cleff=caps["cleff"], gm=record["gm"]["pair"], vexc=chip.vref, spacing=5e-6)
    print(f"1/f {record['noise']['flicker'] / FEMTO:.4f} / {flicker / FEMTO:.4f} fF (sizing / model)")
    assert record["noise"]["flicker"] == pytest.approx(flicker, rel=2e-3)
    assert record["noise"]["total"] == pytest.approx(math.hypot(terms.front_end, flicker), rel=2e-3)


@pytest.mark.parametrize("cx_pf", [2.0, 12.0])
def test_common_mode_term_against_the_model(cx_pf):
    # The budget's shortfall (C+ - C-) / (C+ + C-) against the model's exact solution of both summing nodes at high
    # gain, whose reading comes out high by what the budget counts short
    from tubcap import model
    chip = front()
    sizing = chip.size(Levers(reference_bias=True))
    caps = chip.capacitors(TYPICAL, sizing, cx=cx_pf)
    unit = chip.unit(TYPICAL)
    cref = cx_pf * 1e-12 - unit
    bank = caps["bank"]
    solved = model.transfer(cx=cx_pf * 1e-12, cref=cref, cunselected=bank - cref, cp_sense=2e-12, cin=0.0,
                            cf_p=caps["cf"], cf_n=caps["cf"], cdummy=caps["minus"] - caps["cf"], vexc=chip.vref,
                            gain=1e9)
    budget = budgets.common_mode_error(residue=unit, plus=caps["plus"], minus=caps["minus"])
    print(f"Cx {cx_pf} pF: budget {budget / FEMTO:.3f} fF, model {solved.error / FEMTO:.3f} fF")
    assert solved.error == pytest.approx(-budget, rel=0.01)


def fake_steps(aimed_rows):
    """Steps whose verdicts are aimed as given: one set of row names a step."""
    names = ["supply_current", "cap_noise", "loop_gain"]
    return [{"label": f"step {index}", "verdicts": [{"row": SimpleNamespace(name=name), "aimed": name in aimed}
                                                    for name in names]}
            for index, aimed in enumerate(aimed_rows)]


def test_first_closing_leaves_out_rows_no_step_meets():
    steps = fake_steps([{"cap_noise"}, {"supply_current", "cap_noise"}, {"supply_current", "cap_noise"}])
    index, out_of_reach = report.first_closing(steps)
    assert index == 1 and out_of_reach == {"loop_gain"}


def test_choose_the_later_step_in_both_orders():
    early = fake_steps([{"supply_current", "cap_noise", "loop_gain"}] * 3)
    late = fake_steps([set(), set(), {"supply_current", "cap_noise", "loop_gain"}])
    assert report.choose({"sky130": early, "sg13g2": late}) == 2
    assert report.choose({"sg13g2": late, "sky130": early}) == 2


# The command and the page

EXCERPT = design.ROOT / "tests" / "cases" / "sizing"


def test_missing_table_fails(tmp_path):
    chip = Front("sky130", tables=tmp_path, passives=stand_in_passives())
    with pytest.raises(design.table_data.TableError, match="no table"):
        chip.size(Levers())


def test_garbled_table_fails_the_command(tmp_path, capsys):
    from tubcap.sizing import __main__ as command
    from tubcap.sizing import passives, tables
    folder = tmp_path / "tables"
    for kind in tables.DEVICES:
        for process in tables.PROCESSES:
            for temp in tables.TEMPERATURES:
                target = tables.path("sky130", kind, process, temp, folder)
                target.parent.mkdir(parents=True, exist_ok=True)
                target.write_text((EXCERPT / "sky130" / f"{kind}-tt-27.csv").read_text())
    garbled = tables.path("sky130", "pmos", "tt", 27, folder)
    garbled.write_text(garbled.read_text().replace(",0.", ",x.", 1))
    made = stand_in_passives()
    record = passives.Passives("sky130", passives.Resistor("r", made.resistor.sheet_ohm, made.resistor.sheet_ohm,
                                                           made.resistor.tc1, made.resistor.tc1, 1.41, "ll"),
                               passives.Mim("c", 2.0, 0.15, (11.03, 11.03), made.mim.unit_ff, 0.05,
                                            {"top": 0.0, "bottom": 0.0}))
    passives._write(record, tmp_path / "passives", {})
    status = command.main(["--kit", "sky130", "--tables", str(folder), "--passives", str(tmp_path / "passives")])
    printed = capsys.readouterr().err
    print(printed)
    assert status == 1 and "not a number" in printed


def test_unmet_rows_need_a_pending_row(capsys):
    from tubcap.sizing import __main__ as command
    chip = front("sg13g2")
    study = {"front": chip, "steps": report.study(chip)}
    index = len(study["steps"]) - 1
    unmet = [f"tubcap:sizing:sg13g2:{verdict['row'].name}" for verdict in study["steps"][index]["verdicts"]
             if not verdict["met"]]
    print(f"unmet on the stand-in: {unmet}")
    assert unmet
    assert command.show("sg13g2", study, index, set()) == unmet
    assert command.show("sg13g2", study, index, set(unmet)) == []


def test_pending_keys(tmp_path):
    from tubcap.sizing import __main__ as command
    path = tmp_path / "pending"
    path.write_text("# a comment\n\ntubcap:sizing:sky130:loop_gain   a reason of words\ncap_afe_sky130:spec:psrr*  why\n")
    assert command.pending_keys(path) == {"tubcap:sizing:sky130:loop_gain", "cap_afe_sky130:spec:psrr*"}
    with pytest.raises(FileNotFoundError):
        command.pending_keys(tmp_path / "none")


def test_page(tmp_path):
    from tubcap.sizing import doc
    chip = front()
    steps = report.study(chip)
    study = {"front": chip, "steps": steps, "chosen": steps[-1], "swept_s": 12.0}
    text = doc.page({"sky130": study}, "2026-12-20", 2)
    first = text.splitlines()[0]
    print(first)
    assert first.startswith(".. Generated by python3 -m tubcap.sizing")
    assert "2026-12-20" in text and "swept in 12 s" in text
    assert ".. list-table::" in text and "sizing_sky130.png" in text
    plot = doc.plot(chip, steps[-1]["sizing"], EXCERPT, tmp_path / "plot.png")
    assert plot.stat().st_size > 10000


def test_headroom_and_gain_by_hand():
    # Recompute two stacks and the folded cascode's gain from the record's own table points
    chip = front()
    sizing = chip.size(Levers(reference_bias=True))
    condition = NAMED["slow_cold_res_high"]
    record = chip.evaluate(condition, sizing)
    point, gm = record["point"], record["gm"]
    vdd = 1.62
    saturation = {role: max(2 / values["gm_id_per_v"], 4 * budgets.thermal_voltage(-40)) for role, values in point.items()}
    swing = record["swing"] + record["offset_swing"]
    inputs = vdd - chip.vcmi - point["pair"]["vgs_v"] - saturation["tail"]
    output_low = vdd / 2 - swing - saturation["sink"] - saturation["ncascode"]
    print(f"input stack {inputs * 1e3:.1f} mV, output low {output_low * 1e3:.1f} mV by hand")
    assert record["headroom"]["input"] == pytest.approx(inputs)
    assert record["headroom"]["output_low"] == pytest.approx(output_low)

    # gain: gm1 times the cascoded resistances up and down in parallel
    gds = {role: gm[role] / point[role]["gm_gds"] for role in gm}
    down = gm["ncascode"] / gds["ncascode"] / (gds["sink"] + gds["pair"])
    up = gm["pcascode"] / gds["pcascode"] / gds["top"]
    gain = gm["pair"] / (1 / down + 1 / up)
    print(f"OTA gain {20 * math.log10(gain):.2f} dB by hand, {20 * math.log10(record['gain']):.2f} dB in the record")
    assert record["gain"] == pytest.approx(gain)


def test_mismatch_term_by_hand():
    # three sigma of 48 units of 250 fF at 0.1 % each: 3 x 0.001 x sqrt(48) x 0.25 pF over 10 pF
    chip = front()
    sizing = chip.size(Levers(reference_bias=True))
    record = chip.evaluate(TYPICAL, sizing)
    expected = 3 * 0.001 * math.sqrt(48) * 0.25e-12 / 10e-12 * 100
    print(f"bank mismatch at 12 pF {record['error'][12.0]['mismatch']:.4f} % against {expected:.4f} % by hand")
    assert record["error"][12.0]["mismatch"] == pytest.approx(expected)


# Second pass: drawn units, the OTA's offset, the common-mode route of the ripple, the resistor as simulated

@pytest.mark.parametrize("ratio, even, up, units", [
    (2.4, False, False, 2), (2.6, False, False, 3), (0.3, False, False, 1), (2.4, False, True, 3),
    (2.4, True, False, 2), (3.1, True, False, 4), (2.1, True, True, 4), (0.3, True, True, 2),
])
def test_draw_in_units(ratio, even, up, units):
    width = ratio * design.table_data.WIDTH_UM
    device = design.Device("pair", "pmos", 1.0, 18.0, 1e-6 / width, 1e-6)
    drawn = Front.draw(device, even=even, up=up)
    print(f"{width:.1f} um drawn as {drawn.units} x {drawn.unit_width:g} um, {drawn.density:.4g} A/um")
    assert (drawn.units, drawn.unit_width) == (units, design.table_data.WIDTH_UM)
    assert drawn.width == pytest.approx(units * design.table_data.WIDTH_UM)
    assert drawn.density == pytest.approx(1e-6 / drawn.width)


def test_offset_by_hand():
    # the pair's, the sinks' and the top sources' threshold mismatch, referred to the input through their gm
    from tubcap import sizing as mismatch
    chip = front()
    sizing = chip.size(Levers(reference_bias=True))
    record = chip.evaluate(TYPICAL, sizing)
    gm = record["gm"]
    total = 0.0
    for role in ("pair", "sink", "top"):
        device = sizing.devices[role]
        sigma = mismatch.pair_offset_mv("sky130", design.table_data.WIDTH_UM, device.length, device.units, device.kind)
        total += (gm[role] / gm["pair"] * sigma * 1e-3) ** 2
    offset = math.sqrt(total)
    swing = 3 * offset / (2 * record["caps"]["beta"])
    print(f"offset sigma {offset * 1e3:.3f} mV by hand, {record['offset'] * 1e3:.3f} mV in the record; "
          f"{swing * 1e3:.1f} mV a side at three sigma")
    assert record["offset"] == pytest.approx(offset)
    assert record["offset_swing"] == pytest.approx(swing)


def test_common_mode_ripple_by_hand():
    # the top sources' and tail's ripple currents on their gate lines' share, the CMFB on the sinks, the return
    # through Cf to unequal summing nodes, and three sigma of the top sources' mismatch, at Cx = 12 pF
    from tubcap import sizing as mismatch
    chip = front("sg13g2")
    sizing = chip.size(Levers(reference_bias=True))
    record = chip.evaluate(TYPICAL, sizing)
    gm, point = record["gm"], record["point"]
    caps = chip.capacitors(TYPICAL, sizing, cx=12.0, c_in=point["pair"]["cgg_w_f_um"] * sizing.devices["pair"].width)
    share = 30e-15 / (30e-15 + 6e-12)
    current = share * 0.02 * (gm["top"] + gm["tail"] / 2)
    unity = 0.5 * gm["sink"] / (2 * math.pi * caps["cleff"])
    common = current / (2 * math.pi * caps["cleff"] * abs(1j * 1e6 + unity))
    tau = caps["cleff"] / (caps["beta"] * gm["pair"])
    conversion = caps["cf"] * abs(1 / caps["plus"] - 1 / caps["minus"]) / caps["beta"] / abs(1 + 2j * math.pi * 1e6 * tau)
    top = sizing.devices["top"]
    delta = 3 * mismatch.pair_offset_mv("sg13g2", design.table_data.WIDTH_UM, top.length, top.units, "pmos") * 1e-3 * \
        point["top"]["gm_id_per_v"]
    mismatched = delta * gm["top"] * share * 0.02 / abs(caps["beta"] * gm["pair"] + 2j * math.pi * 1e6 * caps["cleff"])
    own = 20 * math.log10(0.02 / (conversion * common + mismatched))
    end = record["psrr"]["ends"][12.0]
    print(f"common mode {common * 1e6:.1f} uV, from it {conversion * common * 1e6:.2f} uV, mismatch "
          f"{mismatched * 1e6:.2f} uV: {own:.2f} dB by hand, {end['own_db']:.2f} dB in the record")
    assert end["common"] == pytest.approx(common)
    assert end["own_db"] == pytest.approx(own)
    assert end["common_allowed"] == pytest.approx((0.02 / 10 ** (55 / 20) - mismatched) / conversion)


def test_simulated_resistor_current_by_hand():
    # the stand-in's card falls by 2.5e-3/K while ngspice sees it flat, so at 85 C with resistors low the
    # bias-derived parts read 0.85 (1 - 0.145) / 0.85 of the card's figure
    chip = front()
    sizing = chip.size(Levers(reference_bias=True))
    hot_low = Condition("ff", 85, "high", "low", "low")
    record = chip.evaluate(hot_low, sizing)
    card, simulated = record["current"], record["current_simulated"]
    fixed = card["excitation"] + card["logic"]
    assert simulated["excitation"] + simulated["logic"] == pytest.approx(fixed)
    ratio = (simulated["total"] - fixed) / (card["total"] - fixed)
    print(f"card {card['total'] * 1e6:.3f} uA, as simulated {simulated['total'] * 1e6:.3f} uA, bias parts at "
          f"{ratio:.4f} of the card's")
    assert ratio == pytest.approx(1 - 2.5e-3 * 58)
    assert record["settle_simulated"] > record["settle"]


@pytest.mark.parametrize("order", [[2.0, 12.0], [12.0, 2.0]])
def test_rejection_ends_in_both_orders(order):
    # the OTA's own rejection is the lower of the two ends and the common mode the larger, whichever comes first
    chip = front("sg13g2")
    chip.front = dict(chip.front, cx_pf=order)
    sizing = chip.size(Levers(reference_bias=True))
    terms = chip.evaluate(TYPICAL, sizing)["psrr"]
    ends = terms["ends"]
    print(", ".join(f"{cx:g} pF: {end['own_db']:.3f} dB, {end['common'] * 1e6:.2f} uV" for cx, end in ends.items()))
    assert list(ends) == order
    assert ends[2.0]["own_db"] != ends[12.0]["own_db"]
    assert terms["own_db"] == min(end["own_db"] for end in ends.values())
    assert terms["common"] == max(end["common"] for end in ends.values())
    assert terms["common_allowed"] == min(end["common_allowed"] for end in ends.values())


def test_missing_flicker_stops_the_sizing():
    class Silent(StandInTable):
        def _columns(self, length, vgs):
            columns = super()._columns(length, vgs)
            columns["flicker_w_a2_hz_um"] = columns["flicker_w_a2_hz_um"] * math.nan
            return columns

    chip = Front("sky130", tables=lambda kind, process, temp: Silent(process, temp), passives=stand_in_passives())
    with pytest.raises(design.SizingError, match="no 1/f noise"):
        chip.evaluate(TYPICAL, chip.size(Levers(reference_bias=True)))


@pytest.mark.parametrize("verdicts, held", [(["pass", "pass"], True), (["pass", "miss"], False),
                                            (["miss", "pass"], False), (["pass", "error"], False)])
def test_sizing_fails_on_a_device_miss(monkeypatch, verdicts, held):
    # the command's direct check holds only when every device passes, wherever the miss stands
    from tubcap.sizing import __main__ as command
    from tubcap.sizing import direct
    chip = front()
    steps = report.study(chip)
    study = {"front": chip, "steps": steps, "chosen": steps[-1]}

    def fake_run(devices, jobs=None):
        work = [(kit, role, device) for kit, roles in devices.items() for role, device in roles.items()][:len(verdicts)]
        return [{"kit": kit, "role": role, "device": device, "direct": {"vgs": device["vgs"], "gm_id": device["gm_id"]},
                 "error": "no run" if verdict == "error" else None, "misses": ["off"] if verdict == "miss" else []}
                for (kit, role, device), verdict in zip(work, verdicts)]

    monkeypatch.setattr(direct, "run", fake_run)
    results, found = command.check_devices({"sky130": study})
    print(f"verdicts {verdicts}: held {found}")
    assert found is held and len(results) == len(verdicts)
