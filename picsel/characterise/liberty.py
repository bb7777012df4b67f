import itertools
import re
from collections import defaultdict

import numpy as np

from .. import libread
from .cells import Arc
from .constraints import CONSTRAINT_SLEWS
from .tables import LOADS, SLEWS, grid, quiet_when

MAX_TRANSITION = SLEWS[-1]
UNIT_TIME, UNIT_CAP, UNIT_LEAKAGE, UNIT_ENERGY = 1e-9, 1e-12, 1e-12, 1e-12


def numbers(values, scale):
    return ", ".join(f"{value / scale:.6g}" for value in values)


class Writer:
    def __init__(self):
        self.lines, self.depth = [], 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def attribute(self, name, value, quoted=False):
        self.line(f'{name} : "{value}";' if quoted else f"{name} : {value};")

    def table(self, kind, template, rows, scale, index=None):
        self.open(f"{kind} ({template})")
        for name, values in (index or {}).items():
            self.line(f'{name} ("{numbers(values, 1)}");')
        rows = np.atleast_2d(rows)
        body = ", \\\n".join("  " * (self.depth + 1) + f'"{numbers(row, scale)}"' for row in rows)
        self.line("values ( \\")
        self.lines.append(body + " \\")
        self.line(");")
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"


def grid_templates(cells):
    """{(slews, loads): (delay template, energy template, quiet energy template)}, the kit's grid first."""
    found = {(SLEWS, LOADS): ("delay_7x7", "energy_7x7", "energy_7")}
    for cell in cells:
        for slews, loads in cell.grid.values():
            size = f"{len(slews)}x{len(loads)}"
            names = (f"delay_{size}", f"energy_{size}", f"energy_{len(slews)}")
            if (slews, loads) not in found and any(names[0] == known[0] for known in found.values()):
                raise ValueError(f"two grids of {cell.name} and another cell are both {size}")
            found.setdefault((slews, loads), names)
    return found


def header(writer, name, corner, generator, grids):
    writer.line(f"/* {generator} */")
    writer.open(f"library ({name})")
    for key, value in (("delay_model", "table_lookup"), ("in_place_swap_mode", "match_footprint")):
        writer.attribute(key, value)
    writer.line("capacitive_load_unit (1,pf);")
    for key, value in (("current_unit", "1uA"), ("leakage_power_unit", "1pW"), ("pulling_resistance_unit", "1kohm"),
                       ("time_unit", "1ns"), ("voltage_unit", "1V")):
        writer.attribute(key, value, quoted=True)
    for key, value in (("default_cell_leakage_power", 0), ("default_fanout_load", 1), ("default_inout_pin_cap", 0.006),
                       ("default_input_pin_cap", 0.006), ("default_leakage_power_density", 0), ("default_max_capacitance", 0.3),
                       ("default_max_fanout", 8), ("default_max_transition", f"{MAX_TRANSITION / UNIT_TIME:g}"),
                       ("default_output_pin_cap", 0)):
        writer.attribute(key, value)
    for edge in ("rise", "fall"):
        writer.attribute(f"input_threshold_pct_{edge}", 50)
        writer.attribute(f"output_threshold_pct_{edge}", 50)
        writer.attribute(f"slew_lower_threshold_pct_{edge}", 20)
        writer.attribute(f"slew_upper_threshold_pct_{edge}", 80)
    writer.attribute("slew_derate_from_library", 1)
    writer.attribute("nom_process", 1)
    writer.attribute("nom_temperature", f"{corner.temp:g}")
    writer.attribute("nom_voltage", f"{corner.vdd:g}")
    writer.open(f"operating_conditions ({name})")
    writer.attribute("process", 1)
    writer.attribute("temperature", f"{corner.temp:g}")
    writer.attribute("voltage", f"{corner.vdd:g}")
    writer.close()
    writer.attribute("default_operating_conditions", name)
    templates = (
        ("lu_table_template", "delay_7x7", {"variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance"},
         {"index_1": [slew / UNIT_TIME for slew in SLEWS], "index_2": [load / UNIT_CAP for load in LOADS]}),
        ("lu_table_template", "constraint_3x3", {"variable_1": "constrained_pin_transition", "variable_2": "related_pin_transition"},
         {"index_1": [slew / UNIT_TIME for slew in CONSTRAINT_SLEWS], "index_2": [slew / UNIT_TIME for slew in CONSTRAINT_SLEWS]}),
        ("lu_table_template", "width_3", {"variable_1": "constrained_pin_transition"},
         {"index_1": [slew / UNIT_TIME for slew in CONSTRAINT_SLEWS]}),
        ("power_lut_template", "energy_7x7", {"variable_1": "input_transition_time", "variable_2": "total_output_net_capacitance"},
         {"index_1": [slew / UNIT_TIME for slew in SLEWS], "index_2": [load / UNIT_CAP for load in LOADS]}),
        ("power_lut_template", "energy_7", {"variable_1": "input_transition_time"},
         {"index_1": [slew / UNIT_TIME for slew in SLEWS]}),
    )
    for (slews, loads), names in list(grids.items())[1:]:
        templates += (
            ("lu_table_template", names[0], {"variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance"},
             {"index_1": [slew / UNIT_TIME for slew in slews], "index_2": [load / UNIT_CAP for load in loads]}),
            ("power_lut_template", names[1], {"variable_1": "input_transition_time", "variable_2": "total_output_net_capacitance"},
             {"index_1": [slew / UNIT_TIME for slew in slews], "index_2": [load / UNIT_CAP for load in loads]}),
            ("power_lut_template", names[2], {"variable_1": "input_transition_time"},
             {"index_1": [slew / UNIT_TIME for slew in slews]}),
        )
    for kind, template, variables, index in templates:
        writer.open(f"{kind} ({template})")
        for key, value in variables.items():
            writer.attribute(key, value)
        for key, values in index.items():
            writer.line(f'{key} ("{numbers(values, 1)}");')
        writer.close()


def arc_tables(cell, rows, arc, edge):
    """{figure: slews by loads array} for one arc and output edge: the slowest delay and slew over side states, the
    mean energy."""
    found = rows[arc.related][("arc", arc, edge)]
    slews, loads = grid(cell, arc.related)
    tables = {}
    for figure, pick in (("delay", max), ("slew", max), ("energy", np.mean)):
        tables[figure] = np.array([[pick(found[run][figure, at]) for at in range(len(loads))] for run in range(len(slews))])
    return tables


def quiet_energy(cell, rows, pin, edge):
    found = rows[pin].get(("quiet", pin, edge))
    if not found:
        return None
    return np.array([np.mean([value for (figure, _), values in found[run].items() if figure == "energy" for value in values])
                     for run in range(len(grid(cell, pin)[0]))])


def constraint_tables(races, values):
    """{edge: entries} of races of one kind, pin and related pin, rise first. Races at the same edge (a pulse that
    stores either level) give the larger entry. A pulse width is a row over its slews, any other constraint a grid
    of constrained by related slew."""
    by_edge = defaultdict(list)
    for race in races:
        by_edge[race.edge].append(values[race])
    found = {}
    for edge, tables in sorted(by_edge.items(), key=lambda item: item[0] != "rise"):
        if races[0].kind == "pulse":
            found[edge] = [max(table[slew, slew] for table in tables) for slew in CONSTRAINT_SLEWS]
        else:
            found[edge] = [[max(table[pin_slew, related] for table in tables) for related in CONSTRAINT_SLEWS]
                           for pin_slew in CONSTRAINT_SLEWS]
    return found


def state_when(cell, key):
    levels, state = cell.unpack(key)
    pins = cell.levels_of_pins(levels)
    terms = [pin if pins[pin] else f"!{pin}" for pin in cell.pins]
    if cell.state and not cell.determined(key):
        terms += [output if level else f"!{output}" for output, level in cell.shown(levels, state).items()]
    return "&".join(terms)


def statetable_rows(cell):
    """(inputs, current state, next state) rows in Liberty's letters, from the cell's next-state function. A node
    that holds, taking its own value whichever that is, is N."""
    vectors = {}
    for bits in itertools.product((0, 1), repeat=len(cell.inputs) + len(cell.state)):
        levels = dict(zip(cell.inputs, bits))
        state = dict(zip(cell.state, bits[len(cell.inputs):]))
        following = cell.next_state(levels, state)
        letters = []
        for name in cell.state:
            if cell.next_state(levels, state | {name: 1 - state[name]})[name] != following[name]:
                letters.append("N")
            else:
                letters.append("LH"[following[name]])
        vectors.setdefault(" ".join(letters), []).append(bits)
    rows = []
    for vector, ones in vectors.items():
        for cube in cubes(ones):
            letters = ["-" if value is None else "LH"[value] for value in cube]
            rows.append((" ".join(letters[:len(cell.inputs)]), " ".join(letters[len(cell.inputs):]), vector))
    return sorted(rows)


def cubes(ones):
    """Cubes (tuples of 0, 1 and None for either) that cover each bit tuple in ones once and nothing else. Each
    grows from the least uncovered tuple by freeing its bits in turn while it holds uncovered tuples only."""
    left, found = set(ones), []
    while left:
        cube = list(min(left))
        for at in range(len(cube)):
            trial = cube[:at] + [None] + cube[at + 1:]
            if all(point in left for point in points(trial)):
                cube = trial
        found.append(tuple(cube))
        left -= set(points(cube))
    return found


def points(cube):
    return itertools.product(*((0, 1) if value is None else (value,) for value in cube))


def statetable(writer, cell):
    writer.open(f'statetable ("{" ".join(cell.inputs)}", "{" ".join(cell.state)}")')
    rows = [f"{inputs} : {current} : {following}" for inputs, current, following in statetable_rows(cell)]
    writer.line(f'table : "{rows[0]}, \\')
    for row in rows[1:-1]:
        writer.lines.append("  " * (writer.depth + 2) + f"{row}, \\")
    writer.lines.append("  " * (writer.depth + 2) + f'{rows[-1]}";')
    writer.close()
    for name in cell.state:
        writer.open(f"pin ({name})")
        writer.attribute("direction", "internal")
        writer.attribute("internal_node", name, quoted=True)
        writer.close()


def cell_group(writer, cell, figures, area, grids):
    rows, capacitance, leakage, constraints = figures["rows"], figures["capacitance"], figures["leakage"], figures["constraints"]
    writer.open(f"cell ({cell.name})")
    writer.attribute("area", f"{area:.4f}")
    if cell.decap:
        writer.attribute("cell_footprint", "decap", quoted=True)
    if cell.gating:
        writer.attribute("clock_gating_integrated_cell", cell.gating["kind"], quoted=True)
    writer.attribute("cell_leakage_power", f"{np.mean([watts for _, watts in leakage]) / UNIT_LEAKAGE:.6g}")
    if cell.decap:
        for key in ("dont_touch", "dont_use", "is_decap_cell"):
            writer.attribute(key, "true")
    states = leakage if cell.pins else []  # a cell with no pins has one state, which cell_leakage_power gives
    for key, watts in states:
        writer.open("leakage_power ()")
        writer.attribute("value", f"{watts / UNIT_LEAKAGE:.6g}")
        writer.attribute("when", state_when(cell, key), quoted=True)
        writer.close()

    # INPUTS
    partners = {complement: name for name, complement in cell.pairs.items()}
    for pin in cell.pins:
        source = partners.get(pin, pin)
        writer.open(f"pin ({pin})")
        if pin in cell.clocks:
            writer.attribute("clock", "true")
        for role in ("clock", "enable"):
            if cell.gating.get(role) == pin:
                writer.attribute(f"clock_gate_{role}_pin", "true")
        writer.attribute("direction", "input")
        writer.attribute("max_transition", f"{max(grid(cell, source)[0]) / UNIT_TIME:g}")
        rise, fall = capacitance[pin]["rise"], capacitance[pin]["fall"]
        writer.attribute("capacitance", f"{max(rise, fall) / UNIT_CAP:.6g}")
        writer.attribute("rise_capacitance", f"{rise / UNIT_CAP:.6g}")
        writer.attribute("fall_capacitance", f"{fall / UNIT_CAP:.6g}")
        for races, values in constraints.items():
            if races[0].pin != pin:
                continue
            writer.open("timing ()")
            writer.attribute("related_pin", races[0].related, quoted=True)
            writer.attribute("timing_type", races[0].timing_type)
            template = "width_3" if races[0].kind == "pulse" else "constraint_3x3"
            for edge, entries in constraint_tables(races, values).items():
                writer.table(f"{edge}_constraint", template, entries, UNIT_TIME)
            writer.close()
        when = quiet_when(cell, pin) if pin in cell.inputs else None
        energies = {edge: quiet_energy(cell, rows, pin, edge) for edge in ("rise", "fall")} if when else {}
        if when and all(energy is not None for energy in energies.values()):
            writer.open("internal_power ()")
            if when != "1":
                writer.attribute("when", when, quoted=True)
            for edge, energy in energies.items():
                writer.table(f"{edge}_power", grids[grid(cell, pin)][2], energy, UNIT_ENERGY)
            writer.close()
        writer.close()

    # OUTPUTS
    # An output of a cell whose state is a statetable is a state_function of its internal nodes.
    if cell.state and not cell.latch:
        statetable(writer, cell)
    powered = set()
    for output in cell.outputs:
        writer.open(f"pin ({output})")
        if cell.gating.get("out") == output:
            writer.attribute("clock_gate_out_pin", "true")
        writer.attribute("direction", "output")
        writer.attribute("state_function" if cell.state and not cell.latch else "function", cell.functions[output], quoted=True)
        arcs = [arc for arc in cell.arcs if arc.output == output]
        loads = [load for arc in arcs for load in grid(cell, arc.related)[1]] or LOADS
        arcs = [(arc, arc) for arc in arcs] + [(complement_arc(cell, arc), arc) for arc in arcs if arc.related in cell.pairs]
        writer.attribute("max_capacitance", f"{max(loads) / UNIT_CAP:g}")
        writer.attribute("min_capacitance", f"{min(loads) / UNIT_CAP:g}")
        for arc, measured in arcs:
            edges = sorted({edge for _, edge in cell.events(measured)}, key=lambda edge: edge != "rise")
            writer.open("timing ()")
            writer.attribute("related_pin", arc.related, quoted=True)
            writer.attribute("timing_sense", arc.sense)
            writer.attribute("timing_type", arc.kind)
            if arc.when:
                writer.attribute("when", arc.when, quoted=True)
            template = grids[grid(cell, measured.related)][0]
            for edge in edges:
                tables = arc_tables(cell, rows, measured, edge)
                writer.table(f"cell_{edge}", template, tables["delay"], UNIT_TIME)
                writer.table(f"{edge}_transition", template, tables["slew"], UNIT_TIME)
            writer.close()
        # A toggle's energy is given once, on the first output that it moves, and on the input rather than its
        # complement, so that a power tool counts it once.
        powers = defaultdict(dict)
        for arc, measured in arcs:
            if arc is not measured or (arc.related, arc.when) in powered:
                continue
            for edge in {edge for _, edge in cell.events(arc)}:
                if edge in powers[arc.related, arc.when]:
                    raise ValueError(f"{cell.name}: two arcs from {arc.related} give {output} its {edge} energy")
                powers[arc.related, arc.when][edge] = arc_tables(cell, rows, arc, edge)["energy"]
        powered |= set(powers)
        for (related, when), edges in powers.items():
            writer.open("internal_power ()")
            writer.attribute("related_pin", related, quoted=True)
            if when:
                writer.attribute("when", when, quoted=True)
            for edge in sorted(edges, key=lambda edge: edge != "rise"):
                writer.table(f"{edge}_power", grids[grid(cell, related)][1], edges[edge], UNIT_ENERGY)
            writer.close()
        writer.close()
    if cell.latch:
        writer.open("latch (IQ, IQN)")
        for key in ("enable", "data_in", "clear"):
            if key in cell.latch:
                writer.attribute(key, cell.latch[key], quoted=True)
        writer.close()
    writer.close()


def complement_arc(cell, arc):
    """The arc from the complement of arc's related pin, which switches with it the other way."""
    sense = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}.get(arc.sense, arc.sense)
    return Arc(arc.output, cell.pairs[arc.related], arc.kind, sense, arc.when)


def library(name, corner, cells, figures, areas, generator, kept=None):
    """The library text; a cell in kept ({name: lines of its group}) is written as those lines."""
    writer = Writer()
    grids = grid_templates(cells)
    header(writer, name, corner, generator, grids)
    for cell in cells:
        if kept and cell.name in kept:
            writer.lines += kept[cell.name]
        else:
            cell_group(writer, cell, figures[cell.name], areas[cell.name], grids)
    writer.close()
    return writer.text()


# MERGING

class MergeError(Exception):
    pass


CELL_START = re.compile(r"^  cell \((\S+)\) \{$")


def groups(text, source):
    """(header lines, {cell name: lines of its group}) of a library that this writer wrote, the cells in file
    order. The groups must be those that a Liberty reader finds."""
    try:
        names = [cell.name for cell in libread.parse(text).all("cell")]
    except libread.LibertyError as error:
        error.source = str(source)
        raise
    lines = text.split("\n")
    if lines[-2:] != ["}", ""]:
        raise MergeError(f"{source} does not end with the library's closing line")
    header_lines, found, current = [], {}, None
    for line in lines[:-2]:
        start = CELL_START.match(line)
        if current is None and start:
            current = start[1]
            if current in found:
                raise MergeError(f"{source} holds cell {current} twice")
            found[current] = []
        if current is None:
            if found:
                raise MergeError(f"{source}: {line.strip()!r} lies between cell groups")
            header_lines.append(line)
            continue
        found[current].append(line)
        if line == "  }":
            current = None
    if current is not None or list(found) != names:
        raise MergeError(f"{source}: the cell groups {' '.join(found)} are not the cells {' '.join(names)} that it holds")
    return header_lines, found


def merged(kept_text, source, name, corner, cells, figures, areas, generator, model):
    """The library of kept_text with the given cells characterised again: each replaces its group where it has one
    and follows the kept groups otherwise. The header must come out as the kept one, so that the text is the one a
    run over every cell writes. model gives the characterisation model of a kept cell's name."""
    kept_header, kept = groups(kept_text, source)
    fresh = {cell.name: cell for cell in cells}
    order = [fresh.get(cell_name) or model(cell_name) for cell_name in kept] + [cell for cell in cells if cell.name not in kept]
    text = library(name, corner, order, figures, areas, generator,
                   {cell_name: lines for cell_name, lines in kept.items() if cell_name not in fresh})
    written_header, _ = groups(text, "the merged library")
    if written_header != kept_header:
        raise MergeError(f"the header of {source} is not the one this run writes; characterise every cell")
    return text
