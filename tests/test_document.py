# ----------------------------------------------------------------------------
# test_document.py  device study against the document and a second run
# ----------------------------------------------------------------------------
import json
import math
import pathlib
import re

import pytest

from devices import study
from seam.spice import ngspice

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases"
RESULTS = ROOT / "build" / "devices" / "results.json"

pytestmark = pytest.mark.built


@pytest.fixture(scope="module")
def results():
    return json.loads(RESULTS.read_text())


@pytest.fixture(scope="module")
def document():
    return study.read_document()


def sweep(results, session, name):
    return results["sessions"][session]["sweeps"][name]


def point(value):
    return study.key(float(value))


# ----------------------------------------------------------------------------
# Tables of the document, ngspice model set
# ----------------------------------------------------------------------------
def test_body_table_to_printed_digits(results, document):
    body = sweep(results, "document", "body")
    table = document["body"]
    vth0 = body["0"]["vth"]
    for vsb, vth, shift, current in zip(table["vsb_v"], table["vth_v"], table["shift_mv"], table["id_ua"]):
        values = body[point(vsb)]
        assert study.as_printed(values["vth"], vth) == vth, f"VTH at VSB = {vsb} V"
        assert study.as_printed(values["id"] * 1e6, current) == current, f"ID at VSB = {vsb} V"
        if shift:
            assert study.as_printed((values["vth"] - vth0) * 1e3, shift) == shift, f"shift at VSB = {vsb} V"


def test_temperature_table_to_printed_digits(results, document):
    temperatures = sweep(results, "document", "temperature")
    table = document["temperature"]
    for temperature, vth, current in zip(table["temp_c"], table["vth_v"], table["id_ua"]):
        values = temperatures[point(temperature)]
        assert study.as_printed(values["vth"], vth) == vth, f"VTH at {temperature} C"
        assert study.as_printed(values["id"] * 1e6, current) == current, f"ID at {temperature} C"


def test_length_table_to_printed_digits(results, document):
    lengths = sweep(results, "document", "length")
    table = document["length"]
    for length, vth in zip(table["l_um"], table["vth_v"]):
        assert study.as_printed(lengths[point(length)]["vth"], vth) == vth, f"VTH at L = {length} um"


# ----------------------------------------------------------------------------
# Fit, by hand
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("session", study.SESSIONS)
def test_residuals_by_hand(results, session):
    thresholds = results["sessions"][session]["thresholds"]
    body = sweep(results, session, "body")
    gamma, two_phi_f, vth0 = thresholds["gamma"], thresholds["two_phi_f_v"], body["0"]["vth"]

    by_hand = {}
    for vsb in ("0.3", "0.6", "0.9", "1.2"):
        formula = vth0 + gamma * (math.sqrt(two_phi_f + float(vsb)) - math.sqrt(two_phi_f))
        by_hand[vsb] = (body[vsb]["vth"] - formula) * 1e3
        assert thresholds["residuals_mv"][vsb] == pytest.approx(by_hand[vsb], abs=1e-6)
    assert abs(thresholds["worst_residual_mv"]) == pytest.approx(max(map(abs, by_hand.values())), abs=1e-6)


@pytest.mark.parametrize("session", study.SESSIONS)
def test_formula_shift_at_0v6_against_the_sweep(results, session):
    thresholds = results["sessions"][session]["thresholds"]
    body = sweep(results, session, "body")
    gamma, two_phi_f = thresholds["gamma"], thresholds["two_phi_f_v"]
    formula = gamma * (math.sqrt(two_phi_f + 0.6) - math.sqrt(two_phi_f))
    swept = body["0.6"]["vth"] - body["0"]["vth"]
    assert abs(formula - swept) < 1e-3, f"{session}: formula {formula * 1e3:.3f} mV, sweep {swept * 1e3:.3f} mV"


# ----------------------------------------------------------------------------
# Library currents, second simulation
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("corner", ["tt_027C_0v50", "ss_n40C_0v45"])
def test_drawn_point_by_a_second_deck(results, corner, tmp_path):
    """One drawn-sweep point again, from the whole model library.

    The study reads the model's own drain current on a reduced model deck;
    this deck loads the kit's library whole and reads the on-currents at
    the drain sources, an independent path. The nfet is at the chosen
    length and both devices at the least width, a point of both sweeps.
    """
    nfet_length, pfet_length, width = 170, 150, 420
    session = study.LIBRARY_SESSIONS[corner]
    model_set, section, _ = study.DRAWN_SESSIONS[session]
    values = study.read_corners()[corner]
    deck = (CASES / "library_point.sp").read_text().format(
        models=study.models_path(model_set), section=section, temperature=values["temp"], vdd=values["vdd"],
        nfet_width=width / 1000, pfet_width=width / 1000, nfet_length=nfet_length / 1000,
        pfet_length=pfet_length / 1000)
    (tmp_path / "point.sp").write_text(deck)
    stdout, _ = ngspice.run_batch(tmp_path, "point.sp")

    measured = {}
    for name in ("nfet_on", "pfet_on", "nfet_off", "pfet_off"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)", stdout, flags=re.MULTILINE)
        assert len(found) == 1, f"{name} printed {len(found)} times"
        measured[name] = float(found[0])

    drawn = results["drawn"][session]["kit_mode"]
    for device, prefix, length in (("nfet_01v8_lvt", "nfet", nfet_length), ("pfet_01v8", "pfet", pfet_length)):
        row = drawn[device][f"l{length}_w{width}"]
        assert measured[f"{prefix}_on"] == pytest.approx(row["on"], rel=0.02, abs=0), f"{device} on"
        assert measured[f"{prefix}_off"] == pytest.approx(row["off"], rel=0.01, abs=0), f"{device} off"
