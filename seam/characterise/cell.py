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
    if "clock" in description or "state" in description:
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
    return {"inputs": inputs, "outputs": outputs, "parsed": parsed, "arcs": arcs,
            "kit_cell": description.get("kit_cell"), "clock": clock, "data": data,
            "next_state": state["next_state"], "next_tree": next_state}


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
             ".param ramp = 1n first = 1n second = 3n",
             "",
             "Vvpwr vpwr 0 {vdd}",
             "Vvgnd vgnd 0 0",
             "Vvnb vnb 0 0"]
    for pin in inputs:
        node = pin.lower()
        if pin == description.get("clock"):
            lines.append(".param clock_delay = 1n clock_width = 1n clock_period = 4n clock_ramp = 1n")
            lines.append(f"V{node} {node} 0 pulse(0 {{vdd}} {{clock_delay}} {{clock_ramp}} "
                         f"{{clock_ramp}} {{clock_width}} {{clock_period}})")
            continue
        lines.append(f".param {node}_a = 0 {node}_b = 0")
        lines.append(f"V{node} {node} 0 pwl(0 {{{node}_a*vdd}} {{first}} {{{node}_a*vdd}} "
                     f"{{first+ramp}} {{{node}_b*vdd}} {{second}} {{{node}_b*vdd}} "
                     f"{{second+ramp}} {{{node}_a*vdd}})")
    for pin in outputs:
        node = pin.lower()
        lines.append(f".param load_{node} = 1f")
        lines.append(f"Cload_{node} {node} 0 {{load_{node}}}")
    lines.append(f"Xdut {' '.join(nodes)} {cell}")
    lines.append(".end")
    return "\n".join(lines) + "\n"
