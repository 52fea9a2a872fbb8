# ----------------------------------------------------------------------------
# datasheet.py  one-page Markdown datasheet of a cell
# ----------------------------------------------------------------------------
import argparse
import math
import os
import pathlib
import sys
import tomllib

from seam.characterise import logic
from seam.views import abstract, liberty_reader, verilog
from seam.views.liberty_reader import LibertyError
from tech import rules

GENERATOR = "seam.views.datasheet"
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"

SITE_WIDTH = rules.SITE_WIDTH / 1000
ROW_HEIGHT = rules.ROW_HEIGHT / 1000

EDGES = {"rising_edge": "rising", "falling_edge": "falling"}
CHECKS = {"setup_rising": "setup", "setup_falling": "setup", "hold_rising": "hold", "hold_falling": "hold"}


# Leakage at ss is near 1e-17 W, so the page gives it in fW.
FEMTOWATTS = 1e6


class DatasheetError(ValueError):
    pass


def figure(value):
    """A number with four significant digits, trailing zeros kept."""
    rounded = float(f"{value:.4g}")
    if rounded == 0:
        return "0"
    decimals = 3 - math.floor(math.log10(abs(rounded)))
    return f"{rounded:.{max(decimals, 0)}f}"


def listing(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def sites_text(sites):
    return f"{round(sites)}" if abs(sites - round(sites)) < 1e-6 else figure(sites)


def table_lines(heads, rows):
    lines = ["| " + " | ".join(heads) + " |", "|" + "|".join("---" for _ in heads) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def read_config(path):
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(config.get("kit_cell"), str):
        raise DatasheetError(f"{path}: kit_cell is missing or not a string")
    return config


def kit_size(lef_path, kit_cell):
    try:
        macros = abstract.read_macros(lef_path)
    except abstract.AbstractError as error:
        raise DatasheetError(str(error)) from None
    if kit_cell not in macros:
        raise DatasheetError(f"{lef_path}: kit cell {kit_cell} is not in the LEF")
    return macros[kit_cell]["size"]


def default_kit_lef():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DatasheetError("PDK_ROOT is not set")
    return pathlib.Path(pdk_root) / KIT_LEF


class Corner:
    """One Liberty file and the cell in it."""

    def __init__(self, path, cell_name):
        self.path = path
        try:
            self.library = liberty_reader.read(path)
            self.cell = liberty_reader.cell(self.library, cell_name)
            self.units = liberty_reader.units(self.library)
        except LibertyError as error:
            raise DatasheetError(str(error)) from None
        name = self.library.names[0]
        self.name = name.split("__", 1)[1] if "__" in name else name

    def number(self, group, attribute):
        try:
            return group.number(attribute)
        except LibertyError as error:
            raise DatasheetError(str(error)) from None

    def table(self, group, kind):
        try:
            return liberty_reader.table(group, kind)
        except LibertyError as error:
            raise DatasheetError(str(error)) from None


# ----------------------------------------------------------------------------
# Table points
# ----------------------------------------------------------------------------
def template_point(corner, template_name, point):
    """Index values at the middle, or at the 1-based point, of a template."""
    try:
        return liberty_reader.template_point(corner.library, template_name, point)
    except LibertyError as error:
        raise DatasheetError(str(error)) from None


def at_point(table, point, label):
    """Entry of a table at the index values of the point."""
    try:
        row, column = liberty_reader.locate(table, point)
    except LibertyError as error:
        raise DatasheetError(f"{error} ({table.kind} of {label})") from None
    return table.values[row][column]


def first_template(corner, kinds):
    for pin in corner.cell.children("pin"):
        for timing in pin.children("timing"):
            for kind in kinds:
                for group in timing.children(kind):
                    return group.names[0]
    return None


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------
def function_section(cell, config, config_path, corners):
    lines = ["## 1. Function", ""]
    flops = corners[0].cell.children("ff")
    if flops:
        flop = flops[0]
        clock = flop.required("clocked_on").strip()
        edge = "falling" if clock.startswith("!") else "rising"
        state = flop.names[0]
        outputs = [pin for pin in corners[0].cell.children("pin") if pin.attribute("direction") == "output"]
        given = " ".join(f"Output {pin.names[0]} gives {pin.required('function')}." for pin in outputs)
        lines.append(f"{cell} is a flip-flop, as its Liberty ff group states. On each {edge} edge of "
                     f"{clock.lstrip('!')} the state {state} takes {flop.required('next_state')}. {given}")
        return lines + [""]

    for kind in ("latch", "statetable"):
        if corners[0].cell.children(kind):
            raise DatasheetError(f"{corners[0].path}: {cell} has a {kind} group, which {GENERATOR} "
                                 f"does not describe")
    for key, kind in (("inputs", list), ("outputs", dict)):
        if not isinstance(config.get(key), kind):
            raise DatasheetError(f"{config_path}: {key} is missing or not a {kind.__name__}")
    inputs, outputs = config["inputs"], config["outputs"]
    try:
        rows = logic.truth_table(inputs, outputs)
    except logic.LogicError as error:
        raise DatasheetError(f"{config_path}: {error}") from None

    # The Liberty function of every output must give the same table.
    for corner in corners:
        for output in outputs:
            try:
                pin = liberty_reader.pin(corner.cell, output)
                tree = logic.parse(pin.required("function"))
                values = [logic.evaluate(tree, {name: row[name] for name in inputs}) for row in rows]
            except (LibertyError, logic.LogicError) as error:
                raise DatasheetError(f"{corner.path}: {error}") from None
            if values != [row[output] for row in rows]:
                raise DatasheetError(f"{corner.path}: function of {output} differs from {config_path}")

    described = ", ".join(f"{output} = {expression}" for output, expression in outputs.items())
    lines.append(f"{cell} is a combinational cell with {described}. The truth table below is "
                 f"evaluated from that function, and the Liberty function at every corner gives "
                 f"the same table.")
    lines.append("")
    lines += table_lines([*inputs, *outputs], [[str(row[name]) for name in [*inputs, *outputs]]
                                                for row in rows])
    return lines + [""]


def pins_section(corners):
    lines = ["## 2. Pins", ""]
    pins = corners[0].cell.children("pin")
    heads = ["Pin", "Direction", *(f"Capacitance {corner.name} (fF)" for corner in corners)]
    rows = []
    for pin in pins:
        name = pin.names[0]
        direction = pin.required("direction")
        if pin.attribute("clock") == "true":
            direction += ", clock"
        row = [name, direction]
        for corner in corners:
            try:
                other = liberty_reader.pin(corner.cell, name)
            except LibertyError as error:
                raise DatasheetError(str(error)) from None
            value = other.attribute("capacitance")
            row.append(figure(corner.number(other, "capacitance") * corner.units.femtofarads)
                       if value is not None else "")
        rows.append(row)
    supplies = listing(group.names[0] for group in corners[0].cell.children("pg_pin"))
    text = (f"The signal pins and their capacitance at each corner are listed below. "
            f"The supply pins are {supplies}.")
    if any(cell == "" for row in rows for cell in row[2:]):
        text += " A blank entry is a pin with no capacitance in the Liberty."
    lines.append(text)
    lines.append("")
    return lines + table_lines(heads, rows) + [""]


def area_section(cell, corners, kit_cell, kit_width, kit_height):
    lines = ["## 3. Area", ""]
    areas = {corner.number(corner.cell, "area") for corner in corners}
    if len(areas) != 1:
        raise DatasheetError(f"area of {cell} differs between " + " and ".join(str(c.path) for c in corners))
    area = areas.pop()
    width = area / ROW_HEIGHT
    sites = width / SITE_WIDTH
    if abs(sites - round(sites)) > 1e-6:
        raise DatasheetError(f"{corners[0].path}: area {area:g} um2 of {cell} is not a whole number "
                             f"of {SITE_WIDTH} um sites at {ROW_HEIGHT} um height")
    kit_area = kit_width * kit_height
    kit_sites = kit_width / SITE_WIDTH
    lines.append(f"The cell area comes from the Liberty and the kit cell's size from the kit LEF. "
                 f"Widths are given in sites of {SITE_WIDTH} um, and {cell} takes "
                 f"{figure(area / kit_area)} times the area of {kit_cell}.")
    lines.append("")
    rows = [[cell, figure(area), figure(width), sites_text(sites)],
            [kit_cell, figure(kit_area), figure(kit_width), sites_text(kit_sites)]]
    return lines + table_lines(["Cell", "Area (um2)", "Width (um)", "Width (sites)"], rows) + [""]


def arc_label(timing, target, groups):
    source = timing.required("related_pin")
    timing_type = timing.attribute("timing_type", "combinational")
    label = f"{source} {EDGES[timing_type]} to {target}" if timing_type in EDGES else f"{source} to {target}"
    when = timing.attribute("when")
    if when and groups > 1:
        label += f" when {when}"
    return label


def energy_group(pin, timing, label):
    """The internal_power group that belongs to a timing group."""
    related = timing.required("related_pin")
    found = [group for group in pin.children("internal_power") if group.attribute("related_pin") == related]
    if len(found) > 1:
        found = [group for group in found if group.attribute("when") == timing.attribute("when")]
    if len(found) != 1:
        raise DatasheetError(f"{timing.where()}: no single internal_power group for {label}")
    return found[0]


def timing_rows(corner, point):
    rows = []
    for pin in corner.cell.children("pin"):
        target = pin.names[0]
        timings = [group for group in pin.children("timing")
                   if group.attribute("timing_type", "combinational") not in CHECKS]
        for timing in timings:
            timing_type = timing.attribute("timing_type", "combinational")
            if timing_type != "combinational" and timing_type not in EDGES:
                raise DatasheetError(f"{timing.where()}: timing_type {timing_type} is not listed "
                                     f"by {GENERATOR}")
            related = timing.attribute("related_pin")
            same = [group for group in timings if group.attribute("related_pin") == related]
            label = arc_label(timing, target, len(same))
            delays = [at_point(corner.table(timing, kind), point, label) * corner.units.nanoseconds
                      for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
            power = energy_group(pin, timing, label)
            energy = sum(at_point(corner.table(power, kind), point, label)
                         for kind in ("rise_power", "fall_power"))
            rows.append([label, *(figure(value) for value in delays),
                         figure(energy * corner.units.femtojoules)])
    return rows


def constraint_rows(corner, point):
    rows = []
    for pin in corner.cell.children("pin"):
        pairs = {}
        for timing in pin.children("timing"):
            timing_type = timing.attribute("timing_type", "combinational")
            if timing_type not in CHECKS:
                continue
            edge = "rising" if timing_type.endswith("rising") else "falling"
            label = f"{pin.names[0]} to {timing.required('related_pin')} {edge}"
            kinds = [kind for kind in ("rise_constraint", "fall_constraint") if timing.children(kind)]
            if not kinds:
                raise DatasheetError(f"{timing.where()}: {timing_type} of {label} has no constraint table")

            # Several groups of one check, such as one per when, give their largest.
            pair = pairs.setdefault(label, {})
            values = pair.setdefault(CHECKS[timing_type], [])
            values += [at_point(corner.table(timing, kind), point, label) for kind in kinds]
        for label, pair in pairs.items():
            if set(pair) != {"setup", "hold"}:
                raise DatasheetError(f"{pin.where()}: {label} needs both setup and hold")
            rows.append([label, figure(max(pair["setup"]) * corner.units.nanoseconds),
                         figure(max(pair["hold"]) * corner.units.nanoseconds)])
    return rows


def point_text(corner, point, words):
    parts = []
    for (value, position, count), (word, unit, scale) in zip(point, words):
        parts.append(f"{word} of {value * scale:g} {unit} (point {position} of {count})")
    return " and ".join(parts)


def timing_section(corners, point, constraint_point):
    lines = ["## 4. Timing and energy", ""]
    lines.append("Delays run from 50% of the input swing to 50% of the output swing, and slews from "
                 "20% to 80%, as the Liberty thresholds give. The energy is the sum of the rise and "
                 "fall internal energy of the arc.")
    lines.append("")
    heads = ["Arc", "Rise delay (ns)", "Fall delay (ns)", "Rise slew (ns)", "Fall slew (ns)",
             "Internal energy (fJ)"]
    for corner in corners:
        check_thresholds(corner)
        if first_template(corner, ("cell_rise",)) is None:
            lines += [f"At {corner.name} the Liberty gives the cell no delay arcs.", ""]
            continue
        try:
            template = liberty_reader.grid_template(corner.library)
        except LibertyError as error:
            raise DatasheetError(str(error)) from None
        at = template_point(corner, template, point)
        words = [("an input slew", "ns", corner.units.nanoseconds),
                 ("a load", "fF", corner.units.femtofarads)]
        lines.append(f"At {corner.name} every figure is the table entry at {point_text(corner, at, words)} "
                     f"of the {template} template.")
        lines.append("")
        lines += table_lines(heads, timing_rows(corner, at)) + [""]

        template = first_template(corner, ("rise_constraint", "fall_constraint"))
        if template is None:
            continue
        at = template_point(corner, template, constraint_point)
        words = [("a clock slew", "ns", corner.units.nanoseconds),
                 ("a data slew", "ns", corner.units.nanoseconds)]
        lines.append(f"Setup and hold at {corner.name} are each the larger of the rise and fall "
                     f"constraint at {point_text(corner, at, words)}.")
        lines.append("")
        constraint_heads = ["Pin to clock edge", "Setup (ns)", "Hold (ns)"]
        lines += table_lines(constraint_heads, constraint_rows(corner, at)) + [""]
    return lines


def check_thresholds(corner):
    """The 50% delay and 20% to 80% slew thresholds that the text states."""
    wanted = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
              "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
              "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
              "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80}
    for name, value in wanted.items():
        if corner.number(corner.library, name) != value:
            raise DatasheetError(f"{corner.path}: {name} is not {value}")


def leakage_section(corners):
    lines = ["## 5. Leakage", ""]
    states = [group.required("when") for group in corners[0].cell.children("leakage_power")]
    rows = []
    for state in states:
        row = [state]
        for corner in corners:
            found = [group for group in corner.cell.children("leakage_power")
                     if group.attribute("when") == state]
            if len(found) != 1:
                raise DatasheetError(f"{corner.path}: leakage state {state} is given {len(found)} times")
            row.append(figure(corner.number(found[0], "value") * corner.units.nanowatts * FEMTOWATTS))
        rows.append(row)
    for corner in corners:
        listed = {group.attribute("when") for group in corner.cell.children("leakage_power")}
        if listed != set(states):
            raise DatasheetError(f"{corner.path}: leakage states differ from {corners[0].path}")
    rows.append(["cell_leakage_power", *(figure(corner.number(corner.cell, "cell_leakage_power")
                                                * corner.units.nanowatts * FEMTOWATTS)
                                         for corner in corners)])
    described = "input state and stored value" if corners[0].cell.children("ff") else "input state"
    lines.append(f"Leakage is listed for each {described} that the Liberty gives, with the cell's "
                 f"cell_leakage_power last.")
    lines.append("")
    heads = ["State", *(f"{corner.name} (fW)" for corner in corners)]
    return lines + table_lines(heads, rows) + [""]


def source_section(corners, config_path, command):
    paths = ", ".join(f"`{corner.path}`" for corner in corners)
    return ["## 6. Source", "",
            f"The Liberty {'file' if len(corners) == 1 else 'files'} ({paths}) "
            f"{'is' if len(corners) == 1 else 'are'} made by `make lib`, which runs seam/characterise/run.py "
            f"and seam/views/liberty.py. This page was written by `{command}` (seam/views/datasheet.py) from "
            f"those files, `{config_path}` and the kit LEF `$PDK_ROOT/{KIT_LEF}`.", ""]


# ----------------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------------
def write(cell, library_paths, out_path, config_path=None, kit_lef=None, point=None,
          constraint_point=None, command=None):
    """Write the datasheet of a cell; return its text."""
    try:
        return _write(cell, library_paths, out_path, config_path, kit_lef, point, constraint_point, command)
    except LibertyError as error:
        raise DatasheetError(str(error)) from None


def _write(cell, library_paths, out_path, config_path, kit_lef, point, constraint_point, command):
    if not library_paths:
        raise DatasheetError("no Liberty file given")
    config_path = config_path or pathlib.Path("cells") / cell / "cell.toml"
    config = read_config(config_path)
    corners = [Corner(path, cell) for path in library_paths]
    kit_width, kit_height = kit_size(kit_lef or default_kit_lef(), config["kit_cell"])
    command = command or f"python -m {GENERATOR} --cell {cell}"

    conditions = listing(f"{corner.name} ({corner.number(corner.library, 'nom_voltage'):g} V, "
                         f"{corner.number(corner.library, 'nom_temperature'):g} C)" for corner in corners)
    lines = [f"# {cell}", "",
             f"{cell} is a cell of the seam library. Its kit counterpart, named in its cell.toml, is "
             f"{config['kit_cell']}. The figures below come from the Liberty "
             f"{'file' if len(corners) == 1 else 'files'} of {conditions}.", ""]
    lines += function_section(cell, config, config_path, corners)
    lines += pins_section(corners)
    lines += area_section(cell, corners, config["kit_cell"], kit_width, kit_height)
    lines += timing_section(corners, point, constraint_point)
    lines += leakage_section(corners)
    lines += source_section(corners, config_path, command)

    text = "\n".join(lines).rstrip("\n") + "\n"
    out_path = pathlib.Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return text


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--lib", required=True, action="append")
    parser.add_argument("--out", required=True)
    parser.add_argument("--config", help="cell.toml, by default cells/CELL/cell.toml")
    parser.add_argument("--kit-lef", help="kit LEF, by default the one under PDK_ROOT")
    parser.add_argument("--point", type=verilog.point_argument, help="1-based point of the delay template")
    parser.add_argument("--constraint-point", type=verilog.point_argument, help="1-based point of the constraint template")
    options = parser.parse_args(argv)

    command = " ".join(["python -m", GENERATOR, *argv])
    try:
        write(options.cell, options.lib, options.out, options.config, options.kit_lef,
              options.point, options.constraint_point, command)
    except DatasheetError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
