# ----------------------------------------------------------------------------
# measure.py  waveform measurements and table pickers
# ----------------------------------------------------------------------------
import math

import numpy


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
def check_waveform(time, value, label):
    """Equal lengths, finite values and rising time, or MeasureError naming label."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError(f"{label}: waveform of {time.size} times and {value.size} values")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise MeasureError(f"{label}: waveform holds a value that is not finite")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError(f"{label}: time runs backwards")
    return time, value


def crossing(time, value, level, direction, start, stop):
    """First time in [start, stop] at which value crosses level going in direction.

    Returns None where it does not cross, because a run that does not switch is
    a result. Crossings are interpolated linearly between time points.
    """
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction {direction!r} is neither rise nor fall")
    sign = 1.0 if direction == "rise" else -1.0
    above = sign * (value - level) >= 0
    inside = (time >= start) & (time <= stop)
    indices = numpy.nonzero(inside)[0]
    if indices.size == 0:
        return None

    # The segments that reach into the window from either side count too.
    first = max(indices[0], 1)
    last = min(indices[-1] + 1, time.size - 1)
    for k in range(first, last + 1):
        if above[k] and not above[k - 1]:
            fraction = (level - value[k - 1]) / (value[k] - value[k - 1])
            moment = time[k - 1] + fraction * (time[k] - time[k - 1])
            if start <= moment <= stop:
                return float(moment)
    return None


def sample(time, value, moment):
    """Value at a fixed time, interpolated; the time must lie in the run."""
    if moment < time[0] or moment > time[-1]:
        raise MeasureError(f"sample time {moment:.4g} s lies outside the run")
    return float(numpy.interp(moment, time, value))


def integral(time, value, start, stop):
    """Trapezoidal integral of value over [start, stop]."""
    if stop <= start:
        raise MeasureError(f"empty integration window {start:.4g} to {stop:.4g} s")
    grid = numpy.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = numpy.interp(grid, time, value)
    return float(numpy.trapezoid(values, grid))


def mean(time, value, start, stop):
    return integral(time, value, start, stop) / (stop - start)


# ----------------------------------------------------------------------------
# Edge figures
# ----------------------------------------------------------------------------
def edge(time, input_wave, output_wave, vdd, input_direction, output_direction,
         start, stop, lower=0.2, upper=0.8):
    """Delay at 50% and slew from lower to upper share of vdd for one edge.

    Returns None where the output does not complete its edge in the window.
    """
    middle = 0.5 * vdd
    trigger = crossing(time, input_wave, middle, input_direction, start, stop)
    if trigger is None:
        raise MeasureError(f"input does not cross {middle:.4g} V between "
                           f"{start:.4g} and {stop:.4g} s")

    target = crossing(time, output_wave, middle, output_direction, start, stop)
    if output_direction == "rise":
        first = crossing(time, output_wave, lower * vdd, "rise", start, stop)
        last = crossing(time, output_wave, upper * vdd, "rise", start, stop)
    else:
        first = crossing(time, output_wave, upper * vdd, "fall", start, stop)
        last = crossing(time, output_wave, lower * vdd, "fall", start, stop)
    if target is None or first is None or last is None:
        return None
    return {"delay": target - trigger, "slew": last - first}


# ----------------------------------------------------------------------------
# Pickers
# ----------------------------------------------------------------------------
def slowest(candidates):
    """The candidate of largest delay; the first one listed wins a tie.

    candidates is a list of (label, figures) with figures a dict holding
    'delay'. A candidate whose figures are None did not switch, which is an
    error here: every side state a when allows must switch the output.
    """
    if not candidates:
        raise MeasureError("no side state to pick from")
    best = None
    for label, figures in candidates:
        if figures is None:
            raise MeasureError(f"side state {label} does not switch the output")
        delay = figures["delay"]
        if not math.isfinite(delay):
            raise MeasureError(f"side state {label} gives delay {delay}")
        if best is None or delay > best[1]["delay"]:
            best = (label, figures)
    return best


def worst(entries, key):
    """The entry of largest entry[key]; the first one listed wins a tie."""
    if not entries:
        raise MeasureError(f"no entry to pick the largest {key} from")
    best = None
    for entry in entries:
        value = entry.get(key)
        if value is None or not math.isfinite(value):
            raise MeasureError(f"entry {entry.get('name', '?')} has {key} = {value}")
        if best is None or value > best[key]:
            best = entry
    return best


def bend(index, values):
    """The sharpest bend of a table row: (position, size).

    size is how far the value at an inner point lies from the straight line
    through its two neighbours, as a share of that value, so a straight row
    gives 0. The first point listed wins a tie. A row of two points has no
    inner point.
    """
    if len(index) != len(values):
        raise MeasureError(f"index of {len(index)} points against {len(values)} values")
    if len(index) < 3:
        return None, 0.0
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise MeasureError(f"index {list(index)} does not rise")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"row {list(values)} holds a value that is not finite")

    position, size = None, 0.0
    for k in range(1, len(index) - 1):
        share = (index[k] - index[k - 1]) / (index[k + 1] - index[k - 1])
        line = values[k - 1] + share * (values[k + 1] - values[k - 1])
        scale = abs(values[k])
        here = abs(values[k] - line) / scale if scale > 0 else math.inf
        if here > size:
            position, size = k, here
    return position, size
