# ----------------------------------------------------------------------------
# constraint.py  setup and hold search by bisection
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

# A flop works at an offset while its clock-to-Q stays within this of the reference.
SLOWDOWN = 0.10

# A guess from a neighbouring table point is bracketed this many resolutions
# either side.
GUESS_WIDTHS = 8


class ConstraintError(Exception):
    pass


@dataclass(frozen=True)
class Sample:
    q_right: bool
    clock_to_q: float | None


@dataclass(frozen=True)
class Boundary:
    offset: float
    failing: float
    simulations: int
    clock_to_q: float
    near_zero: bool


def _picoseconds(seconds):
    return f"{seconds * 1e12:.4g} ps"


def _number(value):
    return isinstance(value, (int, float, np.integer, np.floating)) and not isinstance(value, (bool, np.bool_))


def _finite(value):
    return _number(value) and math.isfinite(value)


def _count(value):
    return isinstance(value, int) and not isinstance(value, bool)


def allowed_width(passing, relative, floor):
    """Widest bracket the search accepts around a passing end."""
    return max(relative * abs(passing), floor)


def passes(sample, reference, label, offset):
    """Whether Q ends right with clock-to-Q within SLOWDOWN of the reference."""
    where = f"{label}: sample at offset {_picoseconds(offset)}"
    if not isinstance(sample, Sample):
        raise ConstraintError(f"{where} is {sample!r}, not a Sample")
    if not isinstance(sample.q_right, (bool, np.bool_)):
        raise ConstraintError(f"{where} has q_right {sample.q_right!r}, not a boolean")

    delay = sample.clock_to_q
    if delay is not None and not (_finite(delay) and delay > 0):
        raise ConstraintError(f"{where} has clock-to-Q {delay!r}, not a positive number")
    if not sample.q_right:
        return False
    if delay is None:
        raise ConstraintError(f"{where} has Q right but no clock-to-Q")
    return delay <= (1 + SLOWDOWN) * reference


def _check_settings(label, long_offset, failing, clock_to_q, relative, floor, limit, widening, widenings):
    checks = [
        ("long offset",          long_offset, _finite(long_offset) and long_offset > 0),
        ("relative resolution",  relative,    _finite(relative) and 0 <= relative < 1),
        ("floor",                floor,       _finite(floor) and floor > 0),
        ("run limit",            limit,       _count(limit) and limit > 0),
        ("widening factor",      widening,    _finite(widening) and widening > 1),
        ("widening count",       widenings,   _count(widenings) and widenings >= 0),
    ]
    if failing is not None:
        checks.append(("failing end", failing, _finite(failing) and failing < long_offset))
    if clock_to_q is not None:
        checks.append(("reference clock-to-Q", clock_to_q, _finite(clock_to_q) and clock_to_q > 0))
    for name, value, good in checks:
        if not good:
            raise ConstraintError(f"{label}: {name} {value!r} is out of range")


def search(simulate, label, long_offset, relative, floor, limit,
           clock_to_q=None, failing=None, widening=2.0, widenings=4, guess=None):
    """Least offset at which the flop works, with its failing neighbour.

    simulate(offset) gives a Sample at an offset in seconds, where a longer
    offset is the safer one for setup and hold alike. The reference clock-to-Q
    is clock_to_q, or else taken from the run at long_offset. The failing end
    starts at failing, or else at minus the reference clock-to-Q. A guess,
    such as a neighbouring table point's value, starts both ends
    GUESS_WIDTHS resolutions either side of it.
    """
    _check_settings(label, long_offset, failing, clock_to_q, relative, floor, limit, widening, widenings)
    if guess is not None and not (_finite(guess) and guess < long_offset):
        raise ConstraintError(f"{label}: guess {guess!r} is out of range")
    runs = 0

    def run(offset):
        nonlocal runs
        if runs >= limit:
            raise ConstraintError(f"{label}: run limit {limit} reached with the boundary between "
                                  f"{_picoseconds(failing)} and {_picoseconds(passing)}")
        runs += 1
        return simulate(offset)

    # Reference and passing end
    passing = long_offset
    sample = run(long_offset)
    if clock_to_q is None:
        if not passes(sample, math.inf, label, long_offset):
            raise ConstraintError(f"{label}: Q is wrong at the long offset {_picoseconds(long_offset)}")
        clock_to_q = sample.clock_to_q
    elif not passes(sample, clock_to_q, label, long_offset):
        raise ConstraintError(f"{label}: the flop fails at the long offset {_picoseconds(long_offset)}")

    # Bracket about a guess
    failed = False
    if failing is None:
        failing = -clock_to_q
    if guess is not None:
        reach = GUESS_WIDTHS * allowed_width(guess, relative, floor)
        upper, lower = guess + reach, guess - reach
        if upper < passing:
            if passes(run(upper), clock_to_q, label, upper):
                passing = upper
            else:
                failing, failed = upper, True
        if not failed:
            if passes(run(lower), clock_to_q, label, lower):
                # A neighbour far off leaves the search where it would start
                # without a guess.
                passing, failing = lower, min(failing, lower - reach)
            else:
                failing, failed = lower, True

    # Failing end, widened until it fails
    for widened in range(widenings + 1):
        if failed or not passes(run(failing), clock_to_q, label, failing):
            break
        if widened == widenings:
            raise ConstraintError(f"{label}: the flop still works at {_picoseconds(failing)} after "
                                  f"{widenings} widenings by {widening:g}")
        passing, failing = failing, failing - widening * (passing - failing)

    # Bisection
    while passing - failing > allowed_width(passing, relative, floor):
        middle = (passing + failing) / 2
        if passes(run(middle), clock_to_q, label, middle):
            passing = middle
        else:
            failing = middle

    return Boundary(offset=passing, failing=failing, simulations=runs, clock_to_q=clock_to_q,
                    near_zero=abs(passing) <= floor)
