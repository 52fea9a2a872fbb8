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


def stack_pitch(length):
    """Gate pitch across a bare diffusion gap of a series stack (poly.2)."""
    return length + rules.POLY_SPACE


def least_pitch(length, contacts):
    """Narrowest pitch that the inner diffusion gaps allow."""
    if any(count != 0 for count in contacts[1:-1]):
        return gate_pitch(length)
    return stack_pitch(length)


def finger_columns(length):
    """Placement columns that one contacted finger takes."""
    return math.ceil(gate_pitch(length) / rules.SITE_WIDTH)


def first_contact_x():
    return rules.DIFF_EDGE_MARGIN + rules.DIFF_ENCLOSE_LICON + rules.LICON_SIZE // 2


def gate_centres(fingers, length, pitch):
    """Gate centres across the template, the first at licon.11 from the first contact."""
    reach = gate_pitch(length) // 2
    return [first_contact_x() + reach + i * pitch for i in range(fingers)]


def contact_centres(fingers, length, pitch):
    """Centres of diffusion gaps 0 .. fingers: the outer ones at licon.11, the inner ones midway."""
    reach = gate_pitch(length) // 2
    gates = gate_centres(fingers, length, pitch)
    inner = [gates[k - 1] + pitch // 2 for k in range(1, fingers)]
    return [gates[0] - reach] + inner + [gates[-1] + reach]


def diffusion_right(fingers, length, pitch):
    return contact_centres(fingers, length, pitch)[-1] + rules.LICON_SIZE // 2 + rules.DIFF_ENCLOSE_LICON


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
def arrangement(fingers, length, contacts=None, pitch=None):
    """Contact counts and gate pitch of a template, with their defaults filled in."""
    if contacts is None:
        contacts = [None] * (fingers + 1)
    if len(contacts) != fingers + 1:
        raise TemplateError(f"{fingers} fingers need {fingers + 1} contact counts")

    # Inner contacts sit midway between gates, so the pitch moves in 10 nm steps.
    least = least_pitch(length, contacts)
    if pitch is None:
        pitch = least
    if pitch % (2 * rules.GRID):
        raise TemplateError(f"gate pitch {pitch} nm is off the grid ({2 * rules.GRID} nm steps)")
    if fingers > 1 and pitch < least:
        raise TemplateError(f"gate pitch {pitch} nm is below the {least} nm that L = {length} nm "
                            f"and contacts {contacts} need")
    return contacts, pitch


def mos_shapes(device, fingers, width, length, contacts=None, pitch=None):
    """Shapes of a transistor in template coordinates.

    The origin is the template's left edge at the bottom of the diffusion.
    Diffusion gap k (0 .. fingers) holds contacts[k] contacts: None fills the
    column, 0 leaves the gap bare (inside a series stack). Cut columns start
    from the top. The gate pitch defaults to the narrowest the inner gaps
    allow, and a wider one lines the gates up with another device's.
    Returns a list of (name, layer, purpose, [[x0, y0], [x1, y1]]).
    """
    if device not in DEVICES:
        raise TemplateError(f"unknown device {device}")
    if fingers < 1:
        raise TemplateError("a transistor needs at least one finger")
    if width % rules.GRID or length % (2 * rules.GRID):
        raise TemplateError(f"W = {width} nm or L = {length} nm is off the grid (W in {rules.GRID} nm, "
                            f"L in {2 * rules.GRID} nm steps so that the gate centres on the grid)")
    contacts, pitch = arrangement(fingers, length, contacts, pitch)

    gates = gate_centres(fingers, length, pitch)
    columns = contact_centres(fingers, length, pitch)
    contact_rows(width)   # a width with no room for a contact fails here
    shapes = []

    # diffusion
    left = rules.DIFF_EDGE_MARGIN
    right = diffusion_right(fingers, length, pitch)
    shapes.append(("diff", "diff", "drawing", [[left, 0], [right, width]]))

    # gates
    for i, centre in enumerate(gates):
        shapes.append((f"G{i}", "poly", "drawing",
                       [[centre - length // 2, -rules.POLY_EXTEND_GATE],
                        [centre + length // 2, width + rules.POLY_EXTEND_GATE]]))

    # diffusion contacts and their li1 straps
    for k, (count, centre) in enumerate(zip(contacts, columns)):
        if count == 0:
            continue
        rows = contact_rows(width, count)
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
        gate_left = gates[0] - length // 2
        gate_right = gates[-1] + length // 2
        enclose = rules.LVTN_ENCLOSE_GATE
        shapes.append(("threshold", DEVICES[device]["threshold"], "drawing",
                       [[gate_left - enclose, -enclose], [gate_right + enclose, width + enclose]]))
    return shapes


def footprint_columns(fingers, length, pitch=None):
    """Columns from the template's left edge to half a diffusion space past its right end.

    The pitch defaults to the contacted one, the widest a template takes by itself.
    """
    if pitch is None:
        pitch = gate_pitch(length)
    right = diffusion_right(fingers, length, pitch) + rules.DIFF_EDGE_MARGIN
    return math.ceil(right / rules.SITE_WIDTH)


# ----------------------------------------------------------------------------
# laygo2 template
# ----------------------------------------------------------------------------
def mos_template(device, length):
    """A laygo2 template of one device; its parameters are fingers, width, contacts and pitch."""

    def shapes(params):
        return mos_shapes(device, params["fingers"], params["width"], length, params.get("contacts"),
                          params.get("pitch"))

    def bbox(params):
        _, pitch = arrangement(params["fingers"], length, params.get("contacts"), params.get("pitch"))
        columns = footprint_columns(params["fingers"], length, pitch)
        return np.array([[0, 0], [columns * rules.SITE_WIDTH, params["width"]]])

    def pins(params):
        result = {}
        for name, layer, purpose, xy in shapes(params):
            if name[0] in "DG" and name[1:].isdigit():
                result[name] = Pin(xy=xy, layer=[layer, purpose], netname=name)
        return result

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        elements = {}
        for element, layer, purpose, xy in shapes(params):
            elements[element] = Rect(xy=xy, layer=[layer, purpose])
        return VirtualInstance(
            name=name, libname="seam_templates", cellname=device, xy=np.array([0, 0]),
            native_elements=elements, shape=shape, pitch=pitch, transform=transform,
            unit_size=bbox(params)[1], pins=pins(params), params=params,
        )

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=device)
