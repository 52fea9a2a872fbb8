# ----------------------------------------------------------------------------
# drawn.py  library devices swept at drawn sizes
# ----------------------------------------------------------------------------
import math
import re

from seam.spice import bins

DEVICES = {
    # device           on: drain gate source bulk      off: drain gate source bulk
    "nfet_01v8_lvt":  (("supply", "supply", "0", "0"), ("supply", "0", "0", "0")),
    "pfet_01v8":      (("0", "0", "supply", "supply"), ("0", "supply", "supply", "supply")),
}

# The length sweep runs at the least width and the width sweep at the least
# length, both edges that no other bin meets, so that each sweep crosses only
# the edges of its own size.
LENGTH_SPAN_NM   = (150, 250)
LENGTH_STEP_NM   = 10
WIDTH_POINTS_NM  = (420, 450, 500, 600, 700, 800, 900, 1000)
WIDTH_SPAN_NM    = (420, 1000)
LEAST_WIDTH_NM   = 420
LEAST_LENGTH_NM  = 150
EDGE_OFFSET_NM   = 1

VALUE = re.compile(r"^@m\.(x\w+)\.msky130_fd_pr__(\w+)\[(id|vth)\]\s*=\s*(\S+)$")
DONE  = "drawn done"


class DrawnError(Exception):
    pass


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------
def edges_within(edges, span):
    low, high = span
    return sorted({edge for device in edges.values() for edge in device if low <= edge <= high})


def length_points(edges):
    """Lengths in nm: the span in 10 nm steps and 1 nm either side of each edge in it."""
    low, high = LENGTH_SPAN_NM
    points = set(range(low, high + 1, LENGTH_STEP_NM))
    for edge in edges_within({device: values["l"] for device, values in edges.items()}, LENGTH_SPAN_NM):
        points |= {edge - EDGE_OFFSET_NM, edge, edge + EDGE_OFFSET_NM}
    return sorted(points)


def width_points(edges):
    """Finger widths in nm, with 1 nm either side of each edge in the span."""
    points = set(WIDTH_POINTS_NM)
    for edge in edges_within({device: values["w"] for device, values in edges.items()}, WIDTH_SPAN_NM):
        points |= {edge - EDGE_OFFSET_NM, edge, edge + EDGE_OFFSET_NM}
    return sorted(points)


def points(edges):
    """Every (sweep, L, W) point in nm, each device drawing all of them."""
    lengths = [("length", length, LEAST_WIDTH_NM) for length in length_points(edges)]
    widths = [("width", LEAST_LENGTH_NM, width) for width in width_points(edges)]
    return lengths + widths


def sizes(edges):
    """The distinct (L, W) points of both sweeps, in sweep order."""
    return list(dict.fromkeys((length, width) for _, length, width in points(edges)))


def instance(device, state, length, width):
    return f"x{device.split('_')[0]}_{state}_l{length}_w{width}"


def um(nm):
    return f"{nm / 1000:g}"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def deck(models, temperature, vdd, edges):
    """One operating point of every device at every point, sizes written out."""
    lines = [
        "seam drawn device sweep",
        "*======== drawn.sp  library devices at drawn sizes, written by devices/study.py ========",
        models,
        f".temp {temperature}",
        "",
        f"vsupply  supply  0  {vdd}",
        "",
    ]
    seen = []
    for device, terminals in DEVICES.items():
        lines.append(f"*-------- {device} " + "-" * (70 - len(device)))
        for length, width in sizes(edges):
            for state, nodes in zip(("on", "off"), terminals):
                name = instance(device, state, length, width)
                seen.append(name)
                lines.append(f"{name}  {'  '.join(nodes)}  sky130_fd_pr__{device}  w={um(width)}  l={um(length)}")
        lines.append("")

    lines += [".control", "set num_threads = 1", "set numdgt = 10", "op"]
    for name in seen:
        device = next(device for device in DEVICES if name.startswith(f"x{device.split('_')[0]}_"))
        values = ("id", "vth") if "_on_" in name else ("id",)
        for value in values:
            lines.append(f"print @m.{name}.msky130_fd_pr__{device}[{value}]")
    lines += [f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def parse(text, edges):
    """{device: {(L, W): {"on": A, "off": A, "vth": V}}} from a session's output."""
    expected = {}
    for device in DEVICES:
        for length, width in sizes(edges):
            expected[instance(device, "on", length, width), "id"] = (device, length, width, "on")
            expected[instance(device, "on", length, width), "vth"] = (device, length, width, "vth")
            expected[instance(device, "off", length, width), "id"] = (device, length, width, "off")

    found = {}
    done = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if re.search(r"\berror\b", line, flags=re.IGNORECASE):
            raise DrawnError(f"line {number}: ngspice reports an error: {line}")
        if line == DONE:
            if done:
                raise DrawnError(f"line {number}: '{DONE}' printed twice")
            done = True
            continue
        if not line.startswith("@m."):
            continue
        match = VALUE.match(line)
        if not match:
            raise DrawnError(f"line {number}: unparsed value line: {line}")
        name, device, value, text_value = match.groups()
        key = (name, value)
        if key not in expected or expected[key][0] != device:
            raise DrawnError(f"line {number}: no point {name} [{value}] in the deck")
        if key in found:
            raise DrawnError(f"line {number}: {name} [{value}] printed twice")
        try:
            number_value = float(text_value)
        except ValueError:
            raise DrawnError(f"line {number}: {name} [{value}] is not a number ({text_value!r})") from None
        if not math.isfinite(number_value):
            raise DrawnError(f"line {number}: {name} [{value}] is not finite ({text_value!r})")
        found[key] = number_value

    if not done:
        raise DrawnError(f"the session did not reach '{DONE}'")
    missing = [f"{name} [{value}]" for name, value in expected if (name, value) not in found]
    if missing:
        raise DrawnError(f"{len(missing)} values missing, first {missing[0]}")

    result = {device: {} for device in DEVICES}
    for key, (device, length, width, figure) in expected.items():
        value = found[key]
        if figure in ("on", "off"):
            value = abs(value)
            if value <= 0:
                raise DrawnError(f"{device} at L = {length} nm, W = {width} nm: {figure}-current is zero")
        result[device].setdefault((length, width), {})[figure] = value
    for device, rows in result.items():
        for (length, width), row in rows.items():
            if row["off"] >= row["on"]:
                raise DrawnError(f"{device} at L = {length} nm, W = {width} nm: off-current {row['off']:.4g} A "
                                 f"is not below on-current {row['on']:.4g} A")
    return result


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def edge_rows(sweeps, edges):
    """On-current 1 nm below, at and 1 nm above each swept shared edge.

    sweeps maps a setting to the parsed output of one session. A length
    edge is read on the length sweep and a width edge on the width sweep.
    """
    rows = []
    for device, values in edges.items():
        for dimension, sweep_span, fixed in (("l", LENGTH_SPAN_NM, LEAST_WIDTH_NM),
                                              ("w", WIDTH_SPAN_NM, LEAST_LENGTH_NM)):
            low, high = sweep_span
            for edge in values[dimension]:
                if not low <= edge <= high:
                    continue
                row = {"device": device, "dimension": dimension, "edge_nm": edge, "currents": {}}
                for setting, result in sweeps.items():
                    currents = []
                    for size in (edge - EDGE_OFFSET_NM, edge, edge + EDGE_OFFSET_NM):
                        point = (size, fixed) if dimension == "l" else (fixed, size)
                        if point not in result[device]:
                            raise DrawnError(f"{setting}: no {device} point at L, W = {point} nm")
                        currents.append(result[device][point]["on"])
                    row["currents"][setting] = currents
                rows.append(row)
    return rows


def step(currents):
    """Relative change of on-current across an edge, from 1 nm below to 1 nm above."""
    below, _, above = currents
    return above / below - 1


def allowed_lengths(edges, device):
    """Swept lengths in 10 nm steps that keep the least distance from every shared edge."""
    low, high = LENGTH_SPAN_NM
    return [length for length in range(low, high + 1, LENGTH_STEP_NM)
            if bins.allowed(device, length, LEAST_WIDTH_NM, edges)]
