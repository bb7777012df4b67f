import itertools
import re
from collections import deque
from dataclasses import dataclass, field

from .tables import LOADS, SLEWS


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    output: str
    related: str
    kind: str  # combinational, combinational_rise, rising_edge, falling_edge or clear
    sense: str
    when: str = ""


@dataclass(frozen=True, eq=False)
class Race:
    """Two events whose order decides what the cell stores."""
    kind: str  # setup, hold, recovery, removal or pulse
    pin: str
    edge: str  # of the constrained pin; for a pulse, its leading edge
    related: str
    closing: str  # the related pin's edge that ends transparency; for a pulse, unused
    start: dict  # input levels and stored state at the start

    @property
    def timing_type(self):
        if self.kind == "pulse":
            return "min_pulse_width"
        return f"{self.kind}_{'rising' if self.closing == 'rise' else 'falling'}"


def predicate(expression):
    """A Liberty expression as a function of a dict of levels."""
    if not expression:
        return lambda levels: True
    text = expression.replace("*", "&").replace("+", "|")
    if not re.fullmatch(r"[\w\s!&|()^]+", text):
        raise CellError(f"cannot read the expression {expression!r}")
    python = re.sub(r"!", " not ", text).replace("&", " and ").replace("|", " or ").replace("^", " != ")
    names = set(re.findall(r"[A-Za-z_]\w*", python)) - {"not", "and", "or"}
    code = compile(python.strip(), expression, "eval")

    def test(levels):
        missing = names - set(levels)
        if missing:
            raise CellError(f"{expression!r} names {', '.join(sorted(missing))}, which the cell lacks")
        return bool(eval(code, {}, {name: bool(levels[name]) for name in names}))
    return test


@dataclass
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    functions: dict  # output: Liberty function
    next_state: object = None  # (levels, state) -> state
    state: tuple = ()
    latch: dict = field(default_factory=dict)  # Liberty latch group, where there is one
    clocks: tuple = ()
    power_up: dict = field(default_factory=dict)
    storage: dict = field(default_factory=dict)  # state name: [(inner net, same sense)]
    arcs: tuple = ()
    races: tuple = ()
    gating: dict = field(default_factory=dict)  # clock, enable and out pins of an integrated clock gate
    clear: str = ""  # clear pin expression of a cell with no latch group
    sets: tuple = ()  # (input condition, stored state): the only states characterised, where given
    grid: dict = field(default_factory=dict)  # related pin: (slews, loads) of its tables, where not the kit's
    pairs: dict = field(default_factory=dict)  # input: its complement pin, which always switches with it
    rest: dict = field(default_factory=dict)  # inner net: its level at the operating point, for a cell with no outputs
    decap: bool = False  # a decoupling cell with no signal pins, marked in Liberty as the kit marks its decaps

    @property
    def pins(self):
        """Every input pin, each complement after its input."""
        return tuple(pin for name in self.inputs for pin in (name, self.pairs.get(name)) if pin)

    def levels_of_pins(self, levels):
        """Levels of every input pin, complements included, from the levels of the inputs."""
        return dict(levels) | {complement: 1 - levels[name] for name, complement in self.pairs.items()}

    # LOGIC
    def settle(self, levels, state):
        if not self.next_state:
            return {}
        for _ in range(8):
            following = self.next_state(levels, state)
            if following == state:
                return state
            state = following
        raise CellError(f"{self.name} does not settle from {levels}")

    def shown(self, levels, state):
        values = dict(levels) | dict(state)
        return {output: int(predicate(self.functions[output])(values)) for output in self.outputs}

    def states(self):
        """Every settled (levels, state) pair, as tuples; for a cell with sets, only the sets' states at the levels
        that their conditions allow."""
        found = []
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            levels = dict(zip(self.inputs, bits))
            if self.sets:
                stored_states = [tuple(state[name] for name in self.state) for condition, state in self.sets if predicate(condition)(levels)]
            else:
                stored_states = itertools.product((0, 1), repeat=len(self.state))
            for stored in stored_states:
                state = dict(zip(self.state, stored))
                if self.settle(levels, state) == state:
                    found.append((bits, stored))
        return found

    def determined(self, key):
        """True where no other characterised state has the same input levels."""
        return sum(bits == key[0] for bits, _ in self.states()) == 1

    def leaves(self, key, pin):
        """True where a toggle of pin goes out of the characterised states and toggling it back does not return."""
        after = self.toggle(key, pin)
        return after not in self.states() and self.toggle(after, pin) != key

    def start(self):
        levels = {pin: self.power_up.get(pin, 0) for pin in self.inputs}
        state = self.settle(levels, {name: 0 for name in self.state}) if self.state else {}
        if self.state and self.settle(levels, {name: 1 for name in self.state}) != state:
            raise CellError(f"{self.name}'s power-up levels leave its state open")
        return self.key(levels, state)

    def key(self, levels, state):
        return tuple(levels[pin] for pin in self.inputs), tuple(state.get(name, 0) for name in self.state)

    def race_start(self, race):
        levels = {pin: race.start[pin] for pin in self.inputs}
        choices = [{name: race.start.get(name, bit) for name in self.state} for bit in (0, 1)]
        settled = [self.settle(levels, state) for state in choices]
        if settled[0] != settled[1] or any(name in race.start and settled[0][name] != race.start[name] for name in self.state):
            raise CellError(f"{self.name}: the {race.kind} race of {race.pin} starts in no settled state")
        return self.key(levels, settled[0])

    def storage_levels(self, state):
        """(inner net, level) of every storage node in the given state, which must give each stored name 0 or 1."""
        for name in self.storage:
            if state.get(name) not in (0, 1):
                raise CellError(f"{self.name}: the state {state} gives {name} no level of 0 or 1")
        return [(net, state[name] if same else 1 - state[name]) for name, nets in self.storage.items() for net, same in nets]

    def unpack(self, key):
        return dict(zip(self.inputs, key[0])), dict(zip(self.state, key[1]))

    def toggle(self, key, pin):
        levels, state = self.unpack(key)
        levels[pin] = 1 - levels[pin]
        return self.key(levels, self.settle(levels, state))

    def path(self, source, target):
        """The shortest list of single input toggles from one settled state to another."""
        previous, queue = {source: None}, deque([source])
        while queue:
            key = queue.popleft()
            if key == target:
                steps = []
                while previous[key]:
                    key, pin = previous[key]
                    steps.append(pin)
                return steps[::-1]
            for pin in self.inputs:
                following = self.toggle(key, pin)
                if following not in previous:
                    previous[following] = (key, pin)
                    queue.append(following)
        raise CellError(f"{self.name} cannot reach {target} from {source}")

    # EVENTS
    def events(self, arc):
        """(state, output edge) for every side state that the arc allows: the related pin's toggle moves the output."""
        found, allowed = [], predicate(arc.when)
        for key in self.states():
            levels, state = self.unpack(key)
            now = levels[arc.related]
            if arc.kind == "rising_edge" and now != 0 or arc.kind == "falling_edge" and now != 1:
                continue
            if arc.kind == "clear" and now != self.clear_level(arc.related):
                continue
            if not allowed(levels | state | self.shown(levels, state)):
                continue
            before = self.shown(levels, state)[arc.output]
            after = self.shown(*self.unpack(self.toggle(key, arc.related)))[arc.output]
            edge = "rise" if after else "fall"
            if before != after and not arc.kind.endswith("_rise" if edge == "fall" else "_fall"):
                found.append((key, edge))
        if not found:
            raise CellError(f"{self.name}: no state lets {arc.related} move {arc.output}")
        return found

    def clear_level(self, pin):
        """The level of a pin that is not asserting its clear, from which its toggle clears."""
        clear = self.latch.get("clear", "") or self.clear
        if clear.replace(" ", "") == f"!{pin}":
            return 1
        if clear.replace(" ", "") == pin:
            return 0
        raise CellError(f"{self.name}: {pin} is no clear of its latch")


# CELLS
def _latp_next(levels, state):
    if not levels["RESET_B"]:
        return {"IQ": 0}
    return {"IQ": levels["D"]} if levels["GATE"] else dict(state)


def _latn_next(levels, state):
    if not levels["RESET_B"]:
        return {"IQ": 0}
    return dict(state) if levels["GATE_N"] else {"IQ": levels["D"]}


def _icg_next(levels, state):
    return dict(state) if levels["CLK"] else {"IQ": levels["GATE"]}


def _clksw_next(levels, state):
    if not levels["RESET_B"]:
        return {name: 0 for name in state}
    enables = (int(not (levels["S"] or state["Q1"] or state["Q1S"])), int(not (not levels["S"] or state["Q0"] or state["Q0S"])))
    following = {}
    for path, enable in enumerate(enables):
        master, slave, settling = f"M{path}", f"Q{path}", f"Q{path}S"
        if levels[f"CLK{path}"]:
            following |= {master: enable, slave: state[slave], settling: state[slave]}
        else:
            following |= {master: state[master], slave: state[master], settling: state[settling]}
    return following


def _clksw_storage():
    found = {}
    for path in (0, 1):
        for name, instance in ((f"M{path}", "master"), (f"Q{path}", "slave"), (f"Q{path}S", "settle")):
            found[name] = [(f"x{instance}{path}_qint", True), (f"x{instance}{path}_qint_b", False)]
    return found


MUX2I = Cell(
    name="picsel_mux2i_1",
    inputs=("A0", "A1", "S"),
    outputs=("Y",),
    functions={"Y": "!((A0&!S)|(A1&S))"},
    arcs=(
        Arc("Y", "A0", "combinational", "negative_unate"),
        Arc("Y", "A1", "combinational", "negative_unate"),
        Arc("Y", "S", "combinational", "negative_unate", "!A0&A1"),
        Arc("Y", "S", "combinational", "positive_unate", "A0&!A1"),
    ),
)

LATP = Cell(
    name="picsel_latp_1",
    inputs=("D", "GATE", "RESET_B"),
    outputs=("Q",),
    functions={"Q": "IQ"},
    next_state=_latp_next,
    state=("IQ",),
    latch={"enable": "GATE", "data_in": "D", "clear": "!RESET_B"},
    clocks=("GATE",),
    power_up={"RESET_B": 0},
    storage={"IQ": [("qint", True), ("qint_b", False)]},
    arcs=(
        Arc("Q", "D", "combinational", "positive_unate"),
        Arc("Q", "GATE", "rising_edge", "non_unate"),
        Arc("Q", "RESET_B", "clear", "positive_unate"),
        Arc("Q", "RESET_B", "combinational_rise", "positive_unate"),
    ),
    races=(
        Race("setup", "D", "rise", "GATE", "fall", {"D": 0, "GATE": 1, "RESET_B": 1}),
        Race("setup", "D", "fall", "GATE", "fall", {"D": 1, "GATE": 1, "RESET_B": 1}),
        Race("hold", "D", "rise", "GATE", "fall", {"D": 0, "GATE": 1, "RESET_B": 1}),
        Race("hold", "D", "fall", "GATE", "fall", {"D": 1, "GATE": 1, "RESET_B": 1}),
        Race("recovery", "RESET_B", "rise", "GATE", "fall", {"D": 1, "GATE": 1, "RESET_B": 0}),
        Race("removal", "RESET_B", "rise", "GATE", "fall", {"D": 1, "GATE": 1, "RESET_B": 0}),
        Race("pulse", "GATE", "rise", "GATE", "", {"D": 1, "GATE": 0, "RESET_B": 1, "IQ": 0}),
        Race("pulse", "GATE", "rise", "GATE", "", {"D": 0, "GATE": 0, "RESET_B": 1, "IQ": 1}),
        Race("pulse", "RESET_B", "fall", "RESET_B", "", {"D": 0, "GATE": 0, "RESET_B": 1, "IQ": 1}),
    ),
)

LATN = Cell(
    name="picsel_latn_1",
    inputs=("D", "GATE_N", "RESET_B"),
    outputs=("Q",),
    functions={"Q": "IQ"},
    next_state=_latn_next,
    state=("IQ",),
    latch={"enable": "!GATE_N", "data_in": "D", "clear": "!RESET_B"},
    clocks=("GATE_N",),
    power_up={"RESET_B": 0, "GATE_N": 1},
    storage={"IQ": [("qint", True), ("qint_b", False)]},
    arcs=(
        Arc("Q", "D", "combinational", "positive_unate"),
        Arc("Q", "GATE_N", "falling_edge", "non_unate"),
        Arc("Q", "RESET_B", "clear", "positive_unate"),
        Arc("Q", "RESET_B", "combinational_rise", "positive_unate"),
    ),
    races=(
        Race("setup", "D", "rise", "GATE_N", "rise", {"D": 0, "GATE_N": 0, "RESET_B": 1}),
        Race("setup", "D", "fall", "GATE_N", "rise", {"D": 1, "GATE_N": 0, "RESET_B": 1}),
        Race("hold", "D", "rise", "GATE_N", "rise", {"D": 0, "GATE_N": 0, "RESET_B": 1}),
        Race("hold", "D", "fall", "GATE_N", "rise", {"D": 1, "GATE_N": 0, "RESET_B": 1}),
        Race("recovery", "RESET_B", "rise", "GATE_N", "rise", {"D": 1, "GATE_N": 0, "RESET_B": 0}),
        Race("removal", "RESET_B", "rise", "GATE_N", "rise", {"D": 1, "GATE_N": 0, "RESET_B": 0}),
        Race("pulse", "GATE_N", "fall", "GATE_N", "", {"D": 1, "GATE_N": 1, "RESET_B": 1, "IQ": 0}),
        Race("pulse", "GATE_N", "fall", "GATE_N", "", {"D": 0, "GATE_N": 1, "RESET_B": 1, "IQ": 1}),
        Race("pulse", "RESET_B", "fall", "RESET_B", "", {"D": 0, "GATE_N": 1, "RESET_B": 1, "IQ": 1}),
    ),
)

# The latch of the clock gate is seen only through GCLK, so its races are judged
# on GCLK's high pulse (constraints.observe_gated) rather than on a stored level.
ICG = Cell(
    name="picsel_icg_1",
    inputs=("CLK", "GATE"),
    outputs=("GCLK",),
    functions={"GCLK": "CLK&IQ"},
    next_state=_icg_next,
    state=("IQ",),
    latch={"enable": "!CLK", "data_in": "GATE"},
    clocks=("CLK",),
    storage={"IQ": [("qint", True), ("qb", False)]},
    arcs=(
        Arc("GCLK", "CLK", "combinational", "positive_unate"),
    ),
    races=(
        Race("setup", "GATE", "rise", "CLK", "rise", {"CLK": 0, "GATE": 0}),
        Race("setup", "GATE", "fall", "CLK", "rise", {"CLK": 0, "GATE": 1}),
        Race("hold", "GATE", "rise", "CLK", "rise", {"CLK": 0, "GATE": 0}),
        Race("hold", "GATE", "fall", "CLK", "rise", {"CLK": 0, "GATE": 1}),
        Race("pulse", "CLK", "rise", "CLK", "", {"CLK": 0, "GATE": 1, "IQ": 1}),
        Race("pulse", "CLK", "fall", "CLK", "", {"CLK": 1, "GATE": 1, "IQ": 0}),
    ),
    gating={"clock": "CLK", "enable": "GATE", "out": "GCLK", "kind": "latch_posedge"},
)

# The switch is characterised only with its selection settled: path 0 passing CLK0 with S low, or path 1 passing
# CLK1 with S high. A handover takes cycles of both clocks, which the phase bench judges instead.
# The switch's tables stop at 640.8 ps and 108 fF, since its clocks come from clock drivers and Y drives the first
# buffer of a tree. Its delay bends sharply with input slew below about 250 ps, so the slew axis takes four points
# and the load axis three, two of them midpoints of the kit's index (251.7 ps, 12.2 fF), to hold 5% or 2 ps between
# the points.
SWITCH_GRID = ((SLEWS[0], SLEWS[1], 0.2517e-9, SLEWS[4]), (LOADS[0], 0.0122e-12, LOADS[4]))
SELECTED = ({"M0": 1, "Q0": 1, "Q0S": 1, "M1": 0, "Q1": 0, "Q1S": 0}, {"M0": 0, "Q0": 0, "Q0S": 0, "M1": 1, "Q1": 1, "Q1S": 1})

CLKSW = Cell(
    name="picsel_clksw_1",
    inputs=("CLK0", "CLK1", "S", "RESET_B"),
    outputs=("Y",),
    functions={"Y": "(CLK0&Q0)|(CLK1&Q1)"},
    next_state=_clksw_next,
    state=("M0", "Q0", "Q0S", "M1", "Q1", "Q1S"),
    clocks=("CLK0", "CLK1"),
    power_up={"RESET_B": 0},
    storage=_clksw_storage(),
    arcs=(
        Arc("Y", "CLK0", "combinational", "positive_unate", "!S"),
        Arc("Y", "CLK1", "combinational", "positive_unate", "S"),
        Arc("Y", "RESET_B", "clear", "positive_unate"),
    ),
    clear="!RESET_B",
    sets=(("!S&RESET_B", SELECTED[0]), ("S&RESET_B", SELECTED[1])),
    grid={pin: SWITCH_GRID for pin in ("CLK0", "CLK1", "S", "RESET_B")},
)

# The CPL multiplexer takes dual-rail inputs. Each complement pin is driven inverted from the same ramp as its input,
# and its Liberty arcs repeat the input's tables with the opposite sense.
CPLMUX2 = Cell(
    name="picsel_cplmux2_1",
    inputs=("A0", "A1", "S"),
    outputs=("X", "X_N"),
    functions={"X": "(A0&!S)|(A1&S)", "X_N": "!((A0&!S)|(A1&S))"},
    arcs=(
        Arc("X", "A0", "combinational", "positive_unate"),
        Arc("X", "A1", "combinational", "positive_unate"),
        Arc("X", "S", "combinational", "positive_unate", "!A0&A1"),
        Arc("X", "S", "combinational", "negative_unate", "A0&!A1"),
        Arc("X_N", "A0", "combinational", "negative_unate"),
        Arc("X_N", "A1", "combinational", "negative_unate"),
        Arc("X_N", "S", "combinational", "negative_unate", "!A0&A1"),
        Arc("X_N", "S", "combinational", "positive_unate", "A0&!A1"),
    ),
    pairs={"A0": "A0_N", "A1": "A1_N", "S": "S_N"},
)

# The decap's gates are held through each other's channels: A rests at VSS and B at VDD. Its one state gives the
# leakage, and nothing else is characterised.
DECAP = Cell(
    name="picsel_decap_4",
    inputs=(),
    outputs=(),
    functions={},
    rest={"a": 0, "b": 1},
    decap=True,
)

CELLS = {cell.name: cell for cell in (MUX2I, LATP, LATN, ICG, CLKSW, CPLMUX2, DECAP)}


def cell(name):
    try:
        return CELLS[name]
    except KeyError:
        raise CellError(f"no characterisation model for {name}") from None
