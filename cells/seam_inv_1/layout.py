# ----------------------------------------------------------------------------
# layout.py  seam_inv_1 generator
# ----------------------------------------------------------------------------
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from seam.layout.build import main
from seam.layout.row import RowCell
from tech import rules

NAME          = "seam_inv_1"
SITES         = 3
NFET_WIDTH    = 420
PFET_WIDTH    = 520
CONTACT_X     = 260    # poly pad 125 nm inside the left edge
PIN_A_X       = 230
PIN_Y_X       = 690
PIN_Y         = 1190


def make():
    cell = RowCell(NAME, SITES)
    contact_y = cell.lowest_gate_contact(NFET_WIDTH)

    # devices
    nfet = cell.transistor("nfet_01v8_lvt", 0, 1, NFET_WIDTH, name="MN0")
    inner = cell.inner_contacts("pfet_01v8", PFET_WIDTH)
    pfet = cell.transistor("pfet_01v8", 0, 1, PFET_WIDTH, contacts=[None, inner], name="MP0")

    # gate
    # The pad sits over the source side. Right of the output strap its li1
    # would end exactly half of li.3 from the edge, with no margin.
    cell.join_gates(nfet, pfet, "G0")
    cell.gate_contact(CONTACT_X, contact_y, cell.terminal(nfet, "G0"), "A", PIN_A_X, PIN_Y)

    # supplies
    (x0, y0), (x1, _) = cell.terminal(nfet, "D0")
    cell.rect("li1", x0, 0, x1, y0)
    (x0, _), (x1, y1) = cell.terminal(pfet, "D0")
    cell.rect("li1", x0, y1, x1, rules.ROW_HEIGHT)

    # output
    # The nfet's longer gate puts its drain 20 nm right of the pfet's, so the
    # strap covers both columns and the pin sits on the pfet's, a track.
    (nfet_x0, y0), (nfet_x1, _) = cell.terminal(nfet, "D1")
    (pfet_x0, _), (pfet_x1, y1) = cell.terminal(pfet, "D1")
    cell.rect("li1", min(nfet_x0, pfet_x0), y0, max(nfet_x1, pfet_x1), y1)

    half = rules.LI_WIDTH // 2
    cell.pin("Y", PIN_Y_X - half, PIN_Y - rules.TRACK_Y_PITCH, PIN_Y_X + half, PIN_Y + rules.TRACK_Y_PITCH)
    return cell


if __name__ == "__main__":
    main(make)
