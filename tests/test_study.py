import json
import re
from pathlib import Path
from xml.etree import ElementTree

import numpy as np
import pytest

from picsel import libread, sim
from picsel.sim import Waves
from picsel.measure import plot, study, study_doc

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL = sim.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
VDD = TYPICAL.vdd
STEP = 10e-12
MEMBERS = {member.key: member for member in study.MEMBERS}
LGCP = MEMBERS["kit_lgcp"]
MUX2I = MEMBERS["mux2i"]
CPL = MEMBERS["cplmux2"]
TIMES = study.Timing(2.0e-9, 2.0e-9)


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make views extract first")
    return path


# PEAK AND SLOPE

def triangle(time, start, rise, fall, peak):
    """A current that ramps from zero at start to peak in rise, and back to zero in fall."""
    up = np.clip((time - start) / rise, 0, 1)
    down = np.clip((time - start - rise) / fall, 0, 1)
    return peak * np.where(time < start + rise, up, 1 - down)


def test_flank_points_just_either_side_of_a_sample():
    # 10 ps samples: 10.001% of the peak at 1.00 ns and 89.99% at 1.10 ns, so that the 10% point falls just before
    # one sample and the 90% point just after another
    peak = 200e-6
    time = np.round(np.arange(0, 301) * STEP, 15)
    current = np.interp(time, [0, 0.99e-9, 1.00e-9, 1.10e-9, 1.11e-9, 1.5e-9, 3e-9],
                        [0, 0, 0.10001 * peak, 0.8999 * peak, peak, 0, 0])
    found, lower, upper, slope = study.peak_and_slope(time, current, 0.0, 2.9e-9)
    assert found == pytest.approx(peak, rel=1e-12)
    assert lower == pytest.approx(0.99e-9 + STEP * 0.1 / 0.10001, abs=1e-18)
    assert upper == pytest.approx(1.10e-9 + STEP * 0.0001 / 0.1001, abs=1e-18)
    assert lower < 1.00e-9 < 1.10e-9 < upper
    assert slope == pytest.approx(0.8 * peak / (upper - lower), rel=1e-12)
    assert slope == pytest.approx(0.8 * peak / 100.01e-12, rel=1e-4)


@pytest.mark.parametrize("first, second", [(150e-6, 250e-6), (250e-6, 150e-6)])
def test_the_larger_of_two_pulses_is_the_peak(first, second):
    time = np.arange(0, 4e-9, 1e-12)
    current = triangle(time, 0.5e-9, 0.1e-9, 0.2e-9, first) + triangle(time, 2.0e-9, 0.2e-9, 0.2e-9, second)
    peak, lower, upper, slope = study.peak_and_slope(time, current, 0.0, 3.9e-9)
    assert peak == pytest.approx(max(first, second), rel=1e-6)
    rise = 0.1e-9 if first > second else 0.2e-9
    assert upper - lower == pytest.approx(0.8 * rise, rel=1e-6)
    assert slope == pytest.approx(max(first, second) / rise, rel=1e-6)


def test_flank_starts_after_the_dip_that_follows_a_bump():
    time = np.arange(0, 3e-9, 1e-12)
    current = triangle(time, 0.5e-9, 0.05e-9, 0.05e-9, 15e-6) + triangle(time, 0.7e-9, 0.2e-9, 0.3e-9, 300e-6)
    _, lower, _, slope = study.peak_and_slope(time, current, 0.0, 2.9e-9)
    assert lower == pytest.approx(0.72e-9, abs=1e-14)
    assert slope == pytest.approx(300e-6 / 0.2e-9, rel=1e-6)


def test_current_over_a_tenth_of_its_peak_at_the_start_fails():
    time = np.arange(0, 3e-9, STEP)
    current = triangle(time, 0.5e-9, 0.2e-9, 0.5e-9, 200e-6)
    with pytest.raises(study.StudyError, match="over 10%"):
        study.peak_and_slope(time, current, 0.6e-9, 2.0e-9)


def test_no_positive_current_fails():
    time = np.arange(0, 3e-9, STEP)
    with pytest.raises(study.StudyError, match="never positive"):
        study.peak_and_slope(time, -triangle(time, 0.5e-9, 0.2e-9, 0.5e-9, 20e-6), 0.0, 2.9e-9)


# SETTLING

def ramp(time, start, length, low, high):
    return low + (high - low) * np.clip((time - start) / length, 0, 1)


def test_settling_time_is_where_the_output_enters_the_band():
    time = np.arange(0, 3e-9, STEP)
    volts = ramp(time, 1.0e-9, 1.0e-9, 0.0, VDD)
    found = study.settled(time, volts, VDD, 0.02 * VDD, 0.5e-9, 2.9e-9)
    assert found == pytest.approx(1.98e-9, abs=1e-15)


@pytest.mark.parametrize("end, settles", [(2.0e-9, True), (2.1e-9, False)])
def test_output_just_inside_and_just_outside_the_band_at_the_limit(end, settles):
    # the output reaches 98% of VDD at 1.98 ns (settled) or at 2.079 ns, and the window ends at 2.05 ns
    time = np.arange(0, 3e-9, 1e-12)
    volts = ramp(time, 0.0, end, 0.0, VDD)
    if settles:
        assert study.settled(time, volts, VDD, 0.02 * VDD, 0.0, 2.05e-9) < 2.05e-9
    else:
        with pytest.raises(study.StudyError, match="not within 24 mV"):
            study.settled(time, volts, VDD, 0.02 * VDD, 0.0, 2.05e-9)


def test_output_that_never_moves_fails():
    time = np.arange(0, 3e-9, STEP)
    with pytest.raises(study.StudyError, match="at its rail"):
        study.settled(time, np.full_like(time, VDD), VDD, 0.02 * VDD, 0.0, 2.9e-9)


# WHOLE EDGES

def chain_waves(member, input_edges, output_edges, current, times=TIMES, step=1e-12, settle=0.3e-9):
    """Waves of a DUT whose input is high between input_edges and whose first output moves at output_edges, each
    edge a linear ramp centred on its time, with the given current."""
    time = np.arange(0, times.end + step / 2, step)
    rise, fall = input_edges
    volts_in = ramp(time, rise - 0.05e-9, 0.1e-9, 0, VDD) - ramp(time, fall - 0.05e-9, 0.1e-9, 0, VDD)
    signals = {"i(vdut)": -current(time), f"v({study.net(study.DUT - 1, member.output)})": volts_in}
    first, second = output_edges
    pulse = ramp(time, first - settle / 2, settle, 0, VDD) - ramp(time, second - settle / 2, settle, 0, VDD)
    for number, output in enumerate(member.outputs):
        rises_first = (not member.inverting) ^ (number > 0)
        signals[f"v({study.net(study.DUT, output)})"] = pulse if rises_first else VDD - pulse
    return Waves(time, signals)


def two_pulses(time):
    """1 nA of leakage, a 100 uA pulse of 20 fC on the rising edge and a 40 uA one of 8 fC on the falling edge."""
    return (1e-9 + triangle(time, 0.85e-9, 0.1e-9, 0.3e-9, 100e-6)
            + triangle(time, 3.05e-9, 0.2e-9, 0.2e-9, 40e-6))


def test_edges_of_a_buffer():
    waves = chain_waves(LGCP, (0.9e-9, 3.1e-9), (1.2e-9, 3.35e-9), two_pulses)
    found = study.measure(waves, LGCP, VDD, TIMES)
    assert found["leakage"] == pytest.approx(1e-9, rel=1e-6)
    assert found["rise"]["delay"] == pytest.approx(0.3e-9, abs=1e-13)
    assert found["fall"]["delay"] == pytest.approx(0.25e-9, abs=1e-13)
    assert found["rise"]["peak"] == pytest.approx(100e-6, rel=1e-4)
    assert found["fall"]["peak"] == pytest.approx(40e-6, rel=1e-4)
    assert found["rise"]["stop"] == pytest.approx(1.2e-9 + 0.15e-9 - 0.02 * 0.3e-9, abs=2e-12)
    assert found["rise"]["charge"] == pytest.approx(20e-15, rel=1e-4)
    assert found["fall"]["charge"] == pytest.approx(8e-15, rel=1e-4)
    assert found["energy"] == pytest.approx(28e-15 * VDD, rel=1e-4)


def test_edges_of_an_inverter_take_the_output_falling_first():
    waves = chain_waves(MUX2I, (0.9e-9, 3.1e-9), (1.2e-9, 3.35e-9), two_pulses)
    found = study.measure(waves, MUX2I, VDD, TIMES)
    assert not found["rise"]["output_rises"] and found["fall"]["output_rises"]
    assert found["rise"]["delay"] == pytest.approx(0.3e-9, abs=1e-13)


def test_edges_of_a_dual_rail_cell_settle_on_both_outputs():
    waves = chain_waves(CPL, (0.9e-9, 3.1e-9), (1.2e-9, 3.35e-9), two_pulses)
    late = waves["v(s3_x_n)"].copy()
    waves.signals["v(s3_x_n)"] = np.interp(waves.time - 0.2e-9, waves.time, late)
    found = study.measure(waves, CPL, VDD, TIMES)
    assert found["rise"]["stop"] == pytest.approx(1.2e-9 + 0.2e-9 + 0.15e-9 - 0.02 * 0.3e-9, abs=2e-12)


def test_output_still_moving_at_the_next_edge_fails():
    waves = chain_waves(LGCP, (0.9e-9, 3.1e-9), (1.2e-9, 3.35e-9), two_pulses, settle=2.5e-9)
    with pytest.raises(study.StudyError, match="not within"):
        study.measure(waves, LGCP, VDD, TIMES)


def test_input_that_glitches_fails():
    waves = chain_waves(LGCP, (0.9e-9, 3.1e-9), (1.2e-9, 3.35e-9), two_pulses)
    name = f"v({study.net(study.DUT - 1, LGCP.output)})"
    waves.signals[name] = waves[name] - ramp(waves.time, 1.5e-9, 0.05e-9, 0, VDD) + ramp(waves.time, 1.6e-9, 0.05e-9, 0, VDD)
    with pytest.raises(study.StudyError, match="not once each"):
        study.measure(waves, LGCP, VDD, TIMES)


def test_input_edge_before_its_source_edge_fails():
    waves = chain_waves(LGCP, (0.25e-9, 3.1e-9), (0.55e-9, 3.35e-9), two_pulses)
    with pytest.raises(study.StudyError, match="is not between its source edge"):
        study.measure(waves, LGCP, VDD, TIMES)


# DUTY CYCLE

@pytest.mark.parametrize("member", [LGCP, MUX2I], ids=["buffer", "inverter"])
def test_duty_change_against_a_hand_calculation(member):
    # input high from 0.9 to 3.1 ns; output edges 0.3 ns after the rise and 0.25 ns after the fall
    waves = chain_waves(member, (0.9e-9, 3.1e-9), (1.2e-9, 3.35e-9), two_pulses)
    found = study.measure(waves, member, VDD, TIMES)
    assert study.duty_change(waves, member, VDD, found) == pytest.approx(-0.05e-9 if not member.inverting else 0.05e-9,
                                                                          abs=1e-13)


# RATIOS

def figures(peaks, slopes, charges):
    return {edge: {"peak": peak, "slope": slope, "charge": charge}
            for edge, peak, slope, charge in zip(study.EDGES, peaks, slopes, charges)}


@pytest.mark.parametrize("order", [1, -1])
def test_ratios_take_each_cells_worse_edge(order):
    found = {key: figures((10, 100)[::order], (1, 3)[::order], (70, 10)) for key in MEMBERS}
    found["mux2i"] = figures((50, 5)[::order], (2, 1)[::order], (60, 2))
    found["cplmux2"] = figures((1, 1), (1, 1), (100, 24))
    ratios = study.ratios(found)
    assert ratios["mux2i_vs_kit_peak"] == pytest.approx(0.5)
    assert ratios["mux2i_vs_kit_slope"] == pytest.approx(2 / 3)
    assert ratios["mux2i_vs_kit_charge"] == pytest.approx(62 / 80)
    assert ratios["icg_vs_kit_peak"] == pytest.approx(1.0)
    assert ratios["cpl_vs_cmos_charge"] == pytest.approx(124 / 62)


# INPUTS

def test_schematic_netlist_is_refused(tmp_path):
    path = tmp_path / "sg13g2_lgcp_1.spice"
    path.write_text(".subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS\n.ends\n")
    with pytest.raises(study.StudyError, match="not the Magic extraction"):
        study.deck(LGCP, path, TYPICAL, study.LOAD, study.timing(LGCP, "tt"))


def test_netlist_with_other_ports_is_refused(tmp_path):
    path = tmp_path / "sg13g2_lgcp_1.spice"
    path.write_text("* sg13g2_lgcp_1, extracted by Magic\n.subckt sg13g2_lgcp_1 GCLK CLK GATE SCE VDD VSS\n.ends\n")
    with pytest.raises(study.StudyError, match="SCE"):
        study.deck(LGCP, path, TYPICAL, study.LOAD, study.timing(LGCP, "tt"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no netlist"):
        study.run(TYPICAL, tmp_path, tmp_path, tmp_path, 1)


def test_missing_corner_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert study.main(["--folder", "unused"]) == 1
    assert "corner is missing" in capsys.readouterr().err


def test_deck_wires_every_input_from_a_gate():
    text, end, count = study.deck(CPL, built(EXTRACTED / "picsel_cplmux2_1.spice"), TYPICAL, study.LOAD,
                                  study.timing(CPL, "tt"))
    instances = [line.split() for line in text.splitlines() if re.match(r"x\w+ .* picsel_cplmux2_1$", line)]
    assert len(instances) == 11
    sources = {line.split()[1] for line in text.splitlines() if line.startswith("v")}
    for words in instances:
        assert not set(words[3:9]) & (sources | {"vdd", "vss", "vdd_dut", "0"}), f"{words[0]} has an input on a source"
    assert sum(1 for words in instances if words[9] == "vdd_dut") == 1
    assert len(re.findall(r"(?m)^c\w+ \S+ 0 5e-14$", text)) == 22
    assert count == 11 * 10 + 2 * (2 + 11 * 4)


# SIMULATED

@pytest.fixture(scope="module")
def lgcp_runs(tmp_path_factory, kit):
    """The kit's clock gate on the study's bench at typ: the study's run, and its rising edge again at a 1 ps step
    with (peak, 10% point, 90% point, slope) of that edge. The second run ends 0.1 ns after the second source ramp,
    before the DUT's input falls."""
    netlist = built(EXTRACTED / "sg13g2_lgcp_1.spice")
    folder = tmp_path_factory.mktemp("study")
    times = study.timing(LGCP, "tt")
    waves, _ = study.simulate(LGCP, netlist, TYPICAL, folder / "coarse", study.LOAD, times)
    found = study.measure(waves, LGCP, VDD, times)
    short = study.Timing(times.half, 0.1e-9)
    fine, _ = study.simulate(LGCP, netlist, TYPICAL, folder / "fine", study.LOAD, short, 1e-12)
    edge = study.peak_and_slope(fine.time, -fine["i(vdut)"], study.FIRST, found["rise"]["stop"])
    return {"coarse": (waves, found), "fine": (fine, edge)}


def net_capacitance(path, name):
    total = 0.0
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("c") and name in words[1:3]:
            total += float(words[3])
    return total


def test_rising_charge_between_one_and_two_cv(lgcp_runs, kit):
    # C: the extracted GCLK net, the 50 fF and two CLK pins from the kit's Liberty at typ
    library = libread.read(kit / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")
    clock = library.find("cell", "sg13g2_lgcp_1").find("pin", "CLK")
    pin = float(clock.get("capacitance")) * 1e-12
    wiring = net_capacitance(EXTRACTED / "sg13g2_lgcp_1.spice", "GCLK")
    assert 0 < wiring < 5e-15 and 1e-15 < pin < 5e-15
    load = wiring + study.LOAD + 2 * pin
    charge = lgcp_runs["coarse"][1]["rise"]["charge"]
    assert load * VDD < charge < 2 * load * VDD
    assert lgcp_runs["coarse"][1]["fall"]["charge"] < load * VDD / 2


def test_finer_step_gives_the_same_peak_and_slope(lgcp_runs):
    coarse = lgcp_runs["coarse"][1]["rise"]
    peak, _, _, slope = lgcp_runs["fine"][1]
    assert coarse["peak"] == pytest.approx(peak, rel=0.05)
    assert coarse["slope"] == pytest.approx(slope, rel=0.05)


def test_delay_against_the_kits_liberty(lgcp_runs, kit):
    # the kit's own characterisation at the input slew (20% to 80%) and load of the bench, within 10%
    waves, found = lgcp_runs["coarse"]
    name = f"v({study.net(study.DUT - 1, LGCP.output)})"
    library = libread.read(kit / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")
    cell = library.find("cell", "sg13g2_lgcp_1")
    pin = float(cell.find("pin", "CLK").get("capacitance")) * 1e-12
    load = (study.LOAD + 2 * pin) * 1e12
    timing = cell.find("pin", "GCLK").first("timing")
    for edge, table in (("rise", "cell_rise"), ("fall", "cell_fall")):
        rising = edge == "rise"
        low, high = (0.2 * VDD, 0.8 * VDD) if rising else (0.8 * VDD, 0.2 * VDD)
        moment = found[edge]["input"]
        first = [t for t in waves.crossings(name, low, rising) if abs(t - moment) < 0.5e-9]
        second = [t for t in waves.crossings(name, high, rising) if abs(t - moment) < 0.5e-9]
        slew = (second[0] - first[0]) * 1e9
        expected = libread.value_at(timing.first(table), slew, load) * 1e-9
        assert found[edge]["delay"] == pytest.approx(expected, rel=0.10), edge


def wave_file(folder, rows):
    header = " ".join(["time", *study.probe_names(LGCP)])
    (folder / "waves.txt").write_text(header + "\n" + "\n".join(rows) + "\n")


def test_wave_file_read_whole(tmp_path):
    wave_file(tmp_path, ["0 -1e-9 0 0", "1e-9 -2e-9 0.1 0.2", "2e-9 -1e-9 0.2 0.3"])
    waves = study.read_waves(tmp_path, LGCP, 2e-9)
    assert waves.at("i(vdut)", 0.5e-9) == pytest.approx(-1.5e-9)


def test_truncated_wave_file_fails(tmp_path):
    wave_file(tmp_path, ["0 -1e-9 0 0", "1e-9 -2e-9 0.1 0.2"])
    with pytest.raises(sim.SimulationError, match="short of"):
        study.read_waves(tmp_path, LGCP, 2e-9)


def test_wave_file_cut_mid_line_fails(tmp_path):
    wave_file(tmp_path, ["0 -1e-9 0 0", "1e-9 -2e-9 0.1 0.2", "2e-9 -1e-9"])
    with pytest.raises(sim.SimulationError, match="2 columns"):
        study.read_waves(tmp_path, LGCP, 2e-9)


def test_garbled_wave_file_fails(tmp_path):
    wave_file(tmp_path, ["0 -1e-9 0 0", "1e-9 nan? 0.1 0.2", "2e-9 -1e-9 0.2 0.3"])
    with pytest.raises(sim.SimulationError, match="not a number"):
        study.read_waves(tmp_path, LGCP, 2e-9)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(sim.SimulationError, match="wrote no"):
        study.read_waves(tmp_path, LGCP, 2e-9)


# SIGN-OFF'S EXTRACTION

def test_our_netlist_must_be_the_signoffs(tmp_path):
    ours = tmp_path / "ours"
    ours.mkdir()
    source = built(EXTRACTED / "picsel_mux2i_1.spice")
    (ours / "picsel_mux2i_1.spice").write_text(source.read_text())
    signed = tmp_path / "cells.spice"
    signed.write_text("* The cells of bench study\n" + source.read_text())
    study.same_extraction(signed, ours)
    changed = re.sub(r"(?m)^(X0 .*) w=0\.98u", r"\1 w=0.99u", source.read_text())
    assert changed != source.read_text()
    (ours / "picsel_mux2i_1.spice").write_text(changed)
    with pytest.raises(study.StudyError, match="not the sign-off's extraction"):
        study.same_extraction(signed, ours)


def test_signoff_netlist_without_a_study_cell_fails(tmp_path):
    signed = tmp_path / "cells.spice"
    signed.write_text("* The cells of bench study\n.subckt other A VDD VSS\n.ends\n")
    with pytest.raises(study.StudyError, match="none of the study's cells"):
        study.same_extraction(signed, tmp_path)


# TABLES

def corner_figures(name, scale, light):
    cells = {}
    for number, member in enumerate(study.MEMBERS, 1):
        edges = {edge: {"peak": 100e-6 * number * scale, "slope": 1e9 * number, "charge": 50e-15 / factor,
                        "delay": 300e-12 * factor * scale}
                 for edge, factor in zip(study.EDGES, (1, 2))}
        cells[member.key] = edges | {"energy": 75e-15 * VDD * number, "leakage": 1e-9, "transistors": 8 + number}
        if light:
            cells[member.key]["duty"] = -5e-12 * number
    return {"corner": name, "process": "ss" if light else "tt", "vdd": 1.2 / scale, "temp": 25.0, "cells": cells,
            "ratios": {figure: 0.5 for _, figure, _ in study_doc.ROWS}}


@pytest.fixture
def figure_files(tmp_path):
    paths = []
    for name, scale, light in (("typ_1p20V_25C", 1.0, False), ("slow_1p08V_125C", 1.5, True)):
        path = tmp_path / f"{name}.json"
        path.write_text(json.dumps(corner_figures(name, scale, light)))
        paths.append(path)
    return paths


def test_tables_give_each_corner_and_the_run(figure_files, tmp_path, kit):
    output = tmp_path / "study_figures.rst"
    study_doc.write(figure_files, "a test", output)
    text = output.read_text()
    assert text.startswith(".. Generated by picsel/measure/study_doc.py") and "made by a test." in text
    assert "Each edge at typ_1p20V_25C" in text and "Each edge at slow_1p08V_125C" in text
    assert text.count("Duty-cycle change") == 1 and "-30.0" in text
    # the multiplexers' delay is the larger edge's, 600 ps at typ, and the product is set against the CMOS one
    assert "slow_1p08V_125C: mos_ss, 0.8 V, 25 C\n^^^" in text
    block = text.split("The two multiplexers at typ_1p20V_25C")[1].split("slow_1p08V_125C: mos_ss")[0]
    assert "     - 600\n" in block and "     - 1.00\n" in block and "     - 2.00\n" in block
    assert "     - 14.52\n" in block and "     - 19.96\n" in block


def test_missing_figures_fail(tmp_path):
    with pytest.raises(study.StudyError, match="no study figures"):
        study_doc.write([tmp_path / "none.json"], "a test", tmp_path / "out.rst")


def test_garbled_figures_fail(figure_files, tmp_path):
    figure_files[0].write_text(figure_files[0].read_text()[:-40])
    with pytest.raises(study.StudyError, match="typ_1p20V_25C.json"):
        study_doc.write(figure_files, "a test", tmp_path / "out.rst")


def test_figures_without_a_cell_fail(figure_files, tmp_path):
    found = json.loads(figure_files[1].read_text())
    del found["cells"]["kit_lgcp"]
    figure_files[1].write_text(json.dumps(found))
    with pytest.raises(study.StudyError, match="lacks kit_lgcp"):
        study_doc.write(figure_files, "a test", tmp_path / "out.rst")


def test_leakage_against_an_operating_point_of_one_cell(lgcp_runs, tmp_path):
    # one sg13g2_lgcp_1 with CLK low and GATE high on sources, as the DUT sits before the first edge
    netlist = built(EXTRACTED / "sg13g2_lgcp_1.spice")
    ports = study.subcircuit_ports(netlist, LGCP.cell)
    nodes = {"GCLK": "gclk", "CLK": "vss", "GATE": "vdd", "VDD": "vdd", "VSS": "vss"}
    body = "\n".join([f'.include "{netlist.resolve()}"', "vvss vss 0 0", f"vvdd vdd 0 {VDD:g}",
                      f"x1 {' '.join(nodes[port] for port in ports)} {LGCP.cell}", sim.OPTIONS,
                      ".control", "op", "print i(vvdd)", "quit", ".endc"])
    text = sim.run(tmp_path, "leakage", TYPICAL, body)
    alone = -sim.values(text, ["i(vvdd)"])["i(vvdd)"]
    bench = lgcp_runs["coarse"][1]["leakage"]
    assert 1e-11 < alone < 1e-8
    assert bench == pytest.approx(alone, rel=0.10)


# PLOT

def test_current_plot_holds_both_windows(tmp_path):
    waves = chain_waves(LGCP, (0.9e-9, 3.1e-9), (1.2e-9, 3.35e-9), two_pulses)
    found = study.measure(waves, LGCP, VDD, TIMES)
    path = tmp_path / "current.svg"
    plot.current(path, waves, LGCP.cell, "typ", found)
    root = ElementTree.parse(path).getroot()
    lines = root.findall("{http://www.w3.org/2000/svg}polyline")
    assert len(lines) == 2
    # both panels on one scale, 1.1 times the larger peak
    height = plot.HEIGHT - 2 * plot.MARGIN
    for line, edge in zip(lines, study.EDGES):
        points = [tuple(map(float, point.split(","))) for point in line.get("points").split()]
        assert all(0 <= x <= 2 * plot.WIDTH and 0 <= y <= plot.HEIGHT for x, y in points)
        top = plot.MARGIN + height * (1 - found[edge]["peak"] / (1.1 * found["rise"]["peak"]))
        assert min(y for _, y in points) == pytest.approx(top, abs=0.1)
