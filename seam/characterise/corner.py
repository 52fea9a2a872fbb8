# ----------------------------------------------------------------------------
# corner.py  session steps and tables shared by all cells
# ----------------------------------------------------------------------------
import itertools
import math

from seam.characterise import logic
from seam.characterise.cell import (CharacteriseError, deck_text, deck_values, describe, ports,
                                    source_commands)
from seam.spice import measure
from seam.spice.measure import MeasureError
from seam.spice.ngspice import NgspiceError
from seam.settings import ROOT

SUPPLY = "vvpwr#branch"


# ----------------------------------------------------------------------------
# Index values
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


def midpoints(index, position):
    """Geometric midpoints of the two segments either side of an inner point."""
    return {significant(math.sqrt(index[position - 1] * index[position]), 3),
            significant(math.sqrt(index[position] * index[position + 1]), 3)}


# ----------------------------------------------------------------------------
# One corner's session
# ----------------------------------------------------------------------------
class Runs:
    """Runs of every cell at one corner in one libngspice session."""

    def __init__(self, name, corner, settings, options, folder, session, seed=None,
                 cells=ROOT / "cells"):
        self.name = name
        self.cells = cells
        self.seed = seed
        self.corner = dict(corner, name=name)
        self.settings = settings
        self.local = settings["corner"][name]
        self.options = options
        self.folder = folder
        self.session = session
        self.vdd = corner["vdd"]
        self.cell = None
        self.values = None
        self.runs = 0
        self.response = None
        self.settled_at = {}
        self.searches = []

    # ------------------------------------------------------------------------
    # Session steps
    # ------------------------------------------------------------------------
    def load(self, cell, netlist, model_deck, folder=None):
        description = describe(cell, folder or self.cells)
        order = ports(netlist, cell)
        deck = self.folder / f"{cell}.sp"
        deck.write_text(deck_text(cell, self.corner, netlist, model_deck, self.options,
                                  description, order))
        self.deck = deck
        if self.cell is not None:
            self.session.command("remcirc")
        self.session.command(f"source {deck.resolve()}")
        if self.seed is not None:
            self.session.command("alterparam mc_mm_switch = 1")
        self.cell = cell
        self.description = description
        self.values = deck_values(description)
        return description

    def remember(self, parameters):
        """The deck's parameter values once parameters are set, all of them."""
        if self.values is None:
            self.values = deck_values(self.description)
        self.values.update(parameters)
        return self.values

    def alter(self, parameters):
        self.remember(parameters)
        for name, value in parameters.items():
            self.session.command(f"alterparam {name} = {value:.9g}")

        # Every reset draws the mismatch anew unless the seed is set again
        # first, and a search over redrawn circuits is not monotonic.
        if self.seed is not None:
            self.session.command(f"setseed {self.seed}")
        self.session.command("reset")

    def set_sources(self, parameters):
        """Every source and load of the deck set by alter, with no reset.

        A reset parses the circuit again and took a quarter of a flop
        constraint run. Without one, the operating point at the start of the
        next run begins from the last run's end, so only runs whose stored
        value is set by a clock edge are set this way, and never runs that
        sample mismatch, which redraws at each reset.
        """
        values = self.remember(parameters)
        for command in source_commands(self.description, values, self.vdd):
            self.session.command(command)

    def transient(self, parameters, stop, step, largest, direct=False):
        if direct and self.seed is None:
            self.set_sources(parameters)
        else:
            self.alter(parameters)

        # ngspice keeps the plot of every run, and a session slows as they
        # pile up, so the previous runs' plots go before each new one.
        self.session.command("destroy all")
        self.session.tran(step, stop, largest)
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

    def holds(self, waves, output, level, moment):
        value = measure.sample(waves["time"], waves[output], moment)
        return abs(value - level * self.vdd) <= self.settings["settle_share"] * self.vdd

    # ------------------------------------------------------------------------
    # Tables
    # ------------------------------------------------------------------------
    def arc_tables(self, cell, arc, states, index, unit, run=None, name=logic.when):
        """Delay, slew and energy tables of one arc, slowest side state at each point."""
        run = run or self.edge_pair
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
                    candidates.append((state, run(arc, state, slew, load, point)))
                if (slew, load) == middle:
                    middle_figures[:] = [figures for _, figures in candidates]
                picked = {}
                for direction in ("rise", "fall"):
                    try:
                        picked[direction] = measure.slowest(
                            [(name(state) or "none", figures[direction])
                             for state, figures in candidates])[1]
                    except MeasureError as error:
                        raise CharacteriseError(f"{point}: {error}") from None
                if "clock" in candidates[0][1]:
                    picked["clock"] = {key: max(figures["clock"][key] for _, figures in candidates)
                                       for key in candidates[0][1]["clock"]}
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
        if "clock" in cache[middle]:
            entry["clock"] = {"slews": slews}
            for key in ("rise_energy", "fall_energy"):
                entry["clock"][key] = [cache[(slew, middle[1])]["clock"][key] for slew in slews]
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
