"""Model of kT/C noise, CDS and charge transfer"""

import math
from numbers import Real
from typing import NamedTuple

import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# 1/f slopes that the CDS integral takes
SLOPES = (0.5, 2.0)
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(16)
_PERIODS = 64


class Transfer(NamedTuple):
    """One charge transfer, as deviations from the reset state, in volts and farads."""
    vout: float
    common_mode: float
    reading: float
    error: float
    c_plus: float
    c_minus: float
    shortfall: float


class Noise(NamedTuple):
    """Capacitance noise at the summing node, in farads rms."""
    ota: float
    clamp: float
    adc: float
    front_end: float
    with_adc: float


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"{name} = {value!r} is not a finite number")
    return float(value)


def _positive(**values):
    for name, value in values.items():
        if not _finite(name, value) > 0:
            raise ValueError(f"{name} = {value!r} must be positive")


def _present(**values):
    for name, value in values.items():
        if not _finite(name, value) >= 0:
            raise ValueError(f"{name} = {value!r} must not be negative")


def kelvin(*, celsius):
    """The temperature in kelvin of one in degrees Celsius, which must lie above absolute zero."""
    _finite("celsius", celsius)
    _positive(kelvin=celsius + ZERO_CELSIUS)
    return celsius + ZERO_CELSIUS


def ktc_variance(*, celsius, capacitance):
    """kT/C in V^2: the noise left on a capacitance in farads when a resistive switch opens."""
    _positive(capacitance=capacitance)
    return BOLTZMANN * kelvin(celsius=celsius) / capacitance


# Charge transfer

def transfer(*, cx, cref, cunselected, cp_sense, cin, cf_p, cf_n, cdummy, vexc, gain):
    """One excitation step through the charge amplifier, both summing nodes solved with finite gain.

    Summing node P carries the sensor cx (its far plate stepped from 0 to +vexc), the selected
    reference units cref (stepped from +vexc to 0), the unselected units cunselected and the
    sense-pin parasitic cp_sense (both plates static), the OTA input cin and cf_p to out-.
    Summing node N carries the dummy cdummy, cin and cf_n to out+. The OTA gives
    out+ - out- = gain (vP - vN), draws no input current and holds its output common mode.
    The input common mode is free.

    Every voltage is a move from the reset state. vout is out+ - out-, which tends to
    vexc (cx - cref) / cf at infinite gain with equal sides; common_mode is the move of
    (vP + vN) / 2. The reading is cref + vout cf / vexc with cf the mean of cf_p and cf_n, and
    error is reading - cx. c_plus and c_minus are the total capacitances on P and N, and
    shortfall = (c_plus - c_minus) / (c_plus + c_minus) is the fraction by which the charge
    comes out short at infinite gain.

    Capacitances in farads; cref, cunselected, cp_sense and cin may be zero, every other one
    must be positive.
    """
    _positive(cx=cx, cf_p=cf_p, cf_n=cf_n, cdummy=cdummy, vexc=vexc, gain=gain)
    _present(cref=cref, cunselected=cunselected, cp_sense=cp_sense, cin=cin)
    c_plus = cx + cref + cunselected + cp_sense + cin + cf_p
    c_minus = cdummy + cin + cf_n

    # charge at P, charge at N, the gain, the output common mode; unknowns vP, vN, out+, out-
    system = np.array([
        [c_plus, 0.0, 0.0, -cf_p],
        [0.0, c_minus, -cf_n, 0.0],
        [gain, -gain, -1.0, 1.0],
        [0.0, 0.0, 1.0, 1.0],
    ])
    charge = np.array([(cx - cref) * vexc, 0.0, 0.0, 0.0])
    positive, negative, out_plus, out_minus = np.linalg.solve(system, charge)

    vout = float(out_plus - out_minus)
    cf = (cf_p + cf_n) / 2
    reading = cref + vout * cf / vexc
    return Transfer(vout=vout, common_mode=float(positive + negative) / 2, reading=reading, error=reading - cx,
                    c_plus=c_plus, c_minus=c_minus, shortfall=(c_plus - c_minus) / (c_plus + c_minus))


# CDS

def divider(*, cc, cadc, ch, chys, cp_cds):
    """g = cc / (cc + cadc + ch + chys + cp_cds): the share of an OTA output's move that reaches its CDS node.

    cc is the clamp capacitor in series from the OTA output; the CDS node carries the ADC's
    sampling capacitor cadc, the comparator's hold ch, the hysteresis capacitor chys and the
    parasitic cp_cds. In farads; chys and cp_cds may be zero.
    """
    _positive(cc=cc, cadc=cadc, ch=ch)
    _present(chys=chys, cp_cds=cp_cds)
    return cc / (cc + cadc + ch + chys + cp_cds)


def cds_step(*, step, cc, cadc, ch, chys, cp_cds):
    """The move of a CDS node, in volts, for an OTA output step in volts after the clamp has opened."""
    return _finite("step", step) * divider(cc=cc, cadc=cadc, ch=ch, chys=chys, cp_cds=cp_cds)


def cds_reading(*, outp, outn, g, cref, cf, vexc):
    """The reading R in farads from the CDS nodes' moves since the clamp edge.

    outp and outn are the moves of OUTP and OUTN in volts (the clamps hold both at VCMO, so the
    difference starts from zero), g is the divider measured in the same run, cref the selected
    reference and cf the realised feedback capacitor in farads.
    """
    _finite("outp", outp)
    _finite("outn", outn)
    _positive(g=g, cf=cf, vexc=vexc)
    _present(cref=cref)
    if g > 1:
        raise ValueError(f"g = {g!r} can't exceed 1")
    return cref + (outp - outn) / g * cf / vexc


def ripple_factor(*, frequency, spacing):
    """|1 - exp(j 2 pi f spacing)|: the gain of two samples spacing seconds apart on a ripple of frequency f in hertz."""
    _positive(frequency=frequency, spacing=spacing)
    return abs(1 - np.exp(2j * np.pi * frequency * spacing))


def cds_filter(*, frequency, spacing):
    """|2 sin(pi f spacing)|^2: the power gain of the difference of two samples spacing seconds apart.

    frequency is in hertz, one number or an array of them, none negative, and the result has its shape.
    """
    _positive(spacing=spacing)
    values = np.asarray(frequency)
    if values.dtype.kind not in "iuf" or values.size == 0:
        raise ValueError(f"frequency = {frequency!r} is not a number or an array of numbers")
    values = values.astype(float)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError(f"frequency = {frequency!r} must be finite and not negative")
    gain = (2 * np.sin(np.pi * values * spacing)) ** 2
    return float(gain) if gain.ndim == 0 else gain


# Noise

def ota_density(*, celsius, gamma_nf, gm, cf, ctot):
    """The OTA's differential output noise density in V^2/Hz below the loop's pole.

    Each half of the input pair refers 4 k T gamma_nf / gm to the input, the two halves add,
    and the loop divides by the feedback factor beta = cf / ctot. gm in siemens.
    """
    _positive(gamma_nf=gamma_nf, gm=gm, cf=cf, ctot=ctot)
    beta = cf / ctot
    return 2 * 4 * BOLTZMANN * kelvin(celsius=celsius) * gamma_nf / gm / beta**2


def loop_pole(*, gm, cf, ctot, cleff):
    """The closed loop's single pole in hertz, beta gm / (2 pi cleff), with cleff the effective load per side."""
    _positive(gm=gm, cf=cf, ctot=ctot, cleff=cleff)
    return cf / ctot * gm / (2 * math.pi * cleff)


def _flicker_integral(slope, product):
    """The integral over x > 0 of x^-slope 4 sin^2(pi x) / (1 + (x / product)^2), with product = pole spacing.

    Gauss-Legendre on octaves from x = 2^-60 to 1 and on whole periods up to x = 64. Beyond that, sin^2 is
    replaced by its mean of 1/2, which leaves an error of order 1 / (2 pi^2 x^2) of the tail there.
    """
    def integrand(x):
        return x**-slope * 4 * np.sin(np.pi * x) ** 2 / (1 + (x / product) ** 2)

    def smooth(x):
        return 2 * x**-slope / (1 + (x / product) ** 2)

    def gauss(edges, function):
        low, high = edges[:-1, None], edges[1:, None]
        x = (low + high) / 2 + (high - low) / 2 * _NODES
        return float(np.sum((high - low) / 2 * _WEIGHTS * function(x)))

    # integrate near zero and over whole periods
    edges = np.concatenate([2.0 ** np.arange(-60, 0), np.arange(1.0, _PERIODS + 1)])
    body = gauss(edges, integrand)

    # add the tail at the mean of sin^2, its far end in closed form
    far = _PERIODS * 2.0 ** np.arange(0, 81)
    tail = gauss(far, smooth) + 2 * product**2 * far[-1] ** (-slope - 1) / (slope + 1)
    return body + tail


def cds_variance(*, white, flicker, slope, reference, pole, spacing):
    """The variance in V^2 of the difference of two samples spacing seconds apart, after a single pole in hertz.

    The noise has the one-sided density white + flicker (reference / f)^slope in V^2/Hz, with reference in
    hertz. The white part is white pi pole (1 - exp(-2 pi pole spacing)) in closed form, and the 1/f part is
    flicker reference^slope spacing^(slope - 1) times a numerical integral over x = f spacing. white and
    flicker may be zero, and slope must lie from 0.5 to 2.
    """
    _present(white=white, flicker=flicker)
    _positive(reference=reference, pole=pole, spacing=spacing)
    _finite("slope", slope)
    if not SLOPES[0] <= slope <= SLOPES[1]:
        raise ValueError(f"slope = {slope!r} lies outside {SLOPES[0]} to {SLOPES[1]}")

    product = pole * spacing
    thermal = white * math.pi * pole * -math.expm1(-2 * math.pi * product)
    if flicker == 0:
        return thermal
    return thermal + flicker * reference**slope * spacing ** (slope - 1) * _flicker_integral(slope, product)


def single_pole_variance(*, density, pole):
    """The integral from 0 to infinity of density / (1 + (f / pole)^2) df, that is density pole pi / 2."""
    _positive(density=density, pole=pole)
    return density * pole * math.pi / 2


def ota_noise(*, celsius, gamma_nf, cf, ctot, cleff, vexc, samples=2):
    """The OTA's thermal noise as capacitance in farads rms, for samples uncorrelated samples (2 with CDS).

    The sampled output variance is 2 k T gamma_nf / (beta cleff), so the charge at the summing
    node is 2 k T gamma_nf cf ctot / cleff per sample, and the capacitance is the charge over vexc.
    """
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise ValueError(f"samples = {samples!r} must be a whole number of at least 1")
    _positive(cleff=cleff, vexc=vexc)

    # gm cancels between the density and the pole, so any value gives the same variance
    density = ota_density(celsius=celsius, gamma_nf=gamma_nf, gm=1.0, cf=cf, ctot=ctot)
    pole = loop_pole(gm=1.0, cf=cf, ctot=ctot, cleff=cleff)
    output = single_pole_variance(density=density, pole=pole)
    return math.sqrt(samples * output) * cf / vexc


def ota_flicker_noise(*, density, slope, reference, cf, ctot, cleff, gm, vexc, spacing):
    """The OTA's 1/f noise after CDS as capacitance in farads rms.

    density is the differential input-referred 1/f density in V^2/Hz at reference hertz, falling as
    f^-slope. The loop divides it by beta^2 = (cf / ctot)^2 and passes it through its pole
    beta gm / (2 pi cleff). The two samples, spacing seconds apart, are correlated, so the variance is that of
    their difference. The output charge is cf times the output, and the capacitance is the charge over vexc.
    """
    _present(density=density)
    _positive(vexc=vexc)
    pole = loop_pole(gm=gm, cf=cf, ctot=ctot, cleff=cleff)
    output = cds_variance(white=0.0, flicker=density / (cf / ctot) ** 2, slope=slope, reference=reference, pole=pole,
                          spacing=spacing)
    return math.sqrt(output) * cf / vexc


def clamp_noise(*, celsius, cc, cadc, ch, chys, cp_cds, cf, vexc):
    """The clamps' kT/C as capacitance in farads rms.

    Each CDS node keeps k T / (cc + cadc + ch + chys + cp_cds) when its clamp opens. The two
    sides add, and the sum is referred back to the OTA output through 1/g and to the summing
    node through cf.
    """
    _positive(cf=cf, vexc=vexc)
    g = divider(cc=cc, cadc=cadc, ch=ch, chys=chys, cp_cds=cp_cds)
    node = ktc_variance(celsius=celsius, capacitance=cc + cadc + ch + chys + cp_cds)
    return math.sqrt(2 * node) / g * cf / vexc


def adc_noise(*, celsius, cc, cadc, ch, chys, cp_cds, cf, vexc):
    """The ADC's own sampling noise, k T / cadc on each side referred through 1/g and cf, in farads rms."""
    _positive(cf=cf, vexc=vexc)
    g = divider(cc=cc, cadc=cadc, ch=ch, chys=chys, cp_cds=cp_cds)
    return math.sqrt(2 * ktc_variance(celsius=celsius, capacitance=cadc)) / g * cf / vexc


def noise(*, celsius, gamma_nf, cf, ctot, cleff, vexc, cc, cadc, ch, chys, cp_cds):
    """Every noise term in farads rms, with the front end's total of OTA and clamp and the total with the ADC."""
    cds = {"cc": cc, "cadc": cadc, "ch": ch, "chys": chys, "cp_cds": cp_cds}
    ota = ota_noise(celsius=celsius, gamma_nf=gamma_nf, cf=cf, ctot=ctot, cleff=cleff, vexc=vexc)
    clamp = clamp_noise(celsius=celsius, cf=cf, vexc=vexc, **cds)
    adc = adc_noise(celsius=celsius, cf=cf, vexc=vexc, **cds)
    return Noise(ota=ota, clamp=clamp, adc=adc, front_end=math.hypot(ota, clamp), with_adc=math.hypot(ota, clamp, adc))
