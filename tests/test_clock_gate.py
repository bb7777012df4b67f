import numpy as np
import pytest

from picsel.characterise import cells, constraints
from picsel import sim
from picsel.characterise.constraints import ConstraintError, Observation
from picsel.sim import SimulationError, Waves

from tests.conftest import ROOT

VDD = 1.2
CASES = ROOT / "tests" / "cases" / "spice"
RISE, FALL = 1.0e-9, 2.0e-9  # CLK's 50% times: a high phase of 1 ns
EDGE = 0.04e-9  # 0% to 100% of a GCLK edge in the drawn waves


def gclk(pulses, end=4e-9):
    """Waves of GCLK with straight edges, one (50% rise, 50% fall, top) for each pulse."""
    points = [(0.0, 0.0)]
    for up, down, top in pulses:
        points += [(up - EDGE / 2, 0.0), (up + EDGE / 2, top), (down - EDGE / 2, top), (down + EDGE / 2, 0.0)]
    points.append((end, 0.0))
    time = np.linspace(0, end, 40001)
    return Waves(time, {"v(gclk_0)": np.interp(time, *zip(*points))})


def judge(waves, due=1, reference=0.05e-9):
    found = constraints.observe_gated(waves, "v(gclk_0)", due, RISE, FALL, begin=0.5e-9, reading=3e-9, vdd=VDD)
    return found, constraints.passes(found, reference)


# HIGH PULSE SHARE
@pytest.mark.parametrize("share, passing", [(0.89, False), (0.91, True)], ids=["89%", "91%"])
def test_gclk_high_share_of_the_clock_high_phase(share, passing):
    up = RISE + 0.05e-9
    found, ok = judge(gclk([(up, up + share * (FALL - RISE), VDD)]))
    assert found.ratio == pytest.approx(share, abs=1e-6)
    assert ok is passing


# PUSH-OUT
@pytest.mark.parametrize("push, passing", [(0.09, True), (0.11, False)], ids=["9%", "11%"])
def test_gclk_push_out_against_the_reference(push, passing):
    reference = 0.05e-9
    up = RISE + reference * (1 + push)
    found, ok = judge(gclk([(up, FALL + reference, VDD)]), reference=reference)
    assert found.delay == pytest.approx(reference * (1 + push), abs=1e-15)
    assert found.ratio > constraints.HIGH_SHARE
    assert ok is passing


# STANDING LOW
@pytest.mark.parametrize("height, passing", [(0.09, True), (0.11, False)], ids=["9%", "11%"])
def test_gclk_that_must_stay_low(height, passing):
    waves = gclk([(RISE + 0.05e-9, RISE + 0.15e-9, height * VDD)])
    found, ok = judge(waves, due=0)
    assert found.glitch == pytest.approx(height, abs=1e-6)
    assert ok is passing


# BROKEN PULSES
def test_runt_that_misses_the_top_fails():
    found, ok = judge(gclk([(RISE + 0.05e-9, FALL + 0.05e-9, 0.85 * VDD)]))
    assert found.ratio > constraints.HIGH_SHARE
    assert not found.stored and not ok


def test_missing_pulse_fails():
    found, ok = judge(gclk([]))
    assert not found.stored and found.delay is None and not ok


@pytest.mark.parametrize("longer_first", [True, False], ids=["longer first", "longer second"])
def test_split_pulse_is_judged_by_its_longer_part(longer_first):
    parts = [(RISE + 0.05e-9, RISE + 0.65e-9, VDD), (RISE + 0.80e-9, FALL + 0.05e-9, VDD)]
    if not longer_first:
        parts = [(RISE + 0.05e-9, RISE + 0.30e-9, VDD), (RISE + 0.45e-9, FALL + 0.05e-9, VDD)]
    found, ok = judge(gclk(parts))
    longest = max(down - up for up, down, _ in parts)
    assert found.ratio == pytest.approx(longest / (FALL - RISE), abs=1e-6)
    assert found.delay == pytest.approx((parts[0] if longer_first else parts[1])[0] - RISE, abs=1e-15)
    assert not ok


def test_gclk_high_before_the_clock_rises_raises():
    waves = gclk([(0.2e-9, FALL + 0.05e-9, VDD)])
    with pytest.raises(ConstraintError, match="already high"):
        judge(waves)


def test_gclk_that_never_falls_raises():
    waves = gclk([(RISE + 0.05e-9, 3.5e-9, VDD)])
    with pytest.raises(ConstraintError, match="does not fall"):
        judge(waves)


# WAVE FILES
def test_gclk_wave_file_is_judged():
    waves = sim.read(CASES / "gclk_good.txt", ["v(gclk_0)", "i(vvdd_0)"], end=3e-9)
    found, ok = judge(waves, reference=0.05e-9)
    assert found.ratio == pytest.approx(1.0, abs=1e-9)
    assert ok


@pytest.mark.parametrize("name, problem", [
    ("gclk_garbled.txt", r"gclk_garbled\.txt:5: not a number"),
    ("gclk_truncated.txt", r"gclk_truncated\.txt stops at 1\.1e-09 s, short of 3e-09 s"),
])
def test_broken_gclk_wave_file_fails(name, problem):
    with pytest.raises(SimulationError, match=problem):
        sim.read(CASES / name, ["v(gclk_0)", "i(vvdd_0)"], end=3e-9)


# RACES OF THE CLOCK GATE
@pytest.mark.parametrize("kind, edge, due", [
    ("setup", "rise", 1), ("setup", "fall", 0), ("hold", "rise", 0), ("hold", "fall", 1),
])
def test_due_level_of_setup_and_hold(kind, edge, due):
    race, = [race for race in cells.ICG.races if race.kind == kind and race.edge == edge]
    assert constraints.due_level(cells.ICG, race) == due
    assert constraints.moves(cells.ICG, race) is bool(due)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_clock_pulses_are_due_a_gclk_pulse(edge):
    race, = [race for race in cells.ICG.races if race.kind == "pulse" and race.edge == edge]
    assert constraints.due_level(cells.ICG, race) == 1


def test_setup_trial_gives_the_clock_one_high_phase():
    race = next(race for race in cells.ICG.races if race.kind == "setup")
    slew = constraints.CONSTRAINT_SLEWS[0]
    pins, clocks, rise, fall, begin, reading = constraints.gated_times(cells.ICG, race, 0.1e-9, slew, slew)
    assert clocks == [rise, fall]
    assert fall - rise == pytest.approx(constraints.phase(slew, slew))
    assert pins == [pytest.approx(rise - 0.1e-9)]
    assert begin < pins[0] < rise < fall < reading


def test_low_pulse_trial_adds_a_closing_fall():
    race = next(race for race in cells.ICG.races if race.kind == "pulse" and race.edge == "fall")
    slew = constraints.CONSTRAINT_SLEWS[0]
    pins, clocks, rise, fall, _, _ = constraints.gated_times(cells.ICG, race, 0.2e-9, slew, slew)
    assert clocks == []
    assert len(pins) == 3 and pins[1] - pins[0] == pytest.approx(0.2e-9) and pins[1:] == [rise, fall]


def test_high_pulse_trial_is_its_own_high_phase():
    race = next(race for race in cells.ICG.races if race.kind == "pulse" and race.edge == "rise")
    slew = constraints.CONSTRAINT_SLEWS[0]
    pins, _, rise, fall, _, _ = constraints.gated_times(cells.ICG, race, 0.2e-9, slew, slew)
    assert pins == [rise, fall] and fall - rise == pytest.approx(0.2e-9)


def test_observation_without_ratio_keeps_the_latch_rule():
    assert constraints.passes(Observation(True, delay=1.05e-10), reference=1e-10)
