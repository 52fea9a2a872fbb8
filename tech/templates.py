# ----------------------------------------------------------------------------
# templates.py  laygo2 transistor templates for nfet_01v8_lvt and pfet_01v8
# ----------------------------------------------------------------------------
import math

import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from tech import rules

DEVICES = {
    # device           source and drain implant  threshold implant
    "nfet_01v8_lvt": {"implant": "nsdm",          "threshold": "lvtn"},
    "pfet_01v8":     {"implant": "psdm",          "threshold": None},
}


class TemplateError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Pitches
# ----------------------------------------------------------------------------
def gate_pitch(length):
    """Contacted gate pitch: licon.1 plus licon.11 on each side of the gate."""
    return length + rules.LICON_SIZE + 2 * rules.LICON_SPACE_GATE


def finger_columns(length):
    """Placement columns that one finger takes."""
    return math.ceil(gate_pitch(length) / rules.SITE_WIDTH)


def first_contact_x():
    return rules.DIFF_EDGE_MARGIN + rules.DIFF_ENCLOSE_LICON + rules.LICON_SIZE // 2


def contact_rows(width, count=None):
    """Centres, from the diffusion bottom, of a column of diffusion contacts.

    A full column is centred on the diffusion. A column cut to count contacts
    starts at the top, which faces the middle of the row once the template is
    placed, so that its li1 strap stays clear of the rail.
    """
    room = width - 2 * rules.DIFF_ENCLOSE_LICON_END
    pitch = rules.LICON_SIZE + rules.LICON_SPACE
    fit = (room + rules.LICON_SPACE) // pitch
    if fit < 1:
        raise TemplateError(f"width {width} nm holds no diffusion contact")
    if count is None or count >= fit:
        count = fit
        span = count * rules.LICON_SIZE + (count - 1) * rules.LICON_SPACE
        bottom = (width - span) // 2
        bottom -= bottom % rules.GRID
    elif count < 1:
        raise TemplateError("a contacted terminal needs at least one contact")
    else:
        bottom = width - rules.DIFF_ENCLOSE_LICON_END - count * pitch + rules.LICON_SPACE
    return [bottom + rules.LICON_SIZE // 2 + k * pitch for k in range(count)]


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------
def mos_shapes(device, fingers, width, length, contacts=None):
    """Shapes of a transistor in template coordinates.

    The origin is the template's left edge at the bottom of the diffusion.
    Diffusion gap k (0 .. fingers) holds contacts[k] contacts: None fills the
    column, 0 leaves the gap bare (inside a series stack). Cut columns start
    from the top.
    Returns a list of (name, layer, purpose, [[x0, y0], [x1, y1]]).
    """
    if device not in DEVICES:
        raise TemplateError(f"unknown device {device}")
    if fingers < 1:
        raise TemplateError("a transistor needs at least one finger")
    if width % rules.GRID or length % (2 * rules.GRID):
        raise TemplateError(f"W = {width} nm or L = {length} nm is off the grid (W in {rules.GRID} nm, "
                            f"L in {2 * rules.GRID} nm steps so that the gate centres on the grid)")
    if contacts is None:
        contacts = [None] * (fingers + 1)
    if len(contacts) != fingers + 1:
        raise TemplateError(f"{fingers} fingers need {fingers + 1} contact counts")

    pitch = gate_pitch(length)
    x0 = first_contact_x()
    contact_rows(width)   # a width with no room for a contact fails here
    shapes = []

    # diffusion
    left = rules.DIFF_EDGE_MARGIN
    right = x0 + fingers * pitch + rules.LICON_SIZE // 2 + rules.DIFF_ENCLOSE_LICON
    shapes.append(("diff", "diff", "drawing", [[left, 0], [right, width]]))

    # gates
    for i in range(fingers):
        centre = x0 + pitch // 2 + i * pitch
        shapes.append((f"G{i}", "poly", "drawing",
                       [[centre - length // 2, -rules.POLY_EXTEND_GATE],
                        [centre + length // 2, width + rules.POLY_EXTEND_GATE]]))

    # diffusion contacts and their li1 straps
    for k, count in enumerate(contacts):
        if count == 0:
            continue
        rows = contact_rows(width, count)
        centre = x0 + k * pitch
        for j, row in enumerate(rows):
            shapes.append((f"C{k}_{j}", "licon1", "drawing",
                           [[centre - rules.LICON_SIZE // 2, row - rules.LICON_SIZE // 2],
                            [centre + rules.LICON_SIZE // 2, row + rules.LICON_SIZE // 2]]))
        shapes.append((f"D{k}", "li1", "drawing",
                       [[centre - rules.LI_WIDTH // 2, rows[0] - rules.LICON_SIZE // 2 - rules.LI_ENCLOSE_LICON_END],
                        [centre + rules.LI_WIDTH // 2, rows[-1] + rules.LICON_SIZE // 2 + rules.LI_ENCLOSE_LICON_END]]))

    # implants
    enclose = rules.IMPLANT_ENCLOSE_DIFF
    shapes.append(("implant", DEVICES[device]["implant"], "drawing",
                   [[left - enclose, -enclose], [right + enclose, width + enclose]]))
    if DEVICES[device]["threshold"]:
        gate_left = x0 + pitch // 2 - length // 2
        gate_right = x0 + pitch // 2 + (fingers - 1) * pitch + length // 2
        enclose = rules.LVTN_ENCLOSE_GATE
        shapes.append(("threshold", DEVICES[device]["threshold"], "drawing",
                       [[gate_left - enclose, -enclose], [gate_right + enclose, width + enclose]]))
    return shapes


def footprint_columns(fingers, length):
    """Columns from the template's left edge to half a diffusion space past its right end."""
    right = first_contact_x() + fingers * gate_pitch(length) + rules.LICON_SIZE // 2 \
        + rules.DIFF_ENCLOSE_LICON + rules.DIFF_EDGE_MARGIN
    return math.ceil(right / rules.SITE_WIDTH)


# ----------------------------------------------------------------------------
# laygo2 template
# ----------------------------------------------------------------------------
def mos_template(device, length):
    """A laygo2 template of one device; its parameters are fingers, width and contacts."""

    def bbox(params):
        columns = footprint_columns(params["fingers"], length)
        return np.array([[0, 0], [columns * rules.SITE_WIDTH, params["width"]]])

    def pins(params):
        result = {}
        for name, layer, purpose, xy in mos_shapes(device, params["fingers"], params["width"], length,
                                                   params.get("contacts")):
            if name[0] in "DG" and name[1:].isdigit():
                result[name] = Pin(xy=xy, layer=[layer, purpose], netname=name)
        return result

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        elements = {}
        for element, layer, purpose, xy in mos_shapes(device, params["fingers"], params["width"], length,
                                                      params.get("contacts")):
            elements[element] = Rect(xy=xy, layer=[layer, purpose])
        return VirtualInstance(
            name=name, libname="seam_templates", cellname=device, xy=np.array([0, 0]),
            native_elements=elements, shape=shape, pitch=pitch, transform=transform,
            unit_size=bbox(params)[1], pins=pins(params), params=params,
        )

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=device)
