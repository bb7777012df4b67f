import math
from pathlib import Path

import pytest

from picsel.characterise import cells, constraints
from picsel import libread, sim
from picsel.characterise.bench import ramp
from picsel.characterise.constraints import ConstraintError, Observation, Search
from picsel.sim import SimulationError

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = 100e-12  # delay at an ample offset in the drawn judges
FAST, MIDDLE, SLOW = constraints.CONSTRAINT_SLEWS


# DRAWN JUDGES
def jumping(limit):
    """A stored value that flips at limit, with nothing continuous to read."""
    return lambda offset: (offset >= limit, None)


def pushed_out(limit, width, lost=4):
    """A push-out that grows as exp(-(offset - limit) / width), PUSHOUT at limit; the value is lost lost widths below."""
    reference = Observation(True, delay=REFERENCE)

    def judge(offset):
        if offset < limit - lost * width:
            return False, None
        pushout = constraints.PUSHOUT * math.exp(-(offset - limit) / width)
        observation = Observation(True, delay=REFERENCE * (1 + pushout))
        return constraints.passes(observation, REFERENCE), constraints.score(observation, reference)
    return judge


def run(search, judge):
    while not search.done:
        search.take({offset: judge(offset) for offset in search.offsets()})
    return search


def seeded(seed, continuous, near=constraints.NEAR, resolution=constraints.RESOLUTION, spare=constraints.SPARE_MOVES):
    return Search(constraints.LEAST, (seed - near, seed + near), 2, continuous, resolution, spare)


def wide(continuous):
    return Search(constraints.LEAST, constraints.WIDE, constraints.WIDE_COPIES, continuous)


def check_met(search, limit):
    passing, width = search.result()
    assert limit <= passing <= limit + search.resolution + 1e-18
    assert width <= search.resolution + constraints.GRID / 2
    assert search.steps <= search.count


# JUMPING CRITERION
@pytest.mark.parametrize("limit", [0.1234e-9, -0.7771e-9, 1.2e-9], ids=["middle", "low", "high"])
def test_jumping_limit_in_the_first_window_is_met_to_the_resolution(limit):
    search = run(wide(False), jumping(limit))
    check_met(search, limit)
    assert search.interpolations == 0


def test_jumping_limit_between_two_offsets_a_picosecond_apart():
    limit = 12.35e-12
    search = run(seeded(20e-12, False), jumping(limit))
    check_met(search, limit)
    passing, _ = search.result()
    assert any(not ok and passing - 1e-12 - 1e-18 <= offset < passing for offset, (ok, _) in search.tried.items())


def test_continuous_search_on_a_jumping_criterion_halves_to_the_limit():
    limit = -43.21e-12
    search = run(seeded(0.0, True), jumping(limit))
    check_met(search, limit)
    assert search.interpolations == 0


@pytest.mark.parametrize("limit", [-4e-9, 4e-9], ids=["below", "above"])
def test_search_moves_to_a_limit_outside_its_window(limit):
    search = run(wide(False), jumping(limit))
    check_met(search, limit)


def test_halving_count_is_sized_for_the_bracket():
    limit = 31.7e-12
    search = run(seeded(0.0, False, near=64e-12), jumping(limit))
    check_met(search, limit)
    assert search.count == 1 + math.ceil(math.log2(128e-12 / constraints.RESOLUTION))


def test_resolution_grows_with_the_slowest_ramp():
    race = next(race for race in cells.LATP.races if race.kind == "hold")
    slow = constraints.new_search(race, (SLOW, FAST), (0.0, constraints.NEAR))
    fast = constraints.new_search(race, (FAST, FAST), (0.0, constraints.NEAR))
    assert fast.resolution == constraints.RESOLUTION
    assert slow.resolution == pytest.approx(constraints.RESOLUTION_SHARE * ramp(SLOW), abs=constraints.GRID)


# CONTINUOUS CRITERION
def test_score_is_negative_just_inside_the_limit_and_positive_just_past_it():
    reference = Observation(True, delay=REFERENCE)
    inside = Observation(True, delay=REFERENCE * (1 + constraints.PUSHOUT - 1e-4))
    past = Observation(True, delay=REFERENCE * (1 + constraints.PUSHOUT + 1e-4))
    assert constraints.passes(inside, REFERENCE) and constraints.score(inside, reference) < 0
    assert not constraints.passes(past, REFERENCE) and constraints.score(past, reference) > 0


def test_score_reads_nothing_near_the_reference_or_from_a_lost_value():
    reference = Observation(True, delay=REFERENCE, ratio=1.0)
    assert constraints.score(Observation(True, delay=REFERENCE * (1 + constraints.FLOOR / 2), ratio=0.999), reference) is None
    assert constraints.score(Observation(False, delay=REFERENCE * 1.2), reference) is None
    assert constraints.score(Observation(True), reference) is None


@pytest.mark.parametrize("ratio, binding", [(0.80, "push-out"), (0.70, "ratio")])
def test_score_takes_the_part_further_past_its_limit(ratio, binding):
    """A gated-clock step past both limits: a push-out of 12% against a pulse ratio of 0.80 or of 0.70."""
    reference = Observation(True, delay=REFERENCE, ratio=1.0)
    observation = Observation(True, delay=REFERENCE * 1.12, ratio=ratio)
    parts = {"push-out": math.log(0.12 / constraints.PUSHOUT), "ratio": math.log(constraints.HIGH_SHARE / ratio)}
    assert max(parts, key=parts.get) == binding
    assert constraints.score(observation, reference) == pytest.approx(parts[binding])


def test_score_without_a_reference_delay_raises():
    with pytest.raises(ConstraintError, match="reference"):
        constraints.score(Observation(True, delay=REFERENCE * 1.2), Observation(True))


@pytest.mark.parametrize("shift", [0.0, 7.3e-12, -23.9e-12], ids=["at the seed", "above", "below"])
def test_shallow_push_out_is_interpolated_and_confirmed(shift):
    """A push-out that grows slowly, as at the slowest slews, is met by interpolation soon after the window."""
    limit = 270.0e-12 + shift
    search = run(seeded(270e-12, True), pushed_out(limit, 400e-12))
    check_met(search, limit)
    assert search.interpolations >= 1 and search.steps <= 3


@pytest.mark.parametrize("shift", [3.3e-12, -17.1e-12, 36.6e-12], ids=["near", "below", "above"])
def test_steep_push_out_is_met_within_its_count(shift):
    """A push-out that grows tenfold in a few picoseconds, as at the fastest slews, with the value lost below it."""
    limit = 12.0e-12 + shift
    search = run(seeded(12e-12, True), pushed_out(limit, 2.5e-12))
    check_met(search, limit)


def test_plateau_that_stalls_interpolation_is_still_met():
    """A score that stays flat until just above the limit, as a gated clock's pulse ratio does."""
    limit = 642.3e-12

    def judge(offset):
        if offset < limit - 25e-12:
            return False, None
        if offset < limit:
            return False, 0.05 + (limit - offset) / 25e-12
        return True, -0.08 + 0.06 * math.exp(-(offset - limit) / 5e-12)
    search = run(seeded(700e-12, True, near=180e-12), judge)
    check_met(search, limit)


def test_search_takes_only_the_offsets_it_planned():
    search = seeded(0.0, False)
    search.offsets()
    with pytest.raises(ConstraintError, match="did not plan"):
        search.take({1e-12: (True, None)})


# SEARCHES THAT FAIL
def test_limit_beyond_the_spare_moves_fails():
    search = run(seeded(0.0, False, spare=1), jumping(2e-9))
    with pytest.raises(ConstraintError, match="no bracket"):
        search.result()


# A +-40 ps window moves its top to 200 ps, then to 680 ps.
@pytest.mark.parametrize("moves, found", [(2, True), (1, False)], ids=["reached", "just out of reach"])
def test_limit_at_the_reach_of_the_last_move(moves, found):
    limit = 600e-12
    search = run(seeded(0.0, False, spare=moves), jumping(limit))
    assert max(search.tried) == pytest.approx(680e-12 if found else 200e-12)
    if found:
        check_met(search, limit)
    else:
        with pytest.raises(ConstraintError, match="no bracket"):
            search.result()


@pytest.mark.parametrize("outcome", [False, True], ids=["always fails", "always passes"])
def test_search_that_never_brackets_fails(outcome):
    search = Search(constraints.LEAST, (-1e-9, 1e-9), 4, True, spare=2)
    while not search.done:
        search.take({offset: (outcome, None) for offset in search.offsets()})
    with pytest.raises(ConstraintError, match="no bracket"):
        search.result()


def test_search_that_passes_at_the_least_offset_raises():
    with pytest.raises(ConstraintError, match="least offset"):
        run(Search(constraints.LEAST, constraints.WIDE, 4, False, spare=10), jumping(-math.inf))


# SEEDS AND REFERENCES
def test_inner_entry_is_seeded_from_the_plane_of_its_three_neighbours():
    race = next(race for race in cells.LATP.races if race.kind == "setup")
    points = constraints.grid(race, constraints.CONSTRAINT_SLEWS)
    found = {(race, (0, 1)): 30e-12, (race, (1, 0)): 130e-12, (race, (0, 0)): 10e-12}
    assert constraints.seeded(race, (1, 1), points, found) == (pytest.approx(150e-12), constraints.NEAR)


@pytest.mark.parametrize("kind, shift", [("hold", 0.0), ("pulse", 0.5)])
def test_edge_entry_is_seeded_from_its_neighbour_with_a_window_for_the_ramp_change(kind, shift):
    race = next(race for race in cells.LATP.races if race.kind == kind)
    points = constraints.grid(race, constraints.CONSTRAINT_SLEWS)
    index, before = ((1,), (0,)) if kind == "pulse" else ((1, 0), (0, 0))
    change = ramp(MIDDLE) - ramp(FAST)
    seed, near = constraints.seeded(race, index, points, {(race, before): 60e-12})
    assert seed == pytest.approx(60e-12 + shift * change)
    assert near == pytest.approx(constraints.NEAR + constraints.NEAR_SHARE * change)


def test_latch_reference_runs_at_the_fastest_related_slew_and_a_gate_keeps_its_clock_slew():
    setup = next(race for race in cells.LATP.races if race.kind == "setup")
    gated = next(race for race in cells.ICG.races if race.kind == "setup")
    assert constraints.reference_point(cells.LATP, setup, (SLOW, MIDDLE)) == (SLOW, FAST)
    assert constraints.reference_point(cells.ICG, gated, (SLOW, MIDDLE)) == (SLOW, MIDDLE)


# TABLES
@pytest.fixture
def corners():
    found = sim.load_corners(ROOT / "signoff" / "picsel.limits.toml")
    return [found["typ_1p20V_25C"], found["slow_1p08V_125C"]]


def drawn_limit(race, slew_pin, slew_related, corner="typ_1p20V_25C"):
    """Limits that differ by race and grow with both ramps, as a latch's do, and by half again at the slow corner."""
    base = {"setup": 20e-12, "hold": -10e-12, "recovery": -25e-12, "removal": 40e-12, "pulse": 60e-12}[race.kind]
    value = base + (0.13 if race.edge == "rise" else 0.11) * ramp(slew_pin) + 0.05 * ramp(slew_related)
    return value * (1.5 if corner.startswith("slow") else 1.0)


class DrawnTrials:
    """Stands in for constraints.Trials: each trial is judged against drawn_limit, with no ngspice."""
    made, tried = [], []

    def __init__(self, cell, corner, netlist, load, key, folder, name):
        self.cell, self.corner, self.key = cell, corner, key
        DrawnTrials.made.append((corner.name, key))

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        pass

    def observe(self, race, offset, slew_pin, slew_related, step=None):
        assert self.cell.race_start(race) == self.key
        DrawnTrials.tried.append((self.corner.name, race, offset, slew_pin, slew_related, step))
        if offset == constraints.reference_offset(race, slew_pin, slew_related):
            return Observation(True, delay=REFERENCE)
        stored = offset >= drawn_limit(race, slew_pin, slew_related, self.corner.name)
        moving = constraints.moves(self.cell, race)
        return Observation(stored, delay=REFERENCE if moving and stored else None, glitch=None if moving else 0.0)


@pytest.fixture
def drawn(tmp_path):
    DrawnTrials.made, DrawnTrials.tried = [], []
    return {"typ_1p20V_25C": tmp_path / "typ", "slow_1p08V_125C": tmp_path / "slow"}


def check_tables(found):
    for corner, tables in found.items():
        for race, table in tables.items():
            assert len(table) == (3 if race.kind == "pulse" else 9)
            for point, value in table.items():
                assert 0 <= value - drawn_limit(race, *point, corner) <= constraints.resolution(point) + constraints.GRID


def test_tables_meet_every_entry_on_one_circuit_for_each_start_state(drawn, corners):
    found = constraints.tables(cells.LATP, corners, "unused.spice", drawn, 1e-15, trials=DrawnTrials)
    check_tables(found)
    starts = {cells.LATP.race_start(race) for race in cells.LATP.races}
    assert sorted(DrawnTrials.made) == sorted((corner.name, key) for corner in corners for key in starts)
    references = [(corner, race, pin, related, step) for corner, race, offset, pin, related, step in DrawnTrials.tried
                  if offset == constraints.reference_offset(race, pin, related)]
    assert len(references) == len(set(references))
    moving = [race for race in cells.LATP.races if constraints.moves(cells.LATP, race)]
    assert {race for _, race, *_ in references} == set(moving)
    for folder in drawn.values():
        assert (folder / "searches.txt").read_text().count("\n") == sum(len(table) for table in found["typ_1p20V_25C"].values())


def test_references_take_the_step_of_the_entries_judged_against_them(drawn, corners):
    constraints.tables(cells.LATP, corners, "unused.spice", drawn, 1e-15, trials=DrawnTrials)
    references = {(race, pin, related, step) for corner, race, offset, pin, related, step in DrawnTrials.tried
                  if corner == corners[0].name and offset == constraints.reference_offset(race, pin, related)}
    setup = next(race for race in cells.LATP.races if race.kind == "setup")
    assert (setup, FAST, FAST, constraints.FINE_STEP) in references
    assert (setup, FAST, FAST, sim.STEP) in references
    assert (setup, SLOW, FAST, sim.STEP) in references
    assert (setup, SLOW, FAST, constraints.FINE_STEP) not in references


@pytest.mark.parametrize("point, step", [((FAST, FAST), 2e-12), ((FAST, MIDDLE), 10e-12), ((MIDDLE, FAST), 10e-12),
                                         ((SLOW, SLOW), 10e-12)], ids=["fastest", "related slower", "pin slower", "slowest"])
def test_only_entries_at_the_fastest_slews_take_the_fine_step(point, step):
    assert constraints.trial_step(point) == step


def test_second_corner_is_seeded_from_the_first_and_takes_fewer_trials(drawn, corners):
    constraints.tables(cells.LATP, corners, "unused.spice", drawn, 1e-15, trials=DrawnTrials)
    counts = {corner.name: sum(entry[0] == corner.name for entry in DrawnTrials.tried) for corner in corners}
    assert counts["slow_1p08V_125C"] < 0.9 * counts["typ_1p20V_25C"]
    assert "seeded from the other corner" in (drawn["slow_1p08V_125C"] / "searches.txt").read_text()
    assert "seeded from the other corner" not in (drawn["typ_1p20V_25C"] / "searches.txt").read_text()


def previous_values(corners, shift=0.0):
    """Each entry's limit rounded up to the grid, as a committed Liberty holds it, moved by shift."""
    return {corner.name: {(race, point): constraints.snap(drawn_limit(race, *point, corner.name) + constraints.GRID / 2) + shift
                          for race in cells.LATP.races for point in constraints.grid(race, constraints.CONSTRAINT_SLEWS).values()}
            for corner in corners}


def test_entry_with_its_committed_value_takes_one_checking_step(drawn, corners):
    previous = previous_values(corners)
    found = constraints.tables(cells.LATP, corners, "unused.spice", drawn, 1e-15, previous, trials=DrawnTrials)
    check_tables(found)
    for corner in corners:
        for race, table in found[corner.name].items():
            for point, value in table.items():
                assert value == pytest.approx(previous[corner.name][race, point], abs=1e-18)
        text = (drawn[corner.name] / "searches.txt").read_text()
        assert text.count(" in 1 steps of 2 copies") == text.count("\n")
        assert text.count("seeded from the committed Liberty") == text.count("\n")


@pytest.mark.parametrize("shift", [-600e-12, 900e-12], ids=["far below", "far above"])
def test_tables_seeded_from_a_far_point_still_bracket_every_limit(drawn, corners, shift):
    found = constraints.tables(cells.LATP, corners, "unused.spice", drawn, 1e-15, previous_values(corners, shift),
                               trials=DrawnTrials)
    check_tables(found)


@pytest.mark.parametrize("continuous", [False, True], ids=["jumping", "continuous"])
@pytest.mark.parametrize("distance", [-1.3e-9, 2.2e-9], ids=["far below", "far above"])
def test_search_checking_a_far_previous_value_still_brackets_its_limit(continuous, distance):
    race = next(race for race in cells.LATP.races if race.kind == ("setup" if continuous else "hold"))
    limit = 31.7e-12
    search = constraints.new_search(race, (FAST, FAST), None, limit + distance)
    assert search.window[1] - search.window[0] == pytest.approx(constraints.RESOLUTION, abs=1e-18)
    judge = pushed_out(limit, 8e-12) if continuous else jumping(limit)
    check_met(run(search, judge), limit)


def test_checking_step_passes_on_the_entry_and_fails_a_resolution_below():
    race = next(race for race in cells.LATP.races if race.kind == "hold")
    search = constraints.new_search(race, (SLOW, SLOW), None, 120.3e-12)
    assert search.offsets() == [pytest.approx(120.3e-12 - search.resolution), pytest.approx(120.3e-12)]
    search.take({offset: (offset >= 120.0e-12, None) for offset in search.planned[1]})
    assert search.done and search.result()[0] == pytest.approx(120.3e-12)


def test_other_corner_seeds_the_first_entry_with_a_window_of_half_its_value():
    race = next(race for race in cells.LATP.races if race.kind == "setup")
    assert constraints.crossed(race, (0, 0), {}, {(race, (0, 0)): 40e-12}) == (pytest.approx(40e-12),
                                                                            pytest.approx(constraints.NEAR + 20e-12))
    assert constraints.crossed(race, (0, 0), {}, {}) is None


@pytest.mark.parametrize("first, second", [(30e-12, 50e-12), (50e-12, 30e-12)], ids=["larger second", "larger first"])
def test_other_corner_seed_moves_by_the_plane_of_the_differences_below(first, second):
    race = next(race for race in cells.LATP.races if race.kind == "setup")
    other = {(race, (1, 1)): 100e-12, (race, (0, 1)): 10e-12, (race, (1, 0)): 20e-12, (race, (0, 0)): 5e-12}
    found = {(race, (0, 1)): 10e-12 + first, (race, (1, 0)): 20e-12 + second, (race, (0, 0)): 5e-12 + 40e-12}
    seed, near = constraints.crossed(race, (1, 1), found, other)
    assert seed == pytest.approx(100e-12 + first + second - 40e-12)
    assert near == constraints.CROSS_NEAR


def test_other_corner_seed_along_an_axis_moves_by_its_neighbours_difference():
    race = next(race for race in cells.LATP.races if race.kind == "hold")
    other = {(race, (2, 0)): -200e-12, (race, (1, 0)): -120e-12}
    seed, near = constraints.crossed(race, (2, 0), {(race, (1, 0)): -170e-12}, other)
    assert seed == pytest.approx(-250e-12)


def test_tables_fail_when_an_entry_misses_its_count(drawn, corners):
    class Failing(DrawnTrials):
        def observe(self, race, offset, slew_pin, slew_related, step=None):
            if offset == constraints.reference_offset(race, slew_pin, slew_related):
                return Observation(True, delay=REFERENCE)
            return Observation(False)

    with pytest.raises(ConstraintError, match="picsel_latp_1: setup of D at 18.6 ps and 18.6 ps: the search found no bracket"):
        constraints.tables(cells.LATP, corners, "unused.spice", drawn, 1e-15, trials=Failing)


class DamagingSession:
    """Stands in for ngspice: each transient's wave file is written with one garbled row, or stops early."""

    def __init__(self, damage):
        self.damage, self.process, self.starts = damage, True, 1

    def run(self, commands, deck, log=None):
        folder = Path(deck).parent
        for command in commands:
            if command.startswith("tran "):
                end = float(command.split()[2])
            if command.startswith("wrdata "):
                words = command.split()
                names = ["time", *words[2:]]
                rows = [[time] + [0.0] * (len(names) - 1) for time in (0.0, end / 4, end / 2, end)]
                lines = [" ".join(names)] + [" ".join(f"{value:g}" for value in row) for row in rows]
                if self.damage == "garbled":
                    lines[2] = lines[2].split()[0] + " garbage"
                else:
                    lines = lines[:4]
                (folder / words[1]).write_text("\n".join(lines) + "\n")
        return ""


@pytest.mark.parametrize("damage, problem", [("garbled", "not a number"), ("truncated", "short of")])
def test_tables_fail_on_broken_ngspice_output(monkeypatch, drawn, corners, damage, problem):
    netlist = ROOT / "build" / "extracted" / "picsel_latp_1.spice"
    if not netlist.is_file():
        pytest.fail(f"no extracted netlist {netlist}; run make extract first")
    monkeypatch.setattr(sim.LOCAL, "session", DamagingSession(damage), raising=False)
    with pytest.raises(SimulationError, match=problem):
        constraints.tables(cells.LATP, corners, netlist, drawn, 1e-15)


# COMMITTED VALUES
LIBERTY = ROOT / "tests" / "cases" / "liberty" / "latp_typ_1p20V_25C.lib"


def test_committed_values_are_read_for_every_race_and_entry():
    found = constraints.previous_offsets(cells.LATP, LIBERTY)
    setup = next(race for race in cells.LATP.races if race.kind == "setup" and race.edge == "rise")
    assert found[setup, (FAST, FAST)] == pytest.approx(12.3e-12)
    assert found[setup, (SLOW, MIDDLE)] == pytest.approx(168.5e-12)
    assert found[setup, (FAST, SLOW)] == pytest.approx(195.1e-12)
    pulses = [race for race in cells.LATP.races if race.kind == "pulse" and race.pin == "GATE"]
    assert found[pulses[0], (FAST, FAST)] == found[pulses[1], (FAST, FAST)] == pytest.approx(63.1e-12)
    assert len(found) == sum(len(constraints.grid(race, constraints.CONSTRAINT_SLEWS)) for race in cells.LATP.races)


def test_no_committed_liberty_or_cell_gives_no_values(tmp_path):
    assert constraints.previous_offsets(cells.LATP, tmp_path / "absent.lib") == {}
    assert constraints.previous_offsets(cells.ICG, LIBERTY) == {}


def test_garbled_or_incomplete_committed_liberty_fails(tmp_path):
    text = LIBERTY.read_text()
    (tmp_path / "garbled.lib").write_text(text.replace('"0.0123, 0.0338, 0.1951"', '"0.0123, 0.0338"'))
    with pytest.raises(libread.LibertyError):
        constraints.previous_offsets(cells.LATP, tmp_path / "garbled.lib")
    (tmp_path / "incomplete.lib").write_text(text.replace("timing_type : removal_falling;", "timing_type : removal_rising;"))
    with pytest.raises(ConstraintError, match="no removal_falling rise table"):
        constraints.previous_offsets(cells.LATP, tmp_path / "incomplete.lib")
