# ----------------------------------------------------------------------------
# constraint.py  setup and hold search on the clock-to-Q push-out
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


def next_offset(pushes, passing, failing, width, stalled):
    """The offset to run next inside the bracket (failing, passing).

    Where both ends carry a push-out, one on each side of SLOWDOWN, the
    push-out is close to a straight line in the offset between them and the
    line's root is taken. Otherwise the root is extrapolated from the two
    passing runs of least offset, which may lie above the bracket, on the
    logarithm of the push-out, which runs close to a straight line while
    the push-out is small. A root within a resolution of an end is stepped
    past by half a resolution towards the other end, so that the next run
    can close the bracket. Where no line can be drawn, or the bracket failed
    to halve in two runs, it is bisected.
    """
    middle = (passing + failing) / 2
    if stalled >= 2:
        return middle
    if pushes.get(failing, 0.0) > SLOWDOWN >= pushes.get(passing, math.inf):
        (x1, f1), (x2, f2) = ((offset, pushes[offset] - SLOWDOWN) for offset in (failing, passing))
    else:
        known = {offset: math.log(push / SLOWDOWN) for offset, push in pushes.items()
                 if 0 < push <= SLOWDOWN}
        nearest = sorted(known)[:2]
        if len(nearest) < 2:
            return middle
        (x1, f1), (x2, f2) = ((offset, known[offset]) for offset in nearest)
    if f1 == f2:
        return middle
    root = x1 - f1 * (x2 - x1) / (f2 - f1)
    if not failing < root < passing:
        return middle

    if passing - root <= width:
        return max(passing - width, middle)
    if root - failing <= width:
        return min(failing + width, middle)
    return root - 0.5 * width


def search(simulate, label, long_offset, relative, floor, limit,
           clock_to_q=None, failing=None, widening=2.0, widenings=4, guess=None, reach=None,
           failed=False):
    """Least offset at which the flop works, with its failing neighbour.

    simulate(offset) gives a Sample at an offset in seconds, where a longer
    offset is the safer one for setup and hold alike. The reference clock-to-Q
    is clock_to_q, or else taken from the run at long_offset. The failing end
    starts at failing, or else at minus the reference clock-to-Q. A guess,
    such as a value predicted from the neighbouring table points, starts
    both ends reach either side of it, or GUESS_WIDTHS resolutions where no
    reach is given, and an end that does not hold is widened away from it.
    failed says that the flop has already failed at the failing end given,
    which is then not run again.
    """
    _check_settings(label, long_offset, failing, clock_to_q, relative, floor, limit, widening, widenings)
    if guess is not None and not (_finite(guess) and guess < long_offset):
        raise ConstraintError(f"{label}: guess {guess!r} is out of range")
    if reach is not None and not (guess is not None and _finite(reach) and reach > 0):
        raise ConstraintError(f"{label}: reach {reach!r} is out of range")
    if failed and (failing is None or (guess is not None and guess <= failing)):
        raise ConstraintError(f"{label}: a failing end that failed needs its offset below any guess")
    runs = 0

    def run(offset):
        nonlocal runs
        if runs >= limit:
            raise ConstraintError(f"{label}: run limit {limit} reached with the boundary between "
                                  f"{_picoseconds(failing)} and {_picoseconds(passing)}")
        runs += 1
        return simulate(offset)

    def record(offset):
        sample = run(offset)
        if isinstance(sample, Sample) and sample.q_right and _finite(sample.clock_to_q):
            pushes[offset] = sample.clock_to_q / clock_to_q - 1
        return sample

    # Reference and passing end
    passing = long_offset
    pushes, stalled = {}, 0
    sample = run(long_offset)
    if clock_to_q is None:
        if not passes(sample, math.inf, label, long_offset):
            raise ConstraintError(f"{label}: Q is wrong at the long offset {_picoseconds(long_offset)}")
        clock_to_q = sample.clock_to_q
    elif not passes(sample, clock_to_q, label, long_offset):
        raise ConstraintError(f"{label}: the flop fails at the long offset {_picoseconds(long_offset)}")

    pushes[long_offset] = sample.clock_to_q / clock_to_q - 1

    # Bracket about a guess
    if failing is None:
        failing = -clock_to_q
    if guess is not None:
        reach = reach or GUESS_WIDTHS * allowed_width(guess, relative, floor)

        # Passing end above the guess, widened upwards while it fails
        upper = guess + reach
        for widened in range(widenings + 1):
            if upper >= passing:
                break
            if passes(record(upper), clock_to_q, label, upper):
                passing = upper
                break
            failing, failed = upper, True
            upper += widening * (upper - guess)

        # Failing end below the guess
        if not failed:
            lower = guess - reach
            if passes(record(lower), clock_to_q, label, lower):
                passing, failing = lower, lower - widening * reach
            else:
                failing, failed = lower, True

    # Failing end, widened until it fails. The first failing end below a
    # guess lies a reach from it, and one more widening is allowed for it.
    allowed = widenings + (1 if guess is not None else 0)
    for widened in range(allowed + 1):
        if failed or not passes(record(failing), clock_to_q, label, failing):
            break
        if widened == allowed:
            raise ConstraintError(f"{label}: the flop still works at {_picoseconds(failing)} after "
                                  f"{widened} widenings by {widening:g}")
        passing, failing = failing, failing - widening * (passing - failing)

    # Root search on the push-out
    while passing - failing > allowed_width(passing, relative, floor):
        width = allowed_width(passing, relative, floor)
        middle = next_offset(pushes, passing, failing, width, stalled)
        before = passing - failing
        if passes(record(middle), clock_to_q, label, middle):
            passing = middle
        else:
            failing = middle
        stalled = stalled + 1 if passing - failing > 0.5 * before else 0

    return Boundary(offset=passing, failing=failing, simulations=runs, clock_to_q=clock_to_q,
                    near_zero=abs(passing) <= floor)
