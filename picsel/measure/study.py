import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import sim
from ..sim import devices
from ..characterise.cells import CLKSW, SELECTED
from ..sim import crossings
from . import plot
from .switch_phase import DRIVER, BenchError, corner_from_environment, driver_subckt


@dataclass(frozen=True)
class Member:
    key: str
    cell: str
    chained: dict        # input pin: the output of the gate ahead that drives it
    statics: dict        # input pin: level, each from its own kit inverter
    inverting: bool
    half: float          # from the first source edge to the second
    tail: float          # from the second source edge to the end
    state: dict = field(default_factory=dict)   # inner net: level, for .ic

    @property
    def clock(self):
        return next(iter(self.chained))

    @property
    def output(self):
        return self.chained[self.clock]

    @property
    def outputs(self):
        return tuple(self.chained.values())


# The times are set at ss with 50 fF, where every output settles within 2% by 2.3 ns after its rising source ramp
# and 2.5 ns after its falling one, the switch's by 3.0 and 4.0 ns.
MEMBERS = (
    Member("mux2i", "picsel_mux2i_1", {"A0": "Y"}, {"A1": 0, "S": 0}, True, 2.7e-9, 2.8e-9),
    Member("cplmux2", "picsel_cplmux2_1", {"A0": "X", "A0_N": "X_N"},
           {"A1": 0, "A1_N": 1, "S": 0, "S_N": 1}, False, 2.7e-9, 2.8e-9),
    Member("icg", "picsel_icg_1", {"CLK": "GCLK"}, {"GATE": 1}, False, 2.7e-9, 2.8e-9),
    Member("clksw", "picsel_clksw_1", {"CLK0": "Y"}, {"CLK1": 0, "S": 0, "RESET_B": 1}, False, 3.4e-9, 4.3e-9,
           dict(CLKSW.storage_levels(SELECTED[0]))),
    Member("kit_mux2", "sg13g2_mux2_1", {"A0": "X"}, {"A1": 0, "S": 0}, False, 2.7e-9, 2.8e-9),
    Member("kit_lgcp", "sg13g2_lgcp_1", {"CLK": "GCLK"}, {"GATE": 1}, False, 2.7e-9, 2.8e-9),
)
RATIOS = {  # figure: (ours, theirs)
    "mux2i_vs_kit": ("mux2i", "kit_mux2"),
    "icg_vs_kit": ("icg", "kit_lgcp"),
}

STAGES = 5
DUT = 3
LOAD = 50e-15
LIGHT_LOAD = 5e-15
FIRST = 0.2e-9        # source edge into the chain
# At tt the outputs settle by 1.6 ns and the switch's by 2.4 ns, and with 5 fF at ss by 1.1 and 2.0 ns.
TYPICAL_TIME = 0.7    # of the times, at tt
LIGHT_TIME = 0.55     # of the times, with the light load
RAMP = 50e-12
AHEAD = 100e-12       # charge starts this long before the input's 50% point
QUIET = 100e-12       # leakage is the mean current over this long before the first source edge
BAND = 0.02           # of VDD, the output's settling band
EDGES = ("rise", "fall")


class StudyError(BenchError):
    pass


# NETLIST

def subcircuit_ports(netlist, cell):
    text = Path(netlist).read_text(errors="replace")
    if not text.startswith(f"* {cell}, extracted by Magic"):
        raise StudyError(f"{netlist} is not the Magic extraction of {cell}")
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text)
    if not match:
        raise StudyError(f"{netlist} has no .subckt {cell}")
    return match[1].split()


def subcircuit(path, cell):
    text = Path(path).read_text(errors="replace") if Path(path).is_file() else ""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text)
    if not match:
        raise StudyError(f"{path} has no .subckt {cell}")
    return [line.split() for line in match[0].splitlines() if line.strip()]


def same_extraction(signed, ours):
    """Each of our cells in the sign-off's netlist must be the one in our folder, which make extract wrote."""
    text = signed.read_text(errors="replace") if signed.is_file() else ""
    cells = [member.cell for member in MEMBERS if re.search(rf"(?im)^\.subckt\s+{member.cell}\s", text)]
    if not cells:
        raise StudyError(f"the sign-off's netlist {signed} holds none of the study's cells")
    for cell in cells:
        if subcircuit(signed, cell) != subcircuit(ours / f"{cell}.spice", cell):
            raise StudyError(f"{ours / cell}.spice is not the sign-off's extraction of {cell}; run make extract")


def netlist_path(member, ours, kit):
    folder = kit if member.cell.startswith("sg13g2_") else ours
    return Path(folder) / f"{member.cell}.spice"


# DECK

def gates(member):
    """(instance, input stage, output stage) of every copy: the chain g1..g5, a same-type load on each chain output,
    and t5, which stands for the sixth chain gate on g5's output."""
    found = [(f"g{stage}", stage - 1, stage) for stage in range(1, STAGES + 1)]
    found += [(f"l{stage}", stage, f"l{stage}") for stage in range(1, STAGES + 1)]
    found.append((f"t{STAGES}", STAGES, f"t{STAGES}"))
    return found


def net(stage, output):
    return f"s{stage}_{output.lower()}" if isinstance(stage, int) else f"{stage}_{output.lower()}"


@dataclass(frozen=True)
class Timing:
    half: float
    tail: float

    @property
    def second(self):
        return FIRST + self.half

    @property
    def end(self):
        return FIRST + self.half + self.tail


def timing(member, process, light=False):
    scale = (LIGHT_TIME if light else 1.0) * (TYPICAL_TIME if process == "tt" else 1.0)
    return Timing(member.half * scale, member.tail * scale)


def source_points(vdd, times, inverse=False):
    """The chain's source: high, so that its inverter starts the chain low, then one period of the clock."""
    high, low = (0.0, vdd) if inverse else (vdd, 0.0)
    points = [(0.0, high), (FIRST, high), (FIRST + RAMP, low), (times.second, low), (times.second + RAMP, high)]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def deck(member, netlist, corner, load, times, step=sim.STEP):
    """Text of the study deck for one cell, its simulated end and its device count."""
    ports = subcircuit_ports(netlist, member.cell)
    needed = {"VDD", "VSS", *member.chained, *member.outputs, *member.statics}
    missing = sorted(needed - set(ports)) + sorted(set(ports) - needed)
    if missing:
        raise StudyError(f"{member.cell}: ports {' '.join(missing)} do not match the study's wiring")
    vdd = corner.vdd
    lines = [driver_subckt(), f'.include "{Path(netlist).resolve()}"', "vvss vss 0 0", f"vvdd vdd 0 {vdd:g}",
             f"vdut vdd_dut 0 {vdd:g}"]
    drivers = 0

    # chain source
    for number, (pin, output) in enumerate(member.chained.items()):
        lines.append(f"vsource{number} source{number} 0 pwl({source_points(vdd, times, inverse=number > 0)})")
        lines.append(f"xsource{number} {net(0, output)} source{number} vdd vss {DRIVER}")
        drivers += 1

    # gates, loads and static drivers
    for name, before, after in gates(member):
        nodes = {"VDD": "vdd_dut" if name == f"g{DUT}" else "vdd", "VSS": "vss"}
        nodes |= {pin: net(before, output) for pin, output in member.chained.items()}
        nodes |= {output: net(after, output) for output in member.outputs}
        for pin, level in member.statics.items():
            nodes[pin] = f"{name}_{pin.lower()}"
            lines.append(f"x{name}_{pin.lower()} {nodes[pin]} {'vss' if level else 'vdd'} vdd vss {DRIVER}")
            drivers += 1
        lines.append(f"x{name} {' '.join(nodes[port] for port in ports)} {member.cell}")
        for output in member.outputs:
            lines.append(f"c{name}_{output.lower()} {nodes[output]} 0 {load:.6g}")
        for inner, level in member.state.items():
            lines.append(f".ic v(x{name}.{inner})={level * vdd:g}")

    end = times.end
    probes = probe_names(member)
    # The kit's lgcp_1 at ss gives a singular matrix on the direct operating-point attempt, which gmin stepping
    # then solves; noopiter starts with gmin stepping.
    lines += [sim.OPTIONS.replace(".option ", ".option noopiter "), ".control", f"save {' '.join(probes)}",
              f"tran {step:.3g} {end:.6g} 0 {step:.3g}", f"wrdata waves.txt {' '.join(probes)}", "quit", ".endc"]
    count = len(gates(member)) * devices(netlist, member.cell) + 2 * drivers
    return "\n".join(lines), end, count


def probe_names(member):
    return ["i(vdut)", f"v({net(DUT - 1, member.output)})", *(f"v({net(DUT, output)})" for output in member.outputs)]


# MEASUREMENT

def input_edges(time, volts, vdd):
    """(rise, fall): the DUT input's 50% crossings, which must be one each, the rise first."""
    rises, falls = crossings(time, volts, vdd / 2, True), crossings(time, volts, vdd / 2, False)
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise StudyError(f"the DUT input crosses half VDD rising {len(rises)} and falling {len(falls)} times, "
                         "not once each, rising first")
    return float(rises[0]), float(falls[0])


def interpolate(time, values, index, level):
    """Time at which values reach level between samples index - 1 and index."""
    before, after = values[index - 1], values[index]
    return float(time[index - 1] + (time[index] - time[index - 1]) * (level - before) / (after - before))


def peak_and_slope(time, current, start, end):
    """(peak, time of the 10% point, time of the 90% point, slope) of the current in [start, end]. The flank is the
    rise that ends at the peak: the 90% point is its last upward crossing before the peak and the 10% point the last
    one before that. A current already over 10% of the peak at start has no flank in the window."""
    inside = np.nonzero((time >= start) & (time <= end))[0]
    if len(inside) < 3:
        raise StudyError(f"no samples between {start:.4g} s and {end:.4g} s")
    top = inside[np.argmax(current[inside])]
    peak = float(current[top])
    if peak <= 0:
        raise StudyError(f"the supply current is never positive between {start:.4g} s and {end:.4g} s")
    marks = []
    for share in (0.9, 0.1):
        index = (marks[-1][0] if marks else top)
        while index > inside[0] and current[index - 1] >= share * peak:
            index -= 1
        if index == inside[0]:
            raise StudyError(f"the current is over {share:.0%} of its peak at the window's start, {start:.4g} s")
        marks.append((index, interpolate(time, current, index, share * peak)))
    upper, lower = marks[0][1], marks[1][1]
    if not upper > lower:
        raise StudyError(f"the flank before the peak at {time[top]:.4g} s has no length")
    return peak, lower, upper, 0.8 * peak / (upper - lower)


def settled(time, volts, rail, band, start, limit):
    """The time after which volts stays within band of rail, in [start, limit]; it must settle before limit."""
    inside = np.nonzero((time >= start) & (time <= limit))[0]
    if len(inside) < 2:
        raise StudyError(f"no samples between {start:.4g} s and {limit:.4g} s")
    outside = inside[np.abs(volts[inside] - rail) > band]
    if len(outside) == 0:
        raise StudyError(f"the output is at its rail of {rail:.3g} V all through the window from {start:.4g} s")
    last = outside[-1]
    if last == inside[-1]:
        raise StudyError(f"the output is not within {band * 1e3:.0f} mV of {rail:.3g} V by {limit:.4g} s")
    edge = rail - band if volts[last] < rail else rail + band
    return interpolate(time, volts, last + 1, edge)


def crossing_after(time, volts, level, rising, after, limit):
    found = [t for t in crossings(time, volts, level, rising) if after <= t <= limit]
    if not found:
        raise StudyError(f"the output does not cross {level:.3g} V {'rising' if rising else 'falling'} "
                         f"between {after:.4g} s and {limit:.4g} s")
    return float(found[0])


def measure(waves, member, vdd, times):
    """{edge: figures} for the rising and the falling edge at the DUT's input, with the energy per cycle. An edge's
    peak and flank are looked for from its source edge on, and its charge is taken from AHEAD before the input's 50%
    point. The leakage is the mean current at the operating point, before the first source edge, with the input
    low, and it is taken for both edges. Before the second source edge the first edge's output is still settling
    (up to 0.7 uA at ss), so the high state's leakage is not measured."""
    time = waves.time
    current = -waves["i(vdut)"]
    rise, fall = input_edges(time, waves[f"v({net(DUT - 1, member.output)})"], vdd)
    leakage = integral(time, current, FIRST - QUIET, FIRST) / QUIET
    found = {"leakage": leakage}
    for edge, source, moment, limit in (("rise", FIRST, rise, times.second), ("fall", times.second, fall, times.end)):
        start = moment - AHEAD
        if not source <= start < limit:
            raise StudyError(f"the {edge} edge at the input, {moment:.4g} s, is not between its source edge at "
                             f"{source:.4g} s and {limit:.4g} s")
        settles = []
        for number, output in enumerate(member.outputs):
            rises = (edge == "rise") ^ member.inverting ^ (number > 0)
            volts = waves[f"v({net(DUT, output)})"]
            settles.append(settled(time, volts, vdd if rises else 0.0, BAND * vdd, moment, limit))
            if number == 0:
                delay = crossing_after(time, volts, vdd / 2, rises, moment, limit) - moment
                output_rises = rises
        stop = max(settles)
        peak, lower, upper, slope = peak_and_slope(time, current, source, stop)
        charge = integral(time, current, start, stop) - leakage * (stop - start)
        found[edge] = {"peak": peak, "slope": slope, "charge": charge, "delay": delay, "start": start, "stop": stop,
                       "flank": (lower, upper), "input": moment, "output_rises": output_rises,
                       "ahead": integral(time, current, source, start) - leakage * (start - source)}
    found["energy"] = (found["rise"]["charge"] + found["fall"]["charge"]) * vdd
    found["high_pulse"] = fall - rise
    return found


def integral(time, values, start, end):
    inside = (time > start) & (time < end)
    times = np.concatenate([[start], time[inside], [end]])
    points = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]])
    return float(np.sum((points[1:] + points[:-1]) * np.diff(times)) / 2)


def duty_change(waves, member, vdd, figures):
    """Output high pulse less the input high pulse that makes it. The inverting cell's high pulse is made by a low
    input pulse, and it changes by the input's high pulse less its output's low pulse, set by the same two edges."""
    time, volts = waves.time, waves[f"v({net(DUT, member.output)})"]
    first = crossing_after(time, volts, vdd / 2, not member.inverting, figures["rise"]["input"], figures["fall"]["input"])
    second = crossing_after(time, volts, vdd / 2, member.inverting, figures["fall"]["input"], time[-1])
    pulse = second - first
    return figures["high_pulse"] - pulse if member.inverting else pulse - figures["high_pulse"]


def worst(figures, key, name):
    return max(figures[key][edge][name] for edge in EDGES)


def cycle_charge(figures, key):
    return sum(figures[key][edge]["charge"] for edge in EDGES)


def ratios(figures):
    """The figures of the study's rows: ours over the kit's, the larger per-edge peak and slope of each, and the
    charge per cycle; and the CPL multiplexer's charge per cycle over the CMOS one's."""
    found = {}
    for name, (ours, theirs) in RATIOS.items():
        for figure in ("peak", "slope"):
            found[f"{name}_{figure}"] = worst(figures, ours, figure) / worst(figures, theirs, figure)
        found[f"{name}_charge"] = cycle_charge(figures, ours) / cycle_charge(figures, theirs)
    found["cpl_vs_cmos_charge"] = cycle_charge(figures, "cplmux2") / cycle_charge(figures, "mux2i")
    return found


# RUN

def simulate(member, netlist, corner, folder, load, times, step=sim.STEP):
    text, end, count = deck(member, netlist, corner, load, times, step)
    sim.run(folder, "study", corner, text, (1, count * end * 1e9), member.cell)
    return read_waves(folder, member, end), count


def read_waves(folder, member, end):
    return sim.read(Path(folder) / "waves.txt", probe_names(member), end)


def study_cell(member, netlist, corner, folder, light):
    try:
        return measured_cell(member, netlist, corner, folder, light)
    except StudyError as error:
        raise StudyError(f"{member.cell}: {error}") from None


def measured_cell(member, netlist, corner, folder, light):
    times = timing(member, corner.process)
    waves, count = simulate(member, netlist, corner, folder / member.key, LOAD, times)
    figures = measure(waves, member, corner.vdd, times)
    figures["devices"] = count
    figures["transistors"] = devices(netlist, member.cell)
    figures["device_us"] = count * times.end * 1e6
    plot.current(folder / f"current_{member.cell}.svg", waves, member.cell, corner.name, figures)
    if light:
        times = timing(member, corner.process, light=True)
        waves, count = simulate(member, netlist, corner, folder / f"{member.key}_light", LIGHT_LOAD, times)
        figures["duty"] = duty_change(waves, member, corner.vdd, measure(waves, member, corner.vdd, times))
        figures["device_us"] += count * times.end * 1e6
    return figures


def run(corner, folder, ours, kit, workers):
    """{key: figures} of every member at the corner. The light-load runs for the duty cycle are made at ss only."""
    light = corner.process == "ss"
    paths = {member.key: netlist_path(member, ours, kit) for member in MEMBERS}
    for path in paths.values():
        if not path.is_file():
            raise StudyError(f"no netlist {path}")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {member.key: pool.submit(study_cell, member, paths[member.key], corner, folder, light) for member in MEMBERS}
        return {key: job.result() for key, job in jobs.items()}


def report(corner, figures, seconds):
    lines = [f"* study at {corner.name}: mos_{corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
             f"{LOAD * 1e15:g} fF and a fan-out of two on every output"]
    for member in MEMBERS:
        found = figures[member.key]
        runs, _, _, ngspice = sim.LEDGER.totals(member.cell)
        lines.append(f"* {member.cell}: {found['devices']} devices, {runs} ngspice runs, {found['device_us']:.3f} "
                     f"device-us, {ngspice:.0f} s of ngspice")
    lines.append(f"* {sum(found['device_us'] for found in figures.values()):.3f} device-us in all, {seconds:.0f} s")
    for member in MEMBERS:
        found = figures[member.key]
        for edge in EDGES:
            at = found[edge]
            lines += [f"{member.key}_{edge}_peak_ua = {at['peak'] * 1e6:.2f}",
                      f"{member.key}_{edge}_slope_ma_per_ns = {at['slope'] * 1e-6:.4f}",
                      f"{member.key}_{edge}_charge_fc = {at['charge'] * 1e15:.3f}",
                      f"{member.key}_{edge}_delay_ps = {at['delay'] * 1e12:.2f}"]
        lines.append(f"{member.key}_energy_fj = {found['energy'] * 1e15:.3f}")
        if "duty" in found:
            lines.append(f"{member.key}_duty_ps = {found['duty'] * 1e12:.2f}")
    for name, value in ratios(figures).items():
        lines.append(f"{name} = {value:.4f}")
    lines.append(f"device_us = {sum(found['device_us'] for found in figures.values()):.3f}")
    return "\n".join(lines)


def record(path, corner, figures):
    """The figures as JSON, for the study's tables."""
    Path(path).write_text(json.dumps({"corner": corner.name, "process": corner.process, "vdd": corner.vdd,
                                      "temp": corner.temp, "cells": figures, "ratios": ratios(figures)}, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m picsel.measure.study")
    parser.add_argument("--netlists", default="build/extracted", help="folder of our cells' extracted netlists")
    parser.add_argument("--kit-netlists", default="build/extracted", help="folder of the kit cells' extracted netlists")
    parser.add_argument("--signoff-netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the sign-off's netlist of one of our cells, which ours must match")
    parser.add_argument("--corner", help="a corner of signoff/picsel.limits.toml, in place of the sign-off's")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    # The sign-off runs both corners at once, so each takes half the cores.
    parser.add_argument("--workers", type=int, default=max(1, min(6, sim.cores() // 2)))
    args = parser.parse_args(argv)
    try:
        corner = sim.load_corners()[args.corner] if args.corner else corner_from_environment()
        folder = Path(args.folder or f"build/study/{corner.name}")
        folder.mkdir(parents=True, exist_ok=True)
        if args.signoff_netlist:
            same_extraction(Path(args.signoff_netlist), Path(args.netlists))
        started = time.monotonic()
        figures = run(corner, folder, Path(args.netlists), Path(args.kit_netlists), args.workers)
        record(folder / "study.json", corner, figures)
        print(report(corner, figures, time.monotonic() - started))
    except (BenchError, sim.SimulationError, sim.CornerError, KeyError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
