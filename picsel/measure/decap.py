import argparse
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import sim
from ..layout.area import lef_size
from ..layout.draw import LayoutError
from ..sim import devices, points, ports
from .switch_phase import BenchError, corner_from_environment

CELL = "picsel_decap_4"
KIT = "sg13g2_decap_4"
BIAS = 1.2                # V, the capacitance is taken about this VDD at every corner
SWING = 0.02              # V, VDD steps from BIAS - SWING / 2 to BIAS + SWING / 2
STEP_AT = 0.2e-9
RAMP = 0.1e-9
END = 10e-9
SETTLED = 0.01            # the current 1 ns before the end lies within this share of the final current
REST = 0.1                # share of VDD: A at most this far from VSS and B from VDD
INNER = ("a", "b")        # A: MN's drain and MP's gate; B: MP's drain and MN's gate


@dataclass(frozen=True)
class Member:
    key: str
    cell: str
    netlist: Path
    area: float           # um2, from the LEF


# NETLISTS

def checked_ports(netlist, cell):
    try:
        found = ports(netlist, cell)
    except (sim.SimulationError, OSError) as error:
        raise BenchError(f"{netlist}: {error}") from None
    if sorted(found) != ["VDD", "VSS"]:
        raise BenchError(f"{netlist}: {cell} has ports {' '.join(found)}, not VDD and VSS")
    return found


def members(netlist, kit_netlist, lef, kit_lef):
    found = []
    for key, cell, path, lef_path in (("ours", CELL, netlist, lef), ("kit", KIT, kit_netlist, kit_lef)):
        path = Path(path)
        if not path.is_file():
            raise BenchError(f"no netlist {path} for {cell}")
        text = path.read_text(errors="replace")
        if not re.search(rf"(?m)^\* {cell}, extracted by Magic\n\.subckt {cell} ", text):
            raise BenchError(f"{path} is not the Magic extraction of {cell}")
        checked_ports(path, cell)
        try:
            width, height = lef_size(lef_path, cell)
        except LayoutError as error:
            raise BenchError(str(error)) from None
        found.append(Member(key, cell, path, width * height))
    return found


# DECK

def supply_wave():
    low, high = BIAS - SWING / 2, BIAS + SWING / 2
    return [(0.0, low), (STEP_AT, low), (STEP_AT + RAMP, high), (END, high)]


def probes(count=2, inner=True):
    """Each cell's VDD current, and the inner nets of ours, the first."""
    return [f"i(vvdd_{at})" for at in range(count)] + ([f"v(x0.{net})" for net in INNER] if inner else [])


def deck(chosen, corner, inner=True):
    """The cells in one deck, each on its own VDD source: an operating point at the corner's VDD, then a transient
    whose VDD steps by SWING about BIAS. The transient's operating point takes the source's dc value, which is set to
    the wave's start."""
    names = probes(len(chosen), inner)
    lines = [f'.include "{member.netlist.resolve()}"' for member in chosen] + ["vvss vss 0 0"]
    for at, member in enumerate(chosen):
        nodes = {"VDD": f"vdd_{at}", "VSS": "vss"}
        lines += [f"vvdd_{at} vdd_{at} 0 dc {corner.vdd:g} pwl({points(supply_wave())})",
                  f"x{at} {' '.join(nodes[port] for port in checked_ports(member.netlist, member.cell))} {member.cell}"]
    start = BIAS - SWING / 2
    lines += [sim.OPTIONS, ".control", "op", f"print {' '.join(names)}"]
    lines += [f"alter vvdd_{at} dc = {start:g}" for at in range(len(chosen))]
    lines += [f"save time {' '.join(names)}", f"tran {sim.STEP:.3g} {END:.12g} 0 {sim.STEP:.3g}",
              f"wrdata waves.txt {' '.join(names)}", "quit", ".endc"]
    return "\n".join(lines)


def work(chosen):
    """(transients, device-ns): one copy of each cell over the transient."""
    return 1, sum(devices(member.netlist, member.cell) for member in chosen) * END * 1e9


# READING

def operating_point(text):
    """{probe: value} of the operating point; every probe must be printed as a finite number."""
    try:
        found = sim.values(text, probes())
    except sim.SimulationError as error:
        raise BenchError(f"operating point: {error}") from None
    bad = [name for name, value in found.items() if not np.isfinite(value)]
    if bad:
        raise BenchError(f"operating point: ngspice printed no finite value for {', '.join(bad)}")
    return found


def check_rest(a, b, vdd, where):
    """A must rest near VSS and B near VDD, so that both devices are on."""
    if not (abs(a) <= REST * vdd and abs(b - vdd) <= REST * vdd):
        raise BenchError(f"{CELL} {where}: A at {a:.3f} V and B at {b:.3f} V, not at VSS and VDD ({vdd:g} V) "
                         f"within {REST:.0%}")


def leakage(value, cell):
    """Current drawn from VDD at the operating point; it must flow into the cell."""
    current = -value
    if not current > 0:
        raise BenchError(f"{cell} draws {current * 1e9:.4g} nA from VDD at its operating point")
    return current


def capacitance(waves, probe, cell):
    """Charge over swing of the VDD step, less the currents before and after it taken as leakage."""
    time = waves.time
    current = -waves[probe]
    before = float(np.interp(STEP_AT, time, current))
    after = float(current[-1])
    earlier = float(np.interp(END - 1e-9, time, current))
    if abs(earlier - after) > SETTLED * abs(after):
        raise BenchError(f"{cell}: the VDD current has not settled, {earlier * 1e9:.4g} nA 1 ns before the end "
                         f"and {after * 1e9:.4g} nA at it")
    middle = STEP_AT + RAMP / 2
    charge = -waves.integral(probe, 0.0, END) - before * middle - after * (END - middle)
    found = charge / SWING
    if not found > 0:
        raise BenchError(f"{cell}: the VDD step drew {charge * 1e15:.4g} fC")
    return found


def ratios(ours, kit):
    """Capacitance per area, and leakage per capacitance, of ours over the kit's. Each figure set holds capacitance
    (F), leakage (A) and area (um2)."""
    density = (ours["capacitance"] / ours["area"]) / (kit["capacitance"] / kit["area"])
    leaking = (ours["leakage"] / ours["capacitance"]) / (kit["leakage"] / kit["capacitance"])
    return {"density_vs_kit": density, "leakage_vs_kit": leaking}


def measure(chosen, corner, text, waves):
    point = operating_point(text)
    check_rest(point["v(x0.a)"], point["v(x0.b)"], corner.vdd, f"at {corner.vdd:g} V")
    for net, level in zip(INNER, (0.0, BIAS)):
        volts = waves[f"v(x0.{net})"]
        worst = float(volts[np.argmax(np.abs(volts - level))])
        if abs(worst - level) > REST * BIAS:
            raise BenchError(f"{CELL} during the VDD step: {net.upper()} reaches {worst:.3f} V, over {REST:.0%} of "
                             f"{BIAS:g} V from {level:g} V")
    found = {}
    for at, member in enumerate(chosen):
        probe = f"i(vvdd_{at})"
        found[member.key] = {"capacitance": capacitance(waves, probe, member.cell),
                             "leakage": leakage(point[probe], member.cell), "area": member.area}
    found["a"], found["b"] = point["v(x0.a)"], point["v(x0.b)"]
    return found


# RUN

def run(chosen, corner, folder):
    folder = Path(folder)
    (folder / "waves.txt").unlink(missing_ok=True)
    text = sim.run(folder, "decap", corner, deck(chosen, corner), work(chosen), CELL)
    try:
        waves = sim.read(folder / "waves.txt", probes(), END)
    except sim.SimulationError as error:
        raise BenchError(str(error)) from None
    return measure(chosen, corner, text, waves)


def report(chosen, corner, found, seconds):
    transients, device_ns = work(chosen)
    lines = [f"* decap at {corner.name}: mos_{corner.process}, {corner.temp:g} C; leakage at {corner.vdd:g} V, "
             f"capacitance as charge over a {SWING * 1e3:g} mV VDD step about {BIAS:g} V",
             f"* {CELL} rests with A at {found['a'] * 1e3:.3f} mV and B at {found['b']:.4f} V",
             f"* {transients} transient, {device_ns / 1e3:.3f} device-us, {seconds:.1f} s"]
    for member in chosen:
        figures = found[member.key]
        lines += [f"{member.key}_capacitance_ff = {figures['capacitance'] * 1e15:.4f}",
                  f"{member.key}_leakage_na = {figures['leakage'] * 1e9:.5f}",
                  f"{member.key}_area_um2 = {figures['area']:.4f}"]
    for name, value in ratios(found["ours"], found["kit"]).items():
        lines.append(f"{name} = {value:.4f}")
    lines.append(f"device_us = {device_ns / 1e3:.4f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m picsel.measure.decap")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--kit-netlist", default=f"build/extracted/{KIT}.spice")
    parser.add_argument("--lef", default=f"lef/{CELL}.lef")
    parser.add_argument("--kit-lef", help="the kit's LEF (default: the one under PDK_ROOT)")
    parser.add_argument("--corner", help="a corner of signoff/picsel.limits.toml, in place of the sign-off's")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    try:
        if not args.netlist:
            raise BenchError("no netlist of picsel_decap_4 (SIGNOFF_NETLIST or --netlist)")
        kit_lef = args.kit_lef or sim.kit_library() / "lef" / "sg13g2_stdcell.lef"
        corner = sim.load_corners()[args.corner] if args.corner else corner_from_environment()
        chosen = members(args.netlist, args.kit_netlist, args.lef, kit_lef)
        started = time.monotonic()
        found = run(chosen, corner, Path(args.folder or f"build/decap/{corner.name}"))
        print(report(chosen, corner, found, time.monotonic() - started))
    except (BenchError, sim.SimulationError, sim.CornerError, KeyError) as error:
        print(f"decap: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
