# ----------------------------------------------------------------------------
# test_datasheet.py  datasheet figures against the sample Liberty
# ----------------------------------------------------------------------------
import math
import pathlib

import pytest

from seam.views import datasheet, liberty_reader
from seam.views.datasheet import DatasheetError
from tests import flop_liberty
from tests.test_liberty import refined_results, written
from tests.test_sequential import five_point_flop_results, flop_results

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases"
TYPICAL = CASES / "liberty_sample_tt.lib"
SLOW = CASES / "liberty_sample_ss.lib"

CONFIGS = {
    "seam_inv_1":   ('kit_cell = "sky130_fd_sc_hd__inv_1"\ninputs = ["A"]\n'
                     '[outputs]\nY = "!A"\n'),
    "seam_nand2_1": ('kit_cell = "sky130_fd_sc_hd__nand2_1"\ninputs = ["A", "B"]\n'
                     '[outputs]\nY = "!(A & B)"\n'),
    "sample_xor2":  ('kit_cell = "sky130_fd_sc_hd__xor2_1"\ninputs = ["A", "B"]\n'
                     '[outputs]\nY = "A ^ B"\n'),
    "sample_sdff":  'kit_cell = "sky130_fd_sc_hd__sdfxtp_1"\n',
}
KIT_SIZES = {"sky130_fd_sc_hd__inv_1": 1.38, "sky130_fd_sc_hd__nand2_1": 1.38,
             "sky130_fd_sc_hd__xor2_1": 3.22, "sky130_fd_sc_hd__sdfxtp_1": 9.66}


@pytest.fixture
def kit_lef(tmp_path):
    path = tmp_path / "kit.lef"
    text = "VERSION 5.7 ;\n"
    for name, width in KIT_SIZES.items():
        text += f"MACRO {name}\n  CLASS CORE ;\n  SIZE {width:.3f} BY 2.720 ;\nEND {name}\n"
    path.write_text(text + "END LIBRARY\n")
    return path


def page(tmp_path, kit_lef, cell, libraries=(TYPICAL, SLOW), config=None, **options):
    config_path = tmp_path / f"{cell}.toml"
    config_path.write_text(config or CONFIGS[cell])
    return datasheet.write(cell, list(libraries), tmp_path / f"{cell}.md", config_path, kit_lef, **options)


def tables(text):
    """Each Markdown table of a page as its heads and rows."""
    found, lines = [], text.splitlines()
    for number, line in enumerate(lines):
        if line.startswith("|") and (number == 0 or not lines[number - 1].startswith("|")):
            block = []
            for row in lines[number:]:
                if not row.startswith("|"):
                    break
                block.append([cell.strip() for cell in row.strip("|").split("|")])
            found.append((block[0], block[2:]))
    return found


def table_with(text, head, occurrence=0):
    return [rows for heads, rows in tables(text) if head in heads][occurrence]


def close(shown, value):
    """A shown figure is the value to four significant digits."""
    return math.isclose(float(shown), value, rel_tol=5e-4)


def timing(library, cell, output, related, when=None):
    pin = liberty_reader.pin(liberty_reader.cell(library, cell), output)
    groups = liberty_reader.timing_groups(pin, related)
    return [group for group in groups if when is None or group.attribute("when") == when][0]


def energy(library, cell, output, related, when=None):
    pin = liberty_reader.pin(liberty_reader.cell(library, cell), output)
    groups = [group for group in pin.children("internal_power") if group.attribute("related_pin") == related]
    group = [group for group in groups if when is None or group.attribute("when") == when][0]
    return sum(liberty_reader.table(group, kind).values[2][2] for kind in ("rise_power", "fall_power"))


# ----------------------------------------------------------------------------
# Figures against the tables
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("occurrence, path", [(0, TYPICAL), (1, SLOW)])
def test_timing_figures_are_the_table_entries(tmp_path, kit_lef, occurrence, path):
    library = liberty_reader.read(path)
    text = page(tmp_path, kit_lef, "seam_nand2_1")
    rows = {row[0]: row[1:] for row in table_with(text, "Rise delay (ns)", occurrence)}
    assert set(rows) == {"A to Y", "B to Y"}
    for source in ("A", "B"):
        group = timing(library, "seam_nand2_1", "Y", source)
        shown = rows[f"{source} to Y"]
        expected = [liberty_reader.table(group, kind).values[2][2]
                    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
        expected.append(energy(library, "seam_nand2_1", "Y", source))
        assert all(close(figure, value) for figure, value in zip(shown, expected)), (shown, expected)


def test_inverter_figures_by_hand(tmp_path, kit_lef):
    text = page(tmp_path, kit_lef, "seam_inv_1")
    typical = table_with(text, "Rise delay (ns)", 0)
    slow = table_with(text, "Rise delay (ns)", 1)
    assert typical == [["A to Y", "0.2400", "0.2000", "0.3300", "0.2600", "0.9000"]]
    assert slow == [["A to Y", "2.400", "2.000", "3.300", "2.600", "0.7200"]]
    assert "an input slew of 0.2 ns (point 3 of 5) and a load of 4 fF (point 3 of 5)" in text
    assert "an input slew of 2 ns (point 3 of 5) and a load of 4 fF (point 3 of 5)" in text


def test_pins_area_and_leakage(tmp_path, kit_lef):
    text = page(tmp_path, kit_lef, "seam_nand2_1")
    assert table_with(text, "Direction") == [["A", "input", "1.300", "1.430"],
                                             ["B", "input", "1.400", "1.540"],
                                             ["Y", "output", "", ""]]
    assert table_with(text, "Area (um2)") == [["seam_nand2_1", "3.754", "1.380", "3"],
                                              ["sky130_fd_sc_hd__nand2_1", "3.754", "1.380", "3"]]
    assert "Leakage is listed for each input state that the Liberty gives" in text
    leakage = table_with(text, "tt_027C_0v50 (fW)")
    assert leakage[0] == ["!A&!B", "500000", "50000"]
    assert leakage[-1] == ["cell_leakage_power", "1100000", "110000"]


def test_truth_table(tmp_path, kit_lef):
    text = page(tmp_path, kit_lef, "seam_nand2_1")
    assert table_with(text, "B") == [["0", "0", "1"], ["0", "1", "1"], ["1", "0", "1"], ["1", "1", "0"]]


def test_two_timing_groups_get_a_row_each(tmp_path, kit_lef):
    library = liberty_reader.read(TYPICAL)
    rows = {row[0]: row[1:] for row in table_with(page(tmp_path, kit_lef, "sample_xor2"), "Rise delay (ns)")}
    assert set(rows) == {"A to Y when !B", "A to Y when B", "B to Y"}
    for when in ("!B", "B"):
        group = timing(library, "sample_xor2", "Y", "A", when)
        assert close(rows[f"A to Y when {when}"][0], liberty_reader.table(group, "cell_rise").values[2][2])
        assert close(rows[f"A to Y when {when}"][4], energy(library, "sample_xor2", "Y", "A", when))


def test_flop_setup_and_hold_take_the_larger_constraint(tmp_path, kit_lef):
    text = page(tmp_path, kit_lef, "sample_sdff")
    assert "On each rising edge of CLK the state IQ takes (D&!SE) | (SI&SE)." in text
    rows = {row[0]: row[1:] for row in table_with(text, "Setup (ns)")}

    # D's setup comes from fall and its hold from rise, SE's the other way round.
    assert rows["D to CLK rising"] == ["0.1800", "0.06000"]
    assert rows["SE to CLK rising"] == ["0.2500", "-0.01000"]
    assert table_with(text, "Rise delay (ns)") == [["CLK rising to Q", "0.5600", "0.5200", "0.3400",
                                                    "0.2800", "2.400"]]


def test_second_corner_of_a_flop_keeps_its_delay_table(tmp_path, kit_lef):
    text = page(tmp_path, kit_lef, "sample_sdff")
    assert len([heads for heads, rows in tables(text) if "Rise delay (ns)" in heads]) == 2
    assert len([heads for heads, rows in tables(text) if "Setup (ns)" in heads]) == 2


def test_scan_flop_from_the_characteriser(tmp_path, kit_lef):
    libraries = [flop_liberty.write(tmp_path, corner) for corner in ("tt_027C_0v50", "ss_n40C_0v45")]
    text = datasheet.write("seam_sdff_1", libraries, tmp_path / "seam_sdff_1.md",
                           ROOT / "cells/seam_sdff_1/cell.toml", kit_lef)
    assert ("On each rising edge of CLK the state IQ takes (D & !SCE) | (SCD & SCE). "
            "Output Q gives IQ.") in text
    assert table_with(text, "Direction") == [["CLK", "input, clock", "2.000", "2.000"],
                                             ["D", "input", "2.000", "2.000"],
                                             ["SCD", "input", "2.000", "2.000"],
                                             ["SCE", "input", "2.000", "2.000"],
                                             ["Q", "output", "", ""]]

    # First point of the 2 x 2 tables; the energy is 1 fJ rising plus 5 fJ falling.
    assert table_with(text, "Rise delay (ns)") == [["CLK rising to Q", "100.0", "110.0", "10.00",
                                                    "11.00", "6.000"]]
    assert len([heads for heads, rows in tables(text) if "Setup (ns)" in heads]) == 2
    assert "Leakage is listed for each input state and stored value that the Liberty gives" in text
    leakage = {row[0]: row[1:] for row in table_with(text, "tt_027C_0v50 (fW)")}
    assert leakage == {"!CLK&!D&!SCD&!SCE&!Q": ["2000000", "2000000"],
                       "!CLK&!D&!SCD&!SCE&Q":  ["6000000", "6000000"],
                       "cell_leakage_power":   ["4000000", "4000000"]}


def scan_flop_page(tmp_path, kit_lef, results=flop_results, **options):
    """Datasheet of the made-up scan flop, its constraints at ss three times those at tt."""
    slow = results()
    for entry in slow["cells"][0]["constraints"]:
        entry["tables"] = {edge: [[value * 3 for value in line] for line in values]
                           for edge, values in entry["tables"].items()}
    libraries = [flop_liberty.write(tmp_path, "tt_027C_0v50", results()),
                 flop_liberty.write(tmp_path, "ss_n40C_0v45", slow)]
    return datasheet.write("seam_sdff_1", libraries, tmp_path / "seam_sdff_1.md",
                           ROOT / "cells/seam_sdff_1/cell.toml", kit_lef, **options)


def test_scan_flop_setup_and_hold_at_both_corners(tmp_path, kit_lef):
    text = scan_flop_page(tmp_path, kit_lef)

    # The larger of rise and fall, from either edge and of either sign.
    assert table_with(text, "Setup (ns)", 0) == [["D to CLK rising",   "60.00", "-15.00"],
                                                 ["SCD to CLK rising", "80.00", "-2.000"],
                                                 ["SCE to CLK rising", "90.00", "12.00"]]
    assert table_with(text, "Setup (ns)", 1) == [["D to CLK rising",   "180.0", "-45.00"],
                                                 ["SCD to CLK rising", "240.0", "-6.000"],
                                                 ["SCE to CLK rising", "270.0", "36.00"]]
    for corner in ("tt_027C_0v50", "ss_n40C_0v45"):
        assert (f"Setup and hold at {corner} are each the larger of the rise and fall constraint at "
                f"a clock slew of 10 ns (point 1 of 2) and a data slew of 10 ns (point 1 of 2).") in text


def test_scan_flop_constraint_point_option(tmp_path, kit_lef):
    text = scan_flop_page(tmp_path, kit_lef, constraint_point=(2, 2))
    assert table_with(text, "Setup (ns)", 0) == [["D to CLK rising",   "62.00", "-1.000"],
                                                 ["SCD to CLK rising", "90.00", "-0.5000"],
                                                 ["SCE to CLK rising", "93.00", "15.00"]]
    assert "a clock slew of 100 ns (point 2 of 2) and a data slew of 100 ns (point 2 of 2)" in text
    with pytest.raises(DatasheetError, match="template constraint_2x2 has 2 index_1 points, no point 3"):
        scan_flop_page(tmp_path, kit_lef, constraint_point=(3, 1))


@pytest.mark.parametrize("point, shown, words", [
    (None,   ["120.0", "132.0", "12.00", "13.20", "3.600"],
     "an input slew of 40 ns (point 3 of 5) and a load of 4 fF (point 3 of 5)"),
    ((5, 5), ["230.0", "253.0", "23.00", "25.30", "6.900"],
     "an input slew of 100 ns (point 5 of 5) and a load of 10 fF (point 5 of 5)"),
])
def test_scan_flop_three_by_three_clock_tables(tmp_path, kit_lef, point, shown, words):
    text = scan_flop_page(tmp_path, kit_lef, five_point_flop_results, point=point)
    assert table_with(text, "Rise delay (ns)", 0) == [["CLK rising to Q", *shown]]
    assert table_with(text, "Rise delay (ns)", 1) == [["CLK rising to Q", *shown]]
    for corner in ("tt_027C_0v50", "ss_n40C_0v45"):
        assert f"At {corner} every figure is the table entry at {words} of the delay_5x5 template." in text
    assert table_with(text, "Setup (ns)", 0)[0] == ["D to CLK rising", "60.00", "-15.00"]
    assert table_with(text, "Setup (ns)", 1)[0] == ["D to CLK rising", "180.0", "-45.00"]


def test_grid_point_between_the_clock_table_points_fails(tmp_path, kit_lef):
    with pytest.raises(DatasheetError, match=r"cell_rise has no index_1 point at 20 "
                                             r"\(cell_rise of CLK rising to Q\)"):
        scan_flop_page(tmp_path, kit_lef, five_point_flop_results, point=(2, 3))


def test_point_option(tmp_path, kit_lef):
    text = page(tmp_path, kit_lef, "seam_nand2_1", point=(4, 4))
    rows = {row[0]: row[1:] for row in table_with(text, "Rise delay (ns)")}

    # A's cell_rise has its own load points, found by value at 8 fF.
    assert rows["A to Y"][0] == "0.4200"
    assert rows["B to Y"][0] == "0.3700"
    assert "an input slew of 0.4 ns (point 4 of 5) and a load of 8 fF (point 4 of 5)" in text


@pytest.mark.parametrize("value, shown", [(0.24, "0.2400"), (1234.5, "1234"), (12346, "12350"),
                                          (0.99999999, "1.000"), (-0.01, "-0.01000"), (0, "0")])
def test_four_significant_digits(value, shown):
    assert datasheet.figure(value) == shown


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_kit_cell_not_in_the_lef_fails(tmp_path, kit_lef):
    config = CONFIGS["seam_inv_1"].replace("sky130_fd_sc_hd__inv_1", "nokit__inv_1")
    with pytest.raises(DatasheetError, match="kit cell nokit__inv_1 is not in the LEF"):
        page(tmp_path, kit_lef, "seam_inv_1", config=config)


def test_missing_liberty_fails(tmp_path, kit_lef):
    with pytest.raises(DatasheetError, match="none.lib: cannot be read"):
        page(tmp_path, kit_lef, "seam_inv_1", libraries=(TYPICAL, tmp_path / "none.lib"))


def test_cell_not_in_the_liberty_fails(tmp_path, kit_lef):
    with pytest.raises(DatasheetError, match="cell seam_nor2_1 is not in library sample__tt_027C_0v50"):
        page(tmp_path, kit_lef, "seam_nor2_1", config=CONFIGS["seam_inv_1"])


def test_function_unlike_the_liberty_fails(tmp_path, kit_lef):
    config = CONFIGS["seam_nand2_1"].replace("!(A & B)", "!(A | B)")
    with pytest.raises(DatasheetError, match="function of Y differs from"):
        page(tmp_path, kit_lef, "seam_nand2_1", config=config)


def test_missing_config_fails(tmp_path, kit_lef):
    with pytest.raises(DatasheetError, match="none.toml: cannot be read"):
        datasheet.write("seam_inv_1", [TYPICAL], tmp_path / "out.md", tmp_path / "none.toml", kit_lef)


def changed(tmp_path, old, new, name="changed.lib"):
    path = tmp_path / name
    text = TYPICAL.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("area, passes", [("3.7536", True), ("3.7537", False)])
def test_area_of_whole_sites(tmp_path, kit_lef, area, passes):
    path = changed(tmp_path, "area : 3.7536;", f"area : {area};")
    if passes:
        page(tmp_path, kit_lef, "seam_inv_1", libraries=(path,))
    else:
        with pytest.raises(DatasheetError, match="area 3.7537 um2 of seam_inv_1 is not a whole number"):
            page(tmp_path, kit_lef, "seam_inv_1", libraries=(path,))


@pytest.mark.parametrize("load, passes", [("4.000003", True), ("4.00001", False)])
def test_table_point_found_by_value(tmp_path, kit_lef, load, passes):
    path = changed(tmp_path, 'index_2 ("1, 2, 4, 6, 8, 16");', f'index_2 ("1, 2, {load}, 6, 8, 16");')
    if passes:
        page(tmp_path, kit_lef, "seam_nand2_1", libraries=(path,))
    else:
        message = r"cell_rise has no index_2 point at 4 \(cell_rise of A to Y\)"
        with pytest.raises(DatasheetError, match=message):
            page(tmp_path, kit_lef, "seam_nand2_1", libraries=(path,))


def test_area_unlike_between_corners_fails(tmp_path, kit_lef):
    path = changed(tmp_path, "area : 3.7536;", "area : 4.9952;")
    with pytest.raises(DatasheetError, match="area of seam_inv_1 differs between"):
        page(tmp_path, kit_lef, "seam_inv_1", libraries=(path, SLOW))


def test_other_threshold_fails(tmp_path, kit_lef):
    path = changed(tmp_path, "slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 90;")
    with pytest.raises(DatasheetError, match="slew_upper_threshold_pct_fall is not 80"):
        page(tmp_path, kit_lef, "seam_inv_1", libraries=(path,))


def test_leakage_state_missing_at_one_corner_fails(tmp_path, kit_lef):
    path = changed(tmp_path, 'when : "!A";', 'when : "A&!A";')
    with pytest.raises(DatasheetError, match="leakage state !A is given 0 times"):
        page(tmp_path, kit_lef, "seam_inv_1", libraries=(SLOW, path))


def test_missing_internal_power_fails(tmp_path, kit_lef):
    path = changed(tmp_path, 'related_pin : "A";\n                rise_power',
                   'related_pin : "B";\n                rise_power')
    with pytest.raises(DatasheetError, match="no single internal_power group for A to Y"):
        page(tmp_path, kit_lef, "seam_inv_1", libraries=(path,))


def test_command(tmp_path, kit_lef, capsys):
    config = tmp_path / "cell.toml"
    config.write_text(CONFIGS["seam_inv_1"])
    out = tmp_path / "views" / "seam_inv_1.md"
    arguments = ["--cell", "seam_inv_1", "--lib", str(TYPICAL), "--lib", str(SLOW), "--out", str(out),
                 "--config", str(config), "--kit-lef", str(kit_lef)]
    assert datasheet.main(arguments) == 0
    assert f"`python -m seam.views.datasheet {' '.join(arguments)}`" in out.read_text()
    assert datasheet.main([*arguments[:5], str(tmp_path / "none.lib"), *arguments[6:]]) == 1
    assert "none.lib: cannot be read" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Kit LEF
# ----------------------------------------------------------------------------
@pytest.mark.built
def test_kit_lef_sizes(tmp_path):
    text = page(tmp_path, datasheet.default_kit_lef(), "sample_sdff")
    assert table_with(text, "Area (um2)")[1] == ["sky130_fd_sc_hd__sdfxtp_1", "26.28", "9.660", "21"]


# ----------------------------------------------------------------------------
# Tables on templates of their own size
# ----------------------------------------------------------------------------
def test_refined_table_is_read_at_the_grid_point(tmp_path, kit_lef):
    library = written(tmp_path, refined_results())
    config = 'kit_cell = "sky130_fd_sc_hd__inv_1"\ninputs = ["A"]\n[outputs]\nY = "!A"\n'
    text = page(tmp_path, kit_lef, "case_refined", libraries=(library,), config=config)

    # The grid's middle is its first point; that of delay_3x2 would give 2 and 20 ns.
    assert ("every figure is the table entry at an input slew of 10 ns (point 1 of 2) and a load of "
            "1 fF (point 1 of 2) of the delay_2x2 template.") in text
    assert table_with(text, "Rise delay (ns)")[0][:3] == ["A to Y", "1.000", "10.00"]
