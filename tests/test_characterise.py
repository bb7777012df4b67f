import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from picsel.characterise import cells, constraints, corners, libread, liberty, spice, tables
from picsel.characterise.bench import Bench
from picsel.characterise.schedule import Schedule
from picsel.characterise.constraints import ConstraintError, Observation, Search
from picsel.characterise.spice import SimulationError
from picsel.characterise.waves import Waves

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "spice"
LIBRARIES = [ROOT / "lib" / "picsel_typ_1p20V_25C.lib", ROOT / "lib" / "picsel_slow_1p08V_125C.lib"]
HEAVY = 0.3e-12
VDD = 1.2


@pytest.fixture(scope="module")
def corner():
    return corners.load(ROOT / "signoff" / "picsel.limits.toml")["typ_1p20V_25C"]


# WORST SIDE STATE
def side_state_rows(arc, edge, larger_first):
    """7 runs by 7 copies, each with two side states whose delay and slew differ by 5 ps."""
    found = {}
    for run in range(len(tables.SLEWS)):
        found[run] = {}
        for at in range(len(tables.LOADS)):
            base = (run + 1) * 1e-10 + at * 1e-12
            pairs = {"delay": [base, base + 5e-12], "slew": [2 * base, 2 * base + 5e-12], "energy": [base * 1e-4, base * 3e-4]}
            for figure, values in pairs.items():
                found[run][figure, at] = values[::-1] if larger_first else values
    return {arc.related: {("arc", arc, edge): found}}


@pytest.mark.parametrize("larger_first", [True, False], ids=["larger first", "larger second"])
def test_arc_tables_take_the_slower_side_state_and_the_mean_energy(larger_first):
    arc = cells.MUX2I.arcs[0]
    found = liberty.arc_tables(side_state_rows(arc, "rise", larger_first), arc, "rise")
    for run in range(len(tables.SLEWS)):
        for at in range(len(tables.LOADS)):
            base = (run + 1) * 1e-10 + at * 1e-12
            assert found["delay"][run, at] == pytest.approx(base + 5e-12, abs=1e-18)
            assert found["slew"][run, at] == pytest.approx(2 * base + 5e-12, abs=1e-18)
            assert found["energy"][run, at] == pytest.approx(base * 2e-4, rel=1e-12)


# CONSTRAINT JUDGING
def test_push_out_under_ten_percent_passes():
    assert constraints.passes(Observation(True, delay=1.09e-10), reference=1e-10)


def test_push_out_over_ten_percent_fails():
    assert not constraints.passes(Observation(True, delay=1.11e-10), reference=1e-10)


def test_standing_output_glitch_under_ten_percent_passes():
    assert constraints.passes(Observation(True, glitch=0.09))


def test_standing_output_glitch_over_ten_percent_fails():
    assert not constraints.passes(Observation(True, glitch=0.11))


@pytest.mark.parametrize("observation", [Observation(False, delay=1e-10), Observation(False, glitch=0.0)],
                         ids=["moving", "standing"])
def test_value_not_stored_fails(observation):
    assert not constraints.passes(observation, reference=1e-10)


def test_moving_output_without_delay_fails():
    assert not constraints.passes(Observation(True), reference=1e-10)


@pytest.mark.parametrize("reference", [None, 0.0])
def test_push_out_without_reference_raises(reference):
    with pytest.raises(ConstraintError, match="reference"):
        constraints.passes(Observation(True, delay=1e-10), reference=reference)


def latch_waves(points):
    time = np.linspace(0, 4e-9, 4001)
    return Waves(time, {"v(q_0)": np.interp(time, *zip(*points))})


def test_observe_output_that_rises_and_stays():
    waves = latch_waves([(0, 0), (1.0e-9, 0), (1.2e-9, VDD), (4e-9, VDD)])
    found = constraints.observe(waves, "v(q_0)", 0, 1, counted=0.8e-9, close=0.9e-9, reading=3e-9, vdd=VDD)
    assert found.stored
    assert found.delay == pytest.approx(0.3e-9, abs=1e-15)
    assert found.glitch is None


def test_observe_output_that_falls_back_before_the_reading():
    waves = latch_waves([(0, 0), (1.0e-9, 0), (1.2e-9, VDD), (2.0e-9, VDD), (2.2e-9, 0), (4e-9, 0)])
    found = constraints.observe(waves, "v(q_0)", 0, 1, counted=0.8e-9, close=0.9e-9, reading=3e-9, vdd=VDD)
    assert not found.stored
    assert not constraints.passes(found, reference=0.3e-9)


def test_observe_glitch_of_a_standing_output():
    waves = latch_waves([(0, 0), (1.0e-9, 0), (1.1e-9, 0.15), (1.2e-9, 0), (4e-9, 0)])
    found = constraints.observe(waves, "v(q_0)", 0, 0, counted=0.9e-9, close=0.8e-9, reading=3e-9, vdd=VDD)
    assert found.stored
    assert found.glitch == pytest.approx(0.15 / VDD, abs=1e-9)
    assert found.delay is None


# CONSTRAINT SEARCH
def search_for(limit, window=constraints.WIDE, steps=constraints.FIRST_STEPS, spare=constraints.SPARE_MOVES):
    """A search against a cell that passes at and above limit."""
    search = Search(constraints.LEAST, window, steps, spare)
    while not search.done:
        search.take({offset: offset >= limit for offset in search.offsets()})
    return search


def check_bracket(search, limit):
    passing, width = search.result()
    assert passing >= limit
    assert passing - limit <= width
    assert width > 0


@pytest.mark.parametrize("limit", [0.123e-9, -0.777e-9, 1.2e-9], ids=["middle", "low", "high"])
def test_search_brackets_a_limit_inside_the_first_window(limit):
    search = search_for(limit)
    check_bracket(search, limit)
    assert search.result()[1] < 30e-12


@pytest.mark.parametrize("limit", [-4e-9, 4e-9], ids=["below", "above"])
def test_search_moves_its_window_to_a_limit_outside_it(limit):
    search = search_for(limit)
    check_bracket(search, limit)
    assert min(search.tried) < constraints.WIDE[0] if limit < 0 else max(search.tried) > constraints.WIDE[1]


@pytest.mark.parametrize("shift", [0.01e-9, -0.1e-9, 0.1e-9], ids=["inside", "below", "above"])
def test_seeded_search_brackets_a_neighbouring_limit(shift):
    seed = 0.2e-9
    limit = seed + shift
    search = search_for(limit, (seed - constraints.NEAR, seed + constraints.NEAR), constraints.NEXT_STEPS)
    check_bracket(search, limit)


# The fourth window of a seeded search moving down reaches 1740 ps below its seed.
@pytest.mark.parametrize("shift, found", [(-1.70e-9, True), (-1.75e-9, False)], ids=["reached", "just out of reach"])
def test_seeded_search_moves_its_spare_windows_to_a_distant_limit(shift, found):
    seed = 1.5e-9
    search = search_for(seed + shift, (seed - constraints.NEAR, seed + constraints.NEAR), constraints.NEXT_STEPS)
    assert min(search.tried) == pytest.approx(seed - 1.74e-9, abs=1e-15)
    if found:
        check_bracket(search, seed + shift)
    else:
        with pytest.raises(ConstraintError, match="no bracket"):
            search.result()


def test_seeded_search_without_spare_windows_misses_a_distant_limit():
    seed = 1.5e-9
    search = search_for(seed - 1.0e-9, (seed - constraints.NEAR, seed + constraints.NEAR), constraints.NEXT_STEPS, spare=0)
    with pytest.raises(ConstraintError, match="no bracket"):
        search.result()


def test_bracket_found_late_is_still_narrowed():
    seed = 1.5e-9
    limit = seed - 1.0e-9
    search = search_for(limit, (seed - constraints.NEAR, seed + constraints.NEAR), constraints.NEXT_STEPS)
    check_bracket(search, limit)
    assert search.result()[1] < 320e-12 / (constraints.COPIES + 1) ** (constraints.NEXT_STEPS - 1) + 1e-15


@pytest.mark.parametrize("place", [0, 2, 3], ids=["bottom", "inner", "top"])
@pytest.mark.parametrize("hair", [1e-15, -1e-15], ids=["just above", "just below"])
def test_search_with_a_limit_a_hair_from_a_tried_offset(place, hair):
    limit = Search(constraints.LEAST, constraints.WIDE, constraints.FIRST_STEPS).offsets()[place] + hair
    check_bracket(search_for(limit), limit)


@pytest.mark.parametrize("limit", [np.inf, -np.inf], ids=["always fails", "always passes"])
def test_search_without_a_bracket_raises(limit):
    search = search_for(limit, steps=2, spare=0)
    with pytest.raises(ConstraintError, match="no bracket"):
        search.result()


def test_search_that_passes_at_the_least_offset_raises():
    with pytest.raises(ConstraintError, match="least offset"):
        search_for(-np.inf, steps=10)


# INTERNAL ENERGY
def test_falling_output_energy_keeps_no_cv2():
    energy = tables.internal_energy(2e-15, VDD, 70e-12, 10e-9, HEAVY, output_rises=False)
    assert energy >= 0
    assert energy == pytest.approx(2e-15 * VDD - 70e-12 * 10e-9, rel=1e-12)


def test_rising_output_energy_is_supply_energy_less_cv2():
    charge = HEAVY * VDD + 6e-15
    energy = tables.internal_energy(charge, VDD, 70e-12, 10e-9, HEAVY, output_rises=True)
    assert energy == pytest.approx(charge * VDD - 70e-12 * 10e-9 - HEAVY * VDD ** 2, rel=1e-9)


def fall_power_at_heaviest_load(path):
    """[(cell, output, related pin, when, value in pJ)] of every output fall_power entry at 300 fF."""
    found = []
    library = libread.read(path)
    for cell in library.all("cell"):
        for pin in cell.all("pin"):
            if pin.get("direction") != "output":
                continue
            for power in pin.all("internal_power"):
                first, second, rows = libread.table(power.first("fall_power"))
                column = second.index(0.3)
                found += [(cell.name, pin.name, power.get("related_pin"), power.get("when", ""), row[column]) for row in rows]
    return library, found


@pytest.mark.xfail(strict=True, reason="picsel_mux2i_1 Y fall_power at 300 fF is negative in both files (from A0 about "
                   "-3.3 fJ typical and -2.7 fJ slow, from A1 and S as well); the second simulation of the A0 edge also "
                   "draws -3.3 fJ from VDD, which fits A0 charging mid through the transmission gate with mid coupled to VDD")
@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: path.stem)
def test_output_fall_power_at_300ff_is_not_negative(path):
    _, found = fall_power_at_heaviest_load(path)
    assert found
    negative = [entry for entry in found if entry[-1] < 0]
    assert not negative, f"{len(negative)} negative entries, first {negative[0]}"


@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: path.stem)
def test_output_fall_power_at_300ff_has_no_cv2_taken_off(path):
    library, found = fall_power_at_heaviest_load(path)
    share = 0.3 * float(library.get("nom_voltage")) ** 2 / 10
    assert found
    assert all(entry[-1] > -share for entry in found), [entry for entry in found if entry[-1] <= -share][:3]


# QUIET TOGGLES
def test_quiet_toggle_from_the_power_up_state_is_measured():
    """picsel_icg_1's CLK rise from its power-up state is the first toggle of its schedule, right after the idle slot."""
    cell = cells.ICG
    schedule = Schedule(cell, 1e-9, tables.SLEWS[0], tables.REST)
    schedule.visit(tables.quiet_events(cell, "CLK"), tables.SLEWS[0])
    idle, first = schedule.steps[:2]
    assert not idle.event and first.event and first.before == cell.start()
    leak, charges = 1e-9, {"rise": 2e-15, "fall": 3e-15}
    time = np.linspace(0, schedule.end, 20001)
    current = np.full(time.shape, leak)
    for step in schedule.steps[1:]:
        inside = (time >= step.middle) & (time < step.middle + 0.1e-9)
        current[inside] += charges[step.event[2][2]] / 0.1e-9
    waves = Waves(time, {"i(vvdd_0)": -current, "v(gclk_0)": np.zeros(time.shape)})
    bench = SimpleNamespace(copies=[SimpleNamespace(loads={"GCLK": 1e-15})])
    found = tables.measure_row(cell, SimpleNamespace(vdd=VDD), bench, [[schedule]], [waves])
    for edge, charge in charges.items():
        energy, = found["quiet", "CLK", edge][0]["energy", 0]
        assert energy == pytest.approx(charge * VDD, rel=2e-3), edge


# BROKEN INPUTS
def test_spice_read_takes_a_good_file():
    waves = spice.read(CASES / "good.txt", ["v(q_0)", "i(vvdd_0)"], end=2e-9)
    assert waves.at("v(q_0)", 0.25e-9) == pytest.approx(0.3)


@pytest.mark.parametrize("name, problem", [
    ("garbled.txt", r"garbled\.txt:4: not a number in .*high"),
    ("truncated.txt", r"truncated\.txt stops at 1e-09 s, short of 2e-09 s"),
    ("cut.txt", r"cut\.txt:4: 2 columns, not 3"),
    ("columns.txt", r"columns\.txt has columns time v\(d_0\) i\(vvdd_0\), not time v\(q_0\) i\(vvdd_0\)"),
    ("absent.txt", r"ngspice wrote no .*absent\.txt"),
])
def test_spice_read_rejects_a_broken_file(name, problem):
    with pytest.raises(SimulationError, match=problem):
        spice.read(CASES / name, ["v(q_0)", "i(vvdd_0)"], end=2e-9)


def test_bench_without_netlist_raises(tmp_path, corner):
    with pytest.raises(SimulationError, match="no extracted netlist"):
        Bench(cells.LATP, tmp_path / "picsel_latp_1.spice", corner)


def test_command_without_netlist_exits_with_an_error(tmp_path):
    empty = tmp_path / "netlists"
    empty.mkdir()
    done = subprocess.run([sys.executable, "-m", "picsel.characterise", str(tmp_path / "out"), "picsel_latp_1",
                           "--netlists", str(empty), "--lef", "lef", "--runs", str(tmp_path / "runs")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1, done.stderr
    assert "no extracted netlist" in done.stderr
    assert not list(tmp_path.glob("out/*.lib"))


def test_spice_run_raises_on_a_deck_error(tmp_path, corner):
    body = '.include "absent_cell.spice"\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\nquit\n.endc'
    with pytest.raises(SimulationError, match=r"absent_cell\.spice"):
        spice.run(tmp_path, "broken", corner, body)
