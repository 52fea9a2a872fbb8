# ----------------------------------------------------------------------------
# benches.py  capture and setup decks of a candidate flop
# ----------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass

INPUTS = ("D", "SCD", "SCE")

# Q counts as right at a sample time when it lies within this share of VDD of
# the rail it should hold. A slow or half-written Q is then a wrong value.
RIGHT_SHARE = 0.10

# In the capture bench CLK rises at (k + 1/2) periods and falls half a period
# later. Inputs change 0.4 periods after a rising edge, so the next edge sees a setup
# of 0.6 periods, and Q is read 0.95 periods after each edge, after the
# falling edge too.
CHANGE_AFTER = 0.40
READ_AFTER   = 0.95

# Largest time step as a share of the input ramp. A fifth moved the nominal
# clock-to-Q of both candidates by under 1% against a twentieth.
STEPS_PER_RAMP = 5


class BenchError(Exception):
    pass


class StoreError(BenchError):
    """Q does not hold the value that the first edge of a setup run stores."""


@dataclass(frozen=True)
class Timing:
    period: float
    ramp:   float
    load:   float

    def scaled(self, factor):
        return Timing(self.period * factor, self.ramp * factor, self.load)


# ----------------------------------------------------------------------------
# Pattern sequence
# ----------------------------------------------------------------------------
def selected(pattern):
    d, scd, sce = pattern
    return scd if sce else d


def sequence():
    """Input patterns, one a cycle, meeting every pattern from both stored values.

    Each pattern (D, SCD, SCE) is an edge from the stored value to the value it
    selects, so an Euler circuit over the two stored values walks each of the
    sixteen pairs once. The first pattern sets the stored value to 0.
    """
    patterns = [(d, scd, sce) for sce in (0, 1) for scd in (0, 1) for d in (0, 1)]
    return [(0, 0, 0)] + walk_patterns(patterns)


def walk_patterns(patterns):
    """Euler circuit from stored value 0 through every (stored, pattern) pair."""
    unused = {stored: list(patterns) for stored in (0, 1)}
    path = []

    def visit(stored):
        while unused[stored]:
            pattern = unused[stored].pop(0)
            visit(selected(pattern))
            path.append((stored, pattern))

    visit(0)
    path.reverse()
    return [pattern for _, pattern in path]


def coverage(patterns):
    """(stored, pattern) pairs that a sequence meets after its first cycle."""
    pairs = set()
    for before, pattern in zip(patterns, patterns[1:]):
        pairs.add((selected(before), tuple(pattern)))
    return pairs


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def header(name, subcircuit, model_deck, options, temperature, timing, vdd):
    return [f"{name} flop study bench",
            f".include {model_deck}",
            f".include {subcircuit}",
            f".options {options}",
            f".temp {temperature:g}",
            f".param vdd = {vdd:g} period = {timing.period:.6g} ramp = {timing.ramp:.6g} "
            f"feedback = 1",
            "Vvpwr vpwr 0 {vdd}",
            "Vvgnd vgnd 0 0",
            "Vvnb vnb 0 0"]


def footer(name, timing, control=()):
    return [f"Xdut clk d scd sce vgnd vnb vpwr vpwr q {name}",
            f"Cload q 0 {timing.load:.6g}",
            *control,
            ".end"]


def clock():
    return ("Vclk clk 0 pulse(0 {vdd} {period/2-ramp/2} {ramp} {ramp} "
            "{period/2-ramp} {period})")


def capture_deck(name, subcircuit, model_deck, options, temperature, timing, vdd, patterns,
                 counted=False):
    """Every pattern of the sequence, one a cycle.

    With counted, the deck runs itself in batch mode: its control block reads
    Q at each read time and prints the count of wrong values as errors = N.
    """
    lines = header(name, subcircuit, model_deck, options, temperature, timing, vdd)
    lines.append(clock())
    for position, pin in enumerate(INPUTS):
        levels = [pattern[position] for pattern in patterns]
        points = [f"0 {{{levels[0]}*vdd}}"]
        for cycle in range(1, len(levels)):
            if levels[cycle] == levels[cycle - 1]:
                continue
            change = cycle - 1 + 0.5 + CHANGE_AFTER
            points.append(f"{{{change:g}*period-ramp/2}} {{{levels[cycle - 1]}*vdd}}")
            points.append(f"{{{change:g}*period+ramp/2}} {{{levels[cycle]}*vdd}}")
        lines.append(f"V{pin.lower()} {pin.lower()} 0 pwl({' '.join(points)})")
    control = counting_control(timing, vdd, patterns) if counted else ()
    lines += footer(name, timing, control)
    return "\n".join(lines) + "\n", capture_stop(len(patterns))


def counting_control(timing, vdd, patterns):
    step = timing.ramp / STEPS_PER_RAMP
    stop = capture_stop(len(patterns)) * timing.period
    lines = [".control",
             f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
             "let errors = 0"]
    for cycle, moment in enumerate(read_times(len(patterns))):
        expected = selected(patterns[cycle]) * vdd
        lines.append(f"meas tran q{cycle} find v(q) at={moment * timing.period:.9g}")
        lines.append(f"let errors = errors + (abs(q{cycle} - {expected:g}) gt "
                     f"{RIGHT_SHARE * vdd:.6g})")
    lines += ["echo errors = $&errors", ".endc"]
    return lines


def capture_stop(count):
    return count - 1 + 0.5 + READ_AFTER + 0.02


def read_times(count):
    """Times of Q reads, in periods, one per cycle."""
    return [cycle + 0.5 + READ_AFTER for cycle in range(count)]


SETUP_EDGE  = 1.5
SETUP_READ  = 1.95
SETUP_STOP  = 1.97

# CLK charge is taken over each ramp and this share of a period after it,
# which holds the local clock nodes' own edges.
CHARGE_TAIL = 0.1


def setup_deck(name, subcircuit, model_deck, options, temperature, timing, vdd):
    """One data edge before the second rising CLK edge, at the offset parameter.

    Each input pin goes from PIN_a to PIN_b (times VDD) with its 50% point
    offset seconds before the 50% point of the second rising edge, at 1.5
    periods. The first edge at 0.5 periods stores the PIN_a pattern.
    """
    lines = header(name, subcircuit, model_deck, options, temperature, timing, vdd)
    lines.append(".param offset = 0")
    lines.append(clock())
    for pin in INPUTS:
        node = pin.lower()
        lines.append(f".param {node}_a = 0 {node}_b = 0")
        lines.append(f"V{node} {node} 0 pwl(0 {{{node}_a*vdd}} "
                     f"{{{SETUP_EDGE:g}*period-offset-ramp/2}} {{{node}_a*vdd}} "
                     f"{{{SETUP_EDGE:g}*period-offset+ramp/2}} {{{node}_b*vdd}})")
    lines += footer(name, timing)
    return "\n".join(lines) + "\n", SETUP_STOP


def drive_deck(model_deck, options, temperature, vdd, lengths, widths):
    """The drive-1 inverter's nfet and pfet, each at VGS = VDS = VDD, for the period scaling."""
    lines = ["unit device drive for the flop study",
             f".include {model_deck}",
             f".options {options}",
             f".temp {temperature:g}",
             f".param vdd = {vdd:g}",
             "Vnfet dn 0 {vdd}",
             "Vpfet dp 0 {-vdd}",
             f"Xnfet dn dn 0 0 sky130_fd_pr__nfet_01v8_lvt w={widths['n']:g} l={lengths['n']:g}",
             f"Xpfet dp dp 0 0 sky130_fd_pr__pfet_01v8 w={widths['p']:g} l={lengths['p']:g}",
             ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def right(value, expected, vdd):
    if expected not in (0, 1):
        raise BenchError(f"expected value {expected!r} is neither 0 nor 1")
    return abs(value - expected * vdd) <= RIGHT_SHARE * vdd


# ----------------------------------------------------------------------------
# Setup cases
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class SetupCase:
    name:   str
    pin:    str
    before: dict
    after:  dict

    @property
    def stored_before(self):
        return selected(tuple(self.before[pin] for pin in INPUTS))

    @property
    def stored_after(self):
        return selected(tuple(self.after[pin] for pin in INPUTS))


def setup_case(name, pin, before, value):
    after = dict(before, **{pin: value})
    return SetupCase(name, pin, dict(before), after)


# D switches with SCD held at D's old value. SCE switches between the two
# data pairs, each in both directions (the second review's case 1).
SETUP_CASES = (
    setup_case("D rise",                  "D",   {"D": 0, "SCD": 0, "SCE": 0}, 1),
    setup_case("D fall",                  "D",   {"D": 1, "SCD": 1, "SCE": 0}, 0),
    setup_case("SCE rise, D 1 SCD 0",     "SCE", {"D": 1, "SCD": 0, "SCE": 0}, 1),
    setup_case("SCE rise, D 0 SCD 1",     "SCE", {"D": 0, "SCD": 1, "SCE": 0}, 1),
    setup_case("SCE fall, D 1 SCD 0",     "SCE", {"D": 1, "SCD": 0, "SCE": 1}, 0),
    setup_case("SCE fall, D 0 SCD 1",     "SCE", {"D": 0, "SCD": 1, "SCE": 1}, 0),
)


# ----------------------------------------------------------------------------
# Gate capacitance of a pin
# ----------------------------------------------------------------------------
def gate_deck(devices, pin, model_deck, options, temperature, vdd, lengths, fingers):
    """Every finger gated by pin, its gate at VDD/2 and the rest at its own rail.

    The control block prints, from the model's operating point, each
    finger's intrinsic gate capacitance cgg and its two overlap capacitances,
    which cgg leaves out, as 'cap NAME = VALUE'.
    """
    gated = [device for device in devices if device.gate == pin]
    if not gated:
        raise BenchError(f"no device is gated by {pin}")
    lines = [f"gate capacitance of {pin}",
             f".include {model_deck}",
             f".options {options}",
             f".temp {temperature:g}",
             f"Vgate gate 0 {vdd / 2:g}",
             f"Vrail rail 0 {vdd:g}"]
    probes = []
    for device in gated:
        count = fingers(device)
        width = round(device.width / count, 4)
        model = "sky130_fd_pr__nfet_01v8_lvt" if device.kind == "n" else "sky130_fd_pr__pfet_01v8"
        rail = "0" if device.kind == "n" else "rail"
        for finger in range(count):
            instance = f"x{device.name.lower()}_{finger}"
            lines.append(f"{instance} {rail} gate {rail} {rail} {model} w={width:g} "
                         f"l={lengths[device.kind]:g}")
            probes += [f"@m.{instance}.m{model}[{part}]" for part in ("cgg", "cgso", "cgdo")]
    lines += [".control", "op"]
    lines += [f"echo cap {probe} = $&{probe}" for probe in probes]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", probes


GATE_LINE = re.compile(r"^cap (\S+) = (\S+)\s*$", re.MULTILINE)


def read_gate_capacitance(text, probes):
    """Sum of the cap lines of a gate deck's output; every probe once."""
    found = {}
    for probe, value in GATE_LINE.findall(text):
        if probe in found:
            raise BenchError(f"capacitance {probe} printed twice")
        try:
            found[probe] = float(value)
        except ValueError:
            raise BenchError(f"capacitance {probe} is {value!r}, not a number") from None
    missing = [probe for probe in probes if probe not in found]
    if missing:
        raise BenchError(f"no capacitance printed for {', '.join(missing)}")
    extra = [probe for probe in found if probe not in probes]
    if extra:
        raise BenchError(f"capacitance printed for {', '.join(extra)}, which the deck "
                         f"does not probe")
    values = [found[probe] for probe in probes]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise BenchError(f"capacitances {values} are not all positive numbers")
    return sum(values)
