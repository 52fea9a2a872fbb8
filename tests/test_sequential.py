# ----------------------------------------------------------------------------
# test_sequential.py  flop descriptions, clock-to-Q runs and flop Liberty
# ----------------------------------------------------------------------------
import copy
import json
import math
import pathlib
import re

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
def constraint_entry(pin, kind, rise, fall, sides):
    """One setup or hold entry, clock slew by data slew, at the grid's ends."""
    return {"pin": pin, "kind": kind, "clock_slews": [1e-8, 1e-7], "data_slews": [1e-8, 1e-7],
            "load": 1e-15, "tables": {"rise": rise, "fall": fall},
            "sides": {edge: [[sides[0], sides[1]], [sides[1], sides[0]]] for edge in ("rise", "fall")}}


def flop_constraints():
    """Setup and hold of each data pin, where rise is the larger for some and fall for others."""
    d_sides, scd_sides, sce_sides = ("!SCD&!SCE", "SCD&!SCE"), ("!D&SCE", "D&SCE"), ("!D&SCD", "D&!SCD")
    return [
        constraint_entry("D",   "setup", [[40e-9, 45e-9], [50e-9, 55e-9]],
                         [[60e-9, 52e-9], [70e-9, 62e-9]], d_sides),
        constraint_entry("D",   "hold",  [[-15e-9, -12e-9], [-8e-9, -3e-9]],
                         [[-20e-9, -10e-9], [5e-9, -1e-9]], d_sides),
        constraint_entry("SCD", "setup", [[80e-9, 75e-9], [95e-9, 90e-9]],
                         [[30e-9, 35e-9], [40e-9, 45e-9]], scd_sides),
        constraint_entry("SCD", "hold",  [[-9e-9, -7e-9], [-6e-9, -4e-9]],
                         [[-2e-9, -1.5e-9], [-1e-9, -0.5e-9]], scd_sides),
        constraint_entry("SCE", "setup", [[90e-9, 91e-9], [92e-9, 93e-9]],
                         [[85e-9, 86e-9], [87e-9, 88e-9]], sce_sides),
        constraint_entry("SCE", "hold",  [[12e-9, 13e-9], [14e-9, 15e-9]],
                         [[4e-9, 3e-9], [2e-9, 1e-9]], sce_sides),
    ]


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
            "constraints": flop_constraints(),
            "scan": {"in": "SCD", "enable": "SCE", "next_state": "D"},
            "parts": {"clock_arcs":  {"transients": 96, "seconds": 41.5},
                      "constraints": {"transients": 480, "seconds": 310.2}},
        }],
    }


def five_point_flop_results():
    """The made-up flop on a 5-point grid, its clock-to-Q tables on every other point.

    Each 3 x 3 entry is its kind's scale times 10 per row and 1 per column
    from 1, so the middle entry is 12 times the scale.
    """
    results = flop_results()
    grid = {"slew": [1e-8, 2e-8, 4e-8, 7e-8, 1e-7], "load": [1e-15, 2e-15, 4e-15, 7e-15, 1e-14]}
    scales = {"cell_rise": 10e-9, "rise_transition": 1e-9, "cell_fall": 11e-9,
              "fall_transition": 1.1e-9, "rise_energy": 0.1e-15, "fall_energy": 0.2e-15}
    results["index"] = grid
    cell = results["cells"][0]
    arc = cell["arcs"][0]
    arc["slews"], arc["loads"] = grid["slew"][::2], grid["load"][::2]
    arc["tables"] = {kind: [[scale * (10 * row + column + 1) for column in range(3)] for row in range(3)]
                     for kind, scale in scales.items()}
    cell["clock_power"] = {"slews": grid["slew"][::2], "rise_energy": [0.5e-15, 0.6e-15, 0.7e-15],
                           "fall_energy": [0.8e-15, 0.9e-15, 1.0e-15]}
    return results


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
    for key in ("clock", "next_state", "clock_power", "constraints", "scan"):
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
# Setup, hold and scan in the flop's Liberty
# ----------------------------------------------------------------------------
CONSTRAINT_TYPES = {"setup": "setup_rising", "hold": "hold_rising"}
HEADER_SENTENCE  = ("Setup and hold tables are 2 x 2, related clock slew by data slew, at the "
                    "corner's least and greatest slews and least load, each the largest over the "
                    "side states its when allows, found where clock-to-Q rises 10% above its "
                    "long-setup value and stored with no margin.")


def written_flop(tmp_path, results):
    path = tmp_path / "flop.lib"
    path.write_text(liberty.text(results, WRITER_SETTINGS, {"case_flop": 16.1}))
    return path


def header_comment(text):
    """The file's opening comment as one line of words."""
    return " ".join(text.split("*/")[0].split())


def constraint_group(library, pin, kind):
    cell = liberty_reader.cell(library, "case_flop")
    (group,) = liberty_reader.timing_groups(liberty_reader.pin(cell, pin), related_pin="CLK",
                                            timing_type=CONSTRAINT_TYPES[kind])
    return group


def nanoseconds(values):
    return [[value / 1e-9 for value in line] for line in values]


def test_setup_and_hold_groups_read_back(flop_library):
    for entry in flop_constraints():
        group = constraint_group(flop_library, entry["pin"], entry["kind"])
        assert group.attribute("timing_sense") is None and group.attribute("when") is None
        for edge in ("rise", "fall"):
            found = liberty_reader.table(group, f"{edge}_constraint")
            assert found.template == "constraint_2x2"
            assert (found.index_1, found.index_2) == ([10.0, 100.0], [10.0, 100.0])
            assert found.values == [pytest.approx(line, rel=1e-9)
                                    for line in nanoseconds(entry["tables"][edge])]

    # Only data pins carry constraints, and only to the clock.
    cell = liberty_reader.cell(flop_library, "case_flop")
    assert liberty_reader.pin(cell, "CLK").children("timing") == []
    for pin in ("D", "SCD", "SCE"):
        groups = liberty_reader.pin(cell, pin).children("timing")
        assert [group.attribute("timing_type") for group in groups] == ["setup_rising", "hold_rising"]
    assert len(liberty_reader.pin(cell, "Q").children("timing")) == 1


def test_tables_on_the_template_carry_no_index_of_their_own(tmp_path):
    text = written_flop(tmp_path, flop_results()).read_text()
    assert text.count('rise_constraint ("constraint_2x2") {\n                    values (') == 6
    assert text.count('index_2 ("10, 100");') == 1


def test_negative_and_positive_values_keep_their_sign(flop_library):
    hold = constraint_group(flop_library, "D", "hold")
    assert liberty_reader.table(hold, "fall_constraint").values == [[-20.0, -10.0], [5.0, -1.0]]
    assert liberty_reader.table(hold, "rise_constraint").values == [[-15.0, -12.0], [-8.0, -3.0]]
    scan_hold = constraint_group(flop_library, "SCD", "hold")
    assert liberty_reader.table(scan_hold, "fall_constraint").values == [[-2.0, -1.5], [-1.0, -0.5]]


def test_constraint_template_follows_the_others(tmp_path):
    path = written_flop(tmp_path, flop_results())
    library = liberty_reader.read(path)
    assert list(liberty.templates(flop_results())) == ["delay_2x2", "energy_2x2", "energy_2",
                                                       "constraint_2x2"]
    template = liberty_reader.template(library, "constraint_2x2")
    assert template.kind == "lu_table_template"
    assert template.attribute("variable_1") == "related_pin_transition"
    assert template.attribute("variable_2") == "constrained_pin_transition"
    assert liberty_reader.template_point(library, "constraint_2x2", (2, 2)) == [(100.0, 2, 2),
                                                                               (100.0, 2, 2)]
    assert liberty_reader.grid_template(library) == "delay_2x2"
    liberty.check_templates(path)


def test_constraint_table_longer_than_its_template_fails_the_check(tmp_path):
    path = written_flop(tmp_path, flop_results())
    old = 'rise_constraint ("constraint_2x2") {\n                    values ("40, 45", \\\n            "50, 55");'
    new = ('rise_constraint ("constraint_2x2") {\n                    index_1 ("10, 50, 100");\n'
           '                    values ("40, 45", "45, 50", "50, 55");')
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(LibertyError, match="rise_constraint has 3 index_1 points, template constraint_2x2 has 2"):
        liberty.check_templates(path)


def three_by_three(entry, middle):
    """The entry on 3 x 3 tables with a middle slew of its own."""
    entry["clock_slews"] = entry["data_slews"] = [1e-8, middle, 1e-7]
    entry["tables"] = {edge: [[-5e-9 + 1e-9 * (3 * row + column) for column in range(3)]
                              for row in range(3)] for edge in ("rise", "fall")}
    return entry


def test_each_constraint_size_has_its_template_and_the_second_keeps_its_points(tmp_path):
    results = flop_results()
    entries = results["cells"][0]["constraints"]
    three_by_three(entries[0], 3e-8)
    three_by_three(entries[1], 5e-8)
    path = written_flop(tmp_path, results)
    liberty.check_templates(path)

    found = liberty.templates(results)
    assert list(found)[-2:] == ["constraint_3x3", "constraint_2x2"]
    assert found["constraint_3x3"] == ([1e-8, 3e-8, 1e-7], [1e-8, 3e-8, 1e-7])
    library = liberty_reader.read(path)
    setup = liberty_reader.table(constraint_group(library, "D", "setup"), "rise_constraint")
    hold = liberty_reader.table(constraint_group(library, "D", "hold"), "rise_constraint")
    assert (setup.template, setup.index_1, setup.index_2) == ("constraint_3x3", [10.0, 30.0, 100.0],
                                                              [10.0, 30.0, 100.0])
    assert (hold.template, hold.index_1, hold.index_2) == ("constraint_3x3", [10.0, 50.0, 100.0],
                                                           [10.0, 50.0, 100.0])
    assert hold.values[2] == pytest.approx([1.0, 2.0, 3.0], rel=1e-9)
    assert path.read_text().count('index_1 ("10, 50, 100");') == 2

    # The header names both sizes and no longer says least and greatest only.
    comment = header_comment(path.read_text())
    assert ("Setup and hold tables are 2 x 2 or 3 x 3, related clock slew by data slew, at slews "
            "from the corner's least to its greatest and at its least load, each the largest") in comment


def test_test_cell_of_the_scan_flop(flop_library):
    cell = liberty_reader.cell(flop_library, "case_flop")
    (test_cell,) = cell.children("test_cell")
    (state,) = test_cell.children("ff")
    assert state.names == ["IQ", "IQN"]
    assert (state.attribute("clocked_on"), state.attribute("next_state")) == ("CLK", "D")

    pins = {pin.names[0]: (pin.attribute("direction"), pin.attribute("signal_type"),
                           pin.attribute("function")) for pin in test_cell.children("pin")}
    assert pins == {"CLK": ("input", None, None),
                    "D":   ("input", None, None),
                    "SCD": ("input", "test_scan_in", None),
                    "SCE": ("input", "test_scan_enable", None),
                    "Q":   ("output", "test_scan_out", "IQ")}
    assert test_cell.children("timing") == [] and test_cell.complex == []


def test_flop_without_scan_has_no_test_cell(tmp_path):
    results = flop_results()
    del results["cells"][0]["scan"]
    library = liberty_reader.read(written_flop(tmp_path, results))
    assert liberty_reader.cell(library, "case_flop").children("test_cell") == []


def test_header_sentence_only_with_constraint_tables(tmp_path):
    text = written_flop(tmp_path, flop_results()).read_text()
    assert "   added points and a template of their own size.\n   Setup and hold tables" in text
    assert all(len(line) <= 76 for line in text.split("*/")[0].splitlines())

    results = flop_results()
    results["cells"][0]["constraints"] = []
    bare = written_flop(tmp_path, results).read_text()
    assert "Setup and hold" not in bare
    assert "   added points and a template of their own size. */\n" in bare
    assert header_comment(text) == header_comment(bare) + " " + HEADER_SENTENCE


def changed_entry(pin, kind, change):
    results = flop_results()
    entry = next(entry for entry in results["cells"][0]["constraints"]
                 if (entry["pin"], entry["kind"]) == (pin, kind))
    change(entry)
    return results


def set_rise(values):
    return lambda entry: entry["tables"].update(rise=values)


def set_value(value):
    return lambda entry: entry["tables"]["fall"][1].__setitem__(0, value)


@pytest.mark.parametrize("change, message", [
    (set_rise([[40e-9, 45e-9]]),                  "rise table is not 2 rows of 2, clock slews by data slews"),
    (set_rise([[1e-9, 1e-9]] * 3),                "rise table is not 2 rows of 2"),
    (set_rise([[1e-9, 1e-9, 1e-9], [1e-9, 1e-9]]), "rise table is not 2 rows of 2"),
    (set_rise([[1e-9], [1e-9, 1e-9]]),            "rise table is not 2 rows of 2"),
    (set_rise("40e-9"),                           "rise table is not 2 rows of 2"),
    (set_rise(None),                              "no rise table"),
    (lambda entry: entry["tables"].pop("fall"),   "no fall table"),
    (lambda entry: entry.pop("tables"),           "tables None are not a rise and a fall table"),
    (set_value(math.nan),                         r"fall value nan at clock slew 100 ns, data slew 10 ns "
                                                  r"is not a finite time"),
    (set_value(math.inf),                         "fall value inf at clock slew 100 ns"),
    (set_value(-math.inf),                        "fall value -inf at clock slew 100 ns"),
    (set_value(None),                             "fall value None at clock slew 100 ns"),
    (set_value("5e-9"),                           "fall value '5e-9' at clock slew 100 ns"),
    (set_value(True),                             "fall value True at clock slew 100 ns"),
    (lambda entry: entry.update(clock_slews=[1e-8]), r"clock slews \[1e-08\] are not increasing"),
    (lambda entry: entry.update(data_slews=[1e-7, 1e-8]), "data slews .* are not increasing"),
    (lambda entry: entry.update(data_slews=[1e-8, 1e-8, 1e-7]), "data slews .* are not increasing"),
    (lambda entry: entry.pop("clock_slews"),      "clock slews None are not increasing positive times"),
    (lambda entry: entry.update(clock_slews=[1e-8, 1.000001e-7]),
     "clock slews run from 10 to 100.0001 ns, not from the corner's least slew 10 ns to its greatest 100 ns"),
    (lambda entry: entry.update(data_slews=[0.999999e-8, 1e-7]), "data slews run from 9.99999 to 100 ns"),
    (lambda entry: entry.update(load=1.000001e-15), "load 1.000001 fF is not the corner's least load 1 fF"),
    (lambda entry: entry.pop("load"),             "load None is not the corner's least load 1 fF"),
])
def test_garbled_constraint_fails_naming_cell_pin_and_kind(change, message):
    results = changed_entry("D", "hold", change)
    with pytest.raises(LibertyError, match=f"^case_flop: D hold: {message}"):
        liberty.text(results, WRITER_SETTINGS, {"case_flop": 16.1})


@pytest.mark.parametrize("pin, kind, message", [
    ("Q",   "setup",   "case_flop: Q setup: 'Q' is not a data input of the cell"),
    ("CLK", "hold",    "case_flop: CLK hold: 'CLK' is not a data input of the cell"),
    ("SE",  "setup",   "case_flop: SE setup: 'SE' is not a data input of the cell"),
    (None,  "setup",   "case_flop: None setup: None is not a data input of the cell"),
    ("D",   "removal", "case_flop: D removal: kind 'removal' is neither setup nor hold"),
    ("D",   None,      "case_flop: D None: kind None is neither setup nor hold"),
    ("D",   "hold",    "case_flop: D hold: given twice"),
])
def test_constraint_on_a_pin_or_kind_the_cell_lacks_fails(pin, kind, message):
    results = flop_results()
    entry = copy.deepcopy(results["cells"][0]["constraints"][0])
    entry.update(pin=pin, kind=kind)
    results["cells"][0]["constraints"].append(entry)
    with pytest.raises(LibertyError, match=f"^{re.escape(message)}$"):
        liberty.text(results, WRITER_SETTINGS, {"case_flop": 16.1})


@pytest.mark.parametrize("value", [1e-3, -1e-3, 0])
def test_large_and_zero_constraints_are_written(tmp_path, value):
    results = changed_entry("D", "setup", set_value(value))
    library = liberty_reader.read(written_flop(tmp_path, results))
    found = liberty_reader.table(constraint_group(library, "D", "setup"), "fall_constraint")
    assert found.values[1][0] == pytest.approx(value / 1e-9, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    ({"constraints": {"pin": "D"}},        "case_flop: constraints {'pin': 'D'} is not a list"),
    ({"constraints": ["D setup"]},         "case_flop: constraint 1 is 'D setup', not a table"),
    ({"clock": None, "clock_power": None}, "case_flop: setup and hold tables but no clock"),
])
def test_garbled_constraint_list_fails(change, message):
    results = flop_results()
    results["cells"][0].update(change)
    with pytest.raises(LibertyError, match=f"^{re.escape(message)}$"):
        liberty.text(results, WRITER_SETTINGS, {"case_flop": 16.1})


@pytest.mark.parametrize("scan, message", [
    ({"in": "SCD", "enable": "SCE"},         "scan needs in, enable and next_state, not enable, in"),
    ({"in": "SCD", "next_state": "D"},       "scan needs in, enable and next_state, not in, next_state"),
    ({"enable": "SCE", "next_state": "D"},   "scan needs in, enable and next_state, not enable, next_state"),
    ({"in": "SCD", "enable": "SCE", "next_state": "D", "out": "Q"},
     "scan needs in, enable and next_state, not enable, in, next_state, out"),
    ({},                                     "scan needs in, enable and next_state, not nothing"),
    ("SCD",                                  "scan needs in, enable and next_state, not 'SCD'"),
    (None,                                   "scan needs in, enable and next_state, not None"),
    ({"in": "Q", "enable": "SCE", "next_state": "D"},   "scan in 'Q' is not a data input of the cell"),
    ({"in": "SCD", "enable": "CLK", "next_state": "D"}, "scan enable 'CLK' is not a data input of the cell"),
    ({"in": "SCD", "enable": "SE", "next_state": "D"},  "scan enable 'SE' is not a data input of the cell"),
    ({"in": "SCD", "enable": "SCD", "next_state": "D"}, "scan in and scan enable are both SCD"),
    ({"in": "SCD", "enable": "SCE", "next_state": "(D"}, r"scan next_state: .*'\(' is never closed"),
    ({"in": "SCD", "enable": "SCE", "next_state": 1},   "scan next_state: .*not a string"),
    ({"in": "SCD", "enable": "SCE", "next_state": "D & Q"}, "scan next_state uses Q, not data inputs"),
    ({"in": "SCD", "enable": "SCE", "next_state": "CLK"},   "scan next_state uses CLK, not data inputs"),
])
def test_garbled_scan_fails_naming_the_cell(scan, message):
    results = flop_results()
    results["cells"][0]["scan"] = scan
    with pytest.raises(LibertyError, match=f"^case_flop: {message}"):
        liberty.text(results, WRITER_SETTINGS, {"case_flop": 16.1})


def test_scan_without_a_clock_fails():
    results = flop_results()
    results["cells"][0].update(clock=None, clock_power=None, constraints=[])
    with pytest.raises(LibertyError, match="^case_flop: scan but no clock$"):
        liberty.text(results, WRITER_SETTINGS, {"case_flop": 16.1})


def test_flop_on_a_five_point_grid(tmp_path):
    results = five_point_flop_results()
    assert list(liberty.templates(results)) == ["delay_5x5", "energy_5x5", "energy_5", "delay_3x3",
                                                "energy_3x3", "energy_3", "constraint_2x2"]
    path = written_flop(tmp_path, results)
    liberty.check_templates(path)

    library = liberty_reader.read(path)
    output = liberty_reader.pin(liberty_reader.cell(library, "case_flop"), "Q")
    (timing,) = liberty_reader.timing_groups(output, related_pin="CLK", timing_type="rising_edge")
    rise = liberty_reader.table(timing, "cell_rise")
    assert (rise.template, rise.index_1, rise.index_2) == ("delay_3x3", [10.0, 40.0, 100.0], [1.0, 4.0, 10.0])
    assert rise.values[1] == pytest.approx([110.0, 120.0, 130.0], rel=1e-9)
    assert liberty_reader.table(constraint_group(library, "D", "setup"), "rise_constraint").index_1 \
        == [10.0, 100.0]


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


# Clock mid-swing to a settled Q of the stand-in: its delay and two ramps.
SETTLE = 200e-9 + 2 * 6e-9 / 0.6


@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("setup", "fall"),
                                        ("hold", "rise"), ("hold", "fall")])
def test_search_finds_the_stand_in_window(kind, edge):
    setup, hold = 40e-9, -15e-9
    runner = flop_runner(WindowFlopStandIn(delay=200e-9, setup=setup, hold=hold))
    found = runner.constraint_search("D", kind, edge, {}, 6e-9, 12e-9, 1e-15, SETTLE,
                                     f"case_flop D {kind} {edge}")
    expected = setup if kind == "setup" else hold
    resolution = max(runner.local["resolution"] * abs(found.offset), runner.local["floor"])
    assert found.failing < expected <= found.offset
    assert found.offset - found.failing <= resolution
    assert found.clock_to_q == pytest.approx(200e-9 + 12e-9 / 0.6 / 2, rel=1e-3)


def test_run_inside_the_window_keeps_the_stored_value():
    runner = flop_runner(WindowFlopStandIn(delay=200e-9, setup=40e-9, hold=-15e-9))
    timing = dict(runner.constraint_timing("setup", 6e-9, 12e-9, SETTLE), load=1e-15)
    early = runner.constraint_run("D", "setup", "rise", {}, timing, 41e-9, "point")
    late = runner.constraint_run("D", "setup", "rise", {}, timing, 39e-9, "point")
    assert early.q_right and not late.q_right


def test_search_past_its_run_limit_fails_naming_the_point():
    runner = flop_runner(WindowFlopStandIn(delay=200e-9, setup=40e-9, hold=-15e-9))
    runner.settings = dict(runner.settings, search_runs=5)
    with pytest.raises(CharacteriseError, match=r"case_flop D setup rise at clock slew 6 ns, "
                                                r"no side state: run limit 5 reached"):
        runner.constraint_search("D", "setup", "rise", {}, 6e-9, 12e-9, 1e-15, SETTLE,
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
