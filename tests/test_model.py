"""Model of kT/C noise, CDS and charge transfer, by hand and against ngspice"""

import math
import time

import numpy as np
import pytest

from tubcap import bench, kits, model, netlist
from tubcap.sizing import design

PICO = 1e-12
FEMTO = 1e-15
UNIT = 0.25 * PICO
BANK = 63

# the front end's excitation and input common mode per kit, as the sizing chose them
DRIVE = {name: {"vexc": design.load_design(name)[name]["vref"], "vcmi": design.load_design(name)[name]["vcmi"]}
         for name in kits.names()}

# the transfer at the range ends, one unit of residue each
ENDS = [(2 * PICO, 7), (12 * PICO, 47)]

# kT/C band, far below and far above the switch's pole
BAND = (10.0, 10e9)


def front_end(cx, selected, vexc=1.2, gain=1e6, **changes):
    """The plan's front end at mid range: dummy of bank, 7 pF and pad, Cf = 2 pF each side, no OTA input."""
    values = dict(cx=cx, cref=selected * UNIT, cunselected=(BANK - selected) * UNIT, cp_sense=2 * PICO, cin=0.0,
                  cf_p=2 * PICO, cf_n=2 * PICO, cdummy=BANK * UNIT + 9 * PICO, vexc=vexc, gain=gain)
    values.update(changes)
    return values


def cds_load(g, cc=PICO, chys=0.1 * PICO):
    """CDS capacitances with cc = ch = cadc and the parasitic chosen to give the divider g."""
    return {"cc": cc, "cadc": PICO, "ch": PICO, "chys": chys, "cp_cds": cc / g - cc - 2 * PICO - chys}


def deck(folder, kit, template, **context):
    """The bench rendered for the kit, with the kit's typical models after its title line."""
    title, _, body = netlist.environment(kit).get_template(f"model/{template}.sp.j2").render(**context).partition("\n")
    return netlist.write("\n".join([title, *bench.models(kit, "tt"), body]), folder / f"{template}-{kit.name}.sp")


# Charge transfer

def test_common_mode_term_by_hand():
    values = front_end(2 * PICO, 7)
    result = model.transfer(**values)
    hand = 0.25 * PICO * 5 * PICO / (48.5 * PICO)
    print("assumed: " + ", ".join(f"{name} {value / PICO:.3f} pF" for name, value in values.items()
                                  if name not in ("vexc", "gain")) + f", gain {values['gain']:.0e}")
    print(f"C+ {result.c_plus / PICO:.2f} pF, C- {result.c_minus / PICO:.2f} pF, "
          f"error {result.error / FEMTO:.2f} fF against the plan's 26 fF (hand {hand / FEMTO:.2f} fF)")
    assert result.c_plus + result.c_minus == pytest.approx(48.5 * PICO)
    assert result.error == pytest.approx(26 * FEMTO, rel=0.03)
    assert result.error == pytest.approx(hand, rel=0.005)


@pytest.mark.parametrize("cx, selected", ENDS, ids=["short_side_plus", "short_side_minus"])
def test_shortfall_both_orders(cx, selected):
    values = front_end(cx, selected, gain=1e9)
    result = model.transfer(**values)
    ideal = values["vexc"] * (cx - values["cref"]) / values["cf_p"]
    print(f"Cx {cx / PICO:g} pF: shortfall {result.shortfall:+.4f}, Vout {result.vout:.5f} V against {ideal:.5f} V ideal")
    assert result.vout == pytest.approx(ideal * (1 - result.shortfall), rel=1e-6)
    assert (result.error < 0) == (result.c_plus > result.c_minus)


def test_infinite_gain_with_equal_sides():
    values = front_end(7 * PICO, 27, gain=1e12)
    result = model.transfer(**values)
    assert result.c_plus == pytest.approx(result.c_minus)
    assert result.vout == pytest.approx(1.2 * (7 * PICO - 27 * UNIT) / (2 * PICO), rel=1e-9)
    assert result.reading == pytest.approx(7 * PICO, rel=1e-9)


def test_finite_gain_by_hand():
    values = front_end(7 * PICO, 27, gain=1000)
    result = model.transfer(**values)
    beta = 2 * PICO / result.c_plus
    hand = 1.2 * (7 * PICO - 27 * UNIT) / (2 * PICO) / (1 + 1 / (1000 * beta))
    print(f"gain 1000, beta {beta:.4f}: Vout {result.vout:.6f} V against {hand:.6f} V by hand")
    assert result.vout == pytest.approx(hand, rel=1e-9)


def test_common_mode_move_by_hand():
    values = front_end(2 * PICO, 7, gain=1e12)
    result = model.transfer(**values)
    hand = 1.2 * 0.25 * PICO / (result.c_plus + result.c_minus)
    print(f"input common mode moves {result.common_mode * 1000:.3f} mV against {hand * 1000:.3f} mV by hand")
    assert result.common_mode == pytest.approx(hand, rel=1e-6)


def test_realised_feedback_in_reading():
    values = front_end(7 * PICO, 27, gain=1e12, cf_p=2.1 * PICO, cf_n=2.1 * PICO)
    assert model.transfer(**values).reading == pytest.approx(7 * PICO, rel=1e-9)


# CDS

def test_divider_and_step():
    load = cds_load(0.31)
    g = model.divider(**load)
    print(f"divider {g:.4f} with Chys {load['chys'] / PICO:.3f} pF and Cp_cds {load['cp_cds'] / PICO:.4f} pF")
    assert g == pytest.approx(0.31)
    assert model.cds_step(step=-0.15, **load) == pytest.approx(-0.15 * 0.31)


def test_reading_from_cds_nodes():
    values = front_end(2 * PICO, 7, gain=1000)
    result = model.transfer(**values)
    load = cds_load(0.6, cc=3.3 * PICO)
    g = model.divider(**load)
    move = model.cds_step(step=result.vout / 2, **load)
    reading = model.cds_reading(outp=move, outn=-move, g=g, cref=values["cref"], cf=2 * PICO, vexc=1.2)
    assert reading == pytest.approx(result.reading, rel=1e-12)


@pytest.mark.parametrize("spacing, expected", [(5.0e-6, 0.0), (5.5e-6, 2.0), (5.25e-6, math.sqrt(2))])
def test_ripple_through_cds(spacing, expected):
    factor = model.ripple_factor(frequency=1e6, spacing=spacing)
    print(f"1 MHz ripple, samples {spacing * 1e6:g} us apart: {factor:.6f}")
    assert factor == pytest.approx(expected, abs=1e-9)


# Noise

def test_ktc_by_hand():
    variance = model.ktc_variance(celsius=27, capacitance=PICO)
    print(f"kT/C of 1 pF at 27 C: {math.sqrt(variance) * 1e6:.2f} uV rms")
    assert variance == pytest.approx(1.380649e-23 * 300.15 / PICO)


def test_ota_closed_form_against_integral():
    settings = {"celsius": 85, "gamma_nf": 1.75, "cf": 2.14 * PICO, "ctot": 33 * PICO}
    density = model.ota_density(gm=108e-6, **settings)
    pole = model.loop_pole(gm=108e-6, cf=settings["cf"], ctot=settings["ctot"], cleff=3.6 * PICO)
    frequency = np.logspace(math.log10(pole) - 8, math.log10(pole) + 8, 400001)
    integral = np.trapezoid(density / (1 + (frequency / pole) ** 2), frequency)
    closed = model.ota_noise(cleff=3.6 * PICO, vexc=1.0, **settings)
    numeric = math.sqrt(2 * integral) * settings["cf"] / 1.0
    kelvin = 85 + 273.15
    hand = math.sqrt(2 * 2 * 1.380649e-23 * kelvin * 1.75 * settings["cf"] * settings["ctot"] / (3.6 * PICO)) / 1.0
    print(f"pole {pole / 1e3:.1f} kHz; OTA {closed / FEMTO:.4f} fF closed, {numeric / FEMTO:.4f} fF integrated, "
          f"{hand / FEMTO:.4f} fF by hand")
    assert closed == pytest.approx(numeric, rel=1e-4)
    assert closed == pytest.approx(hand, rel=1e-12)


def test_plan_noise_figures():
    cf = 2 * PICO * 1.07
    ota = {"celsius": 85, "gamma_nf": 1.75, "cf": cf, "ctot": 33 * PICO, "cleff": 3.6 * PICO}
    figures = [
        ("OTA, SKY130 at 1.2 V", model.ota_noise(vexc=1.2, **ota), 0.70),
        ("OTA, SG13G2 at 1.0 V", model.ota_noise(vexc=1.0, **ota), 0.83),
        ("clamp at g 0.31", model.clamp_noise(celsius=85, cf=cf, vexc=1.0, **cds_load(0.31)), 0.38),
        ("ADC at g 0.6", model.adc_noise(celsius=85, cf=cf, vexc=1.0, **cds_load(0.6, cc=3.3 * PICO)), 0.34),
    ]
    for name, ours, plan in figures:
        print(f"{name}: {ours / FEMTO:.3f} fF, plan {plan:.2f} fF ({ours / FEMTO / plan - 1:+.1%})")
    for name, ours, plan in figures:
        assert ours / FEMTO == pytest.approx(plan, rel=0.05), name


@pytest.mark.parametrize("first, second", [(0.31, 0.22), (0.22, 0.31)])
def test_clamp_referred_through_divider(first, second):
    terms = {g: model.clamp_noise(celsius=85, cf=2.14 * PICO, vexc=1.0, **cds_load(g)) for g in (first, second)}
    print(", ".join(f"g {g}: clamp {term / FEMTO:.3f} fF" for g, term in terms.items()))
    assert terms[0.22] > terms[0.31]

    # the same term without 1/g reads lower by the factor g
    for g, term in terms.items():
        total = sum(cds_load(g).values())
        bare = math.sqrt(2 * 1.380649e-23 * (85 + 273.15) / total) * 2.14 * PICO / 1.0
        print(f"g {g}: {bare / FEMTO:.3f} fF without 1/g")
        assert term == pytest.approx(bare / g, rel=1e-12)
    assert terms[0.31] / FEMTO == pytest.approx(0.38, rel=0.05)


def test_noise_totals():
    result = model.noise(celsius=85, gamma_nf=1.75, cf=2.14 * PICO, ctot=33 * PICO, cleff=3.6 * PICO, vexc=1.0,
                         **cds_load(0.31))
    print(f"OTA {result.ota / FEMTO:.3f} fF, clamp {result.clamp / FEMTO:.3f} fF, ADC {result.adc / FEMTO:.3f} fF; "
          f"front end {result.front_end / FEMTO:.3f} fF, with the ADC {result.with_adc / FEMTO:.3f} fF")
    assert result.front_end == pytest.approx(math.sqrt(result.ota**2 + result.clamp**2))
    assert result.with_adc == pytest.approx(math.sqrt(result.ota**2 + result.clamp**2 + result.adc**2))
    assert result.clamp < result.front_end < result.with_adc


# Inputs

LOAD = cds_load(0.31)
NOISE = {"celsius": 85, "gamma_nf": 1.75, "cf": 2 * PICO, "ctot": 33 * PICO, "cleff": 3.6 * PICO, "vexc": 1.0}
GARBLED = [
    (model.kelvin, {"celsius": -274.0}),
    (model.ktc_variance, {"celsius": 27, "capacitance": 0.0}),
    (model.transfer, front_end(2 * PICO, 7, gain=-1000)),
    (model.transfer, front_end(2 * PICO, 7, cf_p=math.nan)),
    (model.transfer, front_end(2 * PICO, 7, cunselected=-UNIT)),
    (model.divider, {**LOAD, "cc": 0.0}),
    (model.cds_step, {**LOAD, "step": math.inf}),
    (model.cds_reading, {"outp": 0.05, "outn": -0.05, "g": 1.5, "cref": PICO, "cf": 2 * PICO, "vexc": 1.0}),
    (model.ripple_factor, {"frequency": math.inf, "spacing": 5e-6}),
    (model.ota_density, {"celsius": 85, "gamma_nf": 1.75, "gm": 0.0, "cf": 2 * PICO, "ctot": 33 * PICO}),
    (model.loop_pole, {"gm": 1e-4, "cf": 2 * PICO, "ctot": 33 * PICO, "cleff": -3.6 * PICO}),
    (model.single_pole_variance, {"density": 1e-12, "pole": math.nan}),
    (model.ota_noise, {**NOISE, "celsius": -300.0}),
    (model.ota_noise, {**NOISE, "samples": 0}),
    (model.clamp_noise, {"celsius": 85, "cf": 2 * PICO, "vexc": 1.0, **LOAD, "cadc": "1p"}),
    (model.adc_noise, {"celsius": 85, "cf": 2 * PICO, "vexc": 0.0, **LOAD}),
    (model.noise, {**NOISE, "ctot": math.nan, **LOAD}),
]


@pytest.mark.parametrize("function, values", GARBLED,
                         ids=[f"{function.__name__}-{index}" for index, (function, _) in enumerate(GARBLED)])
def test_garbled_input(function, values):
    with pytest.raises(ValueError):
        function(**values)


def test_missing_or_positional_input():
    values = front_end(2 * PICO, 7)
    del values["gain"]
    with pytest.raises(TypeError):
        model.transfer(**values)
    with pytest.raises(TypeError):
        model.divider(PICO, PICO, PICO, 0.0, 0.0)


# Benches

@pytest.mark.parametrize("kit_name", kits.names())
@pytest.mark.parametrize("template, context", [
    ("ktc_noise", {"celsius": 27, "band": BAND}),
    ("charge_transfer", {"cx": 2 * PICO, "selected": 7, "vexc": 1.0, "vcmi": 0.3}),
])
def test_deck_rules(kit_name, template, context):
    kit = kits.load(kit_name)
    text = netlist.environment(kit).get_template(f"model/{template}.sp.j2").render(**context)
    title, *lines = text.splitlines()
    cards = [line.split()[0].lower() for line in lines if line.strip() and not line.startswith("*")]
    assert title.startswith("* ") and kit_name in title
    assert not {".lib", ".include", ".inc"} & set(cards)
    assert kit.device("mim")["model"] in text and kit.device("nmos")["model"] in text


def test_unknown_kit():
    with pytest.raises(kits.UnknownKit):
        kits.load("nokit")


@pytest.mark.slow
@pytest.mark.parametrize("kit_name", kits.names())
def test_ktc_against_ngspice(tmp_path, kit_name):
    kit = kits.load(kit_name)
    start = time.monotonic()
    log = bench.run_deck(deck(tmp_path, kit, "ktc_noise", celsius=27, band=BAND), kit, 5, f"kT/C on {kit_name}")
    figures = bench.figures(log)
    simulated = figures["noise_variance"]
    expected = model.ktc_variance(celsius=27, capacitance=figures["capacitance"])
    ratio = simulated / expected
    print(f"{kit_name} kT/C: C {figures['capacitance'] / PICO:.4f} pF, switch {figures['resistance'] / 1e3:.2f} kohm, "
          f"pole {figures['pole'] / 1e6:.2f} MHz; ngspice {math.sqrt(simulated) * 1e6:.2f} uV rms, "
          f"model {math.sqrt(expected) * 1e6:.2f} uV rms, variance ratio {ratio:.4f}; {time.monotonic() - start:.1f} s")
    assert BAND[0] < figures["pole"] / 1e5 and figures["pole"] * 500 < BAND[1]
    assert figures["capacitance"] == pytest.approx(PICO, rel=0.05)
    assert abs(ratio - 1) <= 0.2


@pytest.mark.slow
@pytest.mark.parametrize("kit_name", kits.names())
@pytest.mark.parametrize("cx, selected", ENDS, ids=["2pF", "12pF"])
def test_transfer_against_ngspice(tmp_path, kit_name, cx, selected):
    kit = kits.load(kit_name)
    drive = DRIVE[kit_name]
    start = time.monotonic()
    path = deck(tmp_path, kit, "charge_transfer", cx=cx, selected=selected, **drive)
    figures = bench.figures(bench.run_deck(path, kit, 10, f"charge transfer on {kit_name}"))
    elapsed = time.monotonic() - start

    # the model on the capacitances measured in the same run
    unit, feedback = figures["c_unit"], figures["c_feedback"]
    result = model.transfer(cx=cx, cref=selected * unit, cunselected=(BANK - selected) * unit, cp_sense=2 * PICO,
                            cin=figures["c_switch"], cf_p=feedback, cf_n=feedback, cdummy=figures["c_dummy"],
                            vexc=drive["vexc"], gain=1000)
    vout = figures["vout"]
    error = selected * unit + vout * feedback / drive["vexc"] - cx
    print(f"{kit_name} Cx {cx / PICO:g} pF, {selected} units: unit {unit / FEMTO:.2f} fF, Cf {feedback / PICO:.4f} pF, "
          f"dummy {figures['c_dummy'] / PICO:.3f} pF, switch {figures['c_switch'] / FEMTO:.3f} fF; {elapsed:.1f} s")
    print(f"  Vout ngspice {vout * 1000:.3f} mV, model {result.vout * 1000:.3f} mV ({vout / result.vout - 1:+.3%}); "
          f"error ngspice {error / FEMTO:.2f} fF, model {result.error / FEMTO:.2f} fF ({error / result.error - 1:+.2%}); "
          f"common mode ngspice {figures['common_mode'] * 1000:.3f} mV, model {result.common_mode * 1000:.3f} mV")
    assert unit == pytest.approx(UNIT, rel=0.02)
    assert feedback == pytest.approx(8 * UNIT, rel=0.02)
    assert abs(vout / result.vout - 1) <= 0.2
    assert abs(error / result.error - 1) <= 0.2
