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
    assert cell.inner_contacts("pfet_01v8", 995) == 2
    assert cell.inner_contacts("pfet_01v8", 520) == 1
    assert cell.inner_contacts("pfet_01v8", 420) == 1
    assert cell.inner_contacts("nfet_01v8_lvt", 500) == 1


@pytest.mark.parametrize("pitch, joined", [(400, False), (410, True)])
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


# ----------------------------------------------------------------------------
# Strips of free gate positions
# ----------------------------------------------------------------------------
def test_strip_at_the_least_pitches_passes():
    cell = RowCell("strip", 4)
    # contact, gate, contact at licon.11; gate, bare gap at poly.2, gate
    gates, straps = cell.strip("nfet_01v8_lvt", [485, 935, 1315], [260, 710, None, 1540], 420)
    assert len(gates) == 3
    assert straps[2] is None


def test_strip_with_a_bare_gap_under_poly_2_fails():
    cell = RowCell("strip", 4)
    with pytest.raises(ValueError, match="poly.2"):
        cell.strip("nfet_01v8_lvt", [485, 935, 1310], [260, 710, None, 1535], 420)


def test_strip_with_a_contact_under_licon_11_fails():
    cell = RowCell("strip", 4)
    with pytest.raises(ValueError, match="licon.11"):
        cell.strip("nfet_01v8_lvt", [485, 930], [260, 710, 1155], 420)


def test_strip_with_a_bare_end_fails():
    cell = RowCell("strip", 4)
    with pytest.raises(ValueError, match="contacted ends"):
        cell.strip("nfet_01v8_lvt", [490], [260, None], 420)


def test_strip_past_the_side_margin_fails():
    cell = RowCell("strip", 2)
    with pytest.raises(ValueError, match="difftap.3"):
        cell.strip("nfet_01v8_lvt", [485], [255, 710], 420)


def test_strip_keeps_every_contact_of_a_supply_only():
    cell = RowCell("strip", 3)
    _, straps = cell.strip("pfet_01v8", [490], [260, 720], 995, supplies=(0,))
    supply, inner = straps
    assert supply[1][1] > inner[1][1]
    assert inner[1][1] <= rules.ROW_HEIGHT - rules.LI_RAIL_WIDTH // 2 - rules.LI_SPACE


def test_strip_leaves_a_shared_end_to_its_neighbour():
    cell = RowCell("strip", 3)
    _, straps = cell.strip("pfet_01v8", [490], [260, 720], 545, shared=(0,))
    assert straps[0] is None and straps[1] is not None


# ----------------------------------------------------------------------------
# hvtp corners
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("x0", [rules.HVTP_WIDTH - 5, 0])
def test_poly_under_an_hvtp_corner_fails(x0):
    cell = RowCell("corners", 3)
    cell.rect("poly", x0, 1500, x0 + 150, 2615)
    with pytest.raises(ValueError, match="hvtp corner"):
        cell.finish()


def test_poly_beside_an_hvtp_corner_passes():
    cell = RowCell("corners", 3)
    cell.rect("poly", rules.HVTP_WIDTH, 1500, rules.HVTP_WIDTH + 150, 2615)
    cell.finish()
