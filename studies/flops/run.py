# ----------------------------------------------------------------------------
# run.py  one candidate's benches in one libngspice session
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from seam.characterise.constraint import Sample          # noqa: E402
from seam.characterise.run import Corner               # noqa: E402
from seam.spice import measure                         # noqa: E402
from seam.spice.measure import MeasureError            # noqa: E402
from seam.spice.ngspice import NgspiceError            # noqa: E402

import benches                                         # noqa: E402
import candidates                                      # noqa: E402
import figures                                         # noqa: E402
from benches import BenchError                         # noqa: E402


class Runner:
    """Capture and setup runs of one candidate at one corner."""

    def __init__(self, session, folder, corner_name, corner, settings, options, model_deck,
                 name, subcircuit, timing):
        self.session = session
        self.folder = Path(folder)
        self.corner = Corner(corner_name, corner, settings, options, self.folder,
                             session, seed=None)
        self.temperature = corner["temp"]
        self.vdd_nominal = corner["vdd"]
        self.options = options
        self.model_deck = model_deck
        self.name = name
        self.subcircuit = subcircuit
        self.timing = timing
        self.loaded = None
        self.runs = {"capture": 0, "setup": 0, "operating point": 0}
        self.patterns = benches.sequence()

    def use(self, subcircuit):
        """Take another sizing's subcircuit for the runs that follow."""
        self.subcircuit = subcircuit
        if self.loaded in ("capture", "setup"):
            self.session.command("remcirc")
            self.loaded = "removed"

    # ------------------------------------------------------------------------
    # Decks
    # ------------------------------------------------------------------------
    def load(self, kind):
        if self.loaded == kind:
            return
        arguments = (self.name, self.subcircuit, self.model_deck, self.options,
                     self.temperature, self.timing, self.vdd_nominal)
        if kind == "capture":
            text, _ = benches.capture_deck(*arguments, self.patterns)
        elif kind == "setup":
            text, _ = benches.setup_deck(*arguments)
        elif kind == "drive":
            text = benches.drive_deck(self.model_deck, self.options, self.temperature,
                                      self.vdd_nominal, candidates.LENGTH,
                                      candidates.INVERTER)
        else:
            raise BenchError(f"unknown bench {kind!r}")
        deck = self.folder / f"{self.name}_{kind}.sp"
        deck.write_text(text)
        if self.loaded not in (None, "removed"):
            self.session.command("remcirc")
        self.session.command(f"source {deck.resolve()}")
        self.loaded = kind

    def simulate(self, kind, seed, vdd, scale, feedback, extra, stop_periods,
                 steps_per_ramp=benches.STEPS_PER_RAMP):
        """One transient; seed None is the nominal circuit."""
        self.load(kind)
        timing = self.timing.scaled(scale)
        parameters = {"mc_mm_switch": 0 if seed is None else 1,
                      "vdd": vdd, "period": timing.period, "ramp": timing.ramp,
                      "feedback": feedback}
        parameters.update(extra)
        self.corner.seed = seed
        self.corner.alter(parameters)
        stop = stop_periods * timing.period

        # ngspice keeps the plot of every run, and after some hundreds of runs
        # each transient takes measurably longer, so old plots are destroyed.
        self.session.command("destroy all")
        largest = timing.ramp / steps_per_ramp
        self.session.command(f"tran {largest:.6g} {stop:.6g} 0 {largest:.6g}")
        self.runs[kind] += 1
        return timing

    # ------------------------------------------------------------------------
    # Capture
    # ------------------------------------------------------------------------
    def capture(self, seed=None, vdd=None, scale=1.0, feedback=1.0):
        """Cycles of the pattern sequence whose Q value is wrong."""
        vdd = self.vdd_nominal if vdd is None else vdd
        count = len(self.patterns)
        timing = self.simulate("capture", seed, vdd, scale, feedback, {},
                               benches.capture_stop(count))
        label = f"{self.name} capture, seed {seed}, VDD {vdd:.4g} V, feedback x{feedback:g}"
        waves = self.corner.waves(["q"], label)
        wrong = []
        for cycle, moment in enumerate(benches.read_times(count)):
            try:
                value = measure.sample(waves["time"], waves["q"], moment * timing.period)
            except MeasureError as error:
                raise BenchError(f"{label}: {error}") from None
            if not benches.right(value, benches.selected(self.patterns[cycle]), vdd):
                wrong.append(cycle)
        return wrong

    # ------------------------------------------------------------------------
    # Drive currents
    # ------------------------------------------------------------------------
    def drive_currents(self, vdds):
        """Channel current of the inverter's nfet and pfet at VGS = VDS = VDD, per VDD.

        The model's own drain current is read, because the source branch
        also carries the drain junction's reverse current of about 1e-14 A,
        which is the larger of the two below about 0.2 V at ss.
        """
        self.load("drive")
        table = {"nfet": {}, "pfet": {}}
        probes = {"nfet": "@m.xnfet.msky130_fd_pr__nfet_01v8_lvt[id]",
                  "pfet": "@m.xpfet.msky130_fd_pr__pfet_01v8[id]"}
        for vdd in vdds:
            self.corner.seed = None
            self.corner.alter({"mc_mm_switch": 0, "vdd": vdd})
            self.session.command("destroy all")
            self.session.command("op")
            self.runs["operating point"] += 1
            for device, probe in probes.items():
                try:
                    current = abs(float(self.session.vector(probe)[0]))
                except NgspiceError as error:
                    raise BenchError(f"drive current at VDD {vdd:.4g} V: {error}") from None
                table[device][vdd] = current
        return table

    # ------------------------------------------------------------------------
    # CLK pin
    # ------------------------------------------------------------------------
    def clock_charges(self, seed=None):
        """Charge the CLK source gives on the falling and the second rising edge."""
        extra = {"offset": 0}
        for pin in benches.INPUTS:
            extra[f"{pin.lower()}_a"] = 0
            extra[f"{pin.lower()}_b"] = 0
        timing = self.simulate("setup", seed, self.vdd_nominal, 1.0, 1.0, extra,
                               benches.SETUP_STOP)
        label = f"{self.name} CLK charge, seed {seed}"
        waves = self.corner.waves(["clk", "vclk#branch"], label)
        period, ramp = timing.period, timing.ramp
        charges = {}
        for edge, middle in (("fall", 1.0), ("rise", benches.SETUP_EDGE)):
            start = middle * period - ramp / 2
            stop = middle * period + ramp / 2 + benches.CHARGE_TAIL * period
            try:
                charges[edge] = figures.edge_charge(waves["time"], waves["vclk#branch"],
                                                    start, stop)
            except figures.FigureError as error:
                raise BenchError(f"{label}: {error}") from None
        return charges

    # ------------------------------------------------------------------------
    # Setup
    # ------------------------------------------------------------------------
    def setup_sample(self, case, offset, seed=None, steps_per_ramp=benches.STEPS_PER_RAMP):
        """Sample of one setup case at one offset: Q right, and clock-to-Q."""
        extra = {"offset": offset}
        for pin in benches.INPUTS:
            extra[f"{pin.lower()}_a"] = case.before[pin]
            extra[f"{pin.lower()}_b"] = case.after[pin]
        timing = self.simulate("setup", seed, self.vdd_nominal, 1.0, 1.0, extra,
                               benches.SETUP_STOP, steps_per_ramp)
        label = f"{self.name} setup {case.name}, seed {seed}, offset {offset * 1e6:.4g} us"
        waves = self.corner.waves(["clk", "q"], label)
        return setup_reading(waves, timing, self.vdd_nominal, case, label)


def setup_reading(waves, timing, vdd, case, label):
    """Q right at the read time and clock-to-Q of the second edge, or None."""
    period = timing.period
    time_points, q = waves["time"], waves["q"]
    try:
        before = measure.sample(time_points, q, (benches.SETUP_EDGE - 0.05) * period)
        after = measure.sample(time_points, q, benches.SETUP_READ * period)
    except MeasureError as error:
        raise BenchError(f"{label}: {error}") from None
    old, new = case.stored_before, case.stored_after
    if not benches.right(before, old, vdd):
        raise benches.StoreError(f"{label}: Q is {before:.3g} V before the tested edge, "
                                 f"not the stored {old}")
    q_right = benches.right(after, new, vdd)
    if not q_right:
        return Sample(False, None)

    start = (benches.SETUP_EDGE - 0.5) * period
    stop = benches.SETUP_READ * period
    clock = measure.crossing(time_points, waves["clk"], 0.5 * vdd, "rise", start, stop)
    if clock is None:
        raise BenchError(f"{label}: CLK does not rise at the tested edge")
    direction = "rise" if new == 1 else "fall"
    output = measure.crossing(time_points, q, 0.5 * vdd, direction, clock, stop)
    if output is None:
        raise BenchError(f"{label}: Q is right at the read time but does not {direction} "
                         f"after the edge")
    return Sample(True, output - clock)
