# ----------------------------------------------------------------------------
# libcheck.py  chain netlist holding every library cell
# ----------------------------------------------------------------------------
import argparse
import pathlib
import re
import sys
import tomllib
from dataclasses import dataclass

GENERATOR   = "seam.blocks.libcheck"
MODULE      = "libcheck"
BANNER_RULE = "// " + "-" * 76

CHAIN_IN  = "chain_in"
CHAIN_OUT = "chain_out"
CLOCK     = "clock"
CHAIN     = "chain"

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# Reserved words of Verilog-2001, which no cell or pin may take as its name.
KEYWORDS = frozenset("""
    always and assign automatic begin buf bufif0 bufif1 case casex casez cell cmos config
    deassign default defparam design disable edge else end endcase endconfig endfunction
    endgenerate endmodule endprimitive endspecify endtable endtask event for force forever
    fork function generate genvar highz0 highz1 if ifnone incdir include initial inout input
    instance integer join large liblist library localparam macromodule medium module nand
    negedge nmos nor noshowcancelled not notif0 notif1 or output parameter pmos posedge
    primitive pull0 pull1 pulldown pullup pulsestyle_ondetect pulsestyle_onevent rcmos real
    realtime reg release repeat rnmos rpmos rtran rtranif0 rtranif1 scalared showcancelled
    signed small specify specparam strong0 strong1 supply0 supply1 table task time tran
    tranif0 tranif1 tri tri0 tri1 triand trior trireg unsigned use vectored wait wand weak0
    weak1 while wire wor xnor xor
""".split())


class LibcheckError(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    clock: str = None

    @property
    def data_input(self):
        return next(pin for pin in self.inputs if pin != self.clock)

    @property
    def pins(self):
        return self.inputs + self.outputs


@dataclass(frozen=True)
class Stage:
    index: int
    name: str
    cell: Cell
    connections: tuple


def is_identifier(text):
    return isinstance(text, str) and IDENTIFIER.fullmatch(text) is not None and text not in KEYWORDS


# ----------------------------------------------------------------------------
# Cell list
# ----------------------------------------------------------------------------
def read_list(config_path):
    """Cell names of [library] cells, in their written order."""
    config_path = pathlib.Path(config_path)
    try:
        with open(config_path, "rb") as handle:
            config = tomllib.load(handle)
    except FileNotFoundError:
        raise LibcheckError(f"{config_path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise LibcheckError(f"{config_path}: not TOML ({error})") from None

    library = config.get("library")
    if not isinstance(library, dict):
        raise LibcheckError(f"{config_path}: no [library] table")
    cells = library.get("cells")
    if not isinstance(cells, list) or not cells:
        raise LibcheckError(f"{config_path}: [library] cells is not a non-empty list of cell names")

    seen = set()
    for position, cell in enumerate(cells, 1):
        if not isinstance(cell, str):
            raise LibcheckError(f"{config_path}: [library] cells entry {position} ({cell!r}) is not a string")
        if not is_identifier(cell):
            raise LibcheckError(f"{config_path}: [library] cells entry {position} ({cell!r}) "
                                f"is not a Verilog identifier")
        if cell == MODULE:
            raise LibcheckError(f"{config_path}: [library] cells entry {position} takes the block's "
                                f"own name {MODULE}")
        if cell in seen:
            raise LibcheckError(f"{config_path}: [library] cells names {cell} twice")
        seen.add(cell)
    return cells


# ----------------------------------------------------------------------------
# Function files
# ----------------------------------------------------------------------------
def describe(cell, cells_folder="cells"):
    """Pins of one cell from its cell.toml."""
    path = pathlib.Path(cells_folder) / cell / "cell.toml"
    try:
        with open(path, "rb") as handle:
            description = tomllib.load(handle)
    except FileNotFoundError:
        raise LibcheckError(f"cell {cell}: function file {path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise LibcheckError(f"cell {cell}: {path} is not TOML ({error})") from None

    def fault(reason):
        return LibcheckError(f"cell {cell}: {path} {reason}")

    inputs = description.get("inputs")
    outputs = description.get("outputs")
    if not isinstance(inputs, list) or not inputs:
        raise fault("has no inputs list")
    if not isinstance(outputs, dict) or not outputs:
        raise fault("has no [outputs] table")

    pins = list(inputs) + list(outputs)
    for pin in pins:
        if not is_identifier(pin):
            raise fault(f"names pin {pin!r}, which is not a Verilog identifier")
    for pin, function in outputs.items():
        if not isinstance(function, str) or not function.strip():
            raise fault(f"gives output {pin} no function")

    # Ports are written in lower case, so pins that differ only in case would share a port.
    folded = [pin.lower() for pin in pins]
    for pin in pins:
        if folded.count(pin.lower()) > 1:
            raise fault(f"names pin {pin} more than once")

    clock = description.get("clock")
    if clock is not None:
        if clock not in inputs:
            raise fault(f"gives clock {clock!r}, which is not one of its inputs")
        if len(inputs) == 1:
            raise fault(f"has no data input besides its clock {clock}")
    return Cell(cell, tuple(inputs), tuple(outputs), clock)


# ----------------------------------------------------------------------------
# Chain
# ----------------------------------------------------------------------------
def side_port(stage_name, pin):
    return f"side_{stage_name}_{pin}".lower()


def out_port(stage_name, pin):
    return f"out_{stage_name}_{pin}".lower()


def chain(cells, repeat):
    """Stages in chain order with the net on each pin."""
    if isinstance(repeat, bool) or not isinstance(repeat, int) or repeat < 1:
        raise LibcheckError(f"repeat {repeat!r} is not a positive whole number")

    order = [cell for _ in range(repeat) for cell in cells]
    count = len(order)
    stages = []
    for index, cell in enumerate(order, 1):
        name = f"stage_{index}_{cell.name}"
        before = CHAIN_IN if index == 1 else f"{CHAIN}[{index - 1}]"
        after = CHAIN_OUT if index == count else f"{CHAIN}[{index}]"

        connections = []
        for pin in cell.inputs:
            if pin == cell.clock:
                net = CLOCK
            elif pin == cell.data_input:
                net = before
            else:
                net = side_port(name, pin)
            connections.append((pin, net))
        for position, pin in enumerate(cell.outputs):
            connections.append((pin, after if position == 0 else out_port(name, pin)))
        stages.append(Stage(index, name, cell, tuple(connections)))
    return stages


def ports(stages):
    """Input and output port names of the block in declaration order."""
    inputs, outputs = [], []
    if any(stage.cell.clock for stage in stages):
        inputs.append(CLOCK)
    inputs.append(CHAIN_IN)
    for stage in stages:
        for pin, net in stage.connections:
            if net.startswith("side_"):
                inputs.append(net)
    outputs.append(CHAIN_OUT)
    for stage in stages:
        for pin, net in stage.connections:
            if net.startswith("out_"):
                outputs.append(net)
    return inputs, outputs


# ----------------------------------------------------------------------------
# Netlist text
# ----------------------------------------------------------------------------
def render(stages, cells, config_path, repeat, command):
    inputs, outputs = ports(stages)
    declarations = [f"    input  {name}" for name in inputs] + [f"    output {name}" for name in outputs]
    noun = "cell" if len(cells) == 1 else "cells"
    times = "once" if repeat == 1 else f"{repeat} times"

    lines = [BANNER_RULE,
             f"// {MODULE}.v  every listed cell in one chain, generated by {GENERATOR}",
             BANNER_RULE,
             f"// {len(cells)} {noun} of [library] cells in {config_path}, the list placed {times},",
             f"// {len(stages)} stages in all. Supply pins are left out because the flow connects them globally.",
             f"// Made by {command}",
             "",
             f"module {MODULE} (",
             ",\n".join(declarations),
             ");"]

    if len(stages) > 1:
        lines += ["", f"    wire [{len(stages) - 1}:1] {CHAIN};"]

    for stage in stages:
        width = max(len(pin) for pin, _ in stage.connections)
        pins = [f"        .{pin.ljust(width)} ({net})" for pin, net in stage.connections]
        lines += ["", f"    {stage.cell.name} {stage.name} (", ",\n".join(pins), "    );"]

    lines += ["", "endmodule", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Reading back
# ----------------------------------------------------------------------------
PORT_LINE = re.compile(r"^\s*(input|output)\s+(\w+)\s*,?\s*$", re.MULTILINE)
WIRE_LINE = re.compile(r"^\s*wire\s+\[(\d+):(\d+)\]\s+(\w+)\s*;\s*$", re.MULTILINE)
INSTANCE  = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
PIN       = re.compile(r"\.(\w+)\s*\(\s*([\w\[\]]+)\s*\)")


def read_back(text):
    """Ports, chain width and instances (cell, name, pin list) of a written netlist."""
    header, separator, body = text.partition(");")
    if not separator or f"module {MODULE} (" not in header:
        raise LibcheckError(f"no module {MODULE} header")
    directions = {name: direction for direction, name in PORT_LINE.findall(header)}
    wires = WIRE_LINE.findall(body)
    width = 0
    if wires:
        high, low, name = wires[0]
        if len(wires) > 1 or name != CHAIN or low != "1":
            raise LibcheckError(f"wires {wires} are not one {CHAIN}[N:1] vector")
        width = int(high)
    instances = [(cell, name, PIN.findall(pins)) for cell, name, pins in INSTANCE.findall(body)]
    return directions, width, instances


def validate(text, cells):
    """Every pin connected once, every net declared, one chain from chain_in to chain_out."""
    directions, width, instances = read_back(text)
    described = {cell.name: cell for cell in cells}
    chain_nets = {f"{CHAIN}[{index}]" for index in range(1, width + 1)}
    problems = []
    drivers, loads = {}, {}

    for cell_name, name, pins in instances:
        cell = described.get(cell_name)
        if cell is None:
            problems.append(f"{name}: cell {cell_name} is not in the list")
            continue
        written = [pin for pin, _ in pins]
        for pin in cell.pins:
            if written.count(pin) != 1:
                problems.append(f"{name}: pin {pin} connected {written.count(pin)} times")
        for pin in sorted(set(written) - set(cell.pins)):
            problems.append(f"{name}: {cell_name} has no pin {pin}")
        for pin, net in pins:
            if net not in directions and net not in chain_nets:
                problems.append(f"{name}: pin {pin} is on undeclared net {net}")
            side = drivers if pin in cell.outputs else loads
            side.setdefault(net, []).append((name, pin))

    for net, direction in directions.items():
        if direction == "input":
            drivers.setdefault(net, []).append(("port", net))
    for net in sorted(directions.keys() | chain_nets):
        count = len(drivers.get(net, []))
        if count != 1:
            problems.append(f"net {net} has {count} drivers")
        if directions.get(net) != "output" and not loads.get(net):
            problems.append(f"net {net} reaches no input")
    for cell in cells:
        if not any(cell_name == cell.name for cell_name, _, _ in instances):
            problems.append(f"cell {cell.name} has no instance")

    # Walk the chain, which must pass through every instance once.
    if not problems:
        outputs_of = {}
        for net, sources in drivers.items():
            for name, pin in sources:
                if name != "port" and (net in chain_nets or net == CHAIN_OUT):
                    outputs_of[name] = net
        net, visited = CHAIN_IN, []
        while net != CHAIN_OUT and len(visited) <= len(instances):
            chained = [name for name, _ in loads.get(net, []) if name in outputs_of]
            if len(chained) != 1:
                problems.append(f"net {net} feeds {len(chained)} chain stages")
                break
            visited.append(chained[0])
            net = outputs_of[chained[0]]
        if not problems and len(visited) != len(instances):
            problems.append(f"the chain passes {len(visited)} of {len(instances)} instances")

    if problems:
        raise LibcheckError("; ".join(problems))


# ----------------------------------------------------------------------------
# Generation
# ----------------------------------------------------------------------------
def generate(config_path, cells_folder="cells", repeat=4, command=None):
    cells = [describe(name, cells_folder) for name in read_list(config_path)]
    stages = chain(cells, repeat)
    command = command or f"python -m {GENERATOR}"
    text = render(stages, cells, config_path, repeat, command)
    try:
        validate(text, cells)
    except LibcheckError as error:
        raise LibcheckError(f"written netlist fails its check: {error}") from None
    return text


def write(config_path, cells_folder, repeat, out_path, command=None):
    text = generate(config_path, cells_folder, repeat, command)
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
    parser.add_argument("--config", default="signoff/seam.toml")
    parser.add_argument("--cells",  default="cells")
    parser.add_argument("--repeat", type=int, default=4)
    parser.add_argument("--out",    required=True)
    options = parser.parse_args(argv)

    # The header spells out every option, so a default and a written value give the same bytes.
    command = (f"python -m {GENERATOR} --config {options.config} --cells {options.cells} "
               f"--repeat {options.repeat} --out {options.out}")
    try:
        write(options.config, options.cells, options.repeat, options.out, command)
    except LibcheckError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
