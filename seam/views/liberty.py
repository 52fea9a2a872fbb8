# ----------------------------------------------------------------------------
# liberty.py  Liberty file from one corner's characterisation
# ----------------------------------------------------------------------------
import json
import os
import re
import sys
from pathlib import Path

from seam.characterise import logic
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


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(name, table_templates, slews, loads, values, label):
    """A two-axis table on the template of its size."""
    if len(values) != len(slews) or any(len(line) != len(loads) for line in values):
        raise LibertyError(f"{label}: {name} values are not {len(slews)} rows of {len(loads)}")
    template = shape_name("delay" if name in DELAY_TABLES else "energy", slews, loads)
    index = table_templates[template]
    lines = [f'{name} ("{template}") {{']
    if (list(slews), list(loads)) != index:
        lines.append(f"    index_1 ({row(slew / TIME for slew in slews)});")
        lines.append(f"    index_2 ({row(load / LOAD for load in loads)});")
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
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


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
    return found


def template_lines(name, index):
    slews, loads = index
    if name.startswith("delay_"):
        lines = [f"lu_table_template ({name}) {{",
                 '    variable_1 : "input_net_transition";',
                 '    variable_2 : "total_output_net_capacitance";']
    else:
        lines = [f"power_lut_template ({name}) {{",
                 '    variable_1 : "input_transition_time";']
        if loads is not None:
            lines.append('    variable_2 : "total_output_net_capacitance";')
    lines.append(f"    index_1 ({row(slew / TIME for slew in slews)});")
    if loads is not None:
        lines.append(f"    index_2 ({row(load / LOAD for load in loads)});")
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
# Groups
# ----------------------------------------------------------------------------
def header(results, settings):
    corner = results["corner"]
    name = corner["name"]
    index = results["index"]
    lines = [
        f"/* seam__{name}.lib  seam cells at {name}",
        "   Generated by python -m seam.characterise (make lib) from the extracted",
        "   netlists of signoff extract and the kit's combined models. Delays are",
        f"   taken at {settings['delay_level'] * 100:g}% of VDD and slews from "
        f"{settings['slew_lower'] * 100:g}% to {settings['slew_upper'] * 100:g}%, driven by a",
        "   straight ramp. Index values follow the reference cell's own slews and",
        "   input capacitance at this corner. Each delay is that of the slowest",
        "   side state its when allows. Tables refined where they bend carry the",
        "   added points and a template of their own size. */",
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
    group = ['ff ("IQ", "IQN") {',
             f'    clocked_on : "{cell["clock"]}";',
             f'    next_state : "{cell["next_state"]}";',
             "}"]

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
    state_group, clock_power = flop_lines(cell, table_templates) if clock else ([], [])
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
    lines += indent(state_group)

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
