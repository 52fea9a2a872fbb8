# ----------------------------------------------------------------------------
# liberty.py  Liberty file from one corner's characterisation
# ----------------------------------------------------------------------------
import json
import math
import os
import re
import sys
import textwrap
from pathlib import Path

from seam.characterise import constraint, logic
from seam.settings import ROOT, SETTINGS, read_toml
from seam.views import liberty_reader

ROW_HEIGHT = 2.72
TIME       = 1e-9
LOAD       = 1e-15
ENERGY     = 1e-15
POWER      = 1e-9


class LibertyError(Exception):
    pass


# ----------------------------------------------------------------------------
# Views the Liberty agrees with
# ----------------------------------------------------------------------------
def cell_width(cell, folder=ROOT / "build" / "lef"):
    """Width in um from the SIZE line of the cell's LEF."""
    path = Path(folder) / f"{cell}.lef"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{cell}: LEF {path} not found") from None
    found = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.MULTILINE)
    if not found:
        raise LibertyError(f"{cell}: no SIZE line in {path}")
    if abs(float(found.group(2)) - ROW_HEIGHT) > 1e-6:
        raise LibertyError(f"{cell}: height {found.group(2)} is not the row's {ROW_HEIGHT}")
    return float(found.group(1))


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------
def number(value):
    return f"{value:.6g}"


def precise(value, unit):
    return f"{value / unit:.9g}"


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(name, table_templates, slews, loads, values, label):
    """A two-axis table on the template of its size."""
    if len(values) != len(slews) or any(len(line) != len(loads) for line in values):
        raise LibertyError(f"{label}: {name} values are not {len(slews)} rows of {len(loads)}")
    kind = TABLE_KINDS[name]
    template = shape_name(kind, slews, loads)
    index = table_templates[template]
    lines = [f'{name} ("{template}") {{']
    if (list(slews), list(loads)) != index:
        lines.append(f"    index_1 ({row(slew / TIME for slew in slews)});")
        lines.append(f"    index_2 ({row(load / SECOND_UNITS[kind] for load in loads)});")
    rows = [row(entry) for entry in values]
    lines.append("    values (" + ", \\\n            ".join(rows) + ");")
    lines.append("}")
    return lines


def indent(lines, depth=1):
    return ["    " * depth + line if line else "" for line in lines]


def when_text(state):
    return logic.when(state) or None


# ----------------------------------------------------------------------------
# Templates
# ----------------------------------------------------------------------------
TABLE_KINDS = {
    "cell_rise":       "delay",
    "rise_transition": "delay",
    "cell_fall":       "delay",
    "fall_transition": "delay",
    "rise_power":      "energy",
    "fall_power":      "energy",
    "rise_constraint": "constraint",
    "fall_constraint": "constraint",
}

# Second axis: the load, or the data slew of a constraint
SECOND_UNITS = {"delay": LOAD, "energy": LOAD, "constraint": TIME}

# Axis variables of each lu_table_template kind
TEMPLATE_VARIABLES = {
    "delay":      ("input_net_transition",   "total_output_net_capacitance"),
    "constraint": ("related_pin_transition", "constrained_pin_transition"),
}


def shape_name(kind, slews, loads=None):
    """Template name by table size, such as delay_7x5 or energy_5."""
    if loads is None:
        return f"{kind}_{len(slews)}"
    return f"{kind}_{len(slews)}x{len(loads)}"


def templates(results):
    """Index of every table template, those of the corner's grid first.

    A table refined where it bends has more points than the grid, and ABC's
    Liberty reader stops on a table whose index is longer than its template's.
    Each size therefore has a template of its own, holding the points of the
    first table of that size.
    """
    grid = results["index"]
    shapes = [(grid["slew"], grid["load"])]
    shapes += [(arc["slews"], arc["loads"]) for cell in results["cells"] for arc in cell["arcs"]]
    clocks = [cell["clock_power"]["slews"] for cell in results["cells"]
              if cell.get("clock") and cell.get("clock_power")]
    if clocks:
        shapes.insert(1, (grid["slew"], None))
        shapes += [(slews, None) for slews in clocks]

    found = {}
    for slews, loads in shapes:
        index = (list(slews), None if loads is None else list(loads))
        kinds = ("energy",) if loads is None else ("delay", "energy")
        for kind in kinds:
            found.setdefault(shape_name(kind, slews, loads), index)

    # Constraint templates, clock slew by data slew
    for cell in results["cells"]:
        for entry in constraints(cell, grid):
            index = (list(entry["clock_slews"]), list(entry["data_slews"]))
            found.setdefault(shape_name("constraint", *index), index)
    return found


def template_lines(name, index):
    slews, loads = index
    kind = name.rsplit("_", 1)[0]
    if kind in TEMPLATE_VARIABLES:
        first, second = TEMPLATE_VARIABLES[kind]
        lines = [f"lu_table_template ({name}) {{",
                 f'    variable_1 : "{first}";',
                 f'    variable_2 : "{second}";']
    else:
        lines = [f"power_lut_template ({name}) {{",
                 '    variable_1 : "input_transition_time";']
        if loads is not None:
            lines.append('    variable_2 : "total_output_net_capacitance";')
    lines.append(f"    index_1 ({row(slew / TIME for slew in slews)});")
    if loads is not None:
        lines.append(f"    index_2 ({row(load / SECOND_UNITS[kind] for load in loads)});")
    return lines + ["}"]


def check_templates(path):
    """Every table as long on each axis as its template, as ABC requires."""
    problems = []
    try:
        library = liberty_reader.read(path)
        for group in liberty_reader.walk(library):
            if not group.complex_attributes("values") or group.names[:1] in ([], ["scalar"]):
                continue
            name = group.names[0]
            counts = [count for _, _, count in liberty_reader.template_point(library, name)]
            indices = liberty_reader.table(group).indices
            for axis in (1, 2):
                points = len(indices[axis - 1])
                wanted = counts[axis - 1] if axis <= len(counts) else 0
                if points != wanted:
                    problems.append(f"{group.where()}: {group.kind} has {points} index_{axis} points, "
                                    f"template {name} has {wanted}")
    except liberty_reader.LibertyError as error:
        raise LibertyError(str(error)) from None
    if problems:
        raise LibertyError("; ".join(problems))


# ----------------------------------------------------------------------------
# Setup, hold and scan
# ----------------------------------------------------------------------------
CONSTRAINT_TYPES = {"setup": "setup_rising", "hold": "hold_rising"}
DATA_EDGES       = ("rise", "fall")
SCAN_KEYS        = ("in", "enable", "next_state")
SCAN_SIGNALS     = {"in": "test_scan_in", "enable": "test_scan_enable"}


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def data_inputs(cell):
    return [pin for pin in cell["inputs"] if pin != cell.get("clock")]


def constraint_slews(entry, key, grid, label):
    """One axis of a constraint table, from the corner's least slew to its greatest."""
    words = key.replace("_", " ")
    slews = entry.get(key)
    if (not isinstance(slews, list) or len(slews) < 2
            or not all(finite(slew) and slew > 0 for slew in slews)
            or any(later <= earlier for earlier, later in zip(slews, slews[1:]))):
        raise LibertyError(f"{label}: {words} {slews!r} are not increasing positive times")
    least, greatest = grid["slew"][0], grid["slew"][-1]
    if slews[0] != least or slews[-1] != greatest:
        raise LibertyError(f"{label}: {words} run from {precise(slews[0], TIME)} to "
                           f"{precise(slews[-1], TIME)} ns, not from the corner's least slew "
                           f"{precise(least, TIME)} ns to its greatest {precise(greatest, TIME)} ns")
    return slews


def constraints(cell, grid):
    """Setup and hold entries of a cell, each checked against its slews."""
    name = cell["cell"]
    entries = cell.get("constraints", [])
    if not isinstance(entries, list):
        raise LibertyError(f"{name}: constraints {entries!r} is not a list")
    if entries and not cell.get("clock"):
        raise LibertyError(f"{name}: setup and hold tables but no clock")

    seen = set()
    for position, entry in enumerate(entries, 1):
        if not isinstance(entry, dict):
            raise LibertyError(f"{name}: constraint {position} is {entry!r}, not a table")
        pin, kind = entry.get("pin"), entry.get("kind")
        label = f"{name}: {pin} {kind}"
        if kind not in CONSTRAINT_TYPES:
            raise LibertyError(f"{label}: kind {kind!r} is neither setup nor hold")
        if pin not in data_inputs(cell):
            raise LibertyError(f"{label}: {pin!r} is not a data input of the cell")
        if (pin, kind) in seen:
            raise LibertyError(f"{label}: given twice")
        seen.add((pin, kind))

        clock_slews = constraint_slews(entry, "clock_slews", grid, label)
        data_slews = constraint_slews(entry, "data_slews", grid, label)
        load = entry.get("load")
        if load != grid["load"][0]:
            shown = f"{precise(load, LOAD)} fF" if finite(load) else repr(load)
            raise LibertyError(f"{label}: load {shown} is not the corner's least load "
                               f"{precise(grid['load'][0], LOAD)} fF")

        # Rows are clock slews and columns data slews.
        tables = entry.get("tables")
        if not isinstance(tables, dict):
            raise LibertyError(f"{label}: tables {tables!r} are not a rise and a fall table")
        for edge in DATA_EDGES:
            values = tables.get(edge)
            if values is None:
                raise LibertyError(f"{label}: no {edge} table")
            if (not isinstance(values, list) or len(values) != len(clock_slews)
                    or any(not isinstance(line, list) or len(line) != len(data_slews)
                           for line in values)):
                raise LibertyError(f"{label}: {edge} table is not {len(clock_slews)} rows of "
                                   f"{len(data_slews)}, clock slews by data slews")
            for clock_slew, line in zip(clock_slews, values):
                for data_slew, value in zip(data_slews, line):
                    if not finite(value):
                        raise LibertyError(f"{label}: {edge} value {value!r} at clock slew "
                                           f"{precise(clock_slew, TIME)} ns, data slew "
                                           f"{precise(data_slew, TIME)} ns is not a finite time")
    return entries


def constraint_lines(entry, clock, table_templates, label):
    """One setup or hold timing group of a data pin."""
    lines = [f'related_pin : "{clock}";',
             f'timing_type : "{CONSTRAINT_TYPES[entry["kind"]]}";']
    for edge in DATA_EDGES:
        values = [[value / TIME for value in line] for line in entry["tables"][edge]]
        lines += table(f"{edge}_constraint", table_templates, entry["clock_slews"],
                       entry["data_slews"], values, label)
    return ["timing () {"] + indent(lines) + ["}"]


def constraint_sentence(entries):
    """Header lines on the setup and hold tables of the library."""
    sizes = sorted({(len(entry["clock_slews"]), len(entry["data_slews"])) for entry in entries})
    shown = " or ".join(f"{rows} x {columns}" for rows, columns in sizes)
    if sizes == [(2, 2)]:
        slews = "at the corner's least and greatest slews and least load"
    else:
        slews = "at slews from the corner's least to its greatest and at its least load"
    sentence = (f"Setup and hold tables are {shown}, related clock slew by data slew, {slews}, "
                f"each the largest over the side states its when allows, found where clock-to-Q "
                f"rises {constraint.SLOWDOWN * 100:g}% above its long-setup value and stored "
                f"with no margin.")
    return textwrap.wrap(sentence, width=76, initial_indent="   ", subsequent_indent="   ")


def state_group(clock, next_state):
    return ['ff ("IQ", "IQN") {',
            f'    clocked_on : "{clock}";',
            f'    next_state : "{next_state}";',
            "}"]


def scan_lines(cell):
    """test_cell group of a scan flop: the flop in functional mode."""
    name = cell["cell"]
    scan = cell["scan"]
    if not isinstance(scan, dict) or sorted(scan) != sorted(SCAN_KEYS):
        found = ", ".join(sorted(map(str, scan))) if isinstance(scan, dict) else repr(scan)
        raise LibertyError(f"{name}: scan needs in, enable and next_state, not {found or 'nothing'}")
    if not cell.get("clock"):
        raise LibertyError(f"{name}: scan but no clock")
    data = data_inputs(cell)
    for key in SCAN_SIGNALS:
        if scan[key] not in data:
            raise LibertyError(f"{name}: scan {key} {scan[key]!r} is not a data input of the cell")
    if scan["in"] == scan["enable"]:
        raise LibertyError(f"{name}: scan in and scan enable are both {scan['in']}")
    try:
        unknown = sorted(logic.names(logic.parse(scan["next_state"])) - set(data))
    except logic.LogicError as error:
        raise LibertyError(f"{name}: scan next_state: {error}") from None
    if unknown:
        raise LibertyError(f"{name}: scan next_state uses {', '.join(unknown)}, not data inputs")

    signals = {scan[key]: signal for key, signal in SCAN_SIGNALS.items()}
    lines = state_group(cell["clock"], scan["next_state"])
    for pin in cell["inputs"]:
        body = ['direction : "input";']
        if pin in signals:
            body.append(f'signal_type : "{signals[pin]}";')
        lines += [f'pin ("{pin}") {{'] + indent(body) + ["}"]
    for pin, function in cell["outputs"].items():
        lines += [f'pin ("{pin}") {{',
                  '    direction : "output";',
                  f'    function : "{function}";',
                  '    signal_type : "test_scan_out";',
                  "}"]
    return ["test_cell () {"] + indent(lines) + ["}"]


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------
def header(results, settings):
    corner = results["corner"]
    name = corner["name"]
    index = results["index"]
    comment = [
        f"/* seam__{name}.lib  seam cells at {name}",
        "   Generated by python -m seam.characterise (make lib) from the extracted",
        "   netlists of signoff extract and the kit's combined models. Delays are",
        f"   taken at {settings['delay_level'] * 100:g}% of VDD and slews from "
        f"{settings['slew_lower'] * 100:g}% to {settings['slew_upper'] * 100:g}%, driven by a",
        "   straight ramp. Index values follow the reference cell's own slews and",
        "   input capacitance at this corner. Each delay is that of the slowest",
        "   side state its when allows. Tables refined where they bend carry the",
        "   added points and a template of their own size.",
    ]
    entries = [entry for cell in results["cells"] for entry in constraints(cell, index)]
    if entries:
        comment += constraint_sentence(entries)
    comment[-1] += " */"

    lines = comment + [
        f'library ("seam__{name}") {{',
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1uA";',
        '    leakage_power_unit : "1nW";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit (1, "ff");',
        f"    nom_process : 1;",
        f"    nom_voltage : {number(corner['vdd'])};",
        f"    nom_temperature : {number(corner['temp'])};",
        f'    default_operating_conditions : "{name}";',
        f"    operating_conditions ({name}) {{",
        "        process : 1;",
        f"        voltage : {number(corner['vdd'])};",
        f"        temperature : {number(corner['temp'])};",
        '        tree_type : "balanced_tree";',
        "    }",
        f"    voltage_map (VPWR, {number(corner['vdd'])});",
        f"    voltage_map (VPB, {number(corner['vdd'])});",
        "    voltage_map (VGND, 0);",
        "    voltage_map (VNB, 0);",
        f"    input_threshold_pct_rise : {settings['delay_level'] * 100:g};",
        f"    input_threshold_pct_fall : {settings['delay_level'] * 100:g};",
        f"    output_threshold_pct_rise : {settings['delay_level'] * 100:g};",
        f"    output_threshold_pct_fall : {settings['delay_level'] * 100:g};",
        f"    slew_lower_threshold_pct_rise : {settings['slew_lower'] * 100:g};",
        f"    slew_lower_threshold_pct_fall : {settings['slew_lower'] * 100:g};",
        f"    slew_upper_threshold_pct_rise : {settings['slew_upper'] * 100:g};",
        f"    slew_upper_threshold_pct_fall : {settings['slew_upper'] * 100:g};",
        "    slew_derate_from_library : 1;",
        "    default_cell_leakage_power : 0;",
        "    default_fanout_load : 1;",
        "    default_inout_pin_cap : 0;",
        "    default_input_pin_cap : 0;",
        "    default_output_pin_cap : 0;",
        "    default_leakage_power_density : 0;",
        f"    default_max_transition : {number(index['slew'][-1] / TIME)};",
    ]
    for template, table_index in templates(results).items():
        lines += indent(template_lines(template, table_index))
    return lines


def pg_pins():
    lines = []
    for pin, kind in (("VPWR", "primary_power"), ("VGND", "primary_ground"),
                      ("VPB", "nwell"), ("VNB", "pwell")):
        lines += [f'pg_pin ("{pin}") {{',
                  f'    pg_type : "{kind}";',
                  f'    voltage_name : "{pin}";',
                  "}"]
    return lines


def flop_lines(cell, table_templates):
    """The ff group and the clock pin's power of a rising-edge flop."""
    name = cell["cell"]
    clock_power = cell.get("clock_power")
    if not cell.get("next_state") or clock_power is None:
        raise LibertyError(f"{name}: flop without next_state or clock power")
    group = state_group(cell["clock"], cell["next_state"])

    slews = clock_power["slews"]
    power = []
    for table_name, key in (("rise_power", "rise_energy"), ("fall_power", "fall_energy")):
        values = clock_power[key]
        if len(values) != len(slews):
            raise LibertyError(f"{name}: clock {key} has {len(values)} values "
                               f"for {len(slews)} slews")
        template = shape_name("energy", slews)
        power.append(f'{table_name} ("{template}") {{')
        if (list(slews), None) != table_templates[template]:
            power.append(f"    index_1 ({row(slew / TIME for slew in slews)});")
        power.append(f"    values ({row(value / ENERGY for value in values)});")
        power.append("}")
    return group, ["internal_power () {"] + indent(power) + ["}"]


def cell_group(cell, index, width, table_templates):
    clock = cell.get("clock")
    flop_group, clock_power = flop_lines(cell, table_templates) if clock else ([], [])
    leakage = cell["leakage"]
    if not leakage:
        raise LibertyError(f"{cell['cell']}: no leakage state")
    average = sum(state["power"] for state in leakage) / len(leakage)

    lines = [f'cell ("{cell["cell"]}") {{',
             f"    area : {number(width * ROW_HEIGHT)};",
             f"    cell_leakage_power : {number(average / POWER)};"]
    for state in leakage:
        lines += indent(["leakage_power () {",
                         f'    when : "{logic.when(state["state"])}";',
                         f"    value : {number(state['power'] / POWER)};",
                         "}"])
    lines += indent(pg_pins())
    lines += indent(flop_group)

    checks = {}
    for entry in constraints(cell, index):
        label = f"{cell['cell']}: {entry['pin']} {entry['kind']}"
        checks.setdefault(entry["pin"], []).extend(
            constraint_lines(entry, clock, table_templates, label))

    for pin in cell["inputs"]:
        capacitance = cell["capacitance"].get(pin)
        if not capacitance or min(capacitance.values()) <= 0:
            raise LibertyError(f"{cell['cell']}: pin {pin} has no capacitance")
        lines += indent([f'pin ("{pin}") {{',
                         '    direction : "input";']
                        + (["    clock : true;"] if pin == clock else [])
                        + [f"    capacitance : {number(0.5 * (capacitance['rise'] + capacitance['fall']) / LOAD)};",
                           f"    rise_capacitance : {number(capacitance['rise'] / LOAD)};",
                           f"    fall_capacitance : {number(capacitance['fall'] / LOAD)};",
                           f"    max_transition : {number(index['slew'][-1] / TIME)};",
                           '    related_power_pin : "VPWR";',
                           '    related_ground_pin : "VGND";']
                        + (indent(clock_power) if pin == clock else [])
                        + indent(checks.get(pin, []))
                        + ["}"])

    for pin, function in cell["outputs"].items():
        body = ['direction : "output";',
                f'function : "{function}";',
                f"max_capacitance : {number(index['load'][-1] / LOAD)};",
                'related_power_pin : "VPWR";',
                'related_ground_pin : "VGND";']
        arcs = [arc for arc in cell["arcs"] if arc["output"] == pin]
        if not arcs:
            raise LibertyError(f"{cell['cell']}: output {pin} has no arc")
        for arc in arcs:
            label = f"{cell['cell']}: {arc['input']} to {pin}"
            condition = []
            if arc["when"]:
                condition = [f'when : "{arc["when"]}";', f'sdf_cond : "{arc["when"]}";']
            timing = [f'related_pin : "{arc["input"]}";',
                      f'timing_sense : "{arc["sense"]}";',
                      f'timing_type : "{arc.get("type", "combinational")}";'] + condition
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                values = [[entry / TIME for entry in line] for line in arc["tables"][name]]
                timing += table(name, table_templates, arc["slews"], arc["loads"], values, label)
            body += ["timing () {"] + indent(timing) + ["}"]

            power = [f'related_pin : "{arc["input"]}";'] + condition[:1]
            for name, key in (("rise_power", "rise_energy"), ("fall_power", "fall_energy")):
                values = [[entry / ENERGY for entry in line] for line in arc["tables"][key]]
                power += table(name, table_templates, arc["slews"], arc["loads"], values, label)
            body += ["internal_power () {"] + indent(power) + ["}"]
        lines += indent([f'pin ("{pin}") {{'] + indent(body) + ["}"])

    if "scan" in cell:
        lines += indent(scan_lines(cell))
    lines.append("}")
    return lines


# ----------------------------------------------------------------------------
# File
# ----------------------------------------------------------------------------
def text(results, settings, widths):
    lines = header(results, settings)
    table_templates = templates(results)
    for cell in results["cells"]:
        lines += [""] + indent(cell_group(cell, results["index"], widths[cell["cell"]],
                                          table_templates))
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(results_path, liberty_path, lef_folder=ROOT / "build" / "lef"):
    try:
        results = json.loads(Path(results_path).read_text())
    except FileNotFoundError:
        raise LibertyError(f"results {results_path} not found") from None
    except json.JSONDecodeError as error:
        raise LibertyError(f"results {results_path}: {error}") from None
    settings = read_toml(SETTINGS)
    widths = {cell["cell"]: cell_width(cell["cell"], lef_folder) for cell in results["cells"]}

    # The draft is checked before it replaces the library, so that no table
    # of another length than its template is ever written.
    liberty_path = Path(liberty_path)
    draft = liberty_path.with_name(liberty_path.name + ".draft")
    draft.write_text(text(results, settings, widths))
    try:
        check_templates(draft)
    except LibertyError:
        draft.unlink()
        raise
    os.replace(draft, liberty_path)


if __name__ == "__main__":
    write(Path(sys.argv[1]), Path(sys.argv[2]))
