import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from picsel import sim
from picsel.sim import Waves
from picsel.measure import cpl_sf

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "picsel_cplmux2_1.spice"
SCHEMATIC = ROOT / "build" / "netlist" / "picsel_cplmux2_1.spice"
VDD = cpl_sf.CORNER.vdd
THRESHOLDS = {"mid": 0.58, "mid_b": 0.57}
STATED = {"mid": 0.2, "mid_b": 0.2}


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make views extract first")
    return path


# FIGHT MARGINS

def printed_levels(levels, thresholds=THRESHOLDS):
    names = cpl_sf.fight_names()
    found = dict(zip(names, levels))
    found |= {f"threshold_{node}": volts for node, volts in thresholds.items()}
    return found


@pytest.mark.parametrize("first, second", [(0.10, 0.15), (0.15, 0.10)])
def test_fight_margin_keeps_the_least_of_both_paths(first, second):
    margins = cpl_sf.fight_margins(printed_levels([first, second, 0.05, 0.05]))
    assert margins["mid"][0] == pytest.approx(0.58 - max(first, second))
    assert margins["mid"][1] == ("A0" if first > second else "A1")
    assert margins["mid_b"][0] == pytest.approx(0.52)


def test_fight_margin_reads_each_node_against_its_own_inverter():
    margins = cpl_sf.fight_margins(printed_levels([0.1, 0.1, 0.1, 0.1], {"mid": 0.6, "mid_b": 0.5}))
    assert margins["mid"][0] == pytest.approx(0.5)
    assert margins["mid_b"][0] == pytest.approx(0.4)


def fight_text(levels):
    values = printed_levels(levels)
    return "\n".join(f"{name} = {value}" for name, value in values.items())


def test_fight_output_read_whole():
    margins = cpl_sf.read_fight(fight_text([0.1, 0.12, 0.11, 0.09]))
    assert margins["mid"][0] == pytest.approx(0.46)


def test_garbled_fight_output_fails():
    text = fight_text([0.1, 0.12, 0.11, 0.09]).replace("= 0.12", "= 0.1.2")
    with pytest.raises(sim.SimulationError, match="not a number"):
        cpl_sf.read_fight(text)


def test_truncated_fight_output_fails():
    text = "\n".join(fight_text([0.1, 0.12, 0.11, 0.09]).splitlines()[:-2])
    with pytest.raises(sim.SimulationError, match="no value"):
        cpl_sf.read_fight(text)


# TRANSIENT JUDGE

def two_slot_waves(mid_low, mid_b_low=0.0, x_end=VDD, x_n_end=0.0):
    """Waves of a walk whose one change moves A0 up with S low: mid rises and mid_b falls in slot 1, then A0 falls
    back in slot 2 and mid falls to mid_low."""
    slot = cpl_sf.SLOT
    time = np.array([0, slot, 1.2 * slot, 1.9 * slot, 2 * slot, 2.2 * slot, 2.5 * slot, 3 * slot])
    mid = np.array([0, 0, VDD, VDD, VDD, mid_low, mid_low, mid_low])
    mid_b = np.array([VDD, VDD, mid_b_low, mid_b_low, mid_b_low, VDD, VDD, VDD])
    x = np.array([0, 0, VDD, x_end, x_end, 0, 0, 0])
    x_n = np.array([VDD, VDD, 0, x_n_end, x_n_end, VDD, VDD, VDD])
    return Waves(time, {"v(mid)": mid, "v(mid_b)": mid_b, "v(x)": x, "v(x_n)": x_n})


WALK = [{"A0": 0, "A1": 0, "S": 0}, {"A0": 1, "A1": 0, "S": 0}, {"A0": 0, "A1": 0, "S": 0}]


def test_node_crossing_by_just_the_stated_margin_passes():
    waves = two_slot_waves(THRESHOLDS["mid"] - STATED["mid"])
    errors, least, findings = cpl_sf.judge_transient(waves, WALK, THRESHOLDS, STATED, VDD)
    assert errors == 0, findings
    assert least["mid"] == pytest.approx(STATED["mid"])


def test_node_missing_the_stated_margin_by_a_millivolt_fails():
    waves = two_slot_waves(THRESHOLDS["mid"] - STATED["mid"] + 0.001)
    errors, least, findings = cpl_sf.judge_transient(waves, WALK, THRESHOLDS, STATED, VDD)
    assert errors == 1
    assert "mid falls only to" in findings[0]


@pytest.mark.parametrize("mid_low, mid_b_low", [(0.30, 0.10), (0.10, 0.30)])
def test_crossings_keep_each_nodes_least(mid_low, mid_b_low):
    errors, least, _ = cpl_sf.judge_transient(two_slot_waves(mid_low, mid_b_low), WALK, THRESHOLDS, STATED, VDD)
    assert errors == 0
    assert least["mid"] == pytest.approx(THRESHOLDS["mid"] - mid_low)
    assert least["mid_b"] == pytest.approx(THRESHOLDS["mid_b"] - mid_b_low)


def test_output_short_of_its_rail_fails():
    errors, _, findings = cpl_sf.judge_transient(two_slot_waves(0.0, x_end=0.88 * VDD), WALK, THRESHOLDS, STATED, VDD)
    assert errors == 1
    assert "X ends at" in findings[0]


def test_walk_with_no_fall_of_a_node_fails():
    walk = [{"A0": 0, "A1": 0, "S": 0}, {"A0": 0, "A1": 1, "S": 0}]
    waves = two_slot_waves(0.0)
    with pytest.raises(cpl_sf.BenchError, match="no slot makes"):
        cpl_sf.judge_transient(waves, walk, THRESHOLDS, STATED, VDD)


def write_transient(folder, rows):
    names = cpl_sf.transient_names()
    lines = [" ".join(["time", *names])] + [" ".join(str(value) for value in row) for row in rows]
    (folder / "transient.txt").write_text("\n".join(lines) + "\n")


def test_truncated_transient_output_fails(tmp_path):
    write_transient(tmp_path, [[0, 0, 1.08, 0, 1.08], [1e-9, 0, 1.08, 0, 1.08]])
    with pytest.raises(sim.SimulationError, match="short of"):
        cpl_sf.read_transient(tmp_path, 3e-9)


def test_garbled_transient_output_fails(tmp_path):
    write_transient(tmp_path, [[0, 0, 1.08, 0, 1.08], [1e-9, 0, "1.0.8", 0, 1.08], [3e-9, 0, 1.08, 0, 1.08]])
    with pytest.raises(sim.SimulationError, match="not a number"):
        cpl_sf.read_transient(tmp_path, 3e-9)


def test_walk_changes_every_input_from_every_state_both_ways():
    levels = cpl_sf.walk()
    changes = set()
    for before, after in zip(levels, levels[1:]):
        moved = [name for name in cpl_sf.INPUTS if before[name] != after[name]]
        assert len(moved) == 1
        changes.add((tuple(before.values()), moved[0]))
    assert len(changes) == 8 * 3 == len(levels) - 1
    assert levels[0] == levels[-1] == {"A0": 0, "A1": 0, "S": 0}


# CONFIGURATION AND NETLIST

def test_stated_margins_come_from_the_configuration():
    stated = cpl_sf.stated_margins(ROOT / "signoff" / "picsel.toml")
    assert set(stated) == {"mid", "mid_b"}
    assert all(value > 0 for value in stated.values())


@pytest.mark.parametrize("text", ["", '[[spec]]\nname = "cplmux2_sf_mid"\nmin = 0.2\n',
                                  '[[spec]]\nname = "cplmux2_sf_mid"\nmin = 0\n[[spec]]\nname = "cplmux2_sf_mid_b"\nmin = 0.2\n',
                                  "[[spec]\nname ="])
def test_missing_or_garbled_stated_margin_fails(tmp_path, text):
    path = tmp_path / "picsel.toml"
    path.write_text(text)
    with pytest.raises(cpl_sf.BenchError):
        cpl_sf.stated_margins(path)


def test_netlist_without_the_inner_nodes_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt picsel_cplmux2_1 X X_N A0 A0_N A1 A1_N S S_N VDD VSS\nX0 X n1 VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(cpl_sf.BenchError, match="no net mid"):
        cpl_sf.probed(path)


def test_missing_netlist_fails(tmp_path):
    assert cpl_sf.main(["--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path)]) == 1


# BALANCE OF THE DEVICE CURRENTS

def device_width(name):
    match = re.search(rf"(?m)^X{name}\s.*\sw=([\d.]+)u", built(SCHEMATIC).read_text())
    assert match, f"no device {name} in {SCHEMATIC}"
    return float(match[1])


def balance(volts, pulled_down, pulled_up):
    """The node voltage at which the two currents are equal."""
    difference = pulled_down - pulled_up
    crossing = np.nonzero((difference[:-1] < 0) & (difference[1:] >= 0))[0]
    assert len(crossing) == 1
    at = crossing[0]
    return float(volts[at] + (volts[at + 1] - volts[at]) * -difference[at] / (difference[at + 1] - difference[at]))


def test_fight_margin_matches_the_balance_of_the_two_device_currents(tmp_path):
    text = sim.run(tmp_path / "fight", "fight", cpl_sf.CORNER, cpl_sf.dc_deck(built(EXTRACTED), VDD))
    margins = cpl_sf.read_fight(text)

    # each device alone, its current through a source in its own branch
    deck = "\n".join([
        f"xn down gate 0 0 sg13_lv_nmos w={device_width('MN0')}u l=0.13u",
        f"xp up 0 vdd vdd sg13_lv_pmos w={device_width('MP0')}u l=0.13u",
        f"vgate gate 0 {VDD:g}", f"vvdd vdd 0 {VDD:g}", "vdown down node 0", "vup up node 0", "vnode node 0 0",
        ".control", f"dc vnode 0 {VDD:g} 0.001", "wrdata currents.txt i(vdown) i(vup)", "quit", ".endc"])
    sim.run(tmp_path / "currents", "currents", cpl_sf.CORNER, deck)
    data = np.loadtxt(tmp_path / "currents" / "currents.txt", skiprows=1)
    volts, pulled_down, pulled_up = data[:, 0], -data[:, 1], data[:, 2]
    assert pulled_down[-1] > 0 and pulled_up[0] > 0

    # margin from the balance point, and the current ratio at the threshold
    for node in ("mid", "mid_b"):
        margin, _, threshold = margins[node]
        hand = threshold - balance(volts, pulled_down, pulled_up)
        assert margin == pytest.approx(hand, rel=0.05)
        at = np.searchsorted(volts, threshold)
        assert pulled_down[at] / pulled_up[at] > 1

        # a PMOS twice as strong moves the margin past the tolerance
        doubled = threshold - balance(volts, pulled_down, 2 * pulled_up)
        assert abs(doubled - margin) > 0.05 * margin


# PLANTED CASE
def test_bench_fails_a_restoring_pair_that_is_too_strong(tmp_path):
    copy = tmp_path / "schematics"
    copy.mkdir()
    for path in (ROOT / "schematics").iterdir():
        shutil.copy2(path, copy / path.name)
    patch = ROOT / "tests" / "faults" / "cpl_strong_restoring_pair.patch"
    assert patch.read_text().startswith("deliberate test bug")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = tmp_path / "picsel_cplmux2_1.spice"
    result = subprocess.run([str(copy / "netlist.sh"), str(copy / "picsel_cplmux2_1.sch"), str(netlist)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "w=2.00u" in netlist.read_text()

    text = sim.run(tmp_path / "fight", "fight", cpl_sf.CORNER, cpl_sf.dc_deck(netlist, VDD))
    margins = cpl_sf.read_fight(text)
    stated = cpl_sf.stated_margins(ROOT / "signoff" / "picsel.toml")
    assert all(margins[node][0] < stated[node] for node in cpl_sf.NODES), margins
