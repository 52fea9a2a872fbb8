# ----------------------------------------------------------------------------
# routed.py  tap distance and report of a routed block
# ----------------------------------------------------------------------------
import argparse
import json
import math
import pathlib
import re
import sys
from dataclasses import dataclass
from itertools import combinations

GENERATOR = "seam.blocks"

TAP_MASTER   = "sky130_fd_sc_hd__tapvpwrvgnd_1"
TAP_WIDTH    = 0.46
ROW_HEIGHT   = 2.72
LATCH_UP     = 14.0
FILL_PREFIX  = "sky130_fd_sc_hd__fill_"
SEAM_PREFIX  = "seam_"
PLATFORM_MK  = "platform/config.mk"

# Distances within this many microns count as equal, so that a tie goes to
# the first row and the least x whatever the rounding of the arithmetic.
TIE = 1e-9

# Well of the top and bottom half of a row, by row orientation.
WELLS = {"N":  {"top": "nwell", "bottom": "pwell"},
         "FS": {"top": "pwell", "bottom": "nwell"}}
HALVES = ("nwell", "pwell")


class BlockError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name:   str
    line:   int
    x:      int
    y:      int
    orient: str
    count:  int
    step:   int

    @property
    def end(self):
        return self.x + self.count * self.step


@dataclass(frozen=True)
class Component:
    name:   str
    master: str
    line:   int
    x:      int = None
    y:      int = None


@dataclass(frozen=True)
class Design:
    path:       pathlib.Path
    units:      int
    rows:       tuple
    components: tuple


@dataclass(frozen=True)
class TapDistance:
    distance: float
    row:      str
    well:     str
    x:        float


# ----------------------------------------------------------------------------
# DEF reading
# ----------------------------------------------------------------------------
UNITS_LINE     = re.compile(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;")
ROW_LINE       = re.compile(r"ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)\s+BY\s+(\d+)"
                            r"\s+STEP\s+(-?\d+)\s+(-?\d+)(\s+\+.*)?\s*;")
COMPONENTS_LINE = re.compile(r"COMPONENTS\s+(\d+)\s*;")
COMPONENT      = re.compile(r"-\s+(\S+)\s+(\S+)((?:\s+\+.*)?)\s*;")
PLACEMENT_WORD = re.compile(r"\+\s*(FIXED|PLACED|COVER)\b")
PLACEMENT      = re.compile(r"\+\s*(?:FIXED|PLACED|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\w+")


def component_section(def_path, lines, header):
    """Components of the section opened at line index header, and the index of its END line."""
    components, text, first = [], None, None
    for index in range(header + 1, len(lines)):
        line = lines[index].strip()
        if text is None:
            if not line:
                continue
            if line.startswith("END COMPONENTS"):
                return components, index
            first, text = index + 1, line
        else:
            text += " " + line
        if text.endswith(";"):
            components.append(read_component(def_path, first, text))
            text = None
    if text is not None:
        read_component(def_path, first, text)
    raise BlockError(f"{def_path}:{header + 1}: COMPONENTS section has no END COMPONENTS")


def read_def(def_path):
    """Units, rows and components of a DEF file."""
    def_path = pathlib.Path(def_path)
    try:
        lines = def_path.read_text().splitlines()
    except FileNotFoundError:
        raise BlockError(f"{def_path}: file not found") from None

    units, rows, components = None, [], []
    index = 0
    while index < len(lines):
        line = lines[index].strip()
        number = index + 1

        if line.startswith("UNITS "):
            match = UNITS_LINE.fullmatch(line)
            if not match or int(match.group(1)) == 0:
                raise BlockError(f"{def_path}:{number}: unreadable UNITS line: {line}")
            units = int(match.group(1))

        elif line.startswith("ROW ") or line == "ROW":
            match = ROW_LINE.fullmatch(line)
            if not match:
                raise BlockError(f"{def_path}:{number}: unreadable ROW line: {line}")
            name, _, x, y, orient, count, rows_up, step, step_up, _ = match.groups()
            if int(rows_up) != 1 or int(step_up) != 0 or int(count) < 1 or int(step) <= 0:
                raise BlockError(f"{def_path}:{number}: row {name} is not one row of sites "
                                 f"(DO n BY 1 STEP s 0): {line}")
            rows.append(Row(name, number, int(x), int(y), orient, int(count), int(step)))

        elif line.startswith("COMPONENTS"):
            header = COMPONENTS_LINE.fullmatch(line)
            if not header:
                raise BlockError(f"{def_path}:{number}: unreadable COMPONENTS line: {line}")
            section, index = component_section(def_path, lines, index)
            if int(header.group(1)) != len(section):
                raise BlockError(f"{def_path}:{number}: COMPONENTS declares {header.group(1)} "
                                 f"components and the section holds {len(section)}")
            components += section

        index += 1

    if units is None:
        raise BlockError(f"{def_path}: no UNITS DISTANCE MICRONS line")
    return Design(def_path, units, tuple(rows), tuple(components))


def read_component(def_path, number, text):
    match = COMPONENT.fullmatch(text)

    # A statement that runs into the next one has lost its semicolon.
    if not match or re.search(r"\s-\s", match.group(3)):
        raise BlockError(f"{def_path}:{number}: unreadable component: {text}")
    name, master, options = match.groups()
    if not PLACEMENT_WORD.search(options):
        return Component(name, master, number)
    placed = PLACEMENT.search(options)
    if not placed:
        raise BlockError(f"{def_path}:{number}: unreadable placement of {name}: {text}")
    return Component(name, master, number, int(placed.group(1)), int(placed.group(2)))


# ----------------------------------------------------------------------------
# Tap distance
# ----------------------------------------------------------------------------
def farthest(taps, start, end):
    """Greatest over x in [start, end] of the least distance to a tap; (distance, x).

    Each tap is (centre x, vertical offset). The distance to one tap is convex
    in x, so wherever one tap is the nearest the distance peaks at an end of
    that stretch: a row end or a point where two taps are equally near.
    """
    nearest = {}
    for centre, offset in taps:
        nearest[centre] = min(offset, nearest.get(centre, offset))
    taps = sorted(nearest.items())

    points = {start, end}
    for (first, first_offset), (second, second_offset) in combinations(taps, 2):
        x = ((second ** 2 + second_offset ** 2 - first ** 2 - first_offset ** 2)
             / (2 * (second - first)))
        if start < x < end:
            points.add(x)

    worst = None
    for x in sorted(points):
        distance = min(math.hypot(x - centre, offset) for centre, offset in taps)
        if worst is None or distance > worst[0] + TIE:
            worst = (distance, x)
    return worst


def neighbours(design, row, height):
    """Rows abutting the top and bottom edge of a row."""
    found = {"top": None, "bottom": None}
    for other in design.rows:
        if other is row or other.end <= row.x or row.end <= other.x:
            continue
        offset = other.y - row.y
        if abs(offset) < height:
            raise BlockError(f"{design.path}:{other.line}: rows {row.name} and {other.name} overlap")
        if abs(offset) != height:
            continue
        if (other.x, other.end) != (row.x, row.end):
            raise BlockError(f"{design.path}:{other.line}: rows {row.name} and {other.name} abut "
                             f"with different spans")
        found["top" if offset > 0 else "bottom"] = other
    return found


def tap_centres(design, tap_master, tap_width):
    """Tap centre x in microns for each row name."""
    taps = [component for component in design.components if component.master == tap_master]
    if not taps:
        raise BlockError(f"{design.path}: no {tap_master} component")

    width = tap_width * design.units
    centres = {row.name: [] for row in design.rows}
    for tap in taps:
        if tap.x is None:
            raise BlockError(f"{design.path}:{tap.line}: tap {tap.name} is not placed")
        row = next((row for row in design.rows
                    if row.y == tap.y and row.x <= tap.x and tap.x + width <= row.end + TIE), None)
        if row is None:
            raise BlockError(f"{design.path}:{tap.line}: tap {tap.name} at "
                             f"({tap.x / design.units:g}, {tap.y / design.units:g}) um lies in no row")
        centres[row.name].append(tap.x / design.units + tap_width / 2)
    return centres


def tap_distances(def_path, tap_master=TAP_MASTER, tap_width=TAP_WIDTH, row_height=ROW_HEIGHT):
    """Farthest point from a tap in each row half, rows in DEF order, nwell before pwell."""
    design = read_def(def_path)
    if not design.rows:
        raise BlockError(f"{design.path}: no ROW line")
    height = round(row_height * design.units)

    for row in design.rows:
        if row.orient not in WELLS:
            raise BlockError(f"{design.path}:{row.line}: row {row.name} has orientation {row.orient}; "
                             f"only N and FS rows are read")
    centres = tap_centres(design, tap_master, tap_width)

    results = []
    for row in design.rows:
        abutting = neighbours(design, row, height)
        above = abutting["top"]
        if above is not None and WELLS[row.orient]["top"] != WELLS[above.orient]["bottom"]:
            raise BlockError(f"{design.path}:{above.line}: rows {row.name} ({row.orient}) and "
                             f"{above.name} ({above.orient}) put {WELLS[row.orient]['top']} and "
                             f"{WELLS[above.orient]['bottom']} at their shared edge")

        # The farthest point of a half is taken h/2 from the centre line of its
        # own row's taps and h from that of the abutting row's taps.
        for well in HALVES:
            edge = next(edge for edge, name in WELLS[row.orient].items() if name == well)
            taps = [(centre, row_height / 2) for centre in centres[row.name]]
            if abutting[edge] is not None:
                taps += [(centre, row_height) for centre in centres[abutting[edge].name]]
            if not taps:
                raise BlockError(f"{design.path}:{row.line}: row {row.name} {well} half has no tap "
                                 f"in its own row or the row abutting it")
            distance, x = farthest(taps, row.x / design.units, row.end / design.units)
            results.append(TapDistance(distance, row.name, well, x))
    return results


def worst_tap_distance(def_path, tap_master=TAP_MASTER, tap_width=TAP_WIDTH, row_height=ROW_HEIGHT):
    """The row half farthest from a tap; a tie goes to the first in DEF order."""
    worst = None
    for result in tap_distances(def_path, tap_master, tap_width, row_height):
        if worst is None or result.distance > worst.distance + TIE:
            worst = result
    return worst


def check_taps(def_path, limit=LATCH_UP, tap_master=TAP_MASTER, tap_width=TAP_WIDTH,
               row_height=ROW_HEIGHT):
    """Raise when a point of a well lies more than limit um from a tap."""
    worst = worst_tap_distance(def_path, tap_master, tap_width, row_height)
    if worst.distance > limit:
        raise BlockError(f"{def_path}: a point of the {worst.well} of row {worst.row} at "
                         f"x = {worst.x:.2f} um lies {worst.distance:.2f} um from the nearest tap, "
                         f"more than {limit:g} um")
    return worst


# ----------------------------------------------------------------------------
# Flow files
# ----------------------------------------------------------------------------
REPORT_KEYS = ("finish__design__die__area", "finish__design__core__area",
               "finish__design__instance__area__stdcell", "finish__design__instance__utilization")
ROUTE_KEYS  = ("detailedroute__route__wirelength", "detailedroute__route__drc_errors")
CHECKS      = ("setup", "hold")

CORNER_LINE = re.compile(r"corner\s+(\S+)\s+check\s+(\S+)")
GROUP_HEAD  = re.compile(r"Group\s+Slack")
DASHES      = re.compile(r"-+")
GROUP_LINE  = re.compile(r"(\S+)\s+(\S+)")
RUNTIME     = re.compile(r"(flow_seconds|cores)\s*=\s*(\S+)")
CORNERS_MK  = re.compile(r"(?:export\s+)?CORNERS\s*[:?]?=\s*(.*)")


def read_metrics(path, keys):
    """Numbers under keys of a flow metrics JSON file."""
    path = pathlib.Path(path)
    try:
        metrics = json.loads(path.read_text())
    except FileNotFoundError:
        raise BlockError(f"{path}: file not found") from None
    except json.JSONDecodeError as error:
        raise BlockError(f"{path}:{error.lineno}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise BlockError(f"{path}: not a JSON object")

    values = {}
    for key in keys:
        if key not in metrics:
            raise BlockError(f"{path}: no key {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BlockError(f"{path}: {key} is {value!r}, not a number")
        values[key] = value
    return values


def read_corner_slacks(path, corners):
    """Least slack over the groups of each corner and check, as {(corner, check): ns}."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BlockError(f"{path}: file not found") from None

    sections = {}
    key, started, stage = None, None, None

    def close():
        if key is not None and stage != "groups":
            raise BlockError(f"{path}:{started}: corner {key[0]} check {key[1]} has no group line")

    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        heading = CORNER_LINE.fullmatch(text)
        if heading:
            close()
            key, started, stage = heading.groups(), number, "corner"
            if key[1] not in CHECKS:
                raise BlockError(f"{path}:{number}: check {key[1]} is neither setup nor hold")
            if key in sections:
                raise BlockError(f"{path}:{number}: corner {key[0]} check {key[1]} appears twice")
            sections[key] = None
        elif key is None:
            raise BlockError(f"{path}:{number}: line before the first corner line: {text}")
        elif stage == "corner" and GROUP_HEAD.fullmatch(text):
            stage = "head"
        elif stage == "head" and DASHES.fullmatch(text):
            stage = "dashes"
        elif stage in ("dashes", "groups") and GROUP_LINE.fullmatch(text):
            group, value = GROUP_LINE.fullmatch(text).groups()
            try:
                slack = float(value)
            except ValueError:
                raise BlockError(f"{path}:{number}: slack {value!r} of group {group} is not a number") from None
            if not math.isfinite(slack):
                raise BlockError(f"{path}:{number}: slack {value!r} of group {group} is not finite")
            least = sections[key]
            sections[key] = slack if least is None else min(least, slack)
            stage = "groups"
        else:
            raise BlockError(f"{path}:{number}: unreadable line in corner {key[0]} check {key[1]}: {text}")
    close()

    for corner, check in sections:
        if corner not in corners:
            raise BlockError(f"{path}: corner {corner} is not one of the platform's corners "
                             f"({', '.join(corners)})")
    for corner in corners:
        for check in CHECKS:
            if (corner, check) not in sections:
                raise BlockError(f"{path}: no section for corner {corner} check {check}")
    return {(corner, check): sections[(corner, check)] for corner in corners for check in CHECKS}


def read_runtime(path):
    """Flow wall time in seconds and the cores it ran on, from runtime.txt."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BlockError(f"{path}: file not found") from None

    values = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        match = RUNTIME.fullmatch(text)
        try:
            value = float(match.group(2)) if match else None
        except ValueError:
            value = None
        if value is None or not math.isfinite(value) or value < 0 or match.group(1) in values:
            raise BlockError(f"{path}:{number}: unreadable runtime line: {text}")
        values[match.group(1)] = value

    for key in ("flow_seconds", "cores"):
        if key not in values:
            raise BlockError(f"{path}: no {key} line")
    if values["cores"] < 1 or values["cores"] != int(values["cores"]):
        raise BlockError(f"{path}: cores must be a whole number of at least 1")
    return values["flow_seconds"], int(values["cores"])


def read_corners(config_path):
    """Corner names of the platform's CORNERS line."""
    config_path = pathlib.Path(config_path)
    try:
        lines = config_path.read_text().splitlines()
    except FileNotFoundError:
        raise BlockError(f"{config_path}: file not found") from None
    for line in lines:
        match = CORNERS_MK.fullmatch(line.strip())
        if match and match.group(1).split():
            return match.group(1).split()
    raise BlockError(f"{config_path}: no CORNERS line")


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def kind(master, tap_master=TAP_MASTER):
    if master == tap_master:
        return "kit tap"
    if master.startswith(FILL_PREFIX):
        return "kit fill"
    if master.startswith(SEAM_PREFIX):
        return "seam cell"
    return "other"


KIND_ORDER = ("seam cell", "kit tap", "kit fill", "other")


def table_lines(heads, rows):
    lines = ["| " + " | ".join(heads) + " |", "|" + "|".join("---" for _ in heads) + "|"]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def instance_rows(design):
    counts = {}
    for component in design.components:
        counts[component.master] = counts.get(component.master, 0) + 1
    masters = sorted(counts, key=lambda master: (KIND_ORDER.index(kind(master)), master))
    rows = [[master, kind(master), str(counts[master])] for master in masters]
    return rows + [["all", "", str(len(design.components))]]


def report_text(block, command, platform_config=PLATFORM_MK):
    """Markdown report of one routed block folder."""
    block = pathlib.Path(block)
    name = block.name
    def_path = block / "results" / "6_final.def"

    design = read_def(def_path)
    taps = worst_tap_distance(def_path)
    areas = read_metrics(block / "logs" / "6_report.json", REPORT_KEYS)
    route = read_metrics(block / "logs" / "5_2_route.json", ROUTE_KEYS)
    corners = read_corners(platform_config)
    slacks = read_corner_slacks(block / "reports" / "6_corners.rpt", corners)
    seconds, cores = read_runtime(block / "runtime.txt")

    lines = [f"# {name} routed block", ""]

    lines += ["## 1. Block", "",
              f"{name} was placed and routed by OpenROAD-flow-scripts on the seam platform in "
              f"platform/. `make blocks` ran the flow into {block}/ in {seconds:.1f} s "
              f"on {cores} cores, as its runtime.txt records. This report was written from that run by `{command}`.", "",
              "The final DEF holds the instances counted by master in the table below.", ""]
    lines += table_lines(["Master", "Kind", "Instances"], instance_rows(design)) + [""]

    lines += ["## 2. Area", "",
              "The areas below are those of the flow's final report (logs/6_report.json).", ""]
    lines += table_lines(["Figure", "Value"], [
        ["Die area",            f"{areas['finish__design__die__area']:.2f} um2"],
        ["Core area",           f"{areas['finish__design__core__area']:.2f} um2"],
        ["Standard cell area",  f"{areas['finish__design__instance__area__stdcell']:.2f} um2"],
        ["Utilisation of core", f"{100 * areas['finish__design__instance__utilization']:.2f} %"]]) + [""]

    lines += ["## 3. Routing", "",
              "Detailed routing gave the wire length and violation count below (logs/5_2_route.json).", ""]
    lines += table_lines(["Figure", "Value"], [
        ["Wire length", f"{route['detailedroute__route__wirelength']:g} um"],
        ["DRC errors",  f"{route['detailedroute__route__drc_errors']:g}"]]) + [""]

    lines += ["## 4. Timing", "",
              "The slack below is OpenSTA's, on the flow's global-route parasitic estimate, at each "
              "corner of the platform (reports/6_corners.rpt). Each entry is the least over the path "
              "groups, and times are in ns.", ""]
    lines += table_lines(["Corner", "Setup slack (ns)", "Hold slack (ns)"],
                         [[corner, f"{slacks[(corner, 'setup')]:.2f}", f"{slacks[(corner, 'hold')]:.2f}"]
                          for corner in corners]) + [""]

    verdict = "within" if taps.distance <= LATCH_UP else "beyond"
    lines += ["## 5. Well taps", "",
              f"The taps are the kit's {TAP_MASTER}. seam.blocks measured each half row of well "
              f"in the final DEF to the centres of the taps in its own row, taken half a row height "
              f"away, and in the row sharing that well, taken a whole row height away. The farthest "
              f"point, given below, is {verdict} the project's latch-up distance of {LATCH_UP:g} um.", ""]
    lines += table_lines(["Distance (um)", "Row", "Well", "x (um)", "Limit (um)"],
                         [[f"{taps.distance:.2f}", taps.row, taps.well, f"{taps.x:.2f}",
                           f"{LATCH_UP:g}"]]) + [""]

    return "\n".join(lines)


def report(block, out_path, platform_config=PLATFORM_MK, command=None):
    """Write the report of a block folder; return its text."""
    command = command or f"python -m {GENERATOR} report --block {block} --out {out_path}"
    text = report_text(block, command, platform_config)
    out_path = pathlib.Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return text


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    commands = parser.add_subparsers(dest="command", required=True)

    written = commands.add_parser("report", help="Markdown report of a routed block folder")
    written.add_argument("--block", required=True)
    written.add_argument("--out",   required=True)
    written.add_argument("--platform-config", default=PLATFORM_MK)

    measured = commands.add_parser("taps", help="fail when a well point is beyond the limit from a tap")
    measured.add_argument("--def",   dest="def_path", required=True)
    measured.add_argument("--limit", type=float, default=LATCH_UP)
    options = parser.parse_args(argv)

    try:
        if options.command == "report":
            command = f"python -m {GENERATOR} report --block {options.block} --out {options.out}"
            if options.platform_config != PLATFORM_MK:
                command += f" --platform-config {options.platform_config}"
            report(options.block, options.out, options.platform_config, command)
        else:
            worst = check_taps(options.def_path, options.limit)
            print(f"{options.def_path}: farthest well point {worst.distance:.2f} um from a tap "
                  f"({worst.row} {worst.well} at x = {worst.x:.2f} um), limit {options.limit:g} um")
    except BlockError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    return 0
