# ----------------------------------------------------------------------------
# sequential.py  clock arcs, pin charge and leakage of flops
# ----------------------------------------------------------------------------
import math
import re

from seam.characterise import constraint, logic
from seam.characterise.cell import (SUPPLY_NODES, CharacteriseError, output_level,
                                    states_of)
from seam.characterise.corner import SUPPLY, Runs
from seam.spice import measure
from seam.spice.measure import MeasureError


IC_LINE = re.compile(r"^\.ic\s+v\(\s*([^()\s]+)\s*\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def nodesets(text):
    """Node voltages of an ngspice wrnodev file, as (node, volts) pairs.

    Comment lines start with '*'. Every other line must be '.ic v(node) = value'
    with a finite value, and the file must name at least one node.
    """
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = IC_LINE.match(stripped)
        if not match:
            raise CharacteriseError(f"node file line {number} is not '.ic v(node) = value': {stripped!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise CharacteriseError(f"node file line {number}: {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise CharacteriseError(f"node file line {number}: {match[2]!r} is not finite")
        found.append((match[1], value))
    if not found:
        raise CharacteriseError("node file names no node")
    return found


def pair_name(pair):
    """Label of a clock arc's side state: the two data states it captures."""
    return " then ".join(logic.when(state) or "none" for state in pair)


def largest_constraint(label, found):
    """The side state of the largest constraint; the first listed wins a tie.

    found holds (side state, value in seconds) pairs. A missing or garbled
    value fails, naming the side state and the label, which gives the cell,
    pin, edge and table point.
    """
    if not found:
        raise CharacteriseError(f"{label}: no side state was searched")
    best = None
    for side, value in found:
        name = logic.when(side) or "no side state"
        number = isinstance(value, (int, float)) and not isinstance(value, bool)
        if not number or not math.isfinite(value):
            raise CharacteriseError(f"{label}, {name}: search gave {value!r}, not a time")
        if best is None or value > best[1]:
            best = (side, value)
    return best


class Sequential(Runs):
    """Clock arcs of rising-edge flops."""

    # ------------------------------------------------------------------------
    # Flip-flops
    # ------------------------------------------------------------------------
    def flop_window(self, ramp, load):
        """Clock high time: the ramp, the clock-to-Q guess and the output's own response."""
        return ramp + self.local["clock_window"] + self.estimate(load)

    def flop_transient(self, parameters, stop, window):
        # The largest step is a share of the clock's high time and not of the
        # ramp. ngspice lands on every corner of the sources, so a ramp is
        # followed exactly, and its error control holds the output's edges.
        # Against a twentieth of the ramp the tables moved by 0.3% at most
        # and the flop ran twice as fast (seam characterisation, section 2).
        step = window / self.settings["steps_per_window"]
        self.transient(parameters, stop, step, step)

    def clock_run(self, arc, pair, slew, load, label):
        """Both output edges of a clock arc, from four rising clock edges.

        The first edge stores the value of the pair's first data state, the
        second and third capture the second state and then the first again,
        and the fourth captures the same value once more. Data moves a long
        setup before each edge, in the low half of the clock.
        """
        settings = self.settings
        description = self.description
        ramp = slew / (settings["slew_upper"] - settings["slew_lower"])
        setup = self.local["long_setup"]
        before, after = pair
        label = f"{label}, {pair_name(pair)}"
        parameters = {}
        for pin in description["data"]:
            parameters[f"{pin.lower()}_a"] = before[pin]
            parameters[f"{pin.lower()}_b"] = after[pin]
        for pin in description["outputs"]:
            parameters[f"load_{pin.lower()}"] = load

        clock = description["clock"].lower()
        output = arc.output.lower()
        source = f"v{clock}#branch"
        stored = logic.evaluate(description["next_tree"], before)
        tree = description["parsed"][arc.output]
        old, new = output_level(tree, stored), output_level(tree, 1 - stored)
        first_edge = "rise" if new > old else "fall"
        second_edge = "fall" if first_edge == "rise" else "rise"

        window = self.flop_window(ramp, load)
        for attempt in range(settings["window_tries"]):
            period = 2 * window + setup
            starts = [setup + k * period for k in range(4)]
            stop = starts[3] + 2 * window
            parameters.update(ramp=ramp, clock_ramp=ramp, clock_delay=setup,
                              clock_width=window - ramp, clock_period=period,
                              first=starts[1] - setup, second=starts[2] - setup)
            self.flop_transient(parameters, stop, window)
            waves = self.waves([clock, output, SUPPLY, source], label)
            inset = 1e-3 * window
            checks = ((starts[1] + window, new), (starts[2] + window, old), (stop, old))
            if all(self.holds(waves, output, level, moment - inset) for moment, level in checks):
                break
            window *= settings["window_growth"]
        else:
            raise CharacteriseError(f"{label}: output not settled after "
                                    f"{settings['window_tries']} windows")

        figures = {}
        for direction, start in ((first_edge, starts[1]), (second_edge, starts[2])):
            end = start + window
            try:
                result = measure.edge(waves["time"], waves[clock], waves[output], self.vdd,
                                      "rise", direction, start, end,
                                      settings["slew_lower"], settings["slew_upper"])
            except MeasureError as error:
                raise CharacteriseError(f"{label}: {error}") from None
            if result is None:
                raise CharacteriseError(f"{label}: output does not {direction} "
                                        f"between {start:.4g} and {end:.4g} s")
            result["energy"] = self.energy(waves, start, end, load if direction == "rise" else 0.0)
            figures[direction] = result

        # Clock edges that leave the output where it is
        time_points = waves["time"]
        figures["clock"] = {
            "rise_energy": self.energy(waves, starts[3], starts[3] + window, 0.0),
            "fall_energy": max(self.energy(waves, start + window, start + 2 * window, 0.0)
                               for start in starts[1:]),
            "rise_charge": max(abs(measure.integral(time_points, waves[source], start,
                                                    start + window)) for start in starts[1:]),
            "fall_charge": max(abs(measure.integral(time_points, waves[source], start + window,
                                                    start + 2 * window)) for start in starts[1:]),
        }
        return figures

    def flop_figures(self, cell, description, index):
        unit = self.local["time_unit"]
        clock = description["clock"]
        arcs = []
        capacitance = {clock: {"rise": 0.0, "fall": 0.0}}
        clock_power = None
        for arc in description["arcs"]:
            entry, middle = self.arc_tables(cell, arc, arc.side_states, index, unit,
                                            run=self.clock_run, name=pair_name)
            entry["type"] = "rising_edge"
            entry["when"] = None
            arcs.append(entry)
            power = entry.pop("clock")
            if clock_power is None:
                clock_power = power
            for figures in middle:
                for edge in ("rise", "fall"):
                    capacitance[clock][edge] = max(capacitance[clock][edge],
                                                   figures["clock"][f"{edge}_charge"] / self.vdd)

        slew = index["slew"][len(index["slew"]) // 2]
        load = index["load"][len(index["load"]) // 2]
        for pin in description["data"]:
            capacitance[pin] = self.data_charge(cell, description, pin, slew, load)

        leakage = self.flop_leakage(cell, description, index["slew"][0], index["load"][0])
        return {"cell": cell, "inputs": description["inputs"], "outputs": description["outputs"],
                "clock": clock, "next_state": description["next_state"], "arcs": arcs,
                "clock_power": clock_power, "capacitance": capacitance, "leakage": leakage}

    # ------------------------------------------------------------------------
    # Setup and hold
    # ------------------------------------------------------------------------
    def constraint_timing(self, kind, clock_slew, data_slew, load):
        """Ramps, clock high time and longest offset of one table point."""
        settings = self.settings
        share = settings["slew_upper"] - settings["slew_lower"]
        clock_ramp, data_ramp = clock_slew / share, data_slew / share
        window = self.flop_window(max(clock_ramp, data_ramp), load)
        longest = self.local["long_setup"] if kind == "setup" else window - 2 * data_ramp
        return clock_ramp, data_ramp, window, longest

    def constraint_run(self, pin, kind, edge, side, clock_slew, data_slew, load, offset, label):
        """Q after one capturing clock edge, the pin moving offset from it.

        The first rising clock edge stores the level that the second must
        replace. For setup the pin takes its new level offset before the
        second edge, from 50% to 50%. For hold it holds the level to be
        captured until offset after that edge and then makes the edge named,
        which would restore the stored value. A longer offset is the safer
        one for both, and a negative offset crosses the clock edge.
        """
        description = self.description
        clock_ramp, data_ramp, window, _ = self.constraint_timing(kind, clock_slew, data_slew, load)
        setup = self.local["long_setup"]
        rising = 1 if edge == "rise" else 0
        start, captured = (1 - rising, rising) if kind == "setup" else (rising, 1 - rising)

        # Clock edges and data edges
        period = window + data_ramp + setup
        second_edge = setup + period
        middle = second_edge + 0.5 * clock_ramp - 0.5 * data_ramp
        stop = second_edge + window + data_ramp
        if kind == "setup":
            first, second = middle - offset, 2 * stop
        else:
            first, second = setup + window, middle + offset

        parameters = {f"load_{output.lower()}": load for output in description["outputs"]}
        for other in description["data"]:
            levels = (start, captured) if other == pin else (side[other], side[other])
            parameters[f"{other.lower()}_a"], parameters[f"{other.lower()}_b"] = levels
        parameters.update(ramp=data_ramp, clock_ramp=clock_ramp, first=first, second=second,
                          clock_delay=setup, clock_width=window - clock_ramp,
                          clock_period=period)
        self.flop_transient(parameters, stop, window)

        # Stored and captured levels of every output
        clock = description["clock"].lower()
        waves = self.waves([clock] + [output.lower() for output in description["outputs"]], label)
        tree = description["next_tree"]
        old = logic.evaluate(tree, {**side, pin: start})
        new = logic.evaluate(tree, {**side, pin: captured})
        delays = []
        for output, output_tree in description["parsed"].items():
            level = output_level(output_tree, new)
            if not self.holds(waves, output.lower(), level, stop * (1 - 1e-6)):
                return constraint.Sample(False, None)
            direction = "rise" if level > output_level(output_tree, old) else "fall"
            try:
                found = measure.edge(waves["time"], waves[clock], waves[output.lower()], self.vdd,
                                     "rise", direction, second_edge, stop,
                                     self.settings["slew_lower"], self.settings["slew_upper"])
            except MeasureError as error:
                raise CharacteriseError(f"{label}: {error}") from None
            if found is None:
                return constraint.Sample(False, None)
            delays.append(found["delay"])
        return constraint.Sample(True, max(delays))

    def constraint_search(self, pin, kind, edge, side, clock_slew, data_slew, load, label,
                          guess=None):
        """Least offset at which the flop captures, by the bisection of R5.

        guess, a neighbouring table point's value, narrows the first bracket.
        """
        *_, longest = self.constraint_timing(kind, clock_slew, data_slew, load)
        label = f"{label}, {logic.when(side) or 'no side state'}"

        def simulate(offset):
            return self.constraint_run(pin, kind, edge, side, clock_slew, data_slew, load,
                                       offset, label)

        try:
            return constraint.search(simulate, label, longest, self.local["resolution"],
                                     self.local["floor"], self.settings["search_runs"],
                                     guess=guess)
        except constraint.ConstraintError as error:
            raise CharacteriseError(str(error)) from None

    def data_charge(self, cell, description, pin, slew, load):
        """Charge over swing of a data pin with the clock low, the larger over side states."""
        settings = self.settings
        ramp = slew / (settings["slew_upper"] - settings["slew_lower"])
        window = self.flop_window(ramp, load)
        first, second = ramp, ramp + window
        stop = second + window
        source = f"v{pin.lower()}#branch"
        others = [other for other in description["data"] if other != pin]
        found = {"rise": 0.0, "fall": 0.0}
        for side in states_of(others):
            parameters = {f"load_{output.lower()}": load for output in description["outputs"]}
            for other in description["data"]:
                start, end = (0, 1) if other == pin else (side[other], side[other])
                parameters[f"{other.lower()}_a"] = start
                parameters[f"{other.lower()}_b"] = end
            parameters.update(ramp=ramp, clock_ramp=ramp, first=first, second=second,
                              clock_delay=2 * stop, clock_width=stop, clock_period=4 * stop)
            self.flop_transient(parameters, stop, window)
            label = f"{cell} {pin} capacitance with {logic.when(side) or 'no side state'}"
            waves = self.waves([source], label)
            for edge, start, end in (("rise", first, second), ("fall", second, stop)):
                charge = abs(measure.integral(waves["time"], waves[source], start, end))
                found[edge] = max(found[edge], charge / self.vdd)
        return found

    def flop_leakage(self, cell, description, slew, load):
        """Leakage power in every data state and stored value, the clock low.

        No operating point knows the stored value, so a transient first
        captures it at one clock edge and then applies the data state. An
        operating point seeded with the transient's last node voltages then
        settles the nodes that only leakage moves, which at ss_n40C_0v45 take
        seconds and so still carry charging current at the end of any
        transient the budget allows.
        """
        settings = self.settings
        data, clock = description["data"], description["clock"]
        tree = description["next_tree"]
        ramp = slew / (settings["slew_upper"] - settings["slew_lower"])
        setup = self.local["long_setup"]
        window = self.flop_window(ramp, load)
        first = setup + 2 * window
        stop = first + ramp + settings["leakage_windows"] * window

        states = []
        for stored in (0, 1):
            for side in states_of(data):
                capture = side
                if logic.evaluate(tree, side) != stored:
                    capture = next(other for other in states_of(data)
                                   if logic.evaluate(tree, other) == stored)
                parameters = {f"load_{output.lower()}": load for output in description["outputs"]}
                for pin in data:
                    parameters[f"{pin.lower()}_a"] = capture[pin]
                    parameters[f"{pin.lower()}_b"] = side[pin]
                parameters.update(ramp=ramp, clock_ramp=ramp, first=first, second=2 * stop,
                                  clock_delay=setup, clock_width=window - ramp,
                                  clock_period=4 * stop)
                self.flop_transient(parameters, stop, window)

                state = {clock: 0, **side}
                for output, output_tree in description["parsed"].items():
                    state[output] = output_level(output_tree, stored)
                label = f"{cell} leakage at {logic.when(state)}"
                waves = self.waves([output.lower() for output in description["outputs"]], label)
                for output in description["outputs"]:
                    if not self.holds(waves, output.lower(), state[output], stop * (1 - 1e-6)):
                        raise CharacteriseError(f"{label}: {output} does not hold its value")

                nodes = self.folder / f"{cell}_leakage.nodes"
                nodes.unlink(missing_ok=True)
                self.session.command(f"wrnodev {nodes.resolve()}")
                levels = {pin: side[pin] for pin in data}
                current = self.settled_current(cell, description, nodes, levels, label)
                states.append({"state": state, "power": current * self.vdd})
        return states

    def settled_current(self, cell, description, nodes, levels, label):
        """Supply current of an operating point seeded from a node file.

        The cell's deck is sourced again with every data input held at its
        level, the clock low, and each node of the file as a nodeset; the
        current is read where it returns to VGND and VNB. The cell's own deck
        is sourced back afterwards.
        """
        try:
            seeds = nodesets(nodes.read_text())
        except FileNotFoundError:
            raise CharacteriseError(f"{label}: ngspice wrote no node file {nodes}") from None
        except CharacteriseError as error:
            raise CharacteriseError(f"{label}: {error}") from None

        text = self.deck.read_text()
        if not text.rstrip().endswith(".end"):
            raise CharacteriseError(f"{label}: {self.deck} does not end in .end")
        body = text.rstrip()[:-len(".end")]
        # Nodes that a source drives take no nodeset.
        driven = set(SUPPLY_NODES.values()) | {pin.lower() for pin in description["inputs"]}
        lines = [f".param {pin.lower()}_a = {level}" for pin, level in levels.items()]
        lines += [f".nodeset v({node}) = {value:.9g}" for node, value in seeds if node.lower() not in driven]
        state_deck = self.folder / f"{cell}_leakage.sp"
        state_deck.write_text(body + "\n".join(lines) + "\n.end\n")

        self.session.command("remcirc")
        self.session.command(f"source {state_deck.resolve()}")
        self.session.command("op")
        current = sum(float(self.session.vector(f"{source}#branch")[0]) for source in ("vvgnd", "vvnb"))
        self.session.command("remcirc")
        self.session.command(f"source {self.deck.resolve()}")
        if self.seed is not None:
            self.session.command("alterparam mc_mm_switch = 1")
        if not math.isfinite(current):
            raise CharacteriseError(f"{label}: current {current}")
        return current
