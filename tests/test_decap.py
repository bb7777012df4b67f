import re
from pathlib import Path

import numpy as np
import pytest

from picsel import libread, sim
from picsel.characterise import cells, datasheet, liberty, tables, verilog
from picsel.measure import decap
from picsel.measure.switch_phase import BenchError
from picsel.sim import Waves

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
LIBERTY = {name: ROOT / "lib" / f"picsel_{name}.lib" for name in ("typ_1p20V_25C", "slow_1p08V_125C")}
CORNERS = sim.load_corners(ROOT / "signoff" / "picsel.limits.toml")
TYPICAL = CORNERS["typ_1p20V_25C"]
VDD = TYPICAL.vdd
EPSILON_0 = 8.8541878128e-12
KIT_LEF = sim.kit_library() / "lef" / "sg13g2_stdcell.lef"


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make views extract first")
    return path


def members():
    return decap.members(built(EXTRACTED / f"{decap.CELL}.spice"), built(EXTRACTED / f"{decap.KIT}.spice"),
                         ROOT / "lef" / f"{decap.CELL}.lef", KIT_LEF)


def operating_text(**changes):
    values = {"i(vvdd_0)": "-3.2e-10", "i(vvdd_1)": "-3.3e-10", "v(x0.a)": "1.8e-06", "v(x0.b)": "1.2"} | changes
    return "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)


# STABLE STATE

def test_stable_state_passes():
    decap.check_rest(0.0, VDD, VDD, "here")


@pytest.mark.parametrize("a, b", [(VDD, 0.0), (VDD, VDD), (0.0, 0.0)], ids=["A high, B low", "A high", "B low"])
def test_state_other_than_a_low_and_b_high_fails(a, b):
    with pytest.raises(BenchError, match="not at VSS and VDD"):
        decap.check_rest(a, b, VDD, "here")


@pytest.mark.parametrize("a, b, holds", [
    (0.1 * VDD - 1e-6, VDD, True), (0.1 * VDD + 1e-6, VDD, False),
    (0.0, 0.9 * VDD + 1e-6, True), (0.0, 0.9 * VDD - 1e-6, False)])
def test_rest_limit_of_each_node(a, b, holds):
    if holds:
        decap.check_rest(a, b, VDD, "here")
    else:
        with pytest.raises(BenchError):
            decap.check_rest(a, b, VDD, "here")


@pytest.fixture
def a_held_high(tmp_path):
    """Our extracted netlist with A tied to VDD through 10 ohm, so that its operating point has A high."""
    text = built(EXTRACTED / f"{decap.CELL}.spice").read_text()
    assert text.count(f".ends {decap.CELL}") == 1
    path = tmp_path / f"{decap.CELL}.spice"
    path.write_text(text.replace(f".ends {decap.CELL}", f"Rhigh VDD a 10\n.ends {decap.CELL}"))
    return path


def test_bench_refuses_a_netlist_with_a_high(a_held_high, tmp_path):
    chosen = decap.members(a_held_high, built(EXTRACTED / f"{decap.KIT}.spice"), ROOT / "lef" / f"{decap.CELL}.lef",
                           KIT_LEF)
    with pytest.raises(BenchError, match=r"A at 1\.200 V"):
        decap.run(chosen, TYPICAL, tmp_path / "run")


def test_leakage_job_refuses_a_netlist_with_a_high(a_held_high, tmp_path):
    with pytest.raises(tables.MeasureError, match="inner net a rests at 1.200 V, not 0.00 V"):
        tables.leakage(cells.DECAP, TYPICAL, a_held_high, tmp_path / "leakage")


# NGSPICE OUTPUT

def test_operating_point_read_whole():
    found = decap.operating_point(operating_text())
    assert found == {"i(vvdd_0)": -3.2e-10, "i(vvdd_1)": -3.3e-10, "v(x0.a)": 1.8e-06, "v(x0.b)": 1.2}


def test_missing_operating_point_value_fails():
    with pytest.raises(BenchError, match=r"printed no value for v\(x0\.b\)"):
        decap.operating_point(operating_text(**{"v(x0.b)": None}))


@pytest.mark.parametrize("value, message", [("1.2V?", "not a number"), ("nan", "no finite value")])
def test_garbled_operating_point_value_fails(value, message):
    with pytest.raises(BenchError, match=message):
        decap.operating_point(operating_text(**{"i(vvdd_1)": value}))


def fake_run(wave_text):
    """A stand-in for sim.run that prints a good operating point and writes wave_text, or no wave file for None."""
    def run(folder, name, corner, body, work=(0, 0.0), label="", part=""):
        Path(folder).mkdir(parents=True, exist_ok=True)
        if wave_text is not None:
            (Path(folder) / "waves.txt").write_text(wave_text)
        return operating_text()
    return run


def test_missing_wave_file_fails(monkeypatch, tmp_path):
    chosen = members()
    monkeypatch.setattr(sim, "run", fake_run(None))
    with pytest.raises(BenchError, match="ngspice wrote no"):
        decap.run(chosen, TYPICAL, tmp_path)


@pytest.mark.parametrize("rows, message", [
    (["0 -3e-10 -3e-10 0", "1e-8 -3e-10 -3e-10 0"], "4 columns, not 5"),
    (["0 -3e-10 -3e-10 0 1.2", "1e-8 -3e-10 x 0 1.2"], "not a number"),
    (["0 -3e-10 -3e-10 0 1.2", "5e-9 -3e-10 -3e-10 0 1.2"], "short of")], ids=["short rows", "not a number", "cut short"])
def test_garbled_wave_file_fails(monkeypatch, tmp_path, rows, message):
    chosen = members()
    header = " ".join(["time", *decap.probes()])
    monkeypatch.setattr(sim, "run", fake_run("\n".join([header, *rows]) + "\n"))
    with pytest.raises(BenchError, match=message):
        decap.run(chosen, TYPICAL, tmp_path)


def test_leakage_flowing_out_of_the_cell_fails():
    assert decap.leakage(-3e-10, "x") == pytest.approx(3e-10)
    with pytest.raises(BenchError, match="draws -0.3 nA"):
        decap.leakage(3e-10, "x")


# CHARGE OVER SWING

def step_waves(peak, before, after, earlier=None):
    """A VDD current (as ngspice gives it, negative into the cell) that steps from before to after, with a
    triangle of height peak across the ramp, and earlier 1 ns before the end."""
    middle = decap.STEP_AT + decap.RAMP / 2
    time = [0.0, decap.STEP_AT, middle, decap.STEP_AT + decap.RAMP, decap.END - 1e-9, decap.END]
    current = [before, before, peak, after, after if earlier is None else earlier, after]
    return Waves(np.array(time), {"i(vvdd_0)": -np.array(current)})


def test_capacitance_is_the_step_charge_less_leakage():
    # the trapezoids over the ramp hold RAMP / 2 * peak, of which RAMP / 4 * (before + after) is leakage
    peak, before, after = 4e-6, 3e-10, 3.4e-10
    expected = (decap.RAMP / 2 * peak - decap.RAMP / 4 * (before + after)) / decap.SWING
    assert decap.capacitance(step_waves(peak, before, after), "i(vvdd_0)", "x") == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("share, settled", [(0.0099, True), (0.0101, False)])
def test_current_not_settled_at_the_end_fails(share, settled):
    waves = step_waves(4e-6, 3e-10, 3e-10, earlier=3e-10 * (1 + share))
    if settled:
        assert decap.capacitance(waves, "i(vvdd_0)", "x") > 0
    else:
        with pytest.raises(BenchError, match="has not settled"):
            decap.capacitance(waves, "i(vvdd_0)", "x")


# RATIOS

FIGURES = {"high": {"capacitance": 20e-15, "leakage": 0.30e-9, "area": 7.2576},
           "low": {"capacitance": 16e-15, "leakage": 0.36e-9, "area": 9.072}}


@pytest.mark.parametrize("ours, kit", [("high", "low"), ("low", "high")])
def test_ratios_are_ours_over_the_kits(ours, kit):
    found = decap.ratios(FIGURES[ours], FIGURES[kit])
    density = (20e-15 / 7.2576) / (16e-15 / 9.072)      # 1.5625
    leaking = (0.30e-9 / 20e-15) / (0.36e-9 / 16e-15)   # 0.6667
    if ours == "low":
        density, leaking = 1 / density, 1 / leaking
    assert found["density_vs_kit"] == pytest.approx(density, rel=1e-12)
    assert found["leakage_vs_kit"] == pytest.approx(leaking, rel=1e-12)
    assert (found["density_vs_kit"] > 1) == (ours == "high")
    assert (found["leakage_vs_kit"] < 1) == (ours == "high")


# HAND CALCULATION

def oxide(device):
    """Cox in F/m2 from the toxo and epsroxo of every model card of the device in the kit's low-voltage MOS
    parameters, which must agree."""
    path = sim.model_folder() / "sg13g2_moslv_parm.lib"
    text = path.read_text()
    thickness = set(re.findall(rf"\btoxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_{device}_toxo'", text))
    assert len(thickness) == 1, f"{path}: toxo of sg13_lv_{device} is {thickness or 'not found'}"
    permittivity = set(re.findall(r"\bepsroxo\s*=\s*([0-9.]+)", text))
    assert permittivity == {"3.9"}
    return 3.9 * EPSILON_0 / float(thickness.pop())


def test_one_device_against_its_oxide_capacitance(tmp_path):
    # Each gate as in picsel_decap_4, in inversion at 1.2 V: the PMOS gate on VSS with its channel on VDD, the NMOS
    # gate on VDD with its channel on VSS. Cox W L is an upper bound, as the inversion charge sits below the oxide and
    # the poly gate depletes, and the simulated capacitance must lie within 0.6 to 1.2 of it, so that a factor of two
    # either way fails.
    netlist = tmp_path / "devices.spice"
    netlist.write_text(".subckt one_pmos VDD VSS\nXMP VDD VSS VDD VDD sg13_lv_pmos w=1.24u l=1u\n.ends\n"
                       ".subckt one_nmos VDD VSS\nXMN VSS VDD VSS VSS sg13_lv_nmos w=0.36u l=1u\n.ends\n")
    chosen = [decap.Member("pmos", "one_pmos", netlist, 1.0), decap.Member("nmos", "one_nmos", netlist, 1.0)]
    sim.run(tmp_path, "hand", TYPICAL, decap.deck(chosen, TYPICAL, inner=False))
    waves = sim.read(tmp_path / "waves.txt", decap.probes(2, inner=False), decap.END)
    for at, (device, area) in enumerate((("pmos", 1.24e-12), ("nmos", 0.36e-12))):
        hand = oxide(device) * area
        found = decap.capacitance(waves, f"i(vvdd_{at})", device)
        assert 0.6 < found / hand < 1.2, f"{device}: {found * 1e15:.2f} fF against Cox W L = {hand * 1e15:.2f} fF"


# BENCH AND LIBERTY

@pytest.mark.parametrize("name", sorted(CORNERS))
def test_liberty_leakage_is_the_benchs_operating_point(name, tmp_path):
    # The sign-off compares no leakage of picsel_decap_4 with ngspice, since its bench stands in for arcs.
    corner = CORNERS[name]
    found = decap.run(members(), corner, tmp_path)
    cell = libread.read(LIBERTY[name]).find("cell", decap.CELL)
    power = float(cell.get("cell_leakage_power")) * liberty.UNIT_LEAKAGE
    assert power == pytest.approx(found["ours"]["leakage"] * corner.vdd, rel=1e-3)
    assert found["a"] < 0.01 and found["b"] > corner.vdd - 0.01


def test_bench_prints_its_figures_and_work(capsys):
    code = decap.main(["--netlist", str(built(EXTRACTED / f"{decap.CELL}.spice")), "--corner", "typ_1p20V_25C",
                       "--kit-netlist", str(built(EXTRACTED / f"{decap.KIT}.spice"))])
    printed = capsys.readouterr().out
    assert code == 0
    names = re.findall(r"(?m)^(\w+) = [0-9.]+$", printed)
    assert names == ["ours_capacitance_ff", "ours_leakage_na", "ours_area_um2", "kit_capacitance_ff",
                     "kit_leakage_na", "kit_area_um2", "density_vs_kit", "leakage_vs_kit", "device_us"]
    assert "device_us = 0.0400" in printed


def test_bench_refuses_a_schematic_netlist(tmp_path, capsys):
    code = decap.main(["--netlist", str(built(ROOT / "build" / "netlist" / f"{decap.CELL}.spice")),
                       "--corner", "typ_1p20V_25C", "--folder", str(tmp_path)])
    assert code == 1
    assert "is not the Magic extraction of picsel_decap_4" in capsys.readouterr().err


# LIBERTY, VERILOG AND DATASHEET

def test_liberty_group_has_the_kits_decap_attributes():
    writer = liberty.Writer()
    figures = {"rows": {}, "constraints": {}, "capacitance": {}, "leakage": [(((), ()), 384e-12)]}
    liberty.cell_group(writer, cells.DECAP, figures, 7.2576, {})
    assert writer.lines == ["cell (picsel_decap_4) {", "  area : 7.2576;", '  cell_footprint : "decap";',
                            "  cell_leakage_power : 384;", "  dont_touch : true;", "  dont_use : true;",
                            "  is_decap_cell : true;", "}"]


def test_decap_has_one_state_and_no_pins():
    assert cells.DECAP.states() == [((), ())]
    assert cells.DECAP.pins == () and cells.DECAP.outputs == ()


def test_verilog_model_of_a_cell_with_no_pins(tmp_path):
    models = verilog.generate(LIBERTY["typ_1p20V_25C"], ROOT / "verilog" / "behaviour", [decap.CELL])
    assert models[decap.CELL] == (ROOT / "verilog" / f"{decap.CELL}.v").read_text()
    assert "  specify\n  endspecify\n" in models[decap.CELL]


def test_cell_with_pins_and_no_arcs_still_fails():
    library = libread.parse('library (x) { time_unit : "1ns"; cell (c) { area : 1; pin (A) { direction : input; } } }')
    with pytest.raises(verilog.ModelError, match="no timing arcs"):
        verilog.specify(library, "c")
    empty = libread.parse('library (x) { time_unit : "1ns"; cell (c) { area : 1; } }')
    assert verilog.specify(empty, "c") == []


@pytest.mark.parametrize("line, message", [("cell_leakage_power : 384;", None),
                                           ("", "no cell_leakage_power that is a number"),
                                           ("cell_leakage_power : -2;", "cell_leakage_power of -2")])
def test_datasheet_takes_the_leakage_of_a_cell_with_no_pins(line, message):
    library = libread.parse(f'library (x) {{ time_unit : "1ns"; leakage_power_unit : "1pW"; cell (c) {{ area : 1; {line} }} }}')
    if message is None:
        assert datasheet.cell_figures(library, "x.lib", "c")["leakage"] == 384
    else:
        with pytest.raises(datasheet.DatasheetError, match=message):
            datasheet.cell_figures(library, "x.lib", "c")


def test_datasheet_refuses_another_leakage_unit():
    library = libread.parse('library (x) { leakage_power_unit : "1nW"; cell (c) { cell_leakage_power : 0.4; } }')
    with pytest.raises(datasheet.DatasheetError, match="not 1pW"):
        datasheet.cell_figures(library, "x.lib", "c")


def test_datasheet_section_of_a_cell_with_no_pins():
    corners = [("typ", {"leakage": 383.96}), ("slow", {"leakage": 96.6779})]
    lines = datasheet.cell_section("c", corners, 4, 1.92, 2)
    assert "The cell is 4 sites (1.92 um) wide and has 2 devices." in lines
    assert lines[lines.index("   * - VDD to VSS"):] == ["   * - VDD to VSS", "     - 384.0", "     - 96.7", "",
                                                        ".. end c", ""]
