# ----------------------------------------------------------------------------
# liberty_reader.py  Liberty groups, attributes and lookup tables
# ----------------------------------------------------------------------------
import math
import pathlib
import re
from dataclasses import dataclass, field

TOKEN = re.compile(r"""
      (?P<space>[ \t\r\f]+)
    | (?P<newline>\n)
    | (?P<continuation>\\[ \t\r]*\n)
    | (?P<block_comment>/\*)
    | (?P<line_comment>//[^\n]*)
    | (?P<string>")
    | (?P<punctuation>[{}():;,])
    | (?P<word>[^\s{}():;,"\\/]+)
""", re.VERBOSE)

STRING_BODY = re.compile(r'(?:[^"\\\n]|\\\n|\\.)*')

INDEX_NAMES = ("index_1", "index_2", "index_3", "index_4")

# Groups that may only open inside these. A group found elsewhere almost
# always means that the '}' of the group around it is missing.
PARENTS = {
    "library":        {"file"},
    "cell":           {"library"},
    "pin":            {"cell", "bus", "bundle", "test_cell"},
    "pg_pin":         {"cell"},
    "timing":         {"pin", "bus", "bundle"},
    "internal_power": {"pin", "bus", "bundle"},
    "leakage_power":  {"cell"},
    "ff":             {"cell", "test_cell"},
    "latch":          {"cell", "test_cell"},
    "test_cell":      {"cell"},
}


class LibertyError(ValueError):
    pass


@dataclass
class Value:
    text: str
    line: int
    quoted: bool


@dataclass
class Complex:
    name: str
    arguments: list
    line: int
    lines: list


@dataclass
class Group:
    kind: str
    names: list
    line: int
    source: str
    simple: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    parent: object = field(default=None, repr=False)

    def where(self, line=None):
        return f"{self.source}:{self.line if line is None else line}"

    def title(self):
        quoted = ", ".join(f'"{name}"' for name in self.names)
        return f"{self.kind} ({quoted})"

    def children(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.names[:1] == [name])]

    def attribute(self, name, default=None):
        value = self.simple.get(name)
        return default if value is None else value.text

    def required(self, name):
        value = self.simple.get(name)
        if value is None:
            raise LibertyError(f"{self.where()}: {self.title()} has no {name}")
        return value.text

    def number(self, name, default=None):
        value = self.simple.get(name)
        if value is None:
            if default is not None:
                return default
            raise LibertyError(f"{self.where()}: {self.title()} has no {name}")
        try:
            return float(value.text)
        except ValueError:
            raise LibertyError(f"{self.where(value.line)}: {name} {value.text!r} is not a number") from None

    def complex_attributes(self, name):
        return [attribute for attribute in self.complex if attribute.name == name]

    def library(self):
        group = self
        while group.parent is not None:
            group = group.parent
        return group


@dataclass
class Table:
    kind: str
    template: str
    line: int
    source: str
    index_1: list
    index_2: list
    indices: list
    values: list
    texts: list
    index_texts: tuple

    def entry(self, row, column):
        """Value and its own text at 0-based positions, or an error past the end."""
        if not 0 <= row < len(self.values):
            raise LibertyError(f"{self.source}:{self.line}: {self.kind} has {len(self.values)} "
                               f"index_1 points, no point {row + 1}")
        if not 0 <= column < len(self.values[row]):
            raise LibertyError(f"{self.source}:{self.line}: {self.kind} has {len(self.values[row])} "
                               f"index_2 points, no point {column + 1}")
        return self.values[row][column], self.texts[row][column]


# ----------------------------------------------------------------------------
# Tokens
# ----------------------------------------------------------------------------
def _tokens(text, source):
    """Kind, text, line and quoted flag of every token, comments dropped."""
    tokens, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise LibertyError(f"{source}:{line}: unexpected character {text[position]!r}")
        kind = match.lastgroup
        position = match.end()

        if kind == "newline":
            line += 1
        elif kind == "continuation":
            line += 1
        elif kind == "block_comment":
            end = text.find("*/", position)
            if end < 0:
                raise LibertyError(f"{source}:{line}: comment is never closed")
            line += text.count("\n", position, end)
            position = end + 2
        elif kind == "string":
            body = STRING_BODY.match(text, position)
            end = body.end()
            if end >= len(text) or text[end] != '"':
                raise LibertyError(f"{source}:{line}: string is never closed on its line")
            content = body.group()
            tokens.append(("string", content.replace("\\\n", ""), line, True))
            line += content.count("\n")
            position = end + 1
        elif kind in ("punctuation", "word"):
            tokens.append((match.group() if kind == "punctuation" else "word", match.group(), line, False))
    return tokens


# ----------------------------------------------------------------------------
# Statements
# ----------------------------------------------------------------------------
class _Parser:

    def __init__(self, tokens, source):
        self.tokens = tokens
        self.source = source
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        last = self.tokens[-1][2] if self.tokens else 1
        return ("end", "end of file", last, False)

    def take(self, kind=None, after=None):
        token = self.peek()
        if kind is not None and token[0] != kind:
            context = f" after {after}" if after else ""
            found = "end of file" if token[0] == "end" else repr(token[1])
            raise LibertyError(f"{self.source}:{token[2]}: expected '{kind}'{context}, found {found}")
        self.index += 1
        return token

    def statement(self, parent):
        """One simple attribute, complex attribute or group into parent."""
        name_token = self.take("word")
        name, line = name_token[1], name_token[2]
        token = self.take()

        if token[0] == ":":
            value = self.take()
            if value[0] not in ("word", "string"):
                raise LibertyError(f"{self.source}:{value[2]}: {name} has no value")
            if self.peek()[0] != ";":
                raise LibertyError(f"{self.source}:{value[2]}: no ';' after {name} : {value[1]}")
            self.take()
            if name in parent.simple:
                raise LibertyError(f"{self.source}:{line}: {name} given twice in {parent.title()}")
            parent.simple[name] = Value(value[1], value[2], value[3])
            return

        if token[0] != "(":
            raise LibertyError(f"{self.source}:{token[2]}: expected ':' or '(' after {name}, "
                               f"found {token[1]!r}")
        arguments, closing_line = self.arguments(name)

        following = self.peek()
        if following[0] == "{":
            self.take()
            group = Group(name, [text for text, _ in arguments], line, self.source, parent=parent)
            if name in PARENTS and parent.kind not in PARENTS[name]:
                raise LibertyError(f"{self.source}:{line}: {group.title()} inside {parent.title()}, "
                                   f"which opens at line {parent.line} and is never closed")
            while self.peek()[0] != "}":
                if self.peek()[0] == "end":
                    raise LibertyError(f"{self.source}:{line}: {group.title()} is never closed")
                self.statement(group)
            self.take()
            parent.groups.append(group)
            return

        if following[0] != ";":
            raise LibertyError(f"{self.source}:{closing_line}: no ';' after {name} (...)")
        self.take()
        parent.complex.append(Complex(name, [text for text, _ in arguments], line,
                                      [argument_line for _, argument_line in arguments]))

    def arguments(self, name):
        """Arguments of a complex attribute or group name, up to the ')'."""
        arguments = []
        if self.peek()[0] == ")":
            return arguments, self.take()[2]
        while True:
            token = self.take()
            if token[0] not in ("word", "string"):
                raise LibertyError(f"{self.source}:{token[2]}: bad argument {token[1]!r} of {name}")
            arguments.append((token[1], token[2]))
            separator = self.take()
            if separator[0] == ")":
                return arguments, separator[2]
            if separator[0] != ",":
                raise LibertyError(f"{self.source}:{separator[2]}: expected ',' or ')' in {name}, "
                                   f"found {separator[1]!r}")


def read(path):
    """Library group of a Liberty file, every lookup table checked."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot be read ({error.strerror})") from None

    source = str(path)
    parser = _Parser(_tokens(text, source), source)
    holder = Group("file", [], 1, source)
    parser.statement(holder)
    if parser.peek()[0] != "end":
        raise LibertyError(f"{source}:{parser.peek()[2]}: text after the library group")
    if not holder.groups or holder.groups[0].kind != "library":
        raise LibertyError(f"{source}:1: file does not hold a library group")

    library = holder.groups[0]
    library.parent = None
    for group in walk(library):
        if group.complex_attributes("values"):
            table(group)
    return library


def walk(group):
    """Group and every group inside it, depth first."""
    yield group
    for child in group.groups:
        yield from walk(child)


# ----------------------------------------------------------------------------
# Lookups
# ----------------------------------------------------------------------------
SCALES = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}
POWERS = {"w": 1e9, "mw": 1e6, "uw": 1e3, "nw": 1.0, "pw": 1e-3, "fw": 1e-6}
VOLTS = {"v": 1.0, "mv": 1e-3}
FARADS = {"ff": ("fF", 1.0), "pf": ("pF", 1e3)}


@dataclass
class Units:
    time: str
    capacitance: str
    nanoseconds: float
    femtofarads: float
    nanowatts: float
    femtojoules: float


def units(library):
    """Unit names of a library and the factors to ns, fF, nW and fJ."""
    def unit(name, table):
        text = library.attribute(name)
        match = re.fullmatch(r"1(\w+)", text or "")
        if match is None or match[1].lower() not in table:
            raise LibertyError(f"{library.where()}: {name} {text!r} is not understood")
        return match[1], table[match[1].lower()]

    time, nanoseconds = unit("time_unit", SCALES)
    _, nanowatts = unit("leakage_power_unit", POWERS)
    _, volts = unit("voltage_unit", VOLTS)

    found = library.complex_attributes("capacitive_load_unit")
    if len(found) != 1 or len(found[0].arguments) != 2:
        raise LibertyError(f"{library.where()}: library needs one capacitive_load_unit (scale, unit)")
    scale, name = found[0].arguments
    if name.lower() not in FARADS:
        raise LibertyError(f"{library.source}:{found[0].line}: capacitive_load_unit {name!r} "
                           f"is neither ff nor pf")
    try:
        scale = float(scale)
    except ValueError:
        raise LibertyError(f"{library.source}:{found[0].line}: capacitive_load_unit scale {scale!r} "
                           f"is not a number") from None
    capacitance, femtofarads = FARADS[name.lower()]
    if scale != 1:
        capacitance = f"{scale:g} {capacitance}"
    femtofarads *= scale

    # Internal energy tables are in the capacitance unit times the voltage unit squared.
    return Units(time, capacitance, nanoseconds, femtofarads, nanowatts, femtofarads * volts ** 2)


def cell(library, name):
    found = library.children("cell", name)
    if not found:
        raise LibertyError(f"{library.source}: cell {name} is not in library {library.names[0]}")
    return found[0]


def pin(cell_group, name):
    found = cell_group.children("pin", name)
    if not found:
        raise LibertyError(f"{cell_group.where()}: cell {cell_group.names[0]} has no pin {name}")
    return found[0]


def timing_groups(pin_group, related_pin=None, sense=None, timing_type=None):
    """Timing groups of a pin, narrowed by related pin, sense and type."""
    found = []
    for group in pin_group.children("timing"):
        if related_pin is not None and group.attribute("related_pin") != related_pin:
            continue
        if sense is not None and group.attribute("timing_sense") != sense:
            continue
        if timing_type is not None and group.attribute("timing_type", "combinational") != timing_type:
            continue
        found.append(group)
    return found


def template(library, name):
    """The lu_table_template or power_lut_template of that name."""
    for kind in ("lu_table_template", "power_lut_template"):
        found = library.children(kind, name)
        if found:
            return found[0]
    raise LibertyError(f"{library.source}: no table template {name}")


def grid_template(library):
    """Name of the library's first delay template, the grid of its figures.

    A figure read at one point of every delay table takes that point on this
    template. seam.views.liberty declares the corner's grid first and the templates
    of tables refined where they bend after it.
    """
    for group in library.children("lu_table_template"):
        variables = (group.attribute("variable_1"), group.attribute("variable_2"))
        if variables == ("input_net_transition", "total_output_net_capacitance") and group.names:
            return group.names[0]
    raise LibertyError(f"{library.source}: no lu_table_template of input_net_transition and "
                       f"total_output_net_capacitance")


def _numbers(text, where, what):
    numbers = []
    for item in text.split(","):
        try:
            numbers.append(float(item))
        except ValueError:
            raise LibertyError(f"{where}: {what} entry {item.strip()!r} is not a number") from None
    return numbers


def table(group, kind=None):
    """Indices and values of a table group, or of its child table of that kind."""
    if kind is not None:
        found = group.children(kind)
        if not found:
            raise LibertyError(f"{group.where()}: {group.title()} has no {kind} table")
        if len(found) > 1:
            raise LibertyError(f"{found[1].where()}: {group.title()} has two {kind} tables")
        group = found[0]

    template_name = group.names[0] if group.names else "scalar"
    template_group = None if template_name == "scalar" else template(group.library(), template_name)

    indices, index_texts = [], []
    for name in INDEX_NAMES:
        own = group.complex_attributes(name)
        inherited = template_group.complex_attributes(name) if template_group else []
        chosen = own or inherited
        if not chosen:
            indices.append([])
            index_texts.append([])
            continue
        attribute = chosen[0]
        where = f"{group.source}:{attribute.line}"
        if len(attribute.arguments) != 1:
            raise LibertyError(f"{where}: {name} must be one quoted list")
        indices.append(_numbers(attribute.arguments[0], where, name))
        index_texts.append([item.strip() for item in attribute.arguments[0].split(",")])

    found = group.complex_attributes("values")
    if len(found) != 1:
        raise LibertyError(f"{group.where()}: {group.title()} needs one values attribute, has {len(found)}")
    rows, lines = found[0].arguments, found[0].lines
    texts = [[item.strip() for item in row.split(",")] for row in rows]
    values = [_numbers(row, f"{group.source}:{line}", "values") for row, line in zip(rows, lines)]

    # Rows follow index_1 and columns index_2. A one-axis table holds its
    # entries in one row, turned here into one column per index_1 point.
    # A table of three or four axes (noise vectors) has a row for each
    # combination of the earlier axes and a column for each point of the last.
    index_1, index_2 = indices[:2]
    axes = [number for number, index in enumerate(indices, 1) if index]
    if axes == [1]:
        if len(values) != 1 or len(values[0]) != len(index_1):
            count = len(values[0]) if len(values) == 1 else len(values)
            unit = "entries" if len(values) == 1 else "rows"
            raise LibertyError(f"{group.source}:{lines[0] if lines else found[0].line}: {group.kind} "
                               f"has {count} {unit} of values for {len(index_1)} index_1 points")
        values = [[value] for value in values[0]]
        texts = [[text] for text in texts[0]]
        lines = lines * len(values)

    if len(axes) > 2:
        expected_rows = 1
        for number in axes[:-1]:
            expected_rows *= len(indices[number - 1])
        row_axis = " by ".join(f"index_{number}" for number in axes[:-1])
        expected_columns, column_axis = len(indices[axes[-1] - 1]), f"index_{axes[-1]}"
    else:
        expected_rows, row_axis = max(len(index_1), 1), "index_1"
        expected_columns, column_axis = max(len(index_2), 1), "index_2"
    if len(values) != expected_rows:
        raise LibertyError(f"{group.source}:{found[0].line}: {group.kind} has {len(values)} rows of "
                           f"values for {expected_rows} {row_axis} points")
    for number, (row, line) in enumerate(zip(values, lines), 1):
        if len(row) != expected_columns:
            raise LibertyError(f"{group.source}:{line}: {group.kind} values row {number} has "
                               f"{len(row)} entries for {expected_columns} {column_axis} points")

    return Table(group.kind, template_name, group.line, group.source, index_1, index_2, indices,
                 values, texts, tuple(index_texts))


# ----------------------------------------------------------------------------
# Table points
# ----------------------------------------------------------------------------
# Index values of two tables name the same point when this close, because
# writers may round a shared slew or load list differently.
INDEX_TOLERANCE = 1e-6


def template_point(library, name, point=None):
    """Index value, 1-based position and count on each axis of a template.

    The point is the middle of each axis, or the 1-based positions given.
    A scalar table has no axes.
    """
    if name == "scalar":
        return []
    template_group = template(library, name)
    found = []
    for axis in (1, 2):
        attributes = template_group.complex_attributes(f"index_{axis}")
        if not attributes:
            if template_group.attribute(f"variable_{axis}") is not None:
                raise LibertyError(f"{template_group.where()}: template {name} has no index_{axis}")
            break
        where = template_group.where(attributes[0].line)
        index = _numbers(attributes[0].arguments[0], where, f"index_{axis}")
        position = (len(index) + 1) // 2 if point is None else point[axis - 1]
        if not 1 <= position <= len(index):
            raise LibertyError(f"{template_group.where()}: template {name} has {len(index)} "
                               f"index_{axis} points, no point {position}")
        found.append((index[position - 1], position, len(index)))
    return found


def locate(table, values):
    """0-based row and column of a table whose indices hold these values."""
    at = []
    for axis, (value, _, _) in enumerate(values, 1):
        index = table.index_1 if axis == 1 else table.index_2
        matches = [position for position, candidate in enumerate(index)
                   if math.isclose(candidate, value, rel_tol=INDEX_TOLERANCE)]
        if not matches:
            raise LibertyError(f"{table.source}:{table.line}: {table.kind} has no index_{axis} "
                               f"point at {value:g}")
        at.append(matches[0])
    for axis in range(len(values) + 1, 3):
        index = table.index_1 if axis == 1 else table.index_2
        if len(index) > 1:
            raise LibertyError(f"{table.source}:{table.line}: {table.kind} has {len(index)} index_{axis} "
                               f"points, the point names none")
        at.append(0)
    return tuple(at)
