# ----------------------------------------------------------------------------
# test_row.py  row frame, pins and edge margins
# ----------------------------------------------------------------------------
import pytest

from seam.row import RowCell
from tech import rules


def test_lvtn_at_the_margin_passes():
    cell = RowCell("margin", 3)
    margin = rules.LVTN_EDGE_MARGIN
    cell.rect("lvtn", margin, margin, cell.width - margin, 600)
    cell.check_lvtn()


@pytest.mark.parametrize("box", [
    (185, 190, 1190, 600),    # left edge
    (190, 185, 1190, 600),    # VGND edge
    (190, 190, 1195, 600),    # right edge
])
def test_lvtn_past_the_margin_fails(box):
    cell = RowCell("margin", 3)
    cell.rect("lvtn", *box)
    with pytest.raises(ValueError, match="lvtn"):
        cell.check_lvtn()


def test_pin_on_a_track_point():
    cell = RowCell("pins", 3)
    cell.pin("A", 1065, 1105, 1235, 1275)


def test_pin_off_a_track_point_fails():
    cell = RowCell("pins", 3)
    with pytest.raises(ValueError, match="off the li1 track grid"):
        cell.pin("A", 1070, 1105, 1240, 1275)


def test_nsdm_above_the_band_fails():
    cell = RowCell("bands", 3)
    cell.transistor("nfet_01v8_lvt", 0, 1, 525)
    with pytest.raises(ValueError, match="nsdm reaches 1020"):
        cell.finish()


def test_nsdm_at_the_band_passes():
    cell = RowCell("bands", 3)
    cell.transistor("nfet_01v8_lvt", 0, 1, 520)
    cell.finish()


def test_pfet_out_of_the_well_fails():
    cell = RowCell("well", 3)
    cell.transistor("pfet_01v8", 0, 1, 1000)
    with pytest.raises(ValueError, match="leaves the n-well"):
        cell.transistor("pfet_01v8", 0, 1, 1005)


def test_inner_contacts_clear_the_rail():
    cell = RowCell("contacts", 3)
    assert cell.inner_contacts("pfet_01v8", 1000) == 2
    assert cell.inner_contacts("pfet_01v8", 420) == 1
    assert cell.inner_contacts("nfet_01v8_lvt", 500) == 1


@pytest.mark.parametrize("pitch, joined", [(390, False), (400, True)])
def test_gate_columns_overlap_by_a_poly_width(pitch, joined):
    cell = RowCell("gates", 3)
    nfet = cell.transistor("nfet_01v8_lvt", 0, 2, 520, contacts=[None, 0, None], pitch=pitch)
    pfet = cell.transistor("pfet_01v8", 0, 2, 420, contacts=[None, 1, None])
    cell.join_gates(nfet, pfet, "G0")
    if joined:
        cell.join_gates(nfet, pfet, "G1")
    else:
        with pytest.raises(ValueError, match="overlap by less than poly.1a"):
            cell.join_gates(nfet, pfet, "G1")
