# ----------------------------------------------------------------------------
# test_constraint.py  bisection on synthetic flop boundaries
# ----------------------------------------------------------------------------
import math

import pytest

from seam.characterise import constraint
from seam.characterise.constraint import ConstraintError, Sample

PS = 1e-12
LABEL = "seam_sdff_1 D setup_rising 0.10ns/0.20ns"

# Typical corner settings
T0       = 30 * PS
LONG     = 5 * T0
RELATIVE = 0.01
FLOOR    = 2 * PS
LIMIT    = 40


class Flop:
    """Q right from boundary up, clock-to-Q t0 * (1 + rise / (offset - boundary))."""

    def __init__(self, boundary, t0=T0, rise=0.0):
        self.boundary = boundary
        self.t0 = t0
        self.rise = rise
        self.offsets = []

    def __call__(self, offset):
        self.offsets.append(offset)
        if offset < self.boundary or (self.rise and offset == self.boundary):
            return Sample(False, None)
        if not self.rise:
            return Sample(True, self.t0)
        return Sample(True, self.t0 * (1 + self.rise / (offset - self.boundary)))

    def edge(self, long_offset=LONG):
        """Least offset that meets the 10% criterion against the long-offset run."""
        if not self.rise:
            return self.boundary
        reference = 1 + self.rise / (long_offset - self.boundary)
        return self.boundary + self.rise / ((1 + constraint.SLOWDOWN) * reference - 1)


def search(flop, **settings):
    arguments = dict(simulate=flop, label=LABEL, long_offset=LONG, relative=RELATIVE,
                     floor=FLOOR, limit=LIMIT)
    arguments.update(settings)
    return constraint.search(**arguments)


def check_bracket(flop, result, relative=RELATIVE, floor=FLOOR):
    edge = flop.edge()
    assert result.failing < edge <= result.offset
    assert result.offset - result.failing <= constraint.allowed_width(result.offset, relative, floor)
    assert result.simulations == len(flop.offsets)


# ----------------------------------------------------------------------------
# Resolution
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("passing, relative, floor, width", [
    (100 * PS,   0.01, 2 * PS,    2 * PS),      # floor above the relative term
    (400 * PS,   0.01, 2 * PS,    4 * PS),      # relative term above the floor
    (-400 * PS,  0.01, 2 * PS,    4 * PS),      # negative passing end
    (1000 * PS,  0.01, 50 * PS,   50 * PS),
])
def test_allowed_width(passing, relative, floor, width):
    assert constraint.allowed_width(passing, relative, floor) == pytest.approx(width)


# Binary fractions of a second keep these widths exact.
@pytest.mark.parametrize("relative, floor", [
    (0.0,       2.0 ** -39),     # floor decides
    (2.0 ** -4, 2.0 ** -45),     # relative term decides
])
def test_bracket_at_the_resolution_is_not_bisected(relative, floor):
    long_offset = 2.0 ** -33
    width = constraint.allowed_width(long_offset, relative, floor)
    flop = Flop(long_offset - width / 2)
    result = search(flop, long_offset=long_offset, failing=long_offset - width, relative=relative,
                    floor=floor, clock_to_q=T0)
    assert result.simulations == 2
    assert result.offset == long_offset


@pytest.mark.parametrize("relative, floor", [
    (0.0,       2.0 ** -39),
    (2.0 ** -4, 2.0 ** -45),
])
def test_bracket_just_past_the_resolution_is_bisected(relative, floor):
    long_offset = 2.0 ** -33
    width = constraint.allowed_width(long_offset, relative, floor) * (1 + 2.0 ** -20)
    flop = Flop(long_offset - width / 4)
    result = search(flop, long_offset=long_offset, failing=long_offset - width, relative=relative,
                    floor=floor, clock_to_q=T0)
    assert result.simulations == 3
    assert result.offset == long_offset
    assert result.failing == long_offset - width / 2


# ----------------------------------------------------------------------------
# Ordinary searches
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("boundary", [-23.9 * PS, -3.3 * PS, 0.7 * PS, 5.0 * PS, 17.3 * PS,
                                      41.9 * PS, 101.0 * PS])
def test_step_boundary_found_on_the_passing_side(boundary):
    flop = Flop(boundary)
    result = search(flop)
    check_bracket(flop, result)
    assert flop(result.offset).q_right
    assert result.clock_to_q == T0


@pytest.mark.parametrize("boundary, rise", [(0.0, 1 * PS), (-10 * PS, 0.5 * PS), (20 * PS, 3 * PS)])
def test_smooth_boundary_found_on_the_passing_side(boundary, rise):
    flop = Flop(boundary, rise=rise)
    result = search(flop)
    check_bracket(flop, result)
    assert constraint.passes(flop(result.offset), result.clock_to_q, LABEL, result.offset)


def test_slow_corner_floor():
    flop = Flop(310 * PS, t0=1000 * PS, rise=5 * PS)
    result = search(flop, long_offset=5000 * PS, floor=50 * PS)
    edge = flop.edge(5000 * PS)
    assert result.failing < edge <= result.offset
    assert result.offset - result.failing <= 50 * PS


def test_negative_setup_inside_the_first_bracket():
    flop = Flop(-12 * PS)
    result = search(flop)
    check_bracket(flop, result)
    assert result.offset < 0
    assert not result.near_zero


def test_negative_setup_below_the_first_bracket_widens():
    flop = Flop(-70 * PS)
    result = search(flop)
    check_bracket(flop, result)
    assert -T0 in flop.offsets
    assert min(flop.offsets) < -70 * PS


def test_slowdown_bites_before_q_goes_wrong():
    flop = Flop(0.0, rise=2 * PS)
    result = search(flop)
    check_bracket(flop, result)

    # Q is still right well below the stored value, where clock-to-Q has risen past 10%.
    assert flop.edge() > 15 * PS
    assert result.failing > 15 * PS
    assert flop(result.failing).q_right


def test_given_reference_is_used():
    flop = Flop(5 * PS)
    result = search(flop, clock_to_q=T0)
    check_bracket(flop, result)
    assert result.clock_to_q == T0


# ----------------------------------------------------------------------------
# The 10% criterion
# ----------------------------------------------------------------------------
def test_clock_to_q_just_inside_ten_percent_passes():
    sample = Sample(True, T0 * 1.0999)
    assert constraint.passes(sample, T0, LABEL, 0.0)


def test_clock_to_q_just_past_ten_percent_fails():
    sample = Sample(True, T0 * 1.1001)
    assert not constraint.passes(sample, T0, LABEL, 0.0)


def test_wrong_q_fails_with_a_fast_clock_to_q():
    assert not constraint.passes(Sample(False, T0), T0, LABEL, 0.0)


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------
def test_failing_end_that_never_fails():
    flop = Flop(-math.inf)
    with pytest.raises(ConstraintError, match=f"{LABEL}: the flop still works at .* after 4 widenings by 2"):
        search(flop)
    assert len(flop.offsets) == 6


def test_each_widening_doubles_the_bracket():
    flop = Flop(-math.inf)
    with pytest.raises(ConstraintError):
        search(flop)
    ends = flop.offsets[1:]
    widths = [nearer - farther for nearer, farther in zip([flop.offsets[0]] + ends, ends)]
    for narrower, wider in zip(widths, widths[1:]):
        assert wider == pytest.approx(2 * narrower, rel=1e-9, abs=0)


def test_failing_end_without_widening():
    flop = Flop(-math.inf)
    with pytest.raises(ConstraintError, match="still works at -30 ps after 0 widenings"):
        search(flop, widenings=0)


def test_reference_with_wrong_q_fails():
    flop = Flop(10 * LONG)
    with pytest.raises(ConstraintError, match=f"{LABEL}: Q is wrong at the long offset 150 ps"):
        search(flop)


def test_given_reference_too_fast_for_the_long_offset_fails():
    flop = Flop(0.0, t0=1.1001 * T0)
    with pytest.raises(ConstraintError, match="fails at the long offset 150 ps"):
        search(flop, clock_to_q=T0)


@pytest.mark.parametrize("reference", [0.0, -T0, math.nan, "30ps"])
def test_garbled_given_reference_fails(reference):
    with pytest.raises(ConstraintError, match="reference clock-to-Q"):
        search(Flop(0.0), clock_to_q=reference)


GARBLED = [
    Sample(True, None),
    Sample(True, math.nan),
    Sample(True, math.inf),
    Sample(True, -1 * PS),
    Sample(True, 0.0),
    Sample(True, "30ps"),
    Sample(True, True),
    Sample("yes", T0),
    Sample(1, T0),
    Sample(False, math.nan),
    None,
    (True, T0),
]


@pytest.mark.parametrize("garbled", GARBLED)
def test_garbled_sample_names_label_and_offset(garbled):
    def simulate(offset):
        return garbled if offset == -T0 else Sample(True, T0)

    with pytest.raises(ConstraintError, match=f"{LABEL}: sample at offset -30 ps"):
        search(simulate)


@pytest.mark.parametrize("garbled", GARBLED)
def test_garbled_reference_sample_names_label_and_offset(garbled):
    with pytest.raises(ConstraintError, match=f"{LABEL}: sample at offset 150 ps"):
        search(lambda offset: garbled)


def test_run_limit_just_enough_passes():
    needed = search(Flop(7.3 * PS)).simulations
    flop = Flop(7.3 * PS)
    result = search(flop, limit=needed)
    check_bracket(flop, result)


def test_run_limit_one_short_fails():
    needed = search(Flop(7.3 * PS)).simulations
    with pytest.raises(ConstraintError, match=f"{LABEL}: run limit {needed - 1} reached"):
        search(Flop(7.3 * PS), limit=needed - 1)


@pytest.mark.parametrize("setting, value, name", [
    ("long_offset", 0.0,        "long offset"),
    ("long_offset", math.nan,   "long offset"),
    ("relative",    -0.01,      "relative resolution"),
    ("relative",    1.0,        "relative resolution"),
    ("floor",       0.0,        "floor"),
    ("floor",       None,       "floor"),
    ("limit",       0,          "run limit"),
    ("limit",       10.0,       "run limit"),
    ("widening",    1.0,        "widening factor"),
    ("widenings",   -1,         "widening count"),
    ("failing",     LONG,       "failing end"),
])
def test_garbled_setting_fails(setting, value, name):
    with pytest.raises(ConstraintError, match=f"{LABEL}: {name} .* is out of range"):
        search(Flop(0.0), **{setting: value})


# ----------------------------------------------------------------------------
# Values near zero
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("boundary, near", [
    (0.0,          True),
    (-1.5 * PS,    True),
    (-0.001 * PS,  True),
    (2.001 * PS,   False),
    (-4.1 * PS,    False),
])
def test_value_within_the_floor_of_zero(boundary, near):
    flop = Flop(boundary)
    result = search(flop)
    check_bracket(flop, result)
    assert result.near_zero is near


# ----------------------------------------------------------------------------
# Searches from a neighbouring point's value
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("boundary, guess", [
    (41.9 * PS,  40.0 * PS),     # guess just below
    (41.9 * PS,  44.0 * PS),     # guess just above
    (-3.3 * PS,  -2.0 * PS),     # negative value
    (41.9 * PS,  100.0 * PS),    # guess far above, the lower end widens
    (41.9 * PS,  10.0 * PS),     # guess far below, the upper end already fails
    (-100 * PS,  40.0 * PS),     # guess far above, the search widens from minus clock-to-Q
])
def test_guess_brackets_the_same_boundary(boundary, guess):
    flop = Flop(boundary)
    result = search(flop, guess=guess)
    check_bracket(flop, result)


def test_close_guess_takes_fewer_runs():
    plain = search(Flop(41.9 * PS)).simulations
    guessed = search(Flop(41.9 * PS), guess=40.0 * PS).simulations
    assert guessed < plain


def test_guess_above_the_long_offset_is_left_to_the_long_run():
    flop = Flop(41.9 * PS)
    result = search(flop, guess=LONG - 1 * PS)
    check_bracket(flop, result)
    assert flop.offsets[1] == LONG - 1 * PS - constraint.GUESS_WIDTHS * 2 * PS


def test_guess_far_above_widens_as_far_as_a_search_without_one():
    plain = search(Flop(-1000 * PS))
    guessed = search(Flop(-1000 * PS), guess=40.0 * PS)
    assert guessed.failing < -1000 * PS <= guessed.offset
    assert plain.failing < -1000 * PS <= plain.offset


@pytest.mark.parametrize("guess", [LONG, LONG + 1 * PS, math.nan, math.inf, "40 ps"])
def test_garbled_guess_fails(guess):
    with pytest.raises(ConstraintError, match=f"{LABEL}: guess .* is out of range"):
        search(Flop(0.0), guess=guess)


# ----------------------------------------------------------------------------
# A guess with a reach of its own
# ----------------------------------------------------------------------------
def test_reach_sets_the_first_bracket_about_the_guess():
    flop = Flop(40 * PS)
    result = search(flop, guess=41 * PS, reach=3 * PS)
    check_bracket(flop, result)
    assert flop.offsets[1:3] == [pytest.approx(44 * PS), pytest.approx(38 * PS)]


def test_passing_end_that_fails_widens_upwards():
    flop = Flop(60 * PS)
    result = search(flop, guess=40 * PS, reach=3 * PS)
    check_bracket(flop, result)
    assert flop.offsets[1:4] == [pytest.approx(43 * PS), pytest.approx(49 * PS),
                                 pytest.approx(67 * PS)]


def test_failing_end_a_reach_below_a_guess_widens_once_more():
    # The failing ends run 28, 12, -20, -84 and -212 ps, the first two
    # reaches below the passing end at 36 ps.
    flop = Flop(-85 * PS)
    result = search(flop, guess=40.0 * PS, reach=4 * PS, widenings=3)
    check_bracket(flop, result)
    with pytest.raises(ConstraintError, match="still works at -84 ps after 3 widenings"):
        search(Flop(-85 * PS), guess=40.0 * PS, reach=4 * PS, widenings=2)


@pytest.mark.parametrize("settings", [{"guess": 40 * PS, "reach": 0.0},
                                      {"guess": 40 * PS, "reach": -1 * PS},
                                      {"guess": 40 * PS, "reach": math.nan},
                                      {"reach": 3 * PS}])
def test_garbled_reach_fails(settings):
    with pytest.raises(ConstraintError, match=f"{LABEL}: reach .* is out of range"):
        search(Flop(0.0), **settings)


# ----------------------------------------------------------------------------
# A failing end already run
# ----------------------------------------------------------------------------
def test_failing_end_already_run_is_not_run_again():
    flop = Flop(40 * PS)
    result = search(flop, failing=35 * PS, failed=True)
    check_bracket(flop, result)
    assert 35 * PS not in flop.offsets


def test_failing_end_already_run_below_a_guess():
    flop = Flop(40 * PS)
    result = search(flop, failing=35 * PS, failed=True, guess=38 * PS, reach=3 * PS)
    check_bracket(flop, result)
    assert flop.offsets[1] == pytest.approx(41 * PS)
    assert 35 * PS not in flop.offsets


@pytest.mark.parametrize("settings", [{"failed": True},
                                      {"failed": True, "failing": 35 * PS, "guess": 35 * PS},
                                      {"failed": True, "failing": 35 * PS, "guess": 30 * PS}])
def test_failed_end_without_a_place_below_the_guess_fails(settings):
    with pytest.raises(ConstraintError, match=f"{LABEL}: a failing end that failed needs"):
        search(Flop(40 * PS), **settings)


# ----------------------------------------------------------------------------
# The next offset of the root search
# ----------------------------------------------------------------------------
def test_next_offset_interpolates_between_ends_either_side_of_ten_percent():
    pushes = {100.0: 0.05, 80.0: 0.15}
    assert constraint.next_offset(pushes, 100.0, 80.0, 1.0, 0) == pytest.approx(90.0 - 0.5)


def test_next_offset_extrapolates_the_logarithm_from_two_passing_runs():
    # log(push / 10%) falls by log(10) from 60 to 70, so 10% lies at 50.
    pushes = {60.0: 0.01, 70.0: 0.001, 200.0: 0.0}
    assert constraint.next_offset(pushes, 60.0, 0.0, 1.0, 0) == pytest.approx(50.0 - 0.5)


@pytest.mark.parametrize("pushes, expected", [
    ({100.0: 0.099, 80.0: 0.3},   99.0),
    ({100.0: 0.01, 80.0: 0.1005}, 81.0),
])
def test_next_offset_steps_a_resolution_past_a_root_near_an_end(pushes, expected):
    assert constraint.next_offset(pushes, 100.0, 80.0, 1.0, 0) == pytest.approx(expected)


@pytest.mark.parametrize("pushes, stalled", [
    ({100.0: 0.05}, 0),
    ({100.0: 0.05, 80.0: 0.15}, 2),
    ({100.0: 0.05, 90.0: 0.05}, 0),
    ({100.0: 0.05, 70.0: 0.01}, 0),
])
def test_next_offset_bisects_where_no_line_serves(pushes, stalled):
    assert constraint.next_offset(pushes, 100.0, 80.0, 1.0, stalled) == 90.0
