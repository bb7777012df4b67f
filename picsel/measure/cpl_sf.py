import argparse
import os
import re
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from .. import sim
from ..sim import devices
from ..characterise.cells import CPLMUX2
from .switch_phase import DRIVER, BenchError, driver_subckt

CELL = CPLMUX2.name
CORNER = sim.Corner("sf_1p08V_125C", "sf", 1.08, 125.0)
CONFIG = Path("signoff/picsel.toml")
NODES = {"mid": "X_N", "mid_b": "X"}  # internal node: the output of its inverter
ROWS = {"mid": "cplmux2_sf_mid", "mid_b": "cplmux2_sf_mid_b"}
INPUTS = CPLMUX2.inputs
LEADING = {"A0": "A0_N", "A1": "A1", "S": "S_N"}  # rail of each pair one kit inverter ahead of the other
SWEEP_STEP = 1e-3
SLOT = 1.5e-9  # per input change; the slowest output edge at sf is about 0.3 ns
RAMP = 50e-12
SETTLED = 0.1  # of VDD, at the end of each slot


# NETLIST

def probed(netlist):
    """The extracted cell as a subcircuit with mid and mid_b brought out as its last two ports."""
    text = Path(netlist).read_text(errors="replace")
    match = re.search(rf"(?ims)^\.subckt\s+{CELL}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise BenchError(f"{netlist} has no .subckt {CELL}")
    ports, body = match[1].split(), match[2]
    for node in NODES:
        if not re.search(rf"(?m)\s{node}(\s|$)", body):
            raise BenchError(f"{netlist}: {CELL} has no net {node}")
    return ports, f".subckt {CELL}_probed {' '.join(ports)} {' '.join(NODES)}\n{body}.ends\n"


def instance(name, ports, nodes):
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise BenchError(f"no node for port {missing[0]} of {CELL}")
    return f"{name} {' '.join(nodes[port] for port in ports)} {nodes['mid']} {nodes['mid_b']} {CELL}_probed"


# FIGHT

def fight_cases():
    """(node, pass path, input levels): the rail that the select passes to the node is low and the other rail into
    the node is high, so that the unselected pass device leaks against the pull-down. mid takes the true rails and
    mid_b the complements."""
    found = []
    for node in NODES:
        for select in (0, 1):
            chosen, other = ("A1", "A0") if select else ("A0", "A1")
            low = 0 if node == "mid" else 1
            found.append((node, chosen, {"S": select, chosen: low, other: 1 - low}))
    return found


def dc_deck(netlist, vdd):
    """Copies f0..f3 hold each node against its restoring PMOS, whose gate (the other node) is forced to VSS; copies
    t0 and t1 sweep mid and mid_b through the output inverters."""
    ports, subcircuit = probed(netlist)
    lines = [subcircuit, "vvss vss 0 0", f"vvdd vdd 0 {vdd:g}", "vsweep sweep 0 0"]
    for number, (node, _, levels) in enumerate(fight_cases()):
        other = "mid_b" if node == "mid" else "mid"
        nodes = {port: f"f{number}_{port.lower()}" for port in ports} | {"VDD": "vdd", "VSS": "vss"}
        nodes |= {node: f"f{number}_{node}", other: "vss"}
        lines.append(instance(f"xf{number}", ports, nodes))
        for pin, level in CPLMUX2.levels_of_pins(levels).items():
            lines.append(f"v{nodes[pin]} {nodes[pin]} 0 {level * vdd:g}")
    for number, node in enumerate(NODES):
        nodes = {port: f"t{number}_{port.lower()}" for port in ports} | {"VDD": "vdd", "VSS": "vss"}
        nodes |= {node: "sweep", ("mid_b" if node == "mid" else "mid"): f"t{number}_other"}
        lines.append(instance(f"xt{number}", ports, nodes))
        for pin, level in CPLMUX2.levels_of_pins({"A0": 0, "A1": 1, "S": 0}).items():
            lines.append(f"v{nodes[pin]} {nodes[pin]} 0 {level * vdd:g}")
    names = fight_names()
    lines += [sim.OPTIONS, ".control", "op", *(f"print {name}" for name in names)]
    lines += [f"dc vsweep 0 {vdd:g} {SWEEP_STEP:g}"]
    for number, node in enumerate(NODES):
        output = f"t{number}_{NODES[node].lower()}"
        lines += [f"let gap{number} = v({output}) - v(sweep)", f"meas dc threshold_{node} when gap{number}=0"]
    lines += ["quit", ".endc"]
    return "\n".join(lines)


def fight_names():
    return [f"v(f{number}_{node})" for number, (node, _, _) in enumerate(fight_cases())]


def read_fight(text):
    """fight_margins of the levels and thresholds that the DC deck printed; each must be there as a number."""
    return fight_margins(sim.values(text, fight_names() + [f"threshold_{node}" for node in NODES]))


def fight_margins(printed):
    """{node: (least margin, its pass path, threshold)}: the node's inverter threshold less the level that the pass
    device holds it at against the restoring PMOS, least over both pass paths."""
    found = {}
    for number, (node, path, _) in enumerate(fight_cases()):
        threshold = printed[f"threshold_{node}"]
        margin = threshold - printed[f"v(f{number}_{node})"]
        if node not in found or margin < found[node][0]:
            found[node] = (margin, path, threshold)
    return found


# TRANSIENT

def walk():
    """Input levels before each change: a closed walk from all low that changes every input from every state in
    both directions once."""
    left = {state: [0, 1, 2] for state in range(8)}
    stack, circuit = [0], []
    while stack:
        state = stack[-1]
        if left[state]:
            bit = left[state].pop(0)
            stack.append(state ^ (1 << bit))
        else:
            circuit.append(stack.pop())
    circuit.reverse()
    return [{name: (state >> bit) & 1 for bit, name in enumerate(INPUTS)} for state in circuit]


def sources(levels, vdd):
    """PWL points of each input's source, one change a slot. A source is the inverse of its leading rail."""
    found = {}
    for name in INPUTS:
        inverse = LEADING[name] == name
        level = [state[name] ^ inverse for state in levels]
        found[name] = [(0.0, level[0] * vdd)]
        for slot, (before, after) in enumerate(zip(level, level[1:]), 1):
            if before != after:
                start = slot * SLOT
                found[name] += [(start, before * vdd), (start + RAMP, after * vdd)]
    return found


def transient_deck(netlist, vdd, levels):
    """The cell driven by kit inverters, the leading rail of each pair one inverter after its source and the other two.
    A node pulled down by a leading rail fights a restoring PMOS that is still fully on. The A0 and A1 pairs lead
    with opposite rails, so that each node has such falls."""
    ports, subcircuit = probed(netlist)
    lines = [driver_subckt(), subcircuit, "vvss vss 0 0", f"vvdd vdd 0 {vdd:g}", f"vdut vdd_dut 0 {vdd:g}"]
    for name, points in sources(levels, vdd).items():
        low = name.lower()
        lines.append(f"v{low}_source {low}_source 0 pwl({' '.join(f'{t:.6g} {v:g}' for t, v in points)})")
        leading = LEADING[name].lower()
        lagging = low if leading != low else f"{low}_n"
        lines.append(f"x{low}_middle {low}_middle {low}_source vdd vss {DRIVER}")
        lines.append(f"x{lagging} {lagging} {low}_middle vdd vss {DRIVER}")
        lines.append(f"x{leading} {leading} {low}_source vdd vss {DRIVER}")
    nodes = {port: port.lower() for port in ports} | {"VDD": "vdd_dut", "VSS": "vss", "mid": "mid", "mid_b": "mid_b"}
    lines.append(instance("xdut", ports, nodes))
    for output in NODES.values():
        lines.append(f"x{output.lower()}_load {output.lower()}_load {output.lower()} vdd vss {DRIVER}")
    end = len(levels) * SLOT
    lines += [sim.OPTIONS, ".control", f"save time {' '.join(transient_names())}",
              f"tran {sim.STEP:.3g} {end:.6g} 0 {sim.STEP:.3g}", f"wrdata transient.txt {' '.join(transient_names())}",
              "quit", ".endc"]
    return "\n".join(lines), end


def transient_names():
    return ["v(mid)", "v(mid_b)", "v(x)", "v(x_n)"]


def read_transient(folder, end):
    return sim.read(Path(folder) / "transient.txt", transient_names(), end)


def expected(levels):
    """Due levels of the outputs, from the cell's model, and of the nodes whose inverters drive them."""
    shown = CPLMUX2.shown(levels, {})
    return shown | {node: 1 - shown[output] for node, output in NODES.items()}


def judge_transient(waves, levels, thresholds, stated, vdd):
    """(errors, {node: least crossing margin}, findings). A node that must fall in a slot has to cross its inverter's
    threshold by the stated margin there, and X and X_N have to end each slot within SETTLED of their rails."""
    errors, findings = 0, []
    least = {node: float("inf") for node in NODES}
    for slot, (before, after) in enumerate(zip(levels, levels[1:]), 1):
        start, end = slot * SLOT, (slot + 1) * SLOT
        old, new = expected(before), expected(after)
        for node in NODES:
            if old[node] == 1 and new[node] == 0:
                lowest = waves.extremes(f"v({node})", start, end)[0]
                margin = thresholds[node] - lowest
                least[node] = min(least[node], margin)
                if margin < stated[node]:
                    errors += 1
                    findings.append(f"slot {slot}: {node} falls only to {lowest:.3f} V, {margin * 1e3:.1f} mV below "
                                    f"its threshold of {thresholds[node]:.3f} V")
        for output in NODES.values():
            volts = waves.at(f"v({output.lower()})", end)
            if abs(volts - new[output] * vdd) > SETTLED * vdd:
                errors += 1
                findings.append(f"slot {slot}: {output} ends at {volts:.3f} V, not {new[output] * vdd:.2f} V")
    for node, margin in least.items():
        if not np.isfinite(margin):
            raise BenchError(f"no slot makes {node} fall")
    return errors, least, findings


# CONFIGURATION

def stated_margins(path=CONFIG):
    """{node: volts}, the least margin that the configuration's sf rows state for each node."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BenchError(f"no configuration {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: {error}") from None
    rows = {row.get("name"): row for row in table.get("spec", [])}
    found = {}
    for node, name in ROWS.items():
        value = rows.get(name, {}).get("min")
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise BenchError(f"{path} states no positive min for the row {name}")
        found[node] = float(value)
    return found


# RUN

def run(netlist, folder, stated):
    vdd = CORNER.vdd
    folder = Path(folder)
    text = sim.run(folder, "fight", CORNER, dc_deck(netlist, vdd), (0, 0.0), CELL)
    margins = read_fight(text)
    levels = walk()
    deck, end = transient_deck(netlist, vdd, levels)
    count = devices(netlist, CELL) + 2 * len(re.findall(rf"(?m)^x\S+ .* {DRIVER}$", deck))
    sim.run(folder, "transient", CORNER, deck, (1, count * end * 1e9), CELL)
    waves = read_transient(folder, end)
    thresholds = {node: margins[node][2] for node in NODES}
    errors, crossings, findings = judge_transient(waves, levels, thresholds, stated, vdd)
    return margins, errors, crossings, findings


def report(margins, errors, crossings, findings, stated, work, seconds):
    lines = [f"* {CELL} at {CORNER.name}: mos_{CORNER.process}, {CORNER.vdd:g} V, {CORNER.temp:g} C"]
    for node, (margin, path, threshold) in margins.items():
        lines.append(f"* {node}: inverter threshold {threshold:.4f} V, held {margin * 1e3:.1f} mV below it through the "
                     f"{path} pass device against its restoring PMOS (stated {stated[node] * 1e3:.0f} mV)")
    lines += [f"* {finding}" for finding in findings[:20]]
    lines.append(f"* {work[0]} transients, {work[1] / 1e3:.3f} device-us, {seconds:.0f} s")
    for node, (margin, _, _) in margins.items():
        lines.append(f"{node}_margin = {margin:.4f}")
    for node, margin in crossings.items():
        lines.append(f"{node}_crossing = {margin:.4f}")
    lines.append(f"output_errors = {errors}")
    lines.append(f"device_us = {work[1] / 1e3:.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m picsel.measure.cpl_sf")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", f"build/extracted/{CELL}.spice"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/cpl_sf"))
    parser.add_argument("--config", default=str(CONFIG))
    args = parser.parse_args(argv)
    try:
        if not Path(args.netlist).is_file():
            raise BenchError(f"no netlist {args.netlist}")
        stated = stated_margins(args.config)
        started, before = time.monotonic(), sim.LEDGER.totals()
        margins, errors, crossings, findings = run(Path(args.netlist), Path(args.folder), stated)
        after = sim.LEDGER.totals()
        work = (after[1] - before[1], after[2] - before[2])
        print(report(margins, errors, crossings, findings, stated, work, time.monotonic() - started))
    except (BenchError, sim.SimulationError, sim.CornerError) as error:
        print(f"cpl_sf: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
