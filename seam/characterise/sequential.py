# ----------------------------------------------------------------------------
# sequential.py  clock arcs, setup, hold, charge and leakage of flops
# ----------------------------------------------------------------------------
import contextlib
import math
import re
import time

from seam.characterise import constraint, logic
from seam.characterise.cell import (SUPPLY_NODES, CharacteriseError, constraint_sides,
                                    output_level, states_of)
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


def source_corners(parameters, stop):
    """Corners of a flop deck's clock pulse and data ramps up to stop."""
    value = parameters.get
    corners = []
    for name in ("first", "second"):
        if value(name) is not None and value("ramp") is not None:
            corners += [value(name), value(name) + value("ramp")]
    delay, ramp = value("clock_delay"), value("clock_ramp")
    width, period = value("clock_width"), value("clock_period")
    if None not in (delay, ramp, width, period):
        start = delay
        while start < stop:
            corners += [start, start + ramp, start + ramp + width, start + 2 * ramp + width]
            start += period
    return sorted(corner for corner in corners if 0 < corner <= stop)


def predicted(values, row, column, shifts, first=None):
    """A table point's value from the points before it, or None.

    The first point takes first, the same point of the last pin's table of
    the same kind and edge. The last takes the sum of its neighbours' moves
    from the first. The second and third take the first point's value moved
    by what the data slew and the clock slew moved the last table of the
    same kind.
    """
    if (row, column) == (0, 0):
        return first
    if (row, column) == (1, 1):
        return values[0][1] + values[1][0] - values[0][0]
    if shifts is None:
        return None
    data_shift, clock_shift = shifts
    return values[0][0] + (data_shift if (row, column) == (0, 1) else clock_shift)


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

    def learned_window(self, slew, ramp, load):
        """A clock high time from the cell's clock runs at the same slew, or None.

        Each run at the slew gives the time from the clock's mid-swing to a
        settled output at its load, and the reference cell's response slope
        carries it to this load.
        """
        found = self.settled_at.get((self.cell, slew))
        if not found or self.response is None:
            return None
        slope = self.response[1]
        settle = max(settled + slope * (load - at) for at, settled in found)
        return ramp + self.settings["learned_settles"] * settle

    def flop_transient(self, parameters, stop, step, spans=None, direct=True):
        """A flop run whose step is at most step, inside the spans where given.

        A span is (start, end) at step or (start, end, largest). ngspice lands
        on every corner of the sources, so a ramp is followed exactly with a
        step far longer than its twentieth, and its error control holds the
        output's edges (seam characterisation, section 2.1). Outside the spans
        the step is left to ngspice, up to a tenth of the run.
        """
        if spans is None:
            self.session.bound_steps([])
            self.transient(parameters, stop, step, step, direct)
            return
        # Each span opens lead_in_steps of its step early. Entered from a
        # free step, the trapezoidal rule carries an error into the currents
        # at the span's first corner, and a clock edge's charge came out 1.1%
        # low at tt_027C_0v50 when the span opened on the edge itself.
        lead_in = self.settings["lead_in_steps"]
        bounded = []
        for span in spans:
            largest = span[2] if len(span) > 2 else step
            if span[0] < stop:
                bounded.append((max(0.0, span[0] - lead_in * largest), min(span[1], stop), largest))
        # The corners follow every parameter of the deck, those this run
        # leaves as the last one set them too.
        values = dict(self.values or {}, **parameters)
        self.session.bound_steps(bounded, source_corners(values, stop))
        try:
            self.transient(parameters, stop, step, stop / 10, direct)
        finally:
            self.session.bound_steps([])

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

        # The step is a share of the first guess of the high time, while the
        # high time itself, and with it the bounded spans, follows the
        # output's settling at the same slew once a run there has shown it.
        guess = self.flop_window(ramp, load)
        step = guess / settings["steps_per_window"]
        window = min(guess, self.learned_window(slew, ramp, load) or guess)
        for attempt in range(settings["window_tries"]):
            period = 2 * window + setup
            starts = [setup + k * period for k in range(4)]
            stop = starts[3] + 2 * window
            parameters.update(ramp=ramp, clock_ramp=ramp, clock_delay=setup,
                              clock_width=window - ramp, clock_period=period,
                              first=starts[1] - setup, second=starts[2] - setup)
            moving = ramp + settings["moving_windows"] * window
            spans = [(start, start + window) for start in starts]
            spans += [(start + window, start + window + moving) for start in starts]
            spans += [(start - setup, start - setup + moving) for start in starts[1:3]]
            self.flop_transient(parameters, stop, step, spans)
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
        self.settled_at.setdefault((self.cell, slew), []).append(
            (load, max(figures[edge]["delay"] + 2 * figures[edge]["slew"] for edge in figures)))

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
        parts = {}

        # Clock-to-Q tables take every other point of the corner's grid, the
        # least, middle and greatest slews and loads.
        grid = {"slew": index["slew"][::2], "load": index["load"][::2]}
        with self.part(parts, "clock_arcs"):
            for arc in description["arcs"]:
                entry, middle = self.arc_tables(cell, arc, arc.side_states, grid, unit,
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
        with self.part(parts, "capacitance"):
            for pin in description["data"]:
                capacitance[pin] = self.data_charge(cell, description, pin, slew, load)

        with self.part(parts, "leakage"):
            leakage = self.flop_leakage(cell, description, index["slew"][0], index["load"][0])

        self.searches = []
        with self.part(parts, "constraints"):
            constraints = self.flop_constraints(cell, description, index, arcs)
        searched = sum(search["transients"] for search in self.searches)
        parts["constraints"].update(searches=len(self.searches), search_transients=searched,
                                    guessed=sum(search["guessed"] for search in self.searches))

        figures = {"cell": cell, "inputs": description["inputs"], "outputs": description["outputs"],
                   "clock": clock, "next_state": description["next_state"], "arcs": arcs,
                   "clock_power": clock_power, "capacitance": capacitance, "leakage": leakage,
                   "constraints": constraints, "parts": parts}
        if description.get("scan"):
            figures["scan"] = description["scan"]
        return figures

    @contextlib.contextmanager
    def part(self, parts, name):
        """Transients and seconds of one part of a cell's characterisation."""
        began, runs = time.monotonic(), self.runs
        yield
        parts[name] = {"transients": self.runs - runs,
                       "seconds": round(time.monotonic() - began, 1)}

    # ------------------------------------------------------------------------
    # Setup and hold
    # ------------------------------------------------------------------------
    def constraint_timing(self, kind, clock_slew, data_slew, settle):
        """Ramps, time step and longest offset of one table point.

        settle is the time from the clock's mid-swing to a settled Q, taken
        from the clock-to-Q table at the point's clock slew. Every constraint
        run bounds its step to a share of it while the flop moves.
        """
        settings = self.settings
        if not (isinstance(settle, float) and math.isfinite(settle) and settle > 0):
            raise CharacteriseError(f"settling time {settle!r} is not a positive time")
        share = settings["slew_upper"] - settings["slew_lower"]
        timing = {"clock_ramp": clock_slew / share, "data_ramp": data_slew / share,
                  "settle": settle, "step": settle / settings["steps_per_settle"][kind]}
        # A hold run's data must not start to move back before Q has settled,
        # or its long-offset clock-to-Q is pushed out too: at the greatest
        # slews of tt_027C_0v50 a data edge that started with Q still
        # switching moved the reference by 0.46%.
        timing["longest"] = (self.local["long_setup"] if kind == "setup"
                             else settle + timing["data_ramp"])
        return timing

    def constraint_run(self, pin, kind, edge, side, timing, offset, label):
        """Q after one capturing clock edge, the pin moving offset from it.

        The first rising clock edge stores the level that the second must
        replace. For setup the pin takes its new level offset before the
        second edge, from 50% to 50%. For hold it holds the level to be
        captured until offset after that edge and then makes the edge named,
        which would restore the stored value. A longer offset is the safer
        one for both, and a negative offset crosses the clock edge.

        The time step is bounded while the flop moves, from each clock and
        data edge until it has settled, and left to ngspice in the quiet
        spans between, which the lead between the two edges leaves long.
        """
        description = self.description
        settings = self.settings
        clock_ramp, data_ramp = timing["clock_ramp"], timing["data_ramp"]
        settle, step = timing["settle"], timing["step"]
        rising = 1 if edge == "rise" else 0
        start, captured = (1 - rising, rising) if kind == "setup" else (rising, 1 - rising)

        # Clock edges and data edges
        capture = 0.5 * clock_ramp + settings["capture_settles"] * settle
        tail = capture
        if kind == "hold":
            tail = max(capture, 0.5 * clock_ramp + 0.5 * data_ramp + max(offset, 0.0) + settle)
        width = tail
        first_edge = clock_ramp
        fall = first_edge + clock_ramp + width
        quiet = fall + 2 * clock_ramp + settle
        if kind == "setup":
            second_edge = quiet + max(0.0, offset + 0.5 * data_ramp - 0.5 * clock_ramp)
            first = second_edge + 0.5 * clock_ramp - 0.5 * data_ramp - offset
            second = None
        else:
            first = quiet
            second_edge = first + data_ramp + self.local["long_setup"]
            second = second_edge + 0.5 * clock_ramp - 0.5 * data_ramp + offset
        stop = second_edge + tail

        parameters = {f"load_{output.lower()}": timing["load"] for output in description["outputs"]}
        for other in description["data"]:
            levels = (start, captured) if other == pin else (side[other], side[other])
            parameters[f"{other.lower()}_a"], parameters[f"{other.lower()}_b"] = levels
        parameters.update(ramp=data_ramp, clock_ramp=clock_ramp, first=first,
                          second=2 * stop if second is None else second,
                          clock_delay=first_edge, clock_width=width,
                          clock_period=second_edge - first_edge)

        # The first capture only stores the old value, so it takes a longer
        # step. A hold run's step stays bounded from its first data edge on,
        # because nodes that the edge leaves drifting set clock-to-Q to
        # within 0.1%, and a step left free in the lead moved a hold at
        # tt_027C_0v50 by three resolutions. The step is fine from shortly
        # before the edges that decide until Q has settled.
        moving = settings["moving_settles"] * settle
        coarse = settings["coarse_steps"] * step
        spans = [(first_edge, first_edge + capture, settings["first_capture_steps"] * step),
                 (fall, fall + clock_ramp + moving, settings["first_capture_steps"] * step)]
        near = min(second_edge, second or second_edge) - settings["near_settles"] * settle
        decided = min(stop, max(second_edge + 0.5 * clock_ramp + settings["fine_settles"] * settle,
                                (second or 0.0) + data_ramp + moving))
        if second is None and first < near:
            spans += [(first, first + data_ramp + moving), (near, decided)]
        elif second is None:
            spans.append((first, decided))
        elif first < near:
            spans += [(first, near, coarse), (near, decided)]
        else:
            spans.append((first, decided))
        if decided < stop:
            spans.append((decided, stop, coarse))
        self.flop_transient(parameters, stop, step, spans)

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
                                     settings["slew_lower"], settings["slew_upper"])
            except MeasureError as error:
                raise CharacteriseError(f"{label}: {error}") from None
            if found is None:
                return constraint.Sample(False, None)
            delays.append(found["delay"])
        return constraint.Sample(True, max(delays))

    def constraint_search(self, pin, kind, edge, side, clock_slew, data_slew, load, settle, label,
                          guess=None, failing=None):
        """Least offset at which the flop captures, by the criterion of R5.

        guess, a value predicted from the neighbouring table points, starts
        the bracket guess_settles of the settling time either side of it.
        failing is an offset at which the flop has already failed.
        """
        timing = self.constraint_timing(kind, clock_slew, data_slew, settle)
        timing["load"] = load
        label = f"{label}, {logic.when(side) or 'no side state'}"
        reach = None if guess is None else self.settings["guess_settles"] * settle
        if guess is not None and guess >= timing["longest"]:
            guess = reach = None

        def simulate(offset):
            return self.constraint_run(pin, kind, edge, side, timing, offset, label)

        try:
            return constraint.search(simulate, label, timing["longest"], self.local["resolution"],
                                     self.local["floor"], self.settings["search_runs"],
                                     guess=guess, reach=reach, failing=failing,
                                     failed=failing is not None)
        except constraint.ConstraintError as error:
            raise CharacteriseError(str(error)) from None

    def settling(self, arcs, clock_slew, load, label):
        """Time from the clock's mid-swing to a settled Q, from the clock-to-Q tables.

        It is the slowest delay plus two slews over every output and edge, at
        a clock slew and load that must be points of the tables.
        """
        found = []
        for arc in arcs:
            if clock_slew not in arc["slews"] or load not in arc["loads"]:
                raise CharacteriseError(f"{label}: clock slew {clock_slew:.4g} s and load "
                                        f"{load:.4g} F are not points of the {arc['input']} "
                                        f"to {arc['output']} tables")
            row, column = arc["slews"].index(clock_slew), arc["loads"].index(load)
            tables = arc["tables"]
            for delay, slew in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
                found.append(tables[delay][row][column] + 2 * tables[slew][row][column])
        if not found:
            raise CharacteriseError(f"{label}: no clock-to-Q table to settle by")
        return max(found)

    def flop_constraints(self, cell, description, index, arcs):
        """Setup and hold tables of every data pin, both edges.

        A table holds the corner's least and greatest slews, clock slew by
        data slew, at the least load. At each point one side state is
        searched, and every other side state in which the pin decides the
        next state is run once at the largest value so far, judged against
        its own long-offset clock-to-Q. A state that fails there is searched
        too, and the largest value is kept (finding L11 of the design review).
        The first point searches the first side state, and each later point
        the one that was largest at the first, from a predicted value.
        """
        slews = [index["slew"][0], index["slew"][-1]]
        load = index["load"][0]
        unit = self.local["time_unit"]
        entries = []
        shifts, firsts = {}, {}
        for pin in description["data"]:
            sides = constraint_sides(cell, description["data"], description["next_tree"], pin)
            references = {}
            for kind in ("setup", "hold"):
                entry = {"pin": pin, "kind": kind, "clock_slews": slews, "data_slews": slews,
                         "load": load, "tables": {}, "sides": {}}
                for edge in ("rise", "fall"):
                    values = [[None, None], [None, None]]
                    chosen = [[None, None], [None, None]]
                    worst = sides[0]
                    for row, column in ((0, 0), (0, 1), (1, 0), (1, 1)):
                        clock_slew, data_slew = slews[row], slews[column]
                        point = (f"{cell} {pin} {kind} {edge} at clock slew "
                                 f"{clock_slew / unit:.4g}, data slew {data_slew / unit:.4g}")
                        settle = self.settling(arcs, clock_slew, load, point)
                        guess = predicted(values, row, column,
                                          shifts.get((kind, edge)) or shifts.get(kind),
                                          firsts.get((kind, edge)))
                        found = self.point_sides(pin, kind, edge, sides, worst, clock_slew,
                                                 data_slew, load, settle, references, row, point,
                                                 guess)
                        side, value = largest_constraint(point, found)
                        if (row, column) == (0, 0):
                            worst = side
                        values[row][column] = value
                        chosen[row][column] = logic.when(side) or ""
                    entry["tables"][edge] = values
                    entry["sides"][edge] = chosen
                    shifts[(kind, edge)] = shifts[kind] = (values[0][1] - values[0][0],
                                                          values[1][0] - values[0][0])
                    firsts[(kind, edge)] = values[0][0]
                entries.append(entry)
        return entries

    def point_sides(self, pin, kind, edge, sides, first, clock_slew, data_slew, load, settle,
                    references, row, point, guess=None):
        """(side state, value) of every side state at one table point.

        The first side state is searched, from guess where one is given.
        Each other is run once at the largest value so far and given that
        value where it works there; a state that fails is searched. The
        references, the long-offset clock-to-Q of each side state by clock
        slew row and captured level, are kept across the points, and a setup
        and a hold that capture the same level share them.
        """
        timing = self.constraint_timing(kind, clock_slew, data_slew, settle)
        timing["load"] = load
        captured = int((edge == "rise") == (kind == "setup"))

        def search(side, start=None, failing=None):
            began = time.monotonic()
            boundary = self.constraint_search(pin, kind, edge, side, clock_slew, data_slew,
                                              load, settle, point, start, failing)
            references[(logic.when(side), row, captured)] = boundary.clock_to_q
            self.searches.append({"point": point, "side": logic.when(side),
                                  "guessed": start is not None,
                                  "transients": boundary.simulations,
                                  "seconds": round(time.monotonic() - began, 2)})
            return boundary.offset

        found = [(first, search(first, guess))]
        for side in sides:
            if side == first:
                continue
            label = f"{point}, {logic.when(side) or 'no side state'}"
            _, largest = largest_constraint(point, found)
            key = (logic.when(side), row, captured)
            if key not in references:
                reference = self.constraint_run(pin, kind, edge, side, timing,
                                                timing["longest"], label)
                if not constraint.passes(reference, math.inf, label, timing["longest"]):
                    raise CharacteriseError(f"{label}: Q is wrong at the long offset")
                references[key] = reference.clock_to_q
            # A state that fails at the largest value starts its search there.
            sample = self.constraint_run(pin, kind, edge, side, timing, largest, label)
            if constraint.passes(sample, references[key], label, largest):
                found.append((side, largest))
            else:
                above = largest + self.settings["guess_settles"] * settle
                found.append((side, search(side, above, failing=largest)))
        return found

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
            # The clock stays low, so the stored value is the operating
            # point's, which a run set without a reset would carry over.
            moving = ramp + settings["moving_windows"] * window
            self.flop_transient(parameters, stop, window / settings["steps_per_window"],
                                [(first, first + moving), (second, second + moving)],
                                direct=False)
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
        guess = self.flop_window(ramp, load)
        window = min(guess, self.learned_window(slew, ramp, load) or guess)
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
                moving = ramp + settings["moving_windows"] * window
                spans = [(setup, setup + window), (setup + window, setup + window + moving),
                         (first, first + moving)]
                self.flop_transient(parameters, stop, guess / settings["steps_per_window"], spans)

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
