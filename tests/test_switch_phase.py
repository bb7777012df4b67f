import numpy as np
import pytest

from picsel import sim
from picsel.measure import pulses
from picsel.measure import switch_phase as bench
from picsel.measure.switch_phase import BenchError, Search
from tests.conftest import ROOT

NETLIST = ROOT / "build" / "extracted" / "picsel_clksw_1.spice"
VDD = 1.2


@pytest.fixture(scope="module")
def netlist():
    if not NETLIST.is_file():
        pytest.fail(f"no extracted netlist {NETLIST}; run make extract first")
    return NETLIST


@pytest.fixture(scope="module")
def typical():
    return sim.load_corners(ROOT / "signoff" / "picsel.limits.toml")["typ_1p20V_25C"]


# CHANGE LIST
def test_change_list_alternates_and_keeps_the_hold_of_s():
    changes = bench.change_list(10e-9)
    assert [level for _, level in changes] == [1, 0] * bench.PHASES
    gaps = np.diff([moment for moment, _ in changes])
    assert gaps.min() >= 3 * max(bench.PERIODS) - 1e-15
    for (moment, level), gap in zip(changes, gaps):
        assert gap >= bench.HOLD[0 if level else 1] - 1e-15


def test_every_handover_is_followed_by_a_pulse_that_must_be_there():
    changes = bench.change_list(10e-9)
    for (moment, level), (following, _) in zip(changes, changes[1:]):
        assert bench.judged_by(moment, level) <= following
    for deck, share, _ in bench.main_run(None, None):
        moment, level = share[-1]
        assert deck.end >= bench.judged_by(moment, level, deck.offsets[level])


@pytest.mark.parametrize("level, clock", [(1, 0), (0, 1)])
def test_changes_cover_the_period_of_the_clock_they_turn_off(level, clock):
    moments = [moment for moment, chosen in bench.change_list(10e-9) if chosen == level]
    phases = sorted(round((moment % bench.PERIODS[clock]) / bench.PERIODS[clock] * bench.PHASES) % bench.PHASES
                    for moment in moments)
    assert phases == list(range(bench.PHASES))


@pytest.mark.parametrize("level, clock", [(1, 1), (0, 0)])
def test_changes_spread_over_the_other_clock(level, clock):
    moments = [moment for moment, chosen in bench.change_list(10e-9) if chosen == level]
    shares = np.sort([(moment % bench.PERIODS[clock]) / bench.PERIODS[clock] for moment in moments])
    gaps = np.diff(np.concatenate([shares, [shares[0] + 1]]))
    assert gaps.max() < 0.5


# SOURCES
@pytest.mark.parametrize("clock, offset", [(0, 1.0e-9), (1, 1.25e-9), (0, 0.0), (1, 3.9e-9)])
def test_clock_source_rises_where_the_clock_should_fall(clock, offset):
    points = np.array(bench.clock_wave(clock, 12e-9, VDD, offset))
    time = np.linspace(0, 12e-9, 120001)
    level = np.interp(time, points[:, 0], points[:, 1])
    rises = pulses.crossings(time, level, VDD / 2, True)
    falls = pulses.crossings(time, level, VDD / 2, False)
    period = bench.PERIODS[clock]
    assert len(rises) >= 2
    for rise in rises:
        assert ((rise - offset) / period) % 1 == pytest.approx(0, abs=1e-3) or \
            ((rise - offset) / period) % 1 == pytest.approx(1, abs=1e-3)
    for fall in falls:
        assert ((fall - offset) / period) % 1 == pytest.approx(0.5, abs=1e-3)


def test_step_source_toggles_at_each_change():
    points = np.array(bench.step_wave([1e-9, 3e-9], 0, VDD))
    assert np.interp(0.5e-9, points[:, 0], points[:, 1]) == VDD
    assert np.interp(2e-9, points[:, 0], points[:, 1]) == 0
    assert np.interp(4e-9, points[:, 0], points[:, 1]) == VDD


# SEARCH
@pytest.mark.parametrize("outcomes", [{-3: 0, -2: 0, -1: 1, 0: 1}, {0: 1, -1: 1, -2: 0, -3: 0}])
def test_bracket_is_the_pair_that_flips_in_any_order(outcomes):
    assert bench.bracket(outcomes) == (-2, -1)


def test_bracket_without_a_flip_fails():
    with pytest.raises(BenchError):
        bench.bracket({-2: 1, -1: 1, 0: 1})


def test_bracket_that_flips_twice_fails():
    with pytest.raises(BenchError):
        bench.bracket({-3: 0, -2: 1, -1: 0, 0: 0})


@pytest.mark.parametrize("level, result", [(0.55 * VDD, 1), (0.45 * VDD, 0)])
def test_outcome_reads_the_master_half_a_period_after_the_edge(level, result):
    search = Search(0, 1e-9)
    time = np.linspace(0, 3e-9, 301)
    master = np.where(time > 1.2e-9, level, VDD)
    wave = {"time": time, "masters": (master, np.zeros_like(time))}
    assert bench.outcome(wave, search, VDD) == result


@pytest.mark.parametrize("old", [0, 1])
def test_last_transient_holds_a_new_pulse_past_the_latency(old):
    search = Search(old, bench.SEARCH_EDGE)
    end = bench.final_end(search, 0.0)
    new = 1 - old
    deadline = search.edge + 1.5 * bench.PERIODS[old] + 2 * bench.PERIODS[new]
    assert deadline + bench.PERIODS[new] / 2 < end <= deadline + 1.5 * bench.PERIODS[new] + 2 * bench.DELAY + 1e-15


def test_flip_is_midway_between_the_differing_transients():
    search = Search(0, 1e-9, final=[(-3e-12, 0), (-1e-12, 0), (1e-12, 1), (3e-12, 1)])
    assert bench.flip(search) == pytest.approx(0.0)


# INPUTS
def test_missing_netlist_fails(tmp_path, capsys):
    assert bench.main(["--netlist", str(tmp_path / "none.spice"), "--corner", "typ_1p20V_25C"]) == 1
    assert "no netlist" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["* nothing here\n", ".subckt picsel_clksw_1 Y CLK0 S RESET_B VDD VSS\n.ends\n"])
def test_netlist_without_the_switch_fails(tmp_path, typical, text):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(BenchError):
        bench.Deck(path, typical, 1e-9, (0.0, 0.0)).text()


def test_corner_missing_from_the_environment_fails(monkeypatch):
    for name in ("SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.setenv(name, {"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25"}[name])
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    with pytest.raises(BenchError):
        bench.corner_from_environment()
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(BenchError):
        bench.corner_from_environment()


def test_report_prints_each_figure_once():
    verdict = pulses.Verdict(runts=1, wrong=2, min_high=0.97, min_low=1.01)
    searches = [Search(0, 1e-9, final=[(-1e-12, 0), (1e-12, 1)], straddled=True), Search(1, 1e-9)]
    text = bench.report(verdict, searches, [], 10.0, (5, 7000.0))
    figures = dict(line.split(" = ") for line in text.splitlines() if " = " in line and not line.startswith("*"))
    assert figures["runt_pulses"] == "3"
    assert figures["min_high_ratio"] == "0.9700"
    assert figures["straddled_flips"] == "1"
    assert "flip1_ps" not in figures


# SECOND SIMULATION
# One search transient of two copies, S well before and well after the typical flip, at a 1 ps step: the first
# must clear the old path's master and the second keep it, and the judge's high ratio must match the edges'.
def test_sense_of_the_search_and_the_high_ratio_at_a_fine_step(netlist, typical, tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "STEP", 1e-12)
    search = Search(0, bench.SEARCH_EDGE)
    end = search.edge + 1.5 * bench.PERIODS[0] + 0.4e-9
    deck = bench.search_deck(netlist, typical, search, [-150e-12, 60e-12], end)
    waves = deck.simulate(tmp_path)
    assert [bench.outcome(wave, search, typical.vdd) for wave in waves] == [0, 1]

    wave = waves[1]
    half = typical.vdd / 2
    clock_rise = pulses.crossings(wave["time"], wave["clocks"][0], half, True)[0]
    clock_fall = pulses.crossings(wave["time"], wave["clocks"][0], half, False)
    clock_fall = clock_fall[clock_fall > clock_rise][0]
    y_rise = pulses.crossings(wave["time"], wave["y"], half, True)[0]
    y_fall = pulses.crossings(wave["time"], wave["y"], half, False)
    y_fall = y_fall[y_fall > y_rise][0]
    assert 0 < y_rise - clock_rise < bench.DELAY and 0 < y_fall - clock_fall < bench.DELAY
    schedule = pulses.Schedule(0, (), bench.PERIODS, bench.DELAY)
    verdict = pulses.judge(wave["time"], wave["y"], wave["clocks"], typical.vdd, schedule, (0.0, float(wave["time"][-1])))
    assert verdict.min_high == pytest.approx((y_fall - y_rise) / (clock_fall - clock_rise), abs=1e-3)


# STRADDLE
class FakeDeck:
    """Stands in for a search transient: the master keeps its enable where S comes later than flip, and in the
    last transients everywhere where agree is set."""

    def __init__(self, search, offsets, end, flip, agree):
        self.search, self.offsets, self.end, self.flip, self.agree = search, offsets, end, flip, agree

    def simulate(self, folder):
        time = np.linspace(0, self.end, 2001)
        last = self.end > self.search.edge + bench.PERIODS[self.search.old]
        waves = []
        for offset in self.offsets:
            kept = (offset > self.flip) or (last and self.agree)
            master = np.full_like(time, VDD if kept else 0.0)
            clocks = tuple(np.where(((time - self.search.edge) % period) >= period / 2, VDD, 0.0)
                           for period in bench.PERIODS)
            y = np.zeros_like(time)
            waves.append({"time": time, "y": y, "clocks": clocks, "masters": (master, master),
                          "inner": {net: np.zeros_like(time) for net in bench.INNER}})
        return waves


@pytest.mark.parametrize("agree, straddled", [(False, True), (True, False)])
def test_search_needs_its_last_transients_to_differ(monkeypatch, tmp_path, typical, agree, straddled):
    flip = -42.3e-12
    monkeypatch.setattr(bench, "search_deck",
                        lambda netlist, corner, search, offsets, end: FakeDeck(search, offsets, end, flip, agree))
    monkeypatch.setattr(pulses, "judge", lambda *args: pulses.Verdict())
    search = bench.run_search(NETLIST, typical, Search(0, bench.SEARCH_EDGE), tmp_path)
    assert search.straddled is straddled
    assert search.rounds == bench.SHORT_ROUNDS + (1 if straddled else bench.FINAL_TRIES)
    if straddled:
        assert min(offset for offset, _ in search.final) < flip < max(offset for offset, _ in search.final)
        assert bench.flip(search) == pytest.approx(flip, abs=2e-12)
