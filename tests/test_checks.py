"""Guard-ring and shield check"""

import os
import shutil
import subprocess
import sys
from types import SimpleNamespace

import klayout.db as db
import pytest

from tubcap import ROOT, build, kits
from tubcap.checks import __main__ as checks_main
from tubcap.checks import check_cell
from tubcap.checks.declaration import DeclarationError, read
from tubcap.checks.gds import Drawing

CASES = ROOT / "tests" / "cases" / "checks"
FAULTS = ROOT / "tests" / "faults"
COMPARATOR = "strongarm_comparator"
ROUTE = "shielded_route_100um"
MIRROR = "cascoded_mirror_1to4"
KITS = ["sky130", "sg13g2"]
STEP = 0.005


def run_check(*words, env=None):
    """Run the command line check and return its exit code and output."""
    command = [sys.executable, "-m", "tubcap.checks", *map(str, words)]
    print("running", " ".join(command[1:]))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300, env=env)
    output = done.stdout + done.stderr
    print(output)
    return done.returncode, output


def report_of(kit_name, cell, gds, schematic, guards):
    report = check_cell(kits.load(kit_name), cell, gds, schematic, guards)
    for line in report.lines():
        print(line)
    return report


# synthetic cells drawn with klayout.db on each kit's GDS layers

def box(x0, y0, x1, y1):
    return db.Region(db.DBox(x0, y0, x1, y1).to_itype(0.001))


def frame(inner, width):
    x0, y0, x1, y1 = inner
    return box(x0 - width, y0 - width, x1 + width, y1 + width) - box(*inner)


def grown(inner, by):
    x0, y0, x1, y1 = inner
    return (x0 - by, y0 - by, x1 + by, y1 + by)


class Sketch:
    def __init__(self, kit_name):
        self.kit = kits.load(kit_name)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("synthetic")

    def add(self, name, region):
        self.top.shapes(self.layout.layer(*self.kit["gds"][name])).insert(region)

    def label(self, metal, text, x, y):
        layer = self.layout.layer(*self.kit["gds"]["labels"][metal][0])
        self.top.shapes(layer).insert(db.Text(text, db.Trans(db.Point(round(x * 1000), round(y * 1000)))))

    def write(self, path):
        self.layout.write(str(path))
        return path

    def nmos(self, x, y, w, l):
        self.add("diffusion", box(x, y, x + 2 * l + 1.0, y + w))
        self.add("poly", box(x + 0.5, y - 0.2, x + 0.5 + l, y + w + 0.2))

    def tap_ring(self, kind, inner, net, tap_slit=None, metal_slit=None, width=0.4):
        """A tap ring with contacts and conductors up to metal 1, labelled net on metal 1 if net is given."""
        self.add("tap", frame(inner, width) - (tap_slit or db.Region()))
        self.add("pplus" if kind == "ptap" else "nplus", frame(inner, width))
        stack = self.kit["check"]["stack"]
        top = stack.index("m1")
        middle = grown(inner, width / 2)
        cuts = [self.kit["check"]["contact"]] + stack[1:top:2]
        for cut in cuts:
            self.add(cut, frame(grown(middle, -0.08), 0.16))
        for conductor in stack[0:top + 1:2]:
            strip = frame(grown(middle, -0.13), 0.26)
            self.add(conductor, strip - (metal_slit or db.Region()) if conductor == "m1" else strip)
        if net:
            self.label("m1", net, (inner[0] + inner[2]) / 2, inner[3] + width / 2)


INNER = (-1.0, -1.5, 3.0, 2.5)


def ring_cell(kit_name, folder, kind="ptap", net="VSS", well_net="VDD", tap_slit=None, metal_slit=None,
              isolation=0.0, ntap_slit=None, extra=()):
    """A ring around one n-MOS (W 1, L 0.2), with MOUT outside it. An isolated ring's isolation layer grows by isolation."""
    sketch = Sketch(kit_name)
    sketch.nmos(0.0, 0.0, 1.0, 0.2)
    sketch.nmos(8.0, 0.0, 0.5, 0.2)
    for x, w in extra:
        sketch.nmos(x, 1.5, w, 0.2)
    sketch.tap_ring("ptap", INNER, net, tap_slit, metal_slit)
    if kind == "isolated":
        hole = grown(INNER, 0.8)
        sketch.add("isolation", box(*grown(hole, 1.0 + isolation)))
        sketch.add("nwell", frame(hole, 1.5))
        sketch.tap_ring("ntap", grown(hole, 0.55), well_net, ntap_slit)
    return sketch.write(folder / f"{kit_name}_{kind}.gds")


def slit_across_left_side(width=0.4):
    """A slit of one grid step across the left side of a ring around INNER."""
    return box(INNER[0] - width - 0.1, 0.5, INNER[0] + 0.1, 0.5 + STEP)


def notch_in_left_side(width=0.4):
    """Notches from both edges of the left side that leave one grid step in its middle.

    Metal 1 counts only where it lies on the tap, so the neck holds both loops closed.
    """
    middle = INNER[0] - width / 2
    return box(INNER[0] - width - 0.1, 0.5, middle, 0.5 + STEP) + box(middle + STEP, 0.5, INNER[0] + 0.1, 0.5 + STEP)


def check_ring(kit_name, gds, guards="ptap.toml"):
    return report_of(kit_name, "synthetic", gds, CASES / f"one_nmos_{kit_name}.spice", CASES / guards)


@pytest.mark.parametrize("kit_name", KITS)
def test_ring_clean_passes(kit_name, tmp_path):
    print(f"{kit_name}: a closed p-tap ring on VSS around one n-MOS")
    report = check_ring(kit_name, ring_cell(kit_name, tmp_path))
    assert report.passed


@pytest.mark.parametrize("kit_name", KITS)
def test_ring_tap_slit_fails(kit_name, tmp_path):
    print(f"{kit_name}: the tap cut by one grid step")
    report = check_ring(kit_name, ring_cell(kit_name, tmp_path, tap_slit=slit_across_left_side()))
    assert not report.passed and "is open" in report.results[0].text


@pytest.mark.parametrize("kit_name", KITS)
def test_ring_tap_held_by_one_step_passes(kit_name, tmp_path):
    print(f"{kit_name}: the tap notched to one grid step, still closed")
    report = check_ring(kit_name, ring_cell(kit_name, tmp_path, tap_slit=notch_in_left_side()))
    assert report.passed


@pytest.mark.parametrize("kit_name", KITS)
def test_ring_metal_slit_fails(kit_name, tmp_path):
    print(f"{kit_name}: metal 1 cut by one grid step")
    report = check_ring(kit_name, ring_cell(kit_name, tmp_path, metal_slit=slit_across_left_side()))
    assert not report.passed and "no closed metal 1 loop" in report.results[0].text


@pytest.mark.parametrize("kit_name", KITS)
def test_ring_wrong_net_fails(kit_name, tmp_path):
    print(f"{kit_name}: a p-tap ring labelled VDD, declared VSS")
    report = check_ring(kit_name, ring_cell(kit_name, tmp_path, net="VDD"))
    assert not report.passed and "is on VDD, declared VSS" in report.results[0].text


@pytest.mark.parametrize("kit_name", KITS)
def test_ring_floating_fails(kit_name, tmp_path):
    print(f"{kit_name}: a p-tap ring that reaches no label")
    report = check_ring(kit_name, ring_cell(kit_name, tmp_path, net=""))
    assert not report.passed and "floating" in report.results[0].text


def test_ring_label_in_subcell_ignored(tmp_path):
    print("a VSS label inside a subcell on a ring that reaches no top-level label")
    sketch = Sketch("sky130")
    sketch.nmos(0.0, 0.0, 1.0, 0.2)
    sketch.tap_ring("ptap", INNER, "")
    child = sketch.layout.create_cell("device")
    child.shapes(sketch.layout.layer(*sketch.kit["gds"]["labels"]["m1"][0])).insert(db.Text("VSS", db.Trans(db.Point(1000, 2700))))
    sketch.top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    report = check_ring("sky130", sketch.write(tmp_path / "subcell_label.gds"))
    assert not report.passed and "floating" in report.results[0].text


@pytest.mark.parametrize("slit_in", ["left", "right"])
def test_equal_rings_one_open(slit_in, tmp_path):
    print(f"two rings with equal devices, metal 1 of the {slit_in} one cut by one grid step")
    sketch = Sketch("sky130")
    for name, shift in (("left", 0.0), ("right", 10.0)):
        inner = (INNER[0] + shift, INNER[1], INNER[2] + shift, INNER[3])
        sketch.nmos(shift, 0.0, 1.0, 0.2)
        slit = box(inner[0] - 0.5, 0.5, inner[0] + 0.1, 0.5 + STEP) if name == slit_in else None
        sketch.tap_ring("ptap", inner, "VSS", metal_slit=slit)
    gds = sketch.write(tmp_path / "two_rings.gds")
    report = report_of("sky130", "two_rings", gds, CASES / "two_rings_sky130.spice", CASES / "two_rings.toml")

    # Equal rings can't be told apart, so only the count of failures is certain
    assert [result.passed for result in report.results].count(False) == 1


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("dummies, passes", [(0, False), (1, True), (2, False)])
def test_ring_dummies_counted(kit_name, dummies, passes, tmp_path):
    print(f"{kit_name}: one undeclared n-MOS inside, declared with dummies = {dummies}")
    guards = tmp_path / "guards.toml"
    guards.write_text((CASES / "ptap.toml").read_text() + f"dummies = {dummies}\n")
    gds = ring_cell(kit_name, tmp_path, extra=[(1.0, 0.3)])
    report = report_of(kit_name, "synthetic", gds, CASES / f"one_nmos_{kit_name}.spice", guards)
    assert report.passed == passes


@pytest.mark.parametrize("kit_name", KITS)
def test_ring_device_not_inside_fails(kit_name, tmp_path):
    print(f"{kit_name}: the declaration puts MOUT, drawn outside, in the ring")
    guards = tmp_path / "guards.toml"
    guards.write_text((CASES / "ptap.toml").read_text().replace('["MN"]', '["MN", "MOUT"]'))
    report = report_of(kit_name, "synthetic", ring_cell(kit_name, tmp_path), CASES / f"one_nmos_{kit_name}.spice", guards)
    assert not report.passed and "lacks 1 nmos W=0.5 L=0.2" in report.results[0].text


@pytest.mark.parametrize("kit_name", KITS)
def test_ring_kind_mismatch_fails(kit_name, tmp_path):
    print(f"{kit_name}: an isolated ring declared as a substrate ring")
    report = check_ring(kit_name, ring_cell(kit_name, tmp_path, kind="isolated"))
    assert not report.passed and "isolation layer" in report.results[0].text


@pytest.mark.parametrize("kit_name", KITS)
def test_isolated_clean_passes(kit_name, tmp_path):
    print(f"{kit_name}: an isolated ring with its n-well ring and n-tap on VDD")
    report = check_ring(kit_name, ring_cell(kit_name, tmp_path, kind="isolated"), "isolated.toml")
    assert report.passed


@pytest.mark.parametrize("kit_name", KITS)
def test_isolated_short_isolation_fails(kit_name, tmp_path):
    print(f"{kit_name}: the isolation layer one grid step short of the n-well ring's inside")
    gds = ring_cell(kit_name, tmp_path, kind="isolated", isolation=-1.0 - STEP)
    report = check_ring(kit_name, gds, "isolated.toml")
    assert not report.passed and "isolation layer does not cover" in report.results[0].text


@pytest.mark.parametrize("kit_name", KITS)
def test_isolated_isolation_at_edge_passes(kit_name, tmp_path):
    print(f"{kit_name}: the isolation layer exactly under the n-well ring's inside edge")
    gds = ring_cell(kit_name, tmp_path, kind="isolated", isolation=-1.0)
    assert check_ring(kit_name, gds, "isolated.toml").passed


@pytest.mark.parametrize("kit_name", KITS)
def test_isolated_ntap_slit_fails(kit_name, tmp_path):
    print(f"{kit_name}: the n-tap ring of an isolated ring cut by one grid step")
    slit = box(INNER[0] - 3.0, 0.5, INNER[0] - 0.5, 0.5 + STEP)
    gds = ring_cell(kit_name, tmp_path, kind="isolated", ntap_slit=slit)
    report = check_ring(kit_name, gds, "isolated.toml")
    assert not report.passed and "no closed n-tap loop" in report.results[0].text


@pytest.mark.parametrize("kit_name", KITS)
def test_isolated_well_net_wrong_fails(kit_name, tmp_path):
    print(f"{kit_name}: the n-tap of an isolated ring on VSS, declared VDD")
    gds = ring_cell(kit_name, tmp_path, kind="isolated", well_net="VSS")
    report = check_ring(kit_name, gds, "isolated.toml")
    assert not report.passed and "is on VSS, declared VDD" in report.results[0].text


# shields

def swath(points, width):
    path = db.DPath([db.DPoint(x, y) for x, y in points], width, 0, 0)
    return db.Region(path.polygon().to_itype(0.001))


POINTS = [(0.0, 0.0), (20.0, 0.0), (20.0, 10.0), (30.0, 10.0)]


def shield_cell(kit_name, folder, cut=None, floating=False, short=0.0, bridge=False, spare=None, shield_net="VSS"):
    """The declared shield of shield.toml, drawn exactly to its swaths.

    cut is (layer, region) taken out of one layer, floating leaves the lower beside shield untied,
    short ends the beside shields that far before the path's end, bridge joins wire and shield, and
    spare adds a lone VSS-labelled piece of metal 3 at that x, and shield_net labels the plates.
    """
    sketch = Sketch(kit_name)
    wire = swath(POINTS, 0.5)
    inner, full = swath(POINTS, 1.5), swath(POINTS, 2.5)
    beside = full - inner
    if short:
        beside -= box(30.0 - short, 8.0, 31.0, 12.0)
    lower = db.Region(min(beside.merged().each(), key=lambda polygon: polygon.bbox().bottom))
    ties = (beside - lower if floating else beside).sized(-100)
    shapes = {"m3": wire + beside, "m2": full.dup(), "m4": full.dup(), "via2": ties.dup(), "via3": ties.dup()}
    if bridge:
        shapes["m3"] += box(10.0, 0.0, 10.5, 1.0)
    if cut:
        shapes[cut[0]] -= cut[1]

    # put the spare piece ahead of the shield in the file when it lies left of it
    if spare is not None and spare < 0:
        sketch.add("m3", box(spare, -5.0, spare + 1.0, -4.0))
        sketch.label("m3", "VSS", spare + 0.5, -4.5)
    for name, region in shapes.items():
        sketch.add(name, region)
    sketch.label("m3", "SIG", 0.2, 0.0)
    sketch.label("m3", shield_net, 5.0, 1.0)
    if spare is not None and spare >= 0:
        sketch.add("m3", box(spare, -5.0, spare + 1.0, -4.0))
        sketch.label("m3", "VSS", spare + 0.5, -4.5)
    return sketch.write(folder / f"{kit_name}_shield.gds")


def check_shield(kit_name, gds):
    return report_of(kit_name, "synthetic", gds, None, CASES / "shield.toml")


@pytest.mark.parametrize("kit_name", KITS)
def test_shield_clean_passes(kit_name, tmp_path):
    print(f"{kit_name}: a shield drawn exactly to its declared swaths")
    assert check_shield(kit_name, shield_cell(kit_name, tmp_path)).passed


SLIT_ACROSS = box(10.0, -2.0, 10.0 + STEP, 2.0)


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("layer, region, words", [
    ("m3", box(10.0, 0.5, 10.0 + STEP, 2.0), "beside shield on m3 open at (10.000, 0.750)"),
    ("m3", box(25.0, 8.0, 25.0 + STEP, 9.5), "beside shield on m3 open at (25.000, 8.750)"),
    ("m2", SLIT_ACROSS, "FAIL, plate on m2 open at (10.000, -1.250) to (10.005, 1.250)"),
    ("m4", box(18.0, 5.0, 22.0, 5.0 + STEP), "FAIL, plate on m4 open at (18.750, 5.000) to (21.250, 5.005)"),
    ("m3", box(10.0, -0.5, 10.0 + STEP, 0.5), "wire SIG on m3 open"),
])
def test_shield_gap_fails(kit_name, layer, region, words, tmp_path):
    print(f"{kit_name}: a gap of one grid step on {layer}, expecting '{words}'")
    report = check_shield(kit_name, shield_cell(kit_name, tmp_path, cut=(layer, region)))
    assert not report.passed and words in report.results[0].text


@pytest.mark.parametrize("kit_name", KITS)
def test_shield_cut_short_fails(kit_name, tmp_path):
    print(f"{kit_name}: beside shields that end one grid step before the path")
    report = check_shield(kit_name, shield_cell(kit_name, tmp_path, short=STEP))
    assert not report.passed and "beside shield on m3 open at (29.995" in report.results[0].text


@pytest.mark.parametrize("kit_name", KITS)
def test_shield_floating_fails(kit_name, tmp_path):
    print(f"{kit_name}: the lower beside shield tied to nothing")
    report = check_shield(kit_name, shield_cell(kit_name, tmp_path, floating=True))
    assert not report.passed and "beside shield on m3 open" in report.results[0].text


@pytest.mark.parametrize("kit_name", KITS)
def test_shield_shorted_to_wire_fails(kit_name, tmp_path):
    print(f"{kit_name}: the wire joined to its beside shield")
    report = check_shield(kit_name, shield_cell(kit_name, tmp_path, bridge=True))
    assert not report.passed and "shorted to VSS" in report.results[0].text


@pytest.mark.parametrize("kit_name", KITS)
def test_shield_net_unlabelled_fails(kit_name, tmp_path):
    print(f"{kit_name}: the shield labelled GND, declared VSS")
    report = check_shield(kit_name, shield_cell(kit_name, tmp_path, shield_net="GND"))
    assert not report.passed and "no net is labelled VSS" in report.results[0].text


@pytest.mark.parametrize("on_plate", [True, False])
def test_via_on_mim_plate_joins_plate_only(on_plate, tmp_path):
    print(f"sky130: a via3 {'on' if on_plate else 'beside'} the MIM plate, between labelled metal 3 and metal 4")
    sketch = Sketch("sky130")
    sketch.add("m3", box(0.0, 0.0, 10.0, 10.0))
    sketch.add("mim", box(1.0, 1.0, 6.0, 6.0))
    sketch.add("via3", box(3.0, 3.0, 3.2, 3.2) if on_plate else box(8.0, 8.0, 8.2, 8.2))
    sketch.add("m4", box(2.0, 2.0, 9.0, 9.0))
    sketch.label("m3", "BOTTOM", 0.5, 0.5)
    sketch.label("m4", "TOP", 4.0, 4.0)
    drawing = Drawing(sketch.write(tmp_path / "mim.gds"), kits.load("sky130"), "synthetic")
    print(drawing.labels)
    joined = drawing.labelled("TOP") == drawing.labelled("BOTTOM")
    assert joined == (not on_plate)


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("marked", [True, False])
def test_resistor_body_parts_its_ends(kit_name, marked, tmp_path):
    print(f"{kit_name}: a poly strip between metal 1 pads A and B, {'with' if marked else 'without'} the resistor marker over it")
    sketch = Sketch(kit_name)
    stack = sketch.kit["check"]["stack"]
    top = stack.index("m1")
    sketch.add("poly", box(0.0, 0.0, 0.4, 10.0))
    if marked:
        sketch.add("resistor", box(0.0, 1.0, 0.4, 9.0))
    for y, net in ((0.2, "A"), (9.8, "B")):
        for cut in [sketch.kit["check"]["contact"]] + stack[1:top:2]:
            sketch.add(cut, box(0.12, y - 0.08, 0.28, y + 0.08))
        for conductor in stack[0:top + 1:2]:
            sketch.add(conductor, box(0.0, y - 0.2, 0.4, y + 0.2))
        sketch.label("m1", net, 0.2, y)
    drawing = Drawing(sketch.write(tmp_path / "resistor.gds"), sketch.kit, "synthetic")
    print(drawing.labels)
    assert drawing.labelled("A") and drawing.labelled("B")
    assert (drawing.labelled("A") == drawing.labelled("B")) == (not marked)


@pytest.mark.parametrize("spare", [-10.0, 40.0])
def test_shield_lone_label_either_side(spare, tmp_path):
    print(f"a second, lone VSS piece at x = {spare} must not hide the shield's own net")
    assert check_shield("sky130", shield_cell("sky130", tmp_path, spare=spare)).passed


# declarations

@pytest.mark.parametrize("name", ["garbled", "unknown_key", "wrong_type", "missing_key", "unknown_kind", "no_well_net",
                                  "well_net_on_ptap", "negative_dummies", "fractional_dummies", "shield_unknown_metal",
                                  "shield_wrong_type", "shield_one_point", "shield_missing_key", "shield_no_spacing",
                                  "unknown_table"])
def test_declaration_refused(name):
    print(f"reading {name}.toml, which must be refused")
    with pytest.raises(DeclarationError) as error:
        read(CASES / f"{name}.toml", ["m1", "m2", "m3", "m4"])
    print(error.value)


def test_declaration_read():
    print("reading the synthetic declarations")
    rings = read(CASES / "isolated.toml", ["m1"]).rings
    assert rings[0].well_net == "VDD" and rings[0].dummies == 0
    shield = read(CASES / "shield.toml", ["m2", "m3", "m4"]).shields[0]
    assert shield.path[-1] == (30.0, 10.0) and shield.spacing == 0.5


def test_empty_declaration_fails(tmp_path):
    print("a declaration with neither rings nor shields")
    gds = ring_cell("sky130", tmp_path)
    code, output = run_check("--kit", "sky130", "--cell", "synthetic", "--gds", gds, "--guards", CASES / "empty.toml")
    assert code == 1 and "declares no ring and no shield" in output


@pytest.mark.parametrize("missing", ["gds", "schematic", "guards"])
def test_missing_input_fails(missing, tmp_path):
    print(f"the {missing} is missing")
    paths = {"gds": ring_cell("sky130", tmp_path), "schematic": CASES / "one_nmos_sky130.spice", "guards": CASES / "ptap.toml"}
    paths[missing] = tmp_path / "absent"
    code, output = run_check("--kit", "sky130", "--cell", "synthetic", *(word for key, path in paths.items() for word in (f"--{key}", path)))
    assert code == 1 and "FAIL" in output and "absent" in output


def test_garbled_gds_fails(tmp_path):
    print("a GDS that is not one")
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    code, output = run_check("--kit", "sky130", "--cell", "synthetic", "--gds", gds, "--schematic",
                             CASES / "one_nmos_sky130.spice", "--guards", CASES / "ptap.toml")
    assert code == 1 and "FAIL" in output


def test_garbled_declaration_fails_on_command_line(tmp_path):
    print("the command line with a garbled declaration")
    code, output = run_check("--kit", "sky130", "--cell", "synthetic", "--gds", ring_cell("sky130", tmp_path),
                             "--schematic", CASES / "one_nmos_sky130.spice", "--guards", CASES / "garbled.toml")
    assert code == 1 and "not TOML" in output


def test_unknown_device_fails(tmp_path):
    print("a declaration that names a device the schematic lacks")
    guards = tmp_path / "guards.toml"
    guards.write_text((CASES / "ptap.toml").read_text().replace('["MN"]', '["MN", "MFOO"]'))
    report = report_of("sky130", "synthetic", ring_cell("sky130", tmp_path), CASES / "one_nmos_sky130.spice", guards)
    assert not report.passed and "MFOO" in report.problem


def test_unknown_kit_fails():
    print("a kit that does not exist")
    code, output = run_check("--kit", "nokit", "--cell", COMPARATOR)
    assert code == 1 and "unknown kit 'nokit'" in output


def test_cell_not_drawn_for_kit_fails(monkeypatch, capsys):
    print("a cell whose recipe draws sky130 only, checked on sg13g2")
    monkeypatch.setattr(checks_main, "recipe", lambda cell: SimpleNamespace(KITS=("sky130",)))
    code = checks_main.main(["--kit", "sg13g2", "--cell", COMPARATOR])
    output = capsys.readouterr().out
    print(output)
    assert code == 1 and f"{COMPARATOR}: FAIL, not drawn for sg13g2" in output


def test_paths_need_one_cell(tmp_path):
    print("an explicit GDS without a cell")
    code, output = run_check("--kit", "sky130", "--gds", tmp_path / "any.gds")
    assert code == 2 and "exactly one --cell" in output


def test_missing_klayout_fails(tmp_path):
    print("the check without the klayout module")
    stub = tmp_path / "stub" / "klayout"
    stub.mkdir(parents=True)
    (stub / "__init__.py").write_text("raise ImportError('klayout hidden for the test')\n")
    env = dict(os.environ, PYTHONPATH=os.pathsep.join([str(stub.parent), str(ROOT)]))
    code, output = run_check("--kit", "sky130", "--cell", "synthetic", "--gds", ring_cell("sky130", tmp_path),
                             "--schematic", CASES / "one_nmos_sky130.spice", "--guards", CASES / "ptap.toml", env=env)
    assert code == 1 and "klayout Python module is missing" in output


@pytest.mark.parametrize("name", ["guard_ring_deleted", "check_tap_gap", "check_metal1_gap", "check_shield_gap", "check_shield_short"])
def test_patch_applies_to_tree(name):
    print(f"{name}.patch: says it is a deliberate test bug and applies with patch -p1")
    text = (FAULTS / f"{name}.patch").read_text()
    assert "deliberate test bug" in text.split("\n--- ", 1)[0].lower()
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(FAULTS / f"{name}.patch")], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0


# the real cells, drawn with Magic from a copy of the tree

def copied_tree(folder, patch=None):
    tree = folder / "tree"
    for part in ("tubcap", "cells"):
        shutil.copytree(ROOT / part, tree / part, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        print(f"applying {patch} to a copy")
        subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / patch)], cwd=tree, check=True)
    return tree


def draw(tree, cell, kit_name):
    """Draw a cell and render its schematic from a tree; returns the build folder."""
    print(f"drawing {cell} on {kit_name}")
    script = ("import sys\nfrom tubcap import build, netlist\n"
              f"path = build.recipe({cell!r}).build({kit_name!r}, 'out')\n"
              f"netlist.write(netlist.render_cell({cell!r}, {kit_name!r}), 'out/{cell}.spice')\n")
    env = dict(os.environ, PYTHONPATH=str(tree))
    subprocess.run([sys.executable, "-c", script], cwd=tree, env=env, check=True, timeout=600)
    return tree / "out"


def check_drawn(kit_name, cell, tree, guards=None):
    folder = tree / "out"
    return run_check("--kit", kit_name, "--cell", cell, "--gds", folder / f"{cell}.gds",
                     "--schematic", folder / f"{cell}.spice", "--guards", guards or tree / "cells" / cell / "guards.toml")


@pytest.fixture(scope="module")
def comparator(tmp_path_factory):
    tree = copied_tree(tmp_path_factory.mktemp("clean"))
    draw(tree, COMPARATOR, "sky130")
    return tree


@pytest.mark.slow
def test_comparator_passes(comparator):
    print("the clean comparator on sky130")
    code, output = check_drawn("sky130", COMPARATOR, comparator)
    assert code == 0 and output.count(": pass,") == 4


@pytest.mark.slow
def test_comparator_passes_on_sg13g2(tmp_path):
    print("the clean comparator on sg13g2")
    tree = copied_tree(tmp_path)
    draw(tree, COMPARATOR, "sg13g2")
    code, output = check_drawn("sg13g2", COMPARATOR, tree)
    assert code == 0 and output.count(": pass,") == 4


@pytest.mark.slow
@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("patch, ring, words", [
    ("guard_ring_deleted.patch", "nmos_isolation", "missing from the GDS"),
    ("check_tap_gap.patch", "substrate", "is open, so no closed p-tap loop holds"),
    ("check_metal1_gap.patch", "substrate", "has no closed metal 1 loop over it"),
])
def test_comparator_fault_fails(kit_name, patch, ring, words, tmp_path):
    print(f"the comparator on {kit_name} with {patch}")
    tree = copied_tree(tmp_path, patch)
    draw(tree, COMPARATOR, kit_name)
    code, output = check_drawn(kit_name, COMPARATOR, tree)
    line = next(line for line in output.splitlines() if f"ring {ring}:" in line)
    assert code == 1 and "FAIL" in line and words in line


def replaced(text, old, new):
    assert text.count(old) == 1, f"{old!r} is not once in the declaration"
    return text.replace(old, new)


DECLARED = [
    ("wrong net", lambda text: replaced(text, 'kind = "ptap"\nnet = "VSS"', 'kind = "ptap"\nnet = "VDD"'),
     "substrate", "is on VSS, declared VDD"),
    ("device left out", lambda text: replaced(text, '"MHQN1", "MHQN2"]', '"MHQN1"]'),
     "nmos_isolation", "holds 1 nmos W=0.42 L=0.15, 2 nmos W=4 L=1 beyond its units"),
    ("device of another ring added", lambda text: replaced(text, '"MHQN1", "MHQN2"]', '"MHQN1", "MHQN2", "MLPP"]'),
     "nmos_isolation", "lacks 1 pmos W=2 L=1"),
    ("one dummy too few", lambda text: replaced(text, "dummies = 2", "dummies = 1"), "nmos_isolation",
     "holds 2 nmos W=4 L=1 beyond its units (declared dummies: 1 nmos)"),
    ("one dummy too many", lambda text: replaced(text, "dummies = 2", "dummies = 3"), "nmos_isolation",
     "holds 2 nmos W=4 L=1 beyond its units (declared dummies: 3 nmos)"),
]


@pytest.mark.slow
@pytest.mark.parametrize("what, change, ring, words", DECLARED, ids=[one[0] for one in DECLARED])
def test_comparator_declaration_fails(comparator, what, change, ring, words, tmp_path):
    print(f"the clean comparator against a declaration with {what}")
    guards = tmp_path / "guards.toml"
    guards.write_text(change((comparator / "cells" / COMPARATOR / "guards.toml").read_text()))
    code, output = check_drawn("sky130", COMPARATOR, comparator, guards)
    line = next(line for line in output.splitlines() if f"ring {ring}:" in line)
    assert code == 1 and "FAIL" in line and words in line


@pytest.mark.slow
def test_comparator_unknown_device_fails(comparator, tmp_path):
    print("the clean comparator against a declaration naming a device the schematic lacks")
    guards = tmp_path / "guards.toml"
    guards.write_text(replaced((comparator / "cells" / COMPARATOR / "guards.toml").read_text(), '"MHQN2"]', '"MHQN2", "MHQN3"]'))
    code, output = check_drawn("sky130", COMPARATOR, comparator, guards)
    assert code == 1 and "encloses MHQN3, which is neither a device of the schematic nor a declared ring" in output


@pytest.mark.slow
@pytest.mark.parametrize("kit_name", KITS)
def test_mirror_passes(kit_name, tmp_path):
    print(f"the clean cascoded mirror on {kit_name}")
    tree = copied_tree(tmp_path)
    draw(tree, MIRROR, kit_name)
    code, output = check_drawn(kit_name, MIRROR, tree)
    assert code == 0 and ": pass," in output and "FAIL" not in output


@pytest.mark.slow
@pytest.mark.parametrize("kit_name", KITS)
def test_shielded_route_passes(kit_name, tmp_path):
    print(f"the clean shielded route on {kit_name}")
    tree = copied_tree(tmp_path)
    draw(tree, ROUTE, kit_name)
    code, output = check_drawn(kit_name, ROUTE, tree)
    assert code == 0 and "shield route: pass" in output


@pytest.mark.slow
@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("patch, words", [
    ("check_shield_gap.patch", "open at (1.375, 0.750)"),
    ("check_shield_short.patch", "open at (79.000, 18.750)"),
])
def test_shielded_route_fault_fails(kit_name, patch, words, tmp_path):
    print(f"the shielded route on {kit_name} with {patch}")
    tree = copied_tree(tmp_path, patch)
    draw(tree, ROUTE, kit_name)
    code, output = check_drawn(kit_name, ROUTE, tree)
    assert code == 1 and "shield route: FAIL" in output and words in output
