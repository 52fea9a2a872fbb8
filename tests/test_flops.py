# ----------------------------------------------------------------------------
# test_flops.py  figure rules of the flop topology study
# ----------------------------------------------------------------------------
import math
import pathlib
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "studies" / "flops"))

import benches                                  # noqa: E402
import candidates                               # noqa: E402
import figures                                  # noqa: E402
import run                                      # noqa: E402
import study                                    # noqa: E402
from benches import BenchError                  # noqa: E402
from candidates import CandidateError, Device   # noqa: E402
from figures import FigureError                 # noqa: E402
from seam.characterise.constraint import Sample              # noqa: E402


# ----------------------------------------------------------------------------
# Write margin
# ----------------------------------------------------------------------------
class Latch:
    """Writes pass while the feedback factor stays at or below limit."""

    def __init__(self, limit):
        self.limit = limit
        self.factors = []

    def __call__(self, factor):
        self.factors.append(factor)
        return factor <= self.limit


@pytest.mark.parametrize("limit", [1.0, 1.7, 3.36, 5.0, 37.9])
def test_write_margin_brackets_the_limit_within_the_ratio(limit):
    latch = Latch(limit)
    margin = figures.write_margin(latch, cap=64, ratio=1.2)
    assert margin.passing <= limit < margin.failing
    assert margin.failing / margin.passing <= 1.2
    assert len(margin.runs) == len(latch.factors)


def test_write_margin_stops_splitting_just_inside_the_ratio():
    margin = figures.write_margin(Latch(1.5), cap=64, ratio=2 ** 0.5 + 1e-9)
    assert (margin.passing, margin.failing) == (pytest.approx(2 ** 0.5), 2.0)
    margin = figures.write_margin(Latch(1.5), cap=64, ratio=2 ** 0.5 - 1e-9)
    assert margin.failing / margin.passing < 2 ** 0.5


def test_write_margin_reports_no_failure_where_the_cap_passes():
    margin = figures.write_margin(Latch(64.0), cap=64)
    assert (margin.passing, margin.failing) == (64.0, None)
    assert [factor for factor, _ in margin.runs] == [1, 2, 4, 8, 16, 32, 64]


def test_write_margin_fails_just_past_the_cap():
    margin = figures.write_margin(Latch(63.99), cap=64)
    assert margin.failing is not None and margin.failing <= 64
    assert margin.passing <= 63.99


def test_write_margin_is_none_where_the_drawn_size_fails():
    margin = figures.write_margin(Latch(0.99))
    assert (margin.passing, margin.failing, margin.runs) == (None, 1.0, ((1.0, False),))


@pytest.mark.parametrize("answer", [None, "pass", 0])
def test_write_margin_refuses_an_answer_that_is_not_a_pass_or_a_fail(answer):
    with pytest.raises(FigureError, match=r"not a pass or a fail"):
        figures.write_margin(lambda factor: answer)


@pytest.mark.parametrize("cap, ratio", [(1.0, 1.2), (float("nan"), 1.2), (64, 1.0), (64, "1.2")])
def test_write_margin_refuses_bad_settings(cap, ratio):
    with pytest.raises(FigureError):
        figures.write_margin(Latch(4), cap=cap, ratio=ratio)


# ----------------------------------------------------------------------------
# Period scaling
# ----------------------------------------------------------------------------
def test_period_scale_takes_the_device_that_slows_most_in_either_order():
    slow_pfet = {"nfet": {0.45: 2.0, 0.3: 1.0}, "pfet": {0.45: 4.0, 0.3: 0.5}}
    slow_nfet = {"nfet": {0.45: 4.0, 0.3: 0.5}, "pfet": {0.45: 2.0, 0.3: 1.0}}
    expected = (0.3 / 0.45) * 8.0
    assert figures.period_scale(0.3, slow_pfet, 0.45) == pytest.approx(expected)
    assert figures.period_scale(0.3, slow_nfet, 0.45) == pytest.approx(expected)


def test_period_scale_is_one_at_the_reference():
    currents = {"nfet": {0.45: 2e-10}, "pfet": {0.45: 1e-10}}
    assert figures.period_scale(0.45, currents, 0.45) == 1.0


@pytest.mark.parametrize("currents, message", [
    ({}, "no device currents"),
    ({"pfet": {0.45: 1e-10}}, r"pfet: no on-current at VDD 0.3"),
    ({"pfet": {0.45: 1e-10, 0.3: 0.0}}, "not a positive number"),
    ({"pfet": {0.45: 1e-10, 0.3: -1e-12}}, "not a positive number"),
    ({"pfet": {0.45: 1e-10, 0.3: "1e-12"}}, "not a positive number"),
    ({"pfet": {0.45: math.nan, 0.3: 1e-12}}, "not a positive number"),
])
def test_period_scale_refuses_missing_or_garbled_currents(currents, message):
    with pytest.raises(FigureError, match=message):
        figures.period_scale(0.3, currents, 0.45)


# ----------------------------------------------------------------------------
# Pin capacitance and the hand calculation
# ----------------------------------------------------------------------------
def test_edge_charge_integrates_a_pulse_of_current():
    time = np.linspace(0, 10e-6, 101)
    current = np.where((time >= 2e-6) & (time <= 4e-6), -1e-9, 0.0)
    assert figures.edge_charge(time, current, 1e-6, 5e-6) == pytest.approx(-2e-15, rel=0.06, abs=0)


@pytest.mark.parametrize("start, stop", [(-1e-6, 5e-6), (1e-6, 11e-6), (5e-6, 5e-6)])
def test_edge_charge_refuses_a_window_outside_the_run(start, stop):
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(FigureError, match="outside the run"):
        figures.edge_charge(time, np.zeros(11), start, stop)


def test_edge_charge_refuses_a_garbled_waveform():
    time = np.linspace(0, 10e-6, 11)
    current = np.zeros(11)
    current[4] = np.nan
    with pytest.raises(FigureError, match="not finite"):
        figures.edge_charge(time, current, 0, 5e-6)
    with pytest.raises(FigureError, match="11 times and 10 currents"):
        figures.edge_charge(time, np.zeros(10), 0, 5e-6)


@pytest.mark.parametrize("charges", [{"fall": 6e-16, "rise": -7e-16}, {"fall": -7e-16, "rise": 6e-16}])
def test_pin_capacitance_takes_the_larger_edge_in_either_order(charges):
    assert figures.pin_capacitance(charges, 0.45) == pytest.approx(7e-16 / 0.45, rel=1e-6, abs=0)


@pytest.mark.parametrize("charges, vdd, message", [
    ({}, 0.45, "no edge charge"),
    ({"rise": None}, 0.45, "edge rise has charge None"),
    ({"rise": float("inf")}, 0.45, "edge rise has charge inf"),
    ({"rise": 1e-16}, 0.0, "not a positive number"),
])
def test_pin_capacitance_refuses_missing_or_garbled_charge(charges, vdd, message):
    with pytest.raises(FigureError, match=message):
        figures.pin_capacitance(charges, vdd)


@pytest.mark.parametrize("measured, expected, inside", [
    (1.4999e-15, 1e-15, True), (1.5001e-15, 1e-15, False),
    (1e-15, 1.4999e-15, True), (1e-15, 1.5001e-15, False),
])
def test_within_factor_holds_both_orders_at_the_limit(measured, expected, inside):
    assert figures.within_factor(measured, expected, 1.5) is inside


@pytest.mark.parametrize("measured, expected", [(0.0, 1e-15), (1e-15, -1e-15), (None, 1e-15)])
def test_within_factor_refuses_values_that_are_not_positive(measured, expected):
    with pytest.raises(FigureError, match="not a positive number"):
        figures.within_factor(measured, expected, 1.5)


def test_gate_capacitance_sums_every_probe():
    text = (CASES / "flops_gate_output.txt").read_text()
    probes = [line.split()[1] for line in text.splitlines() if line.startswith("cap ")]
    assert benches.read_gate_capacitance(text, probes) == pytest.approx(9.85e-16, rel=1e-6, abs=0)


@pytest.mark.parametrize("case, message", [
    ("flops_gate_missing.txt", r"no capacitance printed for .*xclkinvp_0.*cgso"),
    ("flops_gate_twice.txt", r"printed twice"),
    ("flops_gate_garbled.txt", r"'5.17E-1x', not a number"),
    ("flops_gate_negative.txt", r"not all positive"),
])
def test_gate_capacitance_refuses_a_damaged_output(case, message):
    probes = [line.split()[1] for line in (CASES / "flops_gate_output.txt").read_text().splitlines()
              if line.startswith("cap ")]
    with pytest.raises(BenchError, match=message):
        benches.read_gate_capacitance((CASES / case).read_text(), probes)


def test_gate_capacitance_refuses_a_probe_the_deck_does_not_hold():
    text = (CASES / "flops_gate_output.txt").read_text()
    probes = [line.split()[1] for line in text.splitlines() if line.startswith("cap ")][:-1]
    with pytest.raises(BenchError, match="does not probe"):
        benches.read_gate_capacitance(text, probes)


def test_gate_deck_probes_each_finger_on_the_pin():
    _, devices = candidates.candidate("nfet")
    text, probes = benches.gate_deck(devices, "CLK", "models.spice", "gmin=1e-18", -40, 0.45,
                                     candidates.LENGTH, candidates.fingers)
    # Inverter (one nfet and one pfet finger) and two stacks of three 0.52 um fingers
    assert len(probes) == 3 * (2 + 6)
    assert "Vgate gate 0 0.225" in text
    with pytest.raises(BenchError, match="no device is gated by SCK"):
        benches.gate_deck(devices, "SCK", "models.spice", "", -40, 0.45,
                          candidates.LENGTH, candidates.fingers)


# ----------------------------------------------------------------------------
# Picks over cases and samples
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values", [(3.0, 5.0), (5.0, 3.0)])
def test_largest_and_least_in_either_order(values):
    entries = [{"seed": seed, "value": value} for seed, value in zip((1, 2), values)]
    assert figures.largest(entries, "value")["value"] == 5.0
    assert figures.least(entries, "value")["value"] == 3.0


def test_a_tie_goes_to_the_first_listed():
    entries = [{"seed": 1, "value": 2.0}, {"seed": 2, "value": 2.0}]
    assert figures.largest(entries, "value")["seed"] == 1
    assert figures.least(entries, "value")["seed"] == 1


@pytest.mark.parametrize("entries, message", [
    ([], "no entry"),
    ([{"seed": 4}], r"entry 4 has value = None"),
    ([{"seed": 5, "value": float("nan")}], r"entry 5 has value = nan"),
    ([{"seed": 6, "value": "2"}], r"entry 6 has value = '2'"),
])
def test_picks_refuse_missing_or_garbled_entries(entries, message):
    with pytest.raises(FigureError, match=message):
        figures.largest(entries, "value")
    with pytest.raises(FigureError, match=message):
        figures.least(entries, "value")


@pytest.mark.parametrize("values", [(3.0, 5.0), (5.0, 3.0)])
def test_worst_sample_in_either_order(values):
    entries = [{"seed": seed, "value": value} for seed, value in zip((1, 2), values)]
    assert figures.worst(entries, "value")["value"] == 5.0
    assert figures.worst(entries, "value", largest=False)["value"] == 3.0


@pytest.mark.parametrize("first", [True, False])
def test_a_sample_without_a_figure_is_the_worst_wherever_it_is_listed(first):
    failed = {"seed": 8, "value": None, "error": "Q is wrong at the long offset"}
    entries = [{"seed": 1, "value": 5.0}, {"seed": 2, "value": 9.0}]
    entries = [failed] + entries if first else entries + [failed]
    assert figures.worst(entries, "value")["seed"] == 8
    assert figures.worst(entries, "value", largest=False)["seed"] == 8


@pytest.mark.parametrize("entries, message", [
    ([], "no entry"),
    ([{"seed": 3, "value": None}], "entry 3 has no value and no error"),
    ([{"seed": 3, "value": None, "error": " "}], "entry 3 has no value and no error"),
    ([{"seed": 4, "value": "fast"}], r"entry 4 has value = 'fast'"),
])
def test_worst_sample_refuses_missing_or_garbled_entries(entries, message):
    with pytest.raises(FigureError, match=message):
        figures.worst(entries, "value")


def case_entry(name, setup, clock_to_q, stored):
    return {"name": name, "setup": setup, "clock_to_q": clock_to_q, "stored_after": stored}


@pytest.mark.parametrize("sce", [(70e-6, 90e-6, 50e-6, 60e-6), (50e-6, 60e-6, 70e-6, 90e-6)])
def test_setup_of_scan_enable_is_the_largest_over_both_pairs_and_edges(sce):
    cases = [case_entry("D rise", 40e-6, 80e-6, 1), case_entry("D fall", 60e-6, 85e-6, 0)]
    cases += [case_entry(case.name, value, 80e-6, case.stored_after)
              for case, value in zip(study.benches.SETUP_CASES[2:], sce)]
    result = study.setup_figures(cases)
    assert result["setup_sce"]["value"] == 90e-6
    assert result["setup_d"] == {"value": 60e-6, "case": "D fall", "error": None}
    assert result["clock_to_q_rise"]["value"] == 80e-6
    assert result["clock_to_q_fall"]["value"] == 85e-6


def test_a_case_that_never_captures_is_the_setup_of_its_pin():
    cases = [case_entry("D rise", 40e-6, 80e-6, 1), case_entry("D fall", 60e-6, 85e-6, 0)]
    cases += [case_entry(case.name, 50e-6, 80e-6, case.stored_after)
              for case in study.benches.SETUP_CASES[2:]]
    cases[3] = dict(cases[3], setup=None, clock_to_q=None, error="Q is wrong at the long offset")
    result = study.setup_figures(cases)
    assert result["setup_sce"] == {"value": None, "case": cases[3]["name"],
                                   "error": "Q is wrong at the long offset"}
    assert result["clock_to_q_rise"]["value"] == 80e-6
    assert result["setup_d"]["value"] == 60e-6


def test_setup_cases_cover_both_scan_pairs_in_both_directions():
    pairs = {(case.before["SCE"], case.before["D"], case.before["SCD"])
             for case in benches.SETUP_CASES if case.pin == "SCE"}
    assert pairs == {(0, 1, 0), (0, 0, 1), (1, 1, 0), (1, 0, 1)}
    for case in benches.SETUP_CASES:
        assert case.stored_before != case.stored_after


@pytest.mark.parametrize("nominal, upper, lower", [
    (100e-6, 110e-6, 90e-6), (-100e-6, -90e-6, -110e-6), (0.0, 50e-12, -50e-12)])
def test_bracket_sits_either_side_of_the_nominal_boundary(nominal, upper, lower):
    high, low = figures.bracket(nominal, 0.10, 50e-12)
    assert (high, low) == (pytest.approx(upper), pytest.approx(lower))


@pytest.mark.parametrize("nominal, share, floor", [(None, 0.1, 1e-12), (1e-6, 0.0, 1e-12),
                                                   (1e-6, 0.1, -1.0)])
def test_bracket_refuses_garbled_settings(nominal, share, floor):
    with pytest.raises(FigureError):
        figures.bracket(nominal, share, floor)


# ----------------------------------------------------------------------------
# Reading Q
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("value, expected, right", [
    (0.4049, 1, False), (0.4051, 1, True), (0.0449, 0, True), (0.0451, 0, False)])
def test_q_is_right_only_within_a_tenth_of_vdd_of_its_rail(value, expected, right):
    assert benches.right(value, expected, 0.45) is right


def test_q_reading_refuses_an_expected_value_that_is_not_a_bit():
    with pytest.raises(BenchError, match="neither 0 nor 1"):
        benches.right(0.45, 2, 0.45)


def test_sequence_meets_every_pattern_from_both_stored_values():
    patterns = benches.sequence()
    assert len(patterns) == 17
    assert patterns[0] == (0, 0, 0)
    assert len(benches.coverage(patterns)) == 16


def test_counted_capture_deck_reads_every_cycle():
    patterns = benches.sequence()
    timing = benches.Timing(1e-3, 20e-6, 6e-15)
    text, stop = benches.capture_deck("flop", "flop.spice", "models.spice", "gmin=1e-18", -40,
                                      timing, 0.3, patterns, counted=True)
    assert text.count("meas tran q") == len(patterns)
    assert "echo errors = $&errors" in text
    assert f"abs(q1 - 0) gt 0.03" in text
    assert stop == pytest.approx(len(patterns) - 1 + 0.5 + 0.95 + 0.02)


SETUP = benches.SETUP_CASES[0]
PERIOD = 1e-3
TIMING = benches.Timing(PERIOD, 20e-6, 6e-15)


def setup_waves(q_before, q_after, switch_at):
    time = np.linspace(0, 1.97 * PERIOD, 1971)
    clock = np.where((time % PERIOD) >= PERIOD / 2, 0.45, 0.0)
    q = np.where(time < switch_at, q_before, q_after)
    return {"time": time, "clk": clock, "q": q}


def test_setup_reading_gives_clock_to_q_of_a_captured_edge():
    sample = run.setup_reading(setup_waves(0.0, 0.45, 1.6 * PERIOD), TIMING, 0.45, SETUP, "case")
    assert sample.q_right
    assert sample.clock_to_q == pytest.approx(0.1 * PERIOD, rel=0.01)


def test_setup_reading_counts_a_missed_capture_as_a_result():
    sample = run.setup_reading(setup_waves(0.0, 0.0, 1.6 * PERIOD), TIMING, 0.45, SETUP, "case")
    assert sample == Sample(False, None)


def test_setup_reading_refuses_a_wrong_stored_value():
    with pytest.raises(BenchError, match=r"before the tested edge, not the stored 0"):
        run.setup_reading(setup_waves(0.45, 0.45, 0.0), TIMING, 0.45, SETUP, "case")


def test_setup_reading_refuses_q_that_never_crosses_after_the_edge():
    waves = setup_waves(0.0, 0.45, 1.47 * PERIOD)
    with pytest.raises(BenchError, match="does not rise after the edge"):
        run.setup_reading(waves, TIMING, 0.45, SETUP, "case")


# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------
def test_width_estimate_of_the_drawn_inverter_and_nand():
    inverter = candidates.inverter("inv", "A", "Y", n=0.425)
    assert candidates.width_sites(inverter) == 3
    nand = [Device("n0", "n", "Y", "A", "s", 0.52, "nand"), Device("n1", "n", "s", "B", "VGND", 0.52, "nand"),
            Device("p0", "p", "Y", "A", "VPWR", 0.48, "nand"), Device("p1", "p", "Y", "B", "VPWR", 0.48, "nand")]
    assert candidates.width_sites(nand) == 4


def test_a_wide_device_takes_several_fingers():
    assert candidates.fingers(Device("n", "n", "Y", "A", "VGND", 0.52, "s")) == 1
    assert candidates.fingers(Device("n", "n", "Y", "A", "VGND", 0.53, "s")) == 2
    assert candidates.fingers(Device("p", "p", "Y", "A", "VPWR", 0.995, "s")) == 1
    assert candidates.fingers(Device("p", "p", "Y", "A", "VPWR", 0.996, "s")) == 2
    assert candidates.fingers(Device("p", "p", "Y", "A", "VPWR", 1.56, "s", False, 3)) == 3
    assert candidates.finger_width(Device("p", "p", "Y", "A", "VPWR", 1.56, "s", False, 3)) == 0.52


# Shared edges in nm, made up for the checks below; the kit has no pfet edge at 700 nm.
EDGES = {"nfet_01v8_lvt": {"l": [180, 250], "w": [1000]},
         "pfet_01v8":     {"l": [180, 250], "w": [550, 700, 1000]}}


def test_candidates_refuse_a_finger_below_the_least_width():
    devices = candidates.inverter("inv", "A", "Y", n=0.419)
    with pytest.raises(CandidateError, match="below the least finger"):
        candidates.check(devices, "cell", EDGES)
    candidates.check(candidates.inverter("inv", "A", "Y", n=0.42), "cell", EDGES)


def test_candidates_refuse_a_finger_above_the_largest_width():
    wide = [Device("p", "p", "Y", "A", "VPWR", 0.996, "s", False, 1)]
    with pytest.raises(CandidateError, match="above the largest finger of 0.995 um"):
        candidates.check(wide, "cell", EDGES)
    candidates.check([Device("p", "p", "Y", "A", "VPWR", 0.995, "s", False, 1)], "cell", EDGES)


@pytest.mark.parametrize("count", [0, -1, 1.5, True])
def test_candidates_refuse_a_garbled_finger_count(count):
    devices = [Device("p", "p", "Y", "A", "VPWR", 1.04, "s", False, count)]
    with pytest.raises(CandidateError, match="fingers"):
        candidates.check(devices, "cell", EDGES)


@pytest.mark.parametrize("width, clear", [
    (0.547, True), (0.548, False), (0.55, False), (0.552, False), (0.553, True),
    (0.697, True), (0.698, False), (0.702, False), (0.703, True),
])
def test_candidates_keep_pfet_fingers_three_nanometres_off_a_shared_edge(width, clear):
    devices = [Device("p", "p", "Y", "A", "VPWR", width * 2, "s", False, 2)]
    if clear:
        candidates.check(devices, "cell", EDGES)
    else:
        with pytest.raises(CandidateError, match="within 3 nm of an edge two pfet_01v8 bins share"):
            candidates.check(devices, "cell", EDGES)


@pytest.mark.parametrize("length, clear", [(0.177, True), (0.178, False), (0.182, False),
                                           (0.183, True)])
def test_candidates_keep_the_nfet_length_three_nanometres_off_a_shared_edge(monkeypatch, length,
                                                                           clear):
    monkeypatch.setitem(candidates.LENGTH, "n", length)
    devices = [Device("n", "n", "Y", "A", "VGND", 0.42, "s")]
    if clear:
        candidates.check(devices, "cell", EDGES)
    else:
        with pytest.raises(CandidateError, match="of an edge two nfet_01v8_lvt bins share"):
            candidates.check(devices, "cell", EDGES)


def test_candidates_refuse_edges_without_the_device():
    edges = {"nfet_01v8_lvt": EDGES["nfet_01v8_lvt"]}
    with pytest.raises(CandidateError, match="pfet_01v8 is not a library device"):
        candidates.check(candidates.inverter("inv", "A", "Y"), "cell", edges)


def test_candidates_refuse_a_stack_of_three():
    devices = [Device("a", "n", "Y", "A", "s1", 0.52, "s"), Device("b", "n", "s1", "B", "s2", 0.52, "s"),
               Device("c", "n", "s2", "C", "VGND", 0.52, "s")]
    with pytest.raises(CandidateError, match="stack of three"):
        candidates.check(devices, "cell", EDGES)


def test_every_candidate_passes_its_own_checks():
    assert sorted(candidates.CANDIDATES) == ["nfet", "pfet", "tg"]
    for key in candidates.CANDIDATES:
        for _, sizing in candidates.SIZINGS[key]:
            candidates.candidate(key, sizing)
    with pytest.raises(CandidateError, match="unknown candidate 'nokit'"):
        candidates.candidate("nokit")


def test_every_netlist_of_the_study_is_off_the_kit_bin_edges(tmp_path):
    paths = []
    for key in candidates.CANDIDATES:
        for index, (_, sizing) in enumerate(candidates.SIZINGS[key]):
            name, devices = candidates.candidate(key, sizing)
            paths.append(tmp_path / f"{name}_{index}.spice")
            paths[-1].write_text(candidates.subcircuit(name, devices, {"Q": 1e-16}))
    paths.append(tmp_path / "drive.sp")
    paths[-1].write_text(benches.drive_deck("models.spice", "gmin=1e-18", -40, 0.45,
                                            candidates.LENGTH, candidates.INVERTER))
    assert study.bin_check(paths) == [path.name for path in paths]


def test_bin_check_refuses_a_netlist_on_an_edge_or_without_devices(tmp_path):
    edge = tmp_path / "edge.spice"
    edge.write_text("X1 y a vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15\n")
    with pytest.raises(study.StudyError, match=r"edge.spice: X1: pfet_01v8 W = 1000 nm .* \(1 in all\)"):
        study.bin_check([edge])
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(study.StudyError, match="no library device found"):
        study.bin_check([empty])
    with pytest.raises(study.StudyError, match="cannot be read"):
        study.bin_check([tmp_path / "absent.spice"])


def test_inverters_take_the_drive_1_widths_of_the_device_file():
    table = tomllib.loads((ROOT / "tech" / "devices.toml").read_text())
    nfet, pfet = candidates.inverter("inv", "A", "Y")
    assert nfet.width == table["nfet_01v8_lvt"]["w_um"]
    assert pfet.width == table["pfet_01v8"]["w_um"]
    text = benches.drive_deck("models.spice", "gmin=1e-18", -40, 0.45, candidates.LENGTH,
                              candidates.INVERTER)
    assert (f"w={table['pfet_01v8']['w_um']:g} l={table['pfet_01v8']['l_um']:g}") in text
    assert (f"w={table['nfet_01v8_lvt']['w_um']:g} l={table['nfet_01v8_lvt']['l_um']:g}") in text


def test_pfet_written_latch_takes_clk_in_the_master_and_clk_b_in_the_slave():
    _, devices = candidates.candidate("pfet")
    stacks = [device for device in devices if device.stage[1:] in ("wh", "wl")]
    assert {device.kind for device in stacks} == {"p"}
    assert {device.gate for device in stacks if device.stage.startswith("m")} >= {"CLK"}
    assert {device.gate for device in stacks if device.stage.startswith("s")} >= {"clk_b"}
    keepers = [device for device in devices if device.feedback]
    assert [(device.kind, device.width) for device in keepers] == [("n", 0.42)] * 4


def test_wiring_estimate_per_node():
    unit = {"output": 2e-16, "input": 3e-16, "stack": 1e-17}
    _, devices = candidates.candidate("tg")
    wiring = candidates.wiring(devices, unit)
    # master: TG, feedback tristate and inverter input (four diffusion ends, two gates)
    assert wiring["master"] == pytest.approx(2 * 2e-16 + 1 * 3e-16, rel=1e-6, abs=0)
    assert wiring["mfb_n"] == pytest.approx(1e-17, rel=1e-6, abs=0)
    assert wiring["CLK"] == pytest.approx(3e-16, rel=1e-6, abs=0)
    assert "VGND" not in wiring


def test_net_capacitance_sums_every_capacitor_on_the_net():
    path = CASES / "flops_extracted_cell.spice"
    assert candidates.net_capacitance(path, "Y") == pytest.approx(5e-17, rel=1e-6, abs=0)
    assert candidates.net_capacitance(path, "A") == pytest.approx(1.2e-16, rel=1e-6, abs=0)


@pytest.mark.parametrize("case, net, message", [
    ("flops_extracted_garbled.spice", "Y", r"value '3f-17x' is not a number"),
    ("flops_extracted_short_line.spice", "Y", r"is not name, two nets, value"),
    ("flops_extracted_cell.spice", "Z", r"no capacitance on net Z"),
    ("flops_extracted_absent.spice", "Y", r"not found"),
])
def test_net_capacitance_refuses_missing_or_garbled_netlists(case, net, message):
    with pytest.raises(CandidateError, match=message):
        candidates.net_capacitance(CASES / case, net)


def test_subcircuit_keeps_widths_literal_and_scales_feedback_by_multiplier():
    _, devices = candidates.candidate("nfet")
    text = candidates.subcircuit("flop", devices, {"Q": 1e-16})
    keeper = [line for line in text.splitlines() if line.startswith("Xmkeepp ")][0]
    assert " w=0.42 " in keeper and "m={1*feedback}" in keeper and "mult={1*feedback}" in keeper
    stack = [line for line in text.splitlines() if line.startswith("Xmwla ")][0]
    assert " w=0.52 " in stack and " m=3 " in stack
    assert "{" not in stack.split(" w=")[1].split()[0]


def test_subcircuit_draws_pfet_stacks_in_their_given_fingers():
    _, devices = candidates.candidate("pfet")
    text = candidates.subcircuit("flop", devices, {"Q": 1e-16})
    stack = [line for line in text.splitlines() if line.startswith("Xmwha ")][0]
    assert stack.split()[1:4] == ["master", "CLK", "mwh_s"]
    assert " w=0.52 " in stack and " m=5 " in stack and " l=0.15 " in stack
    keeper = [line for line in text.splitlines() if line.startswith("Xmkeepn ")][0]
    assert " w=0.42 " in keeper and "m={1*feedback}" in keeper


# ----------------------------------------------------------------------------
# Results file
# ----------------------------------------------------------------------------
def test_results_file_reads_a_whole_case():
    results = figures.read_results(CASES / "flops_results_good.json")
    assert results["choice"] == "tg"


def test_results_file_takes_a_lowest_vdd_that_its_search_could_not_give():
    results = figures.read_results(CASES / "flops_results_search_error.json")
    assert results["candidates"]["nfet"]["worst"]["lowest_vdd"]["value"] is None


@pytest.mark.parametrize("case, message", [
    ("flops_results_absent.json", "not found"),
    ("flops_results_garbled.json", r"flops_results_garbled.json: "),
    ("flops_results_unknown_choice.json", r"choice 'tspc' is not a candidate"),
    ("flops_results_missing_figure.json", r"nfet worst setup_sce is missing"),
    ("flops_results_text_value.json", r"tg nominal lowest_vdd is missing or not a number"),
    ("flops_results_no_width.json", r"candidate tg has no width_sites"),
    ("flops_results_no_vdd.json", r"nfet worst lowest_vdd has no value and no error"),
])
def test_results_file_refuses_missing_or_garbled_input(case, message):
    with pytest.raises(FigureError, match=message):
        figures.read_results(CASES / case)


def test_schematic_case_is_the_chosen_candidate_of_the_results_file():
    results = figures.read_results(study.RESULTS)
    text = study.chosen_schematic(results, pathlib.Path("tests/cases/sdff_schematic.cdl"))
    assert (CASES / "sdff_schematic.cdl").read_text() == text
    assert text.count(" sky130_fd_pr__") == len(results["candidates"][results["choice"]]["devices"])


def test_schematic_refuses_devices_it_cannot_read_or_that_sit_on_an_edge():
    with pytest.raises(study.StudyError, match="candidate tg has no readable devices"):
        study.chosen_schematic({"choice": "tg", "candidates": {"tg": {"devices": [{"size": 1}]}}},
                               "schematic.cdl")
    edge = Device("p", "p", "Q", "A", "VPWR", 0.55, "s", False, 1)
    with pytest.raises(CandidateError, match="within 3 nm of an edge two pfet_01v8 bins share"):
        study.chosen_schematic({"choice": "tg", "candidates": {"tg": {"devices": [edge.__dict__]}}},
                               "schematic.cdl")


# ----------------------------------------------------------------------------
# Study searches on synthetic flops
# ----------------------------------------------------------------------------
SEARCH = {"resolution": 0.01, "floor": 50e-12}


class SetupFlop:
    """Q right, with a clock-to-Q of 80 us, from boundary up."""

    name = "flop"
    vdd_nominal = 0.45

    def __init__(self, boundary):
        self.boundary = boundary
        self.offsets = []

    def setup_sample(self, case, offset, seed=None):
        self.offsets.append(offset)
        if self.boundary is None or offset < self.boundary:
            return Sample(False, None)
        return Sample(True, 80e-6)


@pytest.mark.parametrize("boundary", [-20e-6, 5e-6, 60e-6, 89e-6, 91e-6, 100e-6, 101e-6, 150e-6,
                                      300e-6])
def test_sample_setup_finds_a_boundary_inside_or_outside_the_bracket(boundary):
    flop = SetupFlop(boundary)
    entry = study.sample_setup(flop, SETUP, 5, 100e-6, SEARCH)
    assert entry["failing"] < boundary <= entry["setup"]
    assert entry["setup"] - entry["failing"] <= max(0.01 * abs(entry["setup"]), 50e-12)
    assert entry["clock_to_q"] == 80e-6


def test_sample_setup_takes_no_more_runs_than_a_full_search_inside_the_bracket():
    flop = SetupFlop(104e-6)
    study.sample_setup(flop, SETUP, 5, 100e-6, SEARCH)
    assert len(set(flop.offsets)) <= 9


class StoringFlop(SetupFlop):
    """Never holds the value that the first edge stores."""

    def setup_sample(self, case, offset, seed=None):
        raise benches.StoreError("Q is 0.45 V before the tested edge, not the stored 0")


def test_a_first_edge_that_does_not_store_gives_no_setup_and_says_why():
    entry = study.nominal_setup(StoringFlop(None), SETUP, SEARCH)
    assert entry["setup"] is None and entry["clock_to_q"] is None
    assert entry["error"] == "Q does not hold the value that the first edge stores"


def test_a_sample_without_a_nominal_boundary_searches_from_the_long_offset():
    flop = SetupFlop(150e-6)
    entry = study.sample_setup(flop, SETUP, 5, None, SEARCH)
    assert entry["failing"] < 150e-6 <= entry["setup"]
    assert flop.offsets[:2] == [pytest.approx(320e-6), pytest.approx(-80e-6)]


def test_a_sample_that_never_captures_gives_no_setup_and_says_why():
    entry = study.sample_setup(SetupFlop(None), SETUP, 8, 100e-6, SEARCH)
    assert entry["setup"] is None and entry["clock_to_q"] is None
    assert "Q is wrong at the long offset of 320 us" == entry["error"]


class SupplyFlop:
    """Captures every pattern where passes(vdd) says so."""

    name = "flop"
    vdd_nominal = 0.45

    def __init__(self, passes):
        self.passes = passes
        self.runs = []

    def capture(self, seed=None, vdd=None, scale=1.0, feedback=1.0):
        self.runs.append((seed, vdd, scale))
        if self.passes(vdd, seed) is None:
            raise BenchError("Q waveform holds a value that is not finite")
        return [] if self.passes(vdd, seed) else [3]


def exponential_currents():
    grid = [round(0.05 + 0.005 * k, 6) for k in range(101)]
    return {"nfet": {vdd: 1e-9 * math.exp(vdd / 0.03) for vdd in grid},
            "pfet": {vdd: 5e-10 * math.exp(vdd / 0.035) for vdd in grid}}


def test_lowest_vdd_of_every_sample_names_the_sample_that_fails_first():
    flop = SupplyFlop(lambda vdd, seed: vdd >= (0.20 if seed == 2 else 0.15) - 1e-9)
    record = []
    entry = study.lowest(flop, [None, 1, 2, 3], exponential_currents(), record)
    assert (entry["value"], entry["failing"], entry["limiting_seed"]) == (0.2, 0.195, 2)
    assert entry["error"] is None
    scales = {vdd: scale for _, vdd, scale in flop.runs}
    assert scales[0.45] == pytest.approx(1.0)
    assert scales[0.3] > scales[0.4] > 1.0


@pytest.mark.parametrize("passes, message", [
    (lambda vdd, seed: vdd >= 0.3 or abs(vdd - 0.1) < 1e-9, "non-monotonic response"),
    (lambda vdd, seed: False, "top of the search already fails"),
])
def test_lowest_vdd_keeps_a_search_without_a_figure_as_a_result(passes, message):
    entry = study.lowest(SupplyFlop(passes), [None], exponential_currents(), [])
    assert entry["value"] is None and message in entry["error"]


def window(low, high):
    return lambda vdd, seed: low - 1e-9 <= vdd <= high + 1e-9


def test_supply_range_keeps_the_lowest_search_where_the_top_passes():
    entry = study.supply_range(SupplyFlop(window(0.2, 0.6)), [None], exponential_currents(), [])
    assert (entry["value"], entry["failing"]) == (0.2, 0.195)
    assert "highest" not in entry


def test_supply_range_finds_both_ends_where_the_top_fails():
    flop = SupplyFlop(window(0.2, 0.475))
    entry = study.supply_range(flop, [None], exponential_currents(), [])
    assert (entry["value"], entry["failing"]) == (0.2, 0.195)
    assert (entry["highest"]["value"], entry["highest"]["failing"]) == (0.475, 0.48)
    assert entry["top"] == {"vdd": 0.55, "passes": False, "seed": None}
    vdds = [vdd for _, vdd, _ in flop.runs]
    assert len(vdds) == len(set(vdds)), "a VDD was run twice"


@pytest.mark.parametrize("seeds", [[None, 1, 2], [None, 2, 1]])
def test_highest_vdd_names_the_sample_that_fails_first_in_either_order(seeds):
    flop = SupplyFlop(lambda vdd, seed: vdd <= (0.46 if seed == 2 else 0.49) + 1e-9)
    entry = study.highest(flop, seeds, exponential_currents(), [])
    assert (entry["value"], entry["failing"], entry["limiting_seed"]) == (0.46, 0.465, 2)


def test_highest_vdd_just_below_and_at_the_top():
    entry = study.highest(SupplyFlop(window(0.2, 0.545)), [None], exponential_currents(), [])
    assert (entry["value"], entry["failing"]) == (0.545, 0.55)
    entry = study.highest(SupplyFlop(window(0.2, 0.55)), [None], exponential_currents(), [])
    assert (entry["value"], entry["failing"]) == (0.55, None)


def test_highest_vdd_without_a_pass_at_nominal_says_why():
    flop = SupplyFlop(lambda vdd, seed: seed != 3 and vdd <= 0.5)
    entry = study.highest(flop, [None, 1, 3], exponential_currents(), [])
    assert entry["value"] is None and entry["error"] == "a pattern fails at the nominal 0.45 V"
    assert entry["limiting_seed"] == 3


class CapFlop:
    """Fails every write below the given period scale, and records the scales run."""

    def __init__(self, least_scale):
        self.least_scale = least_scale
        self.scales = []

    def capture(self, seed=None, vdd=None, scale=1.0, feedback=1.0):
        self.scales.append(scale)
        return [] if scale >= self.least_scale else [3, 4]


@pytest.mark.parametrize("least_scale, first, slower, scales", [
    (4.0,  True,  None,  [4.0]),
    (16.0, False, True,  [4.0, 16.0]),
    (16.1, False, False, [4.0, 16.0]),
])
def test_a_sample_failing_at_the_write_cap_runs_again_at_a_longer_period(least_scale, first,
                                                                         slower, scales):
    flop = CapFlop(least_scale)
    entry = study.write_at_cap(flop, 14)
    assert entry["passes"] is first
    assert entry.get("slower", {}).get("passes") is slower
    assert flop.scales == scales


def test_a_stopped_run_at_the_write_cap_is_neither_a_pass_nor_a_fail():
    class Stopping:
        def capture(self, seed=None, vdd=None, scale=1.0, feedback=1.0):
            raise study.NgspiceError("Timestep too small")
    entry = study.write_at_cap(Stopping(), 4)
    assert entry["passes"] is None and "Timestep too small" in entry["error"]


def test_lowest_vdd_stops_on_a_garbled_run():
    flop = SupplyFlop(lambda vdd, seed: None if vdd < 0.3 else True)
    with pytest.raises(study.StudyError, match="missing or garbled simulator output"):
        study.lowest(flop, [None], exponential_currents(), [])


# ----------------------------------------------------------------------------
# Channel lengths
# ----------------------------------------------------------------------------
def test_lengths_come_from_the_device_study():
    table = tomllib.loads((ROOT / "tech" / "devices.toml").read_text())
    assert candidates.lengths() == {"n": table["nfet_01v8_lvt"]["l_um"],
                                    "p": table["pfet_01v8"]["l_um"]}
    assert candidates.inverter_widths() == {"n": table["nfet_01v8_lvt"]["w_um"],
                                            "p": table["pfet_01v8"]["w_um"]}


@pytest.mark.parametrize("case, message", [
    ("devices_absent.toml", "not found"),
    ("devices_garbled.toml", "no channel length"),
    ("devices_no_pfet.toml", "no channel length"),
    ("devices_no_width.toml", "no inverter width of pfet_01v8"),
    ("devices_text_width.toml", r"w_um of nfet_01v8_lvt is '0.42', not a positive number"),
    ("devices_two_fingers.toml", r"pfet_01v8 has fingers = 2, and only an inverter of one finger"),
])
def test_sizes_refuse_a_missing_or_garbled_device_file(case, message):
    with pytest.raises(CandidateError, match=message):
        candidates.device_sizes(CASES / case)
