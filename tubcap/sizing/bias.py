"""The bias generator's current by hand"""

import math

from .. import kits, netlist
from . import design

# A bench current within this share of the hand value passes; a factor of 2 or a wrong tap fails
TOLERANCE = 0.2
# The current's change between two temperatures must follow the resistor's within this many points
TEMPERATURE_POINTS = 0.015


class BiasError(ValueError):
    pass


def fraction(size):
    """The divider's tap that the bias resistor carries, from its segment counts."""
    counts = [size[part]["m"] for part in ("divider_top", "divider_middle", "divider_bottom")]
    if any(not isinstance(count, int) or count < 1 for count in counts):
        raise BiasError(f"the divider's parts need whole segment counts of 1 or more, not {counts}")
    return counts[2] / sum(counts)


def resistance(kit, size):
    """The bias resistor's chain from the kit's nominal sheet, its ends left out."""
    sheet = kit["passives"]["resistor_sheet_ohm"]
    segment = size["bias"]
    if segment["w"] <= 0 or segment["l"] <= 0 or segment.get("m", 1) < 1:
        raise BiasError(f"the bias resistor's segments can't be {segment}")
    return segment.get("m", 1) * sheet * segment["l"] / segment["w"]


def hand(kit_name, size=None):
    """{fraction, ohm, current_ua}: VREF times the divider's fraction over the bias resistor, at typical."""
    kit = kits.load(kit_name)
    size = size or netlist.sizes("bias_generator", kit)
    share = fraction(size)
    ohm = resistance(kit, size)
    vref = design.load_design(kit.name)[kit.name]["vref"]
    return {"fraction": share, "ohm": ohm, "current_ua": vref * share / ohm * 1e6}


def _finite(value, what):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise BiasError(f"{what} must be a finite positive number, not {value!r}")
    return float(value)


def compare(current_ua, expected_ua, tolerance=TOLERANCE):
    """(share apart, passed) of a bench current against the hand value."""
    share = _finite(current_ua, "the bench current") / _finite(expected_ua, "the hand current") - 1
    return share, abs(share) <= tolerance


def resistor_ratio(kit, hot, cold):
    """The bias resistor's body at hot over cold, from its card's tc1 and tc2 about tnom."""
    tc1, tc2, nominal = kit["passives"]["resistor_tc"]

    def factor(temp):
        return 1 + tc1 * (temp - nominal) + tc2 * (temp - nominal) ** 2

    return factor(hot) / factor(cold)


def compare_temperature(current_hot, current_cold, resistor_hot_over_cold, points=TEMPERATURE_POINTS):
    """(current ratio, expected ratio, passed): the current's hot over cold against the resistor's inverse."""
    ratio = _finite(current_hot, "the hot current") / _finite(current_cold, "the cold current")
    expected = 1 / _finite(resistor_hot_over_cold, "the resistor's ratio")
    return ratio, expected, abs(ratio - expected) <= points
