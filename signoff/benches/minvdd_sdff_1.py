# ----------------------------------------------------------------------------
# minvdd_sdff_1.py  lowest VDD at which seam_sdff_1 captures
# ----------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from seam.characterise import vdd_search                                               # noqa: E402
from seam.characterise.cell import CharacteriseError                                   # noqa: E402
from seam.settings import CONFIG, LIMITS, SETTINGS, corners, read_toml, spice_options  # noqa: E402
from seam.spice import models, ngspice                                                 # noqa: E402

CAPTURE_DECK = ROOT / "signoff" / "benches" / "capture_sdff_1.sp"

# The capture deck runs 17 cycles and reads Q twice in each.
CYCLES = 17
READS  = tuple(f"{edge}{cycle}" for cycle in range(CYCLES) for edge in ("rise", "fall"))

# Search from 0.55 V in steps of 25 mV and then to 5 mV. The floor lies well
# below the 0.115 V that the flop study found for this latch at ss, so that
# the search meets a failure on its way down.
START      = 0.55
FLOOR      = 0.05
STEP       = 0.025
RESOLUTION = 0.005

NUMBER        = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
READ_LINE     = re.compile(r"^\s*((?:rise|fall)\d+)\s*=\s*(\S+)", re.MULTILINE)
CLOCK_LINE    = re.compile(r"^\s*clock period (\S+) s ramp (\S+) s\s*$", re.MULTILINE)
FAILED_READ   = re.compile(r"^\s*(?:error: measure\s+(\S+)|meas\w*\s+tran\s+(\S+).*failed!)",
                           re.MULTILINE | re.IGNORECASE)
NGSPICE_ERROR = re.compile(r"^\s*(?:error|fatal)\b.*$|^.*(?:simulation\(s\) aborted|"
                           r"timestep too small|unable to open).*$", re.MULTILINE | re.IGNORECASE)


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def given(arguments, option, variable):
    """An option's value, else the environment variable that signoff sets."""
    value = getattr(arguments, option)
    if value is None:
        value = os.environ.get(variable)
    if value is None or not str(value).strip():
        raise BenchError(f"no {option}: give --{option} or set {variable}")
    return str(value).strip()


def existing(name, text):
    path = Path(text)
    if not path.is_file():
        raise BenchError(f"{name} {path} not found")
    return path.resolve()


def write_header(corner_name, folder):
    """Reduced models, [spice] options and temperature of one corner, outside signoff."""
    try:
        table = corners(read_toml(LIMITS))
        options = spice_options(read_toml(CONFIG))
        devices = read_toml(SETTINGS)["devices"]
    except CharacteriseError as error:
        raise BenchError(str(error)) from None
    if corner_name not in table:
        raise BenchError(f"corner {corner_name} is not in {LIMITS.name}")
    corner = table[corner_name]

    folder = Path(folder)
    model_deck = folder / f"models_{corner['process']}.spice"
    try:
        models.write_reduced(corner["process"], devices, model_deck)
    except models.ModelError as error:
        raise BenchError(str(error)) from None

    lines = [f"* {corner_name}, reduced models of section {corner['process']}",
             f".include \"{model_deck.resolve()}\"",
             f".options {options}",
             f".temp {corner['temp']:g}",
             f".param vdd={corner['vdd']:g}"]
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    return header.resolve()


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def deck_body(text, source=CAPTURE_DECK):
    """The capture deck without its title line and its .end."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise BenchError(f"{source} has no title line")
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if len(ends) != 1:
        raise BenchError(f"{source} has {len(ends)} .end lines where one is needed")
    if not any(line.strip().lower() == "echo errors = $&errors" for line in lines):
        raise BenchError(f"{source} does not print errors = N")
    return "\n".join(lines[1:ends[0]])


def capture_deck(body, header, netlist, vdd):
    """The capture deck on a header and a netlist at one VDD.

    The last .param of a name wins, so the VDD line at the end overrides the
    header's and the deck's own.
    """
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or \
            not math.isfinite(vdd) or vdd <= 0:
        raise BenchError(f"VDD {vdd!r} is not a positive number")
    return "\n".join([f"capture_sdff_1 at {vdd:.9g} V",
                      f".include \"{header}\"",
                      f".include \"{netlist}\"",
                      body,
                      f".param vdd={vdd:.9g}",
                      ".end"]) + "\n"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def clock(output):
    """The period and ramp that the deck set, in seconds."""
    found = CLOCK_LINE.findall(output)
    if len(found) != 1:
        raise BenchError(f"{len(found)} 'clock period' lines where one is needed")
    values = []
    for name, text in zip(("period", "ramp"), found[0]):
        if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)) or float(text) <= 0:
            raise BenchError(f"clock {name} {text!r} is not a positive number")
        values.append(float(text))
    return tuple(values)


def count_errors(output, messages=""):
    """Wrong cycles of one capture run, from its printed output and its messages.

    Any failed read, ngspice error, missing read or garbled count fails.
    """
    both = f"{output}\n{messages}"
    failed = [first or second for first, second in FAILED_READ.findall(both)]
    if failed:
        raise BenchError(f"reads that could not be taken: {', '.join(dict.fromkeys(failed))}")
    problems = NGSPICE_ERROR.findall(both)
    if problems:
        raise BenchError(f"ngspice: {problems[0].strip()}")

    reads = {}
    for name, value in READ_LINE.findall(output):
        if name in reads:
            raise BenchError(f"read {name} printed twice")
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise BenchError(f"read {name} is {value!r}, not a number")
        reads[name] = float(value)
    missing = [name for name in READS if name not in reads]
    if missing:
        raise BenchError(f"{len(missing)} of {len(READS)} reads missing: {', '.join(missing)}")
    extra = [name for name in reads if name not in READS]
    if extra:
        raise BenchError(f"reads the deck does not take: {', '.join(extra)}")

    try:
        count = vdd_search.read_errors(output)
    except vdd_search.SearchError as error:
        raise BenchError(str(error)) from None
    if count > CYCLES:
        raise BenchError(f"error count {count} is above the {CYCLES} cycles of the deck")
    return count


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_capture(folder, body, header, netlist, vdd):
    """One capture run in its own folder: wrong cycles, period and ramp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "capture.sp").write_text(capture_deck(body, header, netlist, vdd))
    try:
        output, messages = ngspice.run_batch(folder, "capture.sp")
        wrong = count_errors(output, messages)
        period, ramp = clock(output)
    except (ngspice.NgspiceError, BenchError) as error:
        raise BenchError(f"capture at {vdd:.9g} V in {folder}: {error}") from None
    return wrong, period, ramp


def search(folder, body, header, netlist):
    """The search and a record of every run in it."""
    folder = Path(folder)
    record = []

    def passes(vdd):
        wrong, period, ramp = run_capture(folder / f"vdd_{vdd:.3f}", body, header, netlist, vdd)
        record.append({"vdd": vdd, "errors": wrong, "period": period, "ramp": ramp})
        return wrong == 0

    try:
        found = vdd_search.lowest_vdd(passes, START, FLOOR, STEP, RESOLUTION)
    except vdd_search.SearchError as error:
        cause = error.__cause__
        raise BenchError(str(cause) if isinstance(cause, BenchError) else str(error)) from None
    return found, record


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="minvdd_sdff_1.py",
        description="Lowest VDD at which seam_sdff_1 captures every pattern. Under signoff "
                    "every input comes from its SIGNOFF_ variables; an option overrides one.")
    parser.add_argument("--corner", help="a corner of signoff/seam.limits.toml, whose header "
                        "is then built in the folder (SIGNOFF_CORNER, with SIGNOFF_HEADER)")
    parser.add_argument("--header", help="models, options and temperature (SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="netlist that defines seam_sdff_1 (SIGNOFF_NETLIST)")
    parser.add_argument("--folder", help="run folder (SIGNOFF_DIR)")
    options = parser.parse_args(arguments)

    try:
        folder = Path(given(options, "folder", "SIGNOFF_DIR"))
        folder.mkdir(parents=True, exist_ok=True)
        netlist = existing("netlist", given(options, "netlist", "SIGNOFF_NETLIST"))
        if options.corner:
            if options.header:
                raise BenchError("--corner builds the header, so it goes without --header")
            corner = options.corner
            header = write_header(corner, folder)
        else:
            corner = given(options, "corner", "SIGNOFF_CORNER")
            header = existing("header", given(options, "header", "SIGNOFF_HEADER"))
        try:
            body = deck_body(CAPTURE_DECK.read_text())
        except FileNotFoundError:
            raise BenchError(f"capture deck {CAPTURE_DECK} not found") from None

        found, record = search(folder, body, header, netlist)
    except BenchError as error:
        print(f"minvdd_sdff_1: error: {error}", file=sys.stderr)
        return 1

    (folder / "search.json").write_text(json.dumps(
        {"corner": corner, "vdd_min": found.vdd, "failing": found.failing, "start": START,
         "floor": FLOOR, "step": STEP, "resolution": RESOLUTION, "runs": record},
        indent=1) + "\n")
    if found.floor_reached:
        print(f"minvdd_sdff_1: note: every pattern is still captured at the floor of "
              f"{FLOOR:g} V, so the lowest VDD may lie below it", file=sys.stderr)
    print(f"vdd_min_v = {found.vdd:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
