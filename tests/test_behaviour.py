import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "tests" / "cases" / "verilog"
BEHAVIOUR = ROOT / "verilog" / "behaviour"
COMMITTED = ROOT / "verilog"
CELLS = ["picsel_latn_1", "picsel_icg_1", "picsel_clksw_1", "picsel_cplmux2_1", "picsel_bank4"]
GENERATED = [cell for cell in CELLS if cell != "picsel_clksw_1"]     # the switch has no Liberty yet

# Models of the cells that a structural model instances, taken from its own folder
LEAVES = {"picsel_bank4": ["picsel_clksw_1", "picsel_latn_1", "picsel_latp_1", "picsel_icg_1", "picsel_decap_4"]}

# Deliberate test bugs: each replacement, made in a copy of a behaviour model, must make its bench report the
# named check.
MUTANTS = [
    ("picsel_latn_1", "if (enable_n === 1'b0)", "if (enable_n === 1'b1)", "holds 1 against D = 0"),
    ("picsel_latn_1", "if (reset_n === 1'b0)", "if (reset_n === 1'b0 && enable_n === 1'b1)", "reset while open"),
    ("picsel_latn_1", "    else if (enable_n !== 1'b1 && state !== data)\n      state = 1'bx;\n", "",
     "unknown GATE_N with D differing"),
    ("picsel_latn_1", "  reg state;\n", "  reg state = 1'b0;\n", "closed at power-up"),
    ("picsel_icg_1", "if (clock === 1'b0)", "if (clock === 1'b1)", "GATE rise while CLK high is held off"),
    ("picsel_icg_1", "and (GCLK, clock, state);", "and (GCLK, clock, enable);",
     "GATE fall while CLK high keeps the pulse"),
    ("picsel_icg_1", "  reg state;\n", "  reg state = 1'b0;\n", "CLK high at power-up"),
    ("picsel_clksw_1", "nor (enable1, select_b, slave0, settle0);", "nor (enable1, select_b, slave0);",
     "Y rests a low phase of each clock"),
    ("picsel_clksw_1", "nor (enable0, select, slave1, settle1);", "nor (enable0, select, slave1);",
     "Y rests a low phase of each clock"),
    ("picsel_clksw_1", "nor (enable1, select_b, slave0, settle0);", "not (enable1, select_b);",
     "Y pulse is one clock's whole pulse"),
    ("picsel_clksw_1", "master0 = next(master0, clock0,", "master0 = next(master0, ~clock0,",
     "CLK0 stops after the pulse that samples S"),
    ("picsel_clksw_1", "master1 = next(master1, clock1,", "master1 = next(master1, ~clock1,",
     "CLK1 stops after the pulse that samples S"),
    ("picsel_clksw_1", "settle0 = next(settle0, clock0, slave0, reset_n);", "settle0 = next(settle0, clock0, slave0, 1'b1);",
     "RESET_B hands over from a stopped CLK0"),
    ("picsel_clksw_1", "slave0 = next(slave0, ~clock0, master0, reset_n);", "slave0 = next(slave0, ~clock0, master0, 1'b1);",
     "RESET_B low forces Y low"),
    ("picsel_clksw_1", "assign Y = (clock0 & slave0)", "assign Y = (clock0 & master0)", "Y pulse is one clock's whole pulse"),
    ("picsel_cplmux2_1", "wire data = S ? A1 : A0;", "wire data = S ? A0 : A1;", "legal inputs give the selected data"),
    ("picsel_cplmux2_1", "assign X = pairs ? data : 1'bx;", "assign X = data;", "a pair at one level gives unknown outputs"),
    ("picsel_cplmux2_1", "(S ^ S_N)", "1'b1", "a select pair at one level gives unknown outputs"),
    ("picsel_bank4", ".S(S[2])", ".S(S[1])", "GCLK follows the selected clock after reset"),
    ("picsel_bank4", ".CLK(SWCLK0)", ".CLK(CLK0)", "GCLK follows the newly selected clocks"),
    ("picsel_bank4", ".S(S[0]), .RESET_B(RESET_B[0])", ".S(S[0]), .RESET_B(RESET_B[1])",
     "RESET_B[0] holds channel 0 alone low"),
    ("picsel_bank4", ".D(ENM1)", ".D(ENM0)", "GCLK stays low while EN is low"),
]


def simulate(model, cell, folder, leaves=BEHAVIOUR):
    """The error lines of the cell's bench run on one model, and on the leaf models in leaves for a structure."""
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog and vvp are not both on PATH, so the models cannot be simulated")
    models = [Path(model)] + [Path(leaves) / f"{leaf}.v" for leaf in LEAVES.get(cell, [])]
    for path in models:
        if not path.is_file():
            pytest.fail(f"no model {path}")

    program = folder / f"{cell}.vvp"
    command = [iverilog, "-gspecify", "-Wall", "-I", str(BENCHES), "-o", str(program), *map(str, models),
               str(BENCHES / f"{cell}_bench.v")]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    result = subprocess.run([vvp, "-n", str(program)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    # A bench that stops early prints no summary
    summary = re.search(r"^checks (\d+) errors (\d+)$", result.stdout, re.MULTILINE)
    assert summary, f"the bench of {cell} did not finish:\n{result.stdout}"
    errors = [line for line in result.stdout.splitlines() if line.startswith("error")]
    assert int(summary.group(1)) > 0
    assert len(errors) == int(summary.group(2)), result.stdout
    return errors


@pytest.mark.parametrize("cell", CELLS)
def test_behaviour_model_passes_its_bench(tmp_path, cell):
    assert simulate(BEHAVIOUR / f"{cell}.v", cell, tmp_path) == []


@pytest.mark.parametrize("cell", GENERATED)
def test_committed_model_passes_its_bench(tmp_path, cell):
    assert simulate(COMMITTED / f"{cell}.v", cell, tmp_path, COMMITTED) == []


@pytest.mark.parametrize("cell, old, new, check", MUTANTS)
def test_bench_catches_a_broken_model(tmp_path, cell, old, new, check):
    text = (BEHAVIOUR / f"{cell}.v").read_text()
    assert text.count(old) == 1
    model = tmp_path / f"{cell}.v"
    model.write_text(text.replace(old, new))
    errors = simulate(model, cell, tmp_path)
    assert any(f": {check}: " in line for line in errors), errors
