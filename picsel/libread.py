import math
import re
from pathlib import Path

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+|\\[ \t\r]*\n)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<punctuation>[{}();:,])
  | (?P<word>(?:[^\s{}();:,"\\/]|/(?!\*))+)
""", re.VERBOSE | re.DOTALL)


class LibertyError(Exception):
    """A Liberty file that cannot be read, with its source and 1-based line where known."""

    def __init__(self, message, line=None, source=None):
        super().__init__(message)
        self.message = message
        self.line = line
        self.source = source

    def __str__(self):
        place = ", ".join(part for part in (self.source, self.line and f"line {self.line}") if part)
        return f"{place}: {self.message}" if place else self.message


class Group:
    """One Liberty group: kind (args) { attributes and child groups }."""

    def __init__(self, kind, args, line, parent=None):
        self.kind = kind
        self.args = args
        self.line = line
        self.parent = parent
        self.attributes = {}
        self.groups = []
        self.lines = {}
        self.occurrences = {}

    def __repr__(self):
        return f"Group({self.kind} ({', '.join(self.args)}), line {self.line})"

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def first(self, kind):
        return next((group for group in self.groups if group.kind == kind), None)

    def find(self, kind, name):
        return next((group for group in self.groups if group.kind == kind and group.name == name), None)

    def get(self, name, default=None):
        return self.attributes.get(name, default)

    def every(self, name):
        """Every value an attribute was given in this group, in file order."""
        return list(self.occurrences.get(name, []))

    def root(self):
        group = self
        while group.parent is not None:
            group = group.parent
        return group

    def add(self, name, value, line):
        self.attributes[name] = value
        self.lines[name] = line
        self.occurrences.setdefault(name, []).append(value)


# TOKENS

def tokenize(text):
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            if text.startswith("/*", position):
                raise LibertyError("comment is never closed", line)
            if text[position] == '"':
                raise LibertyError("string is not closed on its line", line)
            if text[position] == "\\":
                raise LibertyError("backslash is not at the end of the line", line)
            raise LibertyError(f"cannot read {text[position]!r}", line)
        kind = match.lastgroup
        value = match.group()
        if kind == "string":
            tokens.append(("string", re.sub(r"\\\r?\n", "", value[1:-1]), line))
        elif kind in ("punctuation", "word"):
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    tokens.append(("end", "", line - 1 if text.endswith("\n") else line))
    return tokens


# PARSER

class Parser:
    def __init__(self, text):
        self.tokens = tokenize(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position]

    def take(self):
        token = self.tokens[self.position]
        if token[0] != "end":
            self.position += 1
        return token

    def expect(self, punctuation, after):
        kind, value, _ = self.peek()
        if kind != "punctuation" or value != punctuation:
            line = self.tokens[self.position - 1][2]
            raise LibertyError(f"expected '{punctuation}' after {after}, found {describe(kind, value)}", line)
        self.take()

    def library(self):
        kind, value, line = self.peek()
        if kind == "end":
            raise LibertyError("no library group", line)
        root = self.statement(None)
        if not isinstance(root, Group):
            raise LibertyError(f"the file starts with attribute {value}, not a library group", line)
        kind, value, line = self.peek()
        if kind != "end":
            raise LibertyError(f"unexpected {describe(kind, value)} after the end of "
                               f"{root.kind} ({root.name}) opened at line {root.line}", line)
        return root

    def statement(self, parent):
        kind, name, line = self.take()
        if kind != "word":
            raise LibertyError(f"expected an attribute or group name, found {describe(kind, name)}", line)

        kind, value, _ = self.peek()
        if (kind, value) == ("punctuation", ":"):
            self.take()
            kind, value, value_line = self.take()
            if kind not in ("word", "string"):
                raise LibertyError(f"attribute {name} has no value", value_line)
            self.expect(";", f"{name} : {value}")
            if parent is not None:
                parent.add(name, value, line)
            return None

        if (kind, value) != ("punctuation", "("):
            raise LibertyError(f"expected ':' or '(' after {name}, found {describe(kind, value)}", line)
        self.take()
        args = self.arguments(name)
        closing_line = self.tokens[self.position - 1][2]
        kind, value, _ = self.take()
        if (kind, value) == ("punctuation", ";"):
            if parent is not None:
                parent.add(name, args, line)
            return None
        if (kind, value) != ("punctuation", "{"):
            raise LibertyError(f"expected ';' or '{{' after {name} (...), found {describe(kind, value)}", closing_line)

        group = Group(name, args, line, parent)
        while True:
            kind, value, body_line = self.peek()
            if kind == "end":
                raise LibertyError(f"file ends inside {name} ({', '.join(args)}) opened at line {line}", body_line)
            if (kind, value) == ("punctuation", "}"):
                self.take()
                break
            self.statement(group)
        if parent is not None:
            parent.groups.append(group)
        return group

    def arguments(self, name):
        args = []
        while True:
            kind, value, line = self.take()
            if (kind, value) == ("punctuation", ")") and not args:
                return args
            if kind not in ("word", "string"):
                raise LibertyError(f"expected a value in the arguments of {name}, found {describe(kind, value)}", line)
            args.append(value)
            kind, value, line = self.take()
            if (kind, value) == ("punctuation", ")"):
                return args
            if (kind, value) != ("punctuation", ","):
                raise LibertyError(f"expected ',' or ')' in the arguments of {name}, found {describe(kind, value)}", line)


def describe(kind, value):
    if kind == "end":
        return "the end of the file"
    if kind == "string":
        return f'"{value}"'
    return f"'{value}'"


def parse(text):
    """The library group of a Liberty text."""
    return Parser(text).library()


def read(path):
    """The library group of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file {path}")
    try:
        return parse(path.read_text())
    except LibertyError as error:
        error.source = str(path)
        raise


# TABLES

def numbers(text, line=None):
    """The comma-separated numbers of one index or values string."""
    found = []
    for part in text.split(","):
        try:
            value = float(part)
        except ValueError:
            raise LibertyError(f"{part.strip()!r} in {text!r} is not a number", line) from None
        if not math.isfinite(value):
            raise LibertyError(f"{part.strip()!r} in {text!r} is not a finite number", line)
        found.append(value)
    return found


def template(library, name):
    for group in library.groups:
        if group.kind.endswith("_template") and group.name == name:
            return group
    return None


def index(group, attribute, pattern):
    source = group if attribute in group.attributes else pattern
    if source is None or attribute not in source.attributes:
        return None
    value = source.get(attribute)
    line = source.lines[attribute]
    if not isinstance(value, list) or len(value) != 1:
        raise LibertyError(f"{attribute} of {source.kind} ({source.name}) must be one quoted list", line)
    return numbers(value[0], line)


def table(group, library=None):
    """Index_1, index_2 and rows of values of a lookup table such as cell_rise.

    Indexes the table leaves out are taken from its template in the library.
    A one-dimensional table has index_2 None and a single row, and a scalar
    table has both indexes None.
    """
    library = library or group.root()
    name = group.name or "scalar"
    label = f"{group.kind} ({name})"
    values = group.get("values")
    if values is None:
        raise LibertyError(f"{label} has no values", group.line)
    if not isinstance(values, list) or not values:
        raise LibertyError(f"values of {label} must be a list of quoted rows", group.lines["values"])
    line = group.lines["values"]
    rows = [numbers(row, line) for row in values]

    if name == "scalar":
        if len(rows) != 1 or len(rows[0]) != 1:
            raise LibertyError(f"{label} must hold exactly one value", line)
        return None, None, rows

    pattern = template(library, name)
    if pattern is None:
        raise LibertyError(f"{label} names no lu_table_template or power_lut_template of the library", group.line)
    first = index(group, "index_1", pattern)
    second = index(group, "index_2", pattern)
    if first is None:
        raise LibertyError(f"{label} has no index_1 and neither has its template", group.line)
    if second is None and "variable_2" in pattern.attributes:
        raise LibertyError(f"{label} has no index_2 and neither has its template", group.line)

    if second is None:
        row = [value for part in rows for value in part]
        if len(row) != len(first):
            raise LibertyError(f"{label} has {len(row)} values for {len(first)} index_1 points", line)
        return first, None, [row]
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        shape = " ".join(str(len(row)) for row in rows)
        raise LibertyError(f"{label} has rows of {shape} values, not {len(first)} rows of {len(second)}", line)
    return first, second, rows


def value_at(group, first_value, second_value):
    """A two-dimensional table's value at one point of its indexes, interpolated in both as a timer does between the
    entries around it; an entry of the table where the point is on its grid. A point outside the indexes fails."""
    first, second, rows = table(group)
    label = f"{group.kind} ({group.name})"
    if second is None:
        raise LibertyError(f"{label} is not a two-dimensional table", group.line)
    places = []
    for axis, wanted in ((first, first_value), (second, second_value)):
        exact = [place for place, value in enumerate(axis) if math.isclose(value, wanted, rel_tol=0, abs_tol=1e-9)]
        if exact:
            places.append((exact[0], exact[0], 0.0))
            continue
        inside = [place for place in range(len(axis) - 1) if axis[place] < wanted < axis[place + 1]]
        if not inside:
            raise LibertyError(f"{label} does not reach {wanted:g} on its index from {axis[0]:g} to {axis[-1]:g}", group.line)
        low = inside[0]
        places.append((low, low + 1, (wanted - axis[low]) / (axis[low + 1] - axis[low])))
    (row, next_row, down), (column, next_column, across) = places
    top = rows[row][column] + (rows[row][next_column] - rows[row][column]) * across
    bottom = rows[next_row][column] + (rows[next_row][next_column] - rows[next_row][column]) * across
    return top + (bottom - top) * down
