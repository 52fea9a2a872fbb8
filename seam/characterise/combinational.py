# ----------------------------------------------------------------------------
# combinational.py  edge pairs, tables and leakage of logic cells
# ----------------------------------------------------------------------------
import itertools
import math

from seam.characterise import logic
from seam.characterise.cell import CharacteriseError
from seam.characterise.corner import SUPPLY, Runs, geometric, significant
from seam.spice import measure
from seam.settings import ROOT


class Combinational(Runs):
    """Arcs of cells whose outputs are functions of their inputs."""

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
            step = stop / settings["steps_per_run"]
            self.transient(parameters, stop, step, min(step, ramp / settings["steps_per_ramp"]))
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

    # ------------------------------------------------------------------------
    # Index values
    # ------------------------------------------------------------------------
    def index(self, netlist, model_deck):
        """Slews and loads of this corner, from the reference cell's own range."""
        settings = self.settings
        cell = settings["reference_cell"]
        description = self.load(cell, netlist(cell), model_deck, ROOT / "cells")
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
    def logic_figures(self, cell, description, index):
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
