import math
from pathlib import Path

import pytest

from picsel import libread, sim
from picsel.characterise.cells import CLKSW
from picsel.characterise import tables
from picsel.characterise.tables import LOADS, SLEWS, grid
from picsel.measure import interpolation

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "liberty" / "clksw_interpolation.lib"
NETLIST = ROOT / "build" / "extracted" / "picsel_clksw_1.spice"
REPORT = ROOT / "build" / "interpolation" / "picsel_clksw_1.txt"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
RELATED = ("CLK0", "CLK1", "RESET_B")
DATASHEET = (SLEWS[1], LOADS[1])  # 96.6 ps and 23.4 fF, where the datasheet and the specify delays read the tables


def arc(related):
    return next(found for found in CLKSW.arcs if found.related == related)


@pytest.fixture(scope="module")
def case():
    return libread.read(CASE)


def variant(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new, 1))
    return libread.read(path)


# INTERPOLATION AS A TIMER READS IT
def test_middle_of_a_table_is_the_mean_of_its_four_entries(case):
    value = interpolation.expected(case, CLKSW, arc("CLK0"), "rise", "delay", 0.3297e-9, 0.0545e-12)
    assert value == pytest.approx(0.4e-9, rel=1e-9)


def test_a_point_off_the_middle_matches_a_hand_bilinear_reading(case):
    # slew share (96.6 - 18.6) / (640.8 - 18.6), load share (23.4 - 1) / (108 - 1)
    down, across = 78.0 / 622.2, 22.4 / 107.0
    top, bottom = 0.2 + 0.4 * across, 0.4 + 0.4 * across
    hand = (top + (bottom - top) * down) * 1e-9
    assert interpolation.expected(case, CLKSW, arc("CLK0"), "fall", "delay", 96.6e-12, 23.4e-15) == pytest.approx(hand, rel=1e-9)


def test_transitions_and_the_clear_arc_read_their_own_tables(case):
    assert interpolation.expected(case, CLKSW, arc("CLK1"), "rise", "slew", 18.6e-12, 1e-15) == pytest.approx(0.05e-9)
    assert interpolation.expected(case, CLKSW, arc("CLK1"), "fall", "slew", 18.6e-12, 1e-15) == pytest.approx(0.06e-9)
    assert interpolation.expected(case, CLKSW, arc("RESET_B"), "fall", "delay", 640.8e-12, 108e-15) == pytest.approx(0.9e-9)


def test_middles_of_a_grid():
    found = interpolation.middles((1.0, 3.0, 7.0), (10.0, 20.0))
    assert found == [(2.0, 15.0), (5.0, 15.0)]


# JUDGING
def judged(library, related, edge, point, delay, slew):
    rows = interpolation.judge(library, CLKSW, {(arc(related), edge, *point): {"delay": delay, "slew": slew}})
    return {row[2]: row[-1] for row in rows}


@pytest.mark.parametrize("delay, passes", [(104.9e-12, True), (105.1e-12, False), (95.1e-12, True), (94.9e-12, False)])
def test_five_percent_of_the_table_either_way(case, delay, passes):
    assert judged(case, "CLK0", "rise", (18.6e-12, 1e-15), delay, 50e-12)["delay"] is passes


@pytest.mark.parametrize("slew, passes", [(52.4e-12, True), (52.6e-12, False), (47.6e-12, True), (47.4e-12, False)])
def test_slews_are_judged_as_well(case, slew, passes):
    assert judged(case, "CLK0", "rise", (18.6e-12, 1e-15), 100e-12, slew)["slew"] is passes


@pytest.mark.parametrize("delay, passes", [(21.9e-12, True), (22.1e-12, False), (18.1e-12, True), (17.9e-12, False)])
def test_two_picoseconds_where_five_percent_is_less(tmp_path, delay, passes):
    library = variant(tmp_path, 'values ("0.1, 0.5", "0.3, 0.7")', 'values ("0.02, 0.5", "0.3, 0.7")')
    assert judged(library, "CLK0", "rise", (18.6e-12, 1e-15), delay, 50e-12)["delay"] is passes


def test_allowance_is_the_greater_of_the_two():
    assert interpolation.allowed(20e-12) == pytest.approx(2e-12)
    assert interpolation.allowed(-200e-12) == pytest.approx(10e-12)


@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_slowest_side_state_is_kept_in_either_order(values):
    found = interpolation.slowest({"point": {"delay": values, "slew": values[::-1]}})
    assert found == {"point": {"delay": 2.0, "slew": 2.0}}


def test_every_bench_has_a_folder_of_its_own_and_the_rows_copies(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"no extracted netlist {NETLIST}; run make extract first")
    known = sim.load_corners()
    corners = [known[name] for name in CORNERS]
    points = [DATASHEET, (SLEWS[0], LOADS[0]), (SLEWS[1], LOADS[0]), DATASHEET]
    jobs = interpolation.decks(CLKSW, corners, NETLIST, RELATED, points, tmp_path)
    # the rows' benches of the first load, without the quiet toggles' bench
    benches = [bench for pin in RELATED for bench, number, _ in tables.row_benches(CLKSW, corners[0], pin, NETLIST)
               if number == 0]
    assert len(jobs) == len(corners) * 3 * len(benches)
    assert len({job[3] for job in jobs}) == len(jobs)
    assert sorted(len(job[0].copies) for job in jobs) == sorted(len(bench.copies) for bench in benches * len(corners) * 3)
    for bench, schedules, (slew, load), _ in jobs:
        assert all(copy.loads == {"Y": load} for copy in bench.copies)
        assert {step.slew for schedule in schedules for step in schedule.steps if step.event} == {slew}


# MISSING AND GARBLED INPUT
def test_a_point_outside_the_table_fails(case):
    with pytest.raises(libread.LibertyError, match="does not reach"):
        interpolation.expected(case, CLKSW, arc("CLK0"), "rise", "delay", 700e-12, 23.4e-15)


@pytest.mark.parametrize("old, new, related, figure, message", [
    ('related_pin : "CLK1";', 'related_pin : "S";', "CLK1", "delay", "0 combinational timing groups of Y from CLK1"),
    ('related_pin : "CLK1";\n        timing_sense : positive_unate;\n        timing_type : combinational;\n        when : "S";',
     'related_pin : "CLK0";\n        timing_sense : positive_unate;\n        timing_type : combinational;\n        when : "!S";',
     "CLK0", "delay", "2 combinational timing groups"),
    ("rise_transition (delay_2x2)", "rise_power (delay_2x2)", "CLK0", "slew", "no rise_transition"),
], ids=["no timing group", "two timing groups", "no table"])
def test_a_missing_or_doubled_group_fails(tmp_path, old, new, related, figure, message):
    library = variant(tmp_path, old, new)
    with pytest.raises(interpolation.InterpolationError, match=message):
        interpolation.expected(library, CLKSW, arc(related), "rise", figure, 18.6e-12, 1e-15)


@pytest.mark.parametrize("old, new", [('time_unit : "1ns";', 'time_unit : "1ps";'), ('time_unit : "1ns";', ''),
                                      ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);"),
                                      ("capacitive_load_unit (1, pf);", "")])
def test_other_or_missing_units_fail(tmp_path, old, new):
    library = variant(tmp_path, old, new)
    with pytest.raises(interpolation.InterpolationError, match="units"):
        interpolation.expected(library, CLKSW, arc("CLK0"), "rise", "delay", 18.6e-12, 1e-15)


def test_a_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(CASE.read_text().replace('values ("0.1, 0.5", "0.3, 0.7")', 'values ("0.1, 0.5", "0.3")', 1))
    with pytest.raises(libread.LibertyError, match="rows of"):
        interpolation.expected(libread.read(path), CLKSW, arc("CLK0"), "rise", "delay", 18.6e-12, 1e-15)


def test_a_missing_netlist_fails(tmp_path, case):
    corner = sim.load_corners()["typ_1p20V_25C"]
    with pytest.raises(sim.SimulationError, match="no extracted netlist"):
        interpolation.run(CLKSW, [corner], tmp_path / "none.spice", {corner.name: case}, ["CLK0"], [DATASHEET], tmp_path)


@pytest.mark.parametrize("argv", [
    ["picsel_clksw_1", "--corner", "typ_1p20V_25C", "lib/none.lib", "--related", "CLK0", "--point", "96.6", "23.4"],
    ["picsel_clksw_1", "--corner", "typ_1p20V_25C", str(CASE), "--related", "CLK0"],
    ["picsel_clksw_1", "--corner", "nokit_typ", str(CASE), "--related", "CLK0", "--point", "96.6", "23.4"],
    ["picsel_clksw_1", "--corner", "typ_1p20V_25C", str(CASE), "--related", "D", "--point", "96.6", "23.4"],
])
def test_the_command_fails_on_a_missing_or_wrong_input(argv, tmp_path):
    assert interpolation.main(argv + ["--folder", str(tmp_path)]) == 1


# THE SWITCH'S LIBERTY BETWEEN ITS POINTS
@pytest.fixture(scope="module")
def switch(tmp_path_factory):
    """Judged rows of picsel_clksw_1's arcs at both corners: at the datasheet's point, at the first grid point and at
    the middle of every cell of its grid, each the slowest of its side states."""
    if not NETLIST.is_file():
        pytest.fail(f"no extracted netlist {NETLIST}; run make extract first")
    known = sim.load_corners()
    corners = [known[name] for name in CORNERS]
    libraries = {name: libread.read(ROOT / "lib" / f"picsel_{name}.lib") for name in CORNERS}
    slews, loads = grid(CLKSW, "CLK0")
    assert all(grid(CLKSW, pin) == (slews, loads) for pin in RELATED)
    chosen = [DATASHEET, (slews[0], loads[0])] + interpolation.middles(slews, loads)
    found, work = interpolation.run(CLKSW, corners, NETLIST, libraries, RELATED, chosen,
                                    tmp_path_factory.mktemp("interpolation"), sim.cores())
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(interpolation.report(found, work) + "\n")
    return found


def rows_at(found, corner, point, related=RELATED):
    rows = [row for row in found[corner] if math.isclose(row[3], point[0]) and math.isclose(row[4], point[1])
            and row[0].related in related]
    assert rows
    return rows


def failures(rows):
    return [f"{row[0].related} {row[1]} {row[2]}: {row[5] * 1e12:.1f} ps simulated, {row[6] * 1e12:.1f} ps from the tables"
            for row in rows if not row[-1]]


@pytest.mark.parametrize("corner", CORNERS)
def test_clock_arcs_at_the_datasheet_point(switch, corner):
    assert not failures(rows_at(switch, corner, DATASHEET, ("CLK0", "CLK1")))


@pytest.mark.parametrize("corner", CORNERS)
def test_bench_reproduces_the_first_grid_point_to_a_percent(switch, corner):
    slews, loads = grid(CLKSW, "CLK0")
    for row in rows_at(switch, corner, (slews[0], loads[0])):
        assert abs(row[5] - row[6]) <= 0.01 * row[6], failures([row[:-1] + (False,)])


@pytest.mark.parametrize("corner", CORNERS)
def test_every_middle_of_the_grid(switch, corner):
    slews, loads = grid(CLKSW, "CLK0")
    found = [failure for point in interpolation.middles(slews, loads) for failure in failures(rows_at(switch, corner, point))]
    assert not found
