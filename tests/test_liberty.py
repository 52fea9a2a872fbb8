# ----------------------------------------------------------------------------
# test_liberty.py  table templates of the Liberty writer
# ----------------------------------------------------------------------------
import copy
import json
import pathlib

import pytest

from seam.views import liberty, liberty_reader
from seam.views.liberty import LibertyError
from tests.test_characterise import LEF, WRITER_SETTINGS, inverter_results
from tests.test_sequential import flop_results

ROOT     = pathlib.Path(__file__).resolve().parents[1]
CASES    = pathlib.Path(__file__).parent / "cases"
MISMATCH = CASES / "liberty_template_mismatch.lib"
CORNERS  = ("tt_027C_0v50", "ss_n40C_0v45")


def refined_results():
    """The made-up inverter on a 2 by 2 grid, with two refined copies.

    case_good keeps the grid. case_refined has a third slew at 30 ns, and
    case_other one at 50 ns, so both tables are 3 by 2 with other points.
    """
    results = inverter_results()
    good = results["cells"][0]
    for name, added in (("case_refined", 3e-8), ("case_other", 5e-8)):
        cell = copy.deepcopy(good)
        cell["cell"] = name
        arc = cell["arcs"][0]
        arc["slews"] = [1e-8, added, 1e-7]
        arc["tables"] = {kind: [rows[0], [0.5 * (a + b) for a, b in zip(*rows)], rows[1]]
                         for kind, rows in arc["tables"].items()}
        results["cells"].append(cell)
    return results


def written(tmp_path, results):
    widths = {cell["cell"]: 1.38 for cell in results["cells"]}
    path = tmp_path / "case.lib"
    path.write_text(liberty.text(results, WRITER_SETTINGS, widths))
    return path


def rise_table(library, cell):
    pin = liberty_reader.pin(liberty_reader.cell(library, cell), "Y")
    return liberty_reader.table(liberty_reader.timing_groups(pin, related_pin="A")[0], "cell_rise")


# ----------------------------------------------------------------------------
# Templates by size
# ----------------------------------------------------------------------------
def test_grid_templates_come_first_and_each_size_has_its_own(tmp_path):
    text = written(tmp_path, refined_results()).read_text()
    declared = [line.split("(")[1].split(")")[0] for line in text.splitlines()
                if "_template (" in line]
    assert declared == ["delay_2x2", "energy_2x2", "delay_3x2", "energy_3x2"]


def test_refined_table_takes_the_template_of_its_size(tmp_path):
    library = liberty_reader.read(written(tmp_path, refined_results()))
    assert liberty_reader.grid_template(library) == "delay_2x2"

    grid = rise_table(library, "case_good")
    assert (grid.template, grid.index_1, grid.index_2) == ("delay_2x2", [10.0, 100.0], [1.0, 10.0])

    # The first table of a size gives its template its points.
    refined = rise_table(library, "case_refined")
    assert refined.template == "delay_3x2" and refined.index_1 == [10.0, 30.0, 100.0]
    assert liberty_reader.template_point(library, "delay_3x2", (2, 1))[0][0] == 30.0
    assert refined.values == [[1.0, 2.0], [2.0, 3.0], [3.0, 4.0]]


def test_second_table_of_a_size_keeps_its_own_points(tmp_path):
    library = liberty_reader.read(written(tmp_path, refined_results()))
    other = rise_table(library, "case_other")
    assert other.template == "delay_3x2" and other.index_1 == [10.0, 50.0, 100.0]
    text = (tmp_path / "case.lib").read_text()
    assert text.count('index_1 ("10, 50, 100");') == 6


def test_clock_power_of_a_refined_grid_has_its_own_one_axis_template():
    results = flop_results()
    results["cells"][0]["clock_power"] = {"slews": [1e-8, 3e-8, 1e-7], "rise_energy": [1e-15] * 3,
                                          "fall_energy": [2e-15] * 3}
    found = liberty.templates(results)
    assert list(found) == ["delay_2x2", "energy_2x2", "energy_2", "energy_3", "constraint_2x2"]
    assert found["energy_3"] == ([1e-8, 3e-8, 1e-7], None)


def test_table_of_the_wrong_shape_fails():
    results = inverter_results()
    results["cells"][0]["arcs"][0]["tables"]["cell_fall"] = [[1e-9, 2e-9]]
    with pytest.raises(LibertyError, match="case_good: A to Y: cell_fall values are not 2 rows of 2"):
        liberty.text(results, WRITER_SETTINGS, {"case_good": 1.38})


# ----------------------------------------------------------------------------
# Template check
# ----------------------------------------------------------------------------
def test_written_library_passes_the_check(tmp_path):
    liberty.check_templates(written(tmp_path, refined_results()))


def test_tables_longer_and_shorter_than_their_templates_fail():
    with pytest.raises(LibertyError) as caught:
        liberty.check_templates(MISMATCH)
    assert str(caught.value).split("; ") == [
        f"{MISMATCH}:32: cell_rise has 4 index_1 points, template delay_3x3 has 3",
        f"{MISMATCH}:55: cell_rise has 3 index_1 points, template delay_4x3 has 4",
        f"{MISMATCH}:77: cell_rise has 4 index_2 points, template delay_3x3 has 3",
    ]


def test_tables_on_templates_of_their_length_pass(tmp_path):
    text = MISMATCH.read_text()
    text = text.replace('cell_rise ("delay_4x3")', 'cell_rise ("short")')
    text = text.replace('cell_rise ("delay_3x3") {\n                    index_1 ("10, 20',
                        'cell_rise ("delay_4x3") {\n                    index_1 ("10, 20')
    text = text.replace('cell_rise ("short")', 'cell_rise ("delay_3x3")')
    text = text.replace('index_2 ("1, 2, 3, 10");', 'index_2 ("1, 3, 10");')
    text = text.replace('"1, 2, 3, 4", \\\n                            "2, 3, 4, 5", \\\n'
                        '                            "3, 4, 5, 6"',
                        '"1, 2, 3", \\\n                            "2, 3, 4", \\\n'
                        '                            "3, 4, 5"')
    path = tmp_path / "fixed.lib"
    path.write_text(text)
    liberty.check_templates(path)


@pytest.mark.parametrize("old, new, message", [
    ('        index_1 ("10, 30, 100");\n        index_2 ("1, 3, 10");\n', "",
     "template delay_3x3 has no index_1"),
    ('cell_rise ("delay_4x3")', 'cell_rise ("delay_9x9")', "no table template delay_9x9"),
    ('values ("1, 2, 3", \\\n                            "3, 4, 5"', 'values ("1, 2, 3"',
     "cell_rise has 2 rows of values for 3 index_1 points"),
])
def test_garbled_template_or_table_fails(tmp_path, old, new, message):
    path = tmp_path / "garbled.lib"
    text = MISMATCH.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(LibertyError, match=message):
        liberty.check_templates(path)


@pytest.mark.parametrize("name, message", [
    ("liberty_absent.lib", "cannot be read"),
    ("liberty_unclosed_group.lib", "liberty_unclosed_group.lib"),
])
def test_missing_or_garbled_file_fails(name, message):
    with pytest.raises(LibertyError, match=message):
        liberty.check_templates(CASES / name)


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_library_passes_the_check(corner):
    liberty.check_templates(ROOT / "views/lib" / f"seam__{corner}.lib")


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------
@pytest.fixture
def results_file(tmp_path):
    path = tmp_path / "results.json"
    path.write_text(json.dumps(inverter_results()))
    return path


def test_write_leaves_only_the_library(tmp_path, results_file):
    out = tmp_path / "out" / "case.lib"
    out.parent.mkdir()
    liberty.write(results_file, out, LEF)
    assert [path.name for path in out.parent.iterdir()] == ["case.lib"]
    liberty.check_templates(out)


def test_write_refuses_a_library_that_fails_the_check(tmp_path, results_file, monkeypatch):
    monkeypatch.setattr(liberty, "text", lambda results, settings, widths: MISMATCH.read_text())
    out = tmp_path / "out" / "case.lib"
    out.parent.mkdir()
    with pytest.raises(LibertyError, match="cell_rise has 4 index_1 points, template delay_3x3 has 3"):
        liberty.write(results_file, out, LEF)
    assert list(out.parent.iterdir()) == []
