from collections import defaultdict

import numpy as np

from .. import sim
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


def rising_load(cell, loads, step):
    """Load that the step's toggle charges: that of every output that rises."""
    before, after = (cell.shown(*cell.unpack(key)) for key in (step.before, step.after))
    return sum(loads.get(output, 0.0) for output in cell.outputs if after[output] > before[output])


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


def supply_energy(waves, at, step, leakages, states=None):
    """(charge drawn from VDD over the step's slot, leakage power, slot time). The leakage is the mean of the
    operating points of the states before and after the toggle: a current read at the end of a slot still holds the
    tail of the last toggle, which was found to be far above the cell's leakage. A toggle that leaves the given
    characterised states takes the state before it alone, because the storage nodes of a state outside them need
    not hold the levels that its model gives."""
    charge = -waves.integral(f"i(vvdd_{at})", step.start, step.end)
    keys = [step.before] + ([step.after] if states is None or step.after in states else [])
    missing = [key for key in keys if key not in leakages]
    if missing:
        raise MeasureError(f"no leakage for the state {missing[0]}")
    return charge, sum(leakages[key] for key in keys) / len(keys), step.end - step.start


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
    """Toggles of pin that move no output, where both its edges have such toggles."""
    names, quiet, _ = quiet_contexts(cell, pin)
    found = []
    for key in cell.states():
        levels, state = cell.unpack(key)
        values = levels | cell.shown(levels, state)
        if tuple(values[name] for name in names) in quiet:
            found.append((key, pin, ("quiet", pin, "fall" if levels[pin] else "rise")))
    return found if len({event[2][2] for event in found}) == 2 else []


def grid(cell, pin):
    return cell.grid.get(pin, (SLEWS, LOADS))


def together(events):
    """One event for each toggle. Where a toggle measures several arcs (one on each output), their labels go into
    its event as a tuple."""
    found = {}
    for key, pin, label in events:
        found.setdefault((key, pin), []).append(label)
    return [(key, pin, labels[0] if len(labels) == 1 else tuple(labels)) for (key, pin), labels in found.items()]


def labels(event):
    """The labels that an event measures."""
    label = event[2]
    return label if isinstance(label[0], tuple) else (label,)


def copy_lists(cell, events):
    """Events split among benches: [[events of each copy]]. A toggle that leaves the cell's characterised states
    for good ends its copy's schedule, so each such toggle is a copy of its own, and these copies share a bench."""
    staying = [event for event in events if not cell.leaves(event[0], event[1])]
    leaving = [[event] for event in events if cell.leaves(event[0], event[1])]
    return ([[staying]] if staying else []) + ([leaving] if leaving else [])


def start(cell, visits):
    """First state of a schedule: a cell with sets starts at its first visit, preset there, and any other cell at
    power-up."""
    return visits[0][0] if cell.sets else None


def build(cell, corner, netlist, load, lists, slews, settle):
    """A bench with a copy for each list of visits and its schedules, [[schedule of each copy] for each slew]."""
    bench = Bench(cell, netlist, corner)
    for at, visits in enumerate(lists):
        bench.add({output: load for output in cell.outputs})
        first = start(cell, visits)
        if first:
            bench.preset(at, cell.unpack(first)[1], ".ic")
    schedules = []
    for slew in slews:
        run = []
        for visits in lists:
            schedule = Schedule(cell, settle, SLEWS[0], REST, start(cell, visits))
            schedule.visit(visits, slew)
            run.append(schedule)
        end = max(schedule.end for schedule in run)
        bench.run(end, [schedule.waves(corner.vdd, end) for schedule in run])
        schedules.append(run)
    return bench, schedules


def arc_events(cell, related):
    """together's events of every arc from the related pin in every side state."""
    return together([(key, related, ("arc", arc, edge)) for arc in cell.arcs if arc.related == related
                     for key, edge in cell.events(arc)])


def row_benches(cell, corner, related, netlist):
    """[(bench, copy number, schedules of each run)], one run for each slew of the related pin's grid. Each load has a
    bench, whose slots settle that load, and it takes every arc from the related pin in every side state. A lightly
    loaded bench takes the related pin's quiet toggles, as copy number len(loads). A bench holds one copy, but
    toggles that leave the characterised states for good take a bench of their own with a copy for each."""
    slews, loads = grid(cell, related)
    events = arc_events(cell, related)
    parts = [(number, load, events) for number, load in enumerate(loads)] if events else []
    quiet = quiet_events(cell, related)
    if quiet:
        parts.append((len(loads), loads[0], quiet))
    found = []
    for number, load, visits in parts:
        for lists in copy_lists(cell, visits):
            bench, schedules = build(cell, corner, netlist, load, lists, slews, settle_time([load]))
            found.append((bench, number, schedules))
    return found


def measure_row(cell, corner, bench, schedules, waves_of_runs, leakages, numbers=None):
    """{("arc", arc, edge) or ("quiet", pin, edge): {run: {(figure, copy number): [values over side states]}}}; copy k
    of the bench is copy number numbers[k] (default k), and copies may share a number. leakages: {state key: watts}."""
    vdd, found = corner.vdd, defaultdict(lambda: defaultdict(lambda: defaultdict(list)))
    numbers = numbers or list(range(len(bench.copies)))
    states = set(cell.states())
    for run, (copies, waves) in enumerate(zip(schedules, waves_of_runs)):
        for at, schedule in enumerate(copies):
            check_settled(waves, schedule, cell, [at], vdd)
            loads = bench.copies[at].loads
            for step in schedule.steps:
                if not step.event:
                    continue
                charge, leakage, duration = supply_energy(waves, at, step, leakages, states)
                for label in labels(step.event):
                    entry = found[label][run]
                    if label[0] == "arc":
                        arc, edge = label[1], label[2]
                        middle, slew = edge_times(waves, f"v({arc.output.lower()}_{at})", step.start, step.end, edge == "rise", vdd)
                        entry["delay", numbers[at]].append(middle - step.middle)
                        entry["slew", numbers[at]].append(slew)
                        load = rising_load(cell, loads, step)
                        entry["energy", numbers[at]].append(internal_energy(charge, vdd, leakage, duration, load, load > 0))
                    else:
                        entry["energy", numbers[at]].append(internal_energy(charge, vdd, leakage, duration, 0.0, False))
    return found


def row(cell, corner, related, netlist, folder, leakages):
    """measure_row's figures for every load and the quiet toggles, from the benches of row_benches run in turn, with
    the leakage of each state from its operating point ([(state key, watts)], as leakage() gives them)."""
    found = defaultdict(lambda: defaultdict(lambda: defaultdict(list)))
    leakages = dict(leakages)
    seen = defaultdict(int)
    benches = row_benches(cell, corner, related, netlist)
    # The benches of the loads differ only in their waves and loads, so they share one circuit of each structure.
    structures = {}
    for bench, number, schedules in benches:
        structures.setdefault(bench.structure(), bench)
    circuits = {structure: sim.Circuit(folder, f"row_{related.lower()}_circuit{place}", corner,
                                       bench.circuit() + [sim.OPTIONS], cell.name, "rows")
                for place, (structure, bench) in enumerate(structures.items())}
    for structure, circuit in circuits.items():
        with circuit:
            for bench, number, schedules in benches:
                if bench.structure() != structure:
                    continue
                stem = f"row_{related.lower()}_{number}" + (f"_{seen[number]}" if seen[number] else "")
                seen[number] += 1
                waves = bench.transients(circuit, stem, inputs=False)
                for label, runs in measure_row(cell, corner, bench, schedules, waves, leakages, [number] * len(bench.copies)).items():
                    for run, figures in runs.items():
                        for key, values in figures.items():
                            found[label][run][key] += values
    return found


def capacitance(cell, corner, netlist, folder, slew=SLEWS[0]):
    """{pin: {"rise": farads, "fall": farads}}, the largest charge over swing in any state, output unloaded."""
    events = [(key, pin, ("pin", pin)) for pin in cell.inputs for key in cell.states()]
    found = {pin: {"rise": [], "fall": []} for pin in cell.pins}
    for number, lists in enumerate(copy_lists(cell, events)):
        # a toggle that leaves the characterised states is followed by its return, which gives the other edge
        lists = [visits + [(cell.toggle(key, pin), pin, label) for key, pin, label in visits if cell.leaves(key, pin)]
                 for visits in lists]
        bench, (schedules,) = build(cell, corner, netlist, 0.0, lists, [slew], settle_time([0.0]))
        waves, = bench.simulate(folder, "capacitance" + (f"_{number}" if number else ""), "capacitance")
        for at, schedule in enumerate(schedules):
            check_settled(waves, schedule, cell, [at], corner.vdd)
            for step in schedule.steps:
                if step.event:
                    rising = cell.unpack(step.after)[0][step.pin] == 1
                    for pin, rises in ((step.pin, rising), (cell.pairs.get(step.pin), not rising)):
                        if pin:
                            charge = waves.integral(f"i(v{pin.lower()}_{at})", step.start, step.end)
                            found[pin]["rise" if rises else "fall"].append(abs(charge) / corner.vdd)
    return {pin: {edge: max(values) for edge, values in edges.items()} for pin, edges in found.items()}


def leakage(cell, corner, netlist, folder):
    """[(state key, watts drawn from VDD)] for every characterised state, from one operating point of a copy per
    state."""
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
    body = bench.circuit() + [sim.OPTIONS]
    names = [f"i(vvdd_{at})" for at in range(len(keys))]
    outputs = [f"v({bench.node(output, at)})" for at in range(len(keys)) for output in cell.outputs]
    outputs += [f"v(x{at}.{net})" for at in range(len(keys)) for net in cell.rest]
    body += [".control", "op", *(f"print {name}" for name in names + outputs), ".endc"]
    text = sim.run(folder, "leakage", corner, "\n".join(body), (0, 0.0), cell.name, "leakage")
    printed = sim.values(text, names + outputs)
    found = []
    for at, key in enumerate(keys):
        levels, state = cell.unpack(key)
        for output, level in cell.shown(levels, state).items():
            volts = printed[f"v({bench.node(output, at)})"]
            if abs(volts - level * corner.vdd) > SETTLED * corner.vdd:
                raise MeasureError(f"{cell.name} in state {key}: {output} rests at {volts:.3f} V, not {level * corner.vdd:.2f} V")
        for net, level in cell.rest.items():
            volts = printed[f"v(x{at}.{net})"]
            if abs(volts - level * corner.vdd) > SETTLED * corner.vdd:
                raise MeasureError(f"{cell.name}: its inner net {net} rests at {volts:.3f} V, not {level * corner.vdd:.2f} V")
        found.append((key, -printed[f"i(vvdd_{at})"] * corner.vdd))
    return found
