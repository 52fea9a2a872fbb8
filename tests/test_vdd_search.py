# ----------------------------------------------------------------------------
# test_vdd_search.py  minimum-supply search on made-up responses
# ----------------------------------------------------------------------------
import pytest

from seam.characterise.vdd_search import Search, SearchError, evaluation_limit, lowest_vdd, read_errors

COARSE = [0.55, 0.525, 0.5, 0.475, 0.45, 0.425, 0.4, 0.375, 0.35, 0.325, 0.3]


def boundary(volts):
    """A flop that captures at volts and above."""
    return lambda vdd: vdd >= volts


def table(results, default=None):
    """A response given point by point, with default elsewhere."""
    def passes(vdd):
        for volts, passed in results.items():
            if abs(vdd - volts) < 1e-12:
                return passed
        if default is None:
            raise AssertionError(f"unexpected VDD {vdd}")
        return default(vdd)
    return passes


# ----------------------------------------------------------------------------
# Normal searches
# ----------------------------------------------------------------------------
def test_boundary_just_below_the_limit_gives_the_limit():
    search = lowest_vdd(boundary(0.447))
    assert search.vdd == 0.45
    assert search.failing == 0.445
    assert not search.floor_reached


def test_boundary_just_above_the_limit_is_returned_as_is():
    search = lowest_vdd(boundary(0.452))
    assert search.vdd == 0.455
    assert search.failing == 0.45


def test_boundary_on_a_coarse_point():
    search = lowest_vdd(boundary(0.475))
    assert search.vdd == 0.475
    assert search.failing == 0.47


def test_coarse_scan_evaluates_every_point_then_bisects():
    search = lowest_vdd(boundary(0.447))
    volts = [vdd for vdd, _ in search.runs]
    assert volts == COARSE + [0.44, 0.445]
    assert [passed for _, passed in search.runs] == [True] * 5 + [False] * 8


def test_evaluation_count_of_a_normal_search():
    # Eleven coarse points from 0.55 V to 0.30 V, then at most three bisections
    # of a 25 mV step down to 5 mV.
    assert evaluation_limit() == 14
    assert len(lowest_vdd(boundary(0.447)).runs) == 13
    assert len(lowest_vdd(boundary(0.452)).runs) == 14


@pytest.mark.parametrize("volts", [0.3005, 0.33, 0.4001, 0.447, 0.452, 0.4999, 0.549])
def test_evaluations_stay_within_the_limit(volts):
    search = lowest_vdd(boundary(volts))
    assert len(search.runs) <= evaluation_limit()
    assert search.vdd - 0.005 < volts <= search.vdd


def test_result_lies_on_the_resolution_grid():
    search = lowest_vdd(boundary(0.4321), start=0.5, floor=0.4, step=0.02, resolution=0.0025)
    assert search.vdd == 0.4325
    assert search.failing == 0.43


def test_two_runs_give_the_same_evaluations():
    first = lowest_vdd(boundary(0.4437))
    second = lowest_vdd(boundary(0.4437))
    assert first.runs == second.runs
    assert first == second


def test_result_is_frozen():
    search = lowest_vdd(boundary(0.447))
    assert isinstance(search, Search)
    with pytest.raises(AttributeError):
        search.vdd = 0.4


# ----------------------------------------------------------------------------
# Floor
# ----------------------------------------------------------------------------
def test_floor_passing_is_reported_as_reached():
    search = lowest_vdd(boundary(0.1))
    assert search.vdd == 0.3
    assert search.failing is None
    assert search.floor_reached
    assert [vdd for vdd, _ in search.runs] == COARSE


def test_floor_off_the_step_grid_is_evaluated():
    search = lowest_vdd(boundary(0.1), start=0.55, floor=0.31, step=0.025)
    assert search.vdd == 0.31
    assert search.runs[-1] == (0.31, True)


def test_boundary_just_above_a_floor_off_the_step_grid():
    search = lowest_vdd(boundary(0.313), start=0.55, floor=0.31, step=0.025)
    assert search.vdd == 0.315
    assert search.failing == 0.31


# ----------------------------------------------------------------------------
# Failures of the search
# ----------------------------------------------------------------------------
def test_top_already_failing_returns_no_value():
    calls = []

    def passes(vdd):
        calls.append(vdd)
        return False

    with pytest.raises(SearchError, match=r"top of the search already fails at 0\.55 V"):
        lowest_vdd(passes)
    assert calls == [0.55]


def test_non_monotonic_coarse_scan_names_both_values():
    passes = table({0.55: True, 0.525: True, 0.5: False, 0.475: True}, default=boundary(0.45))
    with pytest.raises(SearchError, match=r"0\.5 V fails.*0\.475 V passes"):
        lowest_vdd(passes)


def test_pass_far_below_a_coarse_failure_is_seen():
    passes = table({0.4: False, 0.375: False, 0.35: False, 0.325: True}, default=boundary(0.3))
    with pytest.raises(SearchError, match=r"0\.4 V fails.*0\.325 V passes"):
        lowest_vdd(passes)


# Listed miss: a bisection only visits points between a known pass and a
# known failure, so a dip inside one coarse step is never seen. Catching it
# needs every resolution point of the bracketing step evaluated.
@pytest.mark.xfail(strict=True, reason="a dip inside one coarse step is not seen by the bisection")
def test_non_monotonic_bisection_names_both_values():
    # The coarse scan brackets the boundary between 0.475 V and 0.45 V. Inside
    # it 0.465 V fails while the lower 0.46 V passes.
    passes = table({0.47: True, 0.465: False, 0.46: True, 0.455: False}, default=boundary(0.475))
    with pytest.raises(SearchError, match=r"0\.465 V fails.*0\.46 V passes"):
        lowest_vdd(passes)


def test_simulation_raising_names_the_vdd():
    def passes(vdd):
        if vdd < 0.5:
            raise RuntimeError("ngspice exited with 1")
        return True

    with pytest.raises(SearchError, match=r"VDD 0\.475 V: missing or garbled simulator output.*exited") as caught:
        lowest_vdd(passes)
    assert isinstance(caught.value.__cause__, RuntimeError)


def test_simulation_with_unreadable_output_is_chained():
    def passes(vdd):
        return read_errors("no such line") == 0

    with pytest.raises(SearchError, match=r"VDD 0\.55 V: missing or garbled") as caught:
        lowest_vdd(passes)
    assert isinstance(caught.value.__cause__, SearchError)


@pytest.mark.parametrize("result", [None, 1, 0, "True", 0.0])
def test_simulation_returning_no_bool_names_the_vdd(result):
    with pytest.raises(SearchError, match=r"VDD 0\.55 V gave .*missing or garbled simulator output"):
        lowest_vdd(lambda vdd: result)


def test_non_bool_below_the_top_names_its_vdd():
    passes = table({0.525: None}, default=boundary(0.4))
    with pytest.raises(SearchError, match=r"VDD 0\.525 V gave None"):
        lowest_vdd(passes)


# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("arguments, message", [
    (dict(start=0.30, floor=0.30),                   r"start 0\.3 V is not above floor 0\.3 V"),
    (dict(start=0.30, floor=0.55),                   r"start 0\.3 V is not above floor 0\.55 V"),
    (dict(resolution=0.0),                           r"resolution 0 V"),
    (dict(resolution=-0.005),                        r"resolution -0\.005 V"),
    (dict(step=0.025, resolution=0.03),              r"resolution 0\.03 V is coarser than step 0\.025 V"),
    (dict(start=0.55, floor=0.5, step=0.06),         r"step 0\.06 V is wider"),
    (dict(step=0.025, resolution=0.01),              r"step 0\.025 V is not a whole multiple"),
    (dict(start=None),                               r"start None is not a number"),
    (dict(floor=float("nan")),                       r"floor nan is not finite"),
    (dict(step=True),                                r"step True is not a number"),
])
def test_bad_arguments_are_refused(arguments, message):
    calls = []
    with pytest.raises(SearchError, match=message):
        lowest_vdd(lambda vdd: calls.append(vdd) or True, **arguments)
    assert calls == []


def test_widest_step_and_finest_resolution_are_accepted():
    search = lowest_vdd(boundary(0.52), start=0.55, floor=0.5, step=0.05, resolution=0.05)
    assert search.vdd == 0.55
    assert search.failing == 0.5


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text, count", [
    ("errors = 0\n",                                     0),
    ("errors               =  0.00000e+00\n",            0),
    ("errors = 3.00000e+00\n",                           3),
    ("Note: no compatibility mode\nerrors = 2\ndone\n",  2),
    ("data_errors = 4\nerrors = 1\n",                    1),
])
def test_error_count_is_read(text, count):
    assert read_errors(text) == count


@pytest.mark.parametrize("text, message", [
    ("errors = 0\nerrors = 1\n",        r"2 'errors =' lines.*'0', '1'"),
    ("vdd_min_v = 0.45\n",              r"0 'errors =' lines.*none"),
    ("",                                r"0 'errors =' lines"),
    ("errors = -1\n",                   r"'-1' is not a whole number"),
    ("errors = 1.5\n",                  r"'1\.5' is not a whole number"),
    ("errors = 2.50000e-01\n",          r"'2\.50000e-01' is not a whole number"),
    ("errors = nan\n",                  r"'nan' is not a whole number"),
    ("errors = #@!\n",                  r"'#@!' is not a number"),
    ("errors = \n",                     r"'' is not a number"),
])
def test_garbled_error_count_is_refused(text, message):
    with pytest.raises(SearchError, match=r"missing or garbled simulator output.*" + message):
        read_errors(text)


@pytest.mark.parametrize("text", [None, b"errors = 0\n", ("errors = 0\n", "")])
def test_output_that_is_not_text_is_refused(text):
    with pytest.raises(SearchError, match=r"missing or garbled simulator output"):
        read_errors(text)
