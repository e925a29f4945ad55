"""Missing tools and skipped tests"""

import os
import subprocess
import sys

import pytest

from tubcap import ROOT, bench, kits

SUITE = ROOT / "tests" / "cases" / "suite"

# The tests that draw a cell in Magic and read its GDS with KLayout
DRAWING = [
    "tests/test_layout.py::test_comparator_layout[sky130]",
    "tests/test_layout.py::test_probe_isolated_ring_on_sg13g2",
    "tests/test_mirror.py::test_cell_draws_every_unit_and_dummy[sky130]",
    "tests/test_shield.py::test_cell_drawn[sky130]",
]


def pytest_in_child(arguments, environment=None, prelude=""):
    """Run pytest in a fresh Python and return its exit code and output."""
    script = f"import sys{prelude}\nimport pytest\nsys.exit(pytest.main(sys.argv[1:]))"
    command = [sys.executable, "-c", script, "-p", "no:cacheprovider", "-rfEs", *arguments]
    done = subprocess.run(command, cwd=ROOT, env=environment or os.environ.copy(), capture_output=True, text=True,
                          timeout=300)
    print(done.stdout[-3000:])
    return done.returncode, done.stdout + done.stderr


def test_skipped_tests_fail():
    print("a test that skips inside and one marked to skip must both fail")
    code, output = pytest_in_child([str(SUITE / "skipping.py")])
    assert code == 1
    assert "1 failed, 1 passed, 1 error" in output
    assert "no such tool" in output and "marked to skip" in output
    assert " skipped" not in output.splitlines()[-1]


def test_module_that_skips_fails():
    print("a module that skips as a whole must fail its collection")
    code, output = pytest_in_child([str(SUITE / "skipping_module.py")])
    assert code not in (0, 5)
    assert "module without its tool" in output


def test_drawing_without_magic_fails_with_its_name(tmp_path):
    print("the drawing tests with an empty PATH must fail and name Magic")
    environment = os.environ | {"PATH": str(tmp_path)}
    code, output = pytest_in_child(DRAWING, environment)
    assert code == 1
    assert f"{len(DRAWING)} failed" in output
    assert output.count("magic is not on PATH") >= len(DRAWING)


def test_drawing_without_klayout_fails_with_its_name():
    print("the drawing tests without the klayout module must fail and name it")
    code, output = pytest_in_child(DRAWING, prelude="\nsys.modules['klayout'] = None")
    assert code == 1
    assert f"{len(DRAWING)} failed" in output
    assert output.count("No module named 'klayout.db'") >= len(DRAWING)


def test_bench_without_ngspice_fails_with_its_name(tmp_path, monkeypatch):
    print("a deck run with an empty PATH must fail and name ngspice")
    deck = tmp_path / "empty.sp"
    deck.write_text("empty deck\n.end\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(bench.SimulationFailed, match="ngspice is not on PATH"):
        bench.run_deck(deck, kits.load("sky130"))
