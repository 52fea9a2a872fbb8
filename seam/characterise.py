# ----------------------------------------------------------------------------
# characterise.py  timing, energy and leakage of the cells
# ----------------------------------------------------------------------------
import argparse
import itertools
import json
import math
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from seam import liberty, logic, measure, models
from seam.measure import MeasureError
from seam.liberty import LibertyError
from seam.ngspice import NgspiceError

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = ROOT / "signoff" / "seam.toml"
LIMITS   = ROOT / "signoff" / "seam.limits.toml"
SETTINGS = ROOT / "tech" / "characterisation.toml"
SUPPLY   = "vvpwr#branch"


class CharacteriseError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CharacteriseError(f"{path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None


def corners(limits):
    """Corner name to process, vdd and temperature, from the limits file."""
    table = {}
    for corner in limits.get("corner", []):
        try:
            table[corner["name"]] = {"process": corner["process"],
                                     "vdd":     float(corner["vdd"]),
                                     "temp":    float(corner["temp"])}
        except (KeyError, TypeError, ValueError) as error:
            raise CharacteriseError(f"corner {corner} lacks or garbles {error}") from None
    if not table:
        raise CharacteriseError("the limits file names no corner")
    return table


def spice_options(config):
    """The [spice] options of the sign-off configuration, which every run shares."""
    options = config.get("spice", {}).get("options")
    if not isinstance(options, str) or not options.strip():
        raise CharacteriseError("signoff/seam.toml has no [spice] options")
    return options.strip()


def describe(cell, folder=ROOT / "cells"):
    """Inputs, parsed output functions and kit cell of one cell."""
    description = read_toml(folder / cell / "cell.toml")
    inputs = description.get("inputs")
    outputs = description.get("outputs")
    if not isinstance(inputs, list) or not inputs or not isinstance(outputs, dict) or not outputs:
        raise CharacteriseError(f"{cell}: cell.toml needs inputs and [outputs]")
    try:
        parsed = {name: logic.parse(text) for name, text in outputs.items()}
        arcs = logic.arcs(inputs, outputs)
    except logic.LogicError as error:
        raise CharacteriseError(f"{cell}: {error}") from None
    return {"inputs": inputs, "outputs": outputs, "parsed": parsed, "arcs": arcs,
            "kit_cell": description.get("kit_cell")}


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


# ----------------------------------------------------------------------------
# One corner's session
# ----------------------------------------------------------------------------
def significant(value, digits=2):
    """value rounded to digits significant figures."""
    if value <= 0 or not math.isfinite(value):
        raise CharacteriseError(f"index value {value} is not a positive number")
    exponent = math.floor(math.log10(value)) - digits + 1
    return round(value / 10 ** exponent) * 10 ** exponent


def geometric(low, high, count):
    if not 0 < low < high:
        raise CharacteriseError(f"index range {low:.3g} to {high:.3g} does not rise")
    ratio = (high / low) ** (1.0 / (count - 1))
    return [significant(low * ratio ** k) for k in range(count)]


class Corner:
    """Runs of every cell at one corner in one libngspice session."""

    def __init__(self, name, corner, settings, options, folder, session, seed=None):
        self.name = name
        self.seed = seed
        self.corner = dict(corner, name=name)
        self.settings = settings
        self.local = settings["corner"][name]
        self.options = options
        self.folder = folder
        self.session = session
        self.vdd = corner["vdd"]
        self.cell = None
        self.runs = 0
        self.response = None

    # ------------------------------------------------------------------------
    # Session steps
    # ------------------------------------------------------------------------
    def load(self, cell, netlist, model_deck):
        description = describe(cell)
        order = ports(netlist, cell)
        deck = self.folder / f"{cell}.sp"
        deck.write_text(deck_text(cell, self.corner, netlist, model_deck, self.options,
                                  description, order))
        if self.cell is not None:
            self.session.command("remcirc")
        self.session.command(f"source {deck.resolve()}")
        if self.seed is not None:
            self.session.command("alterparam mc_mm_switch = 1")
        self.cell = cell
        self.description = description
        return description

    def alter(self, parameters):
        for name, value in parameters.items():
            self.session.command(f"alterparam {name} = {value:.9g}")

        # Every reset draws the mismatch anew unless the seed is set again
        # first, and a search over redrawn circuits is not monotonic.
        if self.seed is not None:
            self.session.command(f"setseed {self.seed}")
        self.session.command("reset")

    def transient(self, parameters, stop, ramp):
        self.alter(parameters)
        step = stop / self.settings["steps_per_run"]
        largest = min(step, ramp / self.settings["steps_per_ramp"])

        # ngspice keeps the plot of every run, and a session slows as they
        # pile up, so the previous runs' plots go before each new one.
        self.session.command("destroy all")
        self.session.command(f"tran {step:.9g} {stop:.9g} 0 {largest:.9g}")
        self.runs += 1

    def waves(self, names, label):
        """Vectors of the last run; a missing or garbled one names the point."""
        try:
            time_points = self.session.vector("time")
            waves = {"time": time_points}
            for name in names:
                waves[name] = self.session.vector(name)
                measure.check_waveform(time_points, waves[name], name)
        except (NgspiceError, MeasureError) as error:
            raise CharacteriseError(f"{label}: {error}") from None
        return waves

    # ------------------------------------------------------------------------
    # One edge pair
    # ------------------------------------------------------------------------
    def edge_pair(self, arc, side_state, slew, load, label):
        """Both output edges of one arc: the input rises, then falls back."""
        settings = self.settings
        ramp = slew / (settings["slew_upper"] - settings["slew_lower"])
        parameters = {}
        for pin in self.description["inputs"]:
            if pin == arc.input:
                start, end = 0, 1
            else:
                start = end = side_state.get(pin, 0)
            parameters[f"{pin.lower()}_a"] = start
            parameters[f"{pin.lower()}_b"] = end
        for pin in self.description["outputs"]:
            parameters[f"load_{pin.lower()}"] = load

        output = arc.output.lower()
        source = f"v{arc.input.lower()}#branch"
        first_edge = "rise" if arc.sense == "positive_unate" else "fall"
        second_edge = "fall" if first_edge == "rise" else "rise"

        window = ramp + settings["window_factor"] * self.estimate(load)
        for attempt in range(settings["window_tries"]):
            first = ramp
            second = first + window
            stop = second + window
            parameters.update(ramp=ramp, first=first, second=second)
            self.transient(parameters, stop, ramp)
            waves = self.waves([arc.input.lower(), output, SUPPLY, source], label)
            # Settling is sampled just inside each half, since the run's last
            # time point can fall a rounding error short of stop.
            inset = 1e-3 * window
            if self.settled(waves, output, first_edge, second - inset) and \
                    self.settled(waves, output, second_edge, stop - inset):
                break
            window *= settings["window_growth"]
        else:
            raise CharacteriseError(f"{label}: output not settled after "
                                    f"{settings['window_tries']} windows")

        figures = {}
        for direction, start, end in ((first_edge, first, second), (second_edge, second, stop)):
            input_direction = "rise" if start == first else "fall"
            result = measure.edge(waves["time"], waves[arc.input.lower()], waves[output],
                                  self.vdd, input_direction, direction, start, end,
                                  settings["slew_lower"], settings["slew_upper"])
            if result is None:
                raise CharacteriseError(f"{label}: output does not {direction} "
                                        f"between {start:.4g} and {end:.4g} s")
            result["energy"] = self.energy(waves, start, end, load if direction == "rise" else 0.0)
            result["charge"] = abs(measure.integral(waves["time"], waves[source], start, end))
            result["input"] = input_direction
            figures[direction] = result
        return figures

    def settled(self, waves, output, direction, moment):
        rail = self.vdd if direction == "rise" else 0.0
        value = measure.sample(waves["time"], waves[output], moment)
        return abs(value - rail) <= self.settings["settle_share"] * self.vdd

    def energy(self, waves, start, end, charged):
        """Supply energy of one edge less leakage and the load the supply charged."""
        time_points = waves["time"]
        drawn = -waves[SUPPLY]
        tail = end - 0.05 * (end - start)
        leakage = measure.mean(time_points, drawn, tail, end)
        total = self.vdd * measure.integral(time_points, drawn, start, end)
        return total - self.vdd * leakage * (end - start) - charged * self.vdd ** 2

    def estimate(self, load):
        """Expected response time (delay plus slew) at a load, from the first pass."""
        if self.response is None:
            return self.local["first_window"] / self.settings["window_factor"]
        intercept, slope = self.response
        return max(intercept + slope * load, intercept)

    # ------------------------------------------------------------------------
    # Index values
    # ------------------------------------------------------------------------
    def index(self, netlist, model_deck):
        """Slews and loads of this corner, from the reference cell's own range."""
        settings = self.settings
        cell = settings["reference_cell"]
        description = self.load(cell, netlist(cell), model_deck)
        arc = description["arcs"][0]
        side = arc.side_states[0]
        slew = self.local["first_slew"]

        probe_load = 2e-15
        figures = self.edge_pair(arc, side, slew, probe_load, f"{cell} first pass")
        capacitance = 0.5 * (figures["rise"]["charge"] + figures["fall"]["charge"]) / self.vdd
        loads = [significant(capacitance * fanout) for fanout in settings["fanouts"]]
        if len(set(loads)) != len(loads):
            raise CharacteriseError(f"loads {loads} repeat after rounding")

        responses = []
        for load in (loads[0], loads[-1]):
            figures = self.edge_pair(arc, side, slew, load, f"{cell} first pass")
            slowest = max(figures.values(), key=lambda edge: edge["delay"])
            responses.append((load, slowest["delay"] + slowest["slew"],
                              min(edge["slew"] for edge in figures.values()),
                              max(edge["slew"] for edge in figures.values())))
        (low_load, low_time, low_slew, _), (high_load, high_time, _, high_slew) = responses
        slope = (high_time - low_time) / (high_load - low_load)
        self.response = (low_time - slope * low_load, slope)

        slews = geometric(0.5 * low_slew, high_slew, settings["table_points"])
        return {"slew": slews, "load": loads, "reference_capacitance": capacitance}

    # ------------------------------------------------------------------------
    # One cell
    # ------------------------------------------------------------------------
    def cell_figures(self, cell, netlist, model_deck, index):
        description = self.load(cell, netlist, model_deck)
        unit = self.local["time_unit"]
        arcs = []
        capacitance = {pin: {"rise": 0.0, "fall": 0.0} for pin in description["inputs"]}

        for arc in description["arcs"]:
            grouped = len([other for other in description["arcs"]
                           if other.output == arc.output and other.input == arc.input]) > 1
            groups = [[state] for state in arc.side_states] if grouped else [arc.side_states]
            for states in groups:
                entry, middle = self.arc_tables(cell, arc, states, index, unit)
                entry["when"] = logic.when(states[0]) if grouped else None
                arcs.append(entry)

                # Charge over swing at the middle table point, the larger over
                # side states, from the runs the table already made.
                pin = capacitance[arc.input]
                for figures in middle:
                    for edge in figures.values():
                        pin[edge["input"]] = max(pin[edge["input"]], edge["charge"] / self.vdd)

        leakage = self.leakage(cell, description)
        return {"cell": cell, "inputs": description["inputs"],
                "outputs": description["outputs"], "arcs": arcs,
                "capacitance": capacitance, "leakage": leakage}

    def arc_tables(self, cell, arc, states, index, unit):
        """Delay, slew and energy tables of one arc, slowest side state at each point."""
        slews = list(index["slew"])
        loads = list(index["load"])
        middle = (slews[len(slews) // 2], loads[len(loads) // 2])
        cache = {}
        middle_figures = []

        def fill():
            for slew, load in itertools.product(slews, loads):
                if (slew, load) in cache:
                    continue
                point = (f"{cell} {arc.input} to {arc.output} at slew {slew / unit:.4g}, "
                         f"load {load * 1e15:.4g} fF")
                candidates = []
                for state in states:
                    candidates.append((state, self.edge_pair(arc, state, slew, load, point)))
                if (slew, load) == middle:
                    middle_figures[:] = [figures for _, figures in candidates]
                picked = {}
                for direction in ("rise", "fall"):
                    try:
                        picked[direction] = measure.slowest(
                            [(logic.when(state) or "none", figures[direction])
                             for state, figures in candidates])[1]
                    except MeasureError as error:
                        raise CharacteriseError(f"{point}: {error}") from None
                cache[(slew, load)] = picked

        fill()
        added_slews, added_loads = self.bends(cache, slews, loads)
        if added_slews or added_loads:
            slews = sorted(set(slews) | added_slews)
            loads = sorted(set(loads) | added_loads)
            fill()

        tables = {}
        for name, direction, key in (("cell_rise", "rise", "delay"),
                                     ("rise_transition", "rise", "slew"),
                                     ("cell_fall", "fall", "delay"),
                                     ("fall_transition", "fall", "slew"),
                                     ("rise_energy", "rise", "energy"),
                                     ("fall_energy", "fall", "energy")):
            tables[name] = [[cache[(slew, load)][direction][key] for load in loads]
                            for slew in slews]
        entry = {"output": arc.output, "input": arc.input, "sense": arc.sense,
                 "slews": slews, "loads": loads, "tables": tables}
        return entry, middle_figures

    def bends(self, cache, slews, loads):
        """Midpoints to add either side of any point where a table bends sharply."""
        limit = self.settings["bend_limit"]
        added_slews, added_loads = set(), set()
        for direction, key in itertools.product(("rise", "fall"), ("delay", "slew")):
            for load in loads:
                row = [cache[(slew, load)][direction][key] for slew in slews]
                position, size = measure.bend(slews, row)
                if size > limit:
                    added_slews |= midpoints(slews, position)
            for slew in slews:
                row = [cache[(slew, load)][direction][key] for load in loads]
                position, size = measure.bend(loads, row)
                if size > limit:
                    added_loads |= midpoints(loads, position)
        return added_slews, added_loads

    # ------------------------------------------------------------------------
    # Leakage
    # ------------------------------------------------------------------------
    def leakage(self, cell, description):
        """Leakage power in every input state, from the operating point.

        The current is read where it returns to VGND and VNB. At ss_n40C_0v45
        a cell leaks near 1e-17 A, and the branch currents of the supplies
        then carry rounding noise of that size (2^-56 A was seen on VPB).
        """
        states = []
        inputs = description["inputs"]
        for levels in itertools.product((0, 1), repeat=len(inputs)):
            parameters = {}
            for pin, level in zip(inputs, levels):
                parameters[f"{pin.lower()}_a"] = level
                parameters[f"{pin.lower()}_b"] = level
            self.alter(parameters)
            self.session.command("op")
            current = sum(float(self.session.vector(f"{source}#branch")[0])
                          for source in ("vvgnd", "vvnb"))
            if not math.isfinite(current):
                raise CharacteriseError(f"{cell} leakage at {levels}: current {current}")
            states.append({"state": dict(zip(inputs, levels)), "power": current * self.vdd})
        return states


def midpoints(index, position):
    """Geometric midpoints of the two segments either side of an inner point."""
    return {significant(math.sqrt(index[position - 1] * index[position]), 3),
            significant(math.sqrt(index[position] * index[position + 1]), 3)}


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------
def run_corner(name, cells, out, seed=None):
    from seam.session import Session

    settings = read_toml(SETTINGS)
    config = read_toml(CONFIG)
    table = corners(read_toml(LIMITS))
    if name not in table:
        raise CharacteriseError(f"corner {name} is not in {LIMITS.name}")
    if name not in settings.get("corner", {}):
        raise CharacteriseError(f"corner {name} has no settings in {SETTINGS.name}")
    corner = table[name]

    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    model_deck = out / "models" / f"{corner['process']}.spice"
    model_deck.parent.mkdir(parents=True, exist_ok=True)
    models.write_reduced(corner["process"], settings["devices"], model_deck)

    def netlist(cell):
        return (ROOT / "build" / "extracted" / f"{cell}.spice").resolve()

    started = time.monotonic()
    session = Session(folder / "ngspice.log")
    runner = Corner(name, corner, settings, spice_options(config), folder, session, seed)
    index = runner.index(netlist, model_deck.resolve())

    results = {"corner": dict(corner, name=name), "index": index, "cells": []}
    for cell in cells:
        results["cells"].append(runner.cell_figures(cell, netlist(cell), model_deck.resolve(),
                                                    index))
    results["transients"] = runner.runs
    results["seconds"] = round(time.monotonic() - started, 1)
    session.close()

    (folder / "results.json").write_text(json.dumps(results, indent=1, default=str) + "\n")
    print(f"{name}: {len(cells)} cells, {runner.runs} transients, {results['seconds']} s")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m seam.characterise")
    parser.add_argument("--corner", help="one corner, in this process")
    parser.add_argument("--out", default="build/lib", type=Path)
    parser.add_argument("--seed", type=int, help="sample mismatch with this seed")
    parser.add_argument("cells", nargs="*")
    options = parser.parse_args(arguments)

    try:
        cells = options.cells or read_toml(CONFIG)["library"]["cells"]
        if options.corner:
            run_corner(options.corner, cells, options.out.resolve(), options.seed)
            return 0

        # One process per corner, because libngspice keeps one circuit state
        # per process. The corners run side by side.
        # Each worker starts in its own run folder, where ngspice leaves its
        # side files, with one thread for OpenMP and for the BLAS of NumPy.
        names = list(corners(read_toml(LIMITS)))
        out = options.out.resolve()
        environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1",
                           PYTHONPATH=str(ROOT))
        workers = []
        for name in names:
            (out / name).mkdir(parents=True, exist_ok=True)
            seed = [] if options.seed is None else ["--seed", str(options.seed)]
            workers.append(subprocess.Popen([sys.executable, "-m", "seam.characterise",
                                             "--corner", name, "--out", str(out), *seed, *cells],
                                            cwd=out / name, env=environment))
        failed = [name for name, worker in zip(names, workers) if worker.wait() != 0]
        if failed:
            raise CharacteriseError(f"characterisation failed at {', '.join(failed)}")

        for name in names:
            liberty.write(options.out / name / "results.json",
                          options.out / f"seam__{name}.lib")
    except (CharacteriseError, NgspiceError, MeasureError, models.ModelError,
            LibertyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
