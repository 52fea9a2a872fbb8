# ----------------------------------------------------------------------------
# test_characterise.py  characteriser inputs, deck and Liberty writer
# ----------------------------------------------------------------------------
import copy
import math
import pathlib

import pytest

from seam.characterise import logic
from seam.characterise.cell import CharacteriseError, deck_text, describe, ports
from seam.characterise.corner import geometric, midpoints, significant
from seam.characterise.run import Corner
from seam.characterise.sequential import nodesets
from seam.settings import SETTINGS, SettingsError, corners, read_toml, spice_options
from seam.views import liberty, liberty_reader
from seam.views.liberty import LibertyError
from tests.stand_in import StandIn

CASES  = pathlib.Path(__file__).parent / "cases"
CELLS  = CASES / "characterise_cells"
LEF    = CASES / "characterise_lef"
NAND2  = CASES / "characterise_netlist_nand2.spice"
OTHER  = CASES / "characterise_netlist_other.spice"
CORNER = {"name": "tt_027C_0v50", "vdd": 0.5, "temp": 27.0}


# ----------------------------------------------------------------------------
# Index rounding
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("value, expected", [
    (1.2499e-15, 1.2e-15),
    (1.2501e-15, 1.3e-15),
    (9.949e-15,  9.9e-15),
    (9.951e-15,  1.0e-14),
    (6.4e-9,     6.4e-9),
    (3.0,        3.0),
])
def test_significant_either_side_of_a_boundary(value, expected):
    assert significant(value) == pytest.approx(expected, rel=1e-12, abs=0)


def test_significant_to_three_figures():
    assert significant(1.41421e-15, 3) == pytest.approx(1.41e-15, rel=1e-12, abs=0)
    assert significant(1.41551e-15, 3) == pytest.approx(1.42e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("value", [0.0, -1e-15, math.nan, math.inf])
def test_significant_refuses_a_value_that_is_not_a_positive_number(value):
    with pytest.raises(CharacteriseError, match=f"index value {value} is not a positive number"):
        significant(value)


def test_geometric_index():
    assert geometric(1e-9, 1e-7, 3) == pytest.approx([1e-9, 1e-8, 1e-7], rel=1e-12, abs=0)


@pytest.mark.parametrize("low, high", [(2e-9, 1e-9), (1e-9, 1e-9), (0.0, 1e-9), (-1e-9, 1e-9)])
def test_geometric_range_that_does_not_rise_fails(low, high):
    with pytest.raises(CharacteriseError, match="does not rise"):
        geometric(low, high, 5)


def test_midpoints_either_side_of_a_bend():
    found = sorted(midpoints([1e-15, 2e-15, 8e-15], 1))
    assert found == pytest.approx([1.41e-15, 4e-15], rel=1e-12, abs=0)


def test_midpoints_at_an_inner_point_of_a_longer_index():
    found = sorted(midpoints([1.0, 4.0, 9.0, 16.0, 25.0], 2))
    assert found == pytest.approx([6.0, 12.0], rel=1e-12)


# ----------------------------------------------------------------------------
# Corners and options
# ----------------------------------------------------------------------------
def test_corners_of_a_good_limits_file():
    table = corners(read_toml(CASES / "limits_corner_good.toml"))
    assert table == {"tt_027C_0v50": {"process": "tt", "vdd": 0.5, "temp": 27.0},
                     "ss_n40C_0v45": {"process": "ss", "vdd": 0.45, "temp": -40.0}}


def test_corner_without_vdd_is_named():
    limits = read_toml(CASES / "limits_corner_no_vdd.toml")
    with pytest.raises(SettingsError, match="ss_n40C_0v45.*lacks or garbles 'vdd'"):
        corners(limits)


def test_limits_without_a_corner_fail():
    limits = read_toml(CASES / "limits_corner_none.toml")
    with pytest.raises(SettingsError, match="names no corner"):
        corners(limits)


def test_missing_limits_file_is_named():
    with pytest.raises(SettingsError, match="limits_corner_absent.toml not found"):
        read_toml(CASES / "limits_corner_absent.toml")


def test_spice_options_are_stripped():
    assert spice_options({"spice": {"options": " gmin=1e-18 "}}) == "gmin=1e-18"


@pytest.mark.parametrize("config", [
    {},
    {"spice": {}},
    {"spice": {"options": ""}},
    {"spice": {"options": "   "}},
    {"spice": {"options": 1}},
])
def test_missing_or_empty_spice_options_fail(config):
    with pytest.raises(SettingsError, match=r"no \[spice\] options"):
        spice_options(config)


# ----------------------------------------------------------------------------
# Cell descriptions
# ----------------------------------------------------------------------------
def test_describe_a_nand2():
    description = describe("case_nand2", folder=CELLS)
    assert description["inputs"] == ["A", "B"]
    assert description["outputs"] == {"Y": "!(A & B)"}
    assert description["kit_cell"] == "sky130_fd_sc_hd__nand2_1"
    assert [(arc.input, arc.output, arc.sense, arc.side_states) for arc in description["arcs"]] == [
        ("A", "Y", "negative_unate", [{"B": 1}]),
        ("B", "Y", "negative_unate", [{"A": 1}]),
    ]


@pytest.mark.parametrize("cell, message", [
    ("case_garbled",      r"case_garbled/cell\.toml: "),
    ("case_no_outputs",   "case_no_outputs: cell.toml needs inputs and"),
    ("case_unused_input", "case_unused_input: .*C"),
    ("case_unknown_pin",  "case_unknown_pin: output Y uses D"),
    ("case_absent",       r"case_absent/cell\.toml not found"),
])
def test_bad_cell_description_fails_naming_the_cell(cell, message):
    with pytest.raises(CharacteriseError, match=message):
        describe(cell, folder=CELLS)


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
def test_ports_in_netlist_order():
    assert ports(NAND2, "case_nand2") == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_missing_netlist_fails():
    with pytest.raises(CharacteriseError, match="case_nand2: extracted netlist .*absent.spice not found"):
        ports(CASES / "characterise_netlist_absent.spice", "case_nand2")


def test_netlist_without_the_subcircuit_fails():
    with pytest.raises(CharacteriseError, match="case_nand2: no .subckt case_nand2 in"):
        ports(OTHER, "case_nand2")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def nand2_deck(order):
    description = describe("case_nand2", folder=CELLS)
    return deck_text("case_nand2", CORNER, NAND2, "models/tt.spice",
                     "gmin=1e-18", description, order)


def test_deck_lines():
    lines = nand2_deck(ports(NAND2, "case_nand2")).splitlines()
    assert lines[:4] == ["case_nand2 characterisation at tt_027C_0v50",
                         ".include models/tt.spice",
                         f".include {NAND2}",
                         ".options gmin=1e-18"]
    assert ".temp 27" in lines and ".param vdd = 0.5" in lines
    for node in ("a", "b"):
        assert f".param {node}_a = 0 {node}_b = 0" in lines
        assert (f"V{node} {node} 0 pwl(0 {{{node}_a*vdd}} {{first}} {{{node}_a*vdd}} "
                f"{{first+ramp}} {{{node}_b*vdd}} {{second}} {{{node}_b*vdd}} "
                f"{{second+ramp}} {{{node}_a*vdd}})") in lines
    assert ".param load_y = 1f" in lines
    assert "Cload_y y 0 {load_y}" in lines
    assert "Xdut a b vgnd vnb vpwr vpwr y case_nand2" in lines
    assert lines[-1] == ".end"


def test_deck_port_that_is_neither_pin_nor_supply_fails():
    order = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y", "SLEEP"]
    with pytest.raises(CharacteriseError, match="case_nand2: port SLEEP is neither a pin nor a supply"):
        nand2_deck(order)


def test_deck_pin_missing_from_the_ports_fails():
    order = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    with pytest.raises(CharacteriseError, match=r"case_nand2: pins \['B'\] are not ports"):
        nand2_deck(order)


# ----------------------------------------------------------------------------
# Liberty: cell width
# ----------------------------------------------------------------------------
def test_cell_width_from_the_size_line():
    assert liberty.cell_width("case_good", LEF) == 1.38


@pytest.mark.parametrize("cell, message", [
    ("case_no_size", "case_no_size: no SIZE line in"),
    ("case_tall",    "case_tall: height 5.440 is not the row's 2.72"),
    ("case_absent",  r"case_absent: LEF .*case_absent\.lef not found"),
])
def test_bad_lef_fails_naming_the_cell(cell, message):
    with pytest.raises(LibertyError, match=message):
        liberty.cell_width(cell, LEF)


# ----------------------------------------------------------------------------
# Liberty: text of a made-up inverter
# ----------------------------------------------------------------------------
WRITER_SETTINGS = {"delay_level": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}


def inverter_results():
    tables = {
        "cell_rise":       [[1e-9, 2e-9], [3e-9, 4e-9]],
        "rise_transition": [[5e-9, 6e-9], [7e-9, 8e-9]],
        "cell_fall":       [[10e-9, 20e-9], [30e-9, 40e-9]],
        "fall_transition": [[50e-9, 60e-9], [70e-9, 80e-9]],
        "rise_energy":     [[1e-15, 2e-15], [3e-15, 4e-15]],
        "fall_energy":     [[-1e-16, -2e-16], [-3e-16, -4e-16]],
    }
    return {
        "corner": {"name": "tt_027C_0v50", "process": "tt", "vdd": 0.5, "temp": 27.0},
        "index": {"slew": [1e-8, 1e-7], "load": [1e-15, 1e-14]},
        "cells": [{
            "cell": "case_good",
            "inputs": ["A"],
            "outputs": {"Y": "!A"},
            "arcs": [{"output": "Y", "input": "A", "sense": "negative_unate", "when": None,
                      "slews": [1e-8, 1e-7], "loads": [1e-15, 1e-14], "tables": tables}],
            "capacitance": {"A": {"rise": 1e-15, "fall": 3e-15}},
            "leakage": [{"state": {"A": 0}, "power": 2e-9},
                        {"state": {"A": 1}, "power": 4e-9}],
        }],
    }


@pytest.fixture
def written(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(liberty.text(inverter_results(), WRITER_SETTINGS, {"case_good": 1.38}))
    return liberty_reader.read(path)


def test_area_is_width_times_row_height(written):
    cell = liberty_reader.cell(written, "case_good")
    assert cell.number("area") == pytest.approx(1.38 * 2.72, rel=1e-9)


def test_cell_leakage_is_the_mean_of_the_states(written):
    cell = liberty_reader.cell(written, "case_good")
    assert cell.number("cell_leakage_power") == pytest.approx(3.0, rel=1e-9)
    states = {group.attribute("when"): float(group.attribute("value"))
              for group in cell.children("leakage_power")}
    assert states == {"!A": 2.0, "A": 4.0}


def test_pin_capacitance_in_femtofarads(written):
    pin = liberty_reader.pin(liberty_reader.cell(written, "case_good"), "A")
    assert pin.number("capacitance") == pytest.approx(2.0, rel=1e-9)
    assert pin.number("rise_capacitance") == pytest.approx(1.0, rel=1e-9)
    assert pin.number("fall_capacitance") == pytest.approx(3.0, rel=1e-9)


def test_tables_in_nanoseconds_femtofarads_and_femtojoules(written):
    units = liberty_reader.units(written)
    assert (units.nanoseconds, units.femtofarads, units.nanowatts, units.femtojoules) == (1, 1, 1, 1)

    pin = liberty_reader.pin(liberty_reader.cell(written, "case_good"), "Y")
    timing = liberty_reader.timing_groups(pin, related_pin="A")[0]
    rise = liberty_reader.table(timing, "cell_rise")
    assert rise.index_1 == [10.0, 100.0] and rise.index_2 == [1.0, 10.0]
    assert rise.values == [[1.0, 2.0], [3.0, 4.0]]
    assert liberty_reader.table(timing, "fall_transition").values == [[50.0, 60.0], [70.0, 80.0]]

    power = pin.children("internal_power")[0]
    assert liberty_reader.table(power, "rise_power").values == [[1.0, 2.0], [3.0, 4.0]]
    assert liberty_reader.table(power, "fall_power").values == [[-0.1, -0.2], [-0.3, -0.4]]


def test_library_limits_follow_the_index(written):
    assert written.number("default_max_transition") == pytest.approx(100.0, rel=1e-9)
    pin = liberty_reader.pin(liberty_reader.cell(written, "case_good"), "Y")
    assert pin.number("max_capacitance") == pytest.approx(10.0, rel=1e-9)


@pytest.mark.parametrize("capacitance", [{}, {"rise": 1e-15, "fall": 0.0}])
def test_input_without_capacitance_fails(capacitance):
    results = copy.deepcopy(inverter_results())
    results["cells"][0]["capacitance"] = {"A": capacitance} if capacitance else {}
    with pytest.raises(LibertyError, match="case_good: pin A has no capacitance"):
        liberty.text(results, WRITER_SETTINGS, {"case_good": 1.38})


def test_cell_without_leakage_fails():
    results = copy.deepcopy(inverter_results())
    results["cells"][0]["leakage"] = []
    with pytest.raises(LibertyError, match="case_good: no leakage state"):
        liberty.text(results, WRITER_SETTINGS, {"case_good": 1.38})


# ----------------------------------------------------------------------------
# One edge pair on a stand-in session
# ----------------------------------------------------------------------------
class StandInSession(StandIn):
    """Answers tran with an ideal inverter: the output is the input ramp inverted
    and delayed by a fixed time. damage names a vector to spoil."""

    def run(self, stop):
        ramp, first, second = (self.parameters[name] for name in ("ramp", "first", "second"))
        time = [0.0]
        for corner in (first, first + ramp, second, second + ramp):
            time += [corner + k * ramp / 50 for k in range(51)]
            time += [corner + self.delay + k * ramp / 50 for k in range(51)]
        time = sorted(set(t for t in time if t <= stop) | {stop})
        time = [float(t) for t in time]
        vdd = 0.5

        def ramp_value(t, start, up):
            share = min(max((t - start) / ramp, 0.0), 1.0)
            return vdd * share if up else vdd * (1 - share)

        def input_value(t):
            return ramp_value(t, first, True) if t < second else ramp_value(t, second, False)

        output = [vdd - input_value(t - self.delay) if not self.frozen else vdd for t in time]
        self.vectors = {"time": time, "a": [input_value(t) for t in time], "y": output,
                        "vvpwr#branch": [0.0] * len(time), "va#branch": [0.0] * len(time)}
        if self.damage == "missing":
            del self.vectors["y"]
        elif self.damage == "garbled":
            self.vectors["y"][3] = math.nan
        elif self.damage == "empty":
            self.vectors["y"] = []


def edge_runner(session):
    settings = read_toml(SETTINGS)
    runner = Corner("tt_027C_0v50", CORNER, settings, "gmin=1e-18", CASES, session)
    runner.cell = "seam_inv_1"
    runner.description = {"inputs": ["A"], "outputs": {"Y": "!A"}}
    return runner


INVERTER_ARC = logic.Arc("Y", "A", "negative_unate", [{}])


def test_edge_pair_on_an_ideal_inverter():
    runner = edge_runner(StandInSession(delay=20e-9))
    figures = runner.edge_pair(INVERTER_ARC, {}, 6e-9, 1e-15, "seam_inv_1 A to Y")
    assert figures["fall"]["delay"] == pytest.approx(20e-9, rel=1e-6)
    assert figures["rise"]["delay"] == pytest.approx(20e-9, rel=1e-6)
    assert figures["fall"]["slew"] == pytest.approx(6e-9, rel=1e-6)
    assert figures["fall"]["input"] == "rise"


@pytest.mark.parametrize("damage", ["missing", "garbled", "empty"])
def test_damaged_result_fails_naming_cell_and_arc(damage):
    runner = edge_runner(StandInSession(delay=20e-9, damage=damage))
    with pytest.raises(CharacteriseError, match="seam_inv_1 A to Y at slew 6"):
        runner.edge_pair(INVERTER_ARC, {}, 6e-9, 1e-15, "seam_inv_1 A to Y at slew 6")


def test_output_that_never_switches_fails_after_the_window_tries():
    session = StandInSession(delay=20e-9, frozen=True)
    runner = edge_runner(session)
    with pytest.raises(CharacteriseError, match="seam_inv_1 A to Y: output not settled after 3"):
        runner.edge_pair(INVERTER_ARC, {}, 6e-9, 1e-15, "seam_inv_1 A to Y")


# ----------------------------------------------------------------------------
# Node files of the flop leakage
# ----------------------------------------------------------------------------
def test_node_file_gives_every_node_in_order():
    seeds = nodesets((CASES / "characterise_nodes_good.txt").read_text())
    assert seeds == [("vpwr", 0.45), ("clk", 0.0), ("xdut.slave", 0.45),
                     ("xdut.master_hold_pull_down", 4.14358e-07), ("q", 1.41414e-07)]


@pytest.mark.parametrize("case, message", [
    ("characterise_nodes_garbled.txt", "line 3 is not"),
    ("characterise_nodes_text_value.txt", "is not a number"),
    ("characterise_nodes_infinite.txt", "is not finite"),
    ("characterise_nodes_comments_only.txt", "names no node"),
])
def test_garbled_node_file_fails(case, message):
    with pytest.raises(CharacteriseError, match=message):
        nodesets((CASES / case).read_text())
