# ----------------------------------------------------------------------------
# test_corner.py  slow temperature end against the locked corner
# ----------------------------------------------------------------------------
import json
import math
import pathlib

import pytest

from devices import study

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases"
RESULTS = ROOT / "build" / "devices" / "results.json"


# ----------------------------------------------------------------------------
# Picker
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cold, hot, expected", [
    (23.2e-9, 641.9e-9, -40),
    (641.9e-9, 23.2e-9, 125),
])
def test_slow_end_in_both_orders(cold, hot, expected):
    assert study.slow_end({-40: cold, 125: hot}) == expected
    assert study.slow_end({125: hot, -40: cold}) == expected


def test_slow_end_just_apart():
    current = 23.2e-9
    assert study.slow_end({-40: current, 125: math.nextafter(current, 1)}) == -40


def test_equal_currents_are_undecided():
    with pytest.raises(study.StudyError, match="undecided"):
        study.slow_end({-40: 23.2e-9, 125: 23.2e-9})


@pytest.mark.parametrize("currents, message", [
    ({}, "needs a current at two temperatures, got 0"),
    ({-40: 23.2e-9}, "needs a current at two temperatures, got 1"),
    ({-40: "23.2n", 125: 641.9e-9}, "at -40 C is not a number"),
    ({-40: float("nan"), 125: 641.9e-9}, "at -40 C is not a number"),
    ({-40: 23.2e-9, 125: None}, "at 125 C is not a number"),
    ({-40: -23.2e-9, 125: 641.9e-9}, "at -40 C is not positive"),
    ({-40: 0.0, 125: 641.9e-9}, "at -40 C is not positive"),
])
def test_slow_end_refuses_missing_or_garbled(currents, message):
    with pytest.raises(study.StudyError, match=message):
        study.slow_end(currents)


# ----------------------------------------------------------------------------
# Corner file
# ----------------------------------------------------------------------------
def test_locked_slow_corner_is_read():
    assert study.slow_corner_temperature(study.read_corners(study.LIMITS)) == -40


def test_slow_corner_at_the_other_end_disagrees():
    temperature = study.slow_corner_temperature(study.read_corners(CASES / "limits_slow_hot.toml"))
    assert temperature == 125
    assert temperature != study.slow_end({-40: 23.2e-9, 125: 641.9e-9})


@pytest.mark.parametrize("case, message", [
    ("limits_no_slow.toml", "0 corners have process ss"),
    ("limits_garbled.toml", "not valid TOML"),
    ("limits_text_temperature.toml", "vdd or temp of ss_n40C_0v45 is not a number"),
    ("limits_missing.toml", "cannot be read"),
])
def test_corner_file_refuses_missing_or_garbled(case, message):
    with pytest.raises(study.StudyError, match=message):
        study.slow_corner_temperature(study.read_corners(CASES / case))


# ----------------------------------------------------------------------------
# Study against the locked corner
# ----------------------------------------------------------------------------
@pytest.mark.built
@pytest.mark.parametrize("session", study.SESSIONS)
def test_study_picks_the_locked_slow_corner(session):
    results = json.loads(RESULTS.read_text())
    sweep = results["sessions"][session]["sweeps"]["low_gate"]
    currents = {int(temperature): values["id"] for temperature, values in sweep.items()}
    assert sorted(currents) == [-40, 125]

    picked = study.slow_end(currents)
    locked = study.slow_corner_temperature(study.read_corners(study.LIMITS))
    assert picked == locked, f"{session}: the slower end is {picked} C, the slow corner is at {locked} C"
