# ----------------------------------------------------------------------------
# cell.py  pins, arcs and deck of one cell
# ----------------------------------------------------------------------------
import itertools
from pathlib import Path

from seam.characterise import logic
from seam.settings import ROOT, SettingsError, read_toml


class CharacteriseError(Exception):
    pass


# ----------------------------------------------------------------------------
# Description
# ----------------------------------------------------------------------------
def describe(cell, folder=ROOT / "cells"):
    """Inputs, parsed output functions and kit cell of one cell."""
    try:
        description = read_toml(folder / cell / "cell.toml")
    except SettingsError as error:
        raise CharacteriseError(str(error)) from None
    inputs = description.get("inputs")
    outputs = description.get("outputs")
    if not isinstance(inputs, list) or not inputs or not isinstance(outputs, dict) or not outputs:
        raise CharacteriseError(f"{cell}: cell.toml needs inputs and [outputs]")
    if "clock" in description or "state" in description or "scan" in description:
        return describe_flop(cell, description, inputs, outputs)
    try:
        parsed = {name: logic.parse(text) for name, text in outputs.items()}
        arcs = logic.arcs(inputs, outputs)
    except logic.LogicError as error:
        raise CharacteriseError(f"{cell}: {error}") from None
    return {"inputs": inputs, "outputs": outputs, "parsed": parsed, "arcs": arcs,
            "kit_cell": description.get("kit_cell")}


# ----------------------------------------------------------------------------
# Flip-flops
# ----------------------------------------------------------------------------
STATE     = "IQ"
STATE_BAR = "IQN"


def describe_flop(cell, description, inputs, outputs):
    """Clock, next state and clock-to-output arcs of a rising-edge flop."""
    clock = description.get("clock")
    state = description.get("state")
    if not isinstance(clock, str) or clock not in inputs:
        raise CharacteriseError(f"{cell}: cell.toml gives clock {clock!r}, "
                                f"which is not one of its inputs")
    if not isinstance(state, dict) or "next_state" not in state:
        raise CharacteriseError(f"{cell}: cell.toml needs [state] with next_state")
    unknown = sorted(set(state) - {"next_state"})
    if unknown:
        raise CharacteriseError(f"{cell}: [state] holds unknown keys {', '.join(unknown)}")

    data = [pin for pin in inputs if pin != clock]
    if not data:
        raise CharacteriseError(f"{cell}: no data input besides the clock {clock}")
    try:
        logic.truth_table(data, {STATE: state["next_state"]})
        next_state = logic.parse(state["next_state"])
        parsed = {name: logic.parse(text) for name, text in outputs.items()}
    except logic.LogicError as error:
        raise CharacteriseError(f"{cell}: {error}") from None
    for output, tree in parsed.items():
        if output in inputs:
            raise CharacteriseError(f"{cell}: pin {output} is both input and output")
        unknown = sorted(logic.names(tree) - {STATE, STATE_BAR})
        if unknown:
            raise CharacteriseError(f"{cell}: output {output} uses {', '.join(unknown)}, "
                                    f"not {STATE} or {STATE_BAR}")
    for pin in data:
        constraint_sides(cell, data, next_state, pin)

    arcs = [clock_arc(cell, clock, data, next_state, output, tree)
            for output, tree in parsed.items()]
    found = {"inputs": inputs, "outputs": outputs, "parsed": parsed, "arcs": arcs,
             "kit_cell": description.get("kit_cell"), "clock": clock, "data": data,
             "next_state": state["next_state"], "next_tree": next_state}
    if "scan" in description:
        found["scan"] = describe_scan(cell, description["scan"], data, next_state)
    return found


def describe_scan(cell, scan, data, next_state):
    """Scan input, scan enable and functional next state of a scan flop.

    The flop must store the scan input wherever the enable is high and the
    functional next state wherever it is low.
    """
    if not isinstance(scan, dict):
        raise CharacteriseError(f"{cell}: [scan] is not a table")
    keys = {"in", "enable", "next_state"}
    if set(scan) != keys:
        raise CharacteriseError(f"{cell}: [scan] needs exactly in, enable and next_state, "
                                f"not {', '.join(sorted(scan)) or 'nothing'}")
    for key in ("in", "enable"):
        if scan[key] not in data:
            raise CharacteriseError(f"{cell}: scan {key} {scan[key]!r} is not a data pin")
    if scan["in"] == scan["enable"]:
        raise CharacteriseError(f"{cell}: scan in and scan enable are both {scan['in']}")
    try:
        functional = logic.parse(scan["next_state"])
    except logic.LogicError as error:
        raise CharacteriseError(f"{cell}: scan next_state: {error}") from None
    unknown = sorted(logic.names(functional) - set(data))
    if unknown:
        raise CharacteriseError(f"{cell}: scan next_state uses {', '.join(unknown)}, "
                                f"not data pins")
    for state in states_of(data):
        wanted = state[scan["in"]] if state[scan["enable"]] else logic.evaluate(functional, state)
        if logic.evaluate(next_state, state) != wanted:
            raise CharacteriseError(f"{cell}: next_state at {logic.when(state)} is not the scan "
                                    f"in with {scan['enable']} high and the scan next_state "
                                    f"with it low")
    return dict(scan)


def constraint_sides(cell, data, tree, pin):
    """Side states of a data pin: every state of the other data pins in
    which the pin decides the next state of tree.

    For a scan enable these are both data pairs, and for D and SCD both
    levels of the pin that the enable does not select.
    """
    if pin not in data:
        raise CharacteriseError(f"{cell}: {pin} is not a data pin of the flop")
    others = [other for other in data if other != pin]
    sides = [side for side in states_of(others)
             if logic.evaluate(tree, {**side, pin: 0}) != logic.evaluate(tree, {**side, pin: 1})]
    if not sides:
        raise CharacteriseError(f"{cell}: next_state does not depend on {pin}")
    return sides


def states_of(pins):
    """Every assignment of pins, the first pin most significant."""
    return [dict(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))]


def output_level(tree, stored):
    return logic.evaluate(tree, {STATE: stored, STATE_BAR: 1 - stored})


def clock_arc(cell, clock, data, next_state, output, tree):
    """The rising-edge arc of one output with its side states.

    A side state is a pair of data states: the first stores the value from
    which the output rises at the next edge, the second the value it rises to.
    Every data state that stores that value takes part, so that both scan and
    functional paths are run from both stored values.
    """
    low = output_level(tree, 0)
    high = output_level(tree, 1)
    if low == high:
        raise CharacteriseError(f"{cell}: output {output} does not follow the stored state")
    rising_value = 1 if high > low else 0
    reach = {value: [side for side in states_of(data)
                     if logic.evaluate(next_state, side) == value] for value in (0, 1)}
    for value, found in reach.items():
        if not found:
            raise CharacteriseError(f"{cell}: no data state stores {value}")
    rising, falling = reach[rising_value], reach[1 - rising_value]
    count = max(len(rising), len(falling))
    pairs = [(falling[k % len(falling)], rising[k % len(rising)]) for k in range(count)]
    return logic.Arc(output, clock, "non_unate", pairs)


def ports(netlist, cell):
    """Port order of the cell's subcircuit in an extracted netlist."""
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise CharacteriseError(f"{cell}: extracted netlist {netlist} not found") from None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise CharacteriseError(f"{cell}: no .subckt {cell} in {netlist}")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vnb"}

# Timing parameters of a deck as sourced
DECK_TIMES = {
    "ramp":         1e-9,
    "first":        1e-9,
    "second":       3e-9,
    "clock_delay":  1e-9,
    "clock_width":  1e-9,
    "clock_period": 4e-9,
    "clock_ramp":   1e-9,
}
DECK_LOAD = 1e-15


def spice_number(value):
    """A value with the SPICE scale suffix, such as 3n for 3e-9."""
    for suffix, scale in (("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6)):
        if abs(value) < 1000 * scale:
            return f"{value / scale:g}{suffix}"
    return f"{value:g}"


def deck_values(description):
    """Every parameter of a cell's deck at the value it is sourced with."""
    values = dict(DECK_TIMES)
    for pin in description["inputs"]:
        if pin != description.get("clock"):
            values[f"{pin.lower()}_a"] = values[f"{pin.lower()}_b"] = 0
    for pin in description["outputs"]:
        values[f"load_{pin.lower()}"] = DECK_LOAD
    return values


def source_commands(description, values, vdd):
    """alter commands that give every source and load of a deck its values.

    The waveforms are those that deck_text writes as expressions, so that a
    run set this way needs no reset of the circuit.
    """
    def numbers(items):
        return " ".join(f"{item:.17g}" for item in items)

    commands = []
    for pin in description["inputs"]:
        node = pin.lower()
        if pin == description.get("clock"):
            ramp = values["clock_ramp"]
            commands.append(f"alter @v{node}[pulse] = [ {numbers([0, vdd, values['clock_delay'], ramp, ramp, values['clock_width'], values['clock_period']])} ]")
            continue
        start, end = values[f"{node}_a"] * vdd, values[f"{node}_b"] * vdd
        first, second, ramp = values["first"], values["second"], values["ramp"]
        commands.append(f"alter @v{node}[pwl] = [ {numbers([0, start, first, start, first + ramp, end, second, end, second + ramp, start])} ]")
    for pin in description["outputs"]:
        commands.append(f"alter cload_{pin.lower()} = {values[f'load_{pin.lower()}']:.17g}")
    return commands


def deck_text(cell, corner, netlist, model_deck, options, description, order):
    """One cell's deck: every input a two-edge ramp, every output a load."""
    inputs = description["inputs"]
    outputs = list(description["outputs"])
    nodes = []
    for port in order:
        if port in SUPPLY_NODES:
            nodes.append(SUPPLY_NODES[port])
        elif port in inputs or port in outputs:
            nodes.append(port.lower())
        else:
            raise CharacteriseError(f"{cell}: port {port} is neither a pin nor a supply")
    missing = [pin for pin in inputs + outputs if pin not in order]
    if missing:
        raise CharacteriseError(f"{cell}: pins {missing} are not ports of the netlist")

    lines = [f"{cell} characterisation at {corner['name']}",
             f".include {model_deck}",
             f".include {netlist}",
             f".options {options}",
             f".temp {corner['temp']:g}",
             f".param vdd = {corner['vdd']:g}",
             ".param " + " ".join(f"{name} = {spice_number(DECK_TIMES[name])}"
                                  for name in ("ramp", "first", "second")),
             "",
             "Vvpwr vpwr 0 {vdd}",
             "Vvgnd vgnd 0 0",
             "Vvnb vnb 0 0"]
    for pin in inputs:
        node = pin.lower()
        if pin == description.get("clock"):
            lines.append(".param " + " ".join(f"{name} = {spice_number(DECK_TIMES[name])}"
                                              for name in ("clock_delay", "clock_width",
                                                           "clock_period", "clock_ramp")))
            lines.append(f"V{node} {node} 0 pulse(0 {{vdd}} {{clock_delay}} {{clock_ramp}} "
                         f"{{clock_ramp}} {{clock_width}} {{clock_period}})")
            continue
        lines.append(f".param {node}_a = 0 {node}_b = 0")
        lines.append(f"V{node} {node} 0 pwl(0 {{{node}_a*vdd}} {{first}} {{{node}_a*vdd}} "
                     f"{{first+ramp}} {{{node}_b*vdd}} {{second}} {{{node}_b*vdd}} "
                     f"{{second+ramp}} {{{node}_a*vdd}})")
    for pin in outputs:
        node = pin.lower()
        lines.append(f".param load_{node} = {spice_number(DECK_LOAD)}")
        lines.append(f"Cload_{node} {node} 0 {{load_{node}}}")
    lines.append(f"Xdut {' '.join(nodes)} {cell}")
    lines.append(".end")
    return "\n".join(lines) + "\n"
