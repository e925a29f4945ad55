"""The ota bench's step and gate-line readings on synthetic waveforms"""

import math
import tomllib

import pytest

from tubcap import ROOT, bench, crossings, kits, netlist

DECK = ROOT / "tests" / "cases" / "ota" / "settling.sp.j2"
KIT = "sky130"
STEP = {"start": 0.05, "step": -0.14, "tau": 0.3e-6, "tail": 0.0, "slow": 5e-6}
LEVELS = {"vbt": (0.97, 0.78, 0.67), "vbp": (0.90, 0.70, 0.58), "vbn": (0.47, 0.64, 0.76), "vbnc": (0.82, 1.04, 1.13),
          "vbpc": (0.76, 0.53, 0.36)}


def rows():
    """The project's rows on the ota bench's figures, by figure."""
    config = tomllib.loads((ROOT / "signoff" / f"cap_afe_{KIT}.toml").read_text())
    return {row["figure"].removeprefix("ota."): row for row in config["spec"] if row["figure"].startswith("ota.")}


def holds(figure, value):
    return math.isfinite(value) and not crossings.missed({"spec": [rows()[figure]]}, {figure: value})


def deck(folder, taus=None, step=None, drop=None):
    """The synthetic deck with planted step and gate lines; drop leaves one line or output out."""
    taus = {name: 1e-6 for name in LEVELS} | (taus or {})
    lines = [{"name": name, "standby": standby, "quarter": quarter, "full": full, "tau": taus[name]}
             for name, (standby, quarter, full) in LEVELS.items() if name != drop]
    text = netlist.environment(kits.load(KIT)).from_string(DECK.read_text()).render(lines=lines)
    if drop in ("outp", "outn"):
        text = text.replace(f" {drop} 0 V", " dropped 0 V")
    planted = STEP | (step or {})
    title, _, body = text.partition("\n")
    path = folder / "settling.sp"
    path.write_text("\n".join([title, ".param " + " ".join(f"planted_{name}={value:g}" for name, value in planted.items()), body]))
    return path


def run(folder, **changes):
    figures = bench.figures(bench.run_deck(deck(folder, **changes), kits.load(KIT), minutes=2))
    print(f"planted {changes}: " + ", ".join(f"{name} {value:.6g}" for name, value in sorted(figures.items())))
    return figures


@pytest.mark.slow
@pytest.mark.parametrize("sign", [1, -1])
def test_step_by_hand(tmp_path, sign):
    # a single pole: 0.1 % at tau ln(1000) after the edge, 3 % to 30 % over tau ln(10), and exp(-4.9 us / tau)
    # left at the hold edge
    tau = 0.5e-6
    figures = run(tmp_path, step={"step": sign * 0.14, "tau": tau})
    print(f"settling {figures['settle_ns']:.1f} ns against {tau * math.log(1000) * 1e9:.1f} ns by hand")
    assert figures["step_mv"] == pytest.approx(sign * 140, rel=1e-4)
    assert figures["step_tau_ns"] == pytest.approx(tau * 1e9, rel=0.01)
    assert figures["settle_ns"] == pytest.approx(tau * math.log(1000) * 1e9, abs=5)
    assert figures["settle_clamp_ns"] == pytest.approx(figures["settle_ns"] + 100, abs=1e-6)
    assert figures["hold_edge_error_pct"] == pytest.approx(-100 * math.exp(-4.9e-6 / tau), rel=0.03)


@pytest.mark.slow
@pytest.mark.parametrize("settle,inside", [(4.49e-6, True), (4.51e-6, False)])
def test_settling_just_past_its_row(tmp_path, settle, inside):
    tau = (settle - 0.1e-6) / math.log(1000)
    figures = run(tmp_path, step={"tau": tau})
    assert figures["settle_clamp_ns"] == pytest.approx(settle * 1e9, abs=5)
    assert holds("settle_clamp_ns", figures["settle_clamp_ns"]) is inside


@pytest.mark.slow
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share,inside", [(0.00099, True), (0.00101, False), (-0.00099, True), (-0.00101, False)])
def test_hold_edge_error_just_past_its_row(tmp_path, sign, share, inside):
    # a tail of 5 us holds share at the hold edge when it starts at share exp(4.9 / 5), and is gone
    # by the end of the run; a negative share overshoots and reads positive
    tail = share * math.exp(4.9 / 5)
    figures = run(tmp_path, step={"step": sign * 0.14, "tail": tail, "slow": 5e-6})
    print(f"hold-edge error {figures['hold_edge_error_pct']:.5f} % against {-100 * share:.5f} % by hand")
    assert figures["hold_edge_error_pct"] == pytest.approx(-100 * share, rel=0.03)
    assert holds("hold_edge_error_pct", figures["hold_edge_error_pct"]) is inside


@pytest.mark.slow
def test_tail_still_moving_at_the_hold_edge_fails(tmp_path):
    # 0.2 % of the step left 4.8 us after the edge and falling with 5 us, which a final value taken
    # in the last 0.1 us before the hold edge would have read as settled
    tail = 0.002 * math.exp(4.8 / 5)
    figures = run(tmp_path, step={"tail": tail, "slow": 5e-6})
    assert figures["hold_edge_error_pct"] == pytest.approx(-0.2 * math.exp(-0.1 / 5), rel=0.03)
    assert not holds("hold_edge_error_pct", figures["hold_edge_error_pct"])
    assert not holds("settle_clamp_ns", figures["settle_clamp_ns"])


@pytest.mark.slow
def test_tail_just_inside_passes(tmp_path):
    # a tail of 0.09 % at 4.4 us after the edge, falling with 5 us, is inside 0.1 % from the clamp edge's 4.5 us on
    tail = 0.0009 * math.exp(4.4 / 5)
    figures = run(tmp_path, step={"tail": tail, "slow": 5e-6})
    assert holds("hold_edge_error_pct", figures["hold_edge_error_pct"])
    assert holds("settle_clamp_ns", figures["settle_clamp_ns"])


@pytest.mark.slow
@pytest.mark.parametrize("output", ["outp", "outn"])
def test_missing_output_fails(tmp_path, output):
    with pytest.raises(bench.SimulationFailed):
        run(tmp_path, drop=output)


@pytest.mark.slow
def test_flat_output_fails(tmp_path):
    with pytest.raises(bench.SimulationFailed):
        run(tmp_path, step={"step": 0})


@pytest.mark.slow
def test_lines_by_hand(tmp_path):
    # an RC line passes 1 % of its move at tau ln(100) after the target switches at 1.005 us, and has
    # exp(-0.505 us / tau) of it left at 1.51 us
    taus = {"vbt": 5e-6, "vbp": 8e-6, "vbn": 10e-6, "vbnc": 50e-6, "vbpc": 20e-6}
    figures = run(tmp_path, taus=taus)
    for mode in ("quarter", "standby"):
        for name, tau in taus.items():
            figure = figures[f"bias_settle_{mode}_{name}_ns"]
            expected = tau * math.log(100) * 1e9 - 5
            print(f"{mode} {name}: {figure:.0f} ns against {expected:.0f} ns by hand")
            assert figure == pytest.approx(expected, rel=0.02)
        assert figures[f"bias_settle_{mode}_ns"] == figures[f"bias_settle_{mode}_vbnc_ns"]
        assert figures[f"bias_left_{mode}_pct"] == pytest.approx(100 * math.exp(-0.505 / 50), rel=0.01)


@pytest.mark.slow
@pytest.mark.parametrize("slow,fast", [("vbt", "vbnc"), ("vbnc", "vbt")])
def test_worst_line_in_both_orders(tmp_path, slow, fast):
    figures = run(tmp_path, taus={slow: 20e-6, fast: 10e-6})
    for mode in ("quarter", "standby"):
        assert figures[f"bias_settle_{mode}_ns"] == figures[f"bias_settle_{mode}_{slow}_ns"]
        assert figures[f"bias_settle_{mode}_ns"] > figures[f"bias_settle_{mode}_{fast}_ns"]
        assert figures[f"bias_left_{mode}_pct"] == pytest.approx(100 * math.exp(-0.505 / 20), rel=0.01)


@pytest.mark.slow
@pytest.mark.parametrize("left,inside", [(0.0099, True), (0.0101, False)])
def test_lines_just_past_their_row(tmp_path, left, inside):
    tau = 0.505e-6 / math.log(1 / left)
    figures = run(tmp_path, taus={name: tau for name in LEVELS})
    for mode in ("quarter", "standby"):
        assert figures[f"bias_left_{mode}_pct"] == pytest.approx(100 * left, rel=0.01)
        assert holds(f"bias_left_{mode}_pct", figures[f"bias_left_{mode}_pct"]) is inside


@pytest.mark.slow
def test_line_still_moving_at_the_end_fails(tmp_path):
    # 200 us leaves exp(-3), 5 % of the move, at the end of the 600 us run
    figures = run(tmp_path, taus={"vbnc": 200e-6})
    for mode in ("quarter", "standby"):
        assert math.isnan(figures[f"bias_settle_{mode}_vbnc_ns"])
        assert math.isnan(figures[f"bias_settle_{mode}_ns"])
        assert not holds(f"bias_left_{mode}_pct", figures[f"bias_left_{mode}_pct"])


@pytest.mark.slow
def test_missing_line_fails(tmp_path):
    with pytest.raises(bench.SimulationFailed):
        run(tmp_path, drop="vbpc")
