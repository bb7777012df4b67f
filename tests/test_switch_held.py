import shutil

import numpy as np
import pytest

from picsel import libread, sim
from picsel.measure import pulses
from picsel.measure import switch_held as bench
from picsel.measure.switch_held import BenchError, Held
from tests.conftest import ROOT
from tests.test_switch_phase import netlist, typical  # noqa: F401 (the same switch netlist and corner)

LIBERTY = ROOT / "lib" / "picsel_typ_1p20V_25C.lib"
VDD = 1.2
STEP = 2e-12
EDGE = 20e-12


# SYNTHETIC WAVES
def square(time, period, fall, start=0.0):
    """A clock at the cell that falls at fall + n periods and rises half a period later, with straight edges."""
    edges = []
    moment = fall - np.ceil((fall - start) / period) * period
    while moment < time[-1] + period:
        edges += [(moment, 0.0), (moment + period / 2, VDD)]
        moment += period
    return levels(time, edges, VDD if ((start - fall) % period) >= period / 2 else 0.0)


def levels(time, edges, first):
    """A wave that starts at first and moves to each (time, level), with straight edges of EDGE."""
    points, level = [(time[0], first)], first
    for moment, target in sorted(edges):
        if moment <= time[0]:
            level = target
            points = [(time[0], level)]
            continue
        points += [(moment - EDGE / 2, level), (moment + EDGE / 2, target)]
        level = target
    points.append((time[-1] + 1e-9, level))
    xs, ys = zip(*points)
    return np.interp(time, xs, ys)


def case_wave(case, output_edges):
    time = np.arange(0, bench.case_end(case) + STEP / 2, STEP)
    offsets = [0.0, 0.0]
    offsets[case.old], offsets[case.new] = case.fall, case.other_fall
    clocks = tuple(square(time, bench.PERIODS[clock], offsets[clock]) for clock in (0, 1))
    return {"time": time, "clocks": clocks, "y": levels(time, output_edges, 0.0), "inner": {}}


def old_pulses(case, count):
    """Output edges of the old clock's high phases from its fall, count of them."""
    period = bench.PERIODS[case.old]
    edges = [(case.fall, 0.0)]
    for number in range(count):
        rise = case.fall + period / 2 + number * period
        edges += [(rise, VDD), (rise + period / 2, 0.0)]
    return edges


# DIP CASES
def test_dip_window_just_inside_half_the_low_phase_is_built():
    top = bench.half_low(0)
    case = bench.dip_case(0, (bench.DIP_FROM, top - 1e-12), 0.5)
    assert case.element == pytest.approx((case.fall + bench.DIP_FROM, case.fall + top - 1e-12))
    assert case.element[0] < case.other_fall < case.element[1]


@pytest.mark.parametrize("window", [(bench.DIP_FROM, bench.half_low(0) + 1e-12), (bench.DIP_FROM - 1e-12, 0.4e-9)])
def test_dip_window_past_its_bounds_fails(window):
    with pytest.raises(BenchError):
        bench.dip_case(0, window, 0.5)


@pytest.mark.parametrize("old", [0, 1])
def test_every_dip_window_holds_a_fall_of_the_other_clock(old):
    chosen = [case for case in bench.cases("dip") if case.old == old]
    assert len(chosen) == bench.DIP_WINDOWS * len(bench.OTHER_AT)
    assert max(case.element[1] - case.fall for case in chosen) == pytest.approx(bench.half_low(old))
    for case in chosen:
        assert case.element[0] < case.other_fall < case.element[1]
        assert case.fall < case.s_change < case.element[0]


def test_merged_pulse_of_both_clocks_counts():
    case = bench.dip_case(0, bench.dip_windows(0)[-1], 0.9)
    period = bench.PERIODS[1]
    merged = [(case.fall, 0.0), (case.fall + bench.PERIODS[0] / 2, VDD), (case.other_fall + period, 0.0)]
    verdict = bench.judge_y(case, case_wave(case, merged), VDD)
    assert verdict.errors >= 1
    assert any("clock" in words for _, words in verdict.findings)


def test_one_last_pulse_of_the_old_clock_is_clean():
    case = bench.dip_case(0, bench.dip_windows(0)[-1], 0.9)
    verdict = bench.judge_y(case, case_wave(case, old_pulses(case, 1)), VDD)
    assert verdict.errors == 0
    assert bench.clean(verdict)


def test_second_pulse_of_the_old_clock_counts():
    case = bench.dip_case(0, bench.dip_windows(0)[-1], 0.9)
    verdict = bench.judge_y(case, case_wave(case, old_pulses(case, 2)), VDD)
    assert verdict.errors >= 1


# HELD MASTERS
TAU = 45e-12


def held_wave(case, balance=0.56, level_error=0.0, sense=0, tau=TAU):
    """qint and qint_b joined OFFSET apart at balance (shifted by level_error) until the release, then apart as
    exp(t / tau) in the given sense."""
    time = np.arange(0, bench.case_end(case) + STEP / 2, STEP)
    wave = case_wave(case, old_pulses(case, 1))
    release = case.element[1]
    middle = np.full(time.shape, balance + level_error)
    gap = np.full(time.shape, -bench.OFFSET)
    after = time > release
    gap[after] = -bench.OFFSET * np.exp((time[after] - release) / tau)
    if sense:
        gap[after] = -gap[after]
    gap = np.clip(gap, -VDD, VDD)
    wave["qint"] = np.clip(middle + gap / 2, 0, VDD)
    wave["qint_b"] = np.clip(middle - gap / 2, 0, VDD)
    return wave


@pytest.fixture
def no_y(monkeypatch):
    monkeypatch.setattr(bench, "judge_y", lambda case, wave, vdd: pulses.Verdict())


def held_pairs(changes=None, old=0):
    """(case, wave) of each release of path old; changes maps a release index to held_wave's arguments."""
    found = []
    for index, share in enumerate(bench.releases(old)):
        case = bench.held_case(old, share)
        found.append((case, held_wave(case, **(changes or {}).get(index, {}))))
    return found


def test_releases_at_balance_in_the_offsets_sense_pass(no_y):
    balance, items = bench.judge_held(held_pairs(), VDD)
    assert balance == pytest.approx(0.56 - bench.OFFSET / 2)
    assert all(item.sense == 0 for item in items)
    assert np.median([item.tau for item in items if np.isfinite(item.tau)]) == pytest.approx(TAU, rel=0.02)


def test_copy_released_off_balance_fails(no_y):
    with pytest.raises(BenchError, match="past the margin"):
        bench.judge_held(held_pairs({0: {"level_error": bench.MARGIN + 0.005}}), VDD)


def test_copy_released_just_inside_the_margin_passes(no_y):
    bench.judge_held(held_pairs({0: {"level_error": bench.MARGIN - 0.005}}), VDD)


def test_copy_resolving_the_other_way_fails(no_y):
    with pytest.raises(BenchError, match="against its offset"):
        bench.judge_held(held_pairs({2: {"sense": 1}}), VDD)


def test_copy_that_never_resolves_fails(no_y):
    with pytest.raises(BenchError, match="undecided"):
        bench.judge_held(held_pairs({1: {"tau": 10e-9}}), VDD)


def test_no_held_copy_fails():
    with pytest.raises(BenchError):
        bench.judge_held([], VDD)


def held_item(share, clean_y):
    verdict = pulses.Verdict()
    if not clean_y:
        verdict.note("runts", 1e-9, "output rose past 10% and fell back")
    return Held(bench.held_case(0, share), 0.56, -0.04, 115e-12, 0, TAU, verdict)


@pytest.mark.parametrize("order", [[0.5, 0.8], [0.8, 0.5]])
def test_allowance_is_the_latest_clean_release_in_either_order(order):
    assert bench.allowance([held_item(share, True) for share in order]) == 0.8


@pytest.mark.parametrize("order", [[0.5, 0.7, 0.9], [0.9, 0.7, 0.5]])
def test_allowance_stops_at_the_first_release_that_is_not_clean(order):
    items = [held_item(share, share != 0.7) for share in order]
    assert bench.allowance(items) == 0.5


def test_allowance_is_zero_where_the_first_release_fails():
    assert bench.allowance([held_item(0.5, False), held_item(0.8, True)]) == 0.0


def test_short_pulse_is_not_clean():
    verdict = pulses.Verdict(min_high=0.94)
    assert not bench.clean(verdict)
    assert bench.clean(pulses.Verdict(min_high=0.96))


# GROWTH AND MEAN TIME BETWEEN FAILURES
@pytest.mark.parametrize("sense", [1, -1])
def test_growth_cancels_the_level_it_grows_from(sense):
    time = np.arange(0, 1e-9, 1e-12)
    difference = sense * (0.012 + 0.03 * np.exp(time / 50e-12))
    assert bench.growth(time, difference, 0.0, 1e-9) == pytest.approx(50e-12, rel=0.01)


def test_growth_that_never_reaches_its_span_is_not_read():
    time = np.arange(0, 1e-9, 1e-12)
    assert np.isnan(bench.growth(time, np.full(time.shape, 0.05), 0.0, 1e-9))


def test_mean_time_between_failures_against_a_hand_calculation():
    # path 0: 0.9 of a 1.25 ns low phase is 1.125 ns, exp(1.125 / 0.045) = exp(25) = 7.2005e10; window 13 ps,
    # f clock 1 / 2.5 ns = 4e8 /s, S every 12.3 ns = 8.1301e7 /s: 13e-12 * 4e8 * 8.1301e7 = 4.2276e5 /s
    assert bench.mtbf(0.9, 45e-12, 13e-12, 0) == pytest.approx(7.2005e10 / 4.2276e5, rel=1e-4)
    # path 1 samples at 1 / 4.1 ns and has 0.9 of 2.05 ns
    assert bench.mtbf(0.9, 45e-12, 13e-12, 1) == pytest.approx(np.exp(1.845 / 0.045) / (13e-12 / 4.1e-9 * 8.1301e7), rel=1e-4)


@pytest.mark.parametrize("tau, window, share", [(0.0, 13e-12, 0.9), (45e-12, 0.0, 0.9), (45e-12, 13e-12, 0.0)])
def test_mean_time_between_failures_without_its_inputs_fails(tau, window, share):
    with pytest.raises(BenchError):
        bench.mtbf(share, tau, window, 0)


def aperture_wave(case, d_slew, gate_slew):
    """An enable that falls 20% to 80% in d_slew after S changes, and the old clock falling in gate_slew."""
    time = np.arange(0, bench.case_end(case), 1e-12)
    ramp = lambda start, span: np.clip(1 - (time - start) / (span / 0.6), 0, 1) * VDD
    wave = {"time": time, "clocks": [np.full(time.shape, VDD), np.full(time.shape, VDD)],
            "inner": {f"e{case.old}": ramp(case.s_change + 0.05e-9, d_slew)}}
    wave["clocks"][case.old] = ramp(case.fall, gate_slew)
    return wave


def test_aperture_is_setup_plus_hold_at_the_slews_seen():
    case = bench.held_case(0, 0.5)
    window, d_slew, gate_slew = bench.aperture(LIBERTY, case, aperture_wave(case, 60e-12, 40e-12), VDD)
    assert (d_slew, gate_slew) == (pytest.approx(60e-12, rel=0.01), pytest.approx(40e-12, rel=0.01))
    pin = libread.read(LIBERTY).find("cell", "picsel_latp_1").find("pin", "D")
    tables = {timing.get("timing_type"): timing.first("fall_constraint") for timing in pin.all("timing")}
    expected = sum(libread.value_at(tables[kind], d_slew * 1e9, gate_slew * 1e9) for kind in ("setup_falling", "hold_falling"))
    assert window == pytest.approx(expected * 1e-9, rel=1e-9)
    # swapping the slews gives another window, so the indexes are not read the wrong way round
    swapped, _, _ = bench.aperture(LIBERTY, case, aperture_wave(case, 40e-12, 60e-12), VDD)
    assert abs(swapped - window) > 0.5e-12


def test_aperture_from_a_missing_or_truncated_liberty_fails(tmp_path):
    case = bench.held_case(0, 0.5)
    wave = aperture_wave(case, 60e-12, 40e-12)
    with pytest.raises(BenchError):
        bench.aperture(tmp_path / "none.lib", case, wave, VDD)
    text = LIBERTY.read_text()
    (tmp_path / "cut.lib").write_text(text[:len(text) // 2])
    with pytest.raises(BenchError):
        bench.aperture(tmp_path / "cut.lib", case, wave, VDD)


# INPUTS AND OUTPUT
def test_planned_decks_keep_to_the_budget(netlist):
    assert bench.planned_work(netlist) <= bench.BUDGET


def fake_output(damage):
    def run(folder, name, corner, body, work=(0, 0.0), label=""):
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / "tests" / "cases" / "switch_held" / f"{damage}.txt", folder / "waves.txt")
        return ""
    return run


@pytest.mark.parametrize("damage", ["missing_probe", "garbled", "truncated"])
def test_broken_ngspice_output_fails(monkeypatch, tmp_path, netlist, typical, damage):
    monkeypatch.setattr(sim, "run", fake_output(damage))
    deck = bench.Deck(netlist, typical, "dip0", [bench.cases("dip")[0]])
    with pytest.raises(sim.SimulationError):
        deck.simulate(tmp_path / damage)


def test_missing_netlist_fails(tmp_path, capsys):
    assert bench.main(["--netlist", str(tmp_path / "none.spice"), "--corner", "typ_1p20V_25C"]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_missing_liberty_fails(tmp_path, netlist, capsys):
    assert bench.main(["--netlist", str(netlist), "--corner", "typ_1p20V_25C", "--liberty", str(tmp_path / "x.lib")]) == 1
    assert "no Liberty" in capsys.readouterr().err


def test_netlist_without_the_switch_fails(tmp_path, typical):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt picsel_clksw_1 Y CLK0 S RESET_B VDD VSS\n.ends\n")
    with pytest.raises(BenchError):
        bench.Deck(path, typical, "dip0", [bench.cases("dip")[0]]).text()


# SECOND SIMULATION
def test_time_constant_at_a_one_picosecond_step(netlist, typical, tmp_path, monkeypatch):
    """The regeneration time constant of path 0's master, held and released at 0.52 of the low phase at typ, as
    the bench reads it at its 10 ps step and in a second simulation at a 1 ps step and reltol 1e-4: within 20%."""
    case = bench.held_case(0, bench.releases(0)[1])
    found = []
    for step, options in ((10e-12, bench.OPTIONS), (1e-12, bench.OPTIONS.replace("reltol=1e-3", "reltol=1e-4"))):
        monkeypatch.setattr(sim, "STEP", step)
        monkeypatch.setattr(bench, "OPTIONS", options)
        assert "reltol" in options
        deck = bench.Deck(netlist, typical, "held0", [case])
        wave = deck.simulate(tmp_path / f"step{step * 1e12:.0f}")[0]
        level, gap, resolved, sense, tau = bench.read_held(case, wave, typical.vdd)
        assert sense == 0
        found.append(tau)
    assert np.isfinite(found).all()
    assert found[0] == pytest.approx(found[1], rel=0.2)
