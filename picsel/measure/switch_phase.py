import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import sim
from ..sim import devices, points, ports
from . import pulses

CELL = "picsel_clksw_1"
DRIVER = "sg13g2_inv_1"
PERIODS = (2.5e-9, 4.1e-9)
SOURCE_EDGE = 20e-12            # ideal edge ahead of each kit inverter
LOAD = 5e-15                    # on the output of the kit inverter that Y drives
DELAY = 0.3e-9                  # longest clock to Y delay that still counts as the clock's own pulse
RELEASE = 1.0e-9                # RESET_B rises at the start of the main run
HOLD = (16.4e-9, 14.0e-9)       # S held after a rise, after a fall
PHASES = 8                      # S changes in each direction
PROBES = 4                      # copies in one search transient
SHORT_ROUNDS = 4
FINAL_TRIES = 2
BRACKET = (-0.45e-9, 0.15e-9)   # first search bracket about the closing edge of the old clock
CROSS_LAG = 0.25e-9             # other clock's fall after the searched edge
SEARCH_EDGE = 1.0e-9            # searched closing edge in a search transient
JUDGED_FROM = 0.6e-9            # a search transient is judged once its drivers have left the set state
# The characteriser's chgtol=1e-16 and trtol=1 took 1.6 times the time points in a 145 ns main-run copy at
# typ, and moved none of Y's edges by more than 1.2 ps.
OPTIONS = ".option klu method=gear reltol=1e-3 trtol=7"
LATCHES = {0: ("xmaster0", "xslave0", "xsettle0"), 1: ("xmaster1", "xslave1", "xsettle1")}
MASTER_OUT = {0: "m0", 1: "m1"}
INNER = ("q0", "q1", "q0s", "q1s", "e0", "e1")      # probed for the report of the last search transients


class BenchError(Exception):
    pass


# SOURCES

def clock_wave(clock, end, vdd, offset):
    """PWL of the ideal source ahead of clock's inverting driver, so that the clock falls at offset + n periods
    and rises half a period later."""
    period = PERIODS[clock]
    high = (-offset) % period >= period / 2
    points = [(0.0, 0.0 if high else vdd)]
    fall = offset - np.ceil(offset / period) * period
    while fall < end:
        for moment, source in ((fall, vdd), (fall + period / 2, 0.0)):
            if SOURCE_EDGE < moment < end:
                points += [(moment - SOURCE_EDGE / 2, vdd - source), (moment + SOURCE_EDGE / 2, source)]
        fall += period
    return tidy(points)


def step_wave(changes, start_level, vdd):
    """PWL of the ideal source ahead of an inverting driver whose output starts at start_level and toggles at
    each time given."""
    level = 1 - start_level
    points = [(0.0, level * vdd)]
    for moment in changes:
        points += [(moment - SOURCE_EDGE / 2, level * vdd), (moment + SOURCE_EDGE / 2, (1 - level) * vdd)]
        level = 1 - level
    return tidy(points)


def tidy(points):
    kept = []
    for moment, volts in sorted(points):
        if kept and moment <= kept[-1][0]:
            continue
        kept.append((moment, volts))
    return kept


# DECK

@dataclass
class Copy:
    s_changes: list
    s_start: int
    state: dict = None          # latch: level, or None for a reset start
    reset_release: float = None


@dataclass
class Deck:
    netlist: Path
    corner: object
    end: float
    offsets: tuple              # clock 0 and clock 1 fall offsets
    copies: list = field(default_factory=list)

    def ports(self):
        return switch_ports(self.netlist)

    def probes(self, at):
        names = [f"v(y_{at})", f"v(clk0_{at})", f"v(clk1_{at})", f"v(x{at}.{MASTER_OUT[0]})", f"v(x{at}.{MASTER_OUT[1]})"]
        return names + [f"v(x{at}.{net})" for net in INNER]

    def text(self):
        vdd = self.corner.vdd
        ports = self.ports()
        lines = [f'.include "{self.netlist.resolve()}"', driver_subckt(), "vvss vss 0 0", f"vvdd vdd 0 {vdd:g}"]
        for clock in (0, 1):
            lines.append(f"vc{clock} c{clock}_in 0 pwl({points(clock_wave(clock, self.end, vdd, self.offsets[clock]))})")
        for at, copy in enumerate(self.copies):
            nodes = {"Y": f"y_{at}", "CLK0": f"clk0_{at}", "CLK1": f"clk1_{at}", "S": f"s_{at}", "RESET_B": f"rb_{at}",
                     "VDD": "vdd", "VSS": "vss"}
            lines += [f"xd0_{at} clk0_{at} c0_in vdd vss {DRIVER}", f"xd1_{at} clk1_{at} c1_in vdd vss {DRIVER}",
                      f"xds_{at} s_{at} s_in_{at} vdd vss {DRIVER}", f"xdr_{at} rb_{at} rb_in_{at} vdd vss {DRIVER}",
                      f"vs_{at} s_in_{at} 0 pwl({points(step_wave(copy.s_changes, copy.s_start, vdd))})",
                      f"x{at} {' '.join(nodes[port] for port in ports)} {CELL}",
                      f"xl_{at} yb_{at} y_{at} vdd vss {DRIVER}", f"cl_{at} yb_{at} 0 {LOAD:g}"]
            if copy.reset_release is None:
                lines.append(f"vr_{at} rb_in_{at} 0 0")
            else:
                lines.append(f"vr_{at} rb_in_{at} 0 pwl({points(step_wave([copy.reset_release], 0, vdd))})")
            for latch, level in (copy.state or {}).items():
                lines.append(f".ic v(x{at}.{latch}_qint)={level * vdd:g} v(x{at}.{latch}_qint_b)={(1 - level) * vdd:g}")
        probes = [name for at in range(len(self.copies)) for name in self.probes(at)]
        return "\n".join(lines + transient(OPTIONS, probes, self.end))

    def work(self):
        count = devices(self.netlist, CELL) + 10
        return 1, len(self.copies) * count * self.end * 1e9

    def simulate(self, folder):
        sim.run(folder, "switch", self.corner, self.text(), self.work())
        probes = [name for at in range(len(self.copies)) for name in self.probes(at)]
        waves = sim.read(Path(folder) / "waves.txt", probes, self.end)
        return [{"time": waves.time, "y": waves[f"v(y_{at})"], "clocks": (waves[f"v(clk0_{at})"], waves[f"v(clk1_{at})"]),
                 "masters": (waves[f"v(x{at}.{MASTER_OUT[0]})"], waves[f"v(x{at}.{MASTER_OUT[1]})"]),
                 "inner": {net: waves[f"v(x{at}.{net})"] for net in INNER}}
                for at in range(len(self.copies))]


def transient(options, probes, end):
    """Control lines of one transient at the step cap that writes the probes to waves.txt."""
    return [options, ".control", f"save time {' '.join(probes)}", f"tran {sim.STEP:.3g} {end:.12g} 0 {sim.STEP:.3g}",
            f"wrdata waves.txt {' '.join(probes)}", "quit", ".endc"]


def switch_ports(netlist):
    """The switch's ports in the netlist's order, which must be its seven."""
    try:
        found = ports(netlist, CELL)
    except sim.SimulationError as error:
        raise BenchError(str(error)) from None
    if sorted(found) != sorted(["Y", "CLK0", "CLK1", "S", "RESET_B", "VDD", "VSS"]):
        raise BenchError(f"{netlist}: {CELL} has ports {' '.join(found)}")
    return found


def driver_subckt():
    try:
        path = sim.kit_library() / "spice" / "sg13g2_stdcell.spice"
    except sim.CornerError as error:
        raise BenchError(str(error)) from None
    if not path.is_file():
        raise BenchError(f"no kit netlist {path}")
    match = re.search(rf"(?ims)^\.subckt\s+{DRIVER}\s.*?^\.ends", path.read_text(errors="replace"))
    if not match:
        raise BenchError(f"{path} has no {DRIVER}")
    return match[0]


# CHANGE LIST

def change_list(first):
    """S change times: each direction at PHASES phases of the clock it turns off, evenly over its period, the
    other clock's phase spread by taking at each change the remaining phase that lands it farthest from those
    already used. S rises first, and each change keeps S's hold."""
    targets = {1: [index / PHASES for index in range(PHASES)], 0: [index / PHASES for index in range(PHASES)]}
    used = {1: [], 0: []}
    changes, moment, level = [], first, 1
    while targets[level]:
        old = 1 - level
        best = None
        for phase in targets[level]:
            at = next_at(moment, PERIODS[old], phase)
            other = (at % PERIODS[level]) / PERIODS[level]
            spread = min((min(abs(other - seen), 1 - abs(other - seen)) for seen in used[level]), default=1.0)
            if best is None or spread > best[0] + 1e-9:
                best = (spread, phase, at, other)
        _, phase, at, other = best
        targets[level].remove(phase)
        used[level].append(other)
        changes.append((at, level))
        moment = max(at + HOLD[0 if level else 1], judged_by(at, level))
        level = 1 - level
    return changes


def judged_by(moment, level, offset=0.0):
    """End of the first pulse that must be on Y of the clock that a change at moment selects, with the delay,
    where that clock falls at offset and whole periods from it."""
    old, new = 1 - level, level
    deadline = moment + 1.5 * PERIODS[old] + 2 * PERIODS[new]
    first = offset + PERIODS[new] / 2
    rise = first + np.ceil((deadline - first) / PERIODS[new]) * PERIODS[new]
    return float(rise + PERIODS[new] / 2 + DELAY + SOURCE_EDGE)


def next_at(moment, period, phase):
    """Earliest time from moment at the given share of period after a fall of the clock of that period."""
    offset = phase * period
    count = np.ceil((moment - offset) / period - 1e-9)
    return float(count * period + offset)


# MAIN RUN

def main_run(netlist, corner, parts=2):
    """The change list split over parts, each a one-copy deck started by RESET_B, with the clocks moved so that
    every change keeps its phases: [(deck, its changes, S at its start)]."""
    changes = change_list(RELEASE + 3 * PERIODS[1])
    decks = []
    size = -(-len(changes) // parts)
    for part in range(parts):
        share = changes[part * size:(part + 1) * size]
        if not share:
            continue
        shift = share[0][0] - (RELEASE + 3 * PERIODS[1])
        moments = [moment - shift for moment, _ in share]
        start_level = 1 - share[0][1]
        offsets = ((-shift) % PERIODS[0], (-shift) % PERIODS[1])
        last = share[-1][1]
        end = max(moments[-1] + HOLD[0 if last else 1], judged_by(moments[-1], last, offsets[last]))
        deck = Deck(netlist, corner, end, offsets)
        deck.copies.append(Copy(moments, start_level, reset_release=RELEASE))
        decks.append((deck, [(moment, level) for moment, (_, level) in zip(moments, share)], start_level))
    return decks


def judge_main(deck, schedule_changes, start_level, waves):
    wave = waves[0]
    schedule = pulses.Schedule(start_level, tuple(schedule_changes), PERIODS, DELAY)
    window = (quiet_after(wave, RELEASE + 2.5 * PERIODS[start_level], start_level, deck.corner.vdd), float(wave["time"][-1]))
    return pulses.judge(wave["time"], wave["y"], wave["clocks"], deck.corner.vdd, schedule, window)


def quiet_after(wave, moment, clock, vdd):
    """First fall of clock after moment, plus the delay: a time at which Y is low."""
    falls = pulses.crossings(wave["time"], wave["clocks"][clock], pulses.MIDDLE * vdd, False)
    later = falls[falls > moment]
    if not len(later):
        raise BenchError("the selected clock does not fall after RESET_B is released")
    return float(later[0] + DELAY)


# FLIP SEARCH

@dataclass
class Search:
    old: int                    # clock whose path the S change turns off
    edge: float                 # nominal closing edge of the old path's master
    outcomes: dict = field(default_factory=dict)    # offset: master still set
    rounds: int = 0
    straddled: bool = False
    verdict: pulses.Verdict = field(default_factory=pulses.Verdict)
    final: list = field(default_factory=list)
    shown: list = field(default_factory=list)     # per last transient: what the old path and the other enable did


def search_deck(netlist, corner, search, offsets, end):
    new = 1 - search.old
    fall_offsets = [0.0, 0.0]
    fall_offsets[search.old] = search.edge
    fall_offsets[new] = search.edge + CROSS_LAG
    deck = Deck(netlist, corner, end, tuple(fall_offsets))
    state = set_state(search.old)
    for offset in offsets:
        deck.copies.append(Copy([search.edge + offset], search.old, state=state))
    return deck


def outcome(wave, search, vdd):
    """1 where the old path's master still holds its enable half a period after the searched edge."""
    reading = search.edge + PERIODS[search.old] / 2 - 0.1e-9
    master = np.interp(reading, wave["time"], wave["masters"][search.old])
    return int(master > vdd / 2)


def run_search(netlist, corner, search, folder):
    vdd = corner.vdd
    low, high = BRACKET
    short_end = search.edge + PERIODS[search.old] / 2
    for round_number in range(SHORT_ROUNDS):
        if round_number == 0:
            offsets = list(np.linspace(low, high, PROBES))
        else:
            offsets = list(np.linspace(low, high, PROBES + 2)[1:-1])
        deck = search_deck(netlist, corner, search, offsets, short_end)
        waves = deck.simulate(Path(folder) / f"round{round_number}")
        for offset, wave in zip(offsets, waves):
            search.outcomes[round(offset, 15)] = outcome(wave, search, vdd)
        search.rounds += 1
        low, high = bracket(search.outcomes)
    # An edge moves by a picosecond or so with the rest of its deck, so the last transients spread a bracket's
    # width either side of the bracket found.
    for attempt in range(FINAL_TRIES):
        width = high - low
        low, high = low - width, high + width
        offsets = list(np.linspace(low, high, PROBES))
        deck = search_deck(netlist, corner, search, offsets, final_end(search, high))
        waves = deck.simulate(Path(folder) / f"final{attempt}")
        search.rounds += 1
        results = [outcome(wave, search, vdd) for wave in waves]
        search.final = list(zip(offsets, results))
        for offset, result in search.final:
            search.outcomes[round(offset, 15)] = result
        search.shown = [inside(wave, search, vdd) for wave in waves]
        for offset, wave in zip(offsets, waves):
            schedule = pulses.Schedule(search.old, ((search.edge + offset, 1 - search.old),), PERIODS, DELAY)
            window = (JUDGED_FROM, float(wave["time"][-1]))
            search.verdict.add(pulses.judge(wave["time"], wave["y"], wave["clocks"], vdd, schedule, window))
        if len(set(results)) > 1:
            search.straddled = True
            return search
    return search


def inside(wave, search, vdd):
    """Resolution time of the old path's master after the searched edge, the lowest level of its Q while the
    slave is open, and the highest level of the other path's enable then."""
    old, new = search.old, 1 - search.old
    time = wave["time"]
    span = (time >= search.edge) & (time <= search.edge + PERIODS[old] / 2)
    master = wave["masters"][old][span]
    settled = np.nonzero((master > pulses.LOW * vdd) & (master < pulses.HIGH * vdd))[0]
    resolved = float(time[span][settled[-1]] - search.edge) if len(settled) else 0.0
    return resolved, float(wave["inner"][f"q{old}"][span].min()), float(wave["inner"][f"e{new}"][span].max())


def final_end(search, latest):
    """End of a last search transient: the first new-clock pulse that must be on Y after the latest change."""
    new = 1 - search.old
    return judged_by(search.edge + latest, new, (search.edge + CROSS_LAG) % PERIODS[new]) + DELAY


def set_state(old):
    """Latch levels of the set state with path old on, as the characteriser starts the switch."""
    return {latch: 1 for latch in LATCHES[old]} | {latch: 0 for latch in LATCHES[1 - old]}


def bracket(outcomes):
    """The narrowest pair of neighbouring offsets whose outcomes differ."""
    ordered = sorted(outcomes.items())
    pairs = [(left, right) for (left, first), (right, second) in zip(ordered, ordered[1:]) if first != second]
    if not pairs:
        raise BenchError("no S change time in the search bracket flips the master")
    if len(pairs) > 1:
        raise BenchError(f"the master flips {len(pairs)} times across the bracket")
    return pairs[0]


# REPORT

def run(netlist, corner, folder, workers):
    folder = Path(folder)
    started = time.monotonic()
    parts = main_run(netlist, corner)
    searches = [Search(0, SEARCH_EDGE), Search(1, SEARCH_EDGE)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        main_futures = [pool.submit(deck.simulate, folder / f"main{index}") for index, (deck, _, _) in enumerate(parts)]
        search_futures = [pool.submit(run_search, netlist, corner, search, folder / f"search{search.old}")
                          for search in searches]
        verdict = pulses.Verdict()
        for (deck, changes, start_level), future in zip(parts, main_futures):
            verdict.add(judge_main(deck, changes, start_level, future.result()))
        for future in search_futures:
            future.result()
    for search in searches:
        verdict.add(search.verdict)
    return verdict, searches, parts, time.monotonic() - started


def report(verdict, searches, parts, seconds, work):
    lines = []
    changes = sum(len(changes) for _, changes, _ in parts)
    lines.append(f"* {changes} S changes in the main run over {len(parts)} copies")
    for search in searches:
        lines.append(f"* search at clock {search.old}: {search.rounds} rounds, last transients:")
        for (offset, result), (resolved, lowest, highest) in zip(search.final, search.shown):
            lines.append(f"*   S {offset * 1e12:+.2f} ps from the edge: master {'kept' if result else 'cleared'}, "
                         f"settled {resolved * 1e12:.0f} ps after it, Q{search.old} down to {lowest:.3f} V, "
                         f"E{1 - search.old} up to {highest:.3f} V")
    for moment, words in sorted(verdict.findings)[:40]:
        lines.append(f"* {moment * 1e9:.4f} ns {words}")
    lines.append(f"* {work[0]} transients, {work[1] / 1e3:.1f} device-us, {seconds:.0f} s")
    lines.append(f"runt_pulses = {verdict.errors}")
    lines.append(f"min_high_ratio = {finite(verdict.min_high):.4f}")
    lines.append(f"min_low_ratio = {finite(verdict.min_low):.4f}")
    lines.append(f"straddled_flips = {sum(search.straddled for search in searches)}")
    for search in searches:
        if np.isfinite(flip(search)):
            lines.append(f"flip{search.old}_ps = {flip(search) * 1e12:.2f}")
    lines.append(f"phases = {changes}")
    lines.append(f"device_us = {work[1] / 1e3:.2f}")
    return "\n".join(lines)


def flip(search):
    """Offset from the searched edge midway between the last transients whose outcomes differ."""
    pairs = [(left, right) for (left, first), (right, second) in zip(search.final, search.final[1:]) if first != second]
    return (pairs[0][0] + pairs[0][1]) / 2 if pairs else float("nan")


def finite(value):
    return value if np.isfinite(value) else 0.0


def corner_from_environment():
    name = os.environ.get("SIGNOFF_CORNER")
    try:
        process = os.environ["SIGNOFF_PROCESS"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"the sign-off's corner is missing or garbled: {error}") from None
    return sim.Corner(name or process, process, vdd, temp)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m picsel.measure.switch_phase")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", help="a corner of signoff/picsel.limits.toml, in place of the sign-off's")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/switch_phase"))
    # The sign-off runs both corners at once, so each takes half the cores.
    parser.add_argument("--workers", type=int, default=max(1, min(4, sim.cores() // 2)))
    args = parser.parse_args(argv)
    try:
        if not args.netlist or not Path(args.netlist).is_file():
            raise BenchError(f"no netlist {args.netlist}")
        corner = sim.load_corners()[args.corner] if args.corner else corner_from_environment()
        before = sim.LEDGER.totals()
        verdict, searches, parts, seconds = run(Path(args.netlist), corner, Path(args.folder), args.workers)
        after = sim.LEDGER.totals()
        print(report(verdict, searches, parts, seconds, (after[1] - before[1], after[2] - before[2])))
    except (BenchError, pulses.JudgeError, sim.SimulationError, sim.CornerError, KeyError) as error:
        print(f"switch_phase: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
