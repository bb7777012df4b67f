import argparse
import sys
import time
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import libread, sim
from ..characterise.cells import CellError, cell as cell_model
from ..characterise.tables import (MeasureError, arc_events, build, check_settled, copy_lists, edge_times, grid, labels,
                                   settle_time)

RELATIVE, ABSOLUTE = 0.05, 2e-12  # the Liberty must re-simulate within 5% or 2 ps
FIGURES = {"delay": ("cell_rise", "cell_fall"), "slew": ("rise_transition", "fall_transition")}


class InterpolationError(Exception):
    pass


# POINTS
def middles(slews, loads):
    """The middle of every cell of a table grid."""
    return [((slews[row] + slews[row + 1]) / 2, (loads[column] + loads[column + 1]) / 2)
            for row in range(len(slews) - 1) for column in range(len(loads) - 1)]


# BENCHES
def decks(cell, corners, netlist, related, chosen, folder):
    """[(bench, schedules of its copies, (slew, load), run folder)]: for each corner, point and related pin, the benches
    that the characteriser's rows build for the pin's arcs (tables.copy_lists), at that slew and load, each in a
    folder of its own. Each copy reaches the states of its toggles as the rows reach them."""
    found = []
    for pin in related:
        events = arc_events(cell, pin)
        if not events:
            raise InterpolationError(f"{cell.name} has no arc from {pin}")
        for corner in corners:
            for number, (slew, load) in enumerate(sorted(set(chosen))):
                for part, lists in enumerate(copy_lists(cell, events)):
                    bench, (schedules,) = build(cell, corner, netlist, load, lists, [slew], settle_time([load]))
                    found.append((bench, schedules, (slew, load),
                                  Path(folder) / corner.name / f"point{number}_{pin.lower()}{part}"))
    return found


def simulate(cell, bench, schedules, point, folder):
    """[(arc, edge, slew, load, delay, output slew)] of every measured toggle of a bench, measured as the rows measure
    them, after every slot is checked to end settled."""
    waves, = bench.simulate(folder, "point", "interpolation")
    found = []
    for at, schedule in enumerate(schedules):
        check_settled(waves, schedule, cell, [at], bench.corner.vdd)
        for step in schedule.steps:
            for _, arc, edge in labels(step.event) if step.event else ():
                middle, output_slew = edge_times(waves, f"v({bench.node(arc.output, at)})", step.start, step.end,
                                                 edge == "rise", bench.corner.vdd)
                found.append((arc, edge, *point, middle - step.middle, output_slew))
    return found


def slowest(found):
    """{point: {figure: the greatest of its values over side states}}."""
    return {point: {figure: max(values) for figure, values in figures.items()} for point, figures in found.items()}


def measure(cell, corners, netlist, related, chosen, folder, workers=1):
    """{corner name: {(arc, edge, slew, load): {"delay": s, "slew": s}}}, the slowest of each over the arc's side
    states, from the decks of decks(), workers of them at once, each on one thread."""
    jobs = decks(cell, corners, netlist, related, chosen, folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: simulate(cell, *job), jobs))
    found = {corner.name: defaultdict(lambda: defaultdict(list)) for corner in corners}
    for (bench, *_), rows in zip(jobs, results):
        for arc, edge, slew, load, delay, output_slew in rows:
            entry = found[bench.corner.name][arc, edge, slew, load]
            entry["delay"].append(delay)
            entry["slew"].append(output_slew)
    return {name: slowest(points) for name, points in found.items()}


# LIBERTY
def timing_group(library, cell, arc):
    """The timing group of an arc: its output pin's group from the related pin, under the arc's when, of its type."""
    group = library.find("cell", cell.name)
    if group is None:
        raise InterpolationError(f"the Liberty has no cell {cell.name}")
    pin = group.find("pin", arc.output)
    if pin is None:
        raise InterpolationError(f"{cell.name} has no pin {arc.output} in the Liberty")
    kind = "clear" if arc.kind == "clear" else "combinational"
    chosen = [timing for timing in pin.all("timing") if timing.get("related_pin") == arc.related
              and (timing.get("when") or "") == arc.when and (timing.get("timing_type") or "combinational") == kind]
    if len(chosen) != 1:
        raise InterpolationError(f"{cell.name} has {len(chosen)} {kind} timing groups of {arc.output} from {arc.related}"
                                 + (f" when {arc.when}" if arc.when else "") + ", not one")
    return chosen[0]


def expected(library, cell, arc, edge, figure, slew, load):
    """A table's value in seconds at a slew and load, interpolated as a timer reads it."""
    name = FIGURES[figure][0 if edge == "rise" else 1]
    table = timing_group(library, cell, arc).first(name)
    if table is None:
        raise InterpolationError(f"{cell.name} from {arc.related} has no {name}")
    units = library.get("time_unit"), library.get("capacitive_load_unit")
    if units[0] != "1ns" or units[1] not in (["1", "pf"], ["1", "pF"]):
        raise InterpolationError(f"the Liberty's units are {units[0]} and {units[1]}, not 1ns and 1pF")
    return libread.value_at(table, slew * 1e9, load * 1e12) * 1e-9


# JUDGING
def allowed(value):
    return max(RELATIVE * abs(value), ABSOLUTE)


def judge(library, cell, found):
    """[(arc, edge, figure, slew, load, simulated, interpolated, passes)] for every figure found."""
    rows = []
    for (arc, edge, slew, load), figures in sorted(found.items(), key=lambda item: (item[0][0].related, item[0][1], item[0][2], item[0][3])):
        for figure in FIGURES:
            simulated = figures[figure]
            interpolated = expected(library, cell, arc, edge, figure, slew, load)
            rows.append((arc, edge, figure, slew, load, simulated, interpolated, abs(simulated - interpolated) <= allowed(interpolated)))
    return rows


def report(found, work, seconds=None):
    lines = [f"* {'corner':16} {'pin':8} {'edge':5} {'figure':6} {'slew ps':>8} {'load fF':>8} {'sim ps':>8} {'lib ps':>8} {'error':>7}"]
    for name, rows in found.items():
        for arc, edge, figure, slew, load, simulated, interpolated, passes in rows:
            error = (simulated - interpolated) / interpolated if interpolated else float("inf")
            lines.append(f"{'' if passes else 'FAIL':4} {name:16} {arc.related:8} {edge:5} {figure:6} {slew * 1e12:8.1f} "
                         f"{load * 1e15:8.1f} {simulated * 1e12:8.1f} {interpolated * 1e12:8.1f} {error:+7.1%}")
    transients, device_ns = work
    lines.append(f"* {transients} transients, {device_ns / 1e3:.2f} device-us" + (f", {seconds:.1f} s" if seconds is not None else ""))
    return "\n".join(lines)


def run(cell, corners, netlist, libraries, related, chosen, folder, workers=1):
    """({corner name: rows of judge}, (transients, device-ns)); libraries: {corner name: parsed Liberty}."""
    before = sim.LEDGER.totals(cell.name, "interpolation")
    found = measure(cell, corners, netlist, related, chosen, folder, workers)
    after = sim.LEDGER.totals(cell.name, "interpolation")
    return {name: judge(libraries[name], cell, points) for name, points in found.items()}, (after[1] - before[1], after[2] - before[2])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m picsel.measure.interpolation",
                                     description="re-simulate a cell's arcs between its table points against the Liberty")
    parser.add_argument("cell")
    parser.add_argument("--corner", nargs=2, action="append", required=True, metavar=("CORNER", "LIBERTY"),
                        help="a corner of signoff/picsel.limits.toml and its Liberty")
    parser.add_argument("--netlist", help="default build/extracted/CELL.spice")
    parser.add_argument("--related", nargs="+", required=True, help="related pins of the arcs")
    parser.add_argument("--point", nargs=2, type=float, action="append", default=[], metavar=("SLEW_PS", "LOAD_FF"))
    parser.add_argument("--middles", action="store_true", help="the middle of every cell of the related pins' grid")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    try:
        cell = cell_model(args.cell)
        known = sim.load_corners()
        corners = [known[name] for name, _ in args.corner]
        libraries = {name: libread.read(path) for name, path in args.corner}
        chosen = [(slew * 1e-12, load * 1e-15) for slew, load in args.point]
        if args.middles:
            grids = {grid(cell, pin) for pin in args.related}
            chosen += [point for slews, loads in grids for point in middles(slews, loads)]
        if not chosen:
            raise InterpolationError("no point given (--point or --middles)")
        started = time.monotonic()
        found, work = run(cell, corners, args.netlist or f"build/extracted/{cell.name}.spice", libraries, args.related,
                          chosen, Path(args.folder or f"build/interpolation/{cell.name}"), args.workers)
        print(report(found, work, time.monotonic() - started))
    except (InterpolationError, CellError, MeasureError, libread.LibertyError, sim.SimulationError, sim.CornerError,
            KeyError, OSError) as error:
        print(f"interpolation: {error}", file=sys.stderr)
        return 1
    return 0 if all(row[-1] for rows in found.values() for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
