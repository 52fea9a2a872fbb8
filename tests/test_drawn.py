# ----------------------------------------------------------------------------
# test_drawn.py  drawn-size sweeps: points, deck, output and edges
# ----------------------------------------------------------------------------
import pytest

from devices import drawn

EDGES = {"nfet_01v8_lvt": {"l": [180, 250, 500], "w": [1000, 3000]},
         "pfet_01v8":     {"l": [180, 250, 500], "w": [550, 1000, 3000]}}


def output(edges=EDGES, scale=1.0, skip=None, extra=""):
    """ngspice output of a session in which every current follows its size."""
    lines = ["Note: Compatibility modes selected: hs a"]
    for device in drawn.DEVICES:
        for length, width in drawn.sizes(edges):
            for state in ("on", "off"):
                name = drawn.instance(device, state, length, width)
                current = scale * width * 1e-12 * (1000 if state == "on" else 1) / length
                values = [("id", current)] + ([("vth", 0.6)] if state == "on" else [])
                for value, number in values:
                    if (name, value) == skip:
                        continue
                    lines.append(f"@m.{name}.msky130_fd_pr__{device}[{value}] = {number:.6e}")
    lines += [extra, drawn.DONE]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Points and deck
# ----------------------------------------------------------------------------
def test_length_points_cross_each_edge_in_the_span():
    assert drawn.length_points(EDGES) == [150, 160, 170, 179, 180, 181, 190, 200, 210, 220, 230, 240,
                                          249, 250, 251]


def test_width_points_cross_each_edge_in_the_span():
    assert drawn.width_points(EDGES) == [420, 450, 500, 549, 550, 551, 600, 700, 800, 900, 999, 1000, 1001]


def test_deck_writes_each_size_on_its_instance_line():
    deck = drawn.deck(".include models.spice", -40, 0.45, EDGES)
    assert "xnfet_on_l179_w420  supply  supply  0  0  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.179" in deck
    assert "xpfet_off_l150_w551  0  supply  supply  supply  sky130_fd_pr__pfet_01v8  w=0.551  l=0.15" in deck
    assert "alterparam" not in deck
    assert deck.count("xnfet_on_l150_w420 ") == 1
    assert ".temp -40" in deck and "vsupply  supply  0  0.45" in deck


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def test_parse_reads_every_point():
    result = drawn.parse(output(), EDGES)
    row = result["nfet_01v8_lvt"][170, 420]
    assert row["on"] == pytest.approx(420e-9 / 170, rel=1e-6, abs=0)
    assert row["off"] == pytest.approx(420e-12 / 170, rel=1e-6, abs=0)
    assert row["vth"] == 0.6
    assert len(result["pfet_01v8"]) == len(drawn.points(EDGES)) - 1 == len(drawn.sizes(EDGES))


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace(drawn.DONE, ""), "did not reach"),
    (lambda text: text + drawn.DONE + "\n", "printed twice"),
    (lambda text: text.replace("[id] = 2.470588e-09", "[id] = 2.47x", 1), "is not a number"),
    (lambda text: text.replace("[id] = 2.470588e-09", "[id] = nan", 1), "is not finite"),
    (lambda text: text.replace("[id] = 2.470588e-09", "[id]  2.470588e-09", 1), "unparsed value line"),
    (lambda text: "Error: no such vector\n" + text, "ngspice reports an error"),
])
def test_parse_refuses_a_damaged_session(damage, message):
    text = output()
    assert "[id] = 2.470588e-09" in text
    with pytest.raises(drawn.DrawnError, match=message):
        drawn.parse(damage(text), EDGES)


def test_parse_refuses_a_missing_value():
    with pytest.raises(drawn.DrawnError, match="1 values missing"):
        drawn.parse(output(skip=("xpfet_on_l250_w420", "vth")), EDGES)


def test_parse_refuses_an_unknown_or_repeated_point():
    line = "@m.xnfet_on_l175_w420.msky130_fd_pr__nfet_01v8_lvt[id] = 1e-9"
    with pytest.raises(drawn.DrawnError, match="no point xnfet_on_l175_w420"):
        drawn.parse(output(extra=line), EDGES)
    line = "@m.xnfet_on_l170_w420.msky130_fd_pr__nfet_01v8_lvt[id] = 1e-9"
    with pytest.raises(drawn.DrawnError, match="printed twice"):
        drawn.parse(output(extra=line), EDGES)


def test_parse_refuses_an_off_current_at_the_on_current():
    text = output().replace("@m.xnfet_off_l170_w420.msky130_fd_pr__nfet_01v8_lvt[id] = 2.470588e-12",
                            "@m.xnfet_off_l170_w420.msky130_fd_pr__nfet_01v8_lvt[id] = 2.470588e-09")
    with pytest.raises(drawn.DrawnError, match="is not below on-current"):
        drawn.parse(text, EDGES)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def test_edge_rows_read_both_sides_of_each_edge():
    sweeps = {"kit": drawn.parse(output(), EDGES), "none": drawn.parse(output(scale=2.0), EDGES)}
    rows = drawn.edge_rows(sweeps, EDGES)
    assert [(row["device"], row["dimension"], row["edge_nm"]) for row in rows] == [
        ("nfet_01v8_lvt", "l", 180), ("nfet_01v8_lvt", "l", 250), ("nfet_01v8_lvt", "w", 1000),
        ("pfet_01v8", "l", 180), ("pfet_01v8", "l", 250), ("pfet_01v8", "w", 550), ("pfet_01v8", "w", 1000)]
    below, at, above = rows[0]["currents"]["kit"]
    assert (below, at, above) == pytest.approx((420e-9 / 179, 420e-9 / 180, 420e-9 / 181), rel=1e-6, abs=0)
    assert rows[0]["currents"]["none"][0] == pytest.approx(2 * below, rel=1e-6, abs=0)
    below, _, above = rows[5]["currents"]["kit"]
    assert (below, above) == pytest.approx((549e-9 / 150, 551e-9 / 150), rel=1e-6, abs=0)


@pytest.mark.parametrize("currents, expected", [((1.0, 1.2, 1.5), 0.5), ((1.5, 1.2, 1.0), -1 / 3)])
def test_step_keeps_its_sense(currents, expected):
    assert drawn.step(currents) == pytest.approx(expected)


def test_allowed_lengths_leave_out_the_edges():
    assert drawn.allowed_lengths(EDGES, "nfet_01v8_lvt") == [150, 160, 170, 190, 200, 210, 220, 230, 240]
