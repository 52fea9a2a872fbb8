# ----------------------------------------------------------------------------
# figures.py  search and pick rules of the flop study
# ----------------------------------------------------------------------------
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class FigureError(Exception):
    pass


def _number(value):
    return (isinstance(value, (int, float, np.integer, np.floating))
            and not isinstance(value, (bool, np.bool_)) and math.isfinite(value))


# ----------------------------------------------------------------------------
# Write margin
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Margin:
    passing: float
    failing: float | None
    runs:    tuple


def write_margin(passes, cap=64.0, ratio=1.2):
    """Largest feedback upsizing at which every write still passes.

    Factors double from 1 up to cap, and the step between the last pass and
    the first failure is then split geometrically until it is within ratio.
    failing is None where the cap itself passes, and passing is None where
    the drawn size (x1) already fails, which leaves no margin.
    """
    if not (_number(cap) and cap > 1):
        raise FigureError(f"write-margin cap {cap!r} is not a number above 1")
    if not (_number(ratio) and ratio > 1):
        raise FigureError(f"write-margin ratio {ratio!r} is not a number above 1")
    runs = []

    def run(factor):
        result = passes(factor)
        if not isinstance(result, (bool, np.bool_)):
            raise FigureError(f"write at feedback x{factor:.4g} gave {result!r}, not a pass or a fail")
        runs.append((factor, bool(result)))
        return bool(result)

    if not run(1.0):
        return Margin(None, 1.0, tuple(runs))

    passing, failing = 1.0, None
    factor = 1.0
    while factor < cap:
        factor = min(factor * 2, cap)
        if run(factor):
            passing = factor
        else:
            failing = factor
            break
    if failing is None:
        return Margin(passing, None, tuple(runs))

    while failing / passing > ratio:
        middle = math.sqrt(passing * failing)
        if run(middle):
            passing = middle
        else:
            failing = middle
    return Margin(passing, failing, tuple(runs))


# ----------------------------------------------------------------------------
# Period scaling with VDD
# ----------------------------------------------------------------------------
def period_scale(vdd, currents, reference):
    """Factor on period and ramps at vdd against the reference VDD.

    currents maps each device to a dict of VDD to its on-current. The factor
    is CV/I of the device that slows down most, so every delay of the flop
    keeps about the same share of the period.
    """
    if not currents:
        raise FigureError("no device currents to scale the period by")
    factor = None
    for device, table in currents.items():
        for point in (vdd, reference):
            if point not in table:
                raise FigureError(f"{device}: no on-current at VDD {point:.4g} V")
            if not (_number(table[point]) and table[point] > 0):
                raise FigureError(f"{device}: on-current {table[point]!r} at VDD {point:.4g} V "
                                  f"is not a positive number")
        slowdown = (vdd / reference) * table[reference] / table[vdd]
        factor = slowdown if factor is None else max(factor, slowdown)
    return factor


# ----------------------------------------------------------------------------
# Pin capacitance
# ----------------------------------------------------------------------------
def edge_charge(time, current, start, stop):
    """Charge through a source over [start, stop], trapezoidal."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise FigureError(f"charge over {time.size} times and {current.size} currents")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise FigureError("charge over a waveform that is not finite")
    if not (time[0] <= start < stop <= time[-1]):
        raise FigureError(f"charge window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, time, current), grid))


def pin_capacitance(charges, vdd):
    """Charge over swing, the larger over the listed edges."""
    if not charges:
        raise FigureError("no edge charge to take a capacitance from")
    if not (_number(vdd) and vdd > 0):
        raise FigureError(f"swing {vdd!r} is not a positive number")
    for name, charge in charges.items():
        if not _number(charge):
            raise FigureError(f"edge {name} has charge {charge!r}")
    return max(abs(charge) for charge in charges.values()) / vdd


def within_factor(measured, expected, factor):
    """Whether two positive figures lie within factor of each other."""
    for name, value in (("measured", measured), ("expected", expected), ("factor", factor)):
        if not (_number(value) and value > 0):
            raise FigureError(f"{name} value {value!r} is not a positive number")
    return max(measured, expected) / min(measured, expected) <= factor


# ----------------------------------------------------------------------------
# Picks over cases and samples
# ----------------------------------------------------------------------------
def largest(entries, key):
    """The entry of largest entry[key]; the first listed wins a tie."""
    return _pick(entries, key, lambda value, best: value > best)


def least(entries, key):
    """The entry of least entry[key]; the first listed wins a tie."""
    return _pick(entries, key, lambda value, best: value < best)


def _pick(entries, key, better):
    if not entries:
        raise FigureError(f"no entry to pick {key} from")
    best = None
    for entry in entries:
        value = entry.get(key)
        if not _number(value):
            raise FigureError(f"entry {entry.get('name', entry.get('seed', '?'))} has "
                              f"{key} = {value!r}")
        if best is None or better(value, best[key]):
            best = entry
    return best


def worst(entries, key, largest=True):
    """The worst entry over samples: largest or least entry[key].

    An entry whose value is None stands for a sample that gave no figure,
    and must say why in entry['error']. It is worse than any number, and the
    first such entry listed is taken.
    """
    if not entries:
        raise FigureError(f"no entry to pick the worst {key} from")
    for entry in entries:
        if entry.get(key) is None:
            error = entry.get("error")
            if not isinstance(error, str) or not error.strip():
                raise FigureError(f"entry {entry.get('seed', '?')} has no {key} and no error")
            return entry
    return (_pick(entries, key, lambda value, best: value > best) if largest
            else _pick(entries, key, lambda value, best: value < best))


def bracket(nominal, share, floor):
    """Offsets either side of the nominal boundary that a sample's search starts from."""
    if not _number(nominal):
        raise FigureError(f"nominal boundary {nominal!r} is not a number")
    if not (_number(share) and share > 0) or not (_number(floor) and floor > 0):
        raise FigureError(f"bracket share {share!r} or floor {floor!r} is not a positive number")
    half = max(share * abs(nominal), floor)
    return nominal + half, nominal - half


# ----------------------------------------------------------------------------
# Results file
# ----------------------------------------------------------------------------
CANDIDATE_KEYS = ("width_sites", "nominal", "worst")
FIGURE_KEYS = ("clk_capacitance", "clock_to_q_rise", "clock_to_q_fall", "setup_d", "setup_sce",
               "write_margin", "lowest_vdd")


def read_results(path):
    """The study's results file, with every figure the report and tests read.

    A figure may lack a value only where the entry states the error that
    left it without one.
    """
    try:
        results = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FigureError(f"results file {path} not found") from None
    except json.JSONDecodeError as error:
        raise FigureError(f"results file {path}: {error}") from None
    if not isinstance(results, dict):
        raise FigureError(f"results file {path} does not hold an object")
    choice = results.get("choice")
    candidates = results.get("candidates")
    if not isinstance(candidates, dict) or not candidates:
        raise FigureError(f"results file {path} has no candidates")
    if choice not in candidates:
        raise FigureError(f"results file {path}: choice {choice!r} is not a candidate")
    for key, candidate in candidates.items():
        for part in CANDIDATE_KEYS:
            if part not in candidate:
                raise FigureError(f"results file {path}: candidate {key} has no {part}")
        for part in ("nominal", "worst"):
            for figure in FIGURE_KEYS:
                entry = candidate[part].get(figure)
                if not isinstance(entry, dict):
                    raise FigureError(f"results file {path}: {key} {part} {figure} is missing")
                if entry.get("value") is None and "value" in entry:
                    error = entry.get("error")
                    if not isinstance(error, str) or not error.strip():
                        raise FigureError(f"results file {path}: {key} {part} {figure} has "
                                          f"no value and no error")
                elif not _number(entry.get("value")):
                    raise FigureError(f"results file {path}: {key} {part} {figure} is "
                                      f"missing or not a number")
    return results
