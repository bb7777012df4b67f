import subprocess
import sys
from pathlib import Path

import pytest

from picsel import libread
from picsel.characterise import datasheet, verilog

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["picsel_mux2i_1", "picsel_latp_1", "picsel_latn_1", "picsel_icg_1", "picsel_clksw_1", "picsel_cplmux2_1",
         "picsel_decap_4"]
LIBERTY = [ROOT / "lib" / "picsel_typ_1p20V_25C.lib", ROOT / "lib" / "picsel_slow_1p08V_125C.lib"]
NETLISTS = ROOT / "build" / "netlist"


def run(*arguments):
    command = [sys.executable, "-m", "picsel.characterise.datasheet", *(str(part) for part in arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_committed_figures_match_the_liberty(tmp_path):
    missing = [cell for cell in CELLS if not (NETLISTS / f"{cell}.spice").is_file()]
    if missing:
        pytest.fail(f"no xschem netlist of {', '.join(missing)} in {NETLISTS}; make netlists writes them")
    output = tmp_path / "cell_figures.rst"
    result = run(*LIBERTY, ROOT / "lef", NETLISTS, output, *CELLS)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (ROOT / "doc" / "cell_figures.rst").read_text(), \
        "doc/cell_figures.rst differs from the Liberty; write it again with the datasheet generator"


def test_figures_are_read_where_the_verilog_models_read_theirs():
    library = libread.read(LIBERTY[0])
    cell = library.find("cell", "picsel_latp_1")
    delay = cell.find("pin", "Q").first("timing").first("cell_rise")
    slews, loads, _ = libread.table(delay)
    assert datasheet.DELAY_POINT == verilog.DELAY_POINT == (slews[1], loads[1])
    setup = cell.find("pin", "D").first("timing").first("rise_constraint")
    data, clock, _ = libread.table(setup)
    assert (data[verilog.CONSTRAINT_ENTRY[0]], clock[verilog.CONSTRAINT_ENTRY[1]]) == datasheet.CONSTRAINT_POINT


# FAILURES

def test_missing_liberty_file(tmp_path):
    missing = tmp_path / "picsel_typ_1p20V_25C.lib"
    output = tmp_path / "out" / "cell_figures.rst"
    result = run(missing, LIBERTY[1], ROOT / "lef", NETLISTS, output, *CELLS)
    assert result.returncode == 1
    assert result.stderr == f"error: no Liberty file {missing}\n"
    assert not output.parent.exists()


def test_liberty_without_a_requested_cell(tmp_path):
    text = LIBERTY[1].read_text()
    assert text.count("cell (picsel_latn_1)") == 1
    liberty = tmp_path / "picsel_slow_1p08V_125C.lib"
    liberty.write_text(text.replace("cell (picsel_latn_1)", "cell (picsel_latn_9)"))
    output = tmp_path / "out" / "cell_figures.rst"
    result = run(LIBERTY[0], liberty, tmp_path, tmp_path, output, "picsel_latn_1")
    assert result.returncode == 1
    assert result.stderr == f"error: {liberty}: cell picsel_latn_1 is not in the Liberty\n"
    assert not output.parent.exists()


# DEVICE COUNTS
def test_devices_of_instanced_subcircuits_are_counted(tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text(
        ".subckt leaf A Y VDD VSS\nXM1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\nXM2 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"
        ".subckt top A Y VDD VSS\nx1 A B VDD VSS leaf\nx2 B Y VDD VSS leaf\nXM3 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert datasheet.devices(netlist, "leaf") == 2
    assert datasheet.devices(netlist, "top") == 5


def test_subcircuit_that_instances_itself_fails(tmp_path):
    netlist = tmp_path / "loop.spice"
    netlist.write_text(".subckt loop A Y VDD VSS\nx1 A Y VDD VSS loop\n.ends\n")
    with pytest.raises(datasheet.DatasheetError, match="instances itself"):
        datasheet.devices(netlist, "loop")
