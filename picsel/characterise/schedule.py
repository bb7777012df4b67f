from dataclasses import dataclass

from . import bench

LEAD = 50e-12  # from a slot's start to the start of its edge
IDLE = 1e-9  # first slot, before anything moves


@dataclass
class Step:
    pin: str
    middle: float  # 50% time of the input edge
    slew: float
    start: float
    end: float
    before: tuple  # cell state keys
    after: tuple
    event: object = None  # what is measured here, or None


class Schedule:
    """Single input toggles in slots long enough for the outputs to settle."""

    def __init__(self, cell, settle, quick, rest, first=None):
        self.cell, self.settle, self.quick, self.rest = cell, settle, quick, rest
        self.first = first or cell.start()
        # The quiet slot before the first toggle stands as a step, so that every toggle has a slot before it.
        self.key, self.time = self.first, IDLE
        self.steps = [Step("", 0.0, 0.0, 0.0, IDLE, self.first, self.first)]

    def toggle(self, pin, slew, event=None):
        after = self.cell.toggle(self.key, pin)
        moves = self.cell.shown(*self.cell.unpack(self.key)) != self.cell.shown(*self.cell.unpack(after))
        length = LEAD + bench.ramp(slew) + (self.settle if moves else self.rest)
        middle = self.time + LEAD + bench.ramp(slew) / 2
        self.steps.append(Step(pin, middle, slew, self.time, self.time + length, self.key, after, event))
        self.key, self.time = after, self.time + length
        return self.steps[-1]

    def go(self, target):
        for pin in self.cell.path(self.key, target):
            self.toggle(pin, self.quick)

    def visit(self, events, slew):
        """events: [(state key, pin, label)], visited nearest first; each is a toggle of pin from that state at slew."""
        left = list(events)
        while left:
            nearest = min(left, key=lambda event: (len(self.cell.path(self.key, event[0])), left.index(event)))
            left.remove(nearest)
            self.go(nearest[0])
            self.toggle(nearest[1], slew, nearest)

    @property
    def end(self):
        return self.time

    def waves(self, vdd, end):
        levels = dict(zip(self.cell.inputs, self.first[0]))
        return {pin: bench.pwl(levels[pin], [(step.middle, step.slew) for step in self.steps if step.pin == pin], vdd, end)
                for pin in self.cell.inputs}

    def expected(self, step):
        return self.cell.shown(*self.cell.unpack(step.after))
