"""Model of kT/C noise, CDS and charge transfer, by hand and against ngspice"""

import math
import time

import numpy as np
import pytest

from tubcap import bench, kits, model, netlist
from tubcap.sizing import design, tables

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

# clamp to hold
SPACING = design.load_design("sg13g2")["timing"]["clamp_to_hold_us"] * 1e-6
EULER = 0.5772156649015329

# drain noise benches: the device, one unit and how many in parallel, the total drain current
FLICKER_BENCH = {
    "sg13g2": {"device": "pmos", "size": {"w": 5.0, "l": 0.5, "m": 6}, "current": 6.94e-6},
    "sky130": {"device": "nmos", "size": {"w": 5.0, "l": 4.0, "m": 4}, "current": 28e-6},
}
LOAD_RESISTANCE = 1e6
BENCH_POLE = 330e3
NOISE_BAND = (1.0, 1e9)


def front_end(cx, selected, vexc=1.2, gain=1e6, **changes):
    """The plan's front end at mid range: dummy of bank, 7 pF and pad, Cf = 2 pF each side, no OTA input."""
    values = dict(cx=cx, cref=selected * UNIT, cunselected=(BANK - selected) * UNIT, cp_sense=2 * PICO, cin=0.0,
                  cf_p=2 * PICO, cf_n=2 * PICO, cdummy=BANK * UNIT + 9 * PICO, vexc=vexc, gain=gain)
    values.update(changes)
    return values


def cds_load(g, cc=PICO, chys=0.1 * PICO):
    """CDS capacitances with cc = ch = cadc and the parasitic chosen to give the divider g."""
    return {"cc": cc, "cadc": PICO, "ch": PICO, "chys": chys, "cp_cds": cc / g - cc - 2 * PICO - chys}


def exponential_integrals(z):
    """E1(z) and Ei(z) for z > 0, from their power series."""
    terms = [z**k / (k * math.factorial(k)) for k in range(1, 100)]
    alternating = sum(term * (-1) ** k for k, term in enumerate(terms, 1))
    return -EULER - math.log(z) - alternating, EULER + math.log(z) + sum(terms)


def flicker_by_hand(*, flicker, reference, pole, spacing):
    """The CDS variance of a slope-1 density flicker reference / f through a single pole, in closed form.

    The integral of (1 - cos(2 pi f T)) / f / (1 + (f / fp)^2) is ln z + Euler + (e^z E1(z) - e^-z Ei(z)) / 2
    with z = 2 pi fp T, from the sine transform of the Lorentzian integrated over T.
    """
    z = 2 * math.pi * pole * spacing
    e1, ei = exponential_integrals(z)
    return 2 * flicker * reference * (math.log(z) + EULER + (math.exp(z) * e1 - math.exp(-z) * ei) / 2)


def flicker_by_sum(*, slope, product, steps_per_period=500, periods=2000):
    """The model's flicker integral over x = f T as a midpoint sum on a linear grid, with a series for the tail.

    Past the last period sin^2 is taken at its mean, and 1 / (1 + (x / p)^2) is expanded in (p / x)^2.
    """
    step = 1 / steps_per_period
    x = (np.arange(periods * steps_per_period) + 0.5) * step
    total = float(np.sum(x**-slope * 4 * np.sin(np.pi * x) ** 2 / (1 + (x / product) ** 2))) * step
    tail = sum((-1) ** k * product ** (2 * k + 2) * periods ** (-slope - 2 * k - 1) / (slope + 2 * k + 1)
               for k in range(30))
    return total + 2 * tail


def spectrum_through_cds(frequency, density, spacing):
    """The CDS variance in V^2 of a printed density in V^2/Hz, interpolated in log-log.

    A midpoint sum on a linear grid 1 / (500 spacing) apart runs up to 1000 / spacing, and the rest of the
    printed band follows by trapezoids with the CDS filter at its mean of 2.
    """
    step = 1 / (500 * spacing)
    split = 1000 / spacing
    grid = (np.arange(round(split / step)) + 0.5) * step
    interpolated = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    low = float(np.sum(interpolated * model.cds_filter(frequency=grid, spacing=spacing))) * step
    above = frequency >= split
    edges = np.concatenate([[split], frequency[above]])
    values = np.exp(np.interp(np.log(edges), np.log(frequency), np.log(density)))
    return low + 2 * float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(edges)))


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


def test_cds_filter_by_hand():
    frequencies = np.array([0.0, 1 / (2 * SPACING), 1 / SPACING, 1 / (6 * SPACING)])
    gains = model.cds_filter(frequency=frequencies, spacing=SPACING)
    print(f"CDS filter at {SPACING * 1e6:g} us: "
          + ", ".join(f"{f / 1e3:.1f} kHz {g:.6f}" for f, g in zip(frequencies, gains)))
    assert gains == pytest.approx([0.0, 4.0, 0.0, 1.0], abs=1e-12)
    assert model.cds_filter(frequency=137e3, spacing=SPACING) == pytest.approx(
        model.ripple_factor(frequency=137e3, spacing=SPACING) ** 2, rel=1e-12)


# Noise

def test_white_through_cds_by_hand():
    density, pole = 2e-12, 330e3
    variance = model.cds_variance(white=density, flicker=0.0, slope=1.0, reference=1e4, pole=pole, spacing=SPACING)
    hand = density * math.pi * pole * (1 - math.exp(-2 * math.pi * pole * SPACING))
    print(f"white {density:g} V^2/Hz, pole {pole / 1e3:g} kHz, {SPACING * 1e6:g} us: "
          f"{math.sqrt(variance) * 1e6:.4f} uV rms, {math.sqrt(hand) * 1e6:.4f} uV rms by hand")
    assert variance == pytest.approx(hand, rel=1e-12)

    # check two uncorrelated samples once the pole is far above 1 / spacing
    fast = model.cds_variance(white=density, flicker=0.0, slope=1.0, reference=1e4, pole=100 * pole, spacing=SPACING)
    assert fast == pytest.approx(2 * model.single_pole_variance(density=density, pole=100 * pole), rel=1e-12)


FLICKER_CASE = {"white": 0.0, "flicker": 3e-13, "slope": 1.0, "reference": 1e4, "pole": 330e3, "spacing": SPACING}
HAND_TOLERANCE = 1e-4


def test_flicker_through_cds_by_hand():
    variance = model.cds_variance(**FLICKER_CASE)
    hand = flicker_by_hand(flicker=FLICKER_CASE["flicker"], reference=1e4, pole=330e3, spacing=SPACING)
    print(f"1/f of {FLICKER_CASE['flicker']:g} V^2/Hz at 10 kHz, pole 330 kHz, {SPACING * 1e6:g} us: "
          f"{math.sqrt(variance) * 1e6:.5f} uV rms, {math.sqrt(hand) * 1e6:.5f} uV rms by hand")
    assert variance == pytest.approx(hand, rel=HAND_TOLERANCE)


@pytest.mark.parametrize("changes", [{"flicker": 6e-13}, {"spacing": 2.5e-6}], ids=["flicker_doubled", "spacing_2.5us"])
def test_flicker_mistake_shows(changes):
    hand = flicker_by_hand(flicker=FLICKER_CASE["flicker"], reference=1e4, pole=330e3, spacing=SPACING)
    wrong = model.cds_variance(**{**FLICKER_CASE, **changes})
    print(f"{changes}: {wrong / hand - 1:+.2%} against the hand figure")
    assert abs(wrong / hand - 1) > 100 * HAND_TOLERANCE


@pytest.mark.parametrize("slope", [0.5, 0.7, 0.84, 1.0, 1.3, 2.0])
def test_flicker_integral_against_linear_sum(slope):
    for product in (0.1, 0.3, 1.0, 1.65, 10.0, 100.0):
        pole = product / SPACING
        variance = model.cds_variance(white=0.0, flicker=1.0, slope=slope, reference=1e4, pole=pole, spacing=SPACING)
        summed = 1e4**slope * SPACING ** (slope - 1) * flicker_by_sum(slope=slope, product=product)
        print(f"slope {slope}, pole T {product:g}: model {variance:.6e}, linear sum {summed:.6e} "
              f"({variance / summed - 1:+.2e})")
        assert variance == pytest.approx(summed, rel=0.01)


def test_slope_limits():
    for slope in model.SLOPES:
        assert model.cds_variance(**{**FLICKER_CASE, "slope": slope}) > 0
    for slope in (model.SLOPES[0] - 0.01, model.SLOPES[1] + 0.01):
        with pytest.raises(ValueError):
            model.cds_variance(**{**FLICKER_CASE, "slope": slope})


def test_ota_flicker_by_hand():
    loop = {"cf": 2.14 * PICO, "ctot": 33 * PICO, "cleff": 3.6 * PICO, "gm": 108e-6}
    density = 4e-14
    result = model.ota_flicker_noise(density=density, slope=1.0, reference=1e4, vexc=1.0, spacing=SPACING, **loop)
    beta = loop["cf"] / loop["ctot"]
    pole = beta * loop["gm"] / (2 * math.pi * loop["cleff"])
    output = flicker_by_hand(flicker=density / beta**2, reference=1e4, pole=pole, spacing=SPACING)
    hand = math.sqrt(output) * loop["cf"] / 1.0
    print(f"input 1/f {density:g} V^2/Hz at 10 kHz, beta {beta:.4f}, pole {pole / 1e3:.1f} kHz: "
          f"OTA 1/f {result / FEMTO:.4f} fF, {hand / FEMTO:.4f} fF by hand")
    assert result == pytest.approx(hand, rel=HAND_TOLERANCE)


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
OTA_FLICKER = {"density": 4e-14, "slope": 1.0, "reference": 1e4, "cf": 2 * PICO, "ctot": 33 * PICO, "cleff": 3.6 * PICO,
               "gm": 108e-6, "vexc": 1.0, "spacing": 5e-6}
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
    (model.cds_filter, {"frequency": math.nan, "spacing": 5e-6}),
    (model.cds_filter, {"frequency": [1e3, -1e3], "spacing": 5e-6}),
    (model.cds_filter, {"frequency": "10k", "spacing": 5e-6}),
    (model.cds_filter, {"frequency": [], "spacing": 5e-6}),
    (model.cds_filter, {"frequency": 1e3, "spacing": 0.0}),
    (model.cds_variance, {**FLICKER_CASE, "pole": 0.0}),
    (model.cds_variance, {**FLICKER_CASE, "slope": math.nan}),
    (model.cds_variance, {**FLICKER_CASE, "slope": 0.3}),
    (model.cds_variance, {**FLICKER_CASE, "slope": 2.5}),
    (model.cds_variance, {**FLICKER_CASE, "white": -1e-15}),
    (model.cds_variance, {**FLICKER_CASE, "flicker": math.nan}),
    (model.cds_variance, {**FLICKER_CASE, "reference": 0.0}),
    (model.cds_variance, {**FLICKER_CASE, "spacing": -5e-6}),
    (model.ota_density, {"celsius": 85, "gamma_nf": 1.75, "gm": 0.0, "cf": 2 * PICO, "ctot": 33 * PICO}),
    (model.loop_pole, {"gm": 1e-4, "cf": 2 * PICO, "ctot": 33 * PICO, "cleff": -3.6 * PICO}),
    (model.single_pole_variance, {"density": 1e-12, "pole": math.nan}),
    (model.ota_noise, {**NOISE, "celsius": -300.0}),
    (model.ota_noise, {**NOISE, "samples": 0}),
    (model.clamp_noise, {"celsius": 85, "cf": 2 * PICO, "vexc": 1.0, **LOAD, "cadc": "1p"}),
    (model.adc_noise, {"celsius": 85, "cf": 2 * PICO, "vexc": 0.0, **LOAD}),
    (model.noise, {**NOISE, "ctot": math.nan, **LOAD}),
    (model.ota_flicker_noise, {**OTA_FLICKER, "gm": 0.0}),
    (model.ota_flicker_noise, {**OTA_FLICKER, "density": -1e-14}),
    (model.ota_flicker_noise, {**OTA_FLICKER, "vexc": math.nan}),
    (model.ota_flicker_noise, {**OTA_FLICKER, "slope": math.inf}),
    (model.ota_flicker_noise, {**OTA_FLICKER, "reference": -1e4}),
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
    with pytest.raises(TypeError):
        model.cds_variance(**{name: value for name, value in FLICKER_CASE.items() if name != "slope"})
    with pytest.raises(TypeError):
        model.ota_flicker_noise(**{name: value for name, value in OTA_FLICKER.items() if name != "gm"})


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


@pytest.mark.parametrize("kit_name", kits.names())
def test_flicker_deck_rules(kit_name):
    kit = kits.load(kit_name)
    chosen = FLICKER_BENCH[kit_name]
    text = netlist.environment(kit).get_template("model/flicker.sp.j2").render(
        device=chosen["device"], size=chosen["size"], celsius=27, vgs=0.5, current=chosen["current"], gm_id=10.0,
        steps=6, resistance=LOAD_RESISTANCE, capacitance=PICO, band=NOISE_BAND, per_decade=50)
    title, *lines = text.splitlines()
    cards = [line.split()[0].lower() for line in lines if line.strip() and not line.startswith("*")]
    assert title.startswith("* ") and kit_name in title
    assert not {".lib", ".include", ".inc"} & set(cards)
    assert text.count(kit.device(chosen["device"])["model"]) == chosen["size"]["m"] + 1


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


@pytest.mark.slow
@pytest.mark.parametrize("kit_name", kits.names())
def test_flicker_against_ngspice(tmp_path, kit_name):
    kit = kits.load(kit_name)
    chosen = FLICKER_BENCH[kit_name]
    device, size, current = chosen["device"], chosen["size"], chosen["current"]
    width = size["w"] * size["m"]
    model_name = kit.device(device)["model"]
    start = time.monotonic()

    # sweep a one-length table of the device
    measured = tables.measure(kit_name, device, "tt", 27, tmp_path / "table", lengths=[size["l"]])
    table = tables.Table(kit_name, device, "tt", 27, measured, source=f"{model_name} at L = {size['l']:g} um")
    aimed = table.at_density(size["l"], current / width)
    print(f"{kit_name} {model_name}, {size['m']} x {size['w']:g} um / {size['l']:g} um at {current * 1e6:g} uA: table "
          f"swept in {time.monotonic() - start:.1f} s, VGS {aimed['vgs_v']:.4f} V, gm/ID {aimed['gm_id_per_v']:.2f} /V")

    # run the bench from the table's VGS
    capacitance = 1 / (2 * math.pi * LOAD_RESISTANCE * BENCH_POLE)
    path = deck(tmp_path / "bench", kit, "flicker", device=device, size=size, celsius=27, vgs=f"{aimed['vgs_v']:.6f}",
                current=current, gm_id=aimed["gm_id_per_v"], steps=6, resistance=LOAD_RESISTANCE,
                capacitance=capacitance, band=NOISE_BAND, per_decade=50)
    log = bench.run_deck(path, kit, 10, f"drain noise of {model_name}")
    figures = bench.figures(log)
    spectrum = np.array([[float(word) for word in line.split()[1:]] for line in log.splitlines()
                         if line.startswith("spectrum ")])
    frequency, density = spectrum[:, 0], spectrum[:, 1] ** 2
    simulated = spectrum_through_cds(frequency, density, SPACING)

    # take the model's figure from the table at the bench's current density
    drain_current = figures["drain_current"]
    row = table.at_density(size["l"], drain_current / width)
    gm = row["gm_id_per_v"] * drain_current
    white = 4 * model.BOLTZMANN * model.kelvin(celsius=27) * row["gamma"] * gm * LOAD_RESISTANCE**2
    flicker = row["flicker_w_a2_hz_um"] * width * LOAD_RESISTANCE**2
    case = {"slope": row["flicker_slope"], "reference": tables.FLICKER_HZ[1], "pole": BENCH_POLE, "spacing": SPACING}
    expected = model.cds_variance(white=white, flicker=flicker, **case)
    white_share = model.cds_variance(white=white, flicker=0.0, **case) / expected
    flicker_share = model.cds_variance(white=0.0, flicker=flicker, **case) / expected
    ratio = simulated / expected

    # compare the densities at 1 kHz and at the pole
    printed = {f: float(np.exp(np.interp(math.log(f), np.log(frequency), np.log(density)))) for f in (1e3, BENCH_POLE)}
    table_density = {f: (white + flicker * (1e4 / f) ** row["flicker_slope"]) / (1 + (f / BENCH_POLE) ** 2)
                     for f in printed}
    print(f"  bench: ID {drain_current * 1e6:.4f} uA, VGS {figures['gate_source']:.4f} V, {len(frequency)} points from "
          f"{frequency[0]:g} Hz to {frequency[-1]:.3g} Hz; table row: gm/ID {row['gm_id_per_v']:.3f} /V, "
          f"gamma {row['gamma']:.3f}, 1/f {row['flicker_w_a2_hz_um']:.4g} A^2/Hz/um at 10 kHz, "
          f"slope {row['flicker_slope']:.3f}")
    print("  density " + ", ".join(f"at {f / 1e3:g} kHz ngspice {printed[f]:.4g}, table {table_density[f]:.4g} V^2/Hz"
                                   for f in printed))
    print(f"  CDS at {SPACING * 1e6:g} us through {BENCH_POLE / 1e3:g} kHz: "
          f"ngspice {math.sqrt(simulated) * 1e6:.3f} uV rms, model {math.sqrt(expected) * 1e6:.3f} uV rms, "
          f"variance ratio {ratio:.4f}; model shares white {white_share:.1%}, 1/f {flicker_share:.1%}; "
          f"{time.monotonic() - start:.1f} s")
    assert drain_current == pytest.approx(current, rel=0.005)
    assert frequency[0] <= 1.0 and frequency[-1] >= 1000 * BENCH_POLE
    assert flicker_share > 0.1
    assert abs(ratio - 1) <= 0.2
