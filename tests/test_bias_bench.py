"""The bias bench's measurements on a behavioural stand-in"""

import math

import pytest

from tubcap import ROOT, bench, kits, netlist
from tubcap.sizing import bias

STANDIN = ROOT / "tests" / "cases" / "bias" / "standin.sp.j2"
KIT = "sg13g2"
PLANTED = {"scale": 1.0, "on": 1, "tau": 1e-9, "wander": 0.0, "ripple": 0.0, "vcmi": 0.0, "vcmo": 0.0, "ohm": 1.0}


def standin(folder, **changes):
    """The stand-in as a cell netlist with the kit's own bias resistor and its planted values."""
    kit = kits.load(KIT)
    size = netlist.sizes("bias_generator", kit)
    text = netlist.environment(kit).from_string(STANDIN.read_text()).render(size=size, fraction=bias.fraction(size))
    planted = PLANTED | changes
    path = folder / "standin.sp"
    path.write_text(" ".join([".param", *(f"planted_{name}={value:g}" for name, value in planted.items())]) + "\n" + text)
    return path


def run(folder, **changes):
    figures = bench.standalone("bias", KIT, standin(folder, **changes), folder=folder / "run", minutes=5)
    print(f"planted {changes}: " + ", ".join(f"{name} {value:.5g}" for name, value in figures.items()))
    return figures


@pytest.mark.slow
@pytest.mark.parametrize("scale,inside", [(1.029, True), (1.031, False), (0.971, True), (0.969, False)])
def test_current_just_past_its_row(tmp_path, scale, inside):
    figures = run(tmp_path, scale=scale)
    assert figures["iota_error_pct"] == pytest.approx(100 * (scale - 1), abs=0.01)
    assert (abs(figures["iota_error_pct"]) <= 3) is inside


@pytest.mark.slow
def test_start_that_never_comes_fails_both_ramps(tmp_path):
    assert run(tmp_path, on=0)["startup_failures"] == 2


@pytest.mark.slow
def test_start_time_by_hand(tmp_path):
    # the current rises as 1 - exp(-t / 10 us), so it passes 99 % at 10 us ln 100, 1 us after the fast ramp began
    figures = run(tmp_path, tau=10e-6)
    expected = 10e-6 * math.log(100) - 1e-6
    print(f"start after the fast ramp {figures['startup_fast_ns']:.0f} ns against {expected * 1e9:.0f} ns by hand")
    assert figures["startup_failures"] == 0
    assert figures["startup_fast_ns"] == pytest.approx(expected * 1e9, rel=0.02)
    assert figures["startup_slow_ns"] == 0


@pytest.mark.slow
@pytest.mark.parametrize("wander,inside", [(0.0045, True), (0.0055, False)])
def test_wander_just_past_its_row(tmp_path, wander, inside):
    # a 50 kHz sine of that share swings 2.5 periods in the 50 us window, so its peak-to-peak is twice the share
    figures = run(tmp_path, wander=wander)
    assert figures["wander_pct"] == pytest.approx(200 * wander, rel=0.02)
    assert (figures["wander_pct"] <= 1) is inside


@pytest.mark.slow
def test_ripple_by_hand(tmp_path):
    # a 1 MHz sine of 1 % on the current reads as 1 % whatever its phase against the supply's ripple
    figures = run(tmp_path, ripple=0.01)
    assert figures["ripple_pct"] == pytest.approx(1.0, rel=0.02)


@pytest.mark.slow
@pytest.mark.parametrize("vcmi,vcmo", [(0.0049, -0.0051), (-0.0051, 0.0049)])
def test_references_in_both_orders(tmp_path, vcmi, vcmo):
    figures = run(tmp_path, vcmi=vcmi, vcmo=vcmo)
    assert figures["vcmi_error_mv"] == pytest.approx(1000 * vcmi, abs=0.01)
    assert figures["vcmo_error_mv"] == pytest.approx(1000 * vcmo, abs=0.01)


@pytest.mark.slow
def test_recovery_by_hand(tmp_path):
    # 100 kohm behind each reference and the switches' 1 kohm: the summing nodes' 58.5 pF start 20 mV above VCMI, so
    # VCMI stands 20 mV 100/101 exp(-t / tau) above it and passes 1 mV at tau ln(19.8); VCMO likewise with 11 pF and 50 mV
    figures = run(tmp_path, ohm=1e5)
    cmi = 101e3 * 58.5e-12 * math.log(20 * 100 / 101)
    cmo = 101e3 * 11e-12 * math.log(50 * 100 / 101)
    print(f"VCMI {figures['vcmi_recovery_ns']:.0f} ns against {cmi * 1e9:.0f} ns, "
          f"VCMO {figures['vcmo_recovery_ns']:.0f} ns against {cmo * 1e9:.0f} ns by hand")
    assert figures["vcmi_recovery_ns"] == pytest.approx(cmi * 1e9, rel=0.03)
    assert figures["vcmo_recovery_ns"] == pytest.approx(cmo * 1e9, rel=0.03)


@pytest.mark.slow
def test_recovery_past_the_run_reads_its_length(tmp_path):
    figures = run(tmp_path, ohm=1e7)
    assert figures["vcmi_recovery_ns"] == pytest.approx(95000, abs=50)


@pytest.mark.slow
def test_missing_port_fails(tmp_path):
    path = standin(tmp_path)
    path.write_text(path.read_text().replace(".subckt bias_generator VREF IOTA ICMP", ".subckt bias_generator VREF IOTA"))
    with pytest.raises(bench.SimulationFailed):
        bench.standalone("bias", KIT, path, folder=tmp_path / "run", minutes=5)
