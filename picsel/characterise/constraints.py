import math
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from .. import libread, sim
from .bench import Bench, pwl, ramp
from .tables import SLEWS

CONSTRAINT_SLEWS = (SLEWS[0], SLEWS[4], SLEWS[6])
PUSHOUT = 0.10  # largest push-out of the delay that a constraint allows
GLITCH = 0.10  # of the swing, on an output that must stand
LEVEL = 0.10  # of the swing: how near its rail the stored value must be
HIGH_SHARE = 0.90  # least gated-clock high pulse, as a share of the clock's high phase
START = 0.3e-9  # settled start, from the .ic state
SETTLE = 1.0e-9  # from the end of the later ramp to the reading of a latch
HIGH = 1.5e-9  # a clock gate's clock is high for the slower ramp and this
FALL_READ = 0.5e-9  # from the end of a gate's clock fall to the reading of its output
AMPLE = 1e-9  # from the end of one ramp to the start of the other, in the run that gives the reference delay
RESOLUTION = 1e-12  # a search ends with a failing offset this close below its passing one
RESOLUTION_SHARE = 1e-3  # or this share of its slowest ramp, where that is wider
GRID = 0.1e-12  # every offset tried is a multiple of this
WIDE = (-1.5e-9, 1.5e-9)  # window of a search with no seed
PULSE_WIDE = (5e-12, 1.5e-9)
WIDE_COPIES = 4
NEAR = 40e-12  # least half window of a seeded search
NEAR_SHARE = 0.1  # of the change of slowest ramp from the seeding entry, added to the half window
SPARE_MOVES = 3  # least further steps of a search that has not bracketed its limit yet
CROSS_NEAR = 10e-12  # half window of a search seeded from the other corner
UNIT = 1e-9  # the Liberty's time unit
INTERPOLATIONS = 4  # steps of a continuous search that may try interpolated offsets
FLOOR = 0.005  # least push-out that is read as a distance from the limit
LEAST = -10e-9
LEAST_PULSE = 5e-12
FINE_STEP = 2e-12  # step of a trial whose ramps are all at the fastest slew


class ConstraintError(Exception):
    pass


# JUDGE
@dataclass
class Observation:
    stored: bool  # the output holds the due level one phase after the closing edge
    delay: float = None  # from the counted edge, where the output moves
    glitch: float = None  # share of the swing, where it must stand
    ratio: float = None  # gated clock: longest high pulse over the clock's high phase


def phase(slew_pin, slew_related):
    """A clock gate's high phase in a trial."""
    return max(ramp(slew_pin), ramp(slew_related)) + HIGH


def observe(waves, output, start_level, final_level, counted, close, reading, vdd):
    stored = abs(waves.at(output, reading) - final_level * vdd) <= LEVEL * vdd
    if start_level == final_level:
        low, high = waves.extremes(output, min(counted, close), reading)
        return Observation(stored, glitch=(high if final_level == 0 else vdd - low) / vdd)
    crossings = waves.crossings(output, vdd / 2, final_level == 1, counted, reading)
    return Observation(stored, delay=crossings[-1] - counted if crossings else None)


def observe_gated(waves, output, due, rise, fall, begin, reading, vdd):
    """GCLK against one high phase of CLK (rise to fall, 50% times): a due pulse by its longest high interval and
    its delay from the rise, a due low by its highest excursion from begin to reading."""
    if due == 0:
        _, high = waves.extremes(output, begin, reading)
        return Observation(True, glitch=high / vdd)
    ups = waves.crossings(output, vdd / 2, True, begin, reading)
    downs = waves.crossings(output, vdd / 2, False, begin, reading)
    if waves.at(output, begin) >= vdd / 2:
        raise ConstraintError(f"{output} is already high at {begin * 1e12:.4g} ps, before the clock's rise")
    pulses = []
    for up in ups:
        down = next((time for time in downs if time > up), None)
        if down is None:
            raise ConstraintError(f"{output} does not fall again by {reading * 1e12:.4g} ps")
        pulses.append((down - up, up, down))
    if not pulses:
        return Observation(False)
    width, up, down = max(pulses)
    _, top = waves.extremes(output, up, down)
    return Observation(top >= (1 - LEVEL) * vdd, delay=up - rise, ratio=width / (fall - rise))


def passes(observation, reference=None):
    """A latch step passes when the value is still stored one phase after the closing edge and either the delay is
    pushed out by under PUSHOUT against the reference or a standing output strays by under GLITCH of the swing.
    A clock-gate step with a due pulse also needs the pulse to last HIGH_SHARE of the clock's high phase."""
    if not observation.stored:
        return False
    if observation.glitch is not None:
        return observation.glitch < GLITCH
    if observation.ratio is not None and observation.ratio < HIGH_SHARE:
        return False
    if observation.delay is None:
        return False
    if reference is None or reference <= 0:
        raise ConstraintError("a push-out needs a positive reference delay")
    return observation.delay / reference - 1 < PUSHOUT


def score(observation, reference):
    """Distance of a step from its limit where the criterion is continuous: the larger of ln(push-out / PUSHOUT) and
    ln(HIGH_SHARE / ratio), so 0 at the limit and negative inside it. reference is the observation at an ample offset.
    Each part counts only where it has moved by more than FLOOR from the reference, because near the reference it is
    flat; None where neither has, or where the output does not take its due value."""
    if not observation.stored or observation.delay is None:
        return None
    if reference is None or not reference.delay or reference.delay <= 0:
        raise ConstraintError("a push-out needs a positive reference delay")
    parts = []
    pushout = observation.delay / reference.delay - 1
    if pushout > FLOOR:
        parts.append(math.log(pushout / PUSHOUT))
    if observation.ratio and reference.ratio and 1 - observation.ratio / reference.ratio > FLOOR:
        parts.append(math.log(HIGH_SHARE / observation.ratio))
    return max(parts) if parts else None


# SEARCH
def snap(offset):
    return round(round(offset / GRID) * GRID, 15)


@dataclass
class Search:
    """The least passing offset of a constraint, to its resolution. The first step tries an evenly spaced window. Until the
    limit is bracketed, each step moves one offset beyond the tried ones by twice their span, at most spare times. A
    bracket is then halved in each step, as many steps as halving it to the resolution takes. A continuous search may
    instead try the offset at which the scores of its nearest scored steps cross zero, with one just short of it, in
    up to INTERPOLATIONS steps, which are added to its count."""
    least: float  # no offset below this is tried
    window: tuple
    copies: int  # offsets of the first step
    continuous: bool
    resolution: float = RESOLUTION
    spare: int = SPARE_MOVES
    tried: dict = field(default_factory=dict)  # offset: (passes, score or None)
    steps: int = 0
    count: int = None  # steps allowed, once the limit is bracketed
    interpolations: int = 0
    planned: tuple = ()
    kept: dict = field(default_factory=lambda: {"failing": 0, "passing": 0})  # interpolated steps that left each end
    halved: bool = True  # the last step at least halved the bracket, or was not interpolated

    @property
    def passing(self):
        """The least offset above which everything tried passes."""
        found = None
        for offset in sorted(self.tried, reverse=True):
            if not self.tried[offset][0]:
                break
            found = offset
        return found

    @property
    def failing(self):
        passing = self.passing
        return max((offset for offset, (ok, _) in self.tried.items() if not ok and (passing is None or offset < passing)), default=None)

    @property
    def bracketed(self):
        return self.passing is not None and self.failing is not None

    @property
    def met(self):
        return self.bracketed and self.passing - self.failing <= self.resolution + GRID / 2

    @property
    def done(self):
        if self.met:
            return True
        return self.steps >= (self.count if self.count is not None else 1 + self.spare + self.interpolations)

    def estimate(self):
        """Where the line through the scored offsets nearest the limit crosses zero, or None."""
        passing, failing = self.passing, self.failing
        scored = sorted((offset, value) for offset, (_, value) in self.tried.items() if value is not None)
        above = [(offset, value) for offset, value in scored if passing is not None and offset >= passing and value < 0]
        below = [(offset, value) for offset, value in scored if failing is not None and offset <= failing and value >= 0]
        if above and below:
            # Illinois rule: an end kept through interpolated steps counts for less each time, so the estimate does
            # not creep up on the limit from one side.
            (low, low_value), (high, high_value) = below[-1], above[0]
            low_value *= 0.5 ** self.kept["failing"]
            high_value *= 0.5 ** self.kept["passing"]
        elif len(above) >= 2:
            (low, low_value), (high, high_value) = above[:2]
        elif len(below) >= 2:
            (low, low_value), (high, high_value) = below[-2:]
        else:
            return None
        if high_value >= low_value:
            return None
        return low - low_value * (high - low) / (high_value - low_value)

    def interpolated(self, low, high, beyond=None):
        """The estimate rounded up by half the resolution and the offset just short of it, where both lie strictly
        between low and high (either may be None, for an open side). Beyond a bracket (beyond is "low" or "high"), the
        second offset lies as far past the estimate as the estimate lies from the nearest offset tried."""
        if not self.continuous or self.interpolations >= INTERPOLATIONS:
            return []
        guess = self.estimate()
        if guess is None:
            return []
        inside = lambda offset: (low is None or offset > low) and (high is None or offset < high) and offset >= self.least
        if not inside(guess):
            return []
        top = snap(guess + self.resolution / 2)
        if beyond == "low":
            found = [snap(top - max(self.resolution, high - top)), top]
        elif beyond == "high":
            found = [top, snap(top + max(self.resolution, top - low))]
        else:
            found = [snap(top - self.resolution), top]
        return [offset for offset in found if inside(offset)]

    def offsets(self):
        """The offsets of the next step, in rising order."""
        if not self.tried:
            low, high = self.window
            found = [snap(low + (high - low) * k / (self.copies - 1)) for k in range(self.copies)]
            self.planned = ("window", found)
            return found
        passing, failing = self.passing, self.failing
        ordered = sorted(self.tried)
        if self.bracketed:
            # An interpolated step that did not halve the bracket is followed by a halving one.
            found = self.interpolated(failing, passing) if self.halved else []
            if found:
                self.planned = ("interpolated", found)
                return found
            found = [snap((failing + passing) / 2)]
            self.planned = ("halved", found)
            return found
        span = ordered[-1] - ordered[0]
        if passing is None:
            reach = (ordered[-1], ordered[-1] + 2 * span)
            found = self.interpolated(*reach, beyond="high")
            self.planned = ("interpolated", found) if found else ("moved", [snap(reach[1])])
            return self.planned[1]
        if ordered[0] <= self.least:
            raise ConstraintError(f"the cell passes at {ordered[0] * 1e12:.4g} ps, the least offset a search tries")
        reach = (max(self.least, ordered[0] - 2 * span), ordered[0])
        found = self.interpolated(*reach, beyond="low")
        self.planned = ("interpolated", found) if found else ("moved", [snap(reach[0])])
        return self.planned[1]

    def take(self, results):
        """results: {offset: (passes, score or None)} of the offsets last planned."""
        kind, planned = self.planned
        if sorted(results) != sorted(planned):
            raise ConstraintError("a search took results for offsets it did not plan")
        was, ends = self.bracketed, (self.failing, self.passing)
        self.steps += 1
        self.interpolations += kind == "interpolated"
        self.tried |= results
        self.halved = kind != "interpolated" or not was or self.passing - self.failing <= (ends[1] - ends[0]) / 2
        if kind == "interpolated" and was:
            moved = {"failing": self.failing != ends[0], "passing": self.passing != ends[1]}
            for end in self.kept:
                self.kept[end] = 0 if moved[end] or all(moved.values()) else self.kept[end] + 1
        if self.bracketed and not was:
            width = self.passing - self.failing
            halvings = max(0, math.ceil(math.log2(width / self.resolution) - 1e-9))
            spare = INTERPOLATIONS - self.interpolations if self.continuous else 0
            self.count = self.steps + halvings + spare

    def result(self):
        """(the passing end, the width of the last bracket)."""
        if not self.met:
            seen = ", ".join(f"{offset * 1e12:.4g} ps {'passes' if ok else 'fails'}" for offset, (ok, _) in sorted(self.tried.items()))
            state = "no bracket" if not self.bracketed else "no bracket within the resolution"
            raise ConstraintError(f"the search found {state} in its {self.steps} steps ({seen})")
        return self.passing, self.passing - self.failing


# BENCH
def order(race):
    if race.kind == "pulse":
        return [race.pin, race.pin]
    return [race.pin, race.related] if race.kind in ("setup", "recovery") else [race.related, race.pin]


def expected(cell, race):
    """(output levels at the start, output levels after the two events in their due order)."""
    key = cell.race_start(race)
    before = cell.shown(*cell.unpack(key))
    for pin in order(race):
        key = cell.toggle(key, pin)
    return before, cell.shown(*cell.unpack(key))


def due_level(cell, race):
    """The output of a clock gate while its clock is high in the race: after the clock's last rise."""
    key, level = cell.race_start(race), None
    output = cell.gating["out"]
    for pin in order(race):
        key = cell.toggle(key, pin)
        levels, state = cell.unpack(key)
        if pin == cell.gating["clock"] and levels[pin]:
            level = cell.shown(levels, state)[output]
    if level is None:
        raise ConstraintError(f"{cell.name}: the {race.kind} race of {race.pin} has no clock rise")
    return level


def moves(cell, race):
    """Whether the race's due outcome is an output edge, whose delay push-out is judged."""
    if cell.gating:
        return due_level(cell, race) == 1
    before, after = expected(cell, race)
    return before != after


def gated_times(cell, race, offset, slew_pin, slew_related, start=START):
    """(constrained pin's edge times, related pin's edge times, clock rise, clock fall, first edge, reading) of a
    clock-gate trial, whose clock is high for phase() and is read FALL_READ after its fall has ended."""
    pin_times, related_times, counted, close = trial_times(race, offset, slew_pin, slew_related, start)
    high = phase(slew_pin, slew_related)
    clock_slew = slew_pin if race.pin == cell.gating["clock"] else slew_related
    if race.kind != "pulse":
        rise, fall = close, close + high
        related_times = related_times + [fall]
    elif race.edge == "rise":
        rise, fall = pin_times
    else:
        rise = pin_times[1]
        fall = rise + high
        pin_times = pin_times + [fall]
    first = min(pin_times + related_times)
    return pin_times, related_times, rise, fall, first - ramp(max(slew_pin, slew_related)) / 2, fall + ramp(clock_slew) / 2 + FALL_READ


def trial_times(race, offset, slew_pin, slew_related, start=START):
    """(constrained pin's edge times, related pin's edge times, the edge a delay counts from, the closing edge)."""
    if race.kind == "pulse":
        first = start + ramp(slew_pin) / 2
        return [first, first + offset], [], first, first + offset
    if race.kind in ("setup", "recovery"):
        close = start + max(ramp(slew_related) / 2, offset + ramp(slew_pin) / 2)
        return [close - offset], [close], close - offset, close
    close = start + max(ramp(slew_related) / 2, -offset + ramp(slew_pin) / 2)
    return [close + offset], [close], close + offset, close


def trial(cell, race, offset, slew_pin, slew_related, vdd):
    """(input waves {pin: PWL points}, end, judge) of one trial, where judge(waves, output wave) is its Observation."""
    if cell.gating:
        pin_times, related_times, rise, fall, begin, reading = gated_times(cell, race, offset, slew_pin, slew_related)
        due = due_level(cell, race)
        judge = lambda waves, wave: observe_gated(waves, wave, due, rise, fall, begin, reading, vdd)
    else:
        pin_times, related_times, counted, close = trial_times(race, offset, slew_pin, slew_related)
        ends = [time + ramp(slew_pin) / 2 for time in pin_times] + [time + ramp(slew_related) / 2 for time in related_times]
        reading = max(ends) + SETTLE
        before, after = expected(cell, race)
        output = cell.outputs[0]
        judge = lambda waves, wave: observe(waves, wave, before[output], after[output], counted, close, reading, vdd)
    end = reading + 0.1e-9
    given = {pin: pwl(race.start[pin], [], vdd, end) for pin in cell.inputs}
    given[race.pin] = pwl(race.start[race.pin], [(time, slew_pin) for time in pin_times], vdd, end)
    if race.kind != "pulse":
        given[race.related] = pwl(race.start[race.related], [(time, slew_related) for time in related_times], vdd, end)
    return given, end, judge


class Trials:
    """One copy of the cell, started by .ic in one race start state and loaded once into the thread's ngspice, on
    which each trial is a transient of its own with its input waves altered."""

    def __init__(self, cell, corner, netlist, load, key, folder, name):
        self.cell, self.corner, self.key, self.count = cell, corner, key, 0
        self.bench = Bench(cell, netlist, corner)
        self.bench.add({output: load for output in cell.outputs})
        levels, state = cell.unpack(key)
        self.bench.run(1e-9, [{pin: [(0.0, levels[pin] * corner.vdd)] for pin in cell.inputs}])
        self.bench.preset(0, state, ".ic")
        self.folder, self.name = Path(folder), name
        self.circuit = sim.Circuit(folder, name, corner, self.bench.circuit() + [sim.OPTIONS], cell.name, "constraints")

    def __enter__(self):
        self.circuit.__enter__()
        return self

    def __exit__(self, *exception):
        self.circuit.__exit__(*exception)

    def observe(self, race, offset, slew_pin, slew_related, step=None):
        if self.cell.race_start(race) != self.key:
            raise ConstraintError(f"{self.cell.name}: the {race.kind} race of {race.pin} does not start in {self.key}")
        given, end, judge = trial(self.cell, race, offset, slew_pin, slew_related, self.corner.vdd)
        changes = [f"alter @v{self.bench.node(pin, 0)}[pwl] = [ {sim.points(given[pin])} ]" for pin in self.cell.inputs]
        wave = f"v({self.bench.node(self.cell.outputs[0], 0)})"
        self.count += 1
        waves = self.circuit.transient(changes, end, [wave], f"{self.name}_{self.count}", self.bench.devices,
                                       step or trial_step((slew_pin, slew_related)))
        return judge(waves, wave)


def trial_step(point):
    """The step cap of an entry's trials and of the reference run that they are judged against. A lone copy at the
    10 ps step passed offsets at the fastest slews that a 1 ps simulation fails, where a copy among others in a deck
    had its steps cut by their edges. An entry whose ramps are all at the fastest slew (31 ps long) therefore takes
    a step of 2 ps, which gave the 1 ps simulation's verdict at both such entries that failed."""
    return FINE_STEP if slowest(point) <= ramp(SLEWS[0]) else sim.STEP


# TABLES
def reference_offset(race, slew_pin, slew_related):
    """An offset at which the related edge starts AMPLE after the constrained ramp has ended."""
    if race.kind == "pulse":
        return ramp(slew_pin) + AMPLE
    return ramp(slew_pin) / 2 + ramp(slew_related) / 2 + AMPLE


def reference_point(cell, race, point):
    """The slews of the reference run for an entry. A latch counts its delay from the constrained edge, which ends
    AMPLE before the related edge starts, so one run at the fastest related slew serves every related slew. A clock
    gate counts from its clock's rise, whose slew it keeps."""
    if cell.gating or race.kind == "pulse":
        return point
    return point[0], CONSTRAINT_SLEWS[0]


def grid(race, slews):
    """{index: (constrained slew, related slew)}: a pulse has one entry for each of its own slews."""
    if race.kind == "pulse":
        return {(number,): (slew, slew) for number, slew in enumerate(slews)}
    return {(first, second): (slews[first], slews[second]) for first in range(len(slews)) for second in range(len(slews))}


def sources(index):
    """The entries whose results seed the one at index: the one before it along a single axis, or the three below it."""
    if len(index) == 1:
        return [(index[0] - 1,)] if index[0] else []
    first, second = index
    if first and second:
        return [(first - 1, second), (first, second - 1), (first - 1, second - 1)]
    if first:
        return [(first - 1, 0)]
    return [(0, second - 1)] if second else []


def slowest(point):
    return max(ramp(point[0]), ramp(point[1]))


def seeded(race, index, points, found):
    """(seed, half window) from the entries at sources(index), or None for the first entry."""
    before = sources(index)
    if not before:
        return None
    if len(before) == 3:
        near, upper, corner = (found[race, place] for place in before)
        return near + upper - corner, NEAR
    change = slowest(points[index]) - slowest(points[before[0]])
    # A pulse of straight ramps reaches the same share of the swing only when it widens with about half its ramp.
    shift = change / 2 if race.kind == "pulse" else 0.0
    return found[race, before[0]] + shift, NEAR + NEAR_SHARE * abs(change)


def crossed(race, index, found, other):
    """(seed, half window) from the same entry at the other corner, moved by the difference between the corners at
    the entries that seed it (the plane through three, or the one along an axis), or None where the other corner
    lacks it. The first entry has no such difference, and its window takes in half the other corner's value."""
    if (race, index) not in other:
        return None
    differences = [found[race, place] - other[race, place] for place in sources(index) if (race, place) in other]
    if not differences:
        return other[race, index], NEAR + abs(other[race, index]) / 2
    if len(differences) == 3:
        return other[race, index] + differences[0] + differences[1] - differences[2], CROSS_NEAR
    return other[race, index] + differences[0], CROSS_NEAR


def resolution(point):
    return max(RESOLUTION, snap(RESOLUTION_SHARE * slowest(point)))


def new_search(race, point, seed, previous=None):
    """A search from the entry's previous value, which it checks by trying it and the offset a resolution below, or
    from a seed and half window, or over the wide window where there is neither."""
    pulse = race.kind == "pulse"
    least = LEAST_PULSE if pulse else LEAST
    continuous = race.kind in ("setup", "recovery", "pulse")
    step = resolution(point)
    if previous is not None:
        low = max(least, snap(previous - step))
        return Search(least, (low, max(snap(previous), low + GRID)), 2, continuous, step, reaching(previous - low))
    if seed is None:
        return Search(least, (PULSE_WIDE if pulse else WIDE), WIDE_COPIES, continuous, step)
    middle, near = seed
    low = max(least, middle - near)
    return Search(least, (low, max(middle + near, low + 2 * near)), 2, continuous, step, reaching(2 * near))


def reaching(width):
    """Moves that take a window of the given width out to the span of the wide window, each tripling it."""
    span = WIDE[1] - WIDE[0]
    return max(SPARE_MOVES, math.ceil(math.log(span / max(width, GRID)) / math.log(3) - 1e-9))


def describe(race, point, search, source):
    """One line of searches.txt: the entry, its seed, its steps and every offset tried, + passing and - failing, with
    its score."""
    tried = " ".join(f"{offset * 1e12:.1f}{'+' if ok else '-'}" + ("" if value is None else f"({value:.3f})")
                     for offset, (ok, value) in sorted(search.tried.items()))
    slews = " ".join(f"{slew * 1e12:.1f}" for slew in point)
    return (f"{race.kind} {race.pin} {race.edge} at {slews} ps: {search.passing * 1e12:.1f} ps in {search.steps} steps of "
            f"{len(search.tried)} copies, {search.interpolations} interpolated, seeded from {source}: {tried}\n")


def tables(cell, corners, netlist, folders, load, previous=None, slews=CONSTRAINT_SLEWS, trials=Trials):
    """{corner name: {race: {(constrained slew, related slew): least passing offset}}} for every race of the cell, the
    corners in turn. An entry's search starts from its value in previous ({corner name: {(race, point): offset}},
    the committed Liberty), else from the same entry at a corner already done and the entries beside it, else from
    its neighbours alone. folders: {corner name: run folder}."""
    found, other = {}, {}
    for corner in corners:
        tables = corner_tables(cell, corner, netlist, Path(folders[corner.name]), load, (previous or {}).get(corner.name, {}),
                               other, slews, trials)
        found[corner.name] = tables
        other = {(race, index): tables[race][point] for race in tables for index, point in grid(race, slews).items()}
    return found


def corner_tables(cell, corner, netlist, folder, load, previous, other, slews, trials):
    points = {race: grid(race, slews) for race in cell.races}
    groups = defaultdict(list)
    for race in cell.races:
        groups[cell.race_start(race)].append(race)
    found, searches, sources_used = {}, {}, {}
    for number, (key, races) in enumerate(groups.items()):
        with trials(cell, corner, netlist, load, key, folder, f"start{number}") as bench:
            references = {}
            for race in races:
                if not moves(cell, race):
                    continue
                for point in points[race].values():
                    place, step = reference_point(cell, race, point), trial_step(point)
                    if (race, place, step) in references:
                        continue
                    observation = bench.observe(race, reference_offset(race, *place), *place, step)
                    if not observation.stored or observation.delay is None:
                        raise ConstraintError(f"{cell.name}: the {race.kind} race of {race.pin} fails even at "
                                              f"{reference_offset(race, *place) * 1e12:.4g} ps")
                    references[race, place, step] = observation
            waiting = [(race, index) for race in races for index in points[race]]
            while True:
                for entry in list(waiting):
                    race, index = entry
                    point = points[race][index]
                    if (race, point) in previous:
                        searches[entry] = new_search(race, point, None, previous[race, point])
                        sources_used[entry] = "the committed Liberty"
                    elif all((race, place) in found for place in sources(index)):
                        crossing = crossed(race, index, found, other)
                        seed = crossing or seeded(race, index, points[race], found)
                        searches[entry] = new_search(race, point, seed)
                        sources_used[entry] = "the other corner" if crossing else "its neighbours" if seed else "the wide window"
                    else:
                        continue
                    waiting.remove(entry)
                open_entries = [entry for entry in searches if entry[0] in races and entry not in found]
                if not open_entries:
                    break
                for entry in open_entries:
                    race, index = entry
                    point = points[race][index]
                    search = searches[entry]
                    reference = references.get((race, reference_point(cell, race, point), trial_step(point)))
                    results = {}
                    for offset in search.offsets():
                        observation = bench.observe(race, offset, *point)
                        results[offset] = (passes(observation, reference.delay if reference else None),
                                           score(observation, reference) if reference else None)
                    search.take(results)
                    if not search.done:
                        continue
                    try:
                        found[entry] = search.result()[0]
                    except ConstraintError as error:
                        raise ConstraintError(f"{cell.name}: {race.kind} of {race.pin} at {point[0] * 1e12:.4g} ps and "
                                              f"{point[1] * 1e12:.4g} ps: {error}") from None
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "searches.txt").write_text("".join(describe(race, points[race][index], searches[race, index], sources_used[race, index])
                                                  for race in cell.races for index in points[race]))
    return {race: {points[race][index]: found[race, index] for index in points[race]} for race in cell.races}


def previous_offsets(cell, path):
    """{(race, point): offset} of every race of the cell from a Liberty file, or {} where the file or the cell is
    absent. Races that share a table (a pulse that stores either level) both take its entry."""
    path = Path(path)
    if not path.exists():
        return {}
    library = libread.read(path)
    group = library.find("cell", cell.name)
    if group is None:
        return {}
    found = {}
    for race in cell.races:
        pin = group.find("pin", race.pin)
        timing = next((timing for timing in (pin.all("timing") if pin else [])
                       if timing.get("related_pin") == race.related and timing.get("timing_type") == race.timing_type), None)
        table = timing and timing.first(f"{race.edge}_constraint")
        if table is None:
            raise ConstraintError(f"{path}: {cell.name} has no {race.timing_type} {race.edge} table of {race.pin} "
                                  f"against {race.related}")
        first, second, rows = libread.table(table, library)
        for point in grid(race, CONSTRAINT_SLEWS).values():
            if race.kind == "pulse":
                found[race, point] = value_on(first, rows[0], point[0], path) * UNIT
            else:
                found[race, point] = value_on(second, value_on(first, rows, point[0], path), point[1], path) * UNIT
    return found


def value_on(axis, values, slew, path):
    """The entry of values at slew on a Liberty index in ns."""
    for place, value in enumerate(axis):
        if math.isclose(value * UNIT, slew, rel_tol=1e-6):
            return values[place]
    raise ConstraintError(f"{path}: no index point at {slew * 1e12:.4g} ps")
