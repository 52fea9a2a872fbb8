# ----------------------------------------------------------------------------
# test_sequential.py  flop descriptions, clock-to-Q runs and flop Liberty
# ----------------------------------------------------------------------------
import copy
import json
import math
import pathlib

import pytest

from seam.characterise import logic
from seam.characterise.cell import CharacteriseError, constraint_sides, deck_text, describe, ports
from seam.characterise.run import Corner
from seam.characterise.sequential import largest_constraint, pair_name
from seam.settings import CONFIG, LIMITS, SETTINGS, corners, read_toml, spice_options
from seam.spice import ngspice
from seam.views import liberty, liberty_reader
from seam.views.liberty import LibertyError
from tests.stand_in import StandIn

CASES     = pathlib.Path(__file__).parent / "cases"
CELLS     = CASES / "sequential_cells"
COMMITTED = pathlib.Path(__file__).resolve().parents[1] / "cells/seam_sdff_1/seam_sdff_1.cdl"
CORNER    = {"name": "tt_027C_0v50", "vdd": 0.5, "temp": 27.0}
WRITER_SETTINGS = {"delay_level": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}


# ----------------------------------------------------------------------------
# Cell descriptions
# ----------------------------------------------------------------------------
def test_describe_the_scan_flop():
    description = describe("seam_sdff_1", folder=CELLS)
    assert description["clock"] == "CLK"
    assert description["data"] == ["D", "SCD", "SCE"]
    assert description["next_state"] == "(D & !SCE) | (SCD & SCE)"
    assert description["kit_cell"] == "sky130_fd_sc_hd__sdfxtp_1"

    (arc,) = description["arcs"]
    assert (arc.output, arc.input, arc.sense) == ("Q", "CLK", "non_unate")
    tree = description["next_tree"]
    assert len(arc.side_states) == 4
    for before, after in arc.side_states:
        assert logic.evaluate(tree, before) == 0 and logic.evaluate(tree, after) == 1

    # Both the functional and the scan path reach either value.
    stores_one = {logic.when(after) for _, after in arc.side_states}
    stores_zero = {logic.when(before) for before, _ in arc.side_states}
    assert stores_one == {"D&!SCD&!SCE", "D&SCD&!SCE", "!D&SCD&SCE", "D&SCD&SCE"}
    assert stores_zero == {"!D&!SCD&!SCE", "!D&SCD&!SCE", "!D&!SCD&SCE", "D&!SCD&SCE"}


def test_committed_scan_flop_matches_the_test_case():
    committed = describe("seam_sdff_1")
    case = describe("seam_sdff_1", folder=CELLS)
    for key in ("inputs", "outputs", "clock", "data", "next_state", "kit_cell"):
        assert committed[key] == case[key]
    assert [arc.side_states for arc in committed["arcs"]] == [arc.side_states for arc in case["arcs"]]

    # The deck takes the port order of the hand schematic.
    order = ports(COMMITTED, "seam_sdff_1")
    assert "Xdut clk d scd sce vgnd vnb vpwr vpwr q seam_sdff_1" in flop_deck(committed, order)


def test_inverted_output_rises_from_a_stored_one():
    (arc,) = describe("case_inverted", folder=CELLS)["arcs"]
    assert arc.output == "QN"
    assert arc.side_states == [({"D": 1}, {"D": 0})]


@pytest.mark.parametrize("cell, message", [
    ("case_no_state",        r"case_no_state: cell.toml needs \[state\] with next_state"),
    ("case_state_not_table", r"case_state_not_table: cell.toml needs \[state\] with next_state"),
    ("case_bad_clock",       "case_bad_clock: cell.toml gives clock 'CK', which is not one of its inputs"),
    ("case_garbled_next",    r"case_garbled_next: output IQ function .*'\(' is never closed"),
    ("case_clock_in_next",   "case_clock_in_next: output IQ uses CLK"),
    ("case_output_unknown",  "case_output_unknown: output Q uses D, not IQ or IQN"),
    ("case_clock_only",      "case_clock_only: no data input besides the clock CLK"),
    ("case_unused_data",     "case_unused_data: next_state does not depend on SCD"),
    ("case_unknown_key",     r"case_unknown_key: \[state\] holds unknown keys clocked_on"),
])
def test_bad_flop_description_fails_naming_the_cell(cell, message):
    with pytest.raises(CharacteriseError, match=message):
        describe(cell, folder=CELLS)


# ----------------------------------------------------------------------------
# Side states of a constraint
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("pin, expected", [
    ("D",   [{"SCD": 0, "SCE": 0}, {"SCD": 1, "SCE": 0}]),
    ("SCD", [{"D": 0, "SCE": 1}, {"D": 1, "SCE": 1}]),
    ("SCE", [{"D": 0, "SCD": 1}, {"D": 1, "SCD": 0}]),
])
def test_constraint_sides_of_the_scan_flop(pin, expected):
    description = describe("seam_sdff_1", folder=CELLS)
    assert constraint_sides("seam_sdff_1", description["data"], description["next_tree"],
                            pin) == expected


def test_constraint_sides_of_a_pin_that_is_not_data_fail():
    description = describe("seam_sdff_1", folder=CELLS)
    with pytest.raises(CharacteriseError, match="seam_sdff_1: CLK is not a data pin"):
        constraint_sides("seam_sdff_1", description["data"], description["next_tree"], "CLK")


DATA_PAIRS       = [{"D": 1, "SCD": 0}, {"D": 0, "SCD": 1}]
CONSTRAINT_LABEL = "seam_sdff_1 SCE setup rise at clock slew 5.3 ns, data slew 16 ns"


@pytest.mark.parametrize("values, chosen", [
    ((40e-9, 55e-9), 1),
    ((55e-9, 40e-9), 0),
    ((-3e-9, -8e-9), 0),
    ((-8e-9, -3e-9), 1),
])
def test_largest_constraint_whatever_the_order(values, chosen):
    side, value = largest_constraint(CONSTRAINT_LABEL, list(zip(DATA_PAIRS, values)))
    assert (side, value) == (DATA_PAIRS[chosen], values[chosen])


def test_equal_constraints_of_both_data_pairs_keep_the_first():
    found = [(DATA_PAIRS[0], 40e-9), (DATA_PAIRS[1], 40e-9)]
    side, value = largest_constraint(CONSTRAINT_LABEL, found)
    assert (side, value) == (DATA_PAIRS[0], 40e-9)


@pytest.mark.parametrize("value", [None, math.nan, math.inf, "40e-9", True])
def test_garbled_constraint_fails_naming_cell_pin_edge_and_point(value):
    message = r"seam_sdff_1 SCE setup rise at clock slew 5\.3 ns, data slew 16 ns, D&!SCD: search gave"
    with pytest.raises(CharacteriseError, match=message):
        largest_constraint(CONSTRAINT_LABEL, [(DATA_PAIRS[1], 40e-9), (DATA_PAIRS[0], value)])


def test_missing_constraints_fail_naming_the_point():
    with pytest.raises(CharacteriseError, match=r"data slew 16 ns: no side state was searched"):
        largest_constraint(CONSTRAINT_LABEL, [])


def test_flop_deck_drives_the_clock_with_a_pulse():
    description = describe("seam_sdff_1", folder=CELLS)
    order = ["CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"]
    lines = flop_deck(description, order).splitlines()
    assert ("Vclk clk 0 pulse(0 {vdd} {clock_delay} {clock_ramp} {clock_ramp} {clock_width} "
            "{clock_period})") in lines
    assert ".param clk_a = 0 clk_b = 0" not in lines
    assert ".param sce_a = 0 sce_b = 0" in lines
    assert "Xdut clk d scd sce vgnd vnb vpwr vpwr q seam_sdff_1" in lines


def flop_deck(description, order):
    return deck_text("seam_sdff_1", CORNER, CASES / "sdff_schematic.cdl",
                     "models/tt.spice", "gmin=1e-18", description, order)


# ----------------------------------------------------------------------------
# Liberty of a made-up flop
# ----------------------------------------------------------------------------
def flop_results():
    tables = {
        "cell_rise":       [[100e-9, 200e-9], [300e-9, 400e-9]],
        "rise_transition": [[10e-9, 20e-9], [30e-9, 40e-9]],
        "cell_fall":       [[110e-9, 210e-9], [310e-9, 410e-9]],
        "fall_transition": [[11e-9, 21e-9], [31e-9, 41e-9]],
        "rise_energy":     [[1e-15, 2e-15], [3e-15, 4e-15]],
        "fall_energy":     [[5e-15, 6e-15], [7e-15, 8e-15]],
    }
    capacitance = {pin: {"rise": 1e-15, "fall": 3e-15} for pin in ("CLK", "D", "SCD", "SCE")}
    leakage = [{"state": {"CLK": 0, "D": 0, "SCD": 0, "SCE": 0, "Q": stored}, "power": power}
               for stored, power in ((0, 2e-9), (1, 6e-9))]
    return {
        "corner": {"name": "tt_027C_0v50", "process": "tt", "vdd": 0.5, "temp": 27.0},
        "index": {"slew": [1e-8, 1e-7], "load": [1e-15, 1e-14]},
        "cells": [{
            "cell": "case_flop",
            "inputs": ["CLK", "D", "SCD", "SCE"],
            "outputs": {"Q": "IQ"},
            "clock": "CLK",
            "next_state": "(D & !SCE) | (SCD & SCE)",
            "arcs": [{"output": "Q", "input": "CLK", "sense": "non_unate", "type": "rising_edge",
                      "when": None, "slews": [1e-8, 1e-7], "loads": [1e-15, 1e-14],
                      "tables": tables}],
            "clock_power": {"slews": [1e-8, 1e-7], "rise_energy": [0.5e-15, 0.6e-15],
                            "fall_energy": [0.7e-15, 0.8e-15]},
            "capacitance": capacitance,
            "leakage": leakage,
        }],
    }


@pytest.fixture
def flop_library(tmp_path):
    path = tmp_path / "flop.lib"
    path.write_text(liberty.text(flop_results(), WRITER_SETTINGS, {"case_flop": 16.1}))
    return liberty_reader.read(path)


def test_ff_group_of_the_flop(flop_library):
    cell = liberty_reader.cell(flop_library, "case_flop")
    (state,) = cell.children("ff")
    assert state.names == ["IQ", "IQN"]
    assert state.attribute("clocked_on") == "CLK"
    assert state.attribute("next_state") == "(D & !SCE) | (SCD & SCE)"


def test_clock_pin_and_its_power(flop_library):
    cell = liberty_reader.cell(flop_library, "case_flop")
    clock = liberty_reader.pin(cell, "CLK")
    assert clock.attribute("clock") == "true"
    assert clock.number("capacitance") == pytest.approx(2.0, rel=1e-9)
    for pin in ("D", "SCD", "SCE"):
        assert liberty_reader.pin(cell, pin).attribute("clock") is None
        assert liberty_reader.pin(cell, pin).number("capacitance") == pytest.approx(2.0, rel=1e-9)

    (power,) = clock.children("internal_power")
    rise = liberty_reader.table(power, "rise_power")
    assert rise.index_1 == [10.0, 100.0] and rise.index_2 == []
    assert rise.values == [[0.5], [0.6]]
    assert liberty_reader.table(power, "fall_power").values == [[0.7], [0.8]]


def test_rising_edge_arc_of_the_output(flop_library):
    output = liberty_reader.pin(liberty_reader.cell(flop_library, "case_flop"), "Q")
    assert output.attribute("function") == "IQ"
    (timing,) = liberty_reader.timing_groups(output, related_pin="CLK", sense="non_unate",
                                             timing_type="rising_edge")
    rise = liberty_reader.table(timing, "cell_rise")
    assert rise.index_1 == [10.0, 100.0] and rise.index_2 == [1.0, 10.0]
    assert rise.values == [[100.0, 200.0], [300.0, 400.0]]
    assert liberty_reader.table(timing, "fall_transition").values == [[11.0, 21.0], [31.0, 41.0]]

    (power,) = output.children("internal_power")
    assert power.attribute("related_pin") == "CLK"
    assert liberty_reader.table(power, "fall_power").values == [[5.0, 6.0], [7.0, 8.0]]


def test_leakage_names_the_stored_value(flop_library):
    cell = liberty_reader.cell(flop_library, "case_flop")
    states = {group.attribute("when"): group.number("value")
              for group in cell.children("leakage_power")}
    assert states == {"!CLK&!D&!SCD&!SCE&!Q": 2.0, "!CLK&!D&!SCD&!SCE&Q": 6.0}
    assert cell.number("cell_leakage_power") == pytest.approx(4.0, rel=1e-9)


def test_one_axis_template_only_with_a_flop():
    combinational = copy.deepcopy(flop_results())
    cell = combinational["cells"][0]
    for key in ("clock", "next_state", "clock_power"):
        del cell[key]
    text = liberty.text(combinational, WRITER_SETTINGS, {"case_flop": 16.1})
    assert "power_lut_template (energy_2)" not in text
    assert "power_lut_template (energy_2)" in liberty.text(flop_results(), WRITER_SETTINGS,
                                                           {"case_flop": 16.1})


@pytest.mark.parametrize("change, message", [
    ({"clock_power": None},                         "case_flop: flop without next_state or clock power"),
    ({"next_state": ""},                            "case_flop: flop without next_state or clock power"),
    ({"clock_power": {"slews": [1e-8, 1e-7], "rise_energy": [1e-15],
                      "fall_energy": [1e-15, 1e-15]}}, "case_flop: clock rise_energy has 1 values for 2"),
])
def test_flop_with_missing_or_garbled_figures_fails(change, message):
    results = flop_results()
    results["cells"][0].update(change)
    with pytest.raises(LibertyError, match=message):
        liberty.text(results, WRITER_SETTINGS, {"case_flop": 16.1})


# ----------------------------------------------------------------------------
# Side-state picker
# ----------------------------------------------------------------------------
def figures(rise, fall, clock_rise=1e-15):
    return {"rise": {"delay": rise, "slew": rise / 10, "energy": rise * 1e-7},
            "fall": {"delay": fall, "slew": fall / 10, "energy": fall * 1e-7},
            "clock": {"rise_energy": clock_rise, "fall_energy": 1e-15,
                      "rise_charge": 1e-16, "fall_charge": 1e-16}}


def bare_runner(session=None):
    settings = read_toml(SETTINGS)
    return Corner("tt_027C_0v50", CORNER, settings, "gmin=1e-18", CASES, session)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_picker_takes_the_slower_pair_per_edge(order):
    pairs = [({"D": 0}, {"D": 1}), ({"D": 1}, {"D": 0})]
    answers = [figures(rise=300e-9, fall=100e-9, clock_rise=2e-15),
               figures(rise=200e-9, fall=150e-9, clock_rise=1e-15)]
    states = [pairs[k] for k in order]
    lookup = {pair_name(pairs[k]): answers[k] for k in (0, 1)}

    def run(arc, pair, slew, load, label):
        return lookup[pair_name(pair)]

    arc = logic.Arc("Q", "CLK", "non_unate", states)
    index = {"slew": [1e-8, 1e-7], "load": [1e-15, 1e-14]}
    entry, _ = bare_runner().arc_tables("case_flop", arc, states, index, 1e-9, run=run,
                                        name=pair_name)
    assert entry["tables"]["cell_rise"] == [[300e-9, 300e-9], [300e-9, 300e-9]]
    assert entry["tables"]["cell_fall"] == [[150e-9, 150e-9], [150e-9, 150e-9]]
    assert entry["tables"]["rise_transition"] == [[30e-9, 30e-9], [30e-9, 30e-9]]
    assert entry["clock"]["rise_energy"] == [2e-15, 2e-15]


def test_picker_fails_naming_the_point_when_a_pair_does_not_switch():
    pairs = [({"D": 0}, {"D": 1})]
    broken = figures(rise=300e-9, fall=100e-9)
    broken["rise"] = None

    def run(arc, pair, slew, load, label):
        return broken

    arc = logic.Arc("Q", "CLK", "non_unate", pairs)
    index = {"slew": [1e-8, 1e-7], "load": [1e-15, 1e-14]}
    with pytest.raises(CharacteriseError, match="case_flop CLK to Q at slew 10, load 1 fF: "
                                                "side state !D then D does not switch"):
        bare_runner().arc_tables("case_flop", arc, pairs, index, 1e-9, run=run,
                                 name=pair_name)


# ----------------------------------------------------------------------------
# One clock-to-Q point on a stand-in session
# ----------------------------------------------------------------------------
class FlopStandIn(StandIn):
    """Answers tran with an ideal D flop: Q ramps to D a fixed delay after
    each rising clock crossing of half VDD. damage names a vector to spoil."""

    def run(self, stop):
        value = self.parameters.get
        ramp, vdd = value("ramp"), 0.5
        delay, width, period = value("clock_delay"), value("clock_width"), value("clock_period")
        first, second = value("first"), value("second")
        rises = [delay + k * period for k in range(int(stop / period) + 2)]

        corners = [0.0, stop]
        for start in rises + [first, second]:
            corners += [start + k * ramp / 50 for k in range(51)]
        for start in rises:
            corners += [start + width + ramp + k * ramp / 50 for k in range(51)]
            corners += [start + self.delay + k * ramp / 50 for k in range(51)]
        time = sorted(t for t in set(corners) if 0 <= t <= stop)

        def share(t, start):
            return min(max((t - start) / ramp, 0.0), 1.0)

        def clock(t):
            return vdd * sum(share(t, start) - share(t, start + width + ramp) for start in rises)

        def data(t):
            level_a, level_b = value("d_a"), value("d_b")
            moved = share(t, first) - share(t, second)
            return vdd * (level_a + (level_b - level_a) * moved)

        # Q crosses half VDD the delay after the clock does.
        def output(t):
            level = 0.0
            for start in rises:
                if t >= start + self.delay:
                    target = data(start + ramp / 2) / vdd
                    level += (target - level) * share(t, start + self.delay)
            return vdd * level

        self.vectors = {"time": time, "clk": [clock(t) for t in time], "d": [data(t) for t in time],
                        "q": [vdd if self.frozen else output(t) for t in time],
                        "vvpwr#branch": [0.0] * len(time), "vclk#branch": [0.0] * len(time)}
        if self.damage == "missing":
            del self.vectors["q"]
        elif self.damage == "garbled":
            self.vectors["q"][3] = math.nan


def flop_runner(session):
    runner = bare_runner(session)
    runner.cell = "case_flop"
    runner.description = describe("case_inverted", folder=CELLS)
    runner.description["outputs"] = {"Q": "IQ"}
    runner.description["parsed"] = {"Q": logic.parse("IQ")}
    return runner


FLOP_ARC = logic.Arc("Q", "CLK", "non_unate", [({"D": 0}, {"D": 1})])
LABEL    = "case_flop CLK to Q at slew 6, load 1 fF"


def test_clock_run_on_an_ideal_flop():
    runner = flop_runner(FlopStandIn(delay=200e-9))
    found = runner.clock_run(FLOP_ARC, FLOP_ARC.side_states[0], 6e-9, 1e-15, LABEL)
    assert found["rise"]["delay"] == pytest.approx(200e-9, rel=1e-6)
    assert found["fall"]["delay"] == pytest.approx(200e-9, rel=1e-6)
    assert found["rise"]["slew"] == pytest.approx(6e-9, rel=1e-6)
    assert found["clock"]["rise_charge"] == 0.0


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_damaged_flop_result_fails_naming_cell_arc_and_point(damage):
    runner = flop_runner(FlopStandIn(delay=200e-9, damage=damage))
    with pytest.raises(CharacteriseError, match="case_flop CLK to Q at slew 6, load 1 fF"):
        runner.clock_run(FLOP_ARC, FLOP_ARC.side_states[0], 6e-9, 1e-15, LABEL)


def test_output_that_never_switches_fails_naming_cell_arc_and_point():
    runner = flop_runner(FlopStandIn(delay=200e-9, frozen=True))
    with pytest.raises(CharacteriseError,
                       match="case_flop CLK to Q at slew 6, load 1 fF, !D then D: "
                             "output not settled after 3"):
        runner.clock_run(FLOP_ARC, FLOP_ARC.side_states[0], 6e-9, 1e-15, LABEL)


# ----------------------------------------------------------------------------
# Setup and hold searches on a stand-in session
# ----------------------------------------------------------------------------
class WindowFlopStandIn(StandIn):
    """An ideal D flop that captures only where D keeps still from setup
    before to hold after the clock's crossing of half VDD, and otherwise
    keeps its stored value. Q moves the delay after the clock."""

    def __init__(self, delay, setup, hold):
        super().__init__(delay)
        self.setup, self.hold = setup, hold

    def run(self, stop):
        value = self.parameters.get
        vdd = 0.5
        clock_ramp, ramp = value("clock_ramp"), value("ramp")
        period, width = value("clock_period"), value("clock_width")
        first, second = value("first"), value("second")
        starts = [value("clock_delay") + k * period for k in range(int(stop / period) + 2)]
        crossings = [start + clock_ramp / 2 for start in starts]
        moves = [moment + ramp / 2 for moment in (first, second)] if value("d_a") != value("d_b") else []

        def share(t, start, length):
            return min(max((t - start) / length, 0.0), 1.0)

        def data(t):
            level_a, level_b = value("d_a"), value("d_b")
            moved = share(t, first, ramp) - share(t, second, ramp)
            return level_a + (level_b - level_a) * moved

        # Data is read in the middle of the window, where it keeps still.
        stored, steps = 0.0, []
        for crossing in crossings:
            if not any(crossing - self.setup < move < crossing + self.hold for move in moves):
                level = round(data(crossing - (self.setup - self.hold) / 2))
                steps.append((crossing + self.delay, stored, level))
                stored = level

        def output(t):
            level = 0.0
            for start, old, new in steps:
                if t >= start:
                    level = old + (new - old) * share(t, start, ramp)
            return vdd * level

        grid = [0.0, stop]
        for start in starts:
            grid += [start + k * clock_ramp / 50 for k in range(51)]
            grid += [start + width + clock_ramp + k * clock_ramp / 50 for k in range(51)]
        for start in [first, second] + [step[0] for step in steps]:
            grid += [start + k * ramp / 50 for k in range(51)]
        time = sorted(moment for moment in set(grid) if 0 <= moment <= stop)
        def clock(t):
            return vdd * sum(share(t, start, clock_ramp) - share(t, start + width + clock_ramp, clock_ramp)
                             for start in starts)

        self.vectors = {"time": time, "clk": [clock(t) for t in time],
                        "d": [vdd * data(t) for t in time], "q": [output(t) for t in time]}


@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("setup", "fall"),
                                        ("hold", "rise"), ("hold", "fall")])
def test_search_finds_the_stand_in_window(kind, edge):
    setup, hold = 40e-9, -15e-9
    runner = flop_runner(WindowFlopStandIn(delay=200e-9, setup=setup, hold=hold))
    found = runner.constraint_search("D", kind, edge, {}, 6e-9, 12e-9, 1e-15,
                                     f"case_flop D {kind} {edge}")
    expected = setup if kind == "setup" else hold
    resolution = max(runner.local["resolution"] * abs(found.offset), runner.local["floor"])
    assert found.failing < expected <= found.offset
    assert found.offset - found.failing <= resolution
    assert found.clock_to_q == pytest.approx(200e-9 + 12e-9 / 0.6 / 2, rel=1e-3)


def test_run_inside_the_window_keeps_the_stored_value():
    runner = flop_runner(WindowFlopStandIn(delay=200e-9, setup=40e-9, hold=-15e-9))
    early = runner.constraint_run("D", "setup", "rise", {}, 6e-9, 12e-9, 1e-15, 41e-9, "point")
    late = runner.constraint_run("D", "setup", "rise", {}, 6e-9, 12e-9, 1e-15, 39e-9, "point")
    assert early.q_right and not late.q_right


def test_search_past_its_run_limit_fails_naming_the_point():
    runner = flop_runner(WindowFlopStandIn(delay=200e-9, setup=40e-9, hold=-15e-9))
    runner.settings = dict(runner.settings, search_runs=5)
    with pytest.raises(CharacteriseError, match=r"case_flop D setup rise at clock slew 6 ns, "
                                                r"no side state: run limit 5 reached"):
        runner.constraint_search("D", "setup", "rise", {}, 6e-9, 12e-9, 1e-15,
                                 "case_flop D setup rise at clock slew 6 ns")


# ----------------------------------------------------------------------------
# The drawn flop's Liberty, and one point simulated again
# ----------------------------------------------------------------------------
# The tests read what make lib wrote for the extracted seam_sdff_1 and run one
# table point again in a batch deck of their own.
ROOT        = pathlib.Path(__file__).resolve().parents[1]
BUILT       = ROOT / "build" / "lib"
NETLIST     = ROOT / "build" / "extracted" / "seam_sdff_1.spice"
TYPICAL     = "tt_027C_0v50"
POINT_SHARE = 0.01


@pytest.fixture(scope="module")
def drawn_run():
    paths = [BUILT / TYPICAL / "results.json", BUILT / f"seam__{TYPICAL}.lib", NETLIST]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} not found; run make lib")
    results = json.loads(paths[0].read_text())
    figures = [cell for cell in results["cells"] if cell["cell"] == "seam_sdff_1"]
    if len(figures) != 1:
        pytest.fail(f"{paths[0]} holds {len(figures)} results of seam_sdff_1")
    return figures[0], liberty_reader.read(paths[1])


def second_deck(folder, model_deck, setting, before, after, slew, load):
    """Clock-to-Q of a capture of after, from a stored before, in a batch run."""
    vdd = setting["vdd"]
    ramp = slew / (WRITER_SETTINGS["slew_upper"] - WRITER_SETTINGS["slew_lower"])
    edge, fall, move, capture = 0.5e-6, 2e-6, 2.5e-6, 4e-6
    stop = capture + ramp + 2e-6
    step, largest = ramp / 50, ramp / 10
    options = spice_options(read_toml(CONFIG))

    lines = [f"second run of seam_sdff_1 at slew {slew:.4g}, load {load:.4g}",
             f".include {model_deck}",
             f".include {NETLIST}",
             f".options {options}",
             f".temp {setting['temp']:g}",
             f"Vvpwr vpwr 0 {vdd:g}",
             "Vvgnd vgnd 0 0",
             "Vvnb vnb 0 0",
             f"Vclk clk 0 pwl(0 0 {edge:.9g} 0 {edge + ramp:.9g} {vdd:g} {fall:.9g} {vdd:g} "
             f"{fall + ramp:.9g} 0 {capture:.9g} 0 {capture + ramp:.9g} {vdd:g})"]
    for pin in ("D", "SCD", "SCE"):
        old, new = before[pin] * vdd, after[pin] * vdd
        lines.append(f"V{pin.lower()} {pin.lower()} 0 pwl(0 {old:g} {move:.9g} {old:g} "
                     f"{move + ramp:.9g} {new:g})")
    lines += [f"Cload q 0 {load:.9g}",
              "Xdut clk d scd sce vgnd vnb vpwr vpwr q seam_sdff_1"]

    stored = logic.evaluate(logic.parse("(D & !SCE) | (SCD & SCE)"), before)
    direction = "fall" if stored else "rise"
    middle = vdd / 2
    control = [f"tran {step:.6g} {stop:.9g} 0 {largest:.6g}",
               f"meas tran delay trig v(clk) val={middle:g} rise=1 td={capture:.9g} "
               f"targ v(q) val={middle:g} {direction}=1 td={capture:.9g}",
               "echo figure delay $&delay"]
    folder.mkdir(parents=True, exist_ok=True)
    text = "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n"
    (folder / "deck.sp").write_text(text)
    stdout, _ = ngspice.run_batch(folder, "deck.sp")
    for line in stdout.splitlines():
        if line.startswith("figure delay "):
            try:
                return direction, float(line.split()[2])
            except ValueError:
                break
    pytest.fail(f"no delay measured, see {folder / 'ngspice.log'}")


@pytest.mark.built
def test_drawn_flop_liberty(drawn_run):
    _, library = drawn_run
    cell = liberty_reader.cell(library, "seam_sdff_1")
    (state,) = cell.children("ff")
    assert state.attribute("next_state") == "(D & !SCE) | (SCD & SCE)"
    assert liberty_reader.pin(cell, "CLK").attribute("clock") == "true"
    output = liberty_reader.pin(cell, "Q")
    (timing,) = liberty_reader.timing_groups(output, related_pin="CLK", timing_type="rising_edge")
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        table = liberty_reader.table(timing, name)
        assert all(value > 0 for line in table.values for value in line)
    assert len(cell.children("leakage_power")) == 16


@pytest.mark.built
def test_drawn_clock_to_q_simulated_again(drawn_run, tmp_path):
    figures, _ = drawn_run
    setting = corners(read_toml(LIMITS))[TYPICAL]
    model_deck = BUILT / "models" / f"{setting['process']}.spice"
    arc = figures["arcs"][0]
    slew, load = arc["slews"][0], arc["loads"][0]

    (clock_arc,) = describe("seam_sdff_1")["arcs"]
    found = {"rise": [], "fall": []}
    for number, (before, after) in enumerate(clock_arc.side_states):
        for old, new in ((before, after), (after, before)):
            folder = tmp_path / f"pair_{number}_{logic.when(new)}"
            direction, delay = second_deck(folder, model_deck, setting, old, new, slew, load)
            found[direction].append(delay)

    print(f"\nseam_sdff_1 at slew {slew * 1e9:.4g} ns, load {load * 1e15:.4g} fF")
    for direction in ("rise", "fall"):
        listed = arc["tables"][f"cell_{direction}"][0][0]
        again = max(found[direction])
        print(f"cell_{direction}: table {listed * 1e9:.5g} ns, again {again * 1e9:.5g} ns "
              f"(side states {', '.join(f'{delay * 1e9:.5g}' for delay in found[direction])}), "
              f"diff {(again - listed) / listed * 100:+.2f}%")
        assert again == pytest.approx(listed, rel=POINT_SHARE)
