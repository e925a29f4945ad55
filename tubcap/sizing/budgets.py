"""Front-end budgets"""

import cmath
import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
SPAN = 10e-12


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value!r} must be a positive number")


def _not_negative(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} = {value!r} must be a number of zero or more")


def kelvin(temp_c):
    kelvin = temp_c + ZERO_CELSIUS
    _positive(temperature_kelvin=kelvin)
    return kelvin


def thermal_voltage(temp_c):
    return BOLTZMANN * kelvin(temp_c) / CHARGE


# Charge transfer

def transfer_output(*, vexc, cx, cref, cf):
    """Differential output of an ideal transfer, Vexc (Cx - Cref) / Cf."""
    _positive(vexc=vexc, cf=cf)
    _not_negative(cx=cx, cref=cref)
    return vexc * (cx - cref) / cf


def reading(*, cref, vout, cf, vexc):
    """The capacitance that the front end reports, Cref + Vout Cf / Vexc."""
    _positive(vexc=vexc, cf=cf)
    return cref + vout * cf / vexc


def side_totals(*, cx, bank, cf, c_sense, dummy_extra, c_pad, c_in=0.0):
    """Total capacitance on the sensor's summing node and on the dummy's, Cf included."""
    _not_negative(cx=cx, bank=bank, cf=cf, c_sense=c_sense, dummy_extra=dummy_extra, c_pad=c_pad, c_in=c_in)
    plus = cx + bank + c_sense + cf + c_in
    minus = bank + dummy_extra + c_pad + cf + c_in
    return plus, minus


def common_mode_error(*, residue, plus, minus):
    """Reading error of the single-sided charge: the residue comes out short by (C+ - C-) / (C+ + C-)."""
    _positive(plus=plus, minus=minus)
    return residue * (plus - minus) / (plus + minus)


def loop_gain_error(*, residue, gain, beta):
    """Reading error of a finite loop gain on the residue."""
    _positive(gain=gain, beta=beta)
    return residue / (1 + gain * beta)


def percent_of_span(capacitance):
    return 100 * capacitance / SPAN


# CDS network

def divider(*, cc, cadc, ch, chys, cp):
    """g, the step on the CDS node over the step on the OTA output."""
    _positive(cc=cc)
    _not_negative(cadc=cadc, ch=ch, chys=chys, cp=cp)
    return cc / (cc + cadc + ch + chys + cp)


def cds_node(*, cc, cadc, ch, chys, cp):
    """Capacitance of one CDS node to AC ground, with the OTA output held."""
    _positive(cc=cc)
    _not_negative(cadc=cadc, ch=ch, chys=chys, cp=cp)
    return cc + cadc + ch + chys + cp


def series(first, second):
    _positive(first=first, second=second)
    return first * second / (first + second)


def hysteresis(*, vdd, chys, ch, c_comparator):
    """Differential threshold shift at the comparator when each side's Chys is stepped by the supply in opposite senses."""
    _positive(vdd=vdd, ch=ch)
    _not_negative(chys=chys, c_comparator=c_comparator)
    return 2 * vdd * chys / (ch + chys + c_comparator)


def hysteresis_capacitor(*, shift, vdd, ch, c_comparator):
    """Chys that gives a differential threshold shift."""
    _positive(shift=shift, vdd=vdd, ch=ch)
    _not_negative(c_comparator=c_comparator)
    if shift >= 2 * vdd:
        raise ValueError(f"a shift of {shift} V can't come from a step of {vdd} V on each side")
    return shift * (ch + c_comparator) / (2 * vdd - shift)


def unit_step(*, vexc, cu, cf):
    """Differential OTA output for one unit of residue."""
    _positive(vexc=vexc, cu=cu, cf=cf)
    return vexc * cu / cf


def residue_range(*, hysteresis_units, offset_sigma, volts_per_unit, sigmas=3.0):
    """Largest residue while tracking, in units: one unit, the hysteresis and the comparator's offset."""
    _positive(volts_per_unit=volts_per_unit)
    _not_negative(hysteresis_units=hysteresis_units, offset_sigma=offset_sigma, sigmas=sigmas)
    return 1 + hysteresis_units + sigmas * offset_sigma / volts_per_unit


# Settling

def feedback_factor(*, cf, ctot):
    _positive(cf=cf, ctot=ctot)
    if cf > ctot:
        raise ValueError(f"Cf of {cf} F can't exceed the summing node's total of {ctot} F")
    return cf / ctot


def output_load(*, c_out, c_load, cc, cds_rest):
    """Load on one OTA output in the transfer state: its own, an added load, and Cc in series with the CDS node."""
    _not_negative(c_out=c_out, c_load=c_load)
    return c_out + c_load + series(cc, cds_rest)


def effective_load(*, cf, beta, cl):
    _positive(cf=cf, beta=beta)
    _not_negative(cl=cl)
    return cf * (1 - beta) + cl


def time_constant(*, gm, beta, cleff):
    _positive(gm=gm, beta=beta, cleff=cleff)
    return cleff / (beta * gm)


def required_gm(*, tau, beta, cleff):
    _positive(tau=tau, beta=beta, cleff=cleff)
    return cleff / (beta * tau)


def settle_time(*, tau, excitation_delay, accuracy=1e-3):
    """Time from the clamp edge until a linear step that starts excitation_delay later stays within accuracy."""
    _positive(tau=tau, accuracy=accuracy)
    _not_negative(excitation_delay=excitation_delay)
    return excitation_delay + tau * math.log(1 / accuracy)


def hold_edge_error(*, tau, clamp_to_hold, excitation_delay):
    """Fraction of the step left at the hold edge, the window timed from the clamp edge."""
    _positive(tau=tau, clamp_to_hold=clamp_to_hold)
    _not_negative(excitation_delay=excitation_delay)
    if excitation_delay >= clamp_to_hold:
        raise ValueError("the excitation edge must come before the hold edge")
    return math.exp(-(clamp_to_hold - excitation_delay) / tau)


def largest_tau(*, settle_limit, excitation_delay, accuracy=1e-3):
    """The time constant that just meets a settling time from the clamp edge."""
    _positive(settle_limit=settle_limit, accuracy=accuracy)
    _not_negative(excitation_delay=excitation_delay)
    if excitation_delay >= settle_limit:
        raise ValueError("the excitation edge must come before the settling limit")
    return (settle_limit - excitation_delay) / math.log(1 / accuracy)


def edge_mismatch(ratio):
    """Peak of the difference of two unit RC edges whose time constants differ by ratio, as a fraction of the step."""
    _positive(ratio=ratio)
    if ratio < 1:
        ratio = 1 / ratio
    if ratio == 1:
        return 0.0
    return ratio ** (-1 / (ratio - 1)) - ratio ** (-ratio / (ratio - 1))


def kick(*, vexc, residue, cx, edge_ratio, c_node):
    """Largest differential input step from the excitation and reference edges: the residue and the drivers' mismatch."""
    _positive(vexc=vexc, c_node=c_node)
    _not_negative(cx=cx)
    return vexc * (abs(residue) + cx * edge_mismatch(edge_ratio)) / c_node


def steered_current(*, tail, vid, gm_id):
    """Current that one side of a pair gains for a differential input vid (tanh law, exact in weak inversion)."""
    _positive(tail=tail, gm_id=gm_id)
    return tail / 2 * math.tanh(abs(vid) * gm_id / 2)


def slew_current(*, cleff, swing, tau):
    """Current that a linear step of swing needs at its start."""
    _positive(cleff=cleff, tau=tau)
    return cleff * abs(swing) / tau


# Supply current

def average_current(*, active, full_time, quarter_time, standby_fraction, period, always_on=0.0,
                    charge=0.0, switching=0.0):
    """Average supply current over one sample period and its consumers, in amperes."""
    _positive(period=period)
    _not_negative(active=active, full_time=full_time, quarter_time=quarter_time, standby_fraction=standby_fraction,
                  always_on=always_on, charge=charge, switching=switching)
    if full_time + quarter_time > period:
        raise ValueError("the biased phases can't be longer than the sample period")
    standby_time = period - full_time - quarter_time
    parts = {
        "ota_active": active * (full_time + quarter_time / 4) / period,
        "ota_standby": active * standby_fraction * standby_time / period,
        "bias_core": always_on,
        "excitation": charge,
        "logic": switching,
    }
    parts["total"] = sum(parts.values())
    return parts


def excitation_charge(*, cx, cref, c_pad, vref, rate):
    """Average current of charging the sensor, the selected reference units and the EXC pad once a sample."""
    _not_negative(cx=cx, cref=cref, c_pad=c_pad)
    _positive(vref=vref, rate=rate)
    return (cx + cref + c_pad) * vref * rate


def constant_gm_current(*, slope, temp_c, ratio, resistance):
    """Current of a weak-inversion constant-gm core, n UT ln K / R."""
    _positive(slope=slope, ratio=ratio, resistance=resistance)
    if ratio <= 1:
        raise ValueError("the core's width ratio K must exceed 1")
    return slope * thermal_voltage(temp_c) * math.log(ratio) / resistance


def reference_current(*, fraction, vref, resistance):
    """Current of a bias referred to VREF across the resistor, k VREF / R."""
    _positive(fraction=fraction, vref=vref, resistance=resistance)
    return fraction * vref / resistance


# Noise

def gamma_nf(*, gamma_input, gm_input, gamma_sink, gm_sink, gamma_top, gm_top):
    """The folded cascode's noise factor times gamma, referred to one input device."""
    _positive(gamma_input=gamma_input, gm_input=gm_input)
    _not_negative(gamma_sink=gamma_sink, gm_sink=gm_sink, gamma_top=gamma_top, gm_top=gm_top)
    return gamma_input + (gamma_sink * gm_sink + gamma_top * gm_top) / gm_input


def ota_sample_charge(*, temp_c, gamma_nf, cf, ctot, cleff):
    """Variance of the differential charge that one sample of a single-pole loop takes, 2 k T gamma nf Cf Ctot / CLeff."""
    _positive(gamma_nf=gamma_nf, cf=cf, ctot=ctot, cleff=cleff)
    return 2 * BOLTZMANN * kelvin(temp_c) * gamma_nf * cf * ctot / cleff


def clamp_charge(*, temp_c, c_node, g, cf):
    """Variance of the differential charge of the clamps' kT/C, referred to the OTA output through 1/g."""
    _positive(c_node=c_node, g=g, cf=cf)
    if g > 1:
        raise ValueError(f"a divider of {g} can't exceed 1")
    per_side = BOLTZMANN * kelvin(temp_c) / c_node
    return 2 * per_side / g ** 2 * cf ** 2


def adc_charge(*, temp_c, cadc, g, cf):
    """Variance of the differential charge of the ADC's own kT/Cadc, referred through 1/g."""
    _positive(cadc=cadc, g=g, cf=cf)
    per_side = BOLTZMANN * kelvin(temp_c) / cadc
    return 2 * per_side / g ** 2 * cf ** 2


def cds_filter(*, frequency, spacing):
    """Power gain of the difference of two samples spacing apart, |2 sin(pi f spacing)|^2."""
    return 4 * np.sin(np.pi * np.asarray(frequency, float) * spacing) ** 2


def cds_flicker_variance(*, terms, reference, pole, spacing, points_per_decade=400):
    """Variance of the CDS difference of 1/f noise through a single pole.

    Each term is (density at the reference frequency in V^2/Hz, slope), so its one-sided density is
    density (reference / f) ** slope. The integral runs on a log grid from a millionth of 1/spacing,
    where the filter has removed it all, to ten thousand times the pole."""
    _positive(reference=reference, pole=pole, spacing=spacing)
    kept = []
    for density, slope in terms:
        _not_negative(density=density)
        if not (isinstance(slope, (int, float)) and 0.5 <= slope <= 1.5):
            raise ValueError(f"a 1/f slope of {slope!r} is outside 0.5 to 1.5")
        if density > 0:
            kept.append((density, slope))
    if not kept:
        return 0.0
    low, high = 1e-6 / spacing, 1e4 * max(pole, 1 / spacing)
    frequency = np.logspace(math.log10(low), math.log10(high), int(points_per_decade * math.log10(high / low)) + 1)
    spectrum = sum(density * (reference / frequency) ** slope for density, slope in kept)
    integrand = spectrum / (1 + (frequency / pole) ** 2) * cds_filter(frequency=frequency, spacing=spacing) * frequency
    return float(np.trapezoid(integrand, np.log(frequency)))


def ota_flicker_charge(*, terms, reference, cf, beta, pole, spacing):
    """Variance of the differential charge that the OTA's 1/f noise leaves in the CDS difference.

    terms are the differential input-referred 1/f densities and slopes; the loop refers them to the
    output by 1/beta and the feedback capacitor turns the output into charge."""
    _positive(cf=cf, beta=beta)
    return (cf / beta) ** 2 * cds_flicker_variance(terms=terms, reference=reference, pole=pole, spacing=spacing)


def capacitance_noise(charge_variance, vexc):
    """Input-referred capacitance noise, rms, of a charge variance."""
    _not_negative(charge_variance=charge_variance)
    _positive(vexc=vexc)
    return math.sqrt(charge_variance) / vexc


# Supply rejection

def cds_difference(*, frequency, spacing):
    """Gain of the CDS difference for a sine: |1 - exp(j 2 pi f spacing)|."""
    _positive(frequency=frequency, spacing=spacing)
    return abs(1 - cmath.exp(2j * math.pi * frequency * spacing))


def loop_fraction(*, frequency, tau):
    """Share of a charge on the summing node that reaches the output at a frequency, single-pole loop."""
    _positive(frequency=frequency, tau=tau)
    return 1 / abs(1 + 2j * math.pi * frequency * tau)


def sense_ripple(*, ripple, c_sense_vdd, cf, frequency, tau):
    """Differential OTA output ripple from the capacitance between SENSE and VDD."""
    _not_negative(ripple=ripple, c_sense_vdd=c_sense_vdd)
    _positive(cf=cf)
    return ripple * c_sense_vdd / cf * loop_fraction(frequency=frequency, tau=tau)


def output_common_mode(*, current, c_cm, frequency, unity):
    """Output common-mode ripple of a common-mode current per side, held by a common-mode loop of unity-gain frequency unity."""
    _not_negative(current=current, unity=unity)
    _positive(c_cm=c_cm, frequency=frequency)
    return current / (2 * math.pi * c_cm * abs(1j * frequency + unity))


def common_mode_conversion(*, cf, plus, minus, beta, frequency, tau):
    """Differential output per volt of output common mode that returns through Cf to unequal summing nodes."""
    _positive(cf=cf, plus=plus, minus=minus, beta=beta)
    return cf * abs(1 / plus - 1 / minus) / beta * loop_fraction(frequency=frequency, tau=tau)


def output_current_ripple(*, current, gm, beta, cleff, frequency):
    """Differential output ripple of a differential current into the outputs of the closed loop."""
    _not_negative(current=current)
    _positive(gm=gm, beta=beta, cleff=cleff, frequency=frequency)
    return current / abs(beta * gm + 2j * math.pi * frequency * cleff)


def rejection_db(*, ripple, output):
    _positive(ripple=ripple, output=output)
    return 20 * math.log10(ripple / output)


# Headroom

def offset_output(*, offset, beta):
    """Move of each OTA output from VCMO for an input offset, Vos / (2 beta), once reset opens."""
    _not_negative(offset=offset)
    _positive(beta=beta)
    return offset / (2 * beta)


def saturation_voltage(*, gm_id, temp_c):
    """VDS that keeps a device in saturation, 2 / (gm/ID), at least 4 UT."""
    _positive(gm_id=gm_id)
    return max(2 / gm_id, 4 * thermal_voltage(temp_c))
