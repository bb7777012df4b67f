import math
from pathlib import Path

import numpy as np
import pytest

from picsel import libread, sim

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
LIBRARIES = [ROOT / "lib" / "picsel_typ_1p20V_25C.lib", ROOT / "lib" / "picsel_slow_1p08V_125C.lib"]
VDD = 1.2
SHARE = 0.6  # 20% to 80% of a straight ramp
FASTEST, SLOWEST = 0.0186e-9, 2.5074e-9
LIGHT, HEAVY = 0.001e-12, 0.3e-12

# Latch step judging, as the characteriser judges
LEVEL = 0.10
PUSHOUT = 0.10
GLITCH = 0.10
SETTLE = 1.0e-9  # from the end of the later ramp to the reading


@pytest.fixture(scope="module")
def corner():
    return sim.load_corners(ROOT / "signoff" / "picsel.limits.toml")["typ_1p20V_25C"]


@pytest.fixture(scope="module")
def typical():
    return libread.read(LIBRARIES[0])


# DECKS
def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"no extracted netlist {path}; run make extract first")
    return path


def instance(name, cell, nodes):
    """An instance line that gives each port its node, in the order of the extracted .subckt."""
    for line in netlist(cell).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            if set(words[2:]) != set(nodes):
                pytest.fail(f"{cell} has ports {' '.join(words[2:])}, not {' '.join(nodes)}")
            return f"{name} {' '.join(nodes[port] for port in words[2:])} {cell}"
    pytest.fail(f"{netlist(cell)} has no .subckt {cell}")


def ramp(slew):
    return slew / SHARE


def source(name, start, edges, end):
    """A PWL source from level start that toggles at each (50% time, 20% to 80% slew) along a straight ramp."""
    points, level = [(0.0, start)], start
    for middle, slew in sorted(edges):
        half = ramp(slew) / 2
        points += [(middle - half, level), (middle + half, 1 - level)]
        level = 1 - level
    # A breakpoint off the 1 ps grid, half a step before the stop, ended one run with 'timestep too small'.
    points.append((math.ceil(end / 1e-12 - 1e-6) * 1e-12, level))
    text = " ".join(f"{time:.9e} {level * VDD:g}" for time, level in points)
    return f"v{name} {name} 0 pwl({text})"


def simulate(folder, name, corner, lines, probes, end, step, options="method=gear reltol=1e-4"):
    """{"time" or probe: values} of one transient with a step of at most step."""
    end = math.ceil(end / step - 1e-6) * step
    control = [f".option {options}", ".control", f"tran {step:g} {end:.12g} 0 {step:g}",
               f"wrdata {name}.txt {' '.join(probes)}", "quit", ".endc"]
    sim.run(folder, name, corner, "\n".join(lines + control))
    path = Path(folder) / f"{name}.txt"
    header = path.read_text().split("\n", 1)[0].split()
    assert [column.lower() for column in header] == ["time", *probes], f"{path} has columns {header}"
    data = np.loadtxt(path, skiprows=1)
    return {column: data[:, at] for at, column in enumerate(["time", *probes])}


def crossings(time, values, level, rising, start=-np.inf, end=np.inf):
    above = values >= level if rising else values <= level
    found = np.nonzero(~above[:-1] & above[1:])[0]
    times = time[found] + (time[found + 1] - time[found]) * (level - values[found]) / (values[found + 1] - values[found])
    return [float(time) for time in times if start <= time <= end]


def entry(library, cell, pin, related, kind, group, first_index, second_index=None, timing_type=None):
    """One Liberty table entry at index points in the library's units (ns, pF), which must be in the table."""
    for found in library.find("cell", cell).find("pin", pin).all(kind):
        if found.get("related_pin") != related or timing_type and found.get("timing_type") != timing_type:
            continue
        first, second, rows = libread.table(found.first(group))
        row = rows[first.index(first_index)]
        return row[second.index(second_index)] if second else row[0]
    raise AssertionError(f"{cell} pin {pin} has no {kind} group from {related} with {group}")


# LATCH CONSTRAINTS
def reading(close):
    """The reading of copies whose later edge is near the closing one, all at the fastest slew."""
    return close + ramp(FASTEST) / 2 + SETTLE


def margin(value):
    return max(0.3 * abs(value), 20e-12)


def latch_copies(tmp_path_factory, corner, typical, cell, clock, closing):
    """Limits and Q waves of latch copies, each with one D rise and one clock edge at the close time. The clock
    starts at the transparent level and closes with the given edge; the copies marked 'other' take the opposite
    edge there, starting opaque."""
    limits = {kind: entry(typical, cell, "D", clock, "timing", "rise_constraint", 0.0186, 0.0186,
                          f"{kind}_{closing}") * 1e-9 for kind in ("setup", "hold")}
    setup, hold = limits["setup"], limits["hold"]
    ample = 2 * ramp(FASTEST) + 2e-9
    close = ample + 0.5e-9
    end = reading(close) + 0.2e-9
    transparent = 1 if closing == "falling" else 0
    copies = {
        "ample": (close - ample, transparent),
        "setup": (close - setup, transparent),
        "short setup": (close - setup + margin(setup), transparent),
        "hold": (close + hold, transparent),
        "short hold": (close + hold - margin(hold), transparent),
        "other ample": (close - ample, 1 - transparent),
        "other setup": (close - setup, 1 - transparent),
        "other short setup": (close - setup + margin(setup), 1 - transparent),
    }
    lines = [f'.include "{netlist(cell)}"', f"vvdd vdd 0 {VDD:g}", f"vreset_b reset_b 0 {VDD:g}"]
    for at, (data, start) in enumerate(copies.values()):
        lines += [
            instance(f"x{at}", cell, {"Q": f"q{at}", "D": f"d{at}", clock: f"g{at}", "RESET_B": "reset_b",
                                      "VDD": "vdd", "VSS": "0"}),
            source(f"d{at}", 0, [(data, FASTEST)], end),
            source(f"g{at}", start, [(close, FASTEST)], end),
            f"cq{at} q{at} 0 {LIGHT:g}",
        ]
        # A copy whose clock starts opaque holds Q from its initial condition.
        if start != transparent:
            lines.append(f".ic v(x{at}.qint)=0 v(x{at}.qint_b)={VDD:g}")
    probes = [f"v(q{at})" for at in range(len(copies))]
    waves = simulate(tmp_path_factory.mktemp(cell), cell, corner, lines, probes, end, 1e-12)
    results = {label: (data, waves["time"], waves[probe]) for (label, (data, _)), probe in zip(copies.items(), probes)}
    return limits, close, results


@pytest.fixture(scope="module")
def latch(tmp_path_factory, corner, typical):
    return latch_copies(tmp_path_factory, corner, typical, "picsel_latp_1", "GATE", "falling")


@pytest.fixture(scope="module")
def latn(tmp_path_factory, corner, typical):
    return latch_copies(tmp_path_factory, corner, typical, "picsel_latn_1", "GATE_N", "rising")


def captured(result, close, reference=None):
    """(passes, delay) of a copy whose Q must rise and stay: stored at the reading, pushed out by under PUSHOUT."""
    stored, delay = moved((*result, close), True)
    if not stored:
        return False, delay
    return reference is None or delay / reference - 1 < PUSHOUT, delay


def stands(result, close):
    """(passes, glitch) of a copy whose Q must stay low."""
    data, time, q = result
    inside = (time >= min(data, close)) & (time <= reading(close))
    glitch = float(q[inside].max()) / VDD
    stored = abs(np.interp(reading(close), time, q)) <= LEVEL * VDD
    return stored and glitch < GLITCH, glitch


@pytest.mark.parametrize("bench", ["latch", "latn"], ids=["picsel_latp_1", "picsel_latn_1"])
def test_setup_entry_passes_and_a_shorter_setup_fails(bench, request):
    limits, close, results = request.getfixturevalue(bench)
    setup = limits["setup"]
    stored, reference = captured(results["ample"], close)
    assert stored, "Q does not take D even at an ample setup"
    ok, delay = captured(results["setup"], close, reference)
    assert ok, f"setup {setup * 1e12:.1f} ps: D to Q {delay} s against {reference * 1e12:.1f} ps at an ample setup"
    ok, delay = captured(results["short setup"], close, reference)
    assert not ok, f"setup {(setup - margin(setup)) * 1e12:.1f} ps passes as well, D to Q {delay * 1e12:.1f} ps"


@pytest.mark.parametrize("bench", ["latch", "latn"], ids=["picsel_latp_1", "picsel_latn_1"])
def test_hold_entry_passes_and_a_shorter_hold_fails(bench, request):
    limits, close, results = request.getfixturevalue(bench)
    hold = limits["hold"]
    ok, glitch = stands(results["hold"], close)
    assert ok, f"hold {hold * 1e12:.1f} ps: Q strays to {glitch:.1%} of VDD or loses its value"
    ok, glitch = stands(results["short hold"], close)
    assert not ok, f"hold {(hold - margin(hold)) * 1e12:.1f} ps passes as well, Q strays to {glitch:.1%} of VDD"


def test_latp_setup_entry_does_not_bracket_the_limit_at_a_rising_gate(latch):
    _, close, results = latch
    stored, reference = captured(results["other ample"], close)
    assert stored, "Q does not take D at an ample setup before a rising GATE"
    outcome = [captured(results[label], close, reference)[0] for label in ("other setup", "other short setup")]
    assert outcome != [True, False], "the setup entry brackets the limit against a rising GATE edge as well"


def test_latn_setup_entry_does_not_bracket_the_limit_at_a_falling_gate_n(latn):
    _, close, results = latn
    stored, reference = captured(results["other ample"], close)
    assert stored, "Q does not take D at an ample setup before a falling GATE_N"
    outcome = [captured(results[label], close, reference)[0] for label in ("other setup", "other short setup")]
    assert outcome != [True, False], "the setup entry brackets the limit against a falling GATE_N edge as well"


# LATCH RECOVERY, REMOVAL AND PULSE WIDTH
@pytest.fixture(scope="module")
def latch_races(tmp_path_factory, corner, typical):
    """picsel_latp_1's recovery, removal and pulse width entries at the fastest slews, and Q of copies at each entry,
    30% short of it and at an ample offset. Recovery and removal copies start in reset with D and GATE high, and GATE
    closes at close. A GATE pulse stores D = 1 from Q = 0, a RESET_B low pulse clears Q = 1 with GATE low."""
    def limit(pin, related, group, kind):
        return entry(typical, "picsel_latp_1", pin, related, "timing", group, 0.0186, 0.0186 if kind != "min_pulse_width"
                     else None, kind) * 1e-9
    limits = {"recovery": limit("RESET_B", "GATE", "rise_constraint", "recovery_falling"),
              "removal": limit("RESET_B", "GATE", "rise_constraint", "removal_falling"),
              "gate pulse": limit("GATE", "GATE", "rise_constraint", "min_pulse_width"),
              "reset pulse": limit("RESET_B", "RESET_B", "fall_constraint", "min_pulse_width")}
    ample = 2 * ramp(FASTEST) + 2e-9
    close = ample + 0.5e-9
    end = reading(close + ample) + 0.2e-9
    copies = {}
    for label, offset in (("ample ", ample), ("", limits["recovery"]), ("short ", limits["recovery"] - margin(limits["recovery"]))):
        copies[f"{label}recovery"] = (close - offset, close, {"D": (1, []), "GATE": (1, [close]), "RESET_B": (0, [close - offset])},
                                      None)
    for label, offset in (("", limits["removal"]), ("short ", limits["removal"] - margin(limits["removal"]))):
        copies[f"{label}removal"] = (close + offset, max(close, close + offset),
                                     {"D": (1, []), "GATE": (1, [close]), "RESET_B": (0, [close + offset])}, None)
    for label, width in (("ample ", ample), ("", limits["gate pulse"]), ("short ", 0.7 * limits["gate pulse"])):
        copies[f"{label}gate pulse"] = (close, close + width, {"D": (1, []), "GATE": (0, [close, close + width]), "RESET_B": (1, [])}, 0)
    for label, width in (("ample ", ample), ("", limits["reset pulse"]), ("short ", 0.7 * limits["reset pulse"])):
        copies[f"{label}reset pulse"] = (close, close + width, {"D": (0, []), "GATE": (0, []), "RESET_B": (1, [close, close + width])},
                                         1)
    lines = [f'.include "{netlist("picsel_latp_1")}"', f"vvdd vdd 0 {VDD:g}"]
    for at, (_, _, pins, stored) in enumerate(copies.values()):
        nodes = {"Q": f"q{at}", "D": f"d{at}", "GATE": f"g{at}", "RESET_B": f"r{at}", "VDD": "vdd", "VSS": "0"}
        lines.append(instance(f"x{at}", "picsel_latp_1", nodes))
        lines += [source(nodes[pin], start, [(time, FASTEST) for time in times], end) for pin, (start, times) in pins.items()]
        lines.append(f"cq{at} q{at} 0 {LIGHT:g}")
        if stored is not None:
            lines.append(f".ic v(x{at}.qint)={stored * VDD:g} v(x{at}.qint_b)={(1 - stored) * VDD:g}")
    probes = [f"v(q{at})" for at in range(len(copies))]
    waves = simulate(tmp_path_factory.mktemp("latch_races"), "races", corner, lines, probes, end, 1e-12)
    results = {label: (counted, waves["time"], waves[probe], last)
               for (label, (counted, last, _, _)), probe in zip(copies.items(), probes)}
    return limits, close, results


def moved(result, rising):
    """(stored, delay) of a copy whose Q must move in the given sense from the counted edge and stay until the reading
    after its last edge."""
    counted, time, q, last = result
    due = VDD if rising else 0.0
    stored = abs(np.interp(reading(last), time, q) - due) <= LEVEL * VDD
    found = crossings(time, q, VDD / 2, rising, counted, reading(last))
    return stored and bool(found), (found[-1] - counted if found else None)


@pytest.mark.parametrize("kind, rising", [("recovery", True), ("gate pulse", True), ("reset pulse", False)])
def test_latp_push_out_entry_passes_and_30_percent_short_fails(latch_races, kind, rising):
    limits, _, results = latch_races
    ok, reference = moved(results[f"ample {kind}"], rising)
    assert ok, f"Q does not take its value even at an ample {kind}"
    ok, delay = moved(results[kind], rising)
    assert ok and delay / reference - 1 < PUSHOUT, \
        f"{kind} {limits[kind] * 1e12:.1f} ps: delay {delay} s against {reference * 1e12:.1f} ps at an ample one"
    ok, delay = moved(results[f"short {kind}"], rising)
    assert not ok or delay / reference - 1 >= PUSHOUT, f"{kind} 30% short of {limits[kind] * 1e12:.1f} ps passes as well"


def test_latp_removal_entry_holds_q_and_30_percent_short_lets_it_rise(latch_races):
    limits, close, results = latch_races
    removal = limits["removal"]
    ok, glitch = stands(results["removal"][:3], close)
    assert ok, f"removal {removal * 1e12:.1f} ps: Q strays to {glitch:.1%} of VDD or loses its value"
    ok, glitch = stands(results["short removal"][:3], close)
    assert not ok, f"removal {(removal - margin(removal)) * 1e12:.1f} ps passes as well, Q strays to {glitch:.1%} of VDD"


# CLOCK GATE CONSTRAINTS
HIGH_SHARE = 0.90  # least GCLK high pulse over CLK's high phase
LATE = 30e-12


@pytest.fixture(scope="module")
def clock_gate(tmp_path_factory, corner, typical):
    """Limits and GCLK waves of picsel_icg_1 copies, each with one GATE edge near one CLK high phase."""
    limits = {
        "setup": entry(typical, "picsel_icg_1", "GATE", "CLK", "timing", "rise_constraint", 0.0186, 0.0186,
                       "setup_rising") * 1e-9,
        "hold": entry(typical, "picsel_icg_1", "GATE", "CLK", "timing", "fall_constraint", 0.0186, 0.0186,
                      "hold_rising") * 1e-9,
    }
    ample = 2 * ramp(FASTEST) + 2e-9
    rise = ample + 0.5e-9
    fall = rise + 2e-9
    end = fall + 1e-9
    copies = {
        "ample setup": (rise - ample, 0),
        "setup": (rise - limits["setup"], 0),
        "late setup": (rise - limits["setup"] + LATE, 0),
        "ample hold": (rise + ample, 1),
        "hold": (rise + limits["hold"], 1),
        "short hold": (rise + limits["hold"] - LATE, 1),
    }
    # CLK high pulses of their own, with GATE high throughout
    limits["pulse"] = entry(typical, "picsel_icg_1", "CLK", "CLK", "timing", "rise_constraint", 0.0186,
                            timing_type="min_pulse_width") * 1e-9
    pulses = {"ample pulse": 2e-9, "pulse": limits["pulse"], "short pulse": 0.7 * limits["pulse"]}
    lines = [f'.include "{netlist("picsel_icg_1")}"', f"vvdd vdd 0 {VDD:g}",
             source("clk", 0, [(rise, FASTEST), (fall, FASTEST)], end)]
    for at, (gate, start) in enumerate(copies.values()):
        lines += [
            instance(f"x{at}", "picsel_icg_1", {"GCLK": f"gclk{at}", "CLK": "clk", "GATE": f"gate{at}", "VDD": "vdd",
                                                "VSS": "0"}),
            source(f"gate{at}", start, [(gate, FASTEST)], end),
            f"cgclk{at} gclk{at} 0 {LIGHT:g}",
        ]
    for at, width in enumerate(pulses.values(), start=len(copies)):
        lines += [
            instance(f"x{at}", "picsel_icg_1", {"GCLK": f"gclk{at}", "CLK": f"clk{at}", "GATE": "vdd", "VDD": "vdd",
                                                "VSS": "0"}),
            source(f"clk{at}", 0, [(rise, FASTEST), (rise + width, FASTEST)], end),
            f"cgclk{at} gclk{at} 0 {LIGHT:g}",
        ]
    labels = list(copies) + list(pulses)
    probes = [f"v(gclk{at})" for at in range(len(labels))]
    waves = simulate(tmp_path_factory.mktemp("icg"), "icg", corner, lines, probes, end, 1e-12)
    results = {label: (waves["time"], waves[probe]) for label, probe in zip(labels, probes)}
    results |= {label: (*results[label], rise + width) for label, width in pulses.items()}
    return limits, rise, fall, results


def gated_pulse(result, rise, fall):
    """(share of CLK's high phase, delay from CLK's rise) of the longest GCLK pulse that reaches 90% of VDD."""
    time, gclk = result
    best = (0.0, None)
    for up in crossings(time, gclk, VDD / 2, True, rise - 0.5e-9, fall + 0.5e-9):
        down = next(iter(crossings(time, gclk, VDD / 2, False, up, fall + 0.5e-9)), None)
        if down is None:
            continue
        inside = (time >= up) & (time <= down)
        if gclk[inside].max() >= (1 - LEVEL) * VDD and (down - up) / (fall - rise) > best[0]:
            best = ((down - up) / (fall - rise), up - rise)
    return best


def whole(result, rise, fall, reference):
    share, delay = gated_pulse(result, rise, fall)
    return delay is not None and share >= HIGH_SHARE and delay / reference - 1 < PUSHOUT, share, delay


@pytest.mark.parametrize("kind", ["setup", pytest.param("hold", marks=pytest.mark.xfail(strict=True, reason=(
    "picsel_icg_1's GATE fall hold entry of 3.0 ps (18.6 ps slews, typ) gives a GCLK delay push-out of 10.14% in this "
    "1 ps simulation, and the characteriser's 10 ps transient passed it at 9.99%; listed on signoff/pending")))])
def test_icg_gclk_is_whole_at_the_entry_and_clipped_30_ps_past_it(clock_gate, kind):
    limits, rise, fall, results = clock_gate
    share, reference = gated_pulse(results[f"ample {kind}"], rise, fall)
    assert reference is not None and share >= HIGH_SHARE, f"no whole GCLK pulse even at an ample {kind}"
    ok, share, delay = whole(results[kind], rise, fall, reference)
    assert ok, f"{kind} {limits[kind] * 1e12:.1f} ps: GCLK {share:.1%} of the high phase, delay {delay} s"
    late = "late setup" if kind == "setup" else "short hold"
    ok, share, delay = whole(results[late], rise, fall, reference)
    assert not ok, f"{kind} 30 ps short of {limits[kind] * 1e12:.1f} ps still gives GCLK {share:.1%}, delay {delay} s"


def clk_pulse_reference(results, rise):
    time, gclk, end = results["ample pulse"]
    share, reference = gated_pulse((time, gclk), rise, end)
    assert reference is not None and share >= HIGH_SHARE, "no whole GCLK pulse even from a 2 ns CLK pulse"
    return reference


def test_icg_clk_high_pulse_entry_gives_a_whole_gclk_pulse(clock_gate):
    limits, rise, _, results = clock_gate
    reference = clk_pulse_reference(results, rise)
    time, gclk, end = results["pulse"]
    ok, share, delay = whole((time, gclk), rise, end, reference)
    assert ok, f"CLK pulse {limits['pulse'] * 1e12:.1f} ps: GCLK {share:.1%} of it, delay {delay} s"


def test_icg_clk_high_pulse_30_percent_short_of_the_entry_is_clipped(clock_gate):
    limits, rise, _, results = clock_gate
    reference = clk_pulse_reference(results, rise)
    time, gclk, end = results["short pulse"]
    ok, share, delay = whole((time, gclk), rise, end, reference)
    assert not ok, f"a CLK pulse 30% short of {limits['pulse'] * 1e12:.1f} ps still gives GCLK {share:.1%}"


# ENERGY
@pytest.fixture(scope="module")
def mux2i_energy(tmp_path_factory, corner):
    """{edge of Y: supply energy less leakage} for A0 toggles of picsel_mux2i_1 (S = 0, A1 = 0) into 300 fF."""
    first, second, settle = 1e-9, 12e-9, 10e-9
    end = second + settle
    lines = [
        f'.include "{netlist("picsel_mux2i_1")}"',
        f"vvdd vdd 0 {VDD:g}",
        instance("x0", "picsel_mux2i_1", {"Y": "y", "A0": "a0", "A1": "a1", "S": "s", "VDD": "vdd", "VSS": "0"}),
        source("a0", 1, [(first, FASTEST), (second, FASTEST)], end),
        source("a1", 0, [], end),
        source("s", 0, [], end),
        f"cy y 0 {HEAVY:g}",
    ]
    waves = simulate(tmp_path_factory.mktemp("energy"), "energy", corner, lines, ["v(y)", "i(vvdd)"], end, 2e-12)
    time, current, y = waves["time"], -waves["i(vvdd)"], waves["v(y)"]
    high, low = np.interp(second - 0.1e-9, time, y), np.interp(end, time, y)
    assert abs(high - VDD) < 0.02 * VDD and abs(low) < 0.02 * VDD, f"Y settles at {high:.3f} V and {low:.3f} V"

    def supply(start, stop):
        inside = (time > start) & (time < stop)
        times = np.concatenate([[start], time[inside], [stop]])
        values = np.interp(times, time, current)
        return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2) * VDD

    energies = {}
    for edge, middle in (("rise", first), ("fall", second)):
        start, stop = middle - ramp(FASTEST), middle + settle - 0.1e-9
        leakage = (supply(start - 0.5e-9, start) + supply(stop - 0.5e-9, stop)) / 2 / 0.5e-9
        energies[edge] = supply(start, stop) - leakage * (stop - start)
    return energies


def test_mux2i_rising_y_energy_is_rise_power_plus_cv2(mux2i_energy, typical):
    rise = entry(typical, "picsel_mux2i_1", "Y", "A0", "internal_power", "rise_power", 0.0186, 0.3) * 1e-12
    expected = rise + HEAVY * VDD ** 2
    assert abs(mux2i_energy["rise"] - expected) <= 0.05 * expected, \
        f"rising Y: supply energy {mux2i_energy['rise'] * 1e15:.2f} fJ, Liberty rise_power plus C V^2 {expected * 1e15:.2f} fJ"


def test_mux2i_falling_y_energy_is_fall_power(mux2i_energy, typical):
    fall = entry(typical, "picsel_mux2i_1", "Y", "A0", "internal_power", "fall_power", 0.0186, 0.3) * 1e-12
    assert abs(mux2i_energy["fall"] - fall) <= max(0.10 * abs(fall), 2e-15), \
        f"falling Y: supply energy {mux2i_energy['fall'] * 1e15:.2f} fJ, Liberty fall_power {fall * 1e15:.2f} fJ"


# MAXIMUM LOAD
@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: path.stem)
def test_max_capacitance_keeps_transitions_under_the_limit(path):
    library = libread.read(path)
    limit = float(library.get("default_max_transition"))
    outputs = [(cell, pin) for cell in library.all("cell") for pin in cell.all("pin") if pin.get("direction") == "output"]
    assert outputs
    for cell, pin in outputs:
        value = pin.get("max_capacitance")
        assert value is not None, f"{cell.name} {pin.name} has no max_capacitance"
        for timing in pin.all("timing"):
            for group in ("rise_transition", "fall_transition"):
                if timing.first(group) is None:
                    continue
                first, second, rows = libread.table(timing.first(group))
                assert float(value) == second[-1], f"{cell.name} {pin.name}: max_capacitance {value}, tables to {second[-1]}"
                assert rows[-1][-1] < limit, f"{cell.name} {pin.name} from {timing.get('related_pin')}: {group} {rows[-1][-1]} ns"


def test_latp_d_to_q_at_max_capacitance_and_slowest_slew(tmp_path, corner, typical):
    first, second, slot = 1e-9, 16e-9, 15e-9
    end = second + slot
    lines = [
        f'.include "{netlist("picsel_latp_1")}"',
        f"vvdd vdd 0 {VDD:g}",
        instance("x0", "picsel_latp_1", {"Q": "q", "D": "d", "GATE": "gate", "RESET_B": "reset_b", "VDD": "vdd", "VSS": "0"}),
        source("d", 0, [(first, SLOWEST), (second, SLOWEST)], end),
        source("gate", 1, [], end),
        source("reset_b", 1, [], end),
        f"cq q 0 {HEAVY:g}",
    ]
    waves = simulate(tmp_path, "heavy", corner, lines, ["v(q)"], end, 5e-12)
    time, q = waves["time"], waves["v(q)"]

    high, low = np.interp(second - ramp(SLOWEST), time, q), np.interp(end, time, q)
    assert abs(high - VDD) <= 0.02 * VDD, f"Q rises only to {high:.3f} V"
    assert abs(low) <= 0.02 * VDD, f"Q falls only to {low:.3f} V"
    for edge, start, stop in (("rise", first, second), ("fall", second, end)):
        times = [crossings(time, q, share * VDD, edge == "rise", start, stop) for share in (0.2, 0.8)]
        assert all(times), f"Q does not {edge} through 20% and 80% of VDD"
        slew = abs(times[1][-1] - times[0][-1])
        expected = entry(typical, "picsel_latp_1", "Q", "D", "timing", f"{edge}_transition", 2.5074, 0.3) * 1e-9
        assert abs(slew - expected) <= 0.05 * expected, \
            f"{edge} of Q: 20% to 80% in {slew * 1e12:.1f} ps here, {expected * 1e12:.1f} ps in the Liberty"


# CLOCK SWITCH FROM A SET STATE
# Latch instances of picsel_clksw_1, as its netlist names them, by path.
SWITCH_PATHS = {0: ("xmaster0", "xslave0", "xsettle0"), 1: ("xmaster1", "xslave1", "xsettle1")}
SWITCH_LOAD = 0.108e-12  # the heavier load of the switch's tables


@pytest.fixture(scope="module")
def switch(tmp_path_factory, corner):
    """Waves of two copies of picsel_clksw_1 with 108 fF on Y, copy k started with path k on by .ic on its six
    latches and S = k, and its own clock rising at 1 ns and falling 5 ns later at 18.6 ps; the other clock stays
    low."""
    rise, fall, end = 1e-9, 6e-9, 11e-9
    lines = [f'.include "{netlist("picsel_clksw_1")}"', f"vvdd vdd 0 {VDD:g}"]
    probes = []
    for path in (0, 1):
        nodes = {"Y": f"y{path}", "CLK0": f"clk0_{path}", "CLK1": f"clk1_{path}", "S": f"s{path}",
                 "RESET_B": f"rb{path}", "VDD": "vdd", "VSS": "0"}
        lines += [
            instance(f"x{path}", "picsel_clksw_1", nodes),
            source(f"clk{path}_{path}", 0, [(rise, FASTEST), (fall, FASTEST)], end),
            source(f"clk{1 - path}_{path}", 0, [], end),
            source(f"s{path}", path, [], end),
            source(f"rb{path}", 1, [], end),
            f"cy{path} y{path} 0 {SWITCH_LOAD:g}",
        ]
        for own, latches in SWITCH_PATHS.items():
            for latch in latches:
                level = VDD if own == path else 0.0
                lines += [f".ic v(x{path}.{latch}_qint)={level:g}", f".ic v(x{path}.{latch}_qint_b)={VDD - level:g}"]
                probes += [f"v(x{path}.{latch}_qint)"]
        probes += [f"v(y{path})"]
    # With the default chgtol, the last step of this deck fell to 1e-24 s at RESET_B's source and ngspice gave up.
    waves = simulate(tmp_path_factory.mktemp("switch"), "switch", corner, lines, probes, end, 1e-12,
                     "method=gear reltol=1e-4 chgtol=1e-16")
    return waves, rise, fall, end


@pytest.mark.parametrize("path", [0, 1])
def test_switch_latches_hold_the_set_state_through_a_clock_pulse(switch, path):
    waves, _, _, end = switch
    for own, latches in SWITCH_PATHS.items():
        for latch in latches:
            level = waves[f"v(x{path}.{latch}_qint)"][-1]
            due = VDD if own == path else 0.0
            assert abs(level - due) <= LEVEL * VDD, f"copy {path}: {latch} stores {level:.3f} V, not {due:.1f} V"


@pytest.mark.parametrize("path", [0, 1])
def test_switch_clock_to_y_delays_match_the_liberty(switch, typical, path):
    waves, rise, fall, end = switch
    time, y = waves["time"], waves[f"v(y{path})"]
    for edge, middle, stop in (("rise", rise, fall), ("fall", fall, end)):
        found = crossings(time, y, VDD / 2, edge == "rise", middle - ramp(FASTEST), stop)
        assert len(found) == 1, f"Y of copy {path} crosses half VDD {len(found)} times on the CLK{path} {edge}"
        delay = found[0] - middle
        expected = entry(typical, "picsel_clksw_1", "Y", f"CLK{path}", "timing", f"cell_{edge}", 0.0186, 0.108) * 1e-9
        assert abs(delay - expected) <= 0.03 * expected, \
            f"CLK{path} {edge} to Y: {delay * 1e12:.1f} ps here, {expected * 1e12:.1f} ps in the Liberty"
