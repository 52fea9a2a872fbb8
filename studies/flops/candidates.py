# ----------------------------------------------------------------------------
# candidates.py  the three scan flop schematics and their estimates
# ----------------------------------------------------------------------------
import functools
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
DEVICES = ROOT / "tech" / "devices.toml"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from seam.spice import bins   # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
KIND = {"n": "nfet_01v8_lvt", "p": "pfet_01v8"}

# Finger widths a row allows (the seam row document, section 2). The pfet's
# largest finger stops 5 nm short of the row's 1.00 um, because 1.00 um is an
# edge that two pfet_01v8 model bins share.
FINGER_LEAST   = {"n": 0.42, "p": 0.42}
FINGER_LARGEST = {"n": 0.52, "p": 0.995}

# Diffusion of a contacted side, and of the bare side inside a series stack,
# per um of width, as Magic extracts them from seam_inv_1 and seam_nand2_1.
CONTACTED_DEPTH = 0.265
STACKED_DEPTH   = 0.12

PINS     = ("CLK", "D", "SCD", "SCE", "Q")
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


class CandidateError(Exception):
    pass


# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
def device_sizes(path=DEVICES):
    """Channel length and drive-1 inverter width of each device kind, in um."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise CandidateError(f"{path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise CandidateError(f"{path}: no channel length ({error})") from None

    entries = {}
    for kind, device in KIND.items():
        entry = table.get(device)
        if not isinstance(entry, dict) or "l_um" not in entry:
            raise CandidateError(f"{path}: no channel length of {device}")
        entries[kind] = entry

    sizes = {}
    for kind, entry in entries.items():
        device = KIND[kind]
        if "w_um" not in entry:
            raise CandidateError(f"{path}: no inverter width of {device}")
        values = {}
        for key in ("l_um", "w_um"):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise CandidateError(f"{path}: {key} of {device} is {value!r}, not a positive number")
            values[key] = float(value)

        # The inverter is read as one finger of w_um, the only layout the
        # file describes so far.
        count = entry.get("fingers", 1)
        if count != 1:
            raise CandidateError(f"{path}: {device} has fingers = {count!r}, and only an "
                                 f"inverter of one finger is read")
        sizes[kind] = (values["l_um"], values["w_um"])
    return sizes


def lengths(path=DEVICES):
    """Channel length of each device kind, as the device study set it."""
    return {kind: length for kind, (length, _) in device_sizes(path).items()}


def inverter_widths(path=DEVICES):
    """Width of each device of the drive-1 inverter."""
    return {kind: width for kind, (_, width) in device_sizes(path).items()}


LENGTH   = lengths()
INVERTER = inverter_widths()


@functools.cache
def kit_edges():
    """Shared model bin edges of both devices, read once from the kit."""
    try:
        return bins.device_edges()
    except bins.BinError as error:
        raise CandidateError(str(error)) from None


@dataclass(frozen=True)
class Device:
    name:         str
    kind:         str
    drain:        str
    gate:         str
    source:       str
    width:        float
    stage:        str
    feedback:     bool = False
    finger_count: int | None = None


# ----------------------------------------------------------------------------
# Shared stages
# ----------------------------------------------------------------------------
RAIL = {"n": "VGND", "p": "VPWR"}


def inverter(name, node_in, node_out, n=None, p=None):
    """Inverter at the drive-1 sizes of tech/devices.toml unless given."""
    n = INVERTER["n"] if n is None else n
    p = INVERTER["p"] if p is None else p
    return [Device(f"{name}n", "n", node_out, node_in, "VGND", n, name),
            Device(f"{name}p", "p", node_out, node_in, "VPWR", p, name)]


def tristate(name, node_in, node_out, enable, enable_bar, n=0.52, p=None,
             scaled=False):
    """Inverter from node_in to node_out, driving while enable is high.

    scaled marks the two devices gated by node_in, the inverter part of the
    tristate, as the feedback devices the write-margin search upsizes.
    """
    p = INVERTER["p"] if p is None else p
    return [Device(f"{name}na", "n", node_out, node_in, f"{name}_n", n, name, scaled),
            Device(f"{name}nb", "n", f"{name}_n", enable, "VGND", n, name),
            Device(f"{name}pa", "p", node_out, node_in, f"{name}_p", p, name, scaled),
            Device(f"{name}pb", "p", f"{name}_p", enable_bar, "VPWR", p, name)]


def scan_mux(output):
    """Inverting scan mux: output is D' when SCE is low and SCD' when it is high."""
    return (inverter("sceinv", "SCE", "sce_b")
            + tristate("muxd", "D", output, "sce_b", "SCE")
            + tristate("muxs", "SCD", output, "SCE", "sce_b"))


def transmission_gate(name, node_a, node_b, on, on_bar, n=0.52, p=None):
    p = INVERTER["p"] if p is None else p
    return [Device(f"{name}n", "n", node_b, on, node_a, n, name),
            Device(f"{name}p", "p", node_b, on_bar, node_a, p, name)]


def stack(name, node, first, second, width=0.52, kind="n", count=None):
    """Two series devices joining node to their rail while both are on.

    The device gated by first sits at node. Nfets pull node low while both
    gates are high, pfets pull it high while both are low.
    """
    return [Device(f"{name}a", kind, node, first, f"{name}_s", width, name, False, count),
            Device(f"{name}b", kind, f"{name}_s", second, RAIL[kind], width, name, False, count)]


def keeper_pair(name, node, node_bar, keeper, kind="p"):
    """Cross-coupled inverters whose devices of kind are the feedback devices.

    The other device of each inverter takes the drive-1 width.
    """
    other = "n" if kind == "p" else "p"
    devices = []
    for stage, output, gate in ((name, node, node_bar), (f"{name}b", node_bar, node)):
        pair = {other: Device(f"{stage}{other}", other, output, gate, RAIL[other],
                              INVERTER[other], stage),
                kind:  Device(f"{stage}{kind}", kind, output, gate, RAIL[kind], keeper, stage,
                              True)}
        devices += [pair["n"], pair["p"]]
    return devices


# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------
def transmission_gate_flop(gate_n=0.52, gate_p=None):
    """(a) transmission-gate master and slave with clocked feedback."""
    gate_p = INVERTER["p"] if gate_p is None else gate_p
    devices = []

    # Scan mux and local clocks
    devices += scan_mux("mux_b")
    devices += inverter("clkinv", "CLK", "clk_b")
    devices += inverter("clkbuf", "clk_b", "clk_p")

    # Master, open while CLK is low
    devices += transmission_gate("mtg", "mux_b", "master", "clk_b", "clk_p", gate_n, gate_p)
    devices += inverter("minv", "master", "master_b")
    devices += tristate("mfb", "master_b", "master", "clk_p", "clk_b", n=0.42, p=0.42, scaled=True)

    # Slave, open while CLK is high
    devices += transmission_gate("stg", "master_b", "slave", "clk_p", "clk_b", gate_n, gate_p)
    devices += inverter("sinv", "slave", "slave_b")
    devices += tristate("sfb", "slave_b", "slave", "clk_b", "clk_p", n=0.42, p=0.42, scaled=True)

    # Output
    devices += inverter("qinv", "slave_b", "Q")
    return devices


def nfet_written_flop(keeper=0.42, write=1.56):
    """(b) latches written only through nfet stacks against weak pfet keepers.

    The slave's stacks take CLK itself, so on the falling edge the slave is
    shut before clk_b opens the master, with one clock inverter in the cell.
    """
    devices = []

    # Scan mux, its true output and the master's clock
    devices += scan_mux("mux_b")
    devices += inverter("muxinv", "mux_b", "mux")
    devices += inverter("clkinv", "CLK", "clk_b")

    # Master, written while CLK is low
    devices += stack("mwl", "master", "clk_b", "mux_b", write)
    devices += stack("mwh", "master_b", "clk_b", "mux", write)
    devices += keeper_pair("mkeep", "master", "master_b", keeper)

    # Slave, written while CLK is high
    devices += stack("swl", "slave", "CLK", "master_b", write)
    devices += stack("swh", "slave_b", "CLK", "master", write)
    devices += keeper_pair("skeep", "slave", "slave_b", keeper)

    # Output
    devices += inverter("qinv", "slave_b", "Q")
    return devices


def pfet_written_flop(keeper=0.42, write=2.6, write_fingers=5):
    """(c) latches written only through pfet stacks against weak nfet keepers.

    The master's stacks take CLK itself, so on the rising edge the master is
    shut before clk_b opens the slave, with one clock inverter in the cell.
    """
    devices = []

    # Scan mux, its true output and the slave's clock
    devices += scan_mux("mux_b")
    devices += inverter("muxinv", "mux_b", "mux")
    devices += inverter("clkinv", "CLK", "clk_b")

    # Master, written while CLK is low
    devices += stack("mwh", "master", "CLK", "mux_b", write, "p", write_fingers)
    devices += stack("mwl", "master_b", "CLK", "mux", write, "p", write_fingers)
    devices += keeper_pair("mkeep", "master", "master_b", keeper, "n")

    # Slave, written while CLK is high
    devices += stack("swh", "slave", "clk_b", "master_b", write, "p", write_fingers)
    devices += stack("swl", "slave_b", "clk_b", "master", write, "p", write_fingers)
    devices += keeper_pair("skeep", "slave", "slave_b", keeper, "n")

    # Output
    devices += inverter("qinv", "slave_b", "Q")
    return devices


CANDIDATES = {
    "tg":   ("seam_flop_tg",   transmission_gate_flop),
    "nfet": ("seam_flop_nfet", nfet_written_flop),
    "pfet": ("seam_flop_pfet", pfet_written_flop),
}

# Sizings run at nominal before the samples; the first of each is the one
# the samples take.
SIZINGS = {
    "tg":   (("gates 0.52 / 0.52",               {}),
             ("gates 0.52 / 2 x 0.52",           {"gate_p": 1.04}),
             ("gates 0.52 / 0.995",              {"gate_p": 0.995}),
             ("gates 0.42 / 0.42",               {"gate_n": 0.42, "gate_p": 0.42})),
    "nfet": (("stacks 3 x 0.52, keepers 0.42",   {}),
             ("stacks 0.52, keepers 0.42",       {"write": 0.52}),
             ("stacks 2 x 0.52, keepers 0.42",   {"write": 1.04}),
             ("stacks 3 x 0.52, keepers 0.84",   {"keeper": 0.84})),
    "pfet": (("stacks 5 x 0.52, keepers 0.42",   {}),
             ("stacks 3 x 0.52, keepers 0.42",   {"write": 1.56, "write_fingers": 3}),
             ("stacks 4 x 0.52, keepers 0.42",   {"write": 2.08, "write_fingers": 4}),
             ("stacks 3 x 0.995, keepers 0.42",  {"write": 2.985, "write_fingers": 3})),
}


def candidate(key, sizing=None):
    if key not in CANDIDATES:
        raise CandidateError(f"unknown candidate {key!r}, not one of {sorted(CANDIDATES)}")
    name, build = CANDIDATES[key]
    devices = build(**(sizing or {}))
    check(devices, name, kit_edges())
    return name, devices


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
def fingers(device):
    """Finger count: as given, else as few as the largest finger allows."""
    if device.finger_count is not None:
        return device.finger_count
    return math.ceil(round(device.width / FINGER_LARGEST[device.kind], 9))


def finger_width(device):
    return round(device.width / fingers(device), 4)


def check(devices, name, edges):
    """Finger widths inside the row's range and off shared bin edges, stacks of two at most."""
    seen = set()
    for device in devices:
        if device.name in seen:
            raise CandidateError(f"{name}: device {device.name} appears twice")
        seen.add(device.name)
        if device.kind not in LENGTH:
            raise CandidateError(f"{name}: device {device.name} is of kind {device.kind!r}")
        count = fingers(device)
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise CandidateError(f"{name}: device {device.name} has {count!r} fingers")
        width = device.width / count
        if width < FINGER_LEAST[device.kind] - 1e-9:
            raise CandidateError(f"{name}: device {device.name} has fingers of {width:.4g} um, "
                                 f"below the least finger of {FINGER_LEAST[device.kind]} um")
        if width > FINGER_LARGEST[device.kind] + 1e-9:
            raise CandidateError(f"{name}: device {device.name} has fingers of {width:.4g} um, "
                                 f"above the largest finger of {FINGER_LARGEST[device.kind]} um")

        # Sizes are compared in whole nanometres, as the model bins are.
        length_nm, width_nm = round(LENGTH[device.kind] * 1000), round(width * 1000)
        try:
            clear = bins.allowed(KIND[device.kind], length_nm, width_nm, edges)
        except bins.BinError as error:
            raise CandidateError(f"{name}: {error}") from None
        if not clear:
            raise CandidateError(f"{name}: device {device.name} of L = {length_nm} nm and finger "
                                 f"W = {width_nm} nm lies within {bins.LEAST_DISTANCE_NM} nm of an "
                                 f"edge two {KIND[device.kind]} bins share")

    for node in internal_nodes(devices):
        chain = [d for d in devices if node in (d.drain, d.source)]
        for device in chain:
            for other in (device.drain, device.source):
                if other != node and other in internal_nodes(devices):
                    raise CandidateError(f"{name}: {device.name} joins two stack nodes, "
                                         f"a stack of three")


def nodes(devices):
    found = []
    for device in devices:
        for node in (device.drain, device.gate, device.source):
            if node not in found:
                found.append(node)
    return found


def internal_nodes(devices):
    """Nodes between the two devices of a series stack, and nothing else."""
    result = []
    for node in nodes(devices):
        if node in PINS or node in SUPPLIES:
            continue
        gates = [d for d in devices if d.gate == node]
        sides = [d for d in devices if node in (d.drain, d.source)]
        if not gates and len(sides) == 2 and sides[0].kind == sides[1].kind:
            result.append(node)
    return result


# ----------------------------------------------------------------------------
# Width in sites
# ----------------------------------------------------------------------------
def stages(devices):
    """Device groups that share diffusion, by stage name."""
    groups = {}
    for device in devices:
        groups.setdefault(device.stage, []).append(device)
    return groups


def width_sites(devices):
    """Estimated width: gate columns, plus one site per stage and one more.

    A gate column holds one nfet finger over one pfet finger with a common
    gate, as the row joins them by a poly column. Every stage then takes one
    more site for its outer diffusion contacts and the break to the next.
    This gives the drawn seam_inv_1 exactly (3 sites) and seam_nand2_1 one
    site wide (4 against 3).
    """
    total = 1
    for group in stages(devices).values():
        columns = 0
        for gate in dict.fromkeys(d.gate for d in group):
            n = sum(fingers(d) for d in group if d.gate == gate and d.kind == "n")
            p = sum(fingers(d) for d in group if d.gate == gate and d.kind == "p")
            columns += max(n, p)
        total += columns + 1
    return total


# ----------------------------------------------------------------------------
# Wiring capacitance
# ----------------------------------------------------------------------------
def net_capacitance(netlist, net):
    """Total extracted capacitance on one net of a Magic netlist, in farads."""
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise CandidateError(f"extracted netlist {netlist} not found") from None
    total = 0.0
    found = False
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) != 4:
            raise CandidateError(f"{netlist}: capacitor line '{line}' is not name, two nets, value")
        try:
            value = float(fields[3])
        except ValueError:
            raise CandidateError(f"{netlist}: capacitor value {fields[3]!r} is not a number") from None
        if net in fields[1:3]:
            total += value
            found = True
    if not found:
        raise CandidateError(f"{netlist}: no capacitance on net {net}")
    return total


def wiring_unit(extracted):
    """Capacitance per driving column, per gate column and per stack node."""
    return {"output": net_capacitance(Path(extracted) / "seam_inv_1.spice", "Y"),
            "input":  net_capacitance(Path(extracted) / "seam_inv_1.spice", "A"),
            "stack":  net_capacitance(Path(extracted) / "seam_nand2_1.spice", "stack")}


def wiring(devices, unit):
    """Estimated wiring capacitance of every signal node, in farads.

    A stack node gets that of seam_nand2_1's stack. Any other node gets that
    of seam_inv_1's output Y per pair of diffusion terminals on it and that of
    its input A per pair of gates, rounded up, because in the drawn inverter
    one pair of each carries those nets.
    """
    stacked = internal_nodes(devices)
    result = {}
    for node in nodes(devices):
        if node in SUPPLIES:
            continue
        if node in stacked:
            result[node] = unit["stack"]
            continue
        sides = sum(1 for d in devices for terminal in (d.drain, d.source) if terminal == node)
        gates = sum(1 for d in devices if d.gate == node)
        result[node] = math.ceil(sides / 2) * unit["output"] + math.ceil(gates / 2) * unit["input"]
    return result


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def diffusion(width, node, stacked):
    """Area and perimeter of one finger's diffusion on node."""
    if node in stacked:
        return STACKED_DEPTH * width, width + 2 * STACKED_DEPTH
    return CONTACTED_DEPTH * width, 2 * (width + CONTACTED_DEPTH)


def subcircuit(name, devices, capacitance):
    """The candidate as a subcircuit with its wiring capacitors to VGND.

    A device of several fingers is one instance of the finger width with the
    multiplier m, and mult carries the same count into the models' mismatch.
    Widths stay literal, because a width given as an expression can fall in
    another model bin. Feedback devices take the deck's parameter feedback
    as a further multiplier.
    """
    stacked = internal_nodes(devices)
    lines = [f".subckt {name} CLK D SCD SCE VGND VNB VPB VPWR Q"]
    for device in devices:
        model = NFET if device.kind == "n" else PFET
        body = "VNB" if device.kind == "n" else "VPB"
        count = fingers(device)
        width = finger_width(device)
        multiplier = f"{{{count}*feedback}}" if device.feedback else f"{count}"
        drain_area, drain_perimeter = diffusion(width, device.drain, stacked)
        source_area, source_perimeter = diffusion(width, device.source, stacked)
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {body} {model} "
                     f"w={width:g} l={LENGTH[device.kind]:g} ad={drain_area:.5g} "
                     f"as={source_area:.5g} pd={drain_perimeter:.5g} ps={source_perimeter:.5g} "
                     f"m={multiplier} mult={multiplier}")
    for index, (node, value) in enumerate(capacitance.items()):
        lines.append(f"Cw{index} {node} VGND {value:.5g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Schematic for tests
# ----------------------------------------------------------------------------
# Study nodes under whole-word names; a node not listed keeps its own.
NET_NAMES = {
    "sce_b":    "sce_bar",         "mux_b":    "mux_bar",
    "muxd_n":   "data_pull_down",  "muxd_p":   "data_pull_up",
    "muxs_n":   "scan_pull_down",  "muxs_p":   "scan_pull_up",
    "clk_b":    "clock_bar",       "clk_p":    "clock_buffered",
    "master_b": "master_bar",      "slave_b":  "slave_bar",
    "mfb_n":    "master_hold_pull_down", "mfb_p": "master_hold_pull_up",
    "sfb_n":    "slave_hold_pull_down",  "sfb_p": "slave_hold_pull_up",
    "mwl_s":    "master_low_stack",      "mwh_s": "master_high_stack",
    "swl_s":    "slave_low_stack",       "swh_s": "slave_high_stack",
}


def schematic(cell, devices, title, origin):
    """CDL of a candidate as cell, without wiring, for the benches' tests.

    Instances are numbered per device kind in the candidate's order. A device
    of several fingers keeps the finger width with the multiplier m.
    """
    def net(node):
        return NET_NAMES.get(node, node)

    counters = {"n": 0, "p": 0}
    rows = []
    for device in devices:
        instance = f"X{device.kind.upper()}{counters[device.kind]}"
        counters[device.kind] += 1
        model = NFET if device.kind == "n" else PFET
        body = "VNB" if device.kind == "n" else "VPB"
        count = fingers(device)
        sizes = f"w={finger_width(device):g} l={LENGTH[device.kind]:g}"
        rows.append((instance, net(device.drain), net(device.gate), net(device.source), body,
                     model, sizes + (f" m={count}" if count > 1 else "")))

    widths = [max(len(row[column]) for row in rows) for column in range(6)]
    lines = [f"*======== {Path(origin).name}  {title} ========",
             f"* Written by python studies/flops/study.py --schematic {origin} from the",
             "* chosen candidate of studies/flops/results.json. Not a drawn cell.",
             "",
             f".subckt {cell} CLK D SCD SCE VGND VNB VPB VPWR Q"]
    for row in rows:
        lines.append(" ".join(text.ljust(width) for text, width in zip(row, widths)) + " " + row[6])
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"
