import argparse
import re
import sys
from pathlib import Path

from .. import libread
from ..libread import LibertyError

GENERATOR = "picsel/characterise/verilog.py"
PATH_TYPES = ("combinational", "combinational_rise", "combinational_fall", "rising_edge", "falling_edge", "clear", "preset")
PAIRED_TYPES = {"setup": "hold", "hold": "setup", "recovery": "removal", "removal": "recovery"}
ARROWS = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}
EDGES = {"rising": "posedge", "falling": "negedge"}
OPERATORS = {"!": "!", "&": "&&", "*": "&&", "|": "||", "+": "||", "^": "^"}
DELAY_POINT = (0.0966, 0.0234)  # input slew (ns) and load (pF), the second point of each of the kit's indexes
CONSTRAINT_ENTRY = (0, 0)
BEHAVIOURAL = (r"\b(always\w*|initial|assign|reg|logic|function|task|specify|primitive|"
               r"and|nand|or|nor|xor|xnor|buf|not|bufif[01]|notif[01]|pullup|pulldown)\b")


class ModelError(Exception):
    pass


def number(value):
    text = f"{value:.4f}"
    return "0.0000" if text == "-0.0000" else text


# EXPRESSIONS

def closing(words, start):
    depth = 0
    for position in range(start, len(words)):
        depth += {"(": 1, ")": -1}.get(words[position], 0)
        if depth == 0:
            return position
    return None


def opening(words, end):
    depth = 0
    for position in range(end, -1, -1):
        depth += {")": 1, "(": -1}.get(words[position], 0)
        if depth == 0:
            return position
    return 0


def expression(text):
    """A Liberty boolean expression (when, data_in) as a Verilog expression."""
    words = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|\S", text)
    output = []
    for word in words:
        operand = re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*|[01]", word) is not None
        previous = output[-1] if output else None
        ends_operand = previous is not None and (previous == ")" or re.fullmatch(r"[\w']+", previous) is not None)

        # Liberty reads two operands side by side as an AND
        if ends_operand and (operand or word in ("!", "(")):
            output.append("&&")

        if operand:
            output.append({"0": "1'b0", "1": "1'b1"}.get(word, word))
        elif word in OPERATORS:
            output.append(OPERATORS[word])
        elif word in "()":
            output.append(word)
        elif word == "'" and ends_operand:
            start = opening(output, len(output) - 1) if previous == ")" else len(output) - 1
            output.insert(start, "!")
        else:
            raise ModelError(f"cannot translate {word!r} in the Liberty expression {text!r}")

    depth = 0
    for word in output:
        depth += {"(": 1, ")": -1}.get(word, 0)
        if depth < 0:
            break
    if not output or depth != 0:
        raise ModelError(f"the Liberty expression {text!r} is empty or its brackets do not match")
    while output[0] == "(" and closing(output, 0) == len(output) - 1:
        output = output[1:-1]
    return "".join(f" {word} " if word in ("&&", "||", "^") else word for word in output)


# LIBERTY LOOKUPS

def entry(group, position, description):
    _, _, values = libread.table(group)
    row, column = position
    try:
        return values[row][column]
    except IndexError:
        raise ModelError(f"{group.kind} of {description} has no entry at index ({row}, {column})") from None


def delay(timing, kind, description):
    group = timing.first(kind)
    if group is None:
        raise ModelError(f"{description} has no {kind} table")
    return number(libread.value_at(group, *DELAY_POINT))


def constraints(timing, description):
    found = {}
    for kind in ("rise_constraint", "fall_constraint"):
        group = timing.first(kind)
        if group is not None:
            found[kind] = entry(group, CONSTRAINT_ENTRY, description)
    if not found:
        raise ModelError(f"{description} has no rise_constraint or fall_constraint table")
    return found


def storage(cell):
    groups = cell.all("latch") + cell.all("ff")
    if len(groups) != 1:
        raise ModelError(f"{cell.name} has {len(groups)} latch or ff groups, not one")
    return groups[0]


def polarity(group, pin):
    """'+' when the pin shows the stored state, '-' when it shows the inverse, None otherwise."""
    function = re.sub(r"\s", "", pin.get("function", ""))
    state, inverse = (group.args + ["", ""])[:2]
    if function and function in (state, f"!{inverse}", f"{inverse}'"):
        return "+"
    if function and function in (inverse, f"!{state}", f"{state}'"):
        return "-"
    return None


def data_source(cell, pin):
    group = storage(cell)
    attribute = "data_in" if group.kind == "latch" else "next_state"
    data = group.get(attribute)
    if data is None:
        raise ModelError(f"the {group.kind} group of {cell.name} has no {attribute}")
    sign = polarity(group, pin)
    if sign is None:
        raise ModelError(f"function {pin.get('function')!r} of {cell.name}/{pin.name} "
                         f"is not the state of its {group.kind} group")
    return sign, expression(data)


def asserting_edge(cell, pin, related, timing, description):
    kind = timing.get("timing_type")
    sense = timing.get("timing_sense")
    edges = {}
    if sense in ("positive_unate", "negative_unate"):
        follows = (sense == "positive_unate") == (kind == "preset")
        edges["timing_sense"] = "posedge" if follows else "negedge"

    # An inverted output is cleared by the preset of its latch or ff and set by its clear
    groups = cell.all("latch") + cell.all("ff")
    sign = polarity(groups[0], pin) if len(groups) == 1 else None
    if sign is not None:
        attribute = kind if sign == "+" else {"clear": "preset", "preset": "clear"}[kind]
        condition = re.sub(r"\s", "", groups[0].get(attribute, ""))
        if condition == related:
            edges[f"{groups[0].kind} {attribute}"] = "posedge"
        elif condition in (f"!{related}", f"{related}'"):
            edges[f"{groups[0].kind} {attribute}"] = "negedge"

    if not edges:
        raise ModelError(f"{description} has no timing_sense and no latch or ff clear or preset "
                         f"that tells the asserting edge of {related}")
    if len(set(edges.values())) > 1:
        found = " and ".join(f"{source} gives {edge}" for source, edge in edges.items())
        raise ModelError(f"{description}: the asserting edge of {related} is unclear, {found}")
    return next(iter(edges.values()))


def related_pins(timing, description):
    related = timing.get("related_pin")
    if related is None:
        raise ModelError(f"{description} has no related_pin")
    return related.split()


# SPECIFY ENTRIES

def path(cell, pin, related, timing, kind):
    description = f"{kind} arc {related} -> {pin.name} of {cell.name} (line {timing.line})"
    when = timing.get("when")
    condition = f"if ({expression(when)}) " if when else ""

    if kind == "combinational":
        sense = timing.get("timing_sense", "non_unate")
        if sense not in ARROWS:
            raise ModelError(f"{description} has an unknown timing_sense {sense}")
        rise = delay(timing, "cell_rise", description)
        fall = delay(timing, "cell_fall", description)
        return f"{condition}({related} {ARROWS[sense]} {pin.name}) = ({rise}, {fall});"

    if kind in ("rising_edge", "falling_edge"):
        sign, data = data_source(cell, pin)
        rise = delay(timing, "cell_rise", description)
        fall = delay(timing, "cell_fall", description)
        edge = EDGES[kind.split("_")[0]]
        return f"{condition}({edge} {related} => ({pin.name} {sign}: {data})) = ({rise}, {fall});"

    if kind in ("combinational_rise", "combinational_fall"):
        sense = timing.get("timing_sense")
        if sense not in ("positive_unate", "negative_unate"):
            raise ModelError(f"{description} needs a positive_unate or negative_unate timing_sense")
        rises = kind.endswith("_rise")
        edge = "posedge" if rises == (sense == "positive_unate") else "negedge"
        table = "cell_rise" if rises else "cell_fall"
        value = delay(timing, table, description)
        return f"{condition}({edge} {related} => ({pin.name} +: 1'b{int(rises)})) = ({value}, {value});"

    edge = asserting_edge(cell, pin, related, timing, description)
    if kind == "clear":
        fall = delay(timing, "cell_fall", description)
        return f"{condition}({edge} {related} => ({pin.name} +: 1'b0)) = ({fall}, {fall});"
    rise = delay(timing, "cell_rise", description)
    return f"{condition}({edge} {related} => ({pin.name} +: 1'b1)) = ({rise}, {rise});"


def paired_check(cell, key, members):
    check, pin, related, edge_word = key
    first, second = ("setup", "hold") if check == "setuphold" else ("recovery", "removal")
    description = f"{{}}_{edge_word} of {pin} against {related} in {cell.name}"
    for kind in (first, second):
        if kind not in members:
            other = PAIRED_TYPES[kind]
            raise ModelError(f"{description.format(other)} (line {members[other].line}) "
                             f"has no {kind}_{edge_word} partner")
    edge = EDGES[edge_word]

    if check == "setuphold":
        setup = max(constraints(members["setup"], description.format("setup")).values())
        hold = max(constraints(members["hold"], description.format("hold")).values())
        return [f"$setuphold({edge} {related}, {pin}, {number(setup)}, {number(hold)});"]

    recovery = constraints(members["recovery"], description.format("recovery"))
    removal = constraints(members["removal"], description.format("removal"))
    if recovery.keys() != removal.keys():
        raise ModelError(f"{description.format('recovery')} and its removal have different constraint tables")
    lines = []
    for kind, pin_edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
        if kind in recovery:
            lines.append(f"$recrem({pin_edge} {pin}, {edge} {related}, "
                         f"{number(recovery[kind])}, {number(removal[kind])});")
    return lines


def width_check(cell, pin, timing):
    description = f"min_pulse_width of {pin.name} in {cell.name} (line {timing.line})"
    related = timing.get("related_pin", pin.name).split()
    if related != [pin.name]:
        raise ModelError(f"{description} is related to {' '.join(related)}, not to its own pin")
    widths = constraints(timing, description)
    lines = []
    for kind, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
        if kind in widths:
            lines.append(f"$width({edge} {pin.name}, {number(widths[kind])});")
    return lines


def specify(library, cell_name):
    """The specify entries of one cell from its Liberty, paths first and then checks."""
    unit = library.get("time_unit", "1ns")
    if unit != "1ns":
        raise ModelError(f"the Liberty time_unit is {unit}, but the models are written in ns")
    cell = library.find("cell", cell_name)
    if cell is None:
        raise ModelError(f"cell {cell_name} is not in the Liberty")

    paths = []
    checks = {}
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            kind = timing.get("timing_type", "combinational")
            description = f"{kind} timing of {cell.name}/{pin.name} (line {timing.line})"
            if kind in PATH_TYPES:
                for related in related_pins(timing, description):
                    paths.append(path(cell, pin, related, timing, kind))
                continue

            if "when" in timing.attributes:
                raise ModelError(f"{description} has a when condition, which timing checks do not take")
            if kind == "min_pulse_width":
                checks[("width", pin.name, timing.line)] = timing
                continue
            check, _, edge_word = kind.partition("_")
            if check not in PAIRED_TYPES or edge_word not in EDGES:
                raise ModelError(f"{description} is of a type the Verilog writer does not know")
            name = "setuphold" if check in ("setup", "hold") else "recrem"
            for related in related_pins(timing, description):
                members = checks.setdefault((name, pin.name, related, edge_word), {})
                if check in members:
                    raise ModelError(f"{description} repeats the {kind} of line {members[check].line}")
                members[check] = timing

    lines = list(paths)
    for key, members in checks.items():
        if key[0] == "width":
            lines.extend(width_check(cell, cell.find("pin", key[1]), members))
        else:
            lines.extend(paired_check(cell, key, members))
    # A cell with no pins, a decap, takes an empty specify block as the kit's decaps do.
    if not lines and cell.all("pin"):
        raise ModelError(f"cell {cell_name} has no timing arcs or checks in the Liberty")
    return lines


# MODEL FILE

def code_only(text):
    """The text with comments blanked out, so positions still match."""
    return re.sub(r"/\*.*?\*/|//[^\n]*", lambda match: re.sub(r"[^\n]", " ", match.group()), text, flags=re.DOTALL)


def model(behaviour, lines, cell_name, liberty_name, behaviour_name):
    """The generated model: the header line, then the behaviour with the specify block before endmodule."""
    code = code_only(behaviour)
    modules = re.findall(r"\bmodule\s+(\w+)", code)
    if modules != [cell_name]:
        raise ModelError(f"{behaviour_name} must define exactly module {cell_name}, not {modules}")
    if re.search(r"\bspecify\b", code):
        raise ModelError(f"{behaviour_name} already has a specify block")
    if not re.search(r"`timescale\s+1\s*ns\s*/", code):
        raise ModelError(f"{behaviour_name} has no `timescale 1ns, in which the delays are written")
    ends = list(re.finditer(r"^[ \t]*endmodule\b", code, re.MULTILINE))
    if not ends:
        raise ModelError(f"{behaviour_name} has no endmodule line")
    if len(ends) > 1:
        raise ModelError(f"{behaviour_name} has {len(ends)} endmodule lines, not one")

    newline = "\r\n" if "\r\n" in behaviour else "\n"
    block = [f"  specify{newline}"] + [f"    {line}{newline}" for line in lines] + [f"  endspecify{newline}{newline}"]
    header = (f"// Generated by {GENERATOR} from the typical Liberty {liberty_name} "
              f"and the behaviour model {behaviour_name}. Do not edit.{newline}")
    start = ends[0].start()
    return header + behaviour[:start] + "".join(block) + behaviour[start:]


def structural(behaviour, cell_name, behaviour_name):
    """The generated copy of a model that only instances cells: the header line, then the model unchanged."""
    code = code_only(behaviour)
    modules = re.findall(r"\bmodule\s+(\w+)", code)
    if modules != [cell_name]:
        raise ModelError(f"{behaviour_name} must define exactly module {cell_name}, not {modules}")

    # Logic of its own would run with no delays, since only the instanced cells carry them
    found = re.search(BEHAVIOURAL, code)
    if found:
        line = code.count("\n", 0, found.start()) + 1
        raise ModelError(f"{behaviour_name} is not structural: line {line} has '{found.group()}'")

    newline = "\r\n" if "\r\n" in behaviour else "\n"
    header = f"// Generated by {GENERATOR} from the structural model {behaviour_name}. Do not edit.{newline}"
    return header + behaviour


def generate(liberty, behaviour_folder, cells):
    """Generated model text of each cell, keyed by cell name."""
    library = libread.read(liberty)
    liberty_name = Path(liberty).name
    models = {}
    for cell in cells:
        behaviour_path = Path(behaviour_folder) / f"{cell}.v"
        behaviour_name = f"{Path(behaviour_folder).resolve().name}/{cell}.v"
        try:
            lines = specify(library, cell)
        except ModelError as error:
            raise ModelError(f"{liberty}: {error}") from None
        except LibertyError as error:
            error.source = str(liberty)
            raise
        if not behaviour_path.is_file():
            raise ModelError(f"no behaviour model {behaviour_path}")
        with open(behaviour_path, newline="") as handle:
            behaviour = handle.read()
        models[cell] = model(behaviour, lines, cell, liberty_name, behaviour_name)
    return models


def copy_structural(behaviour_folder, cells):
    """Generated copies of structural models, keyed by cell name."""
    models = {}
    for cell in cells:
        behaviour_path = Path(behaviour_folder) / f"{cell}.v"
        if not behaviour_path.is_file():
            raise ModelError(f"no structural model {behaviour_path}")
        with open(behaviour_path, newline="") as handle:
            behaviour = handle.read()
        models[cell] = structural(behaviour, cell, f"{Path(behaviour_folder).resolve().name}/{cell}.v")
    return models


def main(argv=None):
    prog = "python -m picsel.characterise.verilog"
    parser = argparse.ArgumentParser(
        prog=prog,
        usage=f"{prog} LIBERTY BEHAVIOUR OUTPUT CELL ...\n       {prog} --structural BEHAVIOUR OUTPUT CELL ...",
        description="Write Verilog models with specify blocks from the typical Liberty, or copy structural models, "
                    "which take their delays from the cells they instance.",
        epilog="LIBERTY is the typical-corner Liberty, BEHAVIOUR the folder of models (one CELL.v each) "
               "and OUTPUT the folder for the generated models.")
    parser.add_argument("--structural", action="store_true", help="copy structural models, with no Liberty")
    parser.add_argument("paths", nargs="+", metavar="ARGUMENT", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)

    leading = 2 if args.structural else 3            # paths ahead of the cells
    if len(args.paths) <= leading:
        parser.error("expected the paths and at least one cell")
    *sources, output = args.paths[:leading]
    cells = args.paths[leading:]

    try:
        if args.structural:
            models = copy_structural(sources[0], cells)
        else:
            models = generate(sources[0], sources[1], cells)
    except (LibertyError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    for cell, text in models.items():
        with open(output / f"{cell}.v", "w", newline="") as handle:
            handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
