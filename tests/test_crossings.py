"""The comparator's crossings table"""

import tomllib

import pytest

from tubcap import ROOT, crossings

CASES = ROOT / "tests" / "cases" / "crossings"


def config():
    with (CASES / "config.toml").open("rb") as stream:
        return tomllib.load(stream)


def read(text):
    return crossings.corners("sky130", text, config())


def printed(**changes):
    """The printed case with one corner's line changed: corner=new line, or corner=None to drop it."""
    lines = (CASES / "printed.txt").read_text().splitlines()
    for corner, new in changes.items():
        lines = [line for line in lines if not line.startswith(f"comparator {corner}:")]
        if new is not None:
            lines.insert(0, f"comparator {corner}: {new}")
    return "\n".join(lines) + "\n"


def test_every_corner_read_in_order():
    rows = read(printed())
    assert [row.name for row in rows] == ["typical", "slow_cold_low_supply"]
    assert rows[1].figures == {"offset_mv": 0.24902, "hold_errors": 0.0, "kickback_mv": 12.587}
    assert rows[1].passives == "res high, cap high" and rows[0].passives == "typical"
    assert all(not row.missed for row in rows)


@pytest.mark.parametrize("offset, is_missed", [(1.001, True), (0.999, False), (-1.001, True), (-0.999, False)])
def test_offset_just_past_each_limit(offset, is_missed):
    rows = read(printed(typical=f"offset_mv={offset}, hold_errors=0, kickback_mv=19.786"))
    assert ("comparator_offset_systematic" in rows[0].missed) == is_missed


def test_hold_error_missed():
    rows = read(printed(slow_cold_low_supply="offset_mv=0.2, hold_errors=1, kickback_mv=12.6"))
    assert rows[1].missed == ["comparator_hold"] and rows[0].missed == []


@pytest.mark.parametrize("changes, words", [
    ({"typical": None}, "corner typical printed no figures"),
    ({"typical": "offset_mv=-0.45, hold_errors=0"}, "printed no kickback_mv"),
    ({"typical": "offset_mv=nan, hold_errors=0, kickback_mv=19.7"}, "offset_mv at corner typical is nan"),
    ({"typical": "offset_mv=low, hold_errors=0, kickback_mv=19.7"}, "is 'low', no number"),
    ({"typical": "offset_mv -0.45, hold_errors=0, kickback_mv=19.7"}, "can't read"),
    ({"fast_hot": "offset_mv=0, hold_errors=0, kickback_mv=1"}, "not in the configuration"),
])
def test_garbled_or_missing_output_fails(changes, words):
    with pytest.raises(crossings.CrossingsError, match=words):
        read(printed(**changes))


def test_corner_printed_twice_fails():
    text = printed() + "comparator typical: offset_mv=0, hold_errors=0, kickback_mv=1\n"
    with pytest.raises(crossings.CrossingsError, match="printed twice"):
        read(text)


def test_empty_output_fails():
    with pytest.raises(crossings.CrossingsError, match="printed no figures"):
        read("")


def test_table_between_markers():
    rows = read(printed())
    text = crossings.written((CASES / "readme.md").read_text(), crossings.table(rows, "2026-12-21"))
    print(text)
    assert "an old table" not in text and text.endswith("After the table.\n")
    assert "| SKY130 | `slow_cold_low_supply` | ss, 1.62 V, -40 °C, res high, cap high | 0.25 mV | 12.6 mV | 0 | none |" in text
    assert "From `make crossings` of 2026-12-21" in text


@pytest.mark.parametrize("readme", ["no markers\n", f"{crossings.END}\n{crossings.BEGIN}\n",
                                    f"{crossings.BEGIN}\n{crossings.BEGIN}\n{crossings.END}\n"])
def test_readme_without_one_pair_of_markers_fails(readme):
    with pytest.raises(crossings.CrossingsError, match="each crossings marker once"):
        crossings.written(readme, "table")


def test_command_fails_on_missing_output(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text((CASES / "readme.md").read_text())
    assert crossings.main(["--run", "sky130", str(tmp_path / "none.txt"), "--readme", str(readme)]) == 1
    assert "an old table" in readme.read_text()


def test_unknown_kit_fails(tmp_path):
    output = tmp_path / "nokit.txt"
    output.write_text(printed())
    assert crossings.main(["--run", "nokit", str(output), "--readme", str(tmp_path / "README.md")]) == 1
