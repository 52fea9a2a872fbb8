# ----------------------------------------------------------------------------
# layout.py  seam_inv_1 generator
# ----------------------------------------------------------------------------
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from seam.build import main
from seam.row import RowCell
from tech import grids, rules

NAME          = "seam_inv_1"
SITES         = 3
NFET_WIDTH    = 500
PFET_WIDTH    = 1000
CONTACT_X     = 1120   # poly pad 125 nm inside the right edge
PIN_Y         = 1190


def make():
    cell = RowCell(NAME, SITES)
    contact_y = cell.lowest_gate_contact(NFET_WIDTH)

    # devices
    nfet = cell.transistor("nfet_01v8_lvt", 0, 1, NFET_WIDTH, name="MN0")
    inner = cell.inner_contacts("pfet_01v8", PFET_WIDTH)
    pfet = cell.transistor("pfet_01v8", 0, 1, PFET_WIDTH, contacts=[None, inner], name="MP0")

    # gate
    gate = cell.terminal(nfet, "G0")
    (gate_x0, _), (gate_x1, _) = gate
    cell.rect("poly", gate_x0, grids.NFET_DIFF_BOTTOM + NFET_WIDTH, gate_x1, grids.PFET_DIFF_TOP - PFET_WIDTH)
    cell.gate_contact(CONTACT_X, contact_y, gate, "A", 1150, PIN_Y)

    # supplies
    (x0, y0), (x1, _) = cell.terminal(nfet, "D0")
    cell.rect("li1", x0, 0, x1, y0)
    (x0, _), (x1, y1) = cell.terminal(pfet, "D0")
    cell.rect("li1", x0, y1, x1, rules.ROW_HEIGHT)

    # output
    (x0, y0), _ = cell.terminal(nfet, "D1")
    _, (x1, y1) = cell.terminal(pfet, "D1")
    cell.rect("li1", x0, y0, x1, y1)

    cell.pin("Y", x0, PIN_Y - rules.TRACK_Y_PITCH, x1, PIN_Y + rules.TRACK_Y_PITCH)
    return cell


if __name__ == "__main__":
    main(make)
