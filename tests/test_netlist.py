"""Cell and bench netlists"""

import re

import jinja2
import pytest

from tubcap import ROOT, kits, netlist

CASES = ROOT / "tests" / "cases" / "cells"


def cards(text, model):
    return [line for line in text.splitlines() if f" {model} " in line]


def test_comparator_sky130():
    text = netlist.render_cell("strongarm_comparator", "sky130")
    nmos, pmos = cards(text, "sky130_fd_pr__nfet_01v8"), cards(text, "sky130_fd_pr__pfet_01v8")
    print(f"sky130: {len(nmos)} nmos, {len(pmos)} pmos")
    assert text.startswith("* strongarm_comparator, sky130")
    assert ".subckt strongarm_comparator CLK INP INN CMP VDD VSS" in text
    assert len(nmos) == 14 and len(pmos) == 12
    assert "XMINP_1 xp INP tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1" in text
    assert "XMINP_2 xp INP tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1" in text
    assert " m=" not in text
    assert "XMTAIL_2 tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5" in text
    assert not re.search(r"[wl]=[\d.]+u\b", text)
    assert "{" not in text and "}" not in text


def test_comparator_sg13g2():
    text = netlist.render_cell("strongarm_comparator", "sg13g2")
    nmos, pmos = cards(text, "sg13_lv_nmos"), cards(text, "sg13_lv_pmos")
    print(f"sg13g2: {len(nmos)} nmos, {len(pmos)} pmos")
    assert len(nmos) == 14 and len(pmos) == 12
    assert "XMINN_2 xn INN tail VSS sg13_lv_nmos w=4u l=1u" in text
    assert "XMRLP latp CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u" in text
    assert "sky130" not in text


@pytest.mark.parametrize("kit_name", kits.names())
def test_comparator_sizes_within_kit(kit_name):
    kit = kits.load(kit_name)
    unit = kit["netlist"]["unit"]
    text = netlist.render_cell("strongarm_comparator", kit_name)
    for line in text.splitlines():
        if line.startswith("X"):
            kind = "nmos" if kit.device("nmos")["model"] in line else "pmos"
            w = float(re.search(rf" w=([\d.]+){unit}\b", line)[1])
            l = float(re.search(rf" l=([\d.]+){unit}\b", line)[1])
            assert w >= kit.device(kind)["wmin"] and l >= kit.device(kind)["lmin"], line


def test_unknown_kit():
    with pytest.raises(kits.UnknownKit, match="nokit"):
        netlist.render_cell("strongarm_comparator", "nokit")


def test_fingers(monkeypatch):
    monkeypatch.setattr(netlist, "CELLS", CASES)
    text = netlist.render_cell("one_kit", "sky130")
    assert "XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2" in text


def test_no_sizes_for_kit(monkeypatch):
    monkeypatch.setattr(netlist, "CELLS", CASES)
    with pytest.raises(KeyError, match="no sizes for kit sg13g2"):
        netlist.render_cell("one_kit", "sg13g2")


def test_missing_size(monkeypatch):
    monkeypatch.setattr(netlist, "CELLS", CASES)
    with pytest.raises(jinja2.UndefinedError, match="'p'"):
        netlist.render_cell("half_sized", "sky130")


def test_write_leaves_same_text(tmp_path):
    path = netlist.write("* same\n", tmp_path / "deck" / "same.sp")
    stamp = path.stat().st_mtime_ns
    netlist.write("* same\n", path)
    assert path.stat().st_mtime_ns == stamp
    netlist.write("* other\n", path)
    assert path.read_text() == "* other\n"


def test_transistors_of_the_comparator():
    found = netlist.transistors(netlist.render_cell("strongarm_comparator", "sky130"), "sky130")
    units = [card for card in found if card["unit_of"] == "MINP"]
    print(f"{len(found)} cards, {len(units)} units of MINP")
    assert len(found) == 26 and len(units) == 2
    assert units[0]["w"] == 4.0 and units[0]["l"] == 1.0 and units[0]["gate"] == "INP"
    tail = next(card for card in found if card["name"] == "MTAIL_2")
    assert (tail["drain"], tail["gate"], tail["source"], tail["body"], tail["unit_of"]) == ("tail", "CLK", "VSS", "VSS", "MTAIL")
    reset = next(card for card in found if card["name"] == "MRLP")
    assert reset["unit_of"] == "" and reset["w"] == 0.42


def test_transistors_in_kit_units():
    found = netlist.transistors(netlist.render_cell("strongarm_comparator", "sg13g2"), "sg13g2")
    assert next(card for card in found if card["name"] == "MRLP")["w"] == 0.3


@pytest.mark.parametrize("extra", ["nf=2", "m=2"])
def test_transistors_refuse_fingers_and_multipliers(extra):
    text = f"XM1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1 {extra}\n"
    with pytest.raises(ValueError, match="one finger"):
        netlist.transistors(text, "sky130")
    netlist.transistors(text.replace("=2\n", "=1\n"), "sky130")


def test_transistors_refuse_garbled_size():
    with pytest.raises(ValueError):
        netlist.transistors("XM1 d g s b sky130_fd_pr__nfet_01v8 w=two l=1\n", "sky130")


def sized_cell(tmp_path, monkeypatch, sizes, chosen):
    """A cell folder whose sizes name a devices file, both written from text."""
    (tmp_path / "cell").mkdir()
    devices = tmp_path / "devices.toml"
    devices.write_text(chosen)
    (tmp_path / "cell" / "sizes.toml").write_text(f'sizing = "{devices}"\n' + sizes)
    monkeypatch.setattr(netlist, "CELLS", tmp_path)
    return kits.load("sky130")


CHOSEN = '[sky130.pair]\nkind = "pmos"\nmodel = "m"\nl = 0.7\nw = 5.0\nunits = 216\n'


def test_sizes_take_the_devices_file(tmp_path, monkeypatch):
    kit = sized_cell(tmp_path, monkeypatch, "[sky130]\nsense = { w = 16.0, l = 16.0 }\n", CHOSEN)
    found = netlist.sizes("cell", kit)
    print(found)
    assert found["pair"] == {"w": 5.0, "l": 0.7, "m": 216}
    assert found["sense"] == {"w": 16.0, "l": 16.0}


def test_sizes_refuse_a_device_sized_twice(tmp_path, monkeypatch):
    kit = sized_cell(tmp_path, monkeypatch, "[sky130]\npair = { w = 1.0, l = 1.0 }\n", CHOSEN)
    with pytest.raises(KeyError, match="sizes pair"):
        netlist.sizes("cell", kit)


def test_sizes_refuse_a_devices_file_without_the_kit(tmp_path, monkeypatch):
    kit = sized_cell(tmp_path, monkeypatch, "[sky130]\n", CHOSEN.replace("sky130", "sg13g2"))
    with pytest.raises(KeyError, match="no devices for kit sky130"):
        netlist.sizes("cell", kit)


def test_the_ota_takes_its_devices_file():
    kit = kits.load("sg13g2")
    found = netlist.sizes("folded_cascode_ota", kit)
    chosen = netlist.tomllib.loads((ROOT / "cells" / "folded_cascode_ota" / "devices.toml").read_text())["sg13g2"]
    for role in ("pair", "tail", "sink", "ncascode", "pcascode", "top"):
        print(f"{role}: {found[role]}")
        assert found[role] == {"w": chosen[role]["w"], "l": chosen[role]["l"], "m": chosen[role]["units"]}


@pytest.mark.parametrize("kit_name,card", [
    ("sky130", "sky130_fd_pr__res_high_po_0p35 l=100"),
    ("sg13g2", "rppd w=0.5u l=150u b=0"),
])
def test_resistor_chain_in_series(kit_name, card):
    kit = kits.load(kit_name)
    text = netlist.environment(kit).from_string('{{ res("RB", "top", "VSS", "VSS", size) }}').render(
        size={"w": 0.35 if kit_name == "sky130" else 0.5, "l": 100.0 if kit_name == "sky130" else 150.0, "m": 3})
    print(text)
    assert text.splitlines() == [f"XRB_1 top rb_1 VSS {card}", f"XRB_2 rb_1 rb_2 VSS {card}", f"XRB_3 rb_2 VSS VSS {card}"]


def test_resistor_chain_of_one_and_the_divider_model():
    kit = kits.load("sky130")
    text = netlist.environment(kit).from_string('{{ res("RD", "a", "b", "VSS", size, "divider") }}').render(size={"w": 0.35, "l": 50.0})
    assert text == "XRD a b VSS sky130_fd_pr__res_xhigh_po_0p35 l=50"


def test_resistor_of_an_unknown_device_fails():
    kit = kits.load("sky130")
    with pytest.raises(KeyError, match="nodevice"):
        netlist.environment(kit).from_string('{{ res("RD", "a", "b", "VSS", size, "nodevice") }}').render(size={"w": 0.35, "l": 50.0})


def test_benches_read_a_cells_sizes():
    kit = kits.load("sg13g2")
    text = netlist.environment(kit).from_string('{{ sizes_of("bias_generator").bias.m }}').render()
    assert text == str(netlist.sizes("bias_generator", kit)["bias"]["m"])
    with pytest.raises(FileNotFoundError):
        netlist.environment(kit).from_string('{{ sizes_of("nocell") }}').render()
