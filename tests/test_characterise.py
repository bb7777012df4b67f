import itertools
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from picsel import libread, sim
from picsel.characterise import cells, constraints, liberty, tables
from picsel.characterise.bench import Bench
from picsel.characterise.schedule import Schedule
from picsel.characterise.constraints import ConstraintError, Observation
from picsel.sim import SimulationError, Waves

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "spice"
LIBRARIES = [ROOT / "lib" / "picsel_typ_1p20V_25C.lib", ROOT / "lib" / "picsel_slow_1p08V_125C.lib"]
HEAVY = 0.3e-12
VDD = 1.2


@pytest.fixture(scope="module")
def corner():
    return sim.load_corners(ROOT / "signoff" / "picsel.limits.toml")["typ_1p20V_25C"]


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
    found = liberty.arc_tables(cells.MUX2I, side_state_rows(arc, "rise", larger_first), arc, "rise")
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
    """[(cell, output, related pin, when, value in pJ, load in pF)] of every output fall_power entry at the heaviest
    load of its table, 300 fF on the kit's index."""
    found = []
    library = libread.read(path)
    for cell in library.all("cell"):
        for pin in cell.all("pin"):
            if pin.get("direction") != "output":
                continue
            for power in pin.all("internal_power"):
                first, second, rows = libread.table(power.first("fall_power"))
                found += [(cell.name, pin.name, power.get("related_pin"), power.get("when", ""), row[-1], second[-1])
                          for row in rows]
    return library, found


@pytest.mark.xfail(strict=True, reason="picsel_mux2i_1 Y fall_power at 300 fF is negative in both files (from A0 about "
                   "-3.3 fJ typical and -2.7 fJ slow, from A1 and S as well); the second simulation of the A0 edge also "
                   "draws -3.3 fJ from VDD, which fits A0 charging mid through the transmission gate with mid coupled to VDD")
@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: path.stem)
def test_output_fall_power_at_300ff_is_not_negative(path):
    _, found = fall_power_at_heaviest_load(path)
    assert found
    negative = [entry for entry in found if entry[-2] < 0]
    assert not negative, f"{len(negative)} negative entries, first {negative[0]}"


@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: path.stem)
def test_output_fall_power_at_300ff_has_no_cv2_taken_off(path):
    library, found = fall_power_at_heaviest_load(path)
    volts = float(library.get("nom_voltage"))
    assert found
    taken = [entry for entry in found if entry[-2] <= -entry[-1] * volts ** 2 / 10]
    assert not taken, taken[:3]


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
    leakages = {key: leak * VDD for key in cell.states()}
    found = tables.measure_row(cell, SimpleNamespace(vdd=VDD), bench, [[schedule]], [waves], leakages)
    for edge, charge in charges.items():
        energy, = found["quiet", "CLK", edge][0]["energy", 0]
        assert energy == pytest.approx(charge * VDD, rel=2e-3), edge


# BROKEN INPUTS
def test_spice_read_takes_a_good_file():
    waves = sim.read(CASES / "good.txt", ["v(q_0)", "i(vvdd_0)"], end=2e-9)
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
        sim.read(CASES / name, ["v(q_0)", "i(vvdd_0)"], end=2e-9)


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
        sim.run(tmp_path, "broken", corner, body)


# LIBERTY CONSTRAINT TABLES
@pytest.mark.parametrize("first, second", [(61.8e-12, 63.1e-12), (63.1e-12, 61.8e-12)], ids=["larger second", "larger first"])
def test_pulse_width_keeps_the_larger_of_its_two_stored_levels(first, second):
    races = [race for race in cells.LATP.races if race.kind == "pulse" and race.pin == "GATE"]
    values = {races[0]: {(slew, slew): first for slew in constraints.CONSTRAINT_SLEWS},
              races[1]: {(slew, slew): second for slew in constraints.CONSTRAINT_SLEWS}}
    found = liberty.constraint_tables(races, values)
    assert list(found) == ["rise"]
    assert found["rise"] == [max(first, second)] * 3


def test_setup_grid_is_constrained_slew_by_related_slew_with_rise_first():
    races = [race for race in cells.LATP.races if race.kind == "setup"][::-1]
    slews = constraints.CONSTRAINT_SLEWS
    values = {race: {(pin, related): (1 if race.edge == "rise" else -1) * (pin * 1e3 + related)
                     for pin in slews for related in slews} for race in races}
    found = liberty.constraint_tables(races, values)
    assert list(found) == ["rise", "fall"]
    assert found["rise"][2][0] == pytest.approx(slews[2] * 1e3 + slews[0])
    assert found["fall"][0][2] == pytest.approx(-(slews[0] * 1e3 + slews[2]))


# ROWS
def test_each_load_has_a_bench_whose_slots_settle_that_load(tmp_path, corner):
    netlist = ROOT / "build" / "extracted" / "picsel_latp_1.spice"
    if not netlist.is_file():
        pytest.fail(f"no extracted netlist {netlist}; run make extract first")
    benches = tables.row_benches(cells.LATP, corner, "D", netlist)
    assert [number for _, number, _ in benches] == list(range(len(tables.LOADS) + 1))
    for bench, number, schedules in benches:
        load = tables.LOADS[0] if number == len(tables.LOADS) else tables.LOADS[number]
        assert [copy.loads["Q"] for copy in bench.copies] == [load]
        assert len(schedules) == len(tables.SLEWS) and all(schedule.settle == tables.settle_time([load]) for schedule, in schedules)
    light, heavy = benches[0][2][0][0], benches[len(tables.LOADS) - 1][2][0][0]
    assert light.end < heavy.end
    quiet = benches[-1][2][0][0]
    assert all(step.event[2][0] == "quiet" for step in quiet.steps if step.event)


def test_slot_energy_takes_leakage_from_the_operating_points_of_its_two_states():
    cell = cells.LATP
    schedule = Schedule(cell, 1e-9, tables.SLEWS[0], tables.REST)
    schedule.visit([(key, pin, ("arc", pin)) for key, pin, _ in tables.quiet_events(cell, "D")[:1]], tables.SLEWS[0])
    step = schedule.steps[-1]
    time = np.linspace(0, schedule.end, 2001)
    waves = Waves(time, {"i(vvdd_0)": np.full(time.shape, -1e-6)})
    leakages = {step.before: 2e-9, step.after: 4e-9}
    charge, power, duration = tables.supply_energy(waves, 0, step, leakages)
    assert charge == pytest.approx(1e-6 * (step.end - step.start), rel=1e-9)
    assert power == pytest.approx(3e-9)
    assert duration == pytest.approx(step.end - step.start)
    with pytest.raises(tables.MeasureError, match="no leakage"):
        tables.supply_energy(waves, 0, step, {step.before: 2e-9})


@pytest.mark.parametrize("level, volts, settled", [(1, 1.141, True), (1, 1.139, False), (0, 0.059, True),
                                                   (0, 0.061, False), (0, -0.061, False)])
def test_a_slot_must_end_within_five_percent_of_its_level(level, volts, settled):
    step = SimpleNamespace(pin="D", end=2e-9)
    schedule = SimpleNamespace(steps=[step], expected=lambda _: {"Q": level})
    waves = SimpleNamespace(at=lambda name, time: volts if (name, time) == ("v(q_0)", 2e-9) else None)
    if settled:
        tables.check_settled(waves, schedule, cells.LATP, [0], 1.2)
    else:
        with pytest.raises(tables.MeasureError, match="not"):
            tables.check_settled(waves, schedule, cells.LATP, [0], 1.2)


# LEDGER
def test_ledger_totals_by_cell_and_in_all():
    ledger = sim.Ledger()
    ledger.add(3, 1500.0, 2.0, "picsel_latp_1")
    ledger.add(1, 250.0, 0.5, "picsel_mux2i_1")
    ledger.add(2, 500.0, 1.0, "picsel_latp_1")
    assert ledger.totals("picsel_latp_1") == (2, 5, 2000.0, 3.0)
    assert ledger.totals("picsel_mux2i_1") == (1, 1, 250.0, 0.5)
    assert ledger.totals("picsel_icg_1") == (0, 0, 0, 0)
    assert ledger.totals() == (3, 6, 2250.0, 3.5)


# CLOCK SWITCH FROM A SET STATE
# Latch instances of picsel_clksw_1 and their storage nets, as the switch's netlist names them.
SWITCH_LATCHES = {"M0": "xmaster0", "Q0": "xslave0", "Q0S": "xsettle0", "M1": "xmaster1", "Q1": "xslave1", "Q1S": "xsettle1"}


def expected_levels(path):
    """(net, level) that put path 0 or path 1 on, every latch of the other path cleared."""
    found = []
    for name, instance in SWITCH_LATCHES.items():
        stored = int(name[1] == str(path))
        found += [(f"{instance}_qint", stored), (f"{instance}_qint_b", 1 - stored)]
    return sorted(found)


@pytest.mark.parametrize("path", [0, 1])
def test_switch_set_state_levels_for_each_settled_selection(path):
    cell = cells.CLKSW
    chosen = [key for key in cell.states() if cell.unpack(key)[0]["S"] == path]
    assert len(chosen) == 4 and all(cell.unpack(key)[0]["RESET_B"] == 1 for key in chosen)
    for key in chosen:
        assert sorted(cell.storage_levels(cell.unpack(key)[1])) == expected_levels(path)
        assert cell.shown(*cell.unpack(key))["Y"] == cell.unpack(key)[0][f"CLK{path}"]


def test_switch_rows_start_at_their_set_state_with_ic(tmp_path, corner):
    netlist = ROOT / "build" / "extracted" / "picsel_clksw_1.spice"
    if not netlist.is_file():
        pytest.fail(f"no extracted netlist {netlist}; run make extract first")
    benches = tables.row_benches(cells.CLKSW, corner, "CLK1", netlist)
    arcs = benches[0][0]
    assert sorted(line for line in arcs.extra if line.startswith(".ic")) == sorted(
        f".ic v(x0.{net})={level * corner.vdd:g}" for net, level in expected_levels(1))
    first = benches[0][2][0][0]
    assert first.first in cells.CLKSW.states() and cells.CLKSW.unpack(first.first)[0]["S"] == 1


def test_switch_clear_toggles_each_take_a_copy_of_their_own(corner):
    netlist = ROOT / "build" / "extracted" / "picsel_clksw_1.spice"
    if not netlist.is_file():
        pytest.fail(f"no extracted netlist {netlist}; run make extract first")
    benches = tables.row_benches(cells.CLKSW, corner, "RESET_B", netlist)
    _, loads = tables.grid(cells.CLKSW, "RESET_B")
    assert [len(bench.copies) for bench, _, _ in benches] == [4] * len(loads)
    for bench, _, schedules in benches:
        for run in schedules:
            assert all(len([step for step in schedule.steps if step.event]) == 1 for schedule in run)


@pytest.mark.parametrize("change", ["missing", "two", "none"])
def test_switch_set_state_with_a_missing_or_garbled_level_fails(change, corner):
    state = dict(cells.SELECTED[0])
    if change == "missing":
        del state["Q1S"]
    else:
        state["Q0"] = {"two": 2, "none": None}[change]
    with pytest.raises(cells.CellError, match="no level"):
        cells.CLKSW.storage_levels(state)
    netlist = ROOT / "build" / "extracted" / "picsel_clksw_1.spice"
    if not netlist.is_file():
        pytest.fail(f"no extracted netlist {netlist}; run make extract first")
    bench = Bench(cells.CLKSW, netlist, corner)
    bench.add({"Y": 1e-15})
    with pytest.raises(cells.CellError):
        bench.preset(0, state, ".ic")
    assert not bench.extra


def test_switch_toggle_that_leaves_the_set_states_takes_the_leakage_before_it():
    cell = cells.CLKSW
    key = next(key for key in cell.states() if cell.unpack(key)[0] == {"CLK0": 1, "CLK1": 0, "S": 0, "RESET_B": 1})
    schedule = Schedule(cell, 1e-9, tables.SLEWS[0], tables.REST, key)
    schedule.toggle("RESET_B", tables.SLEWS[0], ("arc",))
    step = schedule.steps[-1]
    assert step.after not in cell.states()
    time = np.linspace(0, schedule.end, 2001)
    waves = Waves(time, {"i(vvdd_0)": np.full(time.shape, -1e-6)})
    _, power, _ = tables.supply_energy(waves, 0, step, {key: 2e-9}, set(cell.states()))
    assert power == pytest.approx(2e-9)
    with pytest.raises(tables.MeasureError, match="no leakage"):
        tables.supply_energy(waves, 0, step, {key: 2e-9})


def test_switch_statetable_gives_the_model_next_state_in_exactly_one_row():
    cell = cells.CLKSW
    rows = liberty.statetable_rows(cell)
    width = len(cell.inputs)
    for bits in itertools.product((0, 1), repeat=width + len(cell.state)):
        letters = ["LH"[bit] for bit in bits]
        matching = [row for row in rows if all(want in ("-", have) for want, have in zip((row[0] + " " + row[1]).split(), letters))]
        assert len(matching) == 1, f"{letters}: {len(matching)} rows"
        state = dict(zip(cell.state, bits[width:]))
        following = cell.next_state(dict(zip(cell.inputs, bits[:width])), state)
        given = [state[name] if letter == "N" else "LH".index(letter) for name, letter in zip(cell.state, matching[0][2].split())]
        assert given == [following[name] for name in cell.state]


# DUAL-RAIL INPUTS
def extracted(name):
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    if not netlist.is_file():
        pytest.fail(f"no extracted netlist {netlist}; run make extract first")
    return netlist


def test_dual_rail_cell_lists_each_complement_after_its_input():
    assert cells.CPLMUX2.pins == ("A0", "A0_N", "A1", "A1_N", "S", "S_N")
    assert cells.MUX2I.pins == cells.MUX2I.inputs
    assert cells.CPLMUX2.levels_of_pins({"A0": 1, "A1": 0, "S": 1}) == {"A0": 1, "A0_N": 0, "A1": 0, "A1_N": 1, "S": 1, "S_N": 0}


def test_complement_sources_are_the_inverse_of_their_inputs(corner):
    bench = Bench(cells.CPLMUX2, extracted("picsel_cplmux2_1"), corner)
    bench.add({"X": 1e-15, "X_N": 1e-15})
    rising = [(0.0, 0.0), (1e-9, 0.0), (1.1e-9, VDD)]
    bench.run(2e-9, [{"A0": rising, "A1": [(0.0, VDD)], "S": [(0.0, 0.0)]}])
    bench.run(2e-9, [{"A0": [(0.0, VDD)], "A1": [(0.0, VDD)], "S": [(0.0, 0.0)]}])
    lines = bench.circuit()
    assert "va0_n_0 a0_n_0 0 pwl(0 1.2 1e-09 1.2 1.1e-09 0)" in lines
    assert "va1_n_0 a1_n_0 0 pwl(0 0)" in lines
    assert "vs_n_0 s_n_0 0 pwl(0 1.2)" in lines
    deck = bench.deck("row")
    assert "alter @va0_n_0[pwl] = [ 0 0 ]" in deck
    assert "alter @va1_n_0" not in deck
    assert "i(va0_n_0)" in bench.probes() and "v(x_n_0)" in bench.probes()


def test_one_toggle_measures_the_arcs_of_both_outputs(corner):
    benches = tables.row_benches(cells.CPLMUX2, corner, "A0", extracted("picsel_cplmux2_1"))
    schedule = benches[0][2][0][0]
    measured = [step for step in schedule.steps if step.event]
    assert len(measured) == 4
    for step in measured:
        outputs = sorted(label[1].output for label in tables.labels(step.event))
        assert outputs == ["X", "X_N"]


def test_events_of_a_single_output_keep_their_label():
    events = [("key", "A0", ("arc", "first", "rise")), ("other", "A0", ("arc", "first", "fall"))]
    assert tables.together(events) == events
    joined = tables.together(events + [("key", "A0", ("arc", "second", "fall"))])
    assert joined[0] == ("key", "A0", (("arc", "first", "rise"), ("arc", "second", "fall")))
    assert tables.labels(joined[0]) == joined[0][2] and tables.labels(joined[1]) == (joined[1][2],)


@pytest.mark.parametrize("loads", [{"X": 1e-15, "X_N": 5e-15}, {"X": 5e-15, "X_N": 1e-15}])
def test_toggle_energy_takes_off_the_load_of_the_output_that_rises(loads):
    cell = cells.CPLMUX2
    schedule = Schedule(cell, 1e-9, tables.SLEWS[0], tables.REST)
    schedule.toggle("A0", tables.SLEWS[0])
    rise = schedule.steps[-1]
    schedule.toggle("A0", tables.SLEWS[0])
    fall = schedule.steps[-1]
    assert tables.rising_load(cell, loads, rise) == loads["X"]
    assert tables.rising_load(cell, loads, fall) == loads["X_N"]
    schedule.toggle("A1", tables.SLEWS[0])
    assert tables.rising_load(cell, loads, schedule.steps[-1]) == 0


def test_leakage_states_name_every_pin():
    key = cells.CPLMUX2.key({"A0": 1, "A1": 0, "S": 1}, {})
    assert liberty.state_when(cells.CPLMUX2, key) == "A0&!A0_N&!A1&A1_N&S&!S_N"


def timing_groups(library, cell_name, output):
    cell = library.find("cell", cell_name)
    return cell.find("pin", output).all("timing")


@pytest.mark.parametrize("path", LIBRARIES, ids=["typ", "slow"])
def test_complement_arcs_repeat_their_inputs_tables_with_the_opposite_sense(path):
    library = libread.read(path)
    flipped = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
    for output in ("X", "X_N"):
        groups = timing_groups(library, "picsel_cplmux2_1", output)
        by_pin = {(group.get("related_pin").strip('"'), group.get("when", "")): group for group in groups}
        assert len(by_pin) == 16 // 2
        for (pin, when), group in by_pin.items():
            if pin.endswith("_N"):
                continue
            twin = by_pin[pin + "_N", when]
            assert twin.get("timing_sense") == flipped[group.get("timing_sense")]
            for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                assert libread.table(twin.first(table)) == libread.table(group.first(table))


@pytest.mark.parametrize("path", LIBRARIES, ids=["typ", "slow"])
def test_toggle_energy_is_given_once_on_the_first_output_and_the_input(path):
    cell = libread.read(path).find("cell", "picsel_cplmux2_1")
    related = {output: [group.get("related_pin").strip('"') for group in cell.find("pin", output).all("internal_power")]
               for output in ("X", "X_N")}
    assert sorted(related["X"]) == ["A0", "A1", "S", "S"]
    assert related["X_N"] == []
    for pin in ("A0_N", "A1_N", "S_N"):
        assert cell.find("pin", pin).all("internal_power") == []
        assert float(cell.find("pin", pin).get("capacitance")) > 0
