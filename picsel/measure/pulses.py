from dataclasses import dataclass, field

import numpy as np

from ..sim import crossings

LOW, HIGH, MIDDLE = 0.1, 0.9, 0.5      # shares of VDD
HIGH_RATIO, LOW_RATIO = 0.95, 0.95


class JudgeError(Exception):
    pass


@dataclass(frozen=True)
class Pulse:
    rise: float
    fall: float

    @property
    def width(self):
        return self.fall - self.rise


@dataclass
class Verdict:
    runts: int = 0
    missing: int = 0
    extra: int = 0
    wrong: int = 0
    min_high: float = np.inf
    min_low: float = np.inf
    findings: list = field(default_factory=list)   # (time, words)

    @property
    def errors(self):
        return self.runts + self.missing + self.extra + self.wrong

    def add(self, other):
        for name in ("runts", "missing", "extra", "wrong"):
            setattr(self, name, getattr(self, name) + getattr(other, name))
        self.min_high = min(self.min_high, other.min_high)
        self.min_low = min(self.min_low, other.min_low)
        self.findings += other.findings

    def note(self, kind, time, words):
        setattr(self, kind, getattr(self, kind) + 1)
        self.findings.append((time, f"{kind}: {words}"))


def clock_pulses(time, wave, vdd):
    """High phases of a clock at its 50% crossings, and its falls."""
    rises = crossings(time, wave, MIDDLE * vdd, True)
    falls = crossings(time, wave, MIDDLE * vdd, False)
    pulses = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            pulses.append(Pulse(float(rise), float(later[0])))
    return pulses, [float(fall) for fall in falls]


def swings(time, wave, vdd, verdict):
    """Whole output pulses at 50%, counting every swing that crosses 10% of VDD without reaching 90% (or the
    reverse) as a runt. A swing still under way at the end is left out."""
    low, high, middle = LOW * vdd, HIGH * vdd, MIDDLE * vdd
    if wave[0] <= low:
        state = "low"
    elif wave[0] >= high:
        state = "high"
    else:
        verdict.note("runts", float(time[0]), "output between 10% and 90% of VDD at the start")
        state = "low" if wave[0] < middle else "high"
    pulses, rise, start = [], None, None
    for index in range(1, len(wave)):
        value = wave[index]
        if state == "low" and value > low:
            state, start = "rising", index
        elif state == "rising":
            if value >= high:
                state = "high"
                rise = float(crossings(time[start - 1:index + 1], wave[start - 1:index + 1], middle, True)[-1])
            elif value <= low:
                verdict.note("runts", float(time[index]), "output rose past 10% and fell back")
                state = "low"
        elif state == "high" and value < high:
            state, start = "falling", index
        elif state == "falling":
            if value <= low:
                state = "low"
                fall = float(crossings(time[start - 1:index + 1], wave[start - 1:index + 1], middle, False)[-1])
                if rise is not None:
                    pulses.append(Pulse(rise, fall))
                rise = None
            elif value >= high:
                verdict.note("runts", float(time[index]), "output fell past 90% and rose back")
                state = "high"
    return pulses


@dataclass(frozen=True)
class Schedule:
    """What Y must carry: the clock selected at the start and each change (time, clock selected after it)."""
    start: int
    changes: tuple
    periods: tuple          # of clock 0 and clock 1, s
    delay: float            # longest clock to output delay that still counts as the same pulse, s

    def selected(self, time):
        clock = self.start
        for moment, chosen in self.changes:
            if moment <= time:
                clock = chosen
        return clock


def source(pulse, clocks, expected, delay):
    """(clock, its pulse) that made an output pulse: both edges lie within delay of that clock's, so that a
    clipped pulse keeps its source and is judged by its ratio. Where no clock fits, the clock pulse that
    overlaps the output pulse most, for its ratio, and False."""
    fits = []
    for clock, pulses in enumerate(clocks):
        for candidate in pulses:
            if abs(pulse.rise - candidate.rise) <= delay and abs(pulse.fall - candidate.fall) <= delay:
                fits.append((clock, candidate))
    if fits:
        return min(fits, key=lambda fit: (fit[0] != expected, fit[1].rise)), True
    overlaps = [(min(pulse.fall, candidate.fall) - max(pulse.rise, candidate.rise), clock, candidate)
                for clock, pulses in enumerate(clocks) for candidate in pulses]
    if not overlaps:
        return None, False
    overlap, clock, candidate = max(overlaps, key=lambda item: (item[0], -item[1]))
    return ((clock, candidate) if overlap > 0 else None), False


def judge(time, output, clocks, vdd, schedule, window):
    """Verdict on an output wave against clock waves [clock 0, clock 1] over window (start, end), by the pulse
    rules of the clock switch: each output pulse is one whole high phase of the clock that made it, and the
    handover after each change follows the rules of doc/bank.rst."""
    time = np.asarray(time, float)
    output = np.asarray(output, float)
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise JudgeError("the waves' time does not rise")
    if any(len(wave) != len(time) for wave in (output, *clocks)):
        raise JudgeError("the waves differ in length")
    start, end = window
    if not time[0] <= start < end <= time[-1]:
        raise JudgeError(f"window {start:.4g} to {end:.4g} s lies outside the waves")
    verdict = Verdict()

    # Clock pulses come from the whole run, so that an output pulse just inside the window keeps its source.
    clock_highs, clock_falls = [], []
    for wave in clocks:
        highs, falls = clock_pulses(time, np.asarray(wave, float), vdd)
        clock_highs.append(highs)
        clock_falls.append(falls)
    for clock in {schedule.start} | {chosen for _, chosen in schedule.changes}:
        if not clock_highs[clock]:
            raise JudgeError(f"clock {clock} is selected and has no whole pulse")
    inside = (time >= start) & (time <= end)
    out = swings(time[inside], output[inside], vdd, verdict)

    # SOURCES AND HIGH RATIOS
    made = []       # (output pulse, clock, clock pulse)
    for pulse in out:
        expected = schedule.selected(pulse.rise)
        found, fits = source(pulse, clock_highs, expected, schedule.delay)
        if found is None:
            verdict.note("wrong", pulse.rise, "output pulse overlaps no clock pulse")
            continue
        clock, made_by = found
        if not fits:
            verdict.note("wrong", pulse.rise, f"output pulse does not follow the edges of clock {clock}")
        verdict.min_high = min(verdict.min_high, pulse.width / made_by.width)
        made.append((pulse, clock, made_by))

    # LOW RATIOS
    for (before, _, _), (after, clock, made_by) in zip(made, made[1:]):
        falls = [fall for fall in clock_falls[clock] if fall < made_by.rise]
        if falls:
            verdict.min_low = min(verdict.min_low, (after.rise - before.fall) / (made_by.rise - falls[-1]))

    # EXPECTED PULSES
    shown = {(clock, made_by.rise) for _, clock, made_by in made}
    bounds = [start] + [moment for moment, _ in schedule.changes if start < moment < end] + [end]
    old = None
    for number, (begin, finish) in enumerate(zip(bounds, bounds[1:])):
        new = schedule.selected(begin)
        if number:
            old = schedule.selected(np.nextafter(begin, -np.inf))
        segment(verdict, schedule, clock_highs, shown, made, (begin, finish, end), old if old != new else None, new)
    return verdict


def segment(verdict, schedule, clock_highs, shown, made, bounds, old, new):
    """Rules for the pulses that start in one stretch (begin, finish) of a fixed selection, in a window that
    ends at end; old is the clock before the change that opens the stretch, or None."""
    begin, finish, end = bounds
    due = [pulse for pulse in clock_highs[new] if begin <= pulse.rise < finish and pulse.fall + schedule.delay < end]
    present = [(new, pulse.rise) in shown for pulse in due]
    if old is None:
        deadline = begin
    else:
        deadline = begin + 1.5 * schedule.periods[old] + 2 * schedule.periods[new]
    first = next((pulse.rise for pulse, there in zip(due, present) if there), None)
    for pulse, there in zip(due, present):
        if not there and (pulse.rise >= deadline or (first is not None and pulse.rise > first)):
            verdict.note("missing", pulse.rise, f"no output pulse for clock {new}")

    olds = 0
    for pulse, clock, made_by in made:
        if not begin <= made_by.rise < finish or clock == new:
            continue
        if clock == old:
            olds += 1
            if olds > 1:
                verdict.note("extra", pulse.rise, f"a second pulse of the old clock {old} after the change")
            elif first is not None and made_by.rise > first:
                verdict.note("extra", pulse.rise, f"a pulse of the old clock {old} after the new clock's first")
        else:
            verdict.note("wrong", pulse.rise, f"a pulse of clock {clock} while clock {new} is selected")
