"""The OTA bench against the hand sizing"""

import math
import shutil

import pytest

from tubcap import ROOT, bench
from tubcap.sizing import against

CASES = ROOT / "tests" / "cases" / "against"
HAND = {"gm_us": 100.0, "beta": 0.05, "cleff_pf": 4.0, "tau_ns": 800.0, "idd_full_ua": 20.0, "idd_quarter_ua": 5.0}


def matching(**changes):
    """Bench figures that equal HAND exactly, with changes."""
    unity = HAND["gm_us"] * 1e-6 * HAND["beta"] / (2 * math.pi * HAND["cleff_pf"] * 1e-12) / 1e3
    figures = {"unity_loop_gain_khz": unity, "step_tau_ns": HAND["tau_ns"], "idd_full_ua": HAND["idd_full_ua"],
               "idd_quarter_ua": HAND["idd_quarter_ua"]}
    figures.update(changes)
    return figures


def passed(rows):
    return {name: ok for name, _, _, _, ok in rows}


def test_equal_figures_pass():
    rows = against.compare(matching(), HAND)
    for name, bench_value, sized, share, ok in rows:
        print(f"{name}: bench {bench_value:.4g}, hand {sized:.4g}, {share * 100:+.2f} %")
    assert all(passed(rows).values())
    assert abs(rows[0][3]) < 1e-9


@pytest.mark.parametrize("figure,row", [("unity_loop_gain_khz", "gm_us"), ("step_tau_ns", "tau_ns"), ("idd_full_ua", "idd_full_ua")])
@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_the_tolerance_fails(figure, row, sign):
    value = matching()[figure]
    inside = against.compare(matching(**{figure: value * (1 + sign * 0.29)}), HAND)
    outside = against.compare(matching(**{figure: value * (1 + sign * 0.31)}), HAND)
    print(f"{figure} {sign * 29:+d} %: {passed(inside)[row]}, {sign * 31:+d} %: {passed(outside)[row]}")
    assert passed(inside)[row] and not passed(outside)[row]


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("figure,row", [("unity_loop_gain_khz", "gm_us"), ("step_tau_ns", "tau_ns"), ("idd_full_ua", "idd_full_ua")])
def test_factor_of_two_fails(figure, row, factor):
    assert not passed(against.compare(matching(**{figure: matching()[figure] * factor}), HAND))[row]


def test_swapped_modes_fail():
    swapped = matching(idd_full_ua=HAND["idd_quarter_ua"], idd_quarter_ua=HAND["idd_full_ua"])
    result = passed(against.compare(swapped, HAND))
    print(f"full and quarter swapped: {result}")
    assert not result["idd_full_ua"] and not result["quarter_share"]


@pytest.mark.parametrize("value", [None, math.nan, math.inf, True, "1.0"])
@pytest.mark.parametrize("figure", against.FIGURES)
def test_missing_or_garbled_figure_fails(figure, value):
    figures = matching()
    if value is None:
        del figures[figure]
    else:
        figures[figure] = value
    with pytest.raises(against.AgainstError):
        against.compare(figures, HAND)


def test_non_positive_figure_fails():
    with pytest.raises(against.AgainstError):
        against.compare(matching(step_tau_ns=-1.0), HAND)


def test_hand_time_constant_by_hand():
    # SKY130 at Cx = 12 pF: 2 + 12 + 15.75 + 2 pF on the summing node, 0.15 + 0.5 + 4 pF in series with 1.6 pF of load
    expected = against.hand("sky130")
    beta = 2 / 31.75
    cleff = 2 * (1 - beta) + 0.15 + 0.5 + 4 * 1.6 / 5.6
    print(f"hand beta {expected['beta']:.5f} against {beta:.5f}, CLeff {expected['cleff_pf']:.4f} pF against {cleff:.4f} pF")
    assert expected["beta"] == pytest.approx(beta, rel=1e-9)
    assert expected["cleff_pf"] == pytest.approx(cleff, rel=1e-9)
    assert expected["tau_ns"] == pytest.approx(cleff * 1e-12 / (beta * expected["gm_us"] * 1e-6) * 1e9, rel=1e-9)


# Figures from a sign-off run

def copied_run(tmp_path):
    """A copy of the case's sign-off run, to change."""
    folder = tmp_path / "cap_afe_sg13g2"
    shutil.copytree(CASES / "cap_afe_sg13g2", folder)
    return folder


def test_signoff_figures_read():
    figures = against.signoff_figures(CASES / "cap_afe_sg13g2")
    print(f"read from the case: {figures}")
    assert figures == {"unity_loop_gain_khz": 336.9601, "step_tau_ns": 480.66844668, "idd_full_ua": 31.870201506,
                       "idd_quarter_ua": 9.164530977}


def test_signoff_report_missing_fails(tmp_path):
    folder = copied_run(tmp_path)
    (folder / "report.json").unlink()
    with pytest.raises(against.AgainstError, match="no sign-off report") as error:
        against.signoff_figures(folder)
    print(error.value)


@pytest.mark.parametrize("text", ['{"name": "cap_afe_sg13g2", "checks": {"spec": ', "", "\xff\xfe", "[]",
                                  '{"name": "cap_afe_sky130", "checks": {"spec": {}}}',
                                  '{"name": "cap_afe_sg13g2", "checks": {"drc": {}}}',
                                  '{"name": "cap_afe_sg13g2", "checks": {"spec": {}}, "not_run": ["spec"]}'],
                         ids=["cut_short", "empty", "not_text", "list", "other_configuration", "no_spec", "spec_not_run"])
def test_signoff_report_garbled_fails(tmp_path, text):
    folder = copied_run(tmp_path)
    (folder / "report.json").write_bytes(text.encode("latin-1"))
    with pytest.raises(against.AgainstError) as error:
        against.signoff_figures(folder)
    print(error.value)


@pytest.mark.parametrize("figure", against.FIGURES)
def test_signoff_figure_missing_fails(tmp_path, figure):
    folder = copied_run(tmp_path)
    log = folder / "spec" / "ota" / "typical" / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True) if not line.startswith(f"{figure} ")))
    with pytest.raises(against.AgainstError, match=f"gives no {figure}") as error:
        against.signoff_figures(folder)
    print(error.value)


@pytest.mark.parametrize("line", ["step_tau_ns = x", "Error: measure  unity_loop_gain_khz  when(WHEN) : out of interval"])
def test_signoff_log_garbled_fails(tmp_path, line):
    folder = copied_run(tmp_path)
    log = folder / "spec" / "ota" / "typical" / "run.log"
    log.write_text(log.read_text() + line + "\n")
    with pytest.raises(against.AgainstError) as error:
        against.signoff_figures(folder)
    print(error.value)


def test_signoff_figures_at_other_corner_only_fail(tmp_path):
    folder = copied_run(tmp_path)
    (folder / "spec" / "ota" / "typical").rename(folder / "spec" / "ota" / "slow_hot")
    with pytest.raises(against.AgainstError, match="no log of ota at typical, only at slow_hot") as error:
        against.signoff_figures(folder)
    print(error.value)


@pytest.mark.slow
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_bench_at_typical_against_hand_sizing(kit_name):
    folder = against.SIGNOFF / f"cap_afe_{kit_name}"
    print(f"reading the ota bench at typical from the sign-off run in {folder.relative_to(ROOT)}")
    figures = against.signoff_figures(folder)
    rows = against.compare(figures, against.hand(kit_name))
    for name, bench_value, sized, share, ok in rows:
        print(f"{kit_name} {name}: bench {bench_value:.4g}, hand {sized:.4g}, {share * 100:+.1f} %, {'pass' if ok else 'FAIL'}")
    assert all(ok for *_, ok in rows)


@pytest.mark.parametrize("line,allowed", [
    ("Error: measure  cm_unity_hz  when(WHEN) : out of interval", True),
    ("Error: measure  unity_hz  when(WHEN) : out of interval", False),
    ("Error: measure  cm_unity_hzz  when(WHEN) : out of interval", False),
    ("Error: no such vector cm_unity_hz", False),
])
def test_only_named_measures_may_fail(line, allowed):
    assert bench._allowed(line, ("cm_unity_hz",)) is allowed
