# ----------------------------------------------------------------------------
# verilog.py  cell models with specify delays from Liberty
# ----------------------------------------------------------------------------
import argparse
import pathlib
import re
import sys
from dataclasses import dataclass

from seam.views import liberty_reader
from seam.views.liberty_reader import LibertyError

GENERATOR = "seam.views.verilog"

# Words for the table variables in headers and comments.
VARIABLES = {
    "input_net_transition":         ("slew",       "time"),
    "input_transition_time":        ("slew",       "time"),
    "total_output_net_capacitance": ("load",       "capacitance"),
    "related_pin_transition":       ("clock slew", "time"),
    "constrained_pin_transition":   ("data slew",  "time"),
}

EDGES = {
    "rising_edge":  "posedge",
    "falling_edge": "negedge",
}

CHECKS = {
    "setup_rising": ("setup", "posedge"),
    "setup_falling": ("setup", "negedge"),
    "hold_rising":  ("hold",  "posedge"),
    "hold_falling": ("hold",  "negedge"),
}

# Supply pins, ports of every model when USE_POWER_PINS is defined
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")

VERILOG_NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][+-]?\d+)?")
TIMESCALE = re.compile(r"`timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*/\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)")
BANNER_RULE = "// " + "-" * 76

PATH_LINE = re.compile(r"\(\s*(?:(posedge|negedge)\s+)?(\w+)\s*=>\s*"
                       r"(?:\(\s*(\w+)\s*([+-]?)\s*:\s*(\w+)\s*\)|(\w+))\s*\)\s*=\s*"
                       r"\(\s*([^,\s]+)\s*,\s*([^)\s]+)\s*\)\s*;")
CHECK_LINE = re.compile(r"\$setuphold\s*\(\s*(posedge|negedge)\s+(\w+)\s*,\s*(\w+)\s*,\s*"
                        r"([^,\s]+)\s*,\s*([^)\s]+)\s*\)\s*;")


class VerilogError(ValueError):
    pass


@dataclass
class Entry:
    value: float
    text: str
    table: str
    label: str
    point: tuple


@dataclass
class Arc:
    kind: str
    source: str
    target: str
    edge: str
    data: str
    polarity: str
    first: Entry
    second: Entry
    groups: int

    def key(self):
        return (self.kind, self.edge, self.source, self.target)

    def name(self):
        return key_name(self.key())


def key_name(key):
    kind, edge, source, target = key
    edge = f"{edge} " if edge else ""
    if kind == "check":
        return f"setup and hold of {target} to {edge}{source}"
    return f"{edge}{source} to {target}"


# ----------------------------------------------------------------------------
# Table points
# ----------------------------------------------------------------------------
def units(library):
    """Time and capacitance unit names of a library, such as ns and fF."""
    try:
        found = liberty_reader.units(library)
    except LibertyError as error:
        raise VerilogError(str(error)) from None
    return {"time": found.time, "capacitance": found.capacitance}


def describe(table, row, column, library):
    """Index value and position of a table point on each axis, as text."""
    names = units(library)
    variables = {}
    if table.template != "scalar":
        template = liberty_reader.template(library, table.template)
        variables = {axis: template.attribute(f"variable_{axis}") for axis in (1, 2)}

    parts = []
    for axis, at in ((1, row), (2, column)):
        texts = table.index_texts[axis - 1]
        if not texts:
            continue
        word, unit = VARIABLES.get(variables.get(axis), (variables.get(axis) or "index", None))
        unit = f" {names[unit]}" if unit else ""
        parts.append(f"index_{axis} {word} {texts[at]}{unit} = point {at + 1} of {len(texts)}")
    return tuple(parts) or ("scalar",)


def entry(group, kind, point, label, reference=None):
    """The entry of one table of a timing group at a template's point.

    The point is found on the reference template, or on the table's own, and
    then by value in the table, so tables of every size give the entry at the
    same slew and load.
    """
    library = group.library()
    try:
        table = liberty_reader.table(group, kind)
        at = liberty_reader.template_point(library, reference or table.template, point)
        row, column = liberty_reader.locate(table, at)
    except LibertyError as error:
        raise VerilogError(f"{error} ({kind} of {label})") from None
    value, text = table.entry(row, column)
    if not VERILOG_NUMBER.fullmatch(text):
        text = repr(value)
    return Entry(value, text, kind, label, describe(table, row, column, library))


def larger(entries):
    """The greatest entry, the first of equal ones."""
    best = entries[0]
    for candidate in entries[1:]:
        if candidate.value > best.value:
            best = candidate
    return best


# ----------------------------------------------------------------------------
# Arcs of a cell
# ----------------------------------------------------------------------------
def _group_label(group, source, target, groups):
    label = f"{source} to {target}"
    if len(groups) > 1:
        when = group.attribute("when")
        label += f" when {when}" if when else f" ({group.attribute('timing_sense', 'no sense')})"
    return label


def _flop_data(cell, output):
    """Data pin and polarity of an output of the cell's ff group."""
    flops = cell.children("ff")
    if len(flops) != 1 or len(flops[0].names) != 2:
        raise VerilogError(f"{cell.where()}: {cell.names[0]} has an edge arc but not one ff group "
                           f"with two state names")
    flop = flops[0]
    state, inverted = flop.names
    function = output.required("function").replace(" ", "").strip("()")
    if function in (state, f"!{inverted}", f"{inverted}'"):
        polarity = "+"
    elif function in (inverted, f"!{state}", f"{state}'"):
        polarity = "-"
    else:
        raise VerilogError(f"{output.where()}: function {function} of {output.names[0]} is not a "
                           f"state of ff ({state}, {inverted})")

    inputs = {pin.names[0] for pin in cell.children("pin") if pin.attribute("direction") == "input"}
    clock = flop.required("clocked_on")
    for name in re.findall(r"[A-Za-z_]\w*", flop.required("next_state")):
        if name in inputs and name != clock:
            return name, polarity
    raise VerilogError(f"{flop.where()}: next_state of {cell.names[0]} names no data input")


def arcs(library, cell_name, point=None, constraint_point=None):
    """Specify arcs of a cell, each with its two table entries."""
    try:
        cell = liberty_reader.cell(library, cell_name)
    except LibertyError as error:
        raise VerilogError(str(error)) from None

    found = []
    for pin in cell.children("pin"):
        target = pin.names[0]
        keys = {}
        for group in pin.children("timing"):
            related = group.required("related_pin")
            timing_type = group.attribute("timing_type", "combinational")
            if " " in related.strip():
                raise VerilogError(f"{group.where()}: related_pin {related!r} names more than one pin")
            keys.setdefault((related, timing_type), []).append(group)

        # Combinational and clock-to-output arcs
        for (source, timing_type), groups in keys.items():
            if timing_type in CHECKS:
                continue
            if timing_type == "combinational":
                edge, data, polarity = "", "", ""
            elif timing_type in EDGES:
                edge = EDGES[timing_type]
                data, polarity = _flop_data(cell, pin)
            else:
                raise VerilogError(f"{groups[0].where()}: timing_type {timing_type} of {source} to "
                                   f"{target} is not written by {GENERATOR}")
            try:
                grid = liberty_reader.grid_template(library)
            except LibertyError as error:
                raise VerilogError(str(error)) from None
            rises = [entry(group, "cell_rise", point, _group_label(group, source, target, groups), grid)
                     for group in groups]
            falls = [entry(group, "cell_fall", point, _group_label(group, source, target, groups), grid)
                     for group in groups]
            found.append(Arc("edge" if edge else "path", source, target, edge, data, polarity,
                             larger(rises), larger(falls), len(groups)))

        # Setup and hold pairs
        checks = {}
        for (source, timing_type), groups in keys.items():
            if timing_type not in CHECKS:
                continue
            check, edge = CHECKS[timing_type]
            entries = []
            for group in groups:
                label = f"{target} {timing_type}"
                kinds = [kind for kind in ("rise_constraint", "fall_constraint") if group.children(kind)]
                if not kinds:
                    raise VerilogError(f"{group.where()}: {label} has no constraint table")
                entries += [entry(group, kind, constraint_point, label) for kind in kinds]
            checks.setdefault((source, edge), {})[check] = larger(entries)
        for (source, edge), pair in checks.items():
            for check in ("setup", "hold"):
                if check not in pair:
                    raise VerilogError(f"{pin.where()}: pin {target} has no {check} to {edge} {source}")
            found.append(Arc("check", source, target, edge, "", "", pair["setup"], pair["hold"], 1))
    return sorted(found, key=lambda arc: arc.kind == "check")


# ----------------------------------------------------------------------------
# Specify text
# ----------------------------------------------------------------------------
def _comment(arc):
    first, second = arc.first, arc.second
    if first.label == second.label:
        return f"{first.table} and {second.table} of {first.label}"
    return f"{first.table} of {first.label}, {second.table} of {second.label}"


def _common_points(found):
    """Most frequent delay point and constraint point of the arcs."""
    common = {}
    for group, kinds in (("delay", ("path", "edge")), ("constraint", ("check",))):
        counts = {}
        for arc in found:
            if arc.kind in kinds:
                for item in (arc.first, arc.second):
                    counts[item.point] = counts.get(item.point, 0) + 1
        if counts:
            common[group] = max(counts, key=counts.get)
    return common


def specify_lines(found):
    common = _common_points(found)
    lines = []
    for arc in found:
        if arc.kind == "path":
            statement = f"({arc.source} => {arc.target}) = ({arc.first.text}, {arc.second.text});"
        elif arc.kind == "edge":
            statement = (f"({arc.edge} {arc.source} => ({arc.target} {arc.polarity}: {arc.data})) = "
                         f"({arc.first.text}, {arc.second.text});")
        else:
            statement = (f"$setuphold({arc.edge} {arc.source}, {arc.target}, "
                         f"{arc.first.text}, {arc.second.text});")

        # A table with points of its own differs from the header's point.
        comment = _comment(arc)
        usual = common["constraint" if arc.kind == "check" else "delay"]
        for item in (arc.first, arc.second):
            if item.point != usual:
                differing = [part for part in item.point if part not in usual]
                comment += f"; {item.table} at {', '.join(differing)}"
        lines.append(f"        {statement}  // {comment}")
    return ["    specify", *lines, "    endspecify"]


def header(found, library, library_path, command):
    """Comment lines naming the corner and the table points."""
    time = units(library)["time"]
    lines = [f"// Values are in {time}, each one entry of a table of library {library.names[0]}",
             f"// ({library_path})."]
    common = _common_points(found)
    if "delay" in common:
        lines.append(f"// Delay tables: {', '.join(common['delay'])}.")
    if "constraint" in common:
        lines.append(f"// Constraint tables: {', '.join(common['constraint'])}.")
    if any(item.point != common["constraint" if arc.kind == "check" else "delay"]
           for arc in found for item in (arc.first, arc.second)):
        lines.append("// A table whose point differs from these has it on its line.")
    if any(arc.groups > 1 for arc in found if arc.kind != "check"):
        lines.append("// Where a pin pair has several timing groups, each delay is the largest of them.")
    if any(arc.kind == "check" for arc in found):
        lines.append("// Each setup and hold is the larger of its rise and fall constraints.")
    lines.append("// With USE_POWER_PINS defined, VPWR, VGND, VPB and VNB are ports as in the kit's")
    lines.append("// models. Their levels are not modelled.")
    lines.append(f"// Made by {command}")
    return lines


# ----------------------------------------------------------------------------
# Module text
# ----------------------------------------------------------------------------
def ports(text):
    """Direction of each port declared in a module text."""
    stripped = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.DOTALL)
    found, direction = {}, None
    for token in re.findall(r"\[[^\]]*\]|\w+|[();,]", stripped):
        if token in ("input", "output", "inout"):
            direction = token
        elif token in (";", ")", "("):
            direction = None
        elif direction and re.fullmatch(r"[A-Za-z_]\w*", token) and token not in ("wire", "reg", "logic",
                                                                                  "signed"):
            found[token] = direction
    return found


def module_parts(text, cell, source):
    """Banner description, lines before endmodule and the lines from it."""
    lines = text.splitlines()
    if len(lines) < 3 or lines[0] != BANNER_RULE or lines[2] != BANNER_RULE:
        raise VerilogError(f"{source}: no banner in the first three lines")
    banner = re.fullmatch(r"// (\S+)  (.+)", lines[1])
    if banner is None:
        raise VerilogError(f"{source}:2: banner line is not '// name  description'")

    starts = [number for number, line in enumerate(lines) if re.match(rf"\s*module\s+{cell}\b", line)]
    if not starts:
        raise VerilogError(f"{source}: no module {cell}")
    if len(re.findall(r"^\s*module\b", text, flags=re.MULTILINE)) != 1:
        raise VerilogError(f"{source}: holds more than one module")
    ends = [number for number, line in enumerate(lines) if re.fullmatch(r"\s*endmodule\b.*", line)]
    if not ends or ends[-1] < starts[0]:
        raise VerilogError(f"{source}: module {cell} has no endmodule")
    code = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.DOTALL)
    if re.search(r"\bspecify\b", code):
        raise VerilogError(f"{source}: already holds a specify block")

    timescale = TIMESCALE.search("\n".join(lines[:starts[0]]))
    if timescale is None:
        raise VerilogError(f"{source}: no `timescale before module {cell}")
    body = "\n".join(lines[starts[0]:ends[-1]])
    return banner.group(2), timescale, lines[3:ends[-1]], lines[ends[-1]:], ports(body)


def supply_ports(body, cell, source):
    """Lines of the module with the supply pins as ports under USE_POWER_PINS.

    The supplies open the port list, so the define adds whole lines with their
    commas and leaves the last port as it is.
    """
    start = next(number for number, line in enumerate(body) if re.match(rf"\s*module\s+{cell}\b", line))
    if not re.fullmatch(rf"\s*module\s+{cell}\s*\(\s*", body[start]):
        raise VerilogError(f"{source}: the line of module {cell} must end with the '(' of its port list")
    first = body[start + 1] if start + 1 < len(body) else ""
    found = re.match(r"(\s*)((?:input|output|inout)\s+(?:(?:reg|wire|logic)\s+)?(?:\[[^\]]*\]\s*)?)\w",
                     first)
    if found is None:
        raise VerilogError(f"{source}: the first port of module {cell} is not declared with its direction")

    indent, width = found.group(1), len(found.group(2))
    ports = [f"{indent}{'input'.ljust(width)}{pin}," for pin in SUPPLIES]
    return [*body[:start + 1], "`ifdef USE_POWER_PINS", *ports, "`endif", *body[start + 1:]]


def write(func_path, library_path, cell, out_path, point=None, constraint_point=None, command=None):
    """Write the model of a cell with its specify block; return its text."""
    func_path, out_path = pathlib.Path(func_path), pathlib.Path(out_path)
    try:
        text = func_path.read_text()
    except OSError as error:
        raise VerilogError(f"{func_path}: cannot be read ({error.strerror})") from None
    try:
        library = liberty_reader.read(library_path)
    except LibertyError as error:
        raise VerilogError(str(error)) from None

    try:
        liberty_reader.cell(library, cell)
    except LibertyError as error:
        raise VerilogError(str(error)) from None
    description, timescale, body, tail, declared = module_parts(text, cell, func_path)
    code = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.DOTALL)
    supplies = [pin for pin in SUPPLIES if pin in declared]
    if re.search(r"\bUSE_POWER_PINS\b", code):
        supplies.append("USE_POWER_PINS")
    if supplies:
        raise VerilogError(f"{func_path}: already holds {', '.join(supplies)}, which {GENERATOR} adds")
    body = supply_ports(body, cell, func_path)
    time = units(library)["time"]
    if f"{timescale.group(1)}{timescale.group(2)}" != f"1{time}":
        raise VerilogError(f"{func_path}: timescale unit {timescale.group(1)}{timescale.group(2)} "
                           f"is not the Liberty time unit 1{time}")

    found = arcs(library, cell, point, constraint_point)
    if not found:
        raise VerilogError(f"{library_path}: cell {cell} has no timing arcs")
    wanted = {}
    for arc in found:
        wanted[arc.source] = "input"
        wanted[arc.target] = "input" if arc.kind == "check" else "output"
    for pin, direction in wanted.items():
        if declared.get(pin) != direction:
            raise VerilogError(f"{func_path}: pin {pin} of the Liberty arcs is no {direction} "
                               f"of module {cell}")

    command = command or f"python -m {GENERATOR}"
    lines = [BANNER_RULE,
             f"// {out_path.name}  {description} and delays, generated by {GENERATOR}",
             BANNER_RULE,
             *header(found, library, library_path, command),
             *body,
             *specify_lines(found),
             *tail]
    output = "\n".join(lines) + "\n"
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(output)
    return output


# ----------------------------------------------------------------------------
# Read back
# ----------------------------------------------------------------------------
def read_specify(text, source="Verilog"):
    """Arcs of the specify block, keyed as Arc.key, with their two value texts."""
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip() == "specify"]
    ends = [number for number, line in enumerate(lines) if line.strip() == "endspecify"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise VerilogError(f"{source}: needs one specify ... endspecify block")

    found = {}
    for number in range(starts[0] + 1, ends[0]):
        line = lines[number].split("//")[0].strip()
        if not line:
            continue
        path, check = PATH_LINE.fullmatch(line), CHECK_LINE.fullmatch(line)
        if path:
            edge, source_pin, target, polarity, data, plain, first, second = path.groups()
            key = ("edge" if edge else "path", edge or "", source_pin, target or plain)
            extra = (polarity or "", data or "")
        elif check:
            edge, source_pin, target, first, second = check.groups()
            key, extra = ("check", edge, source_pin, target), ("", "")
        else:
            raise VerilogError(f"{source}:{number + 1}: specify line not understood: {line}")
        if key in found:
            raise VerilogError(f"{source}:{number + 1}: second line for the same arc")
        found[key] = (first, second, number + 1, extra)
    return found


def check(text, library, cell, point=None, constraint_point=None, source="Verilog"):
    """Every Liberty arc in the specify block at its table entries, and no other."""
    written = read_specify(text, source)
    problems = []
    for arc in arcs(library, cell, point, constraint_point):
        key = arc.key()
        if key not in written:
            problems.append(f"arc {arc.name()} of the Liberty is not in the specify block")
            continue
        first, second, line, extra = written.pop(key)
        names = ("setup", "hold") if arc.kind == "check" else ("rise", "fall")
        for name, text_value, expected in zip(names, (first, second), (arc.first, arc.second)):
            try:
                value = float(text_value)
            except ValueError:
                problems.append(f"line {line}: {name} {text_value!r} of {arc.name()} is not a number")
                continue
            if value != expected.value:
                problems.append(f"line {line}: {name} of {arc.name()} is {text_value}, "
                                f"{expected.table} of {expected.label} holds {expected.text}")
        if arc.kind == "edge" and extra != (arc.polarity, arc.data):
            problems.append(f"line {line}: {arc.name()} is written as ({extra[0]}: {extra[1]}), "
                            f"the Liberty gives ({arc.polarity}: {arc.data})")
    for key, (_, _, line, _) in written.items():
        problems.append(f"line {line}: arc {key_name(key)} is not in the Liberty")
    if problems:
        raise VerilogError(f"{source}: " + "; ".join(problems))


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def point_argument(text):
    """A 1-based table point ROW,COLUMN from the command line."""
    match = re.fullmatch(r"(\d+),(\d+)", text.replace(" ", ""))
    if not match:
        raise argparse.ArgumentTypeError(f"point {text!r} is not ROW,COLUMN")
    return int(match[1]), int(match[2])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("--lib", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--func", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--point", type=point_argument, help="1-based index_1,index_2 point of delay tables")
    parser.add_argument("--constraint-point", type=point_argument, help="1-based point of constraint tables")
    options = parser.parse_args(argv)

    command = " ".join(["python -m", GENERATOR, *argv])
    try:
        write(options.func, options.lib, options.cell, options.out, options.point,
              options.constraint_point, command)
    except VerilogError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
