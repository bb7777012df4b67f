import re
from pathlib import Path

import pytest

from picsel import libread
from picsel.libread import LibertyError

CASES = Path(__file__).resolve().parent / "cases" / "liberty"


def line_of(path, text):
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if text in line:
            return number
    raise AssertionError(f"{text!r} is not in {path.name}")


@pytest.fixture(scope="module")
def syntax():
    return libread.read(CASES / "syntax.lib")


def timing(library, cell, pin, index=0):
    return library.find("cell", cell).find("pin", pin).all("timing")[index]


# GROUPS AND ATTRIBUTES

def test_groups_and_attributes(syntax):
    assert (syntax.kind, syntax.args) == ("library", ["syntax_case"])
    assert [cell.name for cell in syntax.all("cell")] == ["case_nand2", "case_tables"]
    assert syntax.first("cell") is syntax.find("cell", "case_nand2")
    assert syntax.first("latch") is None
    assert syntax.find("cell", "case_nor2") is None

    cell = syntax.first("cell")
    assert cell.get("area") == "7.2576"
    assert cell.get("cell_footprint") == "nand2"
    pin = cell.find("pin", "Y")
    assert pin.get("direction") == "output"
    assert pin.get("function") == "!(A * B)"
    assert pin.get("max_capacitance", "none") == "none"
    arc = pin.first("timing")
    assert (arc.kind, arc.args) == ("timing", [])
    assert arc.attributes == {"related_pin": "A", "timing_sense": "negative_unate"}
    assert arc.parent is pin and arc.root() is syntax
    assert arc.line == line_of(CASES / "syntax.lib", "timing () {")


def test_quoted_strings_keep_commas_semicolons_and_comment_marks(syntax):
    assert syntax.get("comment") == "quoted, with commas; a semicolon and /* no comment */"
    assert syntax.get("time_unit") == "1ns"


def test_complex_attributes(syntax):
    assert syntax.get("capacitive_load_unit") == ["1", "pf"]
    assert syntax.find("wire_load", "Zero").every("fanout_length") == [["1", "0.01"], ["5", "0.05"]]
    group = syntax.first("cell").find("pin", "Y").first("timing").first("cell_rise")
    assert group.get("values") == ["0.011, 0.012, 0.013", "0.021, 0.022, 0.023"]
    assert group.get("index_1") == ["0.0186, 0.0966"]


# TABLES

def test_inline_index_over_continued_lines(syntax):
    group = syntax.first("cell").find("pin", "Y").first("timing").first("cell_rise")
    assert libread.table(group) == (
        [0.0186, 0.0966],
        [0.001, 0.0234, 0.039],
        [[0.011, 0.012, 0.013], [0.021, 0.022, 0.023]],
    )


def test_index_from_lu_table_template(syntax):
    group = timing(syntax, "case_nand2", "A").first("rise_constraint")
    assert libread.table(group) == (
        [0.0186, 0.6408, 2.5074],
        [0.0186, 0.6408, 2.5074],
        [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [7.0, 8.0, 9.0]],
    )


def test_one_dimensional_tables(syntax):
    width = timing(syntax, "case_nand2", "A", 1).first("rise_constraint")
    assert libread.table(width) == ([0.0186, 0.6408, 2.5074], None, [[0.5, 0.6, 0.7]])
    power = syntax.first("cell").find("pin", "A").first("internal_power").first("rise_power")
    index, second, values = libread.table(power)
    assert index == [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    assert second is None
    assert values == [[0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7]]


def test_scalar_table(syntax):
    group = syntax.first("cell").find("pin", "A").first("internal_power").first("fall_power")
    assert libread.table(group) == (None, None, [[0.0]])


@pytest.mark.parametrize("kind, message, marker", [
    ("cell_rise", "rows of 2 1 values, not 2 rows of 2", 'values ("0.011, 0.012", "0.021");'),
    ("cell_fall", "cell_fall (delay_9x9) names no lu_table_template", "cell_fall (delay_9x9) {"),
    ("rise_transition", "'fast' in '0.021, fast' is not a number", '"0.021, fast"'),
    ("fall_transition", "fall_transition (delay_7x7) has no values", "fall_transition (delay_7x7) {"),
    ("rise_power", "3 values for 7 index_1 points", 'values ("0.1, 0.2, 0.3");'),
])
def test_broken_tables(syntax, kind, message, marker):
    group = timing(syntax, "case_tables", "Y").first(kind)
    with pytest.raises(LibertyError, match=re.escape(message)) as error:
        libread.table(group)
    assert error.value.line == line_of(CASES / "syntax.lib", marker)


def test_kit_library(kit):
    library = libread.read(kit / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")
    cell = library.find("cell", "sg13g2_dlhrq_1")
    latch = cell.first("latch")
    assert latch.args == ["IQ", "IQN"]
    assert (latch.get("data_in"), latch.get("enable"), latch.get("clear")) == ("D", "GATE", "!RESET_B")
    arc = next(group for group in cell.find("pin", "Q").all("timing") if group.get("timing_type") == "rising_edge")
    slews, loads, values = libread.table(arc.first("cell_rise"))
    assert (slews[1], loads[1]) == (0.0966, 0.0234)
    assert len(values) == len(slews) and all(len(row) == len(loads) for row in values)


# GARBLED FILES

@pytest.mark.parametrize("name, message, marker", [
    ("truncated.lib", "expected ',' or ')' in the arguments of values, found the end of the file",
     '"0.4100, 0.3900, 0.3700" \\'),
    ("garbled.lib", "expected ':' or '(' after capacitance, found '0.0021'", "capacitance 0.0021 ;"),
    ("unbalanced.lib", "unexpected '}' after the end of library (picsel_case_typ) opened at line 1", None),
])
def test_garbled_files(name, message, marker):
    path = CASES / name
    with pytest.raises(LibertyError, match=re.escape(message)) as error:
        libread.read(path)
    expected = line_of(path, marker) if marker else len(path.read_text().splitlines())
    assert error.value.line == expected
    assert str(error.value).startswith(f"{path}, line {expected}: ")


@pytest.mark.parametrize("old, new, message", [
    ("    area : 14.5152;", "    area : 14.5152", "expected ';' after area : 14.5152, found 'cell_leakage_power'"),
    ('related_pin : "A1";', 'related_pin : "A1;', "string is not closed on its line"),
    ("    area : 21.7728;", "    area : 21.7728; /* left open", "comment is never closed"),
    ("capacitance : 0.0035;", "capacitance : 0.0035 \\ ;", "backslash is not at the end of the line"),
    ("timing_type : setup_falling;", "timing_type : ;", "attribute timing_type has no value"),
    ("pin (A1) {", "pin (A1 {", "expected ',' or ')' in the arguments of pin, found '{'"),
    ("latch (IQ, IQN) {", "latch (IQ, IQN)", "expected ';' or '{' after latch (...), found 'clear'"),
    ("    latch (IQ, IQN) {", "    latch (IQ, IQN) {{", "expected an attribute or group name, found '{'"),
])
def test_garbled_lines(old, new, message):
    text = (CASES / "cells.lib").read_text()
    assert text.count(old) == 1
    line = text[:text.index(old)].count("\n") + 1
    with pytest.raises(LibertyError, match=re.escape(message)) as error:
        libread.parse(text.replace(old, new))
    assert error.value.line == line


def test_every_cut_of_a_library_is_an_error():
    lines = (CASES / "cells.lib").read_text().splitlines(keepends=True)
    libread.parse("".join(lines))
    for count in range(len(lines)):
        with pytest.raises(LibertyError):
            libread.parse("".join(lines[:count]))


def test_missing_and_empty_files(tmp_path):
    with pytest.raises(LibertyError, match="no Liberty file"):
        libread.read(tmp_path / "absent.lib")
    with pytest.raises(LibertyError, match="no library group"):
        libread.parse("/* only a comment */\n")
    with pytest.raises(LibertyError, match="starts with attribute"):
        libread.parse("time_unit : 1ns;\n")


# VALUES BETWEEN ENTRIES
def clksw_table(related, kind):
    cell = libread.read(CASES / "clksw.lib").find("cell", "picsel_clksw_1")
    timing = next(timing for timing in cell.find("pin", "Y").all("timing") if timing.get("related_pin") == related)
    return timing.first(kind)


def test_value_at_a_grid_point_is_the_entry():
    assert libread.value_at(clksw_table("CLK0", "cell_rise"), 0.6408, 0.001) == pytest.approx(0.3)


@pytest.mark.parametrize("slew, load, value", [(0.3297, 0.001, 0.2), (0.0186, 0.0545, 0.3), (0.3297, 0.0545, 0.4)])
def test_value_between_entries_is_interpolated_in_each_index(slew, load, value):
    assert libread.value_at(clksw_table("CLK0", "cell_rise"), slew, load) == pytest.approx(value)


@pytest.mark.parametrize("slew, load", [(0.0185, 0.01), (0.65, 0.01), (0.1, 0.0009), (0.1, 0.109)])
def test_value_outside_the_indexes_fails(slew, load):
    with pytest.raises(LibertyError, match="does not reach"):
        libread.value_at(clksw_table("CLK0", "cell_rise"), slew, load)
