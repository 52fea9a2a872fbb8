# ----------------------------------------------------------------------------
# candidates.py  the two scan flop schematics and their estimates
# ----------------------------------------------------------------------------
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
DEVICES = ROOT / "tech" / "devices.toml"

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"

# Finger widths a row allows (the seam row document, section 2)
FINGER_LEAST   = {"n": 0.42, "p": 0.42}
FINGER_LARGEST = {"n": 0.52, "p": 1.00}

# Diffusion of a contacted side, and of the bare side inside a series stack,
# per um of width, as Magic extracts them from seam_inv_1 and seam_nand2_1.
CONTACTED_DEPTH = 0.265
STACKED_DEPTH   = 0.11

PINS     = ("CLK", "D", "SCD", "SCE", "Q")
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


class CandidateError(Exception):
    pass


def lengths(path=DEVICES):
    """Channel length of each device kind, as the device study set it."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        return {"n": float(table["nfet_01v8_lvt"]["l_um"]), "p": float(table["pfet_01v8"]["l_um"])}
    except FileNotFoundError:
        raise CandidateError(f"{path} not found") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CandidateError(f"{path}: no channel length ({error})") from None


LENGTH = lengths()


@dataclass(frozen=True)
class Device:
    name:     str
    kind:     str
    drain:    str
    gate:     str
    source:   str
    width:    float
    stage:    str
    feedback: bool = False


# ----------------------------------------------------------------------------
# Shared stages
# ----------------------------------------------------------------------------
def inverter(name, node_in, node_out, n=0.42, p=1.0):
    return [Device(f"{name}n", "n", node_out, node_in, "VGND", n, name),
            Device(f"{name}p", "p", node_out, node_in, "VPWR", p, name)]


def tristate(name, node_in, node_out, enable, enable_bar, n=0.52, p=1.0,
             scaled=False):
    """Inverter from node_in to node_out, driving while enable is high.

    scaled marks the two devices gated by node_in, the inverter part of the
    tristate, as the feedback devices the write-margin search upsizes.
    """
    return [Device(f"{name}na", "n", node_out, node_in, f"{name}_n", n, name, scaled),
            Device(f"{name}nb", "n", f"{name}_n", enable, "VGND", n, name),
            Device(f"{name}pa", "p", node_out, node_in, f"{name}_p", p, name, scaled),
            Device(f"{name}pb", "p", f"{name}_p", enable_bar, "VPWR", p, name)]


def scan_mux(output):
    """Inverting scan mux: output is D' when SCE is low and SCD' when it is high."""
    return (inverter("sceinv", "SCE", "sce_b")
            + tristate("muxd", "D", output, "sce_b", "SCE")
            + tristate("muxs", "SCD", output, "SCE", "sce_b"))


def transmission_gate(name, node_a, node_b, on, on_bar, n=0.52, p=1.0):
    return [Device(f"{name}n", "n", node_b, on, node_a, n, name),
            Device(f"{name}p", "p", node_b, on_bar, node_a, p, name)]


def stack(name, node, first, second, width=0.52):
    """Two series nfets pulling node low while both gates are high."""
    return [Device(f"{name}a", "n", node, first, f"{name}_s", width, name),
            Device(f"{name}b", "n", f"{name}_s", second, "VGND", width, name)]


def keeper_pair(name, node, node_bar, keeper):
    """Cross-coupled inverters whose pfets are the feedback devices."""
    return [Device(f"{name}n", "n", node, node_bar, "VGND", 0.42, name),
            Device(f"{name}p", "p", node, node_bar, "VPWR", keeper, name, True),
            Device(f"{name}bn", "n", node_bar, node, "VGND", 0.42, f"{name}b"),
            Device(f"{name}bp", "p", node_bar, node, "VPWR", keeper, f"{name}b", True)]


# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------
def transmission_gate_flop(gate_n=0.52, gate_p=1.0):
    """(a) transmission-gate master and slave with clocked feedback."""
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
    devices += inverter("qinv", "slave_b", "Q", n=0.425)
    return devices


def nfet_written_flop(keeper=0.42, write=1.04):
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
    devices += inverter("qinv", "slave_b", "Q", n=0.425)
    return devices


CANDIDATES = {
    "tg":   ("seam_flop_tg",   transmission_gate_flop),
    "nfet": ("seam_flop_nfet", nfet_written_flop),
}

# Sizings run at nominal before the samples; the first of each is the one
# the samples take.
SIZINGS = {
    "tg":   (("gates 0.52/1.0",             {}),
             ("gates 0.42/0.42",            {"gate_n": 0.42, "gate_p": 0.42})),
    "nfet": (("stacks 1.04, keepers 0.42",  {}),
             ("stacks 0.52, keepers 0.42",  {"write": 0.52}),
             ("stacks 1.56, keepers 0.42",  {"write": 1.56}),
             ("stacks 1.04, keepers 0.84",  {"keeper": 0.84})),
}


def candidate(key, sizing=None):
    if key not in CANDIDATES:
        raise CandidateError(f"unknown candidate {key!r}, not one of {sorted(CANDIDATES)}")
    name, build = CANDIDATES[key]
    devices = build(**(sizing or {}))
    check(devices, name)
    return name, devices


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
def fingers(device):
    return math.ceil(round(device.width / FINGER_LARGEST[device.kind], 9))


def check(devices, name):
    """Widths inside the row's range and stacks of two at most."""
    seen = set()
    for device in devices:
        if device.name in seen:
            raise CandidateError(f"{name}: device {device.name} appears twice")
        seen.add(device.name)
        if device.kind not in LENGTH:
            raise CandidateError(f"{name}: device {device.name} is of kind {device.kind!r}")
        if device.width < FINGER_LEAST[device.kind] - 1e-9:
            raise CandidateError(f"{name}: device {device.name} is {device.width} um wide, "
                                 f"below the least finger of {FINGER_LEAST[device.kind]} um")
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
        width = round(device.width / count, 4)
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
