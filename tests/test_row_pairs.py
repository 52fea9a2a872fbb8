# ----------------------------------------------------------------------------
# test_row_pairs.py  rows of the row-pairs arrangement
# ----------------------------------------------------------------------------
import gdstk
import pytest

from seam.layout import row_pairs
from tech.layers import LAYERS

AREA_ID = LAYERS["areaid.sc"]["identifier"]


def made_up_cell(name, sites):
    cell = gdstk.Cell(name)
    cell.add(gdstk.rectangle((0, 0), (sites * row_pairs.SITE, row_pairs.HEIGHT),
                             layer=AREA_ID[0], datatype=AREA_ID[1]))
    return cell


def placed(top):
    return [(reference.cell.name, round(reference.origin[0] / row_pairs.SITE), reference.x_reflection)
            for reference in top.references]


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
def test_row_ends_in_its_closing_cell_after_the_fill():
    tap, fill, cell = made_up_cell("tap", 1), made_up_cell("fill", 1), made_up_cell("cell", 3)
    top = gdstk.Cell("top")
    row_pairs.place_row(top, 0.0, 0.0, False, [tap, cell], 7, fill, tap)
    assert placed(top) == [("tap", 0, False), ("cell", 1, False), ("fill", 4, False),
                           ("fill", 5, False), ("tap", 6, False)]


def test_row_that_just_fits_takes_no_fill():
    tap, fill, cell = made_up_cell("tap", 1), made_up_cell("fill", 1), made_up_cell("cell", 3)
    top = gdstk.Cell("top")
    row_pairs.place_row(top, 0.0, 0.0, True, [tap, cell], 5, fill, tap)
    assert [name for name, _, _ in placed(top)] == ["tap", "cell", "tap"]
    assert all(mirrored for _, _, mirrored in placed(top))


def test_row_one_site_too_long_fails():
    tap, fill, cell = made_up_cell("tap", 1), made_up_cell("fill", 1), made_up_cell("cell", 3)
    with pytest.raises(ValueError, match="overruns its 4 sites"):
        row_pairs.place_row(gdstk.Cell("top"), 0.0, 0.0, False, [tap, cell], 4, fill, tap)


def test_cell_without_one_area_marker_fails():
    with pytest.raises(ValueError, match="0 areaid.sc shapes"):
        row_pairs.sites(gdstk.Cell("bare"))
