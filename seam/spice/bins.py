# ----------------------------------------------------------------------------
# bins.py  model bin edges and the sizes they allow
# ----------------------------------------------------------------------------
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from seam.spice import ngspice

MODEL_FILE = "sky130A/libs.tech/combined/continuous/models_fet.spice"
DEVICES    = ("nfet_01v8_lvt", "pfet_01v8")
PREFIX     = "sky130_fd_pr__"
METRE      = 1e-9
MICROMETRE = 1e-3

# The simulator's own ambiguity at an edge is about 1.5 nm (without the kit's
# compatibility mode the lower L bin serves up to 181 nm), so a size keeps
# three whole nanometres from every edge that two bins share.
LEAST_DISTANCE_NM = 3

SIZE = re.compile(r"^(\w+)\s*=\s*(\S+)$")


class BinError(Exception):
    pass


@dataclass(frozen=True)
class Bin:
    name: str
    lmin: int
    lmax: int
    wmin: int
    wmax: int


@dataclass(frozen=True)
class Size:
    device: str
    l_nm:   int
    w_nm:   int
    where:  str


# ----------------------------------------------------------------------------
# Model file
# ----------------------------------------------------------------------------
def model_file():
    try:
        return ngspice.model_library(MODEL_FILE)
    except ngspice.NgspiceError as error:
        raise BinError(str(error)) from None


def nanometres(value, unit, what):
    """A size given in metres (unit 1e-9) or micrometres (1e-3), in whole nm."""
    try:
        number = float(value)
    except ValueError:
        raise BinError(f"{what} is not a number ({value!r})") from None
    if not math.isfinite(number) or number <= 0:
        raise BinError(f"{what} is not a positive size ({value!r})")
    return round(number / unit)


def joined(text):
    """Statements of a SPICE text with continuation lines joined."""
    statements = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+"):
            if not statements:
                raise BinError(f"continuation line '{stripped}' follows no statement")
            statements[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            statements.append(stripped)
    return statements


def read_bins(device, path=None):
    """Every bin of one device's subcircuit, with its L and W range in nm."""
    path = Path(path) if path else model_file()
    try:
        text = path.read_text(encoding="latin-1")
    except OSError as error:
        raise BinError(f"{path}: cannot be read ({error.strerror})") from None

    inside, bins = False, []
    for statement in joined(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == PREFIX + device
        elif keyword == ".ends":
            inside = False
        elif keyword == ".model" and inside:
            values = dict(re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*(\S+)", statement, flags=re.IGNORECASE))
            values = {name.lower(): value for name, value in values.items()}
            missing = [name for name in ("lmin", "lmax", "wmin", "wmax") if name not in values]
            if len(words) < 2 or missing:
                raise BinError(f"{path}: model of {device} lacks {', '.join(missing) or 'a name'}")
            # The model file gives bins in metres, netlists give sizes in micrometres.
            sizes = {name: nanometres(values[name], METRE, f"{path}: {name} of {words[1]}") for name in values}
            if sizes["lmin"] >= sizes["lmax"] or sizes["wmin"] >= sizes["wmax"]:
                raise BinError(f"{path}: bin {words[1]} of {device} has an empty range")
            bins.append(Bin(words[1], **sizes))
    if not bins:
        raise BinError(f"{path}: no model bins of {device}")
    return bins


def shared_edges(bins):
    """Edges in L and in W that two bins meet at, in nm.

    An edge counts where one bin ends and another begins over a common span
    of the other size, so the lowest and highest edges of the device's range
    never count.
    """
    edges = {"l": set(), "w": set()}
    for first in bins:
        for second in bins:
            if first.lmax == second.lmin and first.wmin < second.wmax and second.wmin < first.wmax:
                edges["l"].add(first.lmax)
            if first.wmax == second.wmin and first.lmin < second.lmax and second.lmin < first.lmax:
                edges["w"].add(first.wmax)
    return {dimension: sorted(values) for dimension, values in edges.items()}


def device_edges(path=None):
    """Shared edges of every library device."""
    return {device: shared_edges(read_bins(device, path)) for device in DEVICES}


# ----------------------------------------------------------------------------
# Rule
# ----------------------------------------------------------------------------
def breaches(size, edges):
    """Messages for every shared edge closer than the least distance to a size."""
    if size.device not in edges:
        raise BinError(f"{size.where}: {size.device} is not a library device ({', '.join(DEVICES)})")
    found = []
    for dimension, value in (("l", size.l_nm), ("w", size.w_nm)):
        for edge in edges[size.device][dimension]:
            if abs(value - edge) < LEAST_DISTANCE_NM:
                found.append(f"{size.where}: {size.device} {dimension.upper()} = {value} nm lies "
                             f"{abs(value - edge)} nm from the shared edge at {edge} nm")
    return found


def allowed(device, l_nm, w_nm, edges):
    return not breaches(Size(device, l_nm, w_nm, "candidate"), edges)


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
def netlist_sizes(text, where):
    """Size of every kit device instance of a SPICE or CDL netlist.

    The finger width is w over nf, which is what the model bins are chosen
    by. Any kit device other than the two library devices, and any instance
    line whose sizes cannot be read, fails.
    """
    sizes = []
    for statement in joined(text):
        words = statement.split()
        if words[0][0] not in "XxMm" or words[0].startswith("."):
            continue
        models = [word for word in words[1:] if word.startswith(PREFIX)]
        if not models:
            continue
        if len(models) != 1:
            raise BinError(f"{where}: instance {words[0]} names {len(models)} kit models")
        device = models[0][len(PREFIX):]
        if device not in DEVICES:
            raise BinError(f"{where}: instance {words[0]} is {device}, not one of {', '.join(DEVICES)}")

        position = words.index(models[0])
        parameters = {}
        for word in words[position + 1:]:
            match = SIZE.match(word)
            if not match:
                raise BinError(f"{where}: instance {words[0]} has an unreadable parameter '{word}'")
            parameters[match.group(1).lower()] = match.group(2)
        missing = [name for name in ("w", "l") if name not in parameters]
        if missing:
            raise BinError(f"{where}: instance {words[0]} has no {' or '.join(missing)}")
        try:
            fingers = int(parameters.get("nf", "1"))
        except ValueError:
            raise BinError(f"{where}: instance {words[0]} has nf = {parameters['nf']!r}") from None
        if fingers < 1:
            raise BinError(f"{where}: instance {words[0]} has nf = {fingers}")
        width = nanometres(parameters["w"], MICROMETRE, f"{where}: w of {words[0]}")
        if width % fingers:
            raise BinError(f"{where}: instance {words[0]} splits {width} nm into {fingers} unequal fingers")
        length = nanometres(parameters["l"], MICROMETRE, f"{where}: l of {words[0]}")
        sizes.append(Size(device, length, width // fingers, f"{where}: {words[0]}"))
    return sizes


def check_netlist(path, edges):
    """Breaches of the rule in one netlist file; a netlist without devices fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BinError(f"{path}: cannot be read ({error.strerror})") from None
    sizes = netlist_sizes(text, str(path))
    if not sizes:
        raise BinError(f"{path}: no library device found")
    return [message for size in sizes for message in breaches(size, edges)]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    try:
        edges = device_edges()
        for device, values in edges.items():
            print(f"{device:<14} L edges {values['l']} nm  W edges {values['w']} nm")
        failures = [message for path in arguments for message in check_netlist(path, edges)]
    except BinError as error:
        print(f"bins: error: {error}", file=sys.stderr)
        return 1
    for message in failures:
        print(message)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
