from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import sim
from ..sim import devices, points, ports

SHARE = 0.6  # slews are 20% to 80%, and the ramp is straight


def ramp(slew):
    """0% to 100% time of an input edge of the given 20% to 80% slew."""
    return slew / SHARE


def pwl(start, edges, vdd, end):
    """PWL points of a wave that starts at level start and toggles at each (50% time, slew); overlapping edges add up and clip."""
    times, shapes, level = [0.0, end], [], start
    for middle, slew in sorted(edges):
        half = ramp(slew) / 2
        sign = -1 if level else 1
        level = 1 - level
        shapes.append((middle - half, middle + half, sign))
        times += [middle - half, middle + half]
    times = np.unique(np.clip(np.round(np.array(times), 15), 0, end))
    share = np.full(len(times), float(start))
    for low, high, sign in shapes:
        share += sign * np.clip((times - low) / (high - low), 0, 1)
    volts = np.clip(share, 0, 1) * vdd
    return list(zip(times.tolist(), volts.tolist()))


@dataclass
class Copy:
    loads: dict  # output: farads
    waves: list = field(default_factory=list)  # per run: {input: PWL points}


class Bench:
    """Copies of one cell with their own inputs, loads and supply, run once or more in one ngspice session."""

    def __init__(self, cell, netlist, corner):
        self.cell, self.netlist, self.corner = cell, Path(netlist), corner
        if not self.netlist.exists():
            raise sim.SimulationError(f"no extracted netlist {self.netlist}; run signoff extract first")
        self.ports = ports(self.netlist, cell.name)
        unknown = set(self.ports) - set(cell.pins) - set(cell.outputs) - {"VDD", "VSS"}
        if unknown or set(cell.pins + cell.outputs) - set(self.ports):
            raise sim.SimulationError(f"{self.netlist}: ports {' '.join(self.ports)} do not match {cell.name}'s pins")
        self.copies, self.ends, self.extra = [], [], []
        self.devices = devices(self.netlist, cell.name)

    def add(self, loads):
        self.copies.append(Copy(dict(loads)))
        return len(self.copies) - 1

    def run(self, end, waves):
        """waves: per copy, {input: PWL points}."""
        if len(waves) != len(self.copies):
            raise ValueError("a run needs waves for every copy")
        for copy, given in zip(self.copies, waves):
            copy.waves.append(given)
        self.ends.append(end)

    def pin_waves(self, given):
        """{pin: PWL points} of every input pin, each complement the inverse of its input's wave."""
        found = dict(given)
        for name, complement in self.cell.pairs.items():
            found[complement] = [(time, round(self.corner.vdd - volts, 12)) for time, volts in given[name]]
        return found

    @staticmethod
    def node(pin, at):
        return f"{pin.lower()}_{at}"

    def probes(self, inputs=True):
        """Every copy's pin voltages and source currents; without inputs, only its outputs and supply current."""
        names = []
        for at, copy in enumerate(self.copies):
            pins = self.cell.pins if inputs else ()
            names += [f"v({self.node(pin, at)})" for pin in pins + self.cell.outputs]
            names += [f"i(vvdd_{at})"] + [f"i(v{self.node(pin, at)})" for pin in pins]
        return names

    def preset(self, at, state, card):
        """.ic or .nodeset lines that put copy at's storage nodes in the given state."""
        for net, level in self.cell.storage_levels(state):
            self.extra.append(f"{card} v(x{at}.{net})={level * self.corner.vdd:g}")

    def circuit(self):
        lines = [f'.include "{self.netlist.resolve()}"', "vvss vss 0 0"]
        for at, copy in enumerate(self.copies):
            nodes = {port: self.node(port, at) for port in self.cell.pins + self.cell.outputs}
            nodes |= {"VDD": f"vdd_{at}", "VSS": "vss"}
            lines.append(f"x{at} {' '.join(nodes[port] for port in self.ports)} {self.cell.name}")
            lines.append(f"vvdd_{at} vdd_{at} 0 {self.corner.vdd:g}")
            waves = self.pin_waves(copy.waves[0])
            for pin in self.cell.pins:
                lines.append(f"v{nodes[pin]} {nodes[pin]} 0 pwl({points(waves[pin])})")
            for pin in self.cell.outputs:
                lines.append(f"c{nodes[pin]} {nodes[pin]} 0 {copy.loads.get(pin, 0):.6g}")
        return lines + self.extra

    def deck(self, stem):
        lines = self.circuit() + [sim.OPTIONS, ".control", f"save time {' '.join(self.probes())}"]
        for run, end in enumerate(self.ends):
            for at, copy in enumerate(self.copies if run else []):
                waves, before = self.pin_waves(copy.waves[run]), self.pin_waves(copy.waves[run - 1])
                for pin in self.cell.pins:
                    if waves[pin] != before[pin]:
                        lines.append(f"alter @v{self.node(pin, at)}[pwl] = [ {points(waves[pin])} ]")
            lines += [f"tran {sim.STEP:.3g} {end:.12g} 0 {sim.STEP:.3g}", f"wrdata {stem}.{run}.txt {' '.join(self.probes())}", "destroy all"]
        lines += [".endc"]
        return "\n".join(lines)

    def work(self):
        return len(self.ends), len(self.copies) * self.devices * sum(self.ends) * 1e9

    def structure(self):
        """All of the circuit but its waves and loads: benches alike in it can share one loaded circuit."""
        return len(self.copies), tuple(self.extra)

    def changes(self, run):
        """alter lines that give every copy the run's waves and its loads."""
        lines = []
        for at, copy in enumerate(self.copies):
            waves = self.pin_waves(copy.waves[run])
            lines += [f"alter @v{self.node(pin, at)}[pwl] = [ {points(waves[pin])} ]" for pin in self.cell.pins]
            lines += [f"alter c{self.node(pin, at)} = {copy.loads.get(pin, 0):.6g}" for pin in self.cell.outputs]
        return lines

    def transients(self, circuit, stem, inputs=True):
        """[Waves of each run] on a loaded circuit of the same structure, each run a transient of its own."""
        return [circuit.transient(self.changes(run), end, self.probes(inputs), f"{stem}.{run}", len(self.copies) * self.devices)
                for run, end in enumerate(self.ends)]

    def simulate(self, folder, stem, part):
        """[Waves of each run]; copy k's signals are named as in probes()."""
        sim.run(folder, stem, self.corner, self.deck(stem), self.work(), self.cell.name, part)
        return [sim.read(Path(folder) / f"{stem}.{run}.txt", self.probes(), end, keep=False) for run, end in enumerate(self.ends)]
