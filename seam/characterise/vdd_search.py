# ----------------------------------------------------------------------------
# vdd_search.py  lowest supply at which a flop still captures
# ----------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass

import numpy as np

# Every VDD is held as a whole number of nanovolts, so that grid points such as
# 0.455 V compare equal to the decimal figure and repeat exactly from run to run.
NANOVOLTS = 10**9

GARBLED = "missing or garbled simulator output"

ERRORS_LINE = re.compile(r"^\s*errors\s*=\s*(.*?)\s*$", re.MULTILINE)


class SearchError(ValueError):
    pass


@dataclass(frozen=True)
class Search:
    vdd:     float
    failing: float | None
    runs:    tuple

    @property
    def floor_reached(self):
        """The floor passed, so the true minimum may lie lower still."""
        return self.failing is None


def _volts(nanovolts):
    return nanovolts / NANOVOLTS


def _label(nanovolts):
    return f"{_volts(nanovolts):.9g} V"


# ----------------------------------------------------------------------------
# Simulator result
# ----------------------------------------------------------------------------
def read_errors(text):
    """Pattern error count from the one `errors = N` line of an ngspice output."""
    if not isinstance(text, str):
        raise SearchError(f"{GARBLED}: the output is {type(text).__name__}, not text")

    found = ERRORS_LINE.findall(text)
    if len(found) != 1:
        shown = ", ".join(repr(value) for value in found) or "none"
        raise SearchError(f"{GARBLED}: {len(found)} 'errors =' lines where one is needed ({shown})")

    token = found[0]
    try:
        count = float(token)
    except ValueError:
        raise SearchError(f"{GARBLED}: error count {token!r} is not a number") from None
    if not math.isfinite(count) or count < 0 or count != math.floor(count):
        raise SearchError(f"{GARBLED}: error count {token!r} is not a whole number of zero or more")
    return int(count)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
def _nanovolts(name, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise SearchError(f"{name} {value!r} is not a number")
    if not math.isfinite(value):
        raise SearchError(f"{name} {value!r} is not finite")
    return round(float(value) * NANOVOLTS)


def _check_arguments(start, floor, step, resolution):
    if start <= floor:
        raise SearchError(f"start {_label(start)} is not above floor {_label(floor)}")
    if resolution <= 0:
        raise SearchError(f"resolution {_label(resolution)} is not above 1 nV")
    if resolution > step:
        raise SearchError(f"resolution {_label(resolution)} is coarser than step {_label(step)}")
    if step > start - floor:
        raise SearchError(f"step {_label(step)} is wider than the span from "
                          f"{_label(start)} down to {_label(floor)}")

    # A step off the resolution grid would leave coarse passes off it too.
    if step % resolution:
        raise SearchError(f"step {_label(step)} is not a whole multiple of resolution {_label(resolution)}")


def lowest_vdd(passes, start=0.55, floor=0.30, step=0.025, resolution=0.005):
    """passes(vdd) -> bool runs one simulation at that VDD and says whether every pattern was captured."""
    start = _nanovolts("start", start)
    floor = _nanovolts("floor", floor)
    step = _nanovolts("step", step)
    resolution = _nanovolts("resolution", resolution)
    _check_arguments(start, floor, step, resolution)
    runs = []

    def evaluate(vdd):
        try:
            result = passes(_volts(vdd))
        except Exception as error:
            raise SearchError(f"simulation at VDD {_label(vdd)}: {GARBLED} "
                              f"({type(error).__name__}: {error})") from error
        if not isinstance(result, (bool, np.bool_)):
            raise SearchError(f"simulation at VDD {_label(vdd)} gave {result!r}, "
                              f"not a pass or a fail: {GARBLED}")
        runs.append((vdd, bool(result)))
        _check_monotonic(runs)
        return bool(result)

    # Top of the search
    if not evaluate(start):
        raise SearchError(f"the top of the search already fails at {_label(start)}, "
                          f"so no minimum VDD lies below it")

    # Coarse scan, every point
    coarse = list(range(start, floor - 1, -step))
    if coarse[-1] != floor:
        coarse.append(floor)
    for vdd in coarse[1:]:
        evaluate(vdd)

    results = dict(runs)
    failures = [vdd for vdd in coarse if not results[vdd]]
    if not failures:
        return Search(vdd=_volts(floor), failing=None, runs=_volts_runs(runs))

    # Bisection on the resolution grid
    failing = failures[0]
    passing = coarse[coarse.index(failing) - 1]
    inside = list(range(passing - resolution, failing, -resolution))
    low, high = -1, len(inside)
    while high - low > 1:
        middle = (low + high) // 2
        if evaluate(inside[middle]):
            low = middle
        else:
            high = middle
    if low >= 0:
        passing = inside[low]
    if high < len(inside):
        failing = inside[high]

    return Search(vdd=_volts(passing), failing=_volts(failing), runs=_volts_runs(runs))


def _check_monotonic(runs):
    """A pass below any failure seen so far stops the search."""
    failures = [vdd for vdd, passed in runs if not passed]
    if not failures:
        return
    highest_failure = max(failures)
    below = [vdd for vdd, passed in runs if passed and vdd < highest_failure]
    if below:
        raise SearchError(f"non-monotonic response: VDD {_label(highest_failure)} fails "
                          f"but the lower VDD {_label(max(below))} passes")


def _volts_runs(runs):
    return tuple((_volts(vdd), passed) for vdd, passed in runs)


def evaluation_limit(start=0.55, floor=0.30, step=0.025, resolution=0.005):
    """Most passes() calls a search with these arguments makes."""
    start = _nanovolts("start", start)
    floor = _nanovolts("floor", floor)
    step = _nanovolts("step", step)
    resolution = _nanovolts("resolution", resolution)
    _check_arguments(start, floor, step, resolution)
    coarse = (start - floor) // step + 1 + ((start - floor) % step != 0)
    return coarse + (step // resolution - 1).bit_length()
