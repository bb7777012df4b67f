"""switch_held: the clock switch's settled turn-off, shown by a dip of the turning-off path's Q, and a master held
at its balance point across its closing edge (plan, section "Glitch-free clock switch")."""
import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import libread, sim
from ..sim import devices, points
from . import pulses
# the drivers, Y's load, the delay that keeps a pulse its clock's, the options and the time from which a copy
# started by .ic is judged are switch_phase's
from .switch_phase import (CELL, DELAY, DRIVER, JUDGED_FROM, LOAD, OPTIONS, PERIODS, BenchError, clock_wave,
                           corner_from_environment, driver_subckt, set_state, step_wave, switch_ports, transient)

FALL = 1.0e-9                   # fall of the old clock, at its source, that the case is built around; S may change
                                # S_BEFORE ahead of it and still after JUDGED_FROM
SETTLED = 0.4e-9                # Y is judged until this long after the last clock edge that it must follow

# DIP CASES
DIP_FROM = 0.2e-9               # every window starts this long after the old clock's fall ...
DIP_WINDOWS = 4                 # ... and ends at one of this many times up to half the low phase
S_AFTER = 0.1e-9                # S changes this long after the old clock's fall: its master keeps the old value
OTHER_AT = (0.5, 0.9)           # the other clock falls these shares of the way through a window, a copy each

# HELD MASTERS
S_BEFORE = 0.3e-9               # S changes this long before the closing edge: D holds the new value there
CLOSED_BEFORE = 0.2e-9          # the element closes this long before the closing edge
FIRST_RELEASE = 0.35            # share of the low phase: the earliest release, once D's drag has gone
BEFORE_RISE = (0.6e-9, 0.4e-9, 0.32e-9, 0.28e-9, 0.24e-9, 0.2e-9, 0.16e-9, 0.12e-9, 0.08e-9, 0.04e-9)
                                # the other releases, this long before the clock's next rise at its source, where
                                # a resolution meets the slave's closing edge
OFFSET = 0.04                   # V, qint_b above qint while held: the latch resolves to the new value, 0
MARGIN = 0.02                   # V, the held node at release from its balance level
STEADY = 0.3e-9                 # the balance level is the held node's in the latest release, steady over this
OTHER_FALL = 0.45               # the other clock falls this share of its own period after the closing edge
RESOLVED = 0.5                  # share of VDD that qint - qint_b must reach, in the offset's sense, ...
DECIDE = 0.5e-9                 # ... within this time of the release
GROWTH = (0.1, 0.4)             # V of qint - qint_b over which the regeneration time constant is read

# ngspice switch elements; the dip pulls Qk against the slave's 1 um output PMOS
ELEMENTS = (".model swdip sw vt=0.5 vh=0.1 ron=5 roff=1e12",
            ".model swhold sw vt=0.5 vh=0.1 ron=5 roff=1e12")
INNER = ("q0", "q1", "q0s", "q1s", "e0", "e1", "m0", "m1")
BUDGET = 30.0                   # device-us a corner, the bench's budget


# CASES

@dataclass
class Case:
    kind: str                   # "dip" or "held"
    old: int                    # path turned off
    fall: float                 # old clock's fall at its source
    other_fall: float           # a fall of the other clock at its source
    s_change: float             # S moves from old to new here, at its source
    element: tuple              # (closes, opens) of the switch element
    share: float = 0.0          # release time or window end, share of the old clock's low phase

    @property
    def new(self):
        return 1 - self.old


def half_low(old):
    return PERIODS[old] / 4


def dip_windows(old, count=DIP_WINDOWS):
    """(start, end) of each dip after the old clock's fall: from DIP_FROM to ends spread up to half the low phase."""
    top = half_low(old)
    if top <= DIP_FROM:
        raise BenchError(f"half the low phase of clock {old} is not after {DIP_FROM * 1e9:.2f} ns")
    return [(DIP_FROM, DIP_FROM + (top - DIP_FROM) * (index + 1) / count) for index in range(count)]


def dip_case(old, window, at):
    """A dip of Q_old over window (start, end) after the old clock's fall, the other clock falling at share at of
    the way through it."""
    start, end = window
    if start < DIP_FROM - 1e-15 or end > half_low(old) + 1e-15 or end <= start:
        raise BenchError(f"dip window {start * 1e9:.3f} to {end * 1e9:.3f} ns of path {old} lies outside "
                         f"{DIP_FROM * 1e9:.2f} ns to half the low phase, {half_low(old) * 1e9:.3f} ns")
    return Case("dip", old, FALL, FALL + start + at * (end - start), FALL + S_AFTER, (FALL + start, FALL + end),
                end / (PERIODS[old] / 2))


def releases(old):
    """Release times of path old's held copies, as shares of its low phase, earliest first."""
    low = PERIODS[old] / 2
    shares = [FIRST_RELEASE] + [1 - before / low for before in BEFORE_RISE]
    if sorted(shares) != shares or len(set(shares)) != len(shares):
        raise BenchError(f"the releases of path {old} do not follow one another: {shares}")
    return shares


def held_case(old, share):
    """Path old's master held from before its closing edge to share of the low phase after it."""
    if not 0 < share < 1:
        raise BenchError(f"release at {share} of the low phase is not inside it")
    low = PERIODS[old] / 2
    return Case("held", old, FALL, FALL + OTHER_FALL * PERIODS[1 - old], FALL - S_BEFORE,
                (FALL - CLOSED_BEFORE, FALL + share * low), share)


def cases(kind):
    if kind == "dip":
        return [dip_case(old, window, at) for old in (0, 1) for window in dip_windows(old) for at in OTHER_AT]
    return [held_case(old, share) for old in (0, 1) for share in releases(old)]


def case_end(case):
    """Y must have shown the old clock's next pulse and, after a dip, the other clock's next high phase, into
    which a pulse of the old clock would merge."""
    ends = [case.fall + PERIODS[case.old]]
    if case.kind == "dip":
        ends.append(case.other_fall + PERIODS[case.new])
    return max(ends) + DELAY + SETTLED


# DECK

@dataclass
class Deck:
    netlist: Path
    corner: object
    kind: str
    cases: list = field(default_factory=list)

    @property
    def end(self):
        return max(case_end(case) for case in self.cases)

    def ports(self):
        return switch_ports(self.netlist)

    def probes(self, at):
        case = self.cases[at]
        names = [f"v(y_{at})", f"v(clk0_{at})", f"v(clk1_{at})"] + [f"v(x{at}.{net})" for net in INNER]
        if case.kind == "held":
            names += [f"v(x{at}.xmaster{case.old}_qint)", f"v(x{at}.xmaster{case.old}_qint_b)"]
        return names

    def all_probes(self):
        return [name for at in range(len(self.cases)) for name in self.probes(at)]

    def text(self):
        vdd = self.corner.vdd
        order = self.ports()
        end = self.end
        lines = [f'.include "{self.netlist.resolve()}"', driver_subckt(), "vvss vss 0 0", f"vvdd vdd 0 {vdd:g}",
                 *ELEMENTS]
        for at, case in enumerate(self.cases):
            offsets = [0.0, 0.0]
            offsets[case.old], offsets[case.new] = case.fall, case.other_fall
            nodes = {"Y": f"y_{at}", "CLK0": f"clk0_{at}", "CLK1": f"clk1_{at}", "S": f"s_{at}", "RESET_B": f"rb_{at}",
                     "VDD": "vdd", "VSS": "vss"}
            for clock in (0, 1):
                lines += [f"vc{clock}_{at} c{clock}_in_{at} 0 pwl({points(clock_wave(clock, end, vdd, offsets[clock]))})",
                          f"xd{clock}_{at} clk{clock}_{at} c{clock}_in_{at} vdd vss {DRIVER}"]
            lines += [f"vs_{at} s_in_{at} 0 pwl({points(step_wave([case.s_change], case.old, vdd))})",
                      f"xds_{at} s_{at} s_in_{at} vdd vss {DRIVER}",
                      f"vr_{at} rb_in_{at} 0 0", f"xdr_{at} rb_{at} rb_in_{at} vdd vss {DRIVER}",
                      f"x{at} {' '.join(nodes[port] for port in order)} {CELL}",
                      f"xl_{at} yb_{at} y_{at} vdd vss {DRIVER}", f"cl_{at} yb_{at} 0 {LOAD:g}",
                      f"vk_{at} k_{at} 0 pwl({points(control(case.element, vdd))})"]
            if case.kind == "dip":
                lines.append(f"sd_{at} x{at}.q{case.old} vss k_{at} 0 swdip")
            else:
                # qint_b sits OFFSET above qint while the element is closed
                lines += [f"sh_{at} x{at}.xmaster{case.old}_qint h_{at} k_{at} 0 swhold",
                          f"vh_{at} x{at}.xmaster{case.old}_qint_b h_{at} {OFFSET:g}"]
            for latch, level in set_state(case.old).items():
                lines.append(f".ic v(x{at}.{latch}_qint)={level * vdd:g} v(x{at}.{latch}_qint_b)={(1 - level) * vdd:g}")
        return "\n".join(lines + transient(OPTIONS, self.all_probes(), end))

    def work(self):
        count = devices(self.netlist, CELL) + 10
        return 1, len(self.cases) * count * self.end * 1e9

    def simulate(self, folder):
        sim.run(folder, f"held_{self.kind}", self.corner, self.text(), self.work(), "switch_held")
        probes = self.all_probes()
        waves = sim.read(Path(folder) / "waves.txt", probes, self.end)
        found = []
        for at, case in enumerate(self.cases):
            wave = {"time": waves.time, "y": waves[f"v(y_{at})"], "clocks": (waves[f"v(clk0_{at})"], waves[f"v(clk1_{at})"]),
                    "inner": {net: waves[f"v(x{at}.{net})"] for net in INNER}}
            if case.kind == "held":
                wave["qint"] = waves[f"v(x{at}.xmaster{case.old}_qint)"]
                wave["qint_b"] = waves[f"v(x{at}.xmaster{case.old}_qint_b)"]
            found.append(wave)
        return found


def control(element, vdd):
    closes, opens = element
    edge = 10e-12
    return [(0.0, 0.0), (closes - edge, 0.0), (closes, vdd), (opens - edge, vdd), (opens, 0.0)]


# JUDGING

def judge_y(case, wave, vdd):
    """Verdict on Y against the clock that S selects, from JUDGED_FROM to the end."""
    schedule = pulses.Schedule(case.old, ((case.s_change, case.new),), PERIODS, DELAY)
    return pulses.judge(wave["time"], wave["y"], wave["clocks"], vdd, schedule, (JUDGED_FROM, float(wave["time"][-1])))


def clean(verdict):
    return verdict.errors == 0 and verdict.min_high >= pulses.HIGH_RATIO and verdict.min_low >= pulses.LOW_RATIO


@dataclass
class Held:
    """What one held copy showed."""
    case: Case
    level: float                # held node at release, V
    gap: float                  # qint - qint_b at release, V
    resolved: float             # time from release to RESOLVED of VDD, s
    sense: int                  # 0 where qint went low (the offset's sense), 1 where it went high
    tau: float                  # regeneration time constant, s, or nan where the growth could not be read
    verdict: pulses.Verdict


def old_rise(case, wave, vdd):
    """The old clock's first rise at the cell after the closing edge."""
    rises = sim.crossings(wave["time"], wave["clocks"][case.old], vdd / 2, True)
    later = rises[rises > case.fall]
    if not len(later):
        raise BenchError(f"clock {case.old} does not rise after the closing edge")
    return float(later[0])


def read_held(case, wave, vdd):
    """Level and gap at release, the time to resolve and its sense, and the growth before the clock's next rise,
    where the master opens to D again. A master that stays undecided for DECIDE after its release fails."""
    time, qint, qint_b = wave["time"], np.asarray(wave["qint"], float), np.asarray(wave["qint_b"], float)
    release = case.element[1]
    level = float(np.interp(release, time, qint))
    gap = float(np.interp(release, time, qint - qint_b))
    after = (time > release) & (time <= release + DECIDE)
    difference = (qint - qint_b)[after]
    far = np.nonzero(np.abs(difference) >= RESOLVED * vdd)[0]
    if not len(far):
        raise BenchError(f"path {case.old}'s master released at {case.share:.2f} of the low phase is still undecided "
                         f"{DECIDE * 1e12:.0f} ps later")
    sense = int(difference[far[0]] > 0)
    resolved = float(time[after][far[0]] - release)
    return level, gap, resolved, sense, growth(time, qint - qint_b, release, old_rise(case, wave, vdd))


def growth(time, difference, start, end):
    """Regeneration time constant from three equally spaced readings of qint - qint_b, which cancels the level
    about which it grows: (d3 - d2) / (d2 - d1) = exp(h / tau). The readings span GROWTH in magnitude."""
    inside = (time >= start) & (time <= end)
    span_time, span = time[inside], np.abs(difference[inside])
    low = np.nonzero(span >= GROWTH[0])[0]
    high = np.nonzero(span >= GROWTH[1])[0]
    if not len(low) or not len(high) or high[0] <= low[0]:
        return float("nan")
    first = float(np.interp(GROWTH[0], span[low[0] - 1:low[0] + 1], span_time[low[0] - 1:low[0] + 1])) if low[0] else float(span_time[0])
    last = float(np.interp(GROWTH[1], span[high[0] - 1:high[0] + 1], span_time[high[0] - 1:high[0] + 1]))
    step = (last - first) / 2
    if step <= 0:
        return float("nan")
    readings = np.interp([first, first + step, last], time, np.abs(difference))
    ratio = (readings[2] - readings[1]) / (readings[1] - readings[0])
    return float(step / np.log(ratio)) if ratio > 1 else float("nan")


def judge_held(cases_and_waves, vdd):
    """[Held] of one path's copies. The latest release gives the balance level, which must be steady over
    STEADY before it; every copy must be released within MARGIN of it and resolve in the offset's sense."""
    if not cases_and_waves:
        raise BenchError("no held copy")
    latest_case, latest_wave = max(cases_and_waves, key=lambda pair: pair[0].element[1])
    release = latest_case.element[1]
    time, qint = latest_wave["time"], np.asarray(latest_wave["qint"], float)
    steady = (time >= release - STEADY) & (time <= release)
    if not steady.any():
        raise BenchError("the latest release has no held wave before it")
    spread = float(qint[steady].max() - qint[steady].min())
    if spread > MARGIN / 2:
        raise BenchError(f"path {latest_case.old}'s held node moved {spread * 1e3:.1f} mV over the {STEADY * 1e9:.1f} ns "
                         f"before the latest release, so no balance level can be read")
    balance = float(np.interp(release, time, qint))
    found = []
    for case, wave in cases_and_waves:
        level, gap, resolved, sense, tau = read_held(case, wave, vdd)
        if abs(level - balance) > MARGIN:
            raise BenchError(f"path {case.old}'s master released at {case.share:.2f} of the low phase is "
                             f"{(level - balance) * 1e3:+.1f} mV from its balance level {balance:.3f} V, past the margin of "
                             f"{MARGIN * 1e3:.0f} mV")
        if sense != 0:
            raise BenchError(f"path {case.old}'s master released at {case.share:.2f} of the low phase resolved to 1, "
                             f"against its offset")
        found.append(Held(case, level, gap, resolved, sense, tau, judge_y(case, wave, vdd)))
    return balance, found


def allowance(held):
    """Latest release, as a share of the low phase, at which Y stayed clean with every earlier release clean too;
    0 where the earliest was not clean."""
    found = 0.0
    for item in sorted(held, key=lambda item: item.case.share):
        if not clean(item.verdict):
            break
        found = item.case.share
    return found


# MEAN TIME BETWEEN FAILURES

def s_rate():
    """Fastest S changes that the datasheet allows: one in three cycles of the slower clock, per second."""
    return 1 / (3 * max(PERIODS))


def mtbf(share, tau, window, old):
    """Seconds between failures of path old's master, which has share of its clock's low phase to resolve, a
    sample in each period of its clock and S changing at s_rate(): exp(t / tau) / (window f_clock f_S)."""
    if not tau > 0 or not window > 0 or not share > 0:
        raise BenchError(f"no mean time between failures from share {share}, tau {tau} and window {window}")
    resolve = share * PERIODS[old] / 2
    return float(np.exp(resolve / tau) / (window / PERIODS[old] * s_rate()))


def slew(time, wave, vdd, after, rising):
    """20% to 80% time of the first edge of wave in the given sense after the time given."""
    low = sim.crossings(time, wave, 0.2 * vdd, rising)
    high = sim.crossings(time, wave, 0.8 * vdd, rising)
    first, second = (low, high) if rising else (high, low)
    first = first[first > after]
    if not len(first):
        raise BenchError(f"no {'rising' if rising else 'falling'} edge after {after * 1e9:.3f} ns")
    second = second[second > first[0]]
    if not len(second):
        raise BenchError(f"the edge after {after * 1e9:.3f} ns does not finish")
    return float(second[0] - first[0])


def aperture(liberty, case, wave, vdd):
    """Setup plus hold of picsel_latp_1's D falling against its GATE falling, from the corner's Liberty at the
    slews of the held copy's enable and clock at the switch: the master's window for an enable that falls, as
    it does at a turn-off. Returns (window, D slew, GATE slew) in s."""
    d_slew = slew(wave["time"], wave["inner"][f"e{case.old}"], vdd, case.s_change - 0.1e-9, False)
    gate_slew = slew(wave["time"], wave["clocks"][case.old], vdd, case.fall - 0.2e-9, False)
    try:
        library = libread.read(liberty)
        cell = library.find("cell", "picsel_latp_1")
        pin = cell.find("pin", "D") if cell else None
        if pin is None:
            raise BenchError(f"{liberty} has no pin D of picsel_latp_1")
        found = {}
        for timing in pin.all("timing"):
            kind = timing.get("timing_type")
            if timing.get("related_pin") == "GATE" and kind in ("setup_falling", "hold_falling"):
                table = timing.first("fall_constraint")
                if table is None:
                    raise BenchError(f"{liberty}: picsel_latp_1's {kind} has no fall_constraint")
                found[kind] = libread.value_at(table, d_slew * 1e9, gate_slew * 1e9) * 1e-9
    except libread.LibertyError as error:
        raise BenchError(f"{liberty}: {error}") from None
    if sorted(found) != ["hold_falling", "setup_falling"]:
        raise BenchError(f"{liberty}: picsel_latp_1's D has {' and '.join(sorted(found)) or 'no'} constraint on GATE, "
                         f"not setup_falling and hold_falling")
    window = found["setup_falling"] + found["hold_falling"]
    if not window > 0:
        raise BenchError(f"{liberty}: picsel_latp_1's setup and hold add to {window * 1e12:.1f} ps")
    return window, d_slew, gate_slew


# REPORT

def decks(netlist, corner):
    """One deck for each dip case, since each has its own clock phases and a deck's time step follows every edge
    in it, and one for each path's held copies, which share their clocks."""
    found = [Deck(netlist, corner, f"dip{index}", [case]) for index, case in enumerate(cases("dip"))]
    found += [Deck(netlist, corner, f"held{old}", [case for case in cases("held") if case.old == old]) for old in (0, 1)]
    return found


def run(netlist, corner, folder, workers, liberty):
    """(dip verdicts, {path: (balance, [Held], aperture)}, seconds)."""
    folder = Path(folder)
    started = time.monotonic()
    planned = decks(netlist, corner)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(deck.simulate, folder / deck.kind) for deck in planned]
        results = [future.result() for future in futures]
    vdd = corner.vdd
    dips, held = [], {}
    for deck, waves in zip(planned, results):
        if deck.cases[0].kind == "dip":
            dips += [(case, judge_y(case, wave, vdd)) for case, wave in zip(deck.cases, waves)]
        else:
            balance, items = judge_held(list(zip(deck.cases, waves)), vdd)
            held[deck.cases[0].old] = (balance, items, aperture(liberty, deck.cases[0], waves[0], vdd))
    return dips, held, time.monotonic() - started


def ratio(value):
    return f"{value:.3f}" if np.isfinite(value) else "none"


def report(dips, held, seconds, work):
    lines, runts = [], pulses.Verdict()
    for case, verdict in dips:
        runts.add(verdict)
        start, end = (moment - case.fall for moment in case.element)
        lines.append(f"* dip of Q{case.old} {start * 1e9:.3f} to {end * 1e9:.3f} ns after CLK{case.old} falls, CLK{case.new} "
                     f"falling {(case.other_fall - case.fall) * 1e9:.3f} ns after it: {verdict.errors} errors, "
                     f"high ratio {ratio(verdict.min_high)}, low ratio {ratio(verdict.min_low)}")
    for moment, words in sorted(runts.findings)[:20]:
        lines.append(f"*   {moment * 1e9:.4f} ns {words}")
    figures = {"runt_pulses": runts.errors}
    if np.isfinite(runts.min_high):
        figures["dip_min_high_ratio"] = runts.min_high
    if np.isfinite(runts.min_low):
        figures["dip_min_low_ratio"] = runts.min_low
    shares = []
    for old, (balance, items, (window, d_slew, gate_slew)) in sorted(held.items()):
        lines.append(f"* path {old}'s master held at {balance:.3f} V with qint {OFFSET * 1e3:.0f} mV under qint_b, "
                     f"released within {MARGIN * 1e3:.0f} mV of it:")
        for item in items:
            lines.append(f"*   release at {item.case.share:.3f} of the low phase: {item.level:.3f} V, gap "
                         f"{item.gap * 1e3:+.1f} mV, resolved to {item.sense} in {item.resolved * 1e12:.0f} ps, tau "
                         f"{item.tau * 1e12:.2f} ps, Y {'clean' if clean(item.verdict) else 'not clean'} "
                         f"({item.verdict.errors} errors, high ratio {ratio(item.verdict.min_high)}, low ratio "
                         f"{ratio(item.verdict.min_low)})")
            for moment, words in sorted(item.verdict.findings)[:4]:
                lines.append(f"*     {moment * 1e9:.4f} ns {words}")
        share = allowance(items)
        taus = [item.tau for item in items if np.isfinite(item.tau)]
        if not taus:
            raise BenchError(f"no regeneration time constant could be read on path {old}")
        tau = float(np.median(taus))
        shares.append(share)
        lines.append(f"* path {old}: aperture {window * 1e12:.2f} ps (picsel_latp_1's setup plus hold at D slew "
                     f"{d_slew * 1e12:.1f} ps and GATE slew {gate_slew * 1e12:.1f} ps), S at most every "
                     f"{1 / s_rate() * 1e9:.1f} ns")
        figures[f"allowance{old}"] = share
        figures[f"tau{old}_ps"] = tau * 1e12
        figures[f"aperture{old}_ps"] = window * 1e12
        if share > 0:
            between = mtbf(share, tau, window, old)
            figures[f"mtbf{old}_log10_s"] = float(np.log10(between))
            figures[f"failure{old}_log10_per_change"] = float(np.log10(1 / (between * s_rate())))
    figures["allowance"] = min(shares)
    lines.append(f"* {work[0]} transients, {work[1] / 1e3:.1f} device-us, {seconds:.0f} s")
    for name, value in figures.items():
        lines.append(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    lines.append(f"device_us = {work[1] / 1e3:.2f}")
    return "\n".join(lines)


def planned_work(netlist):
    """Device-us of one corner, from the decks as planned."""
    return sum(deck.work()[1] for deck in decks(netlist, None)) / 1e3


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m picsel.measure.switch_held")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", help="a corner of signoff/picsel.limits.toml, in place of the sign-off's")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/switch_held"))
    parser.add_argument("--liberty", default="lib/picsel_{corner}.lib", help="the corner's Liberty, for the aperture")
    # The sign-off runs both corners at once, so each takes half the cores.
    parser.add_argument("--workers", type=int, default=max(1, min(4, sim.cores() // 2)))
    args = parser.parse_args(argv)
    try:
        if not args.netlist or not Path(args.netlist).is_file():
            raise BenchError(f"no netlist {args.netlist}")
        corner = sim.load_corners()[args.corner] if args.corner else corner_from_environment()
        liberty = Path(args.liberty.format(corner=corner.name))
        if not liberty.is_file():
            raise BenchError(f"no Liberty {liberty} for the aperture")
        planned = planned_work(Path(args.netlist))
        if planned > BUDGET:
            raise BenchError(f"the decks come to {planned:.1f} device-us, over the bench's {BUDGET:.0f}")
        before = sim.LEDGER.totals()
        dips, held, seconds = run(Path(args.netlist), corner, Path(args.folder), args.workers, liberty)
        after = sim.LEDGER.totals()
        print(report(dips, held, seconds, (after[1] - before[1], after[2] - before[2])))
    except (BenchError, pulses.JudgeError, sim.SimulationError, sim.CornerError, KeyError) as error:
        print(f"switch_held: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
