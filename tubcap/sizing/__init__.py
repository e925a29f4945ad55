"""Hand sizing"""

import math

from .. import kits


def _avt_mv_um(kit, kind):
    if isinstance(kit, str):
        kit = kits.load(kit)
    try:
        return kit["mismatch"][f"{kind}_avt_mv_um"]
    except KeyError:
        raise ValueError(f"kit {kit.name} gives no threshold mismatch for {kind!r}") from None


def model_scale(kit, kind, w, l):
    """The factor by which the kit's model widens the Pelgrom sigma of one device of w by l um (1 where it doesn't)."""
    if isinstance(kit, str):
        kit = kits.load(kit)
    scale = kit["mismatch"].get(f"{kind}_scale")
    if not scale:
        return 1.0
    return (scale["l"][0] / l + scale["l"][1]) * (scale["w"][0] / w + scale["w"][1]) * (scale["area"][0] / (w * l) + scale["area"][1])


def pair_area_um2(kit, sigma_mv, kind="nmos"):
    """W L of one device of a differential pair whose input offset has the standard deviation sigma_mv, by Pelgrom alone."""
    if not sigma_mv > 0:
        raise ValueError(f"an offset sigma of {sigma_mv} mV can't be met; give a positive one")
    return 2 * (_avt_mv_um(kit, kind) / sigma_mv) ** 2


def pair_offset_mv(kit, w, l, m=1, kind="nmos"):
    """Standard deviation of a differential pair's input offset, for units of w by l um, m in parallel on each side."""
    if not min(w, l, m) > 0:
        raise ValueError(f"a device of w={w} l={l} m={m} has no area; give positive sizes")
    return math.sqrt(2) * _avt_mv_um(kit, kind) * model_scale(kit, kind, w, l) / math.sqrt(w * l * m)
