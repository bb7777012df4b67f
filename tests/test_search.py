import math
from pathlib import Path

import pytest

from picsel.characterise import cells, constraints
from picsel import sim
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
def corner():
    return sim.load_corners(ROOT / "signoff" / "picsel.limits.toml")["typ_1p20V_25C"]


def drawn_limit(race, slew_pin, slew_related):
    """Limits that differ by race and grow with both ramps, as a latch's do."""
    base = {"setup": 20e-12, "hold": -10e-12, "recovery": -25e-12, "removal": 40e-12, "pulse": 60e-12}[race.kind]
    return base + (0.13 if race.edge == "rise" else 0.11) * ramp(slew_pin) + 0.05 * ramp(slew_related)


def test_tables_run_one_slowest_ramp_a_deck_and_meet_every_entry(monkeypatch, tmp_path, corner):
    decks, references = [], []

    def trials(cell, corner, netlist, chosen, load, folder, stem):
        decks.append((stem, chosen))
        found = []
        for race, offset, slew_pin, slew_related in chosen:
            if stem.endswith("reference"):
                references.append((race, slew_pin, slew_related))
                found.append(Observation(True, delay=REFERENCE))
                continue
            stored = offset >= drawn_limit(race, slew_pin, slew_related)
            moving = constraints.moves(cell, race)
            found.append(Observation(stored, delay=REFERENCE if moving and stored else None, glitch=None if moving else 0.0))
        return found

    monkeypatch.setattr(constraints, "run_trials", trials)
    found = constraints.tables(cells.LATP, corner, "unused.spice", tmp_path, 1e-15)
    for race, table in found.items():
        assert len(table) == (3 if race.kind == "pulse" else 9)
        for point, value in table.items():
            resolution = max(constraints.RESOLUTION, constraints.RESOLUTION_SHARE * constraints.slowest(point))
            assert 0 <= value - drawn_limit(race, *point) <= resolution + constraints.GRID
    for stem, chosen in decks:
        groups = {(race.kind == "pulse", constraints.slowest((pin, related))) for race, _, pin, related in chosen}
        assert len(groups) == 1 or stem.endswith("reference"), stem
    assert len(references) == len(set(references))
    moving = [race for race in cells.LATP.races if constraints.moves(cells.LATP, race)]
    assert {race for race, *_ in references} == set(moving)
    assert (tmp_path / "searches.txt").read_text().count("\n") == sum(len(table) for table in found.values())


def test_tables_fail_when_an_entry_misses_its_count(monkeypatch, tmp_path, corner):
    def trials(cell, corner, netlist, chosen, load, folder, stem):
        return [Observation(False) if not stem.endswith("reference") else Observation(True, delay=REFERENCE) for _ in chosen]

    monkeypatch.setattr(constraints, "run_trials", trials)
    with pytest.raises(ConstraintError, match="picsel_latp_1: setup of D at 18.6 ps and 18.6 ps: the search found no bracket"):
        constraints.tables(cells.LATP, corner, "unused.spice", tmp_path, 1e-15)


@pytest.mark.parametrize("damage, problem", [("garbled", "not a number"), ("truncated", "short of")])
def test_tables_fail_on_broken_ngspice_output(monkeypatch, tmp_path, corner, damage, problem):
    """ngspice is replaced by a writer of a wave file with one garbled row, or one that stops early."""
    def fake_run(folder, name, corner, body, work=(0, 0.0), label=""):
        header = body.split("wrdata ")[1].split("\n")[0].split()
        path, names = Path(folder) / header[0], ["time", *header[1:]]
        end = float(body.split("\ntran ")[1].split()[1])
        rows = [[time] + [0.0] * (len(names) - 1) for time in (0.0, end / 4, end / 2, end)]
        lines = [" ".join(names)] + [" ".join(f"{value:g}" for value in row) for row in rows]
        if damage == "garbled":
            words = lines[2].split()
            lines[2] = " ".join(words[:1] + ["garbage"] + words[2:])
        else:
            lines = lines[:4]
        Path(folder).mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
        return ""

    monkeypatch.setattr(sim, "run", fake_run)
    netlist = ROOT / "build" / "extracted" / "picsel_latp_1.spice"
    if not netlist.is_file():
        pytest.fail(f"no extracted netlist {netlist}; run make extract first")
    with pytest.raises(SimulationError, match=problem):
        constraints.tables(cells.LATP, corner, netlist, tmp_path, 1e-15)
