# ----------------------------------------------------------------------------
# stand_in.py  ideal sessions that answer the characteriser's runs
# ----------------------------------------------------------------------------
import numpy

from seam.spice.ngspice import NgspiceError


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

    def command(self, text):
        words = text.split()
        if words[0] == "alterparam":
            self.parameters[words[1]] = float(words[3])
        elif words[0] == "tran":
            self.run(float(words[2]))

    def run(self, stop):
        raise NotImplementedError

    def vector(self, name):
        if name not in self.vectors:
            raise NgspiceError(f"no vector {name}")
        return numpy.array(self.vectors[name], dtype=float)
