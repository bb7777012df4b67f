import tomllib

import numpy as np
import pytest

from picsel import sim
from picsel.measure import pulses
from picsel.measure.pulses import JudgeError, Schedule
from tests.conftest import ROOT

VDD = 1.2
STEP = 1e-12
EDGE = 40e-12
PERIODS = (2.5e-9, 4.1e-9)
DELAY = 60e-12
END = 40e-9
TIME = np.arange(0, END + STEP / 2, STEP)
CASES = ROOT / "tests" / "cases" / "switch"


def bound(row):
    with open(ROOT / "signoff" / "picsel.toml", "rb") as handle:
        rows = {spec["name"]: spec for spec in tomllib.load(handle)["spec"]}
    return rows[row]


def wave(highs):
    """Levels over TIME with a straight EDGE around each (rise, fall) at 50%."""
    level = np.zeros_like(TIME)
    for rise, fall in highs:
        up = np.clip((TIME - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((TIME - fall) / EDGE + 0.5, 0, 1)
        level += up - down
    return np.clip(level, 0, 1) * VDD


def clock_highs(clock, offset):
    period = PERIODS[clock]
    return [(rise, rise + period / 2) for rise in np.arange(offset, END, period) if rise + period / 2 < END]


CLOCKS = (clock_highs(0, 0.5e-9), clock_highs(1, 0.7e-9))
CLOCK_WAVES = (wave(CLOCKS[0]), wave(CLOCKS[1]))


def output(chosen, clip=None):
    """Y from the chosen (clock, index) pulses, each delayed by DELAY; clip maps a pulse to the share of its
    width kept."""
    highs = []
    for clock, index in chosen:
        rise, fall = CLOCKS[clock][index]
        share = (clip or {}).get((clock, index), 1.0)
        highs.append((rise + DELAY, rise + DELAY + share * (fall - rise)))
    return wave(highs)


def steady(clock, first=1):
    return [(clock, index) for index in range(first, len(CLOCKS[clock]))]


def schedule(changes=(), start=0):
    return Schedule(start, tuple(changes), PERIODS, 0.3e-9)


def judge(y, changes=(), start=0, window=(0.2e-9, END)):
    return pulses.judge(TIME, y, CLOCK_WAVES, VDD, schedule(changes, start), window)


# STEADY SELECTION
def test_clean_clock_passes():
    verdict = judge(output(steady(0, 0)))
    assert verdict.errors == 0
    assert verdict.min_high == pytest.approx(1.0, abs=0.002)
    assert verdict.min_low == pytest.approx(1.0, abs=0.002)


@pytest.mark.parametrize("share", [0.94, 0.96])
def test_high_ratio_just_either_side_of_the_bound(share):
    verdict = judge(output(steady(0, 0), clip={(0, 5): share}))
    assert verdict.min_high == pytest.approx(share, abs=0.002)
    assert verdict.errors == 0
    assert (verdict.min_high >= bound("switch_min_high")["min"]) == (share > 0.95)


@pytest.mark.parametrize("first, second", [(0.97, 0.96), (0.96, 0.97)])
def test_shortest_high_pulse_is_kept_in_either_order(first, second):
    verdict = judge(output(steady(0, 0), clip={(0, 4): first, (0, 9): second}))
    assert verdict.min_high == pytest.approx(0.96, abs=0.002)


@pytest.mark.parametrize("share", [0.94, 0.96])
def test_low_ratio_just_either_side_of_the_bound(share):
    # pulse 6 falls late, which shortens the low that pulse 7's rise ends
    late = (1 - share) * PERIODS[0] / 2
    highs = [(rise + DELAY, fall + DELAY + (late if index == 6 else 0)) for index, (rise, fall) in enumerate(CLOCKS[0])]
    verdict = judge(wave(highs))
    assert verdict.min_low == pytest.approx(share, abs=0.002)
    assert verdict.errors == 0
    assert (verdict.min_low >= bound("switch_min_low")["min"]) == (share > 0.95)


@pytest.mark.parametrize("first, second", [(0.03, 0.05), (0.05, 0.03)])
def test_shortest_low_pulse_is_kept_in_either_order(first, second):
    highs = [(rise + DELAY, fall + DELAY + {3: first, 8: second}.get(index, 0) * 1e-9)
             for index, (rise, fall) in enumerate(CLOCKS[0])]
    assert judge(wave(highs)).min_low == pytest.approx(1 - 0.05 / 1.25, abs=0.002)


def test_runt_between_ten_and_ninety_percent_is_counted():
    y = output(steady(0, 0))
    y = np.where((TIME > 7.0e-9) & (TIME < 7.2e-9), 0.5 * VDD, y)
    verdict = judge(y)
    assert verdict.runts == 1
    assert verdict.errors == 1


def test_swing_under_ten_percent_is_no_runt():
    y = output(steady(0, 0))
    y = np.where((TIME > 7.0e-9) & (TIME < 7.2e-9), 0.09 * VDD, y)
    assert judge(y).errors == 0


def test_dip_from_high_that_stays_over_ten_percent_is_a_runt():
    y = output(steady(0, 0))
    rise, fall = CLOCKS[0][3]
    y = np.where((TIME > rise + 0.5e-9) & (TIME < rise + 0.6e-9), 0.5 * VDD, y)
    assert judge(y).runts == 1


def test_missing_pulse_of_the_selected_clock():
    chosen = steady(0, 0)
    chosen.remove((0, 7))
    verdict = judge(output(chosen))
    assert verdict.missing == 1 and verdict.errors == 1


def test_pulse_of_the_other_clock_is_wrong():
    chosen = steady(0, 0) + [(1, 4)]
    assert judge(output(sorted(chosen, key=lambda item: CLOCKS[item[0]][item[1]]))).wrong >= 1


# HANDOVER
CHANGE = 12.1e-9    # S rises: clock 0 to clock 1


def handover(old_extra=1, new_from=None, skip=()):
    """Y for a change at CHANGE: old pulses up to old_extra after it, new pulses from the index new_from."""
    old = [(0, index) for index, (rise, _) in enumerate(CLOCKS[0]) if rise < CHANGE]
    later = [(0, index) for index, (rise, _) in enumerate(CLOCKS[0]) if rise >= CHANGE][:old_extra]
    new = [(1, index) for index in range(new_from, len(CLOCKS[1])) if index not in skip]
    return old + later + new


def first_new_after(moment):
    return next(index for index, (rise, _) in enumerate(CLOCKS[1]) if rise >= moment)


def test_clean_handover_passes():
    start = first_new_after(CHANGE + 4e-9)
    verdict = judge(output(handover(1, start)), changes=[(CHANGE, 1)])
    assert verdict.errors == 0, verdict.findings


def test_extra_old_pulse_after_the_first_new_one():
    start = first_new_after(CHANGE + 4e-9)
    chosen = handover(1, start)
    late_old = next(index for index, (rise, fall) in enumerate(CLOCKS[0]) if rise > CLOCKS[1][start][1] + 0.1e-9
                    and all(fall + 0.1e-9 < other_rise or rise > other_fall + 0.1e-9 for other_rise, other_fall in CLOCKS[1]))
    chosen.append((0, late_old))
    verdict = judge(output(sorted(chosen, key=lambda item: CLOCKS[item[0]][item[1]])), changes=[(CHANGE, 1)])
    assert verdict.extra == 1 and verdict.errors == 1, verdict.findings


def test_second_old_pulse_after_the_change_is_extra():
    start = first_new_after(CHANGE + 8e-9)
    verdict = judge(output(handover(2, start)), changes=[(CHANGE, 1)])
    assert verdict.extra == 1


def test_new_pulse_missing_past_the_handover_latency():
    deadline = CHANGE + 1.5 * PERIODS[0] + 2 * PERIODS[1]
    start = first_new_after(CHANGE + 4e-9)
    gone = first_new_after(deadline)
    verdict = judge(output(handover(1, start, skip={gone})), changes=[(CHANGE, 1)])
    assert verdict.missing == 1 and verdict.errors == 1, verdict.findings


def test_new_clock_that_never_starts_is_missing():
    verdict = judge(output(handover(1, len(CLOCKS[1]))), changes=[(CHANGE, 1)])
    assert verdict.missing >= 1


def test_late_first_pulse_inside_the_latency_is_allowed():
    deadline = CHANGE + 1.5 * PERIODS[0] + 2 * PERIODS[1]
    start = first_new_after(deadline) - 1
    verdict = judge(output(handover(1, start)), changes=[(CHANGE, 1)])
    assert verdict.errors == 0, verdict.findings


def test_gap_after_the_first_new_pulse_is_missing():
    start = first_new_after(CHANGE + 4e-9)
    verdict = judge(output(handover(1, start, skip={start + 1})), changes=[(CHANGE, 1)])
    assert verdict.missing == 1


def test_or_of_both_clocks_is_wrong():
    # an output that follows both clocks at once merges their pulses
    y = np.maximum(output(steady(0, 0)), output(steady(1, 2)))
    assert judge(y).errors >= 1


# INPUTS
def test_window_outside_the_waves_fails():
    with pytest.raises(JudgeError):
        judge(output(steady(0, 0)), window=(0.2e-9, END + 1e-9))


def test_selected_clock_without_a_pulse_fails():
    with pytest.raises(JudgeError):
        pulses.judge(TIME, output(steady(0, 0)), (np.zeros_like(TIME), CLOCK_WAVES[1]), VDD, schedule(), (0.2e-9, END))


def test_idle_clock_that_is_never_selected_is_allowed():
    verdict = pulses.judge(TIME, output(steady(0, 0)), (CLOCK_WAVES[0], np.zeros_like(TIME)), VDD, schedule(), (0.2e-9, END))
    assert verdict.errors == 0


def test_waves_of_unequal_length_fail():
    with pytest.raises(JudgeError):
        pulses.judge(TIME, output(steady(0, 0))[:-5], CLOCK_WAVES, VDD, schedule(), (0.2e-9, END))


@pytest.mark.parametrize("case", ["garbled", "truncated", "short"])
def test_broken_ngspice_output_fails(case):
    names = ["v(y_0)", "v(clk0_0)", "v(clk1_0)"]
    with pytest.raises(sim.SimulationError):
        sim.read(CASES / f"{case}.txt", names, end=2e-9)


def test_whole_ngspice_output_reads():
    waves = sim.read(CASES / "good.txt", ["v(y_0)", "v(clk0_0)", "v(clk1_0)"], end=2e-9)
    assert len(waves.time) > 10
