"""Kit descriptions"""

import pytest

from tubcap import kits


def test_names():
    assert kits.names() == ["sg13g2", "sky130"]


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_load(name):
    kit = kits.load(name)
    print(f"{name}: vdd {kit.vdd} V, nmos {kit.device('nmos')['model']}")
    assert kit.name == name
    low, high = kit["vdd_range"]
    assert low < kit.vdd < high
    assert kit["mismatch"]["nmos_avt_mv_um"] > 0
    assert kit["mismatch"]["pmos_avt_mv_um"] > 0


def test_unknown_kit():
    with pytest.raises(kits.UnknownKit) as caught:
        kits.load("nokit")
    message = str(caught.value)
    assert "nokit" in message
    assert "sky130" in message and "sg13g2" in message
    assert isinstance(caught.value, ValueError)


def test_empty_name():
    with pytest.raises(kits.UnknownKit):
        kits.load("")


def test_unknown_device():
    with pytest.raises(KeyError, match="inductor"):
        kits.load("sky130").device("inductor")
