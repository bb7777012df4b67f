from pathlib import Path

import pytest

from picsel import libcompare, libread
from picsel.libcompare import CompareError

ROOT = Path(__file__).resolve().parents[1]
BEFORE = ROOT / "tests" / "cases" / "liberty" / "latp_typ_1p20V_25C.lib"
CELL = "picsel_latp_1"
# first entries of picsel_latp_1's first cell_rise table (0.0878919 ns, where 0.5% is 0.44 ps and the 0.5 ps floor
# holds), of its first cell_rise row's last entry (1.01471 ns, where 0.5% is 5.1 ps), of a setup row and of an energy row
SMALL_DELAY = '"0.0878919, 0.163376'
LARGE_DELAY = '0.645565, 1.01471"'
SETUP = '"0.0123, 0.0338, 0.1951"'
ENERGY = '"0.00374324, 0.00351438'


def changed(tmp_path, old, new, name="after.lib"):
    text = BEFORE.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def kinds(found):
    return [(entry.kind, entry.index) for entry, _, _ in found]


@pytest.mark.parametrize("value, reported", [("0.0883920", True), ("0.0883918", False)],
                         ids=["0.5 ps and a hair", "just under 0.5 ps"])
def test_small_delay_is_held_to_half_a_picosecond(tmp_path, value, reported):
    after = changed(tmp_path, SMALL_DELAY, SMALL_DELAY.replace("0.0878919", value))
    assert kinds(libcompare.differences(BEFORE, after, CELL)) == ([("cell_rise", 0)] if reported else [])


@pytest.mark.parametrize("value, reported", [("1.01980", True), ("1.01978", False)], ids=["past 0.5%", "within 0.5%"])
def test_large_delay_is_held_to_half_a_percent(tmp_path, value, reported):
    after = changed(tmp_path, LARGE_DELAY, LARGE_DELAY.replace("1.01471", value))
    assert kinds(libcompare.differences(BEFORE, after, CELL)) == ([("cell_rise", 6)] if reported else [])


@pytest.mark.parametrize("value, reported", [("0.0349", True), ("0.0347", False)], ids=["1.1 ps", "0.9 ps"])
def test_constraint_is_held_to_a_picosecond(tmp_path, value, reported):
    after = changed(tmp_path, SETUP, SETUP.replace("0.0338", value))
    assert kinds(libcompare.differences(BEFORE, after, CELL)) == ([("rise_constraint", 1)] if reported else [])


@pytest.mark.parametrize("value, reported", [("0.00376206", True), ("0.00376190", False)],
                         ids=["past 0.5%", "within 0.5%"])
def test_energy_is_held_to_half_a_percent(tmp_path, value, reported):
    after = changed(tmp_path, ENERGY, ENERGY.replace("0.00374324", value))
    assert kinds(libcompare.differences(BEFORE, after, CELL)) == ([("rise_power", 0)] if reported else [])


def test_a_difference_is_found_in_either_order(tmp_path):
    after = changed(tmp_path, SETUP, SETUP.replace("0.1951", "0.1906"))
    forward = libcompare.differences(BEFORE, after, CELL)
    backward = libcompare.differences(after, BEFORE, CELL)
    assert kinds(forward) == kinds(backward) == [("rise_constraint", 2)]
    assert forward[0][1:] == (pytest.approx(0.1951), pytest.approx(0.1906))
    assert backward[0][1:] == (pytest.approx(0.1906), pytest.approx(0.1951))


@pytest.mark.parametrize("old, new, kind", [
    ("cell_leakage_power : 197.647;", "cell_leakage_power : 198.647;", "cell_leakage_power"),
    ("rise_capacitance : 0.00587298;", "rise_capacitance : 0.00597298;", "rise_capacitance"),
], ids=["leakage", "capacitance"])
def test_leakage_and_capacitance_are_compared(tmp_path, old, new, kind):
    after = changed(tmp_path, old, new)
    assert kinds(libcompare.differences(BEFORE, after, CELL)) == [(kind, 0)]


def test_files_with_other_entries_fail(tmp_path):
    after = changed(tmp_path, "timing_type : removal_falling;", "timing_type : removal_rising;")
    with pytest.raises(CompareError, match="differ in their entries"):
        libcompare.differences(BEFORE, after, CELL)


def test_missing_cell_or_file_and_a_garbled_table_fail(tmp_path):
    with pytest.raises(CompareError, match="no cell picsel_latn_1"):
        libcompare.differences(BEFORE, BEFORE, "picsel_latn_1")
    with pytest.raises(libread.LibertyError):
        libcompare.differences(BEFORE, tmp_path / "absent.lib", CELL)
    after = changed(tmp_path, SETUP, '"0.0123, 0.0338"')
    with pytest.raises(libread.LibertyError):
        libcompare.differences(BEFORE, after, CELL)
    after = changed(tmp_path, "cell_leakage_power : 197.647;", "cell_leakage_power : many;", "words.lib")
    with pytest.raises(CompareError, match="not a number"):
        libcompare.differences(BEFORE, after, CELL)


def test_two_tables_of_one_name_in_one_group_fail(tmp_path):
    text = BEFORE.read_text()
    table = text[text.index("        cell_rise (delay_7x7) {"):]
    table = table[:table.index("        }\n") + len("        }\n")]
    after = tmp_path / "twice.lib"
    after.write_text(text.replace(table, table + table, 1))
    with pytest.raises(CompareError, match="holds two cell_rise"):
        libcompare.differences(BEFORE, after, CELL)

