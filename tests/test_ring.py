# ----------------------------------------------------------------------------
# test_ring.py  inverter ring deck, output, figure and choice
# ----------------------------------------------------------------------------
import math

import pytest

from devices import ring

EDGES = {"nfet_01v8_lvt": {"l": [180, 250], "w": [1000]},
         "pfet_01v8":     {"l": [180, 250], "w": [550, 1000]}}
OUTPUT = """Note: Compatibility modes selected: hs a
first               =  1.123840e-04
ring measured
period = 1.090040e-04
energy = 2.329659e-15
"""


def figures(delay, energy, factor=300.0):
    return {"tt_027C_0v50": {"stage_delay_s": delay, "energy_j": energy},
            "ss_n40C_0v45": {"stage_delay_s": delay * factor, "energy_j": energy * 0.8}}


# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------
def test_candidates_keep_clear_of_the_edges():
    found = ring.candidates([170, 180, 190], EDGES)
    assert {inverter.nfet_length for inverter in found} == {170, 190}
    assert all(inverter.pfet_width not in (550, 1000) for inverter in found)
    assert len(found) == 2 * len(ring.PFET_WIDTHS_NM) * len(ring.PFET_FINGERS)


def test_no_candidate_fails():
    with pytest.raises(ring.RingError, match="no inverter"):
        ring.candidates([180], EDGES)


@pytest.mark.parametrize("nfet_length, fingers, columns", [(170, 1, 1), (170, 2, 2), (190, 1, 2), (190, 2, 2)])
def test_columns_take_the_longer_finger_or_the_fingers_side_by_side(nfet_length, fingers, columns):
    assert ring.Inverter(nfet_length, 420, 150, 520, fingers).columns == columns


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def test_stage_diffusion_by_hand():
    one, = [line for line in ring.stage_devices(ring.Inverter(170, 420, 150, 520, 1)) if line.startswith("xp")]
    assert "w=0.52  l=0.15  ad=0.1378  as=0.1378  pd=1.57  ps=1.57" in one
    lines = ring.stage_devices(ring.Inverter(170, 420, 150, 520, 2))
    assert lines[0].endswith("w=0.42  l=0.17  ad=0.1113  as=0.1113  pd=1.37  ps=1.37")
    assert [line.split()[0] for line in lines] == ["xn0", "xp0", "xp1"]
    assert lines[1].endswith("w=0.52  l=0.15  ad=0.0728  as=0.1378  pd=0.8  ps=1.57")


def test_render_fills_in_candidate_and_corner():
    text = ring.render(ring.BENCH.read_text(), ring.Inverter(190, 420, 150, 600, 2), ".include tt.spice",
                       27, 0.5, 4e-6)
    assert ".include tt.spice" in text and ".temp 27" in text
    assert ".param    corner_vdd    = 0.5" in text and ".csparam  run_length    = 4e-06" in text
    assert text.count("sky130_fd_pr__pfet_01v8 ") == 2 and "l=0.19" in text
    assert "l=0.17" not in text
    assert "let step = run_length/1000" in text
    finer = ring.render(ring.BENCH.read_text(), ring.Inverter(190, 420, 150, 600, 2), ".include tt.spice",
                        27, 0.5, 4e-6, 4000)
    assert "let step = run_length/4000" in finer and "run_length/1000" not in finer


def test_render_refuses_a_bench_without_its_step():
    text = ring.BENCH.read_text().replace("let step = run_length/1000", "let step = 1e-9")
    with pytest.raises(ring.RingError, match="0 places"):
        ring.render(text, ring.Inverter(170, 420, 150, 520, 1), ".include tt.spice", 27, 0.5, 4e-6)


def test_render_refuses_a_bench_without_devices():
    text = ring.BENCH.read_text().replace("xn0 ", "* xn0 ").replace("xp0 ", "* xp0 ")
    with pytest.raises(ring.RingError, match="0 places"):
        ring.render(text, ring.Inverter(170, 420, 150, 520, 1), ".include tt.spice", 27, 0.5, 4e-6)


def test_wiring_of_the_bench():
    wiring = ring.wiring(ring.BENCH.read_text())
    assert ("A", "Y") in wiring and all(value > 0 for value in wiring.values())


def test_wiring_refuses_a_garbled_capacitor():
    with pytest.raises(ring.RingError, match="not a number"):
        ring.wiring("Cw0 A VGND 4.1e-17x\n")
    with pytest.raises(ring.RingError, match="no wiring"):
        ring.wiring("xn0 Y A VGND VNB\n")


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def test_parse_and_stage_figures_by_hand():
    period, energy = ring.parse(OUTPUT)
    values = ring.stage_figures(period, energy)
    assert values["stage_delay_s"] == pytest.approx(1.090040e-04 / 10, rel=1e-12, abs=0)
    assert values["energy_j"] == pytest.approx(2.329659e-15 / 5, rel=1e-12, abs=0)


@pytest.mark.parametrize("old, new, message", [
    ("ring measured\n", "", "did not reach"),
    ("energy = 2.329659e-15\n", "", "printed no energy"),
    ("energy = 2.329659e-15", "energy = -2.3e-15", "not a positive number"),
    ("energy = 2.329659e-15", "energy = 2.3e-15x", "not a number"),
    ("period = 1.090040e-04\n", "period = 1.090040e-04\nperiod = 1.1e-04\n", "period printed twice"),
    ("first ", "Error: measure first failed\nfirst ", "reports a failure"),
])
def test_parse_refuses_a_damaged_run(old, new, message):
    with pytest.raises(ring.RingError, match=message):
        ring.parse(OUTPUT.replace(old, new, 1))


# ----------------------------------------------------------------------------
# Figure and choice
# ----------------------------------------------------------------------------
def test_figure_by_hand():
    inverter = ring.Inverter(190, 420, 150, 520, 1)
    value = ring.figure(inverter, figures(35e-9, 0.5e-15))
    assert value == pytest.approx(2 * math.sqrt(35 * 0.5 * 35 * 300 * 0.5 * 0.8))


def test_figure_refuses_a_corner_without_energy():
    with pytest.raises(ring.RingError, match="must be positive"):
        ring.figure(ring.Inverter(170, 420, 150, 520, 1), figures(35e-9, 0.0))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_choice_in_both_orders(order):
    fast = ring.Inverter(170, 420, 150, 520, 1)
    slow = ring.Inverter(160, 420, 150, 520, 1)
    results = [(fast, figures(34e-9, 0.5e-15)), (slow, figures(35e-9, 0.5e-15))]
    assert ring.choose(dict(results[index] for index in order)) == fast


def test_columns_outweigh_a_faster_stage():
    one = ring.Inverter(170, 420, 150, 520, 1)
    two = ring.Inverter(240, 420, 150, 520, 2)
    assert ring.choose({one: figures(34e-9, 0.5e-15), two: figures(20e-9, 0.7e-15)}) == one
    assert ring.choose({one: figures(34e-9, 0.5e-15), two: figures(12e-9, 0.7e-15)}) == two


def test_just_past_an_equal_figure_decides():
    first = ring.Inverter(170, 420, 150, 520, 1)
    second = ring.Inverter(170, 420, 150, 545, 1)
    results = {first: figures(34e-9, 0.5e-15), second: figures(34e-9, 0.5e-15)}
    with pytest.raises(ring.RingError, match="undecided"):
        ring.choose(results)
    results[second] = figures(34e-9, math.nextafter(0.5e-15, 0))
    assert ring.choose(results) == second


@pytest.mark.parametrize("results, message", [
    ({}, "no candidate"),
    ({ring.Inverter(170, 420, 150, 520, 1): figures(34e-9, 0.5e-15),
      ring.Inverter(160, 420, 150, 520, 1): {"tt_027C_0v50": {"stage_delay_s": 35e-9, "energy_j": 0.5e-15}}},
     "same corners"),
])
def test_choice_refuses_empty_or_uneven_results(results, message):
    with pytest.raises(ring.RingError, match=message):
        ring.choose(results)
