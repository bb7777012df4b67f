import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
BLOCK = ROOT / "block"
CASES = Path(__file__).parent / "cases" / "block"


def library_cells():
    with open(ROOT / "signoff" / "picsel.toml", "rb") as config:
        return set(tomllib.load(config)["library"]["cells"])


def config_cells():
    match = re.search(r"^PICSEL_CELLS\s*=\s*(.+)$", (BLOCK / "config.mk").read_text(), re.M)
    assert match, "block/config.mk has no PICSEL_CELLS line"
    return set(match.group(1).split())


def instanced_cells():
    text = (BLOCK / "picsel_slice.v").read_text()
    return set(re.findall(r"^\s*(picsel_\w+)\s+\w+\s*\(", text, re.M))


def tapcell_cells():
    """Cells that the flow's tap step places in every row."""
    return set(re.findall(r"-tapcell_master\s+(picsel_\w+)", (BLOCK / "tapcell.tcl").read_text()))


def liberty_cells():
    text = (ROOT / "lib" / "picsel_typ_1p20V_25C.lib").read_text()
    return set(re.findall(r"^\s*cell\s*\(\s*\"?(picsel_\w+)\"?\s*\)", text, re.M))


def test_block_takes_every_library_cell():
    assert config_cells() == library_cells()
    assert instanced_cells() | tapcell_cells() == library_cells()


def test_block_takes_every_cell_with_liberty():
    assert len(liberty_cells()) >= 4
    assert config_cells() == liberty_cells()
    assert instanced_cells() | tapcell_cells() == liberty_cells()


def test_decap_is_the_tap_cell_and_no_design_instance():
    assert tapcell_cells() == {"picsel_decap_4"}
    assert "picsel_decap_4" not in instanced_cells()


def run_block(tmp_path, verilog):
    config = tmp_path / "config.mk"
    config.write_text(
        f"export PICSEL_HOME = {ROOT}\n"
        f"include {BLOCK / 'config.mk'}\n"
        f"export VERILOG_FILES = {verilog}\n")
    return subprocess.run(
        ["make", "--no-print-directory", "-C", str(ROOT), "block",
         f"BLOCK_DIR={tmp_path / 'build'}", f"BLOCK_CONFIG={config}"],
        capture_output=True, text=True)


@pytest.mark.parametrize("verilog", ["garbled.v", "missing.v"])
def test_block_build_fails_on_bad_verilog(tmp_path, verilog):
    result = run_block(tmp_path, CASES / verilog)
    assert result.returncode != 0
    assert "flow failed" in result.stderr
    assert not list((tmp_path / "build").rglob("6_final.*"))
