# ----------------------------------------------------------------------------
# layout.py  seam_nand2_1 generator
# ----------------------------------------------------------------------------
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from seam.layout.build import main
from seam.layout.row import RowCell
from tech import rules

NAME          = "seam_nand2_1"
SITES         = 3
NFET_WIDTH    = 520
PFET_WIDTH    = 460
NFET_PITCH    = 410    # stack contacts on the pfet's outer columns
PIN_Y         = 1190
CONTACT_B_X   = 260    # poly pads 125 nm inside the side edges
CONTACT_A_X   = 1120


def make():
    cell = RowCell(NAME, SITES)
    contact_y = cell.lowest_gate_contact(NFET_WIDTH)

    # devices: B next to VGND in the stack, A next to Y
    # The stack pitch puts gate B's left edge and gate A's right edge on the
    # pfet gates' edges, so each gate column narrows to the pfet's length in
    # a single step.
    nfet = cell.transistor("nfet_01v8_lvt", 0, 2, NFET_WIDTH, contacts=[None, 0, None], pitch=NFET_PITCH,
                           name="MN0")
    inner = cell.inner_contacts("pfet_01v8", PFET_WIDTH)
    pfet = cell.transistor("pfet_01v8", 0, 2, PFET_WIDTH, contacts=[None, inner, None], name="MP0")

    # gates
    for gate, net, contact_x, pin_x in (("G0", "B", CONTACT_B_X, 230), ("G1", "A", CONTACT_A_X, 1150)):
        cell.join_gates(nfet, pfet, gate)
        cell.gate_contact(contact_x, contact_y, cell.terminal(nfet, gate), net, pin_x, PIN_Y)

    # supplies
    (x0, y0), (x1, _) = cell.terminal(nfet, "D0")
    cell.rect("li1", x0, 0, x1, y0)
    for drain in ("D0", "D2"):
        (x0, _), (x1, y1) = cell.terminal(pfet, drain)
        cell.rect("li1", x0, y1, x1, rules.ROW_HEIGHT)

    # output
    (_, stack_y0), (stack_x1, stack_y1) = cell.terminal(nfet, "D2")
    (x0, _), (x1, y1) = cell.terminal(pfet, "D1")
    cell.rect("li1", x0, stack_y0, stack_x1, stack_y1)
    cell.rect("li1", x0, stack_y0, x1, y1)

    cell.pin("Y", x0, PIN_Y - rules.TRACK_Y_PITCH, x1, PIN_Y + rules.TRACK_Y_PITCH)
    return cell


if __name__ == "__main__":
    main(make)
