"""The OTA bench against the hand sizing"""

import json
import math
from pathlib import Path

from .. import ROOT
from .. import bench as benches
from . import budgets, design, direct

PICO, FEMTO, MICRO = 1e-12, 1e-15, 1e-6

# A factor of 2 either way must fail, and a bench figure within this share of the hand figure passes
TOLERANCE = 0.3
FIGURES = ("unity_loop_gain_khz", "step_tau_ns", "idd_full_ua", "idd_quarter_ua")

# Sign-off runs of make test
SIGNOFF = ROOT / "build" / "signoff"

# Measures of the ota bench that may find nothing, as its sign-off configurations list them
MAY_FAIL = ("unity_hz", "unity_deg", "cm_unity_hz", "cm_unity_deg")


# The devices that the OTA is drawn to
OTA_DEVICES = ROOT / "cells" / "folded_cascode_ota" / "devices.toml"


class AgainstError(ValueError):
    pass


def hand(kit_name, devices=None, settings=None, cx_pf=12.0):
    """The hand sizing's gm, time constant and full-bias current at typical for a one-unit step at cx_pf.

    The devices come from the OTA's own devices file and the network from the design file, with the MIM at its
    typical value. The pair's own input capacitance is left out of the summing node, which makes the
    time constant a few percent shorter than the sizing's.
    """
    devices = (devices or direct.load(OTA_DEVICES))[kit_name]
    settings = settings or design.load_design(kit_name)
    front, ota, cds = settings["front"], settings[kit_name]["ota"], settings[kit_name]["cds"]
    pair, tail, branch = devices["pair"], devices["tail"], devices["ncascode"]
    gm = pair["gm_id"] * pair["current_ua"] * MICRO

    # summing node, feedback factor and load
    cf = front["cf_pf"] * PICO
    plus, _ = budgets.side_totals(cx=cx_pf * PICO, bank=front["units"] * front["unit_ff"] * FEMTO, cf=cf,
                                  c_sense=front["sense_pf"] * PICO, dummy_extra=front["dummy_extra_pf"] * PICO,
                                  c_pad=front["dummy_pad_pf"] * PICO)
    beta = budgets.feedback_factor(cf=cf, ctot=plus)
    rest = front["cadc_pf"] * PICO + cds["ch_pf"] * PICO + cds["parasitic_ff"] * FEMTO
    cl = budgets.output_load(c_out=ota["output_ff"] * FEMTO, c_load=ota["load_pf"] * PICO, cc=cds["cc_pf"] * PICO,
                             cds_rest=rest)
    cleff = budgets.effective_load(cf=cf, beta=beta, cl=cl)
    tau = budgets.time_constant(gm=gm, beta=beta, cleff=cleff)
    full = tail["current_ua"] + 2 * branch["current_ua"] + ota["cascode_bias_ua"]
    return {"gm_us": gm / MICRO, "beta": beta, "cleff_pf": cleff / PICO, "tau_ns": tau * 1e9,
            "idd_full_ua": full, "idd_quarter_ua": full / 4}


def compare(figures, expected, tolerance=TOLERANCE):
    """Rows of (name, bench, hand, share apart, passed) for gm, the time constant, the full-bias current
    and the quarter-bias current's share of it.

    The bench's gm comes from its unity-loop-gain frequency through the hand sizing's load and feedback
    factor. A missing, repeated or non-finite figure raises.
    """
    for name in FIGURES:
        value = figures.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise AgainstError(f"the bench gave no finite {name}: {value!r}")
    if figures["idd_full_ua"] <= 0 or figures["unity_loop_gain_khz"] <= 0 or figures["step_tau_ns"] <= 0:
        raise AgainstError("the bench's gm, time constant and full-bias current must be positive")
    gm = 2 * math.pi * figures["unity_loop_gain_khz"] * 1e3 * expected["cleff_pf"] * PICO / expected["beta"] / MICRO
    rows = []
    for name, bench, sized in (("gm_us", gm, expected["gm_us"]), ("tau_ns", figures["step_tau_ns"], expected["tau_ns"]),
                               ("idd_full_ua", figures["idd_full_ua"], expected["idd_full_ua"]),
                               ("quarter_share", figures["idd_quarter_ua"] / figures["idd_full_ua"],
                                expected["idd_quarter_ua"] / expected["idd_full_ua"])):
        share = bench / sized - 1
        rows.append((name, bench, sized, share, abs(share) <= tolerance))
    return rows


def signoff_figures(folder, bench_name="ota", corner="typical"):
    """FIGURES of one bench at one corner, as a sign-off run in folder (build/signoff/NAME) printed them.

    The run's report.json must be there, name the folder's configuration and hold its spec check. The
    report keeps only the rows' worst values, so the figures come from the bench's log that the same run
    left beside it (spec/BENCH/CORNER/run.log). A missing or garbled report or log, a log with an error,
    and a missing or non-finite figure raise.
    """
    folder = Path(folder)
    path = folder / "report.json"

    # read the report
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise AgainstError(f"there is no sign-off report {path}; run signoff run -v signoff/{folder.name}.toml first") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise AgainstError(f"the sign-off report {path} is not JSON: {error}") from None
    except OSError as error:
        raise AgainstError(f"the sign-off report {path} can't be read: {error}") from None
    if not isinstance(report, dict) or report.get("name") != folder.name:
        raise AgainstError(f"the sign-off report {path} is not a report of {folder.name}")
    checks = report.get("checks")
    if not isinstance(checks, dict) or not isinstance(checks.get("spec"), dict) or "spec" in (report.get("not_run") or []):
        raise AgainstError(f"the sign-off report {path} holds no spec check")

    # read the bench's log at the corner
    runs = folder / "spec" / bench_name
    log = runs / corner / "run.log"
    if not log.is_file():
        found = sorted(run.parent.name for run in runs.glob("*/run.log"))
        raise AgainstError(f"the sign-off run in {folder} left no log of {bench_name} at {corner}, "
                           f"only at {', '.join(found) or 'no corner'}")
    try:
        text = log.read_text()
    except (UnicodeDecodeError, OSError) as error:
        raise AgainstError(f"{log} can't be read: {error}") from None
    failures = [line.strip() for line in text.splitlines() if benches.FAILURE.search(line) and not benches._allowed(line, MAY_FAIL)]
    if failures:
        raise AgainstError(f"{log} holds errors: {'; '.join(failures[:3])}")

    # take the figures
    printed = benches.figures(text)
    missing = [name for name in FIGURES if name not in printed]
    if missing:
        raise AgainstError(f"{log} gives no {', '.join(missing)}")
    garbled = [name for name in FIGURES if not math.isfinite(printed[name])]
    if garbled:
        raise AgainstError(f"{log} gives no number for {', '.join(garbled)}")
    return {name: printed[name] for name in FIGURES}
