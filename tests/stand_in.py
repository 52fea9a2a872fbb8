# ----------------------------------------------------------------------------
# stand_in.py  ideal sessions that answer the characteriser's runs
# ----------------------------------------------------------------------------
import re

import numpy

from seam.spice.ngspice import NgspiceError


# Supply of every corner the stand-ins answer
VDD = 0.5


class StandIn:
    """Takes alterparam and tran as a libngspice session does; run() of a
    subclass fills the vectors. damage names a vector to spoil, and frozen
    holds the output at one rail."""

    def __init__(self, delay, damage=None, frozen=False):
        self.delay = delay
        self.damage = damage
        self.frozen = frozen
        self.parameters = {}
        self.vectors = {}
        self.spans = []

    def command(self, text):
        words = text.split()
        if words[0] == "alterparam":
            self.parameters[words[1]] = float(words[3])
        elif words[0] == "alter":
            self.alter(text)
        elif words[0] == "tran":
            self.run(float(words[2]))

    def alter(self, text):
        """A source or load set directly, read back into the deck's parameters."""
        source = re.fullmatch(r"alter @v(\w+)\[(pwl|pulse)\] = \[ ([^\]]+) \]", text)
        if source:
            node, kind, numbers = source[1], source[2], [float(word) for word in source[3].split()]
            if kind == "pulse":
                _, _, delay, ramp, _, width, period = numbers
                self.parameters.update(clock_delay=delay, clock_ramp=ramp, clock_width=width,
                                       clock_period=period)
            else:
                self.parameters.update({f"{node}_a": numbers[1] / VDD, f"{node}_b": numbers[5] / VDD,
                                        "first": numbers[2], "ramp": numbers[4] - numbers[2],
                                        "second": numbers[6]})
            return
        load = re.fullmatch(r"alter cload_(\w+) = (\S+)", text)
        if not load:
            raise NgspiceError(f"stand-in cannot read {text!r}")
        self.parameters[f"load_{load[1]}"] = float(load[2])

    def tran(self, step, stop, largest):
        self.command(f"tran {step:.9g} {stop:.9g} 0 {largest:.9g}")

    def bound_steps(self, spans, corners=()):
        self.spans = list(spans)

    def run(self, stop):
        raise NotImplementedError

    def vector(self, name):
        if name not in self.vectors:
            raise NgspiceError(f"no vector {name}")
        return numpy.array(self.vectors[name], dtype=float)
