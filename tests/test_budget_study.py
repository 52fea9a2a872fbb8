# ----------------------------------------------------------------------------
# test_budget_study.py  constraint study's comparison of two methods
# ----------------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("budget_constraints",
                                              ROOT / "studies" / "budget" / "constraints.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

SLOW = "ss_n40C_0v45"


def search(offset, pin="D", point=(0, 0), transients=10, seconds=3.0):
    return {"pin": pin, "side": "!SCD&!SCE", "kind": "setup", "edge": "rise", "point": list(point),
            "offset": offset, "transients": transients, "seconds": seconds}


@pytest.mark.parametrize("bounded, uniform, resolutions", [
    (70.7e-6, 70.0e-6,  1.0),
    (69.3e-6, 70.0e-6, -1.0),
    (-3.4e-6, -3.5e-6,  0.1e-6 / 35e-9),
    (30e-12,  0.0,      30e-12 / 50e-12),
])
def test_difference_in_resolutions_of_the_uniform_value(bounded, uniform, resolutions):
    (row,) = study.differences(SLOW, [search(bounded)], [search(uniform)])
    assert row["resolutions"] == pytest.approx(resolutions, rel=1e-9)


def test_every_search_is_paired_whatever_the_order():
    bounded = [search(70e-6, pin="D"), search(80e-6, pin="SCE")]
    uniform = [search(81e-6, pin="SCE"), search(70e-6, pin="D")]
    rows = study.differences(SLOW, bounded, uniform)
    assert [row["key"][0] for row in rows] == ["D", "SCE"]
    assert [row["uniform"] for row in rows] == [70e-6, 81e-6]


def test_search_missing_from_the_uniform_run_fails():
    with pytest.raises(SystemExit, match="the uniform run has no search"):
        study.differences(SLOW, [search(70e-6, point=(1, 1))], [search(70e-6)])
