# ----------------------------------------------------------------------------
# test_measure.py  crossings, edges, integrals and table pickers
# ----------------------------------------------------------------------------
import math

import numpy
import pytest

from seam.spice import measure
from seam.spice.measure import MeasureError

TIME  = [0.0, 1.0, 2.0, 3.0]
RISE  = [0.0, 0.25, 0.75, 1.0]
FALL  = [1.0, 0.75, 0.25, 0.0]
VDD   = 0.5


def piecewise(time, corners):
    """A piecewise-linear wave through (time, value) corners."""
    moments, values = zip(*corners)
    return numpy.interp(time, moments, values)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
def test_rising_crossing_is_interpolated_linearly():
    time, value = numpy.array(TIME), numpy.array(RISE)
    assert measure.crossing(time, value, 0.375, "rise", 0.0, 3.0) == 1.25


def test_falling_crossing_is_interpolated_linearly():
    time, value = numpy.array(TIME), numpy.array(FALL)
    assert measure.crossing(time, value, 0.625, "fall", 0.0, 3.0) == 1.25


def test_crossing_on_a_time_point():
    time, value = numpy.array(TIME), numpy.array(RISE)
    assert measure.crossing(time, value, 0.75, "rise", 0.0, 3.0) == 2.0


@pytest.mark.parametrize("value, level, direction", [
    (RISE, 1.5,  "rise"),
    (RISE, 0.5,  "fall"),
    (FALL, 0.5,  "rise"),
    (FALL, -0.5, "fall"),
])
def test_no_crossing_gives_none(value, level, direction):
    assert measure.crossing(numpy.array(TIME), numpy.array(value), level, direction, 0.0, 3.0) is None


def test_first_crossing_in_the_window_is_taken():
    time = numpy.arange(7.0)
    value = numpy.array([0.0, 1.0, 0.0, 0.0, 1.0, 0.0, 0.0])
    assert measure.crossing(time, value, 0.5, "rise", 0.0, 6.0) == 0.5
    assert measure.crossing(time, value, 0.5, "rise", 2.0, 6.0) == 3.5
    assert measure.crossing(time, value, 0.5, "fall", 2.0, 6.0) == 4.5


def test_crossing_before_the_window_start_is_ignored():
    time, value = numpy.array(TIME), numpy.array(RISE)
    assert measure.crossing(time, value, 0.375, "rise", 1.5, 3.0) is None
    assert measure.crossing(time, value, 0.375, "rise", 1.25, 3.0) == 1.25


def test_crossing_between_start_and_the_first_point_inside_is_found():
    time, value = numpy.array(TIME), numpy.array(RISE)
    assert measure.crossing(time, value, 0.375, "rise", 1.1, 3.0) == 1.25


def test_crossing_after_the_window_stop_is_ignored():
    time, value = numpy.array(TIME), numpy.array(RISE)
    assert measure.crossing(time, value, 0.375, "rise", 0.0, 1.0) is None


def test_crossing_before_stop_but_after_the_last_point_inside_is_found():
    # The crossing at 1.25 lies in [0, 1.5]; the next time point, 2.0, does not.
    time, value = numpy.array(TIME), numpy.array(RISE)
    assert measure.crossing(time, value, 0.375, "rise", 0.0, 1.5) == 1.25


def test_window_holding_no_time_point():
    time, value = numpy.array(TIME), numpy.array(RISE)
    assert measure.crossing(time, value, 0.375, "rise", 4.0, 5.0) is None


def test_bad_direction_is_named():
    with pytest.raises(MeasureError, match="'up' is neither rise nor fall"):
        measure.crossing(numpy.array(TIME), numpy.array(RISE), 0.5, "up", 0.0, 3.0)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
GRID = numpy.linspace(0.0, 8.0, 801)


def input_ramp():
    """0 to VDD from 1 to 2, back to 0 from 5 to 6."""
    return piecewise(GRID, [(0, 0), (1, 0), (2, VDD), (5, VDD), (6, 0), (8, 0)])


def test_edge_delay_and_slew_by_hand():
    # Output falls from VDD at 2 to 0 at 4: 50% at 3, 80% at 2.4, 20% at 3.6.
    output = piecewise(GRID, [(0, VDD), (2, VDD), (4, 0), (8, 0)])
    figures = measure.edge(GRID, input_ramp(), output, VDD, "rise", "fall", 0.0, 5.0)
    assert figures["delay"] == pytest.approx(3.0 - 1.5, abs=1e-12)
    assert figures["slew"] == pytest.approx(3.6 - 2.4, abs=1e-12)


def test_edge_of_a_rising_output_by_hand():
    # Input falls through 50% at 5.5; output rises from 0 at 5.5 to VDD at 7.5.
    output = piecewise(GRID, [(0, 0), (5.5, 0), (7.5, VDD), (8, VDD)])
    figures = measure.edge(GRID, input_ramp(), output, VDD, "fall", "rise", 5.0, 8.0)
    assert figures["delay"] == pytest.approx(6.5 - 5.5, abs=1e-12)
    assert figures["slew"] == pytest.approx(7.1 - 5.9, abs=1e-12)


def test_edge_with_other_slew_levels():
    output = piecewise(GRID, [(0, VDD), (2, VDD), (4, 0), (8, 0)])
    figures = measure.edge(GRID, input_ramp(), output, VDD, "rise", "fall", 0.0, 5.0,
                           lower=0.1, upper=0.9)
    assert figures["slew"] == pytest.approx(3.8 - 2.2, abs=1e-12)


def test_output_that_stops_short_of_its_edge_gives_none():
    # Passes 50% of VDD but stops at 0.2 V, above the 20% level of 0.1 V.
    output = piecewise(GRID, [(0, VDD), (2, VDD), (4, 0.2), (8, 0.2)])
    assert measure.edge(GRID, input_ramp(), output, VDD, "rise", "fall", 0.0, 5.0) is None


def test_output_that_does_not_move_gives_none():
    output = numpy.full_like(GRID, VDD)
    assert measure.edge(GRID, input_ramp(), output, VDD, "rise", "fall", 0.0, 5.0) is None


def test_input_that_does_not_cross_fails():
    still = numpy.zeros_like(GRID)
    output = piecewise(GRID, [(0, VDD), (2, VDD), (4, 0), (8, 0)])
    with pytest.raises(MeasureError, match="input does not cross 0.25 V"):
        measure.edge(GRID, still, output, VDD, "rise", "fall", 0.0, 5.0)


# ----------------------------------------------------------------------------
# Integrals
# ----------------------------------------------------------------------------
def linear_antiderivative(moment):
    return moment ** 2 + moment


def test_integral_of_a_linear_signal_is_exact():
    time = numpy.linspace(0.0, 10.0, 11)
    value = 2.0 * time + 1.0
    expected = linear_antiderivative(6.33) - linear_antiderivative(2.05)
    assert measure.integral(time, value, 2.05, 6.33) == pytest.approx(expected, rel=1e-12)


def test_mean_of_a_linear_signal_is_exact():
    time = numpy.linspace(0.0, 10.0, 11)
    value = 2.0 * time + 1.0
    assert measure.mean(time, value, 2.0, 6.0) == pytest.approx(9.0, rel=1e-12)
    assert measure.mean(time, value, 2.05, 6.33) == pytest.approx(2.0 * 4.19 + 1.0, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(3.0, 3.0), (4.0, 3.0)])
def test_empty_integration_window_fails(start, stop):
    time = numpy.linspace(0.0, 10.0, 11)
    with pytest.raises(MeasureError, match="empty integration window"):
        measure.integral(time, time, start, stop)
    with pytest.raises(MeasureError, match="empty integration window"):
        measure.mean(time, time, start, stop)


# ----------------------------------------------------------------------------
# Waveform checks
# ----------------------------------------------------------------------------
def test_good_waveform_is_returned_as_arrays():
    time, value = measure.check_waveform([0, 1, 2], [0, 0.5, 0.5], "inv Y")
    assert time.dtype == float and list(value) == [0, 0.5, 0.5]


@pytest.mark.parametrize("time, value, message", [
    ([0, 1, 2],            [0, math.nan, 1],  "waveform holds a value that is not finite"),
    ([0, math.inf, 2],     [0, 0.5, 1],       "waveform holds a value that is not finite"),
    ([0, 1, 2],            [0, 1],            "waveform of 3 times and 2 values"),
    ([0],                  [0],               "waveform of 1 times and 1 values"),
    ([0, 2, 1],            [0, 0.5, 1],       "time runs backwards"),
])
def test_bad_waveform_fails_naming_it(time, value, message):
    with pytest.raises(MeasureError, match=f"^inv Y: {message}"):
        measure.check_waveform(time, value, "inv Y")


def test_sample_inside_the_run_is_interpolated():
    assert measure.sample(numpy.array(TIME), numpy.array(RISE), 1.5) == 0.5


@pytest.mark.parametrize("moment", [-0.1, 3.1])
def test_sample_outside_the_run_fails(moment):
    with pytest.raises(MeasureError, match="lies outside the run"):
        measure.sample(numpy.array(TIME), numpy.array(RISE), moment)


# ----------------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("first, second, expected", [
    (2.0e-9, 3.0e-9, "B"),
    (3.0e-9, 2.0e-9, "A"),
])
def test_slowest_in_both_orders(first, second, expected):
    candidates = [("A", {"delay": first, "slew": 1e-9}), ("B", {"delay": second, "slew": 1e-9})]
    assert measure.slowest(candidates)[0] == expected


def test_slowest_just_apart():
    delay = 2.0e-9
    candidates = [("A", {"delay": delay}), ("B", {"delay": math.nextafter(delay, 1)})]
    assert measure.slowest(candidates)[0] == "B"


def test_slowest_tie_goes_to_the_first():
    candidates = [("A", {"delay": 2.0e-9, "slew": 1e-9}), ("B", {"delay": 2.0e-9, "slew": 5e-9})]
    assert measure.slowest(candidates) == candidates[0]


def test_side_state_that_did_not_switch_is_named():
    candidates = [("A", {"delay": 2.0e-9}), ("B&!C", None)]
    with pytest.raises(MeasureError, match="side state B&!C does not switch the output"):
        measure.slowest(candidates)


@pytest.mark.parametrize("delay", [math.nan, math.inf])
def test_slowest_refuses_a_delay_that_is_not_finite(delay):
    with pytest.raises(MeasureError, match=f"side state B gives delay {delay}"):
        measure.slowest([("A", {"delay": 2.0e-9}), ("B", {"delay": delay})])


def test_slowest_of_nothing_fails():
    with pytest.raises(MeasureError, match="no side state"):
        measure.slowest([])


# ----------------------------------------------------------------------------
# Worst entry
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("first, second, expected", [
    (1.0, 2.0, "second"),
    (2.0, 1.0, "first"),
])
def test_worst_in_both_orders(first, second, expected):
    entries = [{"name": "first", "error": first}, {"name": "second", "error": second}]
    assert measure.worst(entries, "error")["name"] == expected


def test_worst_tie_goes_to_the_first():
    entries = [{"name": "first", "error": 1.0}, {"name": "second", "error": 1.0}]
    assert measure.worst(entries, "error")["name"] == "first"


def test_worst_entry_without_the_key_is_named():
    entries = [{"name": "first", "error": 1.0}, {"name": "second"}]
    with pytest.raises(MeasureError, match="entry second has error = None"):
        measure.worst(entries, "error")


def test_worst_refuses_nan():
    with pytest.raises(MeasureError, match="entry first has error = nan"):
        measure.worst([{"name": "first", "error": math.nan}], "error")


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError, match="no entry"):
        measure.worst([], "error")


# ----------------------------------------------------------------------------
# Bends
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("index, values", [
    ([1.0, 2.0, 3.0, 4.0], [5.0, 7.0, 9.0, 11.0]),
    ([1.0, 2.0, 4.0, 8.0], [3.0, 5.0, 9.0, 17.0]),
    ([1.0, 2.0, 3.0],      [4.0, 4.0, 4.0]),
])
def test_straight_row_has_no_bend(index, values):
    assert measure.bend(index, values) == (None, 0.0)


def test_single_knee_by_hand():
    # Slope 1 then 2: the line through 2 and 5 passes 3.5 at the knee, which holds 3.
    position, size = measure.bend([1.0, 2.0, 3.0, 4.0, 5.0], [1.0, 2.0, 3.0, 5.0, 7.0])
    assert position == 2
    assert size == pytest.approx(0.5 / 3.0, rel=1e-12)


@pytest.mark.parametrize("values, expected", [
    # Knee of 0.5 / 1 at point 1, knee of 0.5 / 5 at point 3.
    ([0.0, 1.0, 3.0, 5.0, 6.0], (1, 0.5)),
    # Knee of 0.25 / 1.5 at point 1, knee of 1 / 3.5 at point 3.
    ([0.0, 1.5, 2.5, 3.5, 6.5], (3, 1.0 / 3.5)),
])
def test_sharper_of_two_knees_in_both_orders(values, expected):
    position, size = measure.bend([1.0, 2.0, 3.0, 4.0, 5.0], values)
    assert position == expected[0]
    assert size == pytest.approx(expected[1], rel=1e-12)


def test_knee_on_an_uneven_index():
    # Line through (1, 1) and (4, 4) passes 2 at index 2, where the row holds 4.
    position, size = measure.bend([1.0, 2.0, 4.0], [1.0, 4.0, 4.0])
    assert position == 1
    assert size == pytest.approx(2.0 / 4.0, rel=1e-12)


def test_two_points_have_no_inner_point():
    assert measure.bend([1.0, 2.0], [1.0, 5.0]) == (None, 0.0)


@pytest.mark.parametrize("index", [[1.0, 3.0, 2.0], [1.0, 2.0, 2.0]])
def test_index_that_does_not_rise_fails(index):
    with pytest.raises(MeasureError, match="does not rise"):
        measure.bend(index, [1.0, 2.0, 3.0])


def test_lengths_that_differ_fail():
    with pytest.raises(MeasureError, match="index of 3 points against 2 values"):
        measure.bend([1.0, 2.0, 3.0], [1.0, 2.0])


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_row_value_that_is_not_finite_fails(value):
    with pytest.raises(MeasureError, match="not finite"):
        measure.bend([1.0, 2.0, 3.0], [1.0, value, 3.0])
