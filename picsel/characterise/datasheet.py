import argparse
import math
import re
import sys
from pathlib import Path

from .. import libread
from ..libread import LibertyError
from .verilog import DELAY_POINT
from ..layout.area import lef_size
from ..layout.draw import LayoutError
from ..layout.tech import ROW_HEIGHT, SITE_WIDTH

GENERATOR = "picsel/characterise/datasheet.py"
CONSTRAINT_POINT = (0.0186, 0.0186)  # constrained and related pin slews (ns)
DELAY_TYPES = ("combinational", "combinational_rise", "combinational_fall", "rising_edge", "falling_edge",
               "clear", "preset")
CHECKS = ("setup", "hold", "recovery", "removal")
EDGES = {"rising": "rise", "falling": "fall"}
OPPOSITE = {"rise": "fall", "fall": "rise"}


class DatasheetError(Exception):
    pass


# NUMBERS

def picoseconds(value):
    text = f"{value * 1000:.1f}"
    return "0.0" if text == "-0.0" else text


def femtofarads(value):
    return f"{value * 1000:.2f}"


def position(values, wanted):
    for place, value in enumerate(values or []):
        if math.isclose(value, wanted, rel_tol=0, abs_tol=1e-9):
            return place
    return None


def delay_entry(group, description):
    try:
        return libread.value_at(group, *DELAY_POINT)
    except LibertyError as error:
        raise DatasheetError(f"{group.kind} of {description} has no value at {DELAY_POINT[0]} ns input slew "
                             f"and {DELAY_POINT[1]} pF load: {error.message}") from None


def constraint_entry(group, description):
    first, second, rows = libread.table(group)
    row = position(first, CONSTRAINT_POINT[0])
    column = position(second, CONSTRAINT_POINT[1])
    if second is None and row is not None:
        return rows[0][row]
    if row is None or column is None:
        raise DatasheetError(f"{group.kind} of {description} has no entry at {CONSTRAINT_POINT[0]} ns "
                             f"on both pins")
    return rows[row][column]


# LIBERTY FIGURES

def arc_edges(timing, output_edge):
    kind = timing.get("timing_type", "combinational")
    if kind in ("rising_edge", "falling_edge"):
        return EDGES[kind.split("_")[0]]
    sense = timing.get("timing_sense", "non_unate")
    if sense == "positive_unate":
        return output_edge
    if sense == "negative_unate":
        return OPPOSITE[output_edge]
    return "rise or fall"


def cell_figures(library, source, cell_name):
    """Delay, slew, capacitance and constraint figures of one cell, keyed so that corners can be matched."""
    if library.get("time_unit", "1ns") != "1ns":
        raise DatasheetError(f"{source}: the time_unit is {library.get('time_unit')}, not 1ns")
    if library.get("capacitive_load_unit", ["1", "pf"]) != ["1", "pf"]:
        raise DatasheetError(f"{source}: the capacitive_load_unit is not (1,pf)")
    cell = library.find("cell", cell_name)
    if cell is None:
        raise DatasheetError(f"{source}: cell {cell_name} is not in the Liberty")

    arcs = {}
    capacitances = {}
    checks = {}
    for pin in cell.all("pin"):
        direction = pin.get("direction")
        if direction == "input":
            if pin.get("capacitance") is None:
                raise DatasheetError(f"{source}: input {cell_name}/{pin.name} has no capacitance")
            capacitances[pin.name] = float(pin.get("capacitance"))

        for timing in pin.all("timing"):
            kind = timing.get("timing_type", "combinational")
            related = timing.get("related_pin", "")
            when = timing.get("when", "")
            description = f"{kind} timing {related} -> {pin.name} of {cell_name} (line {timing.line})"

            if kind in DELAY_TYPES:
                for table, output_edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
                    delay = timing.first(table)
                    if delay is None:
                        continue
                    slew = timing.first(f"{output_edge}_transition")
                    if slew is None:
                        raise DatasheetError(f"{source}: {description} has {table} but no {output_edge}_transition")
                    key = (related, arc_edges(timing, output_edge), pin.name, output_edge, when)
                    if key in arcs:
                        raise DatasheetError(f"{source}: {description} repeats the {table} of another arc")
                    arcs[key] = (delay_entry(delay, description), delay_entry(slew, description))
                continue

            check, _, edge_word = kind.partition("_")
            if kind == "min_pulse_width":
                for table, level in (("rise_constraint", "high"), ("fall_constraint", "low")):
                    group = timing.first(table)
                    if group is not None:
                        key = ("pulse width", f"{pin.name} {level}", "")
                        checks[key] = constraint_entry(group, description)
            elif check in CHECKS and edge_word in EDGES:
                for table, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
                    group = timing.first(table)
                    if group is not None:
                        key = (check, f"{pin.name} {edge}", f"{related} {EDGES[edge_word]}")
                        checks[key] = constraint_entry(group, description)

    if not arcs and cell.all("pin"):
        raise DatasheetError(f"{source}: cell {cell_name} has no delay arcs")
    figures = {"arcs": arcs, "capacitances": capacitances, "checks": checks}
    if not cell.all("pin"):
        figures["leakage"] = leakage_power(library, source, cell)
    return figures


def leakage_power(library, source, cell):
    """cell_leakage_power in pW, of a cell with no pins, whose one state it gives."""
    if library.get("leakage_power_unit") != "1pW":
        raise DatasheetError(f"{source}: the leakage_power_unit is {library.get('leakage_power_unit')}, not 1pW")
    value = cell.get("cell_leakage_power")
    try:
        found = float(value)
    except (TypeError, ValueError):
        raise DatasheetError(f"{source}: cell {cell.name} has no cell_leakage_power that is a number") from None
    if not math.isfinite(found) or found <= 0:
        raise DatasheetError(f"{source}: cell {cell.name} has a cell_leakage_power of {value}")
    return found


def matched(corners, kind, cell_name):
    """The keys of one kind of figure, which every corner must share."""
    keys = list(corners[0][1][kind])
    for name, figures in corners[1:]:
        if set(figures[kind]) != set(keys):
            raise DatasheetError(f"the {kind} of {cell_name} differ between {corners[0][0]} and {name}")
    return keys


# LEF AND NETLIST

def size(lef, cell_name):
    try:
        width, height = lef_size(lef, cell_name)
    except LayoutError as error:
        raise DatasheetError(str(error)) from None
    sites = width / SITE_WIDTH
    if not math.isclose(height, ROW_HEIGHT, abs_tol=1e-6) or not math.isclose(sites, round(sites), abs_tol=1e-6):
        raise DatasheetError(f"MACRO {cell_name} of {lef} is {width} by {height} um, not whole "
                             f"{SITE_WIDTH} um sites of a {ROW_HEIGHT} um row")
    return round(sites), width


def devices(netlist, cell_name):
    """Transistors of a subcircuit, those of the subcircuits that it instances included."""
    if not netlist.is_file():
        raise DatasheetError(f"no netlist {netlist}")
    bodies = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", netlist.read_text(errors="replace")):
        bodies[match[1]] = [line.split() for line in match[2].splitlines() if re.match(r"(?i)[xm]\S*\s", line)]

    def count(name, depth=0):
        if depth > len(bodies):
            raise DatasheetError(f"{netlist}: subcircuit {name} instances itself")
        found = 0
        for words in bodies[name]:
            model = next((word for word in reversed(words) if "=" not in word), "")
            found += count(model, depth + 1) if model in bodies else 1
        return found

    if cell_name not in bodies or not count(cell_name):
        raise DatasheetError(f"{netlist} has no subcircuit {cell_name} with devices")
    return count(cell_name)


# RST

def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        for place, value in enumerate(row):
            lines.append(f"   {'*' if place == 0 else ' '} - {value}".rstrip())
    return lines + [""]


def literal(expression):
    return f"``{expression}``" if expression else ""


def cell_section(cell_name, corners, sites, width, count):
    names = [name for name, _ in corners]
    lines = [f".. begin {cell_name}", "",
             f"The cell is {sites} sites ({width:.2f} um) wide and has {count} devices.", ""]
    if all("leakage" in figures for _, figures in corners):
        rows = [["VDD to VSS"] + [f"{figures['leakage']:.1f}" for _, figures in corners]]
        return lines + list_table("Leakage power (pW)", ["Path"] + names, rows) + [f".. end {cell_name}", ""]

    arcs = matched(corners, "arcs", cell_name)
    conditional = any(key[4] for key in arcs)
    header = ["From", "To"] + (["When"] if conditional else [])
    header += [f"{figure} {name}" for name in names for figure in ("Delay", "Slew")]
    rows = []
    for key in arcs:
        related, related_edge, pin, output_edge, when = key
        row = [f"{related} {related_edge}", f"{pin} {output_edge}"] + ([literal(when)] if conditional else [])
        for _, figures in corners:
            delay, slew = figures["arcs"][key]
            row += [picoseconds(delay), picoseconds(slew)]
        rows.append(row)
    lines += list_table(f"Delay and output slew at {DELAY_POINT[0] * 1000:g} ps input slew and "
                        f"{DELAY_POINT[1] * 1000:g} fF load (ps)", header, rows)

    pins = matched(corners, "capacitances", cell_name)
    rows = [[pin] + [femtofarads(figures["capacitances"][pin]) for _, figures in corners] for pin in pins]
    lines += list_table("Input pin capacitance (fF)", ["Pin"] + names, rows)

    checks = matched(corners, "checks", cell_name)
    if checks:
        rows = [list(key) + [picoseconds(figures["checks"][key]) for _, figures in corners] for key in checks]
        lines += list_table(f"Timing checks at {CONSTRAINT_POINT[0] * 1000:g} ps slew on both pins (ps)",
                            ["Check", "Pin", "Related"] + names, rows)

    return lines + [f".. end {cell_name}", ""]


def generate(liberties, lef_folder, netlist_folder, cells):
    """The text of the figures file."""
    libraries = []
    for path in liberties:
        library = libread.read(path)
        libraries.append((str(path), library.name.removeprefix("picsel_"), library))
    names = [name for _, name, _ in libraries]
    for name in set(names):
        if names.count(name) > 1:
            raise DatasheetError(f"more than one Liberty file is of corner {name}")

    lines = [f".. Generated by {GENERATOR} from {' and '.join(Path(path).name for path in liberties)}, "
             f"the LEF abstracts CELL.lef and the xschem netlists CELL.spice. Do not edit.", ""]
    for cell_name in cells:
        corners = []
        for source, name, library in libraries:
            corners.append((name, cell_figures(library, source, cell_name)))
        sites, width = size(Path(lef_folder) / f"{cell_name}.lef", cell_name)
        count = devices(Path(netlist_folder) / f"{cell_name}.spice", cell_name)
        lines += cell_section(cell_name, corners, sites, width, count)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m picsel.characterise.datasheet",
                                     description="Write the datasheet figure tables from the Liberty, LEF and netlists.")
    parser.add_argument("typical", help="typical-corner Liberty file")
    parser.add_argument("slow", help="slow-corner Liberty file")
    parser.add_argument("lef", help="folder of LEF abstracts, one CELL.lef each")
    parser.add_argument("netlists", help="folder of xschem netlists, one CELL.spice each")
    parser.add_argument("output", help="RST file to write")
    parser.add_argument("cells", nargs="+", metavar="cell")
    args = parser.parse_args(argv)

    try:
        text = generate([args.typical, args.slow], args.lef, args.netlists, args.cells)
    except (LibertyError, DatasheetError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
