from collections import defaultdict

import numpy as np

from . import spice
from .bench import Bench
from .logic import cover
from .schedule import Schedule

SLEWS = (0.0186e-9, 0.0966e-9, 0.174e-9, 0.3294e-9, 0.6408e-9, 1.263e-9, 2.5074e-9)  # the kit's index
LOADS = (0.001e-12, 0.0234e-12, 0.039e-12, 0.0648e-12, 0.108e-12, 0.18e-12, 0.3e-12)
REST = 0.5e-9  # after a toggle that moves no output
SETTLED = 0.05  # of the swing, at the end of every slot


class MeasureError(Exception):
    pass


def settle_time(loads):
    """Slot time after an input ramp that moves an output: enough for the heaviest load at the slow corner."""
    return 1.0e-9 + 30e-9 / 1e-12 * max(loads)


def internal_energy(supply_charge, vdd, leakage, duration, load, output_rises):
    """Energy drawn from VDD less leakage, and less the load's C V^2 only where the output rises."""
    return supply_charge * vdd - leakage * duration - (load * vdd ** 2 if output_rises else 0.0)


def edge_times(waves, pin, start, end, rising, vdd):
    """(last 50% crossing, 20% to 80% time) of the output's final edge within a slot."""
    found = {}
    for share in (0.2, 0.5, 0.8):
        crossings = waves.crossings(pin, share * vdd, rising, start, end)
        if not crossings:
            raise MeasureError(f"{pin} never crosses {share:.0%} of VDD {'upwards' if rising else 'downwards'} "
                               f"between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
        found[share] = crossings[-1]
    return found[0.5], abs(found[0.8] - found[0.2])


def check_settled(waves, schedule, cell, copies, vdd):
    for step in schedule.steps:
        for output, level in schedule.expected(step).items():
            for at in copies:
                volts = waves.at(f"v({output.lower()}_{at})", step.end)
                if abs(volts - level * vdd) > SETTLED * vdd:
                    raise MeasureError(f"{cell.name} copy {at}: {output} is at {volts:.3f} V at {step.end * 1e9:.3f} ns, "
                                       f"not {level * vdd:.2f} V, after {step.pin} toggled")


def supply_energy(waves, at, step, leakages):
    """(charge drawn from VDD over the step's slot, leakage power, slot time). The leakage is the mean of the
    operating points of the states before and after the toggle: a current read at the end of a slot still holds the
    tail of the last toggle, which was found to be far above the cell's leakage."""
    charge = -waves.integral(f"i(vvdd_{at})", step.start, step.end)
    try:
        power = (leakages[step.before] + leakages[step.after]) / 2
    except KeyError as missing:
        raise MeasureError(f"no leakage for the state {missing}") from None
    return charge, power, step.end - step.start


def quiet_contexts(cell, pin):
    """(context names, quiet contexts, unseen contexts): levels of the other pins (and outputs, for a cell with state)
    before a toggle of pin, where no toggle from such levels moves an output."""
    names = [other for other in cell.inputs if other != pin] + (list(cell.outputs) if cell.state else [])
    moving, seen = set(), set()
    for key in cell.states():
        levels, state = cell.unpack(key)
        values = levels | cell.shown(levels, state)
        context = tuple(values[name] for name in names)
        seen.add(context)
        if cell.shown(levels, state) != cell.shown(*cell.unpack(cell.toggle(key, pin))):
            moving.add(context)
    every = set(np.ndindex(*(2,) * len(names)))
    return names, seen - moving, every - seen


def quiet_when(cell, pin):
    names, quiet, unseen = quiet_contexts(cell, pin)
    if not quiet:
        return None
    return cover(names, sorted(quiet), sorted(unseen))


def quiet_events(cell, pin):
    names, quiet, _ = quiet_contexts(cell, pin)
    found = []
    for key in cell.states():
        levels, state = cell.unpack(key)
        values = levels | cell.shown(levels, state)
        if tuple(values[name] for name in names) in quiet:
            found.append((key, pin, ("quiet", pin, "fall" if levels[pin] else "rise")))
    return found


def row_benches(cell, corner, related, netlist, slews=SLEWS, loads=LOADS):
    """[(bench, copy number, schedules of each run)], one run for each slew. Each load has a bench of one copy, whose
    slots settle that load, and it takes every arc from the related pin in every side state. A lightly loaded bench
    takes the related pin's quiet toggles, as copy number len(loads)."""
    events = [(key, related, ("arc", arc, edge)) for arc in cell.arcs if arc.related == related for key, edge in cell.events(arc)]
    parts = [(number, load, events) for number, load in enumerate(loads)] if events else []
    quiet = quiet_events(cell, related)
    if quiet:
        parts.append((len(loads), loads[0], quiet))
    found = []
    for number, load, visits in parts:
        bench = Bench(cell, netlist, corner)
        bench.add({output: load for output in cell.outputs})
        schedules = []
        for slew in slews:
            schedule = Schedule(cell, settle_time([load]), SLEWS[0], REST)
            schedule.visit(visits, slew)
            schedules.append([schedule])
            bench.run(schedule.end, [schedule.waves(corner.vdd, schedule.end)])
        found.append((bench, number, schedules))
    return found


def measure_row(cell, corner, bench, schedules, waves_of_runs, leakages, numbers=None):
    """{("arc", arc, edge) or ("quiet", pin, edge): {run: {(figure, copy number): [values over side states]}}}; copy k
    of the bench is copy number numbers[k] (default k). leakages: {state key: watts}."""
    vdd, found = corner.vdd, defaultdict(lambda: defaultdict(lambda: defaultdict(list)))
    numbers = numbers or list(range(len(bench.copies)))
    for run, (copies, waves) in enumerate(zip(schedules, waves_of_runs)):
        for at, schedule in enumerate(copies):
            check_settled(waves, schedule, cell, [at], vdd)
            load = bench.copies[at].loads[cell.outputs[0]]
            for step in schedule.steps:
                if not step.event:
                    continue
                label = step.event[2]
                charge, leakage, duration = supply_energy(waves, at, step, leakages)
                entry = found[label][run]
                if label[0] == "arc":
                    arc, edge = label[1], label[2]
                    middle, slew = edge_times(waves, f"v({arc.output.lower()}_{at})", step.start, step.end, edge == "rise", vdd)
                    entry["delay", numbers[at]].append(middle - step.middle)
                    entry["slew", numbers[at]].append(slew)
                    entry["energy", numbers[at]].append(internal_energy(charge, vdd, leakage, duration, load, edge == "rise"))
                else:
                    entry["energy", numbers[at]].append(internal_energy(charge, vdd, leakage, duration, load, False))
    return found


def row(cell, corner, related, netlist, folder, slews=SLEWS, loads=LOADS):
    """measure_row's figures for every load and the quiet toggles, from the benches of row_benches run in turn, with
    the leakage of each state from its operating point."""
    found = defaultdict(lambda: defaultdict(dict))
    leakages = dict(leakage(cell, corner, netlist, folder))
    for bench, number, schedules in row_benches(cell, corner, related, netlist, slews, loads):
        waves = bench.simulate(folder, f"row_{related.lower()}_{number}")
        for label, runs in measure_row(cell, corner, bench, schedules, waves, leakages, [number]).items():
            for run, figures in runs.items():
                found[label][run].update(figures)
    return found


def capacitance(cell, corner, netlist, folder, slew=SLEWS[0]):
    """{pin: {"rise": farads, "fall": farads}}, the largest charge over swing in any state, output unloaded."""
    bench = Bench(cell, netlist, corner)
    bench.add({output: 0.0 for output in cell.outputs})
    schedule = Schedule(cell, settle_time([0.0]), SLEWS[0], REST)
    schedule.visit([(key, pin, ("pin", pin)) for pin in cell.inputs for key in cell.states()], slew)
    bench.run(schedule.end, [schedule.waves(corner.vdd, schedule.end)])
    waves, = bench.simulate(folder, "capacitance")
    check_settled(waves, schedule, cell, [0], corner.vdd)
    found = {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    for step in schedule.steps:
        if step.event:
            charge = waves.integral(f"i(v{step.pin.lower()}_0)", step.start, step.end)
            rising = cell.unpack(step.after)[0][step.pin] == 1
            found[step.pin]["rise" if rising else "fall"].append(abs(charge) / corner.vdd)
    return {pin: {edge: max(values) for edge, values in edges.items()} for pin, edges in found.items()}


def leakage(cell, corner, netlist, folder):
    """[(state key, watts drawn from VDD)] for every settled state, from one operating point of a copy per state."""
    keys = cell.states()
    bench = Bench(cell, netlist, corner)
    for _ in keys:
        bench.add({output: 0.0 for output in cell.outputs})
    waves = []
    for key in keys:
        levels, _ = cell.unpack(key)
        waves.append({pin: [(0.0, levels[pin] * corner.vdd)] for pin in cell.inputs})
    bench.run(1e-9, waves)
    for at, key in enumerate(keys):
        levels, state = cell.unpack(key)
        bench.preset(at, state, ".nodeset")
        for output, level in cell.shown(levels, state).items():
            bench.extra.append(f".nodeset v({bench.node(output, at)})={level * corner.vdd:g}")
    body = bench.circuit() + [spice.OPTIONS]
    names = [f"i(vvdd_{at})" for at in range(len(keys))]
    outputs = [f"v({bench.node(output, at)})" for at in range(len(keys)) for output in cell.outputs]
    body += [".control", "op", *(f"print {name}" for name in names + outputs), "quit", ".endc"]
    text = spice.run(folder, "leakage", corner, "\n".join(body), (0, 0.0), cell.name)
    printed = spice.values(text, names + outputs)
    found = []
    for at, key in enumerate(keys):
        levels, state = cell.unpack(key)
        for output, level in cell.shown(levels, state).items():
            volts = printed[f"v({bench.node(output, at)})"]
            if abs(volts - level * corner.vdd) > SETTLED * corner.vdd:
                raise MeasureError(f"{cell.name} in state {key}: {output} rests at {volts:.3f} V, not {level * corner.vdd:.2f} V")
        found.append((key, -printed[f"i(vvdd_{at})"] * corner.vdd))
    return found
