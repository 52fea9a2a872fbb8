# ----------------------------------------------------------------------------
# test_templates.py  transistor templates against their rule values
# ----------------------------------------------------------------------------
import pathlib
import tomllib

import pytest

from tech import devices, rules, templates

CASES = pathlib.Path(__file__).parent / "cases"


def lengths_under_test():
    own = tomllib.loads((CASES / "template_lengths.toml").read_text())["lengths_um"]
    lengths = set(devices.load_lengths().values()) | {round(value * 1000) for value in own}
    return sorted(lengths)


def by_layer(shapes, layer):
    return [xy for _, shape_layer, _, xy in shapes if shape_layer == layer]


def x_gap(a, b):
    """Clear space between two boxes across, negative where they overlap."""
    return max(b[0][0] - a[1][0], a[0][0] - b[1][0])


def encloses(outer, inner, margin):
    return (outer[0][0] <= inner[0][0] - margin and outer[0][1] <= inner[0][1] - margin
            and outer[1][0] >= inner[1][0] + margin and outer[1][1] >= inner[1][1] + margin)


CONTACT_PATTERNS = {
    1: [None, None],
    2: [None, 0, None],
    3: [None, None, None, None],
}


# ----------------------------------------------------------------------------
# Spacings named by the templates
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("length", lengths_under_test())
@pytest.mark.parametrize("device", templates.DEVICES)
@pytest.mark.parametrize("fingers", [1, 2, 3])
def test_template_spacings(device, length, fingers):
    width = 420
    shapes = templates.mos_shapes(device, fingers, width, length, CONTACT_PATTERNS[fingers])
    gates = sorted(by_layer(shapes, "poly"))
    contacts = by_layer(shapes, "licon1")
    diffusion = by_layer(shapes, "diff")[0]

    assert len(gates) == fingers
    for gate in gates:
        assert gate[1][0] - gate[0][0] == length
        assert gate[0][1] <= -rules.POLY_EXTEND_GATE and gate[1][1] >= width + rules.POLY_EXTEND_GATE
    for gap, (left, right) in enumerate(zip(gates, gates[1:]), 1):
        bare = CONTACT_PATTERNS[fingers][gap] == 0
        assert right[0][0] - left[0][0] == length + (210 if bare else 280)

    assert contacts
    for contact in contacts:
        assert min(abs(x_gap(contact, gate)) for gate in gates) >= 55
        assert all(x_gap(contact, gate) >= 55 for gate in gates)
        assert contact[0][0] - diffusion[0][0] >= rules.DIFF_ENCLOSE_LICON or \
            diffusion[1][0] - contact[1][0] >= rules.DIFF_ENCLOSE_LICON
        assert contact[0][1] - diffusion[0][1] >= rules.DIFF_ENCLOSE_LICON_END
        assert diffusion[1][1] - contact[1][1] >= rules.DIFF_ENCLOSE_LICON_END

    implant = "nsdm" if device.startswith("nfet") else "psdm"
    assert encloses(by_layer(shapes, implant)[0], diffusion, rules.IMPLANT_ENCLOSE_DIFF)
    assert not by_layer(shapes, "hvtp")


@pytest.mark.parametrize("length", lengths_under_test())
def test_lvtn_over_every_lvt_gate(length):
    shapes = templates.mos_shapes("nfet_01v8_lvt", 3, 500, length)
    lvtn = by_layer(shapes, "lvtn")
    assert len(lvtn) == 1
    for gate in by_layer(shapes, "poly"):
        channel = [[gate[0][0], 0], [gate[1][0], 500]]
        assert encloses(lvtn[0], channel, rules.LVTN_ENCLOSE_GATE)


def test_pfet_has_no_threshold_implant():
    shapes = templates.mos_shapes("pfet_01v8", 2, 520, 150)
    assert not by_layer(shapes, "lvtn") and not by_layer(shapes, "hvtp")


# ----------------------------------------------------------------------------
# Gate pitch
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("contacts, least", [([None, None, None], 450), ([None, 0, None], 380)])
def test_pitch_at_the_least_passes(contacts, least):
    gates = sorted(by_layer(templates.mos_shapes("nfet_01v8_lvt", 2, 420, 170, contacts, least), "poly"))
    assert gates[1][0][0] - gates[0][0][0] == least


@pytest.mark.parametrize("contacts, least", [([None, None, None], 450), ([None, 0, None], 380)])
def test_pitch_below_the_least_fails(contacts, least):
    with pytest.raises(templates.TemplateError, match=f"below the {least} nm"):
        templates.mos_shapes("nfet_01v8_lvt", 2, 420, 170, contacts, least - 10)


def test_pitch_off_the_grid_fails():
    with pytest.raises(templates.TemplateError, match="gate pitch 385 nm is off the grid"):
        templates.mos_shapes("nfet_01v8_lvt", 2, 420, 170, [None, 0, None], 385)


def test_wider_stack_pitch_spreads_the_gates():
    shapes = templates.mos_shapes("nfet_01v8_lvt", 2, 520, 170, [None, 0, None], 410)
    gates = sorted(by_layer(shapes, "poly"))
    contacts = sorted(by_layer(shapes, "licon1"))
    assert [gate[0][0] for gate in gates] == [400, 810]
    assert [contacts[0][0][0], contacts[-1][1][0]] == [175, 1205]
    assert by_layer(shapes, "lvtn")[0][0][0] == 220 and by_layer(shapes, "lvtn")[0][1][0] == 1160
    assert templates.footprint_columns(2, 170, 410) == 3
    assert templates.footprint_columns(2, 170, 420) == 4


# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------
def test_finger_columns_at_the_limit():
    assert templates.finger_columns(180) == 1
    assert templates.finger_columns(185) == 2
    assert templates.finger_columns(190) == 2


def test_footprint_grows_by_the_finger_columns():
    for fingers in range(1, 10):
        assert templates.footprint_columns(fingers + 1, 180) - templates.footprint_columns(fingers, 180) <= 1
        assert templates.footprint_columns(fingers + 1, 190) - templates.footprint_columns(fingers, 190) <= 2


@pytest.mark.parametrize("length", [150, 190, 500])
@pytest.mark.parametrize("fingers", [1, 2, 5])
def test_footprint_holds_the_diffusion(length, fingers):
    diffusion = by_layer(templates.mos_shapes("pfet_01v8", fingers, 420, length), "diff")[0]
    edge = templates.footprint_columns(fingers, length) * rules.SITE_WIDTH
    assert edge - diffusion[1][0] >= rules.DIFF_EDGE_MARGIN


# ----------------------------------------------------------------------------
# Bad parameters
# ----------------------------------------------------------------------------
def test_unknown_device_fails():
    with pytest.raises(templates.TemplateError, match="nokit_nfet"):
        templates.mos_shapes("nokit_nfet", 1, 420, 150)


def test_width_without_room_for_a_contact_fails():
    assert len(templates.contact_rows(290)) == 1
    with pytest.raises(templates.TemplateError, match="no diffusion contact"):
        templates.contact_rows(285)


def test_cut_column_starts_at_the_top():
    rows = templates.contact_rows(995, 2)
    assert rows[-1] + rules.LICON_SIZE // 2 == 995 - rules.DIFF_ENCLOSE_LICON_END
    assert len(templates.contact_rows(995)) == 3


@pytest.mark.parametrize("length", [152, 155])
def test_off_grid_length_fails(length):
    with pytest.raises(templates.TemplateError, match="off the grid"):
        templates.mos_shapes("pfet_01v8", 1, 420, length)


# ----------------------------------------------------------------------------
# Lengths file
# ----------------------------------------------------------------------------
def test_lengths_file_as_committed():
    lengths = devices.load_lengths()
    assert set(lengths) == {"nfet_01v8_lvt", "pfet_01v8"}


def test_missing_lengths_file_names_it(tmp_path):
    path = tmp_path / "devices.toml"
    with pytest.raises(devices.DeviceFileError, match=str(path)):
        devices.load_lengths(path)


@pytest.mark.parametrize("case, message", [
    ("devices_garbled.toml", "not valid TOML"),
    ("devices_no_pfet.toml", "no l_um for pfet_01v8"),
])
def test_garbled_lengths_file_names_it(case, message):
    path = CASES / case
    with pytest.raises(devices.DeviceFileError, match=f"{path}.*{message}"):
        devices.load_lengths(path)


@pytest.mark.parametrize("value, accepted", [(0.15, True), (0.16, True), (0.145, False), (0.155, False),
                                              (0.1525, False)])
def test_length_limits(tmp_path, value, accepted):
    path = tmp_path / "devices.toml"
    path.write_text(f"[nfet_01v8_lvt]\nl_um = {value}\n[pfet_01v8]\nl_um = 0.15\n")
    if accepted:
        assert devices.load_lengths(path)["nfet_01v8_lvt"] == round(value * 1000)
    else:
        with pytest.raises(devices.DeviceFileError, match=str(path)):
            devices.load_lengths(path)
