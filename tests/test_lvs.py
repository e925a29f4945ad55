"""KLayout LVS with the kit's own deck"""

import os
import shutil
import subprocess
import sys

import pytest

from tubcap import ROOT, kits, lvs
from tubcap.layout.devices import Device

CASES = ROOT / "tests" / "cases" / "lvs"
COMPARATOR = "strongarm_comparator"


def deck(text, extra=()):
    written = lvs.deck_netlist(text, kits.load("sg13g2"), extra)
    print(written)
    return written.splitlines()


# the netlist in the deck's cards

def test_cards_take_the_deck_letters():
    lines = deck((CASES / "every_device.spice").read_text())
    assert "MM1 d g s VSS sg13_lv_nmos w=2u l=0.5u" in lines
    assert "MM2 d g VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1" in lines
    assert "CC1 top bot cap_cmim w=10u l=10u" in lines
    assert not any(line.startswith("X") for line in lines)


def test_diode_gets_area_and_perimeter():
    # by hand: 0.45 um by 0.45 um is 0.2025 um2 and 1.8 um around
    lines = deck((CASES / "every_device.spice").read_text())
    assert "DD1 VSS sig dantenna w=0.45u l=0.45u a=0.2025p p=1.8u" in lines


RESISTORS = """* a divider of two rhigh segments and a bias resistor of rppd
.subckt resistors top mid VSS
XRD_1 top mid VSS rhigh w=0.5u l=50u b=0
XRD_2 mid VSS VSS rhigh w=0.5u l=50u b=0
XRB top VSS VSS rppd w=0.5u l=50u b=0
.ends resistors
"""


def test_resistor_cards_keep_their_body():
    lines = deck(RESISTORS)
    assert "RRD_1 top mid VSS rhigh w=0.5u l=50u b=0" in lines
    assert "RRD_2 mid VSS VSS rhigh w=0.5u l=50u b=0" in lines
    assert "RRB top VSS VSS rppd w=0.5u l=50u b=0" in lines


@pytest.mark.parametrize("old, new, words", [
    ("XRD_1 top mid VSS rhigh", "XRD_1 top mid rhigh", "two ends and its body, not 2 nets"),
    ("XRD_1 top mid VSS rhigh", "XRD_1 top mid VSS x rhigh", "two ends and its body, not 4 nets"),
    ("rhigh w=0.5u l=50u b=0\nXRD_2", "rhigh w=0.5u b=0\nXRD_2", "needs one l="),
    ("XRB top VSS VSS rppd w=0.5u", "XRB top VSS VSS rppd w=0.5q", "can't read w=0.5q"),
    ("XRB top VSS VSS rppd w=0.5u", "XRB top VSS VSS rppd w=0u", "w must be more than 0"),
], ids=["no body", "a net too many", "no length", "garbled width", "zero width"])
def test_garbled_resistor_card_refused(old, new, words):
    assert RESISTORS.count(old) == 1
    print(f"writing a resistor card changed from {old!r} to {new!r}, which must be refused")
    with pytest.raises(lvs.LvsError, match=words):
        deck(RESISTORS.replace(old, new))


def test_drawn_dummies_go_into_the_cell():
    extra = [Device("DUMMY_LEFT", "nmos", 4.0, 1.0, "VSS", "VSS", "VSS", "VSS"),
             Device("DUMMY_LEFT", "pmos", 2.0, 2.0, "VDD", "VDD", "VDD", "VDD")]
    lines = deck((CASES / "every_device.spice").read_text(), extra)
    end = lines.index(".ends every_device")
    assert lines[end - 2:end] == ["MDUMMY1 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u",
                                  "MDUMMY2 VDD VDD VDD VDD sg13_lv_pmos w=2u l=2u"]


@pytest.mark.parametrize("name, words", [
    ("unknown_model.spice", "name no letter for sg13_hv_nmos"),
    ("own_element.spice", "only kit devices called by X cards"),
    ("two_cells.spice", "one subcircuit, not 2 opened"),
    ("unclosed.spice", "one subcircuit, not 1 opened and 0 closed"),
    ("diode_without_w.spice", "needs one w="),
    ("no_model.spice", "needs nets and a model"),
])
def test_netlist_refused(name, words):
    print(f"writing {name}, which must be refused")
    with pytest.raises(lvs.LvsError, match=words):
        deck((CASES / name).read_text())


# the runner's summary and report

def test_summary_reads_one_status():
    assert lvs.summary("| Status           | PASS        |\n") == "PASS"
    assert lvs.summary("x\n| Status | FAIL |\ny\n") == "FAIL"


@pytest.mark.parametrize("text", ["", "| Status | PASS |\n| Status | FAIL |\n", "| Status | MAYBE |\n", "Status: PASS\n"])
def test_summary_refused(text):
    with pytest.raises(lvs.LvsError, match="status lines"):
        lvs.summary(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(lvs.LvsError, match="no report"):
        lvs.verdict(tmp_path / "none.lvsdb", COMPARATOR)


def test_garbled_report_fails():
    with pytest.raises(lvs.LvsError, match="can't be read|holds no comparison|no top cell"):
        lvs.verdict(CASES / "garbled.lvsdb", COMPARATOR)


@pytest.mark.parametrize("name, words", [("nokit", "unknown kit 'nokit'"), ("sky130", "describes no KLayout LVS deck")])
def test_kit_without_deck_fails(name, words):
    with pytest.raises(lvs.LvsError, match=words):
        lvs.load_kit(name)


def run_lvs(*words):
    command = [sys.executable, "-m", "tubcap.lvs", *map(str, words)]
    print("running", " ".join(command[1:]))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    output = done.stdout + done.stderr
    print(output)
    return done.returncode, output


def test_command_fails_without_kit_deck():
    code, output = run_lvs("--kit", "sky130")
    assert code == 1 and "describes no KLayout LVS deck" in output


def test_command_fails_on_missing_gds(tmp_path):
    code, output = run_lvs("--kit", "sg13g2", "--cell", COMPARATOR, "--gds", tmp_path / "none.gds",
                           "--schematic", CASES / "every_device.spice", "--folder", tmp_path / "run")
    assert code == 1 and f"{COMPARATOR}: FAIL, no GDS" in output


# the comparator, drawn from a copy of the tree

@pytest.fixture(scope="module")
def comparator(tmp_path_factory):
    tree = tmp_path_factory.mktemp("lvs") / "tree"
    for part in ("tubcap", "cells"):
        shutil.copytree(ROOT / part, tree / part, ignore=shutil.ignore_patterns("__pycache__"))
    script = ("from tubcap import build, netlist\n"
              f"build.recipe({COMPARATOR!r}).build('sg13g2', 'out')\n"
              f"netlist.write(netlist.render_cell({COMPARATOR!r}, 'sg13g2'), 'out/{COMPARATOR}.spice')\n")
    subprocess.run([sys.executable, "-c", script], cwd=tree, env=dict(os.environ, PYTHONPATH=str(tree)), check=True, timeout=600)
    return tree / "out"


def compare(out, folder, change=None):
    schematic = out / f"{COMPARATOR}.spice"
    if change:
        old, new = change
        text = schematic.read_text()
        assert text.count(old) == 1
        schematic = folder / "changed.spice"
        schematic.write_text(text.replace(old, new))
    return run_lvs("--kit", "sg13g2", "--cell", COMPARATOR, "--gds", out / f"{COMPARATOR}.gds",
                   "--schematic", schematic, "--folder", folder / "run")


@pytest.mark.slow
def test_comparator_matches(comparator, tmp_path):
    code, output = compare(comparator, tmp_path)
    assert code == 0 and f"{COMPARATOR}: pass" in output and "2 drawn dummies added" in output


@pytest.mark.slow
@pytest.mark.parametrize("old, new", [
    ("XMINP_1 xp INP tail VSS sg13_lv_nmos w=4u", "XMINP_1 xp INP tail VSS sg13_lv_nmos w=4.4u"),
    ("XMINN_2 xn INN tail VSS sg13_lv_nmos w=4u", "XMINN_2 xn INN tail VSS sg13_lv_nmos w=4.005u"),
    ("XMINP_1 xp INP tail VSS", "XMINP_1 xn INP tail VSS"),
], ids=["pair width +10 %", "pair width one grid step wider", "pair drain on the other side"])
def test_comparator_changed_schematic_fails(comparator, tmp_path, old, new):
    code, output = compare(comparator, tmp_path, (old, new))
    assert code == 1 and f"{COMPARATOR}: FAIL" in output
