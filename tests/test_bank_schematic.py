import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = ROOT / "schematics"
MODEL = ROOT / "verilog" / "behaviour" / "picsel_bank4.v"
DECAPS = (2, 2, 2, 2)                         # decaps in each row, as the tiler fills them
PORTS = ["CLK0", "CLK1", *(f"{bus}[{bit}]" for bus in ("S", "EN", "RESET_B", "GCLK") for bit in (3, 2, 1, 0)),
         "VDD", "VSS"]


def channel(k):
    """{instance: (cell, {pin: net})} of channel k, rails left out."""
    return {
        f"xsw{k}": ("picsel_clksw_1", {"Y": f"SWCLK{k}", "CLK0": "CLK0", "CLK1": "CLK1", "S": f"S[{k}]",
                                       "RESET_B": f"RESET_B[{k}]"}),
        f"xenm{k}": ("picsel_latn_1", {"Q": f"ENM{k}", "D": f"EN[{k}]", "GATE_N": f"SWCLK{k}",
                                       "RESET_B": f"RESET_B[{k}]"}),
        f"xens{k}": ("picsel_latp_1", {"Q": f"ENS{k}", "D": f"ENM{k}", "GATE": f"SWCLK{k}",
                                       "RESET_B": f"RESET_B[{k}]"}),
        f"xicg{k}": ("picsel_icg_1", {"GCLK": f"GCLK[{k}]", "CLK": f"SWCLK{k}", "GATE": f"ENS{k}"}),
    }


def netlist(schematics, output):
    command = [str(schematics / "netlist.sh"), str(schematics / "picsel_bank4.sch"), str(output)]
    return subprocess.run(command, capture_output=True, text=True)


def subcircuits(text):
    """{name: (ports, {instance: (cell, nets)})} of a SPICE netlist, device parameters left out."""
    found = {}
    current = None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = found.setdefault(words[1], (words[2:], {}))[1]
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current[words[0]] = (words[-1], words[1:-1])
    return found


def instances(text):
    """{instance: (cell, {pin: net})} of a structural Verilog module."""
    code = re.sub(r"//[^\n]*", "", text)
    found = re.findall(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\);", code, re.MULTILINE | re.DOTALL)
    return {name: (cell, dict(re.findall(r"\.(\w+)\(\s*([^)\s]*)\s*\)", pins)))
            for cell, name, pins in found if cell != "module"}


@pytest.fixture(scope="module")
def bank(tmp_path_factory):
    output = tmp_path_factory.mktemp("netlist") / "picsel_bank4.spice"
    result = netlist(SCHEMATICS, output)
    assert result.returncode == 0, result.stderr
    return subcircuits(output.read_text())


# SCHEMATIC

def test_netlist_ports_and_channels(bank):
    ports, members = bank["picsel_bank4"]
    assert ports == PORTS

    expected = {}
    for k in range(4):
        for name, (cell, pins) in channel(k).items():
            expected[name] = (cell, {**pins, "VDD": "VDD", "VSS": "VSS"})
        for index in range(DECAPS[k]):
            expected[f"xdc{k}_{index}"] = ("picsel_decap_4", {"VDD": "VDD", "VSS": "VSS"})

    found = {}
    for name, (cell, nets) in members.items():
        leaf_ports = bank[cell][0]
        assert len(leaf_ports) == len(nets), name
        found[name] = (cell, dict(zip(leaf_ports, nets)))
    assert found == expected


def test_netlist_fails_without_a_leaf_schematic(tmp_path):
    copy = tmp_path / "schematics"
    shutil.copytree(SCHEMATICS, copy)
    (copy / "picsel_decap_4.sch").unlink()
    output = tmp_path / "picsel_bank4.spice"
    result = netlist(copy, output)
    assert result.returncode == 1
    assert f"no schematic for a subcircuit, which xschem writes empty: {copy / 'picsel_decap_4.sch'}" in result.stderr
    assert not output.exists()


# STRUCTURAL MODEL

def test_model_matches_the_schematic(bank):
    text = MODEL.read_text()
    assert re.search(r"^module picsel_bank4 \(CLK0, CLK1, S, EN, RESET_B, GCLK\);", text, re.MULTILINE)
    for bus in ("S", "EN", "RESET_B"):
        assert re.search(rf"^\s*input \[3:0\] .*\b{bus}\b", text, re.MULTILINE), bus
    assert re.search(r"^\s*output \[3:0\] GCLK;", text, re.MULTILINE)

    ports, members = bank["picsel_bank4"]
    schematic = {name: (cell, {pin: net for pin, net in zip(bank[cell][0], nets) if pin not in ("VDD", "VSS")})
                 for name, (cell, nets) in members.items()}
    assert instances(text) == schematic


def test_model_reader_sees_a_changed_net():
    text = MODEL.read_text()
    old = ".GATE(ENS2)"
    assert text.count(old) == 1
    found = instances(text.replace(old, ".GATE(ENM2)"))
    assert found["xicg2"] == ("picsel_icg_1", {"GCLK": "GCLK[2]", "CLK": "SWCLK2", "GATE": "ENM2"})
    assert found != instances(text)
