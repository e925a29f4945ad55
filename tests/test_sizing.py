"""Pair sizing against the kits' mismatch"""

import math
import tomllib

import pytest

from tubcap import ROOT, kits, sizing


def test_area_by_hand():
    # Pelgrom for sky130 at 3 mV: W L = 2 (Avt / sigma)^2 = 2 * (3.356 / 3)^2
    area = sizing.pair_area_um2(kits.load("sky130"), 3.0)
    print(f"sky130 pair for 3 mV: {area:.4f} um2 per device")
    assert area == pytest.approx(2.5028, abs=1e-4)


def test_model_scale_by_hand():
    # sky130 nfet, 2 um by 1 um: (0.064 + 0.992) (0.245 / 2 + 0.965) (0.056 / 2 + 0.999) = 1.056 * 1.0875 * 1.027 = 1.1794
    assert sizing.model_scale("sky130", "nmos", 2.0, 1.0) == pytest.approx(1.1794, abs=1e-4)
    assert sizing.model_scale("sky130", "pmos", 2.0, 1.0) == 1.0
    assert sizing.model_scale("sg13g2", "nmos", 2.0, 1.0) == 1.0


def test_kit_by_name():
    assert sizing.pair_area_um2("sg13g2", 3.0) == pytest.approx(2 * (3.9 / 3.0) ** 2)
    assert sizing.pair_area_um2("sg13g2", 3.0, kind="pmos") == pytest.approx(2 * (2.2 / 3.0) ** 2)


@pytest.mark.parametrize("kit_name", kits.names())
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_inverse(kit_name, kind):
    kit = kits.load(kit_name)
    for sigma in (0.5, 3.0, 12.0):
        area = sizing.pair_area_um2(kit, sigma, kind)
        scale = sizing.model_scale(kit, kind, area, 1.0)
        assert sizing.pair_offset_mv(kit, area, 1.0, kind=kind) / scale == pytest.approx(sigma)
        scale = sizing.model_scale(kit, kind, area / 4, 0.5)
        assert sizing.pair_offset_mv(kit, area / 4, 0.5, m=8, kind=kind) / scale == pytest.approx(sigma)


@pytest.mark.parametrize("sigma", [0, -1.0, math.nan])
def test_non_positive_sigma(sigma):
    with pytest.raises(ValueError):
        sizing.pair_area_um2("sky130", sigma)


@pytest.mark.parametrize("w, l, m", [(0, 1, 1), (1, -0.5, 1), (1, 1, 0)])
def test_non_positive_size(w, l, m):
    with pytest.raises(ValueError):
        sizing.pair_offset_mv("sky130", w, l, m)


def test_unknown_device_kind():
    with pytest.raises(ValueError, match="resistor"):
        sizing.pair_area_um2("sky130", 3.0, kind="resistor")


def test_comparator_pair_meets_target():
    with (ROOT / "cells" / "strongarm_comparator" / "sizes.toml").open("rb") as stream:
        pair = tomllib.load(stream)["sky130"]["pair"]
    offset = sizing.pair_offset_mv("sky130", pair["w"], pair["l"], pair.get("m", 1))
    print(f"comparator pair {pair}: {offset:.3f} mV sigma")
    assert offset <= 3.0
