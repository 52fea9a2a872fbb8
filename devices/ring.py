# ----------------------------------------------------------------------------
# ring.py  inverter ring candidates, figures and size choice
# ----------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

from seam.spice import bins
from tech import rules, templates

BENCH  = Path(__file__).with_name("ring.sp")
STAGES = 5

# Diffusion depth, from the gate edge, of a contacted outer side, and each
# finger's half of a shared inner gap at the least pitch.
CONTACTED_DEPTH_NM = rules.LICON_SPACE_GATE + rules.LICON_SIZE + rules.DIFF_ENCLOSE_LICON
SHARED_DEPTH_NM    = rules.LICON_SIZE // 2 + rules.LICON_SPACE_GATE

# ---------------------------------------------------------------- candidates ----
# The nfet stays at the least width the model has, because it is the stronger
# device at both corners; the pfet is swept in one or two fingers.
NFET_WIDTH_NM   = 420
PFET_LENGTH_NM  = 150
PFET_WIDTHS_NM  = (420, 450, 500, 520, 545, 555, 600, 700, 800, 995)
PFET_FINGERS    = (1, 2)

# Transient length per corner, about four periods of the slowest candidate
# and the largest step a thousandth of it.
RUN_LENGTH = {"tt_027C_0v50": 4e-6, "ss_n40C_0v45": 1e-3}
STEP_SHARE = 1000


class RingError(Exception):
    pass


@dataclass(frozen=True)
class Inverter:
    nfet_length: int
    nfet_width:  int
    pfet_length: int
    pfet_width:  int
    pfet_fingers: int

    @property
    def label(self):
        return (f"n{self.nfet_width}-{self.nfet_length}_"
                f"p{self.pfet_fingers}x{self.pfet_width}-{self.pfet_length}")

    @property
    def columns(self):
        """Placement columns of the stage: its longest finger or its fingers side by side."""
        return max(templates.finger_columns(self.nfet_length),
                   self.pfet_fingers * templates.finger_columns(self.pfet_length))


# Sizes of seam_inv_1 as drawn before the device study moved off the bin edges.
PREVIOUS = Inverter(180, 425, 150, 1000, 1)


def candidates(nfet_lengths, edges):
    """Every inverter of the swept sizes that keeps clear of the shared edges."""
    found = []
    for length in nfet_lengths:
        for width in PFET_WIDTHS_NM:
            for fingers in PFET_FINGERS:
                inverter = Inverter(length, NFET_WIDTH_NM, PFET_LENGTH_NM, width, fingers)
                if (bins.allowed("nfet_01v8_lvt", length, NFET_WIDTH_NM, edges)
                        and bins.allowed("pfet_01v8", PFET_LENGTH_NM, width, edges)):
                    found.append(inverter)
    if not found:
        raise RingError("no inverter of the swept sizes keeps clear of the shared edges")
    return found


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def um(nm):
    return f"{nm / 1000:g}"


def area(width, depth):
    return f"{width * depth / 1e6:.5g}"


def perimeter(width, depth, sides):
    return f"{(sides * width + 2 * depth) / 1000:.5g}"


def stage_devices(inverter):
    """Instance lines of one stage, diffusion written out as the templates draw it."""
    width, length = inverter.nfet_width, inverter.nfet_length
    outer = (area(width, CONTACTED_DEPTH_NM), perimeter(width, CONTACTED_DEPTH_NM, 2))
    lines = [f"xn0  Y  A  VGND  VNB  sky130_fd_pr__nfet_01v8_lvt  w={um(width)}  l={um(length)}  "
             f"ad={outer[0]}  as={outer[0]}  pd={outer[1]}  ps={outer[1]}"]

    width, length = inverter.pfet_width, inverter.pfet_length
    outer = (area(width, CONTACTED_DEPTH_NM), perimeter(width, CONTACTED_DEPTH_NM, 2))
    shared = (area(width, SHARED_DEPTH_NM), perimeter(width, SHARED_DEPTH_NM, 1))
    drain = outer if inverter.pfet_fingers == 1 else shared
    for finger in range(inverter.pfet_fingers):
        lines.append(f"xp{finger}  Y  A  VPWR  VPB  sky130_fd_pr__pfet_01v8  w={um(width)}  l={um(length)}  "
                     f"ad={drain[0]}  as={outer[0]}  pd={drain[1]}  ps={outer[1]}")
    return lines


def render(text, inverter, models, temperature, vdd, run_length, share=STEP_SHARE):
    """The bench with one inverter, corner, model deck and largest step filled in."""
    substitutions = [
        (r"^\.lib\s+\S+\s+\w+[ \t]*$",               models),
        (r"^\.temp\s+\S+[ \t]*$",                    f".temp {temperature}"),
        (r"^\.param\s+corner_vdd\s*=.*$",            f".param    corner_vdd    = {vdd}"),
        (r"^\.csparam\s+run_length\s*=.*$",          f".csparam  run_length    = {run_length:g}"),
        (r"^let step = run_length/\d+[ \t]*$",         f"let step = run_length/{share}"),
        (r"^x[np]\d+\s.*\n(?:x[np]\d+\s.*\n)*",      "\n".join(stage_devices(inverter)) + "\n"),
    ]
    for pattern, replacement in substitutions:
        text, count = re.subn(pattern, lambda match: replacement, text, flags=re.MULTILINE)
        if count != 1:
            raise RingError(f"{BENCH.name} has {count} places matching {pattern!r}, expected one")
    return text


def wiring(text):
    """The wiring capacitors of the bench's stage, as {(net, net): farads}."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("Cw"):
            continue
        if len(fields) != 4:
            raise RingError(f"{BENCH.name}: capacitor line '{line}' is not name, two nets, value")
        try:
            value = float(fields[3])
        except ValueError:
            raise RingError(f"{BENCH.name}: capacitor value {fields[3]!r} is not a number") from None
        found[tuple(sorted(fields[1:3]))] = found.get(tuple(sorted(fields[1:3])), 0.0) + value
    if not found:
        raise RingError(f"{BENCH.name}: the stage has no wiring capacitor")
    return found


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def parse(text):
    """Period and energy of one ring run, in s and J a cycle for the whole ring."""
    values = {}
    marked = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if re.search(r"\berror\b|\bfailed\b", line, flags=re.IGNORECASE):
            raise RingError(f"line {number}: ngspice reports a failure: {line}")
        if line == "ring measured":
            if marked:
                raise RingError(f"line {number}: 'ring measured' printed twice")
            marked = True
            continue
        match = re.fullmatch(r"(period|energy)\s*=\s*(\S+)", line)
        if match and marked:
            name, text_value = match.groups()
            if name in values:
                raise RingError(f"line {number}: {name} printed twice")
            try:
                value = float(text_value)
            except ValueError:
                raise RingError(f"line {number}: {name} is not a number ({text_value!r})") from None
            if not math.isfinite(value) or value <= 0:
                raise RingError(f"line {number}: {name} is not a positive number ({text_value!r})")
            values[name] = value
    if not marked:
        raise RingError("the run did not reach 'ring measured'")
    missing = [name for name in ("period", "energy") if name not in values]
    if missing:
        raise RingError(f"the run printed no {' or '.join(missing)}")
    return values["period"], values["energy"]


def stage_figures(period, energy):
    """Stage delay (s) and energy a cycle of one stage (J)."""
    return {"stage_delay_s": period / (2 * STAGES), "energy_j": energy / STAGES}


# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------
def figure(inverter, corners):
    """Columns times the geometric mean over corners of stage delay times energy, in ns fJ."""
    if not corners:
        raise RingError(f"{inverter.label}: no corner to take the figure over")
    products = []
    for corner, values in corners.items():
        product = values["stage_delay_s"] * 1e9 * values["energy_j"] * 1e15
        if not math.isfinite(product) or product <= 0:
            raise RingError(f"{inverter.label} at {corner}: stage delay and energy must be positive")
        products.append(product)
    return inverter.columns * math.prod(products) ** (1 / len(products))


def ranked(results):
    """(figure, inverter) of every candidate, least figure first."""
    if not results:
        raise RingError("no candidate to choose from")
    corners = {frozenset(values) for values in results.values()}
    if len(corners) != 1:
        raise RingError("the candidates were not all run at the same corners")
    return sorted(((figure(inverter, values), inverter) for inverter, values in results.items()),
                  key=lambda pair: (pair[0], pair[1].label))


def choose(results):
    """The inverter of least figure; equal least figures leave the choice undecided."""
    order = ranked(results)
    best = order[0][0]
    tied = [inverter.label for value, inverter in order if value == best]
    if len(tied) > 1:
        raise RingError(f"undecided: {' and '.join(tied)} have the same figure {best:.6g}")
    return order[0][1]
