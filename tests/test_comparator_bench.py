"""Comparator bench on a behavioural stand-in and on the SKY130 schematic"""

import math
import re

import pytest

from tubcap import ROOT, bench, kits, netlist

STANDIN = ROOT / "tests" / "cases" / "comparator_standin.sp"
FIGURES = ("offset_mv", "kickback_mv", "hold_errors")


def standin(folder, offset_mv, holds=True, kick_ff=0.0, sense=1):
    """The stand-in comparator with its planted offset, as a cell netlist."""
    path = folder / "standin.sp"
    path.write_text(f".param planted_offset={offset_mv / 1000} planted_hold={int(holds)} planted_kick={kick_ff * 1e-15} planted_sense={sense}\n" + STANDIN.read_text())
    return path


def run(folder, cell, kit_name="sky130", **options):
    figures = bench.standalone("comparator", kit_name, cell, folder=folder / "run", **options)
    print(f"{cell.name} on {kit_name}: " + ", ".join(f"{name} {figures.get(name)}" for name in FIGURES))
    return figures


def printed(folder):
    """Each figure line of the run's log."""
    (log,) = (folder / "run").glob("*.log")
    return [line for line in log.read_text().splitlines() if re.match(rf"({'|'.join(FIGURES)}) = ", line)]


@pytest.mark.parametrize("kit_name", kits.names())
def test_deck_rules(kit_name):
    text = netlist.render_bench("comparator", kit_name)
    title, *lines = text.splitlines()
    cards = [line.split()[0].lower() for line in lines if line.strip() and not line.startswith("*")]
    assert title.startswith("* ") and kit_name in title
    assert not {".lib", ".include", ".inc", ".temp", "setseed"} & set(cards)
    assert not re.search(r"(?im)^\s*\.options?\b.*\bseed\b", text)
    assert not re.search(r"(?im)^\s*\.param\s+vdd\b", text)
    assert re.search(r"(?m)^X\w+ .* strongarm_comparator$", text)
    assert "{vdd}" in text
    assert text.count("print offset_mv") == 1 and text.count("print kickback_mv") == 1
    assert text.count("print hold_errors") == 1


@pytest.mark.parametrize("kit_name", kits.names())
@pytest.mark.parametrize("planted", [3.0, -7.0])
def test_planted_offset(tmp_path, kit_name, planted):
    figures = run(tmp_path, standin(tmp_path, planted), kit_name, corner=None)
    assert abs(figures["offset_mv"] - planted) < 0.05
    assert figures["hold_errors"] == 0
    assert 0 <= figures["kickback_mv"] < 0.01
    assert sorted(line.split()[0] for line in printed(tmp_path)) == sorted(FIGURES)


@pytest.mark.parametrize("kit_name", kits.names())
def test_planted_kickback(tmp_path, kit_name):
    # A CLK edge of vdd through 10 fF onto 1 pF, far faster than the 10 ns of the 10 kohm source: vdd * 10f / 1.01p
    expected = kits.load(kit_name).vdd * 10e-15 / 1.01e-12 * 1000
    figures = run(tmp_path, standin(tmp_path, 3.0, kick_ff=10.0), kit_name, corner=None)
    print(f"kickback {figures['kickback_mv']:.3f} mV against {expected:.3f} mV by hand")
    assert figures["kickback_mv"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("planted", [61.0, -61.0, 500.0])
def test_offset_out_of_range(tmp_path, planted):
    figures = run(tmp_path, standin(tmp_path, planted), corner=None)
    assert not math.isfinite(figures["offset_mv"])
    assert not math.isfinite(figures["hold_errors"])
    assert len(printed(tmp_path)) == 3


def test_inverted_sense(tmp_path):
    figures = run(tmp_path, standin(tmp_path, 3.0, sense=-1), corner=None)
    assert not math.isfinite(figures["offset_mv"])
    assert not math.isfinite(figures["hold_errors"])


def test_output_lost_in_reset(tmp_path):
    figures = run(tmp_path, standin(tmp_path, 3.0, holds=False), corner=None)
    assert figures["hold_errors"] > 0
    assert abs(figures["offset_mv"] - 3.0) < 0.05


def test_missing_cell(tmp_path):
    with pytest.raises(FileNotFoundError):
        run(tmp_path, tmp_path / "absent.sp", corner=None)


@pytest.mark.parametrize("garble, reason", [
    (lambda text: text.replace("Chold held VSS 1p", "Chold held VSS"), "not a valid capacitor"),
    (lambda text: text.replace("strongarm_comparator", "other_comparator"), "unknown subckt"),
    (lambda text: text.replace("tanh(", "tanh(("), "fatal error"),
    (lambda text: "", "unknown subckt"),
], ids=["no_value", "other_name", "unbalanced", "empty"])
def test_garbled_cell(tmp_path, garble, reason):
    path = standin(tmp_path, 3.0)
    path.write_text(garble(path.read_text()))
    with pytest.raises(bench.SimulationFailed, match=reason):
        run(tmp_path, path, corner=None)


def test_default_folder_of_each_worker(monkeypatch):
    monkeypatch.setenv("PYTEST_XDIST_WORKER", "gw3")
    print(f"default run folder on worker gw3: {bench.run_folder('comparator-sky130-tt')}")
    assert bench.run_folder("comparator-sky130-tt") == bench.RUNS / "comparator-sky130-tt-gw3"
    monkeypatch.delenv("PYTEST_XDIST_WORKER")
    assert bench.run_folder("comparator-sky130-tt") == bench.RUNS / "comparator-sky130-tt"


@pytest.mark.slow
def test_sky130_schematic(tmp_path):
    cell = netlist.write(netlist.render_cell("strongarm_comparator", "sky130"), tmp_path / "strongarm_comparator.sp")
    figures = run(tmp_path, cell, "sky130", corner="tt", seed=1)
    assert math.isfinite(figures["offset_mv"]) and abs(figures["offset_mv"]) < 20
    assert figures["hold_errors"] == 0
    assert 0 < figures["kickback_mv"] < 100
