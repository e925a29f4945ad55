"""Budget functions against hand calculations and the review's failing cases"""

import math

import pytest

from tubcap.sizing import budgets

PICO, FEMTO, MICRO = 1e-12, 1e-15, 1e-6


def test_transfer_and_reading():
    vout = budgets.transfer_output(vexc=1.2, cx=12.1 * PICO, cref=11.75 * PICO, cf=2 * PICO)
    print(f"Vout {vout * 1e3:.1f} mV")
    assert vout == pytest.approx(0.21)
    assert budgets.reading(cref=11.75 * PICO, vout=vout, cf=2 * PICO, vexc=1.2) == pytest.approx(12.1 * PICO)


def test_common_mode_term_of_the_plan():
    # The plan's case: Cx = 2 pF, the dummy balancing at 7 pF, one unit of residue: 0.25 pF x 5 pF / 48.5 pF = 25.8 fF
    plus, minus = budgets.side_totals(cx=2 * PICO, bank=15.75 * PICO, cf=2 * PICO, c_sense=2 * PICO,
                                      dummy_extra=7 * PICO, c_pad=2 * PICO)
    assert (plus + minus) == pytest.approx(48.5 * PICO)
    error = budgets.common_mode_error(residue=0.25 * PICO, plus=plus, minus=minus)
    print(f"common-mode term {error / FEMTO:.2f} fF, {budgets.percent_of_span(abs(error)):.3f} % of span")
    assert abs(error) == pytest.approx(0.25 * 5 / 48.5 * PICO)
    assert budgets.percent_of_span(abs(error)) == pytest.approx(0.258, abs=1e-3)


def test_loop_gain_error():
    # 60 dB with beta 0.063 on one unit: 0.25 pF / (1 + 63)
    error = budgets.loop_gain_error(residue=0.25 * PICO, gain=1000, beta=0.063)
    assert error == pytest.approx(0.25 * PICO / 64)


def test_divider_and_hysteresis():
    g = budgets.divider(cc=3 * PICO, cadc=1 * PICO, ch=0.5 * PICO, chys=0.0, cp=0.1 * PICO)
    assert g == pytest.approx(3 / 4.6)
    chys = budgets.hysteresis_capacitor(shift=0.02, vdd=1.8, ch=0.5 * PICO, c_comparator=20 * FEMTO)
    shift = budgets.hysteresis(vdd=1.8, chys=chys, ch=0.5 * PICO, c_comparator=20 * FEMTO)
    print(f"Chys {chys / FEMTO:.2f} fF for 20 mV")
    assert shift == pytest.approx(0.02)
    with pytest.raises(ValueError):
        budgets.hysteresis_capacitor(shift=3.6, vdd=1.8, ch=0.5 * PICO, c_comparator=0.0)


def test_residue_range():
    # a quarter unit of hysteresis and 3 x 5 mV on 90 mV a unit
    assert budgets.residue_range(hysteresis_units=0.25, offset_sigma=5e-3, volts_per_unit=0.09) == \
        pytest.approx(1 + 0.25 + 15 / 90)


def test_window_from_the_clamp_edge():
    # Finding T2: the excitation edge 0.1 us after the clamp edge leaves 4.9 us, so 0.69 us passes and 0.72 us fails
    for tau, passes in ((0.69e-6, True), (0.72e-6, False)):
        error = budgets.hold_edge_error(tau=tau, clamp_to_hold=5 * MICRO, excitation_delay=0.1 * MICRO)
        settled = budgets.settle_time(tau=tau, excitation_delay=0.1 * MICRO)
        print(f"tau {tau * 1e6:.2f} us: {error * 100:.4f} % at the hold edge, settled at {settled * 1e9:.0f} ns")
        assert (error <= 1e-3) is passes
        assert (settled <= 5 * MICRO) is passes

    # timed from the excitation edge instead, 0.72 us would wrongly pass
    assert math.exp(-5 / 0.72) < 1e-3
    assert budgets.largest_tau(settle_limit=5 * MICRO, excitation_delay=0.1 * MICRO) == \
        pytest.approx(4.9e-6 / math.log(1000))


def test_time_constant_of_the_plan():
    # 108 uS for tau 0.5 us with CLeff 3.4 pF and beta 0.063
    gm = budgets.required_gm(tau=0.5 * MICRO, beta=2 / 31.75, cleff=3.4 * PICO)
    assert gm == pytest.approx(108e-6, rel=0.01)
    assert budgets.time_constant(gm=gm, beta=2 / 31.75, cleff=3.4 * PICO) == pytest.approx(0.5 * MICRO)


def test_edge_mismatch():
    assert budgets.edge_mismatch(2.0) == pytest.approx(0.25)
    assert budgets.edge_mismatch(0.5) == pytest.approx(0.25)
    assert budgets.edge_mismatch(1.0) == 0.0
    # by sampling the two edges
    times = [index * 1e-3 for index in range(20000)]
    sampled = max(abs(math.exp(-t / 1.1) - math.exp(-t)) for t in times)
    assert budgets.edge_mismatch(1.1) == pytest.approx(sampled, rel=1e-4)


def test_steered_current():
    # small signal: gm of one device times half of vid; fully steered: half the tail
    assert budgets.steered_current(tail=10e-6, vid=1e-4, gm_id=20) == pytest.approx(10e-6 / 2 * 20 * 1e-4 / 2, rel=1e-6)
    assert budgets.steered_current(tail=10e-6, vid=1.0, gm_id=20) == pytest.approx(5e-6)


def test_average_current_of_the_plan():
    # 20.8 uA for 15 us, 2 % for 85 us, then 0.4, 0.3 and 0.3 uA
    parts = budgets.average_current(active=20.8e-6, full_time=15 * MICRO, quarter_time=0.0, standby_fraction=0.02,
                                    period=100 * MICRO, always_on=0.4e-6, charge=0.3e-6, switching=0.3e-6)
    print({name: f"{value * 1e6:.3f} uA" for name, value in parts.items()})
    assert parts["ota_active"] == pytest.approx(3.12e-6)
    assert parts["ota_standby"] == pytest.approx(0.3536e-6)
    assert parts["total"] == pytest.approx(4.4736e-6)

    # a quarter bias for the first 5 us counts a quarter of the active current
    quarter = budgets.average_current(active=20.8e-6, full_time=10 * MICRO, quarter_time=5 * MICRO,
                                      standby_fraction=0.0, period=100 * MICRO)
    assert quarter["ota_active"] == pytest.approx(20.8e-6 * 11.25 / 100)
    with pytest.raises(ValueError):
        budgets.average_current(active=1e-6, full_time=90 * MICRO, quarter_time=20 * MICRO, standby_fraction=0.0,
                                period=100 * MICRO)


def test_excitation_charge():
    assert budgets.excitation_charge(cx=12 * PICO, cref=12 * PICO, c_pad=0.0, vref=1.2, rate=1e4) == \
        pytest.approx(0.288e-6)


def test_bias_cores_by_hand():
    # n UT ln K / R: 1.3 x 25.87 mV x ln 4 / 100 kohm
    current = budgets.constant_gm_current(slope=1.3, temp_c=27, ratio=4, resistance=1e5)
    assert current == pytest.approx(1.3 * 0.025865 * math.log(4) / 1e5, rel=1e-4)
    assert budgets.reference_current(fraction=0.1, vref=1.2, resistance=1e5) == pytest.approx(1.2e-6)
    with pytest.raises(ValueError):
        budgets.constant_gm_current(slope=1.3, temp_c=27, ratio=1, resistance=1e5)


def test_ota_noise_of_the_plan():
    # The plan's table: Ctot 33 pF, CLeff 3.6 pF, gamma nf 1.75 at 85 C, both samples, Cf 2 pF at MIM high
    for vexc, expected in ((1.2, 0.70e-15), (1.0, 0.83e-15)):
        charge = 2 * budgets.ota_sample_charge(temp_c=85, gamma_nf=1.75, cf=2.2 * PICO, ctot=33 * PICO,
                                               cleff=3.6 * PICO)
        noise = budgets.capacitance_noise(charge, vexc)
        print(f"OTA term at {vexc} V: {noise / FEMTO:.3f} fF against the plan's {expected / FEMTO:.2f} fF")
        assert noise == pytest.approx(expected, rel=0.03)


def test_clamp_noise_through_the_divider():
    # Finding T1: Cc = Ch = Cadc = 1 pF and g = 0.31 give a clamp term of about 0.38 fF on SG13G2 at 85 C
    node = 1 * PICO / 0.31
    charge = budgets.clamp_charge(temp_c=85, c_node=node, g=0.31, cf=2.14 * PICO)
    noise = budgets.capacitance_noise(charge, 1.0)
    print(f"clamp term {noise / FEMTO:.3f} fF; without 1/g it would read {noise * 0.31 / FEMTO:.3f} fF")
    assert noise == pytest.approx(0.38e-15, rel=0.05)

    # the lower divider must give the larger term, in both orders
    low, high = (budgets.clamp_charge(temp_c=85, c_node=node, g=g, cf=2 * PICO) for g in (0.31, 0.62))
    assert low == pytest.approx(4 * high)
    high, low = (budgets.clamp_charge(temp_c=85, c_node=node, g=g, cf=2 * PICO) for g in (0.62, 0.31))
    assert low > high


def test_adc_term():
    # about 0.34 fF on SG13G2 with g near 0.6
    noise = budgets.capacitance_noise(budgets.adc_charge(temp_c=85, cadc=1 * PICO, g=0.6, cf=2.14 * PICO), 1.0)
    print(f"ADC's own term {noise / FEMTO:.3f} fF")
    assert noise == pytest.approx(0.34e-15, rel=0.05)


def test_cds_difference():
    assert budgets.cds_difference(frequency=1e6, spacing=5.0e-6) == pytest.approx(0.0, abs=1e-9)
    assert budgets.cds_difference(frequency=1e6, spacing=5.5e-6) == pytest.approx(2.0)
    assert budgets.cds_difference(frequency=1e6, spacing=0.5 / 90.9e3) == pytest.approx(2.0, abs=1e-3)


def test_sense_ripple_of_the_review():
    # Finding T3: 0.2 pF to VDD and 20 mV give 2 mV at the output within the loop's band, 4 mV after CDS: 14 dB
    ripple = budgets.sense_ripple(ripple=0.02, c_sense_vdd=0.2 * PICO, cf=2 * PICO, frequency=1.0, tau=1e-9)
    assert ripple == pytest.approx(2e-3, rel=1e-6)
    assert budgets.rejection_db(ripple=0.02, output=2 * ripple) == pytest.approx(14.0, abs=0.1)

    # beyond the loop's band the share falls
    assert budgets.loop_fraction(frequency=1e6, tau=0.5e-6) == pytest.approx(1 / math.hypot(1, math.pi))


@pytest.mark.parametrize("slope", [1.0, 0.84])
def test_flicker_through_cds_against_the_model(slope):
    # the model integrates the same density in its own way, over x = f T with Gauss-Legendre panels
    from tubcap import model
    density, pole, spacing = 3e-13, 330e3, 5e-6
    budget = budgets.cds_flicker_variance(terms=[(density, slope)], reference=1e4, pole=pole, spacing=spacing)
    modelled = model.cds_variance(white=0.0, flicker=density, slope=slope, reference=1e4, pole=pole, spacing=spacing)
    print(f"slope {slope}: {math.sqrt(budget) * 1e6:.3f} uV rms in the budget, {math.sqrt(modelled) * 1e6:.3f} uV "
          f"in the model")
    assert budget == pytest.approx(modelled, rel=1e-3)

    # two terms add, and doubling one doubles its share
    both = budgets.cds_flicker_variance(terms=[(density, slope), (density, slope)], reference=1e4, pole=pole,
                                        spacing=spacing)
    assert both == pytest.approx(2 * budget, rel=1e-9)
    assert budgets.cds_flicker_variance(terms=[(0.0, slope)], reference=1e4, pole=pole, spacing=spacing) == 0.0


def test_flicker_charge_by_hand():
    # the output is the input over beta and the charge is Cf times the output
    variance = budgets.cds_flicker_variance(terms=[(1e-13, 1.0)], reference=1e4, pole=3e5, spacing=5e-6)
    charge = budgets.ota_flicker_charge(terms=[(1e-13, 1.0)], reference=1e4, cf=2 * PICO, beta=0.0625, pole=3e5,
                                        spacing=5e-6)
    assert charge == pytest.approx(variance * (2 * PICO / 0.0625) ** 2)


def test_common_mode_route_of_the_review():
    # Finding U1: the output common mode follows 0.78 of 20 mV, summing nodes of 33.8 pF and 28.8 pF at 12 pF,
    # the loop at tau 0.5 us: 27.7 dB a sample, against the review's 28.4 dB and 27.2 dB for the two kits
    beta = 2 / 33.8
    conversion = budgets.common_mode_conversion(cf=2 * PICO, plus=33.8 * PICO, minus=28.8 * PICO, beta=beta,
                                                frequency=1e6, tau=0.5e-6)
    by_hand = 2 * (1 / 28.8 - 1 / 33.8) / beta / math.hypot(1, math.pi)
    rejection = budgets.rejection_db(ripple=0.02, output=0.78 * 0.02 * conversion)
    print(f"conversion {conversion:.4f} ({by_hand:.4f} by hand), {rejection:.1f} dB a sample")
    assert conversion == pytest.approx(by_hand)
    assert 27.2 - 0.6 <= rejection <= 28.4 + 0.6

    # the two sides in the other order give the same magnitude
    swapped = budgets.common_mode_conversion(cf=2 * PICO, plus=28.8 * PICO, minus=33.8 * PICO, beta=beta,
                                             frequency=1e6, tau=0.5e-6)
    assert swapped == pytest.approx(conversion)


def test_output_common_mode_by_hand():
    # 100 nA a side into 3 pF with a common-mode loop of 2 MHz: 1e-7 / (2 pi 3e-12 |j 1e6 + 2e6|) = 2.373 mV
    ripple = budgets.output_common_mode(current=100e-9, c_cm=3 * PICO, frequency=1e6, unity=2e6)
    print(f"output common mode {ripple * 1e3:.3f} mV")
    assert ripple == pytest.approx(2.373e-3, rel=1e-3)
    assert budgets.output_common_mode(current=100e-9, c_cm=3 * PICO, frequency=1e6, unity=0.0) == \
        pytest.approx(100e-9 / (2 * math.pi * 3 * PICO * 1e6))


def test_output_current_ripple_by_hand():
    # 1 nA into the closed loop, gm 100 uS, beta 0.06, CLeff 3.5 pF at 1 MHz: 1e-9 / |6e-6 + j 21.99e-6| = 43.9 uV
    ripple = budgets.output_current_ripple(current=1e-9, gm=100e-6, beta=0.06, cleff=3.5 * PICO, frequency=1e6)
    print(f"differential ripple {ripple * 1e6:.2f} uV")
    assert ripple == pytest.approx(43.87e-6, rel=1e-3)


def test_offset_output():
    # the plan's case: 1.2 mV of offset and beta 0.063 put each output about 10 mV from VCMO
    assert budgets.offset_output(offset=1.2e-3, beta=0.063) == pytest.approx(9.52e-3, rel=1e-3)


def test_saturation_voltage():
    assert budgets.saturation_voltage(gm_id=10, temp_c=27) == pytest.approx(0.2)
    assert budgets.saturation_voltage(gm_id=30, temp_c=27) == pytest.approx(4 * 0.025865, rel=1e-4)


@pytest.mark.parametrize("call", [
    lambda: budgets.divider(cc=-1e-12, cadc=1e-12, ch=0, chys=0, cp=0),
    lambda: budgets.feedback_factor(cf=3e-12, ctot=2e-12),
    lambda: budgets.time_constant(gm=math.nan, beta=0.06, cleff=3e-12),
    lambda: budgets.ota_sample_charge(temp_c=-300, gamma_nf=1.75, cf=2e-12, ctot=33e-12, cleff=3.6e-12),
    lambda: budgets.clamp_charge(temp_c=27, c_node=3e-12, g=1.5, cf=2e-12),
    lambda: budgets.hold_edge_error(tau=0.5e-6, clamp_to_hold=5e-6, excitation_delay=6e-6),
    lambda: budgets.transfer_output(vexc="1.2", cx=1e-12, cref=1e-12, cf=2e-12),
    lambda: budgets.cds_flicker_variance(terms=[(1e-13, 1.6)], reference=1e4, pole=3e5, spacing=5e-6),
    lambda: budgets.cds_flicker_variance(terms=[(1e-13, 0.4)], reference=1e4, pole=3e5, spacing=5e-6),
    lambda: budgets.cds_flicker_variance(terms=[(-1e-13, 1.0)], reference=1e4, pole=3e5, spacing=5e-6),
    lambda: budgets.cds_flicker_variance(terms=[(1e-13, math.nan)], reference=1e4, pole=3e5, spacing=5e-6),
    lambda: budgets.cds_flicker_variance(terms=[(1e-13, 1.0)], reference=1e4, pole=0.0, spacing=5e-6),
    lambda: budgets.output_common_mode(current=-1e-9, c_cm=3e-12, frequency=1e6, unity=1e6),
    lambda: budgets.common_mode_conversion(cf=2e-12, plus=0.0, minus=28e-12, beta=0.06, frequency=1e6, tau=5e-7),
    lambda: budgets.offset_output(offset=1e-3, beta=0.0),
])
def test_garbled_inputs(call):
    with pytest.raises(ValueError):
        call()
