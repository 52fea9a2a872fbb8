# ----------------------------------------------------------------------------
# test_study.py  device study parser, fit and ring step check
# ----------------------------------------------------------------------------
import math
import pathlib

import numpy as np
import pytest

from devices import study

CASES = pathlib.Path(__file__).parent / "cases"
SESSION = (CASES / "study_session.txt").read_text()

GAMMA     = 0.4108
TWO_PHI_F = 0.600
VTH0      = 0.5894596


def formula(vsb, vth0=VTH0, gamma=GAMMA, two_phi_f=TWO_PHI_F):
    return vth0 + gamma * (math.sqrt(two_phi_f + vsb) - math.sqrt(two_phi_f))


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------
def test_parse_reads_a_whole_session():
    sweeps = study.parse(SESSION)
    assert sweeps["body"][0.3] == {"vth": 6.6091600382e-01, "id": 5.9735468070e-05}
    assert sweeps["low_gate"][-40] == {"id": 2.3187794683e-08}
    assert sorted(sweeps["length"]) == sorted(study.SWEEPS["length"][1])


@pytest.mark.parametrize("old, new, message", [
    ("study done", "", "did not reach 'study done'"),
    ("vth = 6.6091600382e-01", "", r"body point vsb = 0.3 lacks vth"),
    ("vth = 6.6091600382e-01", "vth = 6.6091600382e-01x", "vth is not a number"),
    ("vth = 6.6091600382e-01", "vth = nan", "vth is not finite"),
    ("vth = 6.6091600382e-01", "vth = 6.6091600382e-01\nvth = 6.6e-01", "value vth printed twice"),
    ("vth = 6.6091600382e-01", "vth = 6.6091600382e-01\ngm = 1e-05", "body prints no value gm"),
    ("study body vsb=0.3", "study body vsb=0.30000001", r"body has no point vsb = 0.30000001"),
    ("study body vsb=0.3", "study body vsb 0.3", "unparsed study line"),
    ("study body vsb=0.3", "study body temp=0.3", "keyed by vsb, not temp"),
    ("study body vsb=0.3", "study bodies vsb=0.3", "unknown sweep bodies"),
    ("study body vsb=0.6", "study body vsb=0.3", r"point vsb = 0.3 printed twice"),
    ("study done", "study done\nstudy body vsb=0", "a point after 'study done'"),
    ("study done", "study done\nstudy done", "printed twice"),
    ("study done", "Error: no such vector nfet_on\nstudy done", "ngspice reports an error"),
])
def test_parse_refuses_a_damaged_session(old, new, message):
    assert old in SESSION
    with pytest.raises(study.StudyError, match=message):
        study.parse(SESSION.replace(old, new, 1))


def test_parse_refuses_an_empty_session():
    with pytest.raises(study.StudyError, match="did not reach"):
        study.parse("")


def test_point_within_a_nanovolt_is_taken():
    sweeps = study.parse(SESSION.replace("study body vsb=0.3", "study body vsb=0.3000000001", 1))
    assert 0.3 in sweeps["body"]


# ----------------------------------------------------------------------------
# Body-effect fit
# ----------------------------------------------------------------------------
def test_fit_gives_back_known_parameters():
    points = [(vsb, formula(vsb)) for vsb in (0.3, 0.6, 0.9, 1.2)]
    gamma, two_phi_f = study.fit_body(VTH0, points)
    assert gamma == pytest.approx(GAMMA, abs=1e-9)
    assert two_phi_f == pytest.approx(TWO_PHI_F, abs=1e-9)


def test_fit_of_two_points_is_exact():
    points = [(0.3, formula(0.3, gamma=0.35, two_phi_f=0.75)), (1.2, formula(1.2, gamma=0.35, two_phi_f=0.75))]
    gamma, two_phi_f = study.fit_body(VTH0, points)
    for vsb, vth in points:
        assert float(study.body_formula(vsb, VTH0, gamma, two_phi_f)) == pytest.approx(vth, abs=1e-12)
    assert (gamma, two_phi_f) == pytest.approx((0.35, 0.75), abs=1e-8)


@pytest.mark.parametrize("points, message", [
    ([(0.6, 0.7214)], "two distinct VSB points"),
    ([], "two distinct VSB points"),
    ([(0.6, 0.7214), (0.6, 0.7215)], "two distinct VSB points"),
    ([(0.0, VTH0), (0.6, 0.7214), (1.2, 0.8223)], "only points with VSB > 0"),
])
def test_fit_refuses_too_few_points(points, message):
    with pytest.raises(study.StudyError, match=message):
        study.fit_body(VTH0, points)


@pytest.mark.parametrize("values, expected", [
    ([-0.23, 0.20], -0.23),
    ([0.20, -0.23], -0.23),
    ([0.23, -0.20], 0.23),
    ([-0.20, 0.23], 0.23),
])
def test_worst_residual_in_both_orders(values, expected):
    assert study.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(study.StudyError):
        study.worst([])


# ----------------------------------------------------------------------------
# Threshold figures
# ----------------------------------------------------------------------------
def synthetic_sweeps(length_slope=-0.05, temperature_slope=-0.9e-3, cold_current=23e-9, hot_current=640e-9):
    """Sweeps of a device that follows the body-effect formula exactly."""
    sweeps = {name: {} for name in study.SWEEPS}
    for vsb in study.SWEEPS["body"][1]:
        sweeps["body"][vsb] = {"vth": formula(vsb), "id": 60e-6}
    for temperature in study.SWEEPS["temperature"][1]:
        sweeps["temperature"][temperature] = {"vth": VTH0 + temperature_slope * (temperature - 27), "id": 60e-6}
    sweeps["low_gate"] = {-40: {"id": cold_current}, 125: {"id": hot_current}}
    for length in study.SWEEPS["length"][1]:
        sweeps["length"][length] = {"vth": VTH0 + length_slope * (length - 1), "id": 60e-6}
    return sweeps


def test_thresholds_of_a_formula_device():
    analysis = study.analyse_thresholds(synthetic_sweeps())
    assert analysis["gamma"] == pytest.approx(GAMMA, abs=1e-9)
    assert analysis["two_phi_f_v"] == pytest.approx(TWO_PHI_F, abs=1e-9)
    assert abs(analysis["worst_residual_mv"]) < 1e-6
    assert analysis["shifts_mv"][1.2] == pytest.approx((formula(1.2) - VTH0) * 1e3, abs=1e-9)
    assert analysis["slope_mv_per_c"] == pytest.approx(-0.9, abs=1e-9)
    assert analysis["slow_end_c"] == -40


@pytest.mark.parametrize("length_slope, sign", [(-0.05, 1), (0.05, -1)])
def test_span_keeps_its_sense(length_slope, sign):
    analysis = study.analyse_thresholds(synthetic_sweeps(length_slope=length_slope))
    assert analysis["span_mv"] == pytest.approx(sign * 0.05 * (4 - 0.15) * 1e3, abs=1e-9)


def test_slow_end_follows_the_lower_current():
    analysis = study.analyse_thresholds(synthetic_sweeps(cold_current=700e-9, hot_current=640e-9))
    assert analysis["slow_end_c"] == 125


# ----------------------------------------------------------------------------
# Ring step check
# ----------------------------------------------------------------------------
def ring_figures(delay, energy):
    return {"tt_027C_0v50": {"stage_delay_s": delay, "energy_j": energy},
            "ss_n40C_0v45": {"stage_delay_s": delay * 300, "energy_j": energy * 0.8}}


def test_step_check_names_the_largest_move():
    coarse = ring_figures(35e-9, 0.5e-15)
    fine = ring_figures(35e-9 * 1.005, 0.5e-15 * 0.998)
    name, difference = study.step_check(coarse, fine)
    assert name in ("stage delay at tt_027C_0v50", "stage delay at ss_n40C_0v45")
    assert difference == pytest.approx(1 - 1 / 1.005, rel=1e-9)


@pytest.mark.parametrize("ratio, passes", [(1.0099, True), (1.0102, False), (0.9901, True), (0.9898, False)])
def test_step_check_limit(ratio, passes):
    coarse = ring_figures(35e-9, 0.5e-15)
    fine = ring_figures(35e-9, 0.5e-15)
    fine["ss_n40C_0v45"]["energy_j"] *= ratio
    if passes:
        study.step_check(coarse, fine)
    else:
        with pytest.raises(study.StudyError, match="four times finer"):
            study.step_check(coarse, fine)


# ----------------------------------------------------------------------------
# Printed digits and inputs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("value, printed, expected", [
    (0.58945964, "0.5894596", "0.5894596"),
    (0.58945966, "0.5894596", "0.5894597"),
    (0.7078517e-1 * 10, "7.078517e-01", "7.078517e-01"),
    (232.7911, "232.791", "232.791"),
    (-0.902469, "-0.9025", "-0.9025"),
])
def test_as_printed(value, printed, expected):
    assert study.as_printed(value, printed) == expected


@pytest.mark.parametrize("printed", ["", "0.59 V", "about 0.6", "1,5"])
def test_as_printed_refuses_other_text(printed):
    with pytest.raises(study.StudyError):
        study.as_printed(0.5, printed)


def test_document_figures_are_read():
    document = study.read_document()
    assert document["title"] == "What moves the threshold"
    assert len(document["body"]["vth_v"]) == len(study.SWEEPS["body"][1])
    assert len(document["length"]["vth_v"]) == len(study.SWEEPS["length"][1])


@pytest.mark.parametrize("text, message", [
    (None, "cannot be read"),
    ("title = \"What moves\n", "not valid TOML"),
    ("title = \"What moves the threshold\"\n[body]\nsection = \"Body effect\"\n", r"\[body\] lacks vsb_v"),
    ("[body]\n", "no title"),
])
def test_document_refuses_missing_or_garbled(tmp_path, text, message):
    path = tmp_path / "document.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(study.StudyError, match=message):
        study.read_document(path)


def test_render_fills_in_each_session(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    for model_set in (study.NGSPICE_MODELS, study.COMBINED_MODELS):
        (tmp_path / model_set).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / model_set).write_text("")
    corners = study.read_corners()
    assert f".lib {tmp_path / study.COMBINED_MODELS} ss" in study.render("combined_ss", corners)
    assert f".lib {tmp_path / study.NGSPICE_MODELS} tt" in study.render("document", corners)


def test_render_refuses_a_bench_without_models(monkeypatch, tmp_path):
    bench = tmp_path / "sweeps.sp"
    bench.write_text(study.BENCH.read_text().replace(".lib ", "* .lib "))
    monkeypatch.setattr(study, "BENCH", bench)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / study.COMBINED_MODELS).parent.mkdir(parents=True)
    (tmp_path / study.COMBINED_MODELS).write_text("")
    with pytest.raises(study.StudyError, match="0 .lib lines"):
        study.render("combined_tt", study.read_corners())


def test_render_refuses_a_missing_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(study.StudyError, match="not found"):
        study.render("document", study.read_corners())


def test_formula_matches_the_hand_form():
    vsb = np.array([0.3, 1.2])
    expected = [formula(0.3), formula(1.2)]
    assert study.body_formula(vsb, VTH0, GAMMA, TWO_PHI_F) == pytest.approx(expected, abs=1e-15)
