# ----------------------------------------------------------------------------
# test_flop_constraints.py  setup and hold tables over side states
# ----------------------------------------------------------------------------
import math
import pathlib

import pytest

from seam.characterise import constraint, logic
from seam.characterise.cell import CharacteriseError, describe
from seam.characterise.constraint import Boundary, Sample
from seam.characterise.run import Corner
from seam.characterise.sequential import predicted
from seam.settings import SETTINGS, read_toml

CASES  = pathlib.Path(__file__).parent / "cases"
CELLS  = CASES / "sequential_cells"
CORNER = {"name": "tt_027C_0v50", "vdd": 0.5, "temp": 27.0}
SLEWS  = [5e-9, 400e-9]
LOADS  = [1e-15, 5e-15, 30e-15]
INDEX  = {"slew": [5e-9, 20e-9, 80e-9, 200e-9, 400e-9], "load": LOADS}


# ----------------------------------------------------------------------------
# Scan description
# ----------------------------------------------------------------------------
def test_scan_table_of_the_scan_flop():
    assert describe("seam_sdff_1", folder=CELLS)["scan"] == {"in": "SCD", "enable": "SCE",
                                                             "next_state": "D"}
    assert describe("seam_sdff_1")["scan"] == describe("seam_sdff_1", folder=CELLS)["scan"]


@pytest.mark.parametrize("cell, message", [
    ("case_scan_swapped",     "next_state at !D&SCD&!SCE is not the scan in with SCE high"),
    ("case_scan_unknown_pin", "scan enable 'SE' is not a data pin"),
    ("case_scan_missing_key", r"\[scan\] needs exactly in, enable and next_state, not enable, in"),
    ("case_scan_same_pin",    "scan in and scan enable are both SCE"),
])
def test_bad_scan_table_fails_naming_the_cell(cell, message):
    with pytest.raises(CharacteriseError, match=f"{cell}: {message}"):
        describe(cell, folder=CELLS)


# ----------------------------------------------------------------------------
# Settling time from the clock-to-Q tables
# ----------------------------------------------------------------------------
def arc(rise_delay, fall_delay, rise_slew=10e-9, fall_slew=10e-9, output="Q"):
    def table(value):
        return [[value * (1 + row) * (1 + column) for column in range(3)] for row in range(2)]
    return {"input": "CLK", "output": output, "slews": SLEWS, "loads": LOADS,
            "tables": {"cell_rise": table(rise_delay), "rise_transition": table(rise_slew),
                       "cell_fall": table(fall_delay), "fall_transition": table(fall_slew)}}


def bare_runner():
    return Corner("tt_027C_0v50", CORNER, read_toml(SETTINGS), "gmin=1e-18", CELLS, None)


@pytest.mark.parametrize("delays", [(300e-9, 200e-9), (200e-9, 300e-9)])
def test_settling_takes_the_slower_edge(delays):
    found = bare_runner().settling([arc(*delays)], SLEWS[0], LOADS[0], "point")
    assert found == pytest.approx(300e-9 + 2 * 10e-9, rel=1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_settling_takes_the_slower_output(order):
    arcs = [arc(100e-9, 100e-9, output="Q"), arc(100e-9, 150e-9, fall_slew=30e-9, output="QN")]
    found = bare_runner().settling([arcs[k] for k in order], SLEWS[1], LOADS[0], "point")
    assert found == pytest.approx(2 * 150e-9 + 2 * 2 * 30e-9, rel=1e-12)


@pytest.mark.parametrize("slew, load", [(6e-9, LOADS[0]), (SLEWS[0], 2e-15)])
def test_settling_off_the_table_fails_naming_the_point(slew, load):
    with pytest.raises(CharacteriseError, match="point: clock slew .* are not points of the CLK to Q"):
        bare_runner().settling([arc(100e-9, 100e-9)], slew, load, "point")


def test_settling_without_tables_fails():
    with pytest.raises(CharacteriseError, match="point: no clock-to-Q table"):
        bare_runner().settling([], SLEWS[0], LOADS[0], "point")


def test_settling_time_must_be_a_positive_time():
    for settle in (0.0, -1e-9, math.nan, None):
        with pytest.raises(CharacteriseError, match="settling time"):
            bare_runner().constraint_timing("setup", SLEWS[0], SLEWS[0], settle)


# ----------------------------------------------------------------------------
# Side states over the table points
# ----------------------------------------------------------------------------
class Scripted(Corner):
    """A corner whose searches and single runs answer from a table of edges.

    edges maps (pin, side when-text, clock slew row, data slew column) to the
    least offset that works; a run works at or above it.
    """

    def __init__(self, edges):
        super().__init__("tt_027C_0v50", CORNER, read_toml(SETTINGS), "gmin=1e-18", CELLS, None)
        self.edges = edges
        self.searched = []
        self.checked = []
        self.guesses = []
        self.failings = []

    def where(self, pin, side, clock_slew, data_slew):
        return (pin, logic.when(side), SLEWS.index(clock_slew), SLEWS.index(data_slew))

    def constraint_search(self, pin, kind, edge, side, clock_slew, data_slew, load, settle,
                          label, guess=None, failing=None):
        key = self.where(pin, side, clock_slew, data_slew)
        self.searched.append(key)
        self.guesses.append((key, kind, edge, guess))
        self.failings.append((key, failing))
        value = self.edges[key]
        return Boundary(offset=value, failing=value, simulations=10, clock_to_q=200e-9,
                        near_zero=False)

    def constraint_run(self, pin, kind, edge, side, timing, offset, label):
        clock_ramp = timing["clock_ramp"] * (self.settings["slew_upper"] - self.settings["slew_lower"])
        data_ramp = timing["data_ramp"] * (self.settings["slew_upper"] - self.settings["slew_lower"])
        key = self.where(pin, side, min(SLEWS, key=lambda slew: abs(slew - clock_ramp)),
                         min(SLEWS, key=lambda slew: abs(slew - data_ramp)))
        if offset == timing["longest"]:
            return Sample(True, 200e-9)
        self.checked.append(key)
        return Sample(True, 200e-9) if offset >= self.edges[key] else Sample(False, None)


def flop():
    description = describe("seam_sdff_1", folder=CELLS)
    return description, [arc(200e-9, 220e-9)]


def table_of(entries, pin, kind, edge):
    (entry,) = [found for found in entries if found["pin"] == pin and found["kind"] == kind]
    return entry["tables"][edge], entry["sides"][edge]


def edges_of(pin, values):
    """Edges of a pin whose two side states take values[side][point]."""
    description, _ = flop()
    from seam.characterise.cell import constraint_sides
    sides = constraint_sides("seam_sdff_1", description["data"], description["next_tree"], pin)
    found = {}
    for side, row in zip(sides, values):
        for point, value in zip(((0, 0), (0, 1), (1, 0), (1, 1)), row):
            found[(pin, logic.when(side), *point)] = value
    return sides, found


def scripted(pin, values):
    sides, found = edges_of(pin, values)
    for other in ("D", "SCD", "SCE"):
        if other != pin:
            other_sides, other_found = edges_of(other, [[1e-9] * 4, [1e-9] * 4])
            found.update(other_found)
    return sides, Scripted(found)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_side_state_at_every_point(order):
    values = [[40e-9, 50e-9, 60e-9, 70e-9], [30e-9, 45e-9, 55e-9, 65e-9]]
    values = [values[k] for k in order]
    sides, runner = scripted("SCE", values)
    description, arcs = flop()
    entries = runner.flop_constraints("seam_sdff_1", description, INDEX, arcs)
    table, chosen = table_of(entries, "SCE", "setup", "rise")

    worst = order.index(0)
    assert table == [[40e-9, 50e-9], [60e-9, 70e-9]]
    assert chosen == [[logic.when(sides[worst])] * 2] * 2

    # The first side state is searched at the first point, and the second
    # too where it fails at the first one's value; the worst alone is
    # searched after it, for each kind and edge.
    searched = [key for key in runner.searched if key[0] == "SCE"]
    first = [("SCE", logic.when(side), 0, 0) for side in sides[:worst + 1]]
    later = [("SCE", logic.when(sides[worst]), *point) for point in ((0, 1), (1, 0), (1, 1))]
    assert searched == (first + later) * 4

    # The other side state is run once at each point.
    checked = [key for key in runner.checked if key[0] == "SCE"]
    assert checked == ([("SCE", logic.when(sides[1]), 0, 0)]
                       + [("SCE", logic.when(sides[1 - worst]), *point)
                          for point in ((0, 1), (1, 0), (1, 1))]) * 4


def test_side_state_that_fails_its_check_is_searched():
    # The second data pair needs more than the first from the second point on.
    values = [[40e-9, 50e-9, 60e-9, 70e-9], [30e-9, 52e-9, 55e-9, 71e-9]]
    sides, runner = scripted("SCE", values)
    description, arcs = flop()
    entries = runner.flop_constraints("seam_sdff_1", description, INDEX, arcs)
    table, chosen = table_of(entries, "SCE", "setup", "rise")
    assert table == [[40e-9, 52e-9], [60e-9, 71e-9]]
    assert chosen == [[logic.when(sides[0]), logic.when(sides[1])],
                      [logic.when(sides[0]), logic.when(sides[1])]]


def test_equal_data_pairs_keep_the_first():
    values = [[40e-9] * 4, [40e-9] * 4]
    sides, runner = scripted("SCE", values)
    description, arcs = flop()
    entries = runner.flop_constraints("seam_sdff_1", description, INDEX, arcs)
    table, chosen = table_of(entries, "SCE", "hold", "fall")
    assert table == [[40e-9, 40e-9], [40e-9, 40e-9]]
    assert chosen == [[logic.when(sides[0])] * 2] * 2


def test_negative_holds_pick_the_largest():
    values = [[-40e-9, -30e-9, -20e-9, -10e-9], [-35e-9, -31e-9, -25e-9, -12e-9]]
    sides, runner = scripted("D", values)
    description, arcs = flop()
    entries = runner.flop_constraints("seam_sdff_1", description, INDEX, arcs)
    table, _ = table_of(entries, "D", "hold", "rise")
    assert table == [[-35e-9, -30e-9], [-20e-9, -10e-9]]


def test_every_pin_kind_and_edge_has_a_table():
    _, runner = scripted("D", [[1e-9] * 4, [1e-9] * 4])
    description, arcs = flop()
    entries = runner.flop_constraints("seam_sdff_1", description, INDEX, arcs)
    assert sorted((entry["pin"], entry["kind"]) for entry in entries) == \
        sorted((pin, kind) for pin in ("D", "SCD", "SCE") for kind in ("setup", "hold"))
    for entry in entries:
        assert entry["clock_slews"] == SLEWS and entry["data_slews"] == SLEWS
        assert entry["load"] == LOADS[0]
        assert set(entry["tables"]) == {"rise", "fall"}


@pytest.mark.parametrize("value", [None, math.nan, "40e-9"])
def test_garbled_search_result_fails_naming_cell_pin_edge_and_point(value):
    sides, runner = scripted("SCD", [[40e-9] * 4, [30e-9] * 4])
    runner.edges[("SCD", logic.when(sides[0]), 0, 0)] = value
    description, arcs = flop()
    with pytest.raises(CharacteriseError,
                       match=r"seam_sdff_1 SCD setup rise at clock slew 5, data slew 5, "
                             r"!D&SCE: search gave"):
        runner.flop_constraints("seam_sdff_1", description, INDEX, arcs)


def test_missing_clock_to_q_point_fails_naming_the_point():
    _, runner = scripted("D", [[1e-9] * 4, [1e-9] * 4])
    description, arcs = flop()
    arcs[0]["slews"] = [SLEWS[0], 200e-9]
    with pytest.raises(CharacteriseError, match="seam_sdff_1 D setup rise at clock slew 400, "
                                                "data slew 5: clock slew"):
        runner.flop_constraints("seam_sdff_1", description, INDEX, arcs)


# ----------------------------------------------------------------------------
# A pin with four side states
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values, searches", [
    ([10e-9, 20e-9, 30e-9, 40e-9], 4),
    ([40e-9, 30e-9, 20e-9, 10e-9], 1),
    ([20e-9, 40e-9, 10e-9, 30e-9], 2),
])
def test_each_side_state_is_checked_at_the_largest_value_so_far(values, searches):
    description = describe("case_four_sides", folder=CELLS)
    from seam.characterise.cell import constraint_sides
    sides = constraint_sides("case_four_sides", description["data"], description["next_tree"], "SCD")
    assert len(sides) == 4
    edges = {}
    for pin in description["data"]:
        for side in constraint_sides("case_four_sides", description["data"],
                                     description["next_tree"], pin):
            for point in ((0, 0), (0, 1), (1, 0), (1, 1)):
                edges[(pin, logic.when(side), *point)] = 1e-9
    for side, value in zip(sides, values):
        edges[("SCD", logic.when(side), 0, 0)] = value

    runner = Scripted(edges)
    runner.description = description
    found = runner.point_sides("SCD", "setup", "rise", sides, sides[0], SLEWS[0], SLEWS[0],
                               LOADS[0], 300e-9, {}, 0, "point")
    assert max(value for _, value in found) == 40e-9
    assert [side for side, value in found if value == 40e-9][0] == sides[values.index(40e-9)]
    assert len(runner.searched) == searches
    assert len(runner.checked) == 3


# ----------------------------------------------------------------------------
# Predicted values of the later points
# ----------------------------------------------------------------------------
VALUES = [[40e-9, 70e-9], [25e-9, None]]


@pytest.mark.parametrize("row, column, shifts, expected", [
    (0, 0, (30e-9, -15e-9), None),
    (0, 1, None,            None),
    (0, 1, (30e-9, -15e-9), 70e-9),
    (1, 0, (30e-9, -15e-9), 25e-9),
    (1, 0, (-30e-9, 15e-9), 55e-9),
    (1, 1, None,            55e-9),
])
def test_predicted_value(row, column, shifts, expected):
    found = predicted(VALUES, row, column, shifts)
    assert found == (None if expected is None else pytest.approx(expected, rel=1e-12))


def test_later_tables_start_from_the_moves_of_the_last_one():
    values = [[40e-9, 70e-9, 25e-9, 60e-9], [20e-9] * 4]
    _, runner = scripted("D", values)
    description, arcs = flop()
    runner.flop_constraints("seam_sdff_1", description, INDEX, arcs)
    guesses = [(key[2:], guess) for key, kind, edge, guess in runner.guesses
               if key[0] == "D" and kind == "setup"]

    # The rise table has no moves to start from until its own last point;
    # the fall table takes the rise table's.
    rise, fall = guesses[:4], guesses[4:8]
    assert [guess for _, guess in rise[:3]] == [None, None, None]
    assert rise[3][1] == pytest.approx(70e-9 + 25e-9 - 40e-9, rel=1e-12)
    assert [point for point, _ in fall] == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert fall[1][1] == pytest.approx(70e-9, rel=1e-12)
    assert fall[2][1] == pytest.approx(25e-9, rel=1e-12)


# ----------------------------------------------------------------------------
# Sources set directly against the deck's expressions
# ----------------------------------------------------------------------------
from seam.characterise.cell import DECK_TIMES, deck_values, source_commands, spice_number  # noqa: E402


@pytest.mark.parametrize("value, text", [(1e-9, "1n"), (3e-9, "3n"), (1e-15, "1f"),
                                         (2.5e-6, "2.5u"), (999e-12, "999p")])
def test_spice_number(value, text):
    assert spice_number(value) == text


def test_source_commands_follow_the_deck_waveforms():
    description = describe("seam_sdff_1", folder=CELLS)
    values = dict(deck_values(description), first=10e-9, second=50e-9, ramp=2e-9, d_a=1, d_b=0,
                  clock_delay=3e-9, clock_ramp=1.5e-9, clock_width=7e-9, clock_period=30e-9,
                  load_q=4e-15)
    found = {}
    for command in source_commands(description, values, 0.5):
        target, _, numbers = command.partition(" = ")
        found[target] = [float(word) for word in numbers.strip("[] ").split()]
    expected = {
        "alter @vd[pwl]":      [0, 0.5, 10e-9, 0.5, 12e-9, 0, 50e-9, 0, 52e-9, 0.5],
        "alter @vscd[pwl]":    [0, 0, 10e-9, 0, 12e-9, 0, 50e-9, 0, 52e-9, 0],
        "alter @vsce[pwl]":    [0, 0, 10e-9, 0, 12e-9, 0, 50e-9, 0, 52e-9, 0],
        "alter @vclk[pulse]":  [0, 0.5, 3e-9, 1.5e-9, 1.5e-9, 7e-9, 30e-9],
        "alter cload_q":       [4e-15],
    }
    assert found.keys() == expected.keys()
    for target, numbers in expected.items():
        assert found[target] == pytest.approx(numbers, rel=1e-12, abs=0)


def test_deck_values_are_the_deck_defaults():
    description = describe("seam_sdff_1", folder=CELLS)
    values = deck_values(description)
    assert {name: values[name] for name in DECK_TIMES} == DECK_TIMES
    assert values["d_a"] == values["sce_b"] == 0 and values["load_q"] == 1e-15


def test_first_point_takes_the_last_pins_value():
    assert predicted(VALUES, 0, 0, (30e-9, -15e-9), 42e-9) == 42e-9
    assert predicted(VALUES, 0, 0, None, None) is None


def test_side_state_that_fails_its_check_is_searched_from_the_largest_value():
    values = [[40e-9, 50e-9, 60e-9, 70e-9], [30e-9, 52e-9, 55e-9, 71e-9]]
    sides, runner = scripted("SCE", values)
    description, arcs = flop()
    runner.flop_constraints("seam_sdff_1", description, INDEX, arcs)
    failed = [(key[2:], failing) for key, failing in runner.failings
              if key[:2] == ("SCE", logic.when(sides[1])) and failing is not None]
    assert failed[:2] == [((0, 1), 50e-9), ((1, 1), 70e-9)]
    guesses = [guess for key, _, _, guess in runner.guesses
               if key[:2] == ("SCE", logic.when(sides[1]))]
    assert guesses[0] > 50e-9


# ----------------------------------------------------------------------------
# Corners of the sources
# ----------------------------------------------------------------------------
from seam.characterise.sequential import source_corners  # noqa: E402


def test_source_corners_of_clock_and_data():
    parameters = {"first": 10e-9, "second": 50e-9, "ramp": 2e-9, "clock_delay": 3e-9,
                  "clock_ramp": 1e-9, "clock_width": 7e-9, "clock_period": 30e-9}
    assert source_corners(parameters, 40e-9) == pytest.approx(
        [3e-9, 4e-9, 10e-9, 11e-9, 12e-9, 12e-9, 33e-9, 34e-9], rel=1e-12)


def test_source_corners_without_a_clock():
    assert source_corners({"first": 1e-9, "second": 5e-9, "ramp": 1e-9}, 5.5e-9) == \
        pytest.approx([1e-9, 2e-9, 5e-9], rel=1e-12)
    assert source_corners({}, 1e-6) == []
