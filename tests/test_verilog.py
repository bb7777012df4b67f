import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from picsel import libread
from picsel.characterise import verilog
from picsel.characterise.verilog import ModelError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "liberty"
BEHAVIOUR = ROOT / "verilog" / "behaviour"
CELLS = ["picsel_mux2i_1", "picsel_latp_1", "picsel_latn_1", "picsel_icg_1", "picsel_clksw_1", "picsel_cplmux2_1"]

MUX = [
    "(A0 -=> Y) = (0.0913, 0.0715);",
    "(A1 -=> Y) = (0.1117, 0.0819);",
    "if (!A0 && A1) (S -=> Y) = (0.1412, 0.1214);",
    "if (A0 && !A1) (S +=> Y) = (0.1516, 0.1318);",
    "(S => Y) = (0.1612, 0.1711);",
]
LATP = [
    "(D +=> Q) = (0.2214, 0.2016);",
    "(posedge GATE => (Q +: D)) = (0.2618, 0.2412);",
    "(negedge RESET_B => (Q +: 1'b0)) = (0.3213, 0.3213);",
    "$setuphold(negedge GATE, D, 0.3100, 0.0330);",
    "$width(posedge GATE, 0.1810);",
    "$recrem(posedge RESET_B, negedge GATE, 0.1400, 0.0600);",
    "$width(negedge RESET_B, 0.2050);",
]
LATN = [
    "(D +=> Q) = (0.2815, 0.2613);",
    "(negedge GATE_N => (Q +: D)) = (0.3011, 0.2717);",
    "(posedge SET => (Q +: 1'b1)) = (0.3416, 0.3416);",
    "(D -=> Q_N) = (0.3612, 0.3818);",
    "(negedge GATE_N => (Q_N -: D)) = (0.4014, 0.4213);",
    "(posedge SET => (Q_N +: 1'b0)) = (0.4417, 0.4417);",
    "$setuphold(posedge GATE_N, D, 0.2950, 0.0560);",
    "$width(negedge GATE_N, 0.1930);",
    "$recrem(negedge SET, posedge GATE_N, 0.1250, 0.0480);",
    "$width(posedge SET, 0.2170);",
]
LATN_RESET = [
    "(D +=> Q) = (0.2416, 0.2217);",
    "(negedge GATE_N => (Q +: D)) = (0.2719, 0.2521);",
    "(negedge RESET_B => (Q +: 1'b0)) = (0.3315, 0.3315);",
    "(posedge RESET_B => (Q +: 1'b1)) = (0.3518, 0.3518);",
    "$setuphold(posedge GATE_N, D, 0.2870, 0.0440);",
    "$width(negedge GATE_N, 0.1880);",
    "$recrem(posedge RESET_B, posedge GATE_N, 0.1320, 0.0510);",
    "$width(negedge RESET_B, 0.2110);",
]
ICG = [
    "(CLK +=> GCLK) = (0.1614, 0.1412);",
    "$width(posedge CLK, 0.1040);",
    "$width(negedge CLK, 0.0860);",
    "$setuphold(posedge CLK, GATE, 0.0610, 0.0070);",
]

# A 2 by 2 grid does not hold 96.6 ps and 23.4 fF, so the delays are interpolated in both indexes: 0.125362 of
# the way from the first slew and 0.209346 from the first load give 0.1 + 0.4 * 0.209346 + 0.2 * 0.125362 for
# the CLK0 rise.
CLKSW = [
    "if (!S) (CLK0 +=> Y) = (0.2088, 0.3088);",
    "if (S) (CLK1 +=> Y) = (0.2088, 0.3088);",
    "(negedge RESET_B => (Y +: 1'b0)) = (0.4088, 0.4088);",
]

# The same grid again: each complement pin's arc keeps its table and takes the opposite sense.
CPLMUX2 = [
    "(A0 +=> X) = (0.2088, 0.3088);",
    "(A0_N -=> X) = (0.2088, 0.3088);",
    "if (!A0 && A1) (S +=> X) = (0.3088, 0.4088);",
    "if (!A0 && A1) (S_N -=> X) = (0.3088, 0.4088);",
    "(A0 -=> X_N) = (0.4088, 0.2088);",
]

# Case Liberty and specify entries of each model in CELLS
MODELS = {
    "picsel_mux2i_1": ("cells.lib", MUX),
    "picsel_latp_1": ("cells.lib", LATP),
    "picsel_latn_1": ("latn_icg.lib", LATN_RESET),
    "picsel_icg_1": ("latn_icg.lib", ICG),
    "picsel_clksw_1": ("clksw.lib", CLKSW),
    "picsel_cplmux2_1": ("cplmux2.lib", CPLMUX2),
}


def block(lines):
    return "  specify\n" + "".join(f"    {line}\n" for line in lines) + "  endspecify\n\n"


def run(arguments, capsys):
    status = verilog.main([str(argument) for argument in arguments])
    return status, capsys.readouterr().err


def by_library():
    """The cells of CELLS grouped by their case Liberty."""
    groups = {}
    for cell in CELLS:
        groups.setdefault(MODELS[cell][0], []).append(cell)
    return groups


# SPECIFY ENTRIES

@pytest.mark.parametrize("library, cell, lines", [
    ("cells.lib", "picsel_mux2i_1", MUX),
    ("cells.lib", "picsel_latp_1", LATP),
    ("latn.lib", "picsel_latn_1", LATN),
    ("latn_icg.lib", "picsel_latn_1", LATN_RESET),
    ("latn_icg.lib", "picsel_icg_1", ICG),
    ("clksw.lib", "picsel_clksw_1", CLKSW),
    ("cplmux2.lib", "picsel_cplmux2_1", CPLMUX2),
])
def test_specify_entries(library, cell, lines):
    assert verilog.specify(libread.read(CASES / library), cell) == lines


@pytest.mark.parametrize("library", ["cells.lib", "latn.lib", "latn_icg.lib"])
def test_case_delays_single_out_the_named_entry(library):
    for cell in libread.read(CASES / library).all("cell"):
        for pin in cell.all("pin"):
            for arc in pin.all("timing"):
                chosen = {}
                for kind in ("cell_rise", "cell_fall"):
                    if arc.first(kind) is None:
                        continue
                    _, _, values = libread.table(arc.first(kind))
                    chosen[kind] = round(values[1][1], 4)
                    neighbours = [values[0][1], values[1][0], values[1][2], values[2][1], values[0][0]]
                    assert chosen[kind] not in [round(value, 4) for value in neighbours]
                if len(chosen) == 2:
                    assert chosen["cell_rise"] != chosen["cell_fall"]


@pytest.mark.parametrize("library, cell, setup_larger, hold_larger", [
    ("cells.lib", "picsel_latp_1", "rise_constraint", "fall_constraint"),
    ("latn.lib", "picsel_latn_1", "fall_constraint", "rise_constraint"),
])
def test_setup_and_hold_take_the_larger_of_rise_and_fall(library, cell, setup_larger, hold_larger):
    liberty = libread.read(CASES / library)
    found = {}
    for arc in liberty.find("cell", cell).find("pin", "D").all("timing"):
        check = arc.get("timing_type").split("_")[0]
        found[check] = {kind: libread.table(arc.first(kind))[2][0][0] for kind in ("rise_constraint", "fall_constraint")}
    assert max(found["setup"], key=found["setup"].get) == setup_larger
    assert max(found["hold"], key=found["hold"].get) == hold_larger
    assert max(found["hold"].values(), key=abs) != max(found["hold"].values())

    setup = f"{found['setup'][setup_larger]:.4f}"
    hold = f"{found['hold'][hold_larger]:.4f}"
    line = next(line for line in verilog.specify(liberty, cell) if line.startswith("$setuphold"))
    assert line.endswith(f", D, {setup}, {hold});")


@pytest.mark.parametrize("text, expected", [
    ("!A0&A1", "!A0 && A1"),
    ("(A0 * !A1)", "A0 && !A1"),
    ("A | B + C", "A || B || C"),
    ("A ^ B", "A ^ B"),
    ("A B", "A && B"),
    ("A' * B", "!A && B"),
    ("(A+B)' C", "!(A || B) && C"),
    ("(A & B) | (C & D)", "(A && B) || (C && D)"),
    ("!RESET_B * 1", "!RESET_B && 1'b1"),
])
def test_expressions(text, expected):
    assert verilog.expression(text) == expected


@pytest.mark.parametrize("text, message", [
    ("A & (B", "brackets do not match"),
    ("A) & (B", "brackets do not match"),
    ("A = B", "cannot translate '='"),
    ("", "is empty"),
])
def test_bad_expressions(text, message):
    with pytest.raises(ModelError, match=message):
        verilog.expression(text)


# MODEL FILES

def test_model_is_header_then_behaviour_with_block(tmp_path, capsys):
    for library, cells in by_library().items():
        assert run([CASES / library, BEHAVIOUR, tmp_path, *cells], capsys) == (0, "")
    for cell in CELLS:
        library, lines = MODELS[cell]
        behaviour = (BEHAVIOUR / f"{cell}.v").read_bytes().decode()
        header, rest = (tmp_path / f"{cell}.v").read_bytes().decode().split("\n", 1)
        assert header == (f"// Generated by picsel/characterise/verilog.py from the typical Liberty {library} "
                          f"and the behaviour model behaviour/{cell}.v. Do not edit.")
        assert behaviour.count("\nendmodule\n") == 1
        assert rest == behaviour.replace("\nendmodule\n", "\n" + block(lines) + "endmodule\n")


def test_command_line_output_is_deterministic(tmp_path):
    outputs = []
    for name in ("first", "second"):
        for library, cells in by_library().items():
            command = [sys.executable, "-m", "picsel.characterise.verilog", CASES / library, BEHAVIOUR,
                       tmp_path / name, *cells]
            result = subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True, text=True)
            assert result.returncode == 0, result.stderr
        outputs.append([(tmp_path / name / f"{cell}.v").read_bytes() for cell in CELLS])
    assert outputs[0] == outputs[1]


def test_generated_models_compile(tmp_path, capsys):
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        pytest.fail("iverilog is not on PATH, so the generated models cannot be compiled")
    for library, cells in by_library().items():
        assert run([CASES / library, BEHAVIOUR, tmp_path, *cells], capsys) == (0, "")
    for cell in CELLS:
        result = subprocess.run([iverilog, "-gspecify", "-Wall", "-o", "/dev/null", str(tmp_path / f"{cell}.v")],
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        # Icarus parses timing checks but warns that it does not apply them
        remarks = [line for line in (result.stdout + result.stderr).splitlines()
                   if "Timing checks are not supported" not in line]
        assert remarks == []


# FAILURES

@pytest.mark.parametrize("library, cell, message", [
    ("latn.lib", "picsel_mux2i_1", "latn.lib: cell picsel_mux2i_1 is not in the Liberty"),
    ("no_cell_fall.lib", "picsel_mux2i_1",
     "no_cell_fall.lib: combinational arc A0 -> Y of picsel_mux2i_1 (line 13) has no cell_fall table"),
    ("no_hold.lib", "picsel_latp_1",
     "no_hold.lib: setup_falling of D against GATE in picsel_latp_1 (line 46) has no hold_falling partner"),
    ("truncated.lib", "picsel_latp_1",
     "truncated.lib, line 296: expected ',' or ')' in the arguments of values, found the end of the file"),
    ("garbled.lib", "picsel_mux2i_1",
     "garbled.lib, line 48: expected ':' or '(' after capacitance, found '0.0021'"),
    ("icg_no_setup_table.lib", "picsel_icg_1",
     "icg_no_setup_table.lib: setup_rising of GATE against CLK in picsel_icg_1 has no rise_constraint "
     "or fall_constraint table"),
])
def test_liberty_failures(tmp_path, capsys, library, cell, message):
    status, error = run([CASES / library, BEHAVIOUR, tmp_path / "out", cell], capsys)
    assert status == 1
    assert error.startswith("error: ") and message in error
    assert not (tmp_path / "out").exists()


def test_hold_without_setup(tmp_path):
    text = (CASES / "no_hold.lib").read_text().replace("setup_falling", "hold_falling")
    with pytest.raises(ModelError, match="hold_falling of D against GATE in picsel_latp_1 .* no setup_falling partner"):
        verilog.specify(libread.parse(text), "picsel_latp_1")


@pytest.mark.parametrize("old, new, message", [
    ("\nendmodule\n", "\n", "behaviour/picsel_mux2i_1.v has no endmodule line"),
    ("\nendmodule\n", "\n  specify\n  endspecify\n\nendmodule\n",
     "behaviour/picsel_mux2i_1.v already has a specify block"),
    ("`timescale 1ns/10ps", "`timescale 1ps/1ps", "has no `timescale 1ns"),
    ("module picsel_mux2i_1 (", "module picsel_mux2_1 (", "must define exactly module picsel_mux2i_1"),
])
def test_behaviour_failures(tmp_path, capsys, old, new, message):
    folder = tmp_path / "behaviour"
    folder.mkdir()
    text = (BEHAVIOUR / "picsel_mux2i_1.v").read_text()
    assert old in text
    (folder / "picsel_mux2i_1.v").write_text(text.replace(old, new))
    status, error = run([CASES / "cells.lib", folder, tmp_path / "out", "picsel_mux2i_1"], capsys)
    assert status == 1
    assert message in error
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("cell", CELLS)
def test_missing_behaviour_file(tmp_path, capsys, cell):
    status, error = run([CASES / MODELS[cell][0], tmp_path, tmp_path / "out", cell], capsys)
    assert status == 1
    assert f"no behaviour model {tmp_path / cell}.v" in error
    assert not (tmp_path / "out").exists()


def test_asserting_edge_must_agree_with_the_latch():
    text = (CASES / "latn.lib").read_text()
    old = "        timing_sense : positive_unate;\n        timing_type : preset;"
    assert text.count(old) == 1
    liberty = libread.parse(text.replace(old, old.replace("positive_unate", "negative_unate")))
    with pytest.raises(ModelError, match="timing_sense gives negedge and latch preset gives posedge"):
        verilog.specify(liberty, "picsel_latn_1")


def test_broken_table_names_the_liberty_file(tmp_path, capsys):
    text = (CASES / "cells.lib").read_text()
    old = '"0.2204, 0.2214, 0.2224", \\'
    assert text.count(old) == 1
    row = text[:text.index(old)].count("\n") + 1
    liberty = tmp_path / "short_row.lib"
    liberty.write_text(text.replace(old, '"0.2204, 0.2214", \\'))
    status, error = run([liberty, BEHAVIOUR, tmp_path / "out", "picsel_latp_1"], capsys)
    assert status == 1
    # The error points at the values attribute, which opens two lines above the second row
    assert f"short_row.lib, line {row - 2}: cell_rise (delay_7x7) has rows of 3 2 3 values, not 3 rows of 3" in error


# STRUCTURAL MODELS

def test_structural_model_is_header_then_model(tmp_path, capsys):
    assert run(["--structural", BEHAVIOUR, tmp_path, "picsel_bank4"], capsys) == (0, "")
    header, rest = (tmp_path / "picsel_bank4.v").read_bytes().decode().split("\n", 1)
    assert header == ("// Generated by picsel/characterise/verilog.py from the structural model "
                      "behaviour/picsel_bank4.v. Do not edit.")
    assert rest == (BEHAVIOUR / "picsel_bank4.v").read_bytes().decode()


@pytest.mark.parametrize("old, new, message", [
    ("  // CHANNEL 3\n", "  // CHANNEL 3\n  assign ENM3 = EN[3];\n", "is not structural: line 38 has 'assign'"),
    ("  // CHANNEL 3\n", "  // CHANNEL 3\n  buf (GCLK[3], ENS3);\n", "is not structural: line 38 has 'buf'"),
    ("  wire ENS0, ENS1, ENS2, ENS3; ", "  reg ENS0, ENS1, ENS2, ENS3;  ", "is not structural: line 11 has 'reg'"),
    ("module picsel_bank4 (", "module picsel_bank8 (", "must define exactly module picsel_bank4"),
])
def test_structural_failures(tmp_path, capsys, old, new, message):
    folder = tmp_path / "behaviour"
    folder.mkdir()
    text = (BEHAVIOUR / "picsel_bank4.v").read_text()
    assert text.count(old) == 1
    (folder / "picsel_bank4.v").write_text(text.replace(old, new))
    status, error = run(["--structural", folder, tmp_path / "out", "picsel_bank4"], capsys)
    assert status == 1
    assert f"error: behaviour/picsel_bank4.v {message}" in error
    assert not (tmp_path / "out").exists()


def test_structural_comment_may_name_behaviour(tmp_path, capsys):
    folder = tmp_path / "behaviour"
    folder.mkdir()
    text = (BEHAVIOUR / "picsel_bank4.v").read_text()
    old = "  // CHANNEL 3\n"
    assert text.count(old) == 1
    (folder / "picsel_bank4.v").write_text(text.replace(old, "  // CHANNEL 3, no reg, assign or always here\n"))
    assert run(["--structural", folder, tmp_path / "out", "picsel_bank4"], capsys) == (0, "")


def test_structural_refuses_a_behaviour_model(tmp_path, capsys):
    status, error = run(["--structural", BEHAVIOUR, tmp_path / "out", "picsel_latn_1"], capsys)
    assert status == 1
    assert "behaviour/picsel_latn_1.v is not structural: line 10 has 'reg'" in error
    assert not (tmp_path / "out").exists()


def test_missing_structural_file(tmp_path, capsys):
    status, error = run(["--structural", tmp_path, tmp_path / "out", "picsel_bank4"], capsys)
    assert status == 1
    assert f"no structural model {tmp_path / 'picsel_bank4.v'}" in error
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("arguments", [
    ["--structural", BEHAVIOUR, "out"],
    [CASES / "cells.lib", BEHAVIOUR, "out"],
])
def test_command_line_needs_a_cell(capsys, arguments):
    with pytest.raises(SystemExit) as stopped:
        verilog.main([str(argument) for argument in arguments])
    assert stopped.value.code == 2
    assert "expected the paths and at least one cell" in capsys.readouterr().err
