# ----------------------------------------------------------------------------
# test_liberty_reader.py  Liberty reader on samples, garbled copies, kit
# ----------------------------------------------------------------------------
import os
import pathlib
import re

import pytest

from seam.views import liberty_reader
from seam.views.liberty_reader import LibertyError

CASES = pathlib.Path(__file__).parent / "cases"
SAMPLE = CASES / "liberty_sample_tt.lib"
KIT_LIBERTY = (pathlib.Path(os.environ.get("PDK_ROOT", "")) /
               "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")


@pytest.fixture(scope="module")
def sample():
    return liberty_reader.read(SAMPLE)


# ----------------------------------------------------------------------------
# Sample library
# ----------------------------------------------------------------------------
def test_cells_pins_and_attributes(sample):
    assert sample.names == ["sample__tt_027C_0v50"]
    assert [cell.names[0] for cell in sample.children("cell")] == [
        "seam_inv_1", "seam_nand2_1", "sample_xor2", "sample_sdff"]
    inverter = liberty_reader.cell(sample, "seam_inv_1")
    assert inverter.number("area") == 3.7536
    assert liberty_reader.pin(inverter, "A").number("capacitance") == 1.2
    assert liberty_reader.pin(inverter, "Y").attribute("function") == "(!A)"
    assert [group.attribute("when") for group in inverter.children("leakage_power")] == ["A", "!A"]
    assert sample.complex_attributes("capacitive_load_unit")[0].arguments == ["1", "ff"]


def test_units_of_the_sample(sample):
    units = liberty_reader.units(sample)
    assert (units.time, units.capacitance) == ("ns", "fF")
    assert (units.nanoseconds, units.femtofarads, units.nanowatts, units.femtojoules) == (1, 1, 1, 1)


def test_timing_groups_by_related_pin_sense_and_type(sample):
    output = liberty_reader.pin(liberty_reader.cell(sample, "sample_xor2"), "Y")
    assert len(liberty_reader.timing_groups(output, related_pin="A")) == 2
    negative = liberty_reader.timing_groups(output, related_pin="A", sense="negative_unate")
    assert [group.attribute("when") for group in negative] == ["B"]
    assert liberty_reader.timing_groups(output, related_pin="C") == []

    flop = liberty_reader.cell(sample, "sample_sdff")
    assert len(liberty_reader.timing_groups(liberty_reader.pin(flop, "Q"), timing_type="rising_edge")) == 1
    data = liberty_reader.pin(flop, "D")
    assert len(liberty_reader.timing_groups(data, "CLK", timing_type="setup_rising")) == 1
    assert len(liberty_reader.timing_groups(data, "CLK", timing_type="hold_rising")) == 1


def test_grid_is_the_first_delay_template(tmp_path, sample):
    assert liberty_reader.grid_template(sample) == "delay_5x5"

    # A constraint template declared first is passed over.
    text = SAMPLE.read_text()
    start = text.index('    lu_table_template ("constraint_2x2")')
    moved = text[start:text.index("    }\n", start) + len("    }\n")]
    path = tmp_path / "moved.lib"
    path.write_text(text.replace(moved, "").replace('    lu_table_template ("delay_5x5")',
                                                    moved + '    lu_table_template ("delay_5x5")'))
    library = liberty_reader.read(path)
    assert library.children("lu_table_template")[0].names == ["constraint_2x2"]
    assert liberty_reader.grid_template(library) == "delay_5x5"


def test_library_without_a_delay_template_has_no_grid(tmp_path):
    path = tmp_path / "no_grid.lib"
    path.write_text(SAMPLE.read_text().replace('"input_net_transition"', '"related_pin_transition"'))
    with pytest.raises(LibertyError, match="no lu_table_template of input_net_transition"):
        liberty_reader.grid_template(liberty_reader.read(path))


def test_table_takes_the_template_indices(sample):
    timing = liberty_reader.timing_groups(
        liberty_reader.pin(liberty_reader.cell(sample, "seam_inv_1"), "Y"), "A")[0]
    table = liberty_reader.table(timing, "cell_rise")
    assert table.index_1 == [0.05, 0.1, 0.2, 0.4, 0.8]
    assert table.index_2 == [1, 2, 4, 8, 16]
    assert table.values[0] == [0.1, 0.15, 0.2, 0.25, 0.3]
    assert table.entry(2, 2) == (0.24, "0.240")


def test_table_with_its_own_indices(sample):
    timing = liberty_reader.timing_groups(
        liberty_reader.pin(liberty_reader.cell(sample, "seam_nand2_1"), "Y"), "A")[0]
    rise = liberty_reader.table(timing, "cell_rise")
    fall = liberty_reader.table(timing, "cell_fall")
    assert rise.index_2 == [1, 2, 4, 6, 8, 16] and len(rise.values[4]) == 6
    assert fall.index_2 == [1, 2, 4, 8, 16] and len(fall.values[4]) == 5


def test_one_axis_table_is_a_column(sample):
    clock = liberty_reader.pin(liberty_reader.cell(sample, "sample_sdff"), "CLK")
    table = liberty_reader.table(clock.children("internal_power")[0], "rise_power")
    assert table.index_2 == []
    assert table.values == [[0.2], [0.21], [0.22], [0.23], [0.24]]


def test_constraint_table_with_negative_entries(sample):
    data = liberty_reader.pin(liberty_reader.cell(sample, "sample_sdff"), "D")
    hold = liberty_reader.timing_groups(data, "CLK", timing_type="hold_rising")[0]
    table = liberty_reader.table(hold, "fall_constraint")
    assert table.template == "constraint_2x2"
    assert table.values == [[-0.02, -0.03], [-0.04, -0.05]]


def test_flop_groups(sample):
    flop = liberty_reader.cell(sample, "sample_sdff")
    state = flop.children("ff")[0]
    assert state.names == ["IQ", "IQN"]
    assert state.attribute("next_state") == "(D&!SE) | (SI&SE)"
    test_cell = flop.children("test_cell")[0]
    assert liberty_reader.pin(test_cell, "SI").attribute("signal_type") == "test_scan_in"


def test_entry_past_the_end_fails(sample):
    timing = liberty_reader.timing_groups(
        liberty_reader.pin(liberty_reader.cell(sample, "seam_inv_1"), "Y"), "A")[0]
    table = liberty_reader.table(timing, "cell_fall")
    assert table.entry(4, 4) == (0.32, "0.320")
    with pytest.raises(LibertyError, match="cell_fall has 5 index_1 points, no point 6"):
        table.entry(5, 0)
    with pytest.raises(LibertyError, match="cell_fall has 5 index_2 points, no point 6"):
        table.entry(0, 5)


def test_cell_and_pin_not_there_fail(sample):
    with pytest.raises(LibertyError, match="cell seam_nor2_1 is not in library sample__tt_027C_0v50"):
        liberty_reader.cell(sample, "seam_nor2_1")
    with pytest.raises(LibertyError, match="cell seam_inv_1 has no pin B"):
        liberty_reader.pin(liberty_reader.cell(sample, "seam_inv_1"), "B")


# ----------------------------------------------------------------------------
# Syntax
# ----------------------------------------------------------------------------
SYNTAX = r'''/* block comment
   over two lines */
library (syntax) {
    define (extra_note, cell, string);  // a line comment
    delay_model : table_lookup;
    capacitive_load_unit (1, ff);
    lu_table_template (two) {
        variable_1 : input_net_transition;
        index_1 ("1, 2");
    }
    cell (one) {
        extra_note : "continued \
text";
        pin (Y) {
            timing () {
                cell_rise (two) {
                    values ("0.5, \
                             0.75");
                }
                cell_fall (two) {
                    values ("0.25, 0.5") \
                    ;
                }
            }
        }
    }
}
'''


def test_syntax_forms(tmp_path):
    path = tmp_path / "syntax.lib"
    path.write_text(SYNTAX)
    library = liberty_reader.read(path)
    assert library.names == ["syntax"]
    assert library.complex_attributes("define")[0].arguments == ["extra_note", "cell", "string"]
    assert library.attribute("delay_model") == "table_lookup"
    cell = liberty_reader.cell(library, "one")
    assert cell.attribute("extra_note") == "continued text"
    timing = liberty_reader.pin(cell, "Y").children("timing")[0]
    assert liberty_reader.table(timing, "cell_rise").values == [[0.5], [0.75]]
    assert liberty_reader.table(timing, "cell_fall").values == [[0.25], [0.5]]


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, message", [
    ("liberty_unclosed_group.lib",
     r"liberty_unclosed_group.lib:92: pin \(\"Y\"\) inside pin \(\"A\"\), which opens at line 85"),
    ("liberty_missing_semicolon.lib", r"liberty_missing_semicolon.lib:151: no ';' after area : 3.7536"),
    ("liberty_unterminated_string.lib", r"liberty_unterminated_string.lib:95: string is never closed"),
    ("liberty_short_row.lib",
     r"liberty_short_row.lib:119: cell_fall values row 3 has 4 entries for 5 index_2 points"),
])
def test_garbled_copy_fails_at_its_line(name, message):
    with pytest.raises(LibertyError, match=message):
        liberty_reader.read(CASES / name)


@pytest.mark.parametrize("text, message", [
    ('library (cut) {\n    cell (one) {\n        area : 1;\n',
     r"cut.lib:2: cell \(\"one\"\) is never closed"),
    ('library (cut) {\n    /* never ended\n}\n', r"cut.lib:2: comment is never closed"),
    ('library (cut) {\n    area : ;\n}\n', r"cut.lib:2: area has no value"),
    ('library (cut) {\n    area : 1;\n    area : 2;\n}\n', r"cut.lib:3: area given twice"),
    ('library (cut) {\n    index_1 ("1, 2") \n}\n', r"cut.lib:2: no ';' after index_1"),
    ('library (cut) {\n    a : 1 \\ 2;\n}\n', r"cut.lib:2: unexpected character '\\\\'"),
    ('cell (cut) {\n}\n', r"cut.lib:1: cell \(\"cut\"\) inside file"),
])
def test_cut_or_bad_text_fails(tmp_path, text, message):
    path = tmp_path / "cut.lib"
    path.write_text(text)
    with pytest.raises(LibertyError, match=message):
        liberty_reader.read(path)


def test_entry_that_is_no_number_fails(tmp_path):
    path = tmp_path / "word.lib"
    path.write_text(SAMPLE.read_text().replace('"0.080, 0.120,', '"0.080, fast,', 1))
    with pytest.raises(LibertyError, match=r"word.lib:\d+: values entry 'fast' is not a number"):
        liberty_reader.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="none.lib: cannot be read"):
        liberty_reader.read(tmp_path / "none.lib")


def test_unknown_unit_fails(tmp_path):
    path = tmp_path / "unit.lib"
    path.write_text(SAMPLE.read_text().replace('time_unit : "1ns"', 'time_unit : "1 parsec"'))
    with pytest.raises(LibertyError, match="time_unit '1 parsec' is not understood"):
        liberty_reader.units(liberty_reader.read(path))


# ----------------------------------------------------------------------------
# Kit library
# ----------------------------------------------------------------------------
@pytest.mark.built
def test_kit_typical_library():
    text = KIT_LIBERTY.read_text()
    library = liberty_reader.read(KIT_LIBERTY)
    assert library.names == ["sky130_fd_sc_hd__tt_025C_1v80"]
    assert len(library.children("cell")) == text.count('    cell ("')

    # Area, pin capacitance and one delay entry, found in the text by hand
    start = text.index('cell ("sky130_fd_sc_hd__inv_1")')
    block = text[start:text.index('cell ("sky130_fd_sc_hd__inv_12")')]
    area = float(re.search(r"area : ([\d.]+);", block)[1])
    capacitance = float(re.search(r'pin \("A"\) \{\s*capacitance : ([\d.]+);', block)[1])
    rise = re.search(r'cell_rise \("del_1_7_7"\) \{.*?values\((.*?)\);', block, re.DOTALL)[1]
    third_row = rise.split('"')[5]

    inverter = liberty_reader.cell(library, "sky130_fd_sc_hd__inv_1")
    assert inverter.number("area") == area == 3.7536
    assert liberty_reader.pin(inverter, "A").number("capacitance") == capacitance
    timing = liberty_reader.timing_groups(liberty_reader.pin(inverter, "Y"), "A")[0]
    table = liberty_reader.table(timing, "cell_rise")
    assert table.values[2] == [float(item) for item in third_row.split(",")]
    assert (len(table.index_1), len(table.index_2)) == (7, 7)

    flop = liberty_reader.cell(library, "sky130_fd_sc_hd__dfxtp_1")
    assert flop.children("ff")[0].attribute("next_state") == "D"
    assert liberty_reader.units(library).capacitance == "pF"
