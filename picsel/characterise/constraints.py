import itertools
from collections import defaultdict
from dataclasses import dataclass, field

from .bench import Bench, pwl, ramp
from .tables import SLEWS

CONSTRAINT_SLEWS = (SLEWS[0], SLEWS[4], SLEWS[6])
COPIES = 4  # offsets tried in each step of a search
PUSHOUT = 0.10  # largest push-out of the delay that a constraint allows
GLITCH = 0.10  # of the swing, on an output that must stand
LEVEL = 0.10  # of the swing: how near its rail the stored value must be
HIGH_SHARE = 0.90  # least gated-clock high pulse, as a share of the clock's high phase
START = 0.3e-9  # settled start, from the .ic state
SETTLE = 1.5e-9  # part of the phase after the closing edge, beyond the slower ramp
WIDE = (-1.5e-9, 1.5e-9)  # window of a first search
PULSE_WIDE = (5e-12, 1.5e-9)
NEAR = 60e-12  # half window of a search seeded from its neighbour
FIRST_STEPS = 5
NEXT_STEPS = 3
SPARE_MOVES = 3  # further window moves of a search that has not bracketed its limit yet
LEAST = -10e-9
LEAST_PULSE = 5e-12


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
    """Time from the closing edge to the reading of the stored value."""
    return max(ramp(slew_pin), ramp(slew_related)) + SETTLE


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


# SEARCH
@dataclass
class Search:
    """The least passing value of a constraint, searched with COPIES offsets a step. The window moves at most
    1 + spare times until it brackets the limit, and the bracket is then narrowed in steps - 1 more steps."""
    least: float  # no offset below this is tried
    window: tuple
    steps: int
    spare: int = SPARE_MOVES
    passing: float = None
    failing: float = None
    tried: dict = field(default_factory=dict)

    def __post_init__(self):
        self.moves, self.narrowing = 1 + self.spare, self.steps - 1

    @property
    def bracketed(self):
        return self.passing is not None and self.failing is not None

    def offsets(self):
        """Offsets on a 1 fs grid, so that no rounding residue reaches the Liberty."""
        if self.bracketed:
            low, high = self.failing, self.passing
            found = [low + (high - low) * k / (COPIES + 1) for k in range(1, COPIES + 1)]
        else:
            low, high = self.window
            found = [low + (high - low) * k / (COPIES - 1) for k in range(COPIES)]
        return [round(offset, 15) for offset in found]

    def take(self, results):
        """results: {offset: passes}. The passing end is the least offset above which everything tried passes."""
        if self.bracketed:
            self.narrowing -= 1
        else:
            self.moves -= 1
        self.tried |= results
        ordered = sorted(self.tried)
        passing = None
        for offset in reversed(ordered):
            if not self.tried[offset]:
                break
            passing = offset
        self.passing = passing
        self.failing = max((offset for offset in ordered if not self.tried[offset] and (passing is None or offset < passing)), default=None)
        width = self.window[1] - self.window[0]
        if passing is None:
            self.window = (ordered[-1], ordered[-1] + 2 * width)
        elif self.failing is None:
            if ordered[0] <= self.least:
                raise ConstraintError(f"the cell passes at {ordered[0] * 1e12:.4g} ps, the least offset a search tries")
            self.window = (max(self.least, ordered[0] - 2 * width), ordered[0])

    @property
    def done(self):
        return self.narrowing <= 0 if self.bracketed else self.moves <= 0

    def result(self):
        """(the passing end, the width of the last bracket)."""
        if self.passing is None or self.failing is None:
            seen = ", ".join(f"{offset * 1e12:.4g} ps {'passes' if ok else 'fails'}" for offset, ok in sorted(self.tried.items()))
            raise ConstraintError(f"the search found no bracket in its steps ({seen})")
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
    clock-gate trial, whose clock gets a high phase as long as a latch's reading phase."""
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
    return pin_times, related_times, rise, fall, first - ramp(max(slew_pin, slew_related)) / 2, fall + ramp(clock_slew) + 0.5e-9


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


def run_trials(cell, corner, netlist, trials, load, folder, stem):
    """trials: [(race, offset, constrained slew, related slew)], one copy each in one run; returns [Observation]."""
    bench = Bench(cell, netlist, corner)
    plans = []
    for race, offset, slew_pin, slew_related in trials:
        if cell.gating:
            plans.append(gated_times(cell, race, offset, slew_pin, slew_related))
            continue
        pin_times, related_times, counted, close = trial_times(race, offset, slew_pin, slew_related)
        plans.append((pin_times, related_times, counted, close, close + phase(slew_pin, slew_related)))
    end = max(plan[-1] for plan in plans) + 0.1e-9
    waves = []
    for at, ((race, offset, slew_pin, slew_related), (pin_times, related_times, *_)) in enumerate(zip(trials, plans)):
        bench.add({output: load for output in cell.outputs})
        given = {pin: pwl(race.start[pin], [], corner.vdd, end) for pin in cell.inputs}
        given[race.pin] = pwl(race.start[race.pin], [(time, slew_pin) for time in pin_times], corner.vdd, end)
        if race.kind != "pulse":
            given[race.related] = pwl(race.start[race.related], [(time, slew_related) for time in related_times], corner.vdd, end)
        waves.append(given)
        bench.preset(at, cell.unpack(cell.race_start(race))[1], ".ic")
    bench.run(end, waves)
    result, = bench.simulate(folder, stem)
    found = []
    output = cell.outputs[0]
    for copy, ((race, *_), plan) in enumerate(zip(trials, plans)):
        wave = f"v({output.lower()}_{copy})"
        if cell.gating:
            _, _, rise, fall, begin, reading = plan
            found.append(observe_gated(result, wave, due_level(cell, race), rise, fall, begin, reading, corner.vdd))
            continue
        _, _, counted, close, reading = plan
        before, after = expected(cell, race)
        found.append(observe(result, wave, before[output], after[output], counted, close, reading, corner.vdd))
    return found


# TABLES
def reference_offset(slew_pin, slew_related):
    return ramp(slew_pin) + ramp(slew_related) + 2e-9


def table(cell, corner, netlist, races, folder, load, slews=CONSTRAINT_SLEWS):
    """{race: {(constrained slew, related slew): value}} for races of one kind, pin and related pin. Rows of the
    related slew are searched in turn, each seeded from the one before; a pulse's rows are its slews."""
    pulse = races[0].kind == "pulse"
    rows = [[(slew, slew)] for slew in slews] if pulse else [[(pin_slew, related) for pin_slew in slews] for related in slews]
    stem = f"{races[0].kind}_{races[0].pin.lower()}"
    found, previous = {race: {} for race in races}, {}
    for number, row in enumerate(rows):
        searches = {}
        for race in races:
            for point in row:
                seed = previous.get((race, point[0]))
                window, steps = ((PULSE_WIDE if pulse else WIDE), FIRST_STEPS) if seed is None else ((seed - NEAR, seed + NEAR), NEXT_STEPS)
                least = LEAST_PULSE if pulse else LEAST
                searches[race, point] = Search(least, (max(least, window[0]), window[1]), steps)
        moving = [(race, point) for race in races for point in row if moves(cell, race)]
        references = {}
        for step in itertools.count():
            owners = [(key, offset) for key, search in searches.items() if not search.done for offset in search.offsets()]
            if not owners:
                break
            # The first step also runs each race at an ample offset, which gives the delay that push-out counts from.
            extra = [(key, reference_offset(*key[1])) for key in moving] if step == 0 else []
            observed = run_trials(cell, corner, netlist, [(key[0], offset, *key[1]) for key, offset in owners + extra], load,
                                  folder, f"{stem}_{number}_{step}")
            for (key, offset), observation in zip(extra, observed[len(owners):]):
                if not observation.stored or observation.delay is None:
                    raise ConstraintError(f"{cell.name}: the {key[0].kind} race of {key[0].pin} fails even at {offset * 1e12:.4g} ps")
                references[key] = observation.delay
            results = defaultdict(dict)
            for (key, offset), observation in zip(owners, observed):
                results[key][offset] = passes(observation, references.get(key))
            for key, taken in results.items():
                searches[key].take(taken)
        for (race, point), search in searches.items():
            found[race][point] = search.result()[0]
            previous[race, point[0]] = found[race][point]
    return found
