# ----------------------------------------------------------------------------
# test_sizing.py  sizing bench parser and its cross-check
# ----------------------------------------------------------------------------
import importlib.util
import pathlib
import re

import pytest

from seam.spice import ngspice

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases"

specification = importlib.util.spec_from_file_location("run_sizing", ROOT / "cells" / "run_sizing.py")
run_sizing = importlib.util.module_from_spec(specification)
specification.loader.exec_module(run_sizing)

INVERTER_OUTPUT = "delay_rise = 3.435e-06\ndelay_fall = 3.444e-06\n"


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------
def test_parse_reads_both_edges():
    delays = run_sizing.parse("seam_inv_1", "ss_n40C_0v45", INVERTER_OUTPUT, "log")
    assert delays == {"delay_rise": 3.435e-06, "delay_fall": 3.444e-06}


@pytest.mark.parametrize("text, message", [
    ("delay_rise = 3.4e-06\n", "delay_fall missing"),
    ("delay_rise = 3.4e-06\ndelay_fall = failed\n", "delay_fall is not a number"),
    ("delay_rise = 3.4e-06\ndelay_fall = 1e-06\ndelay_fall = 2e-06\n", "delay_fall printed 2 times"),
    ("delay_rise = 3.4e-06\ndelay_fall = 0\n", "delay_fall = 0.0 is not a positive delay"),
    ("delay_rise = -1e-12\ndelay_fall = 1e-06\n", "delay_rise = -1e-12 is not a positive delay"),
    ("", "delay_rise missing"),
])
def test_parse_refuses_bad_output(text, message):
    with pytest.raises(run_sizing.SizingError, match=f"seam_inv_1 ss_n40C_0v45: measure {message}"):
        run_sizing.parse("seam_inv_1", "ss_n40C_0v45", text, "log")


def test_parse_takes_the_least_positive_delay():
    delays = run_sizing.parse("seam_inv_1", "tt", "delay_rise = 1e-15\ndelay_fall = 1e-15\n", "log")
    assert delays["delay_rise"] == 1e-15


@pytest.mark.parametrize("first, second", [(5.3e-6, 6.1e-6), (6.1e-6, 5.3e-6)])
def test_slowest_in_both_orders(first, second):
    delays = {"delay_rise_a": first, "delay_rise_b": second}
    expected = "delay_rise_a" if first > second else "delay_rise_b"
    assert run_sizing.slowest(delays, ["delay_rise_a", "delay_rise_b"]) == expected


# ----------------------------------------------------------------------------
# Cross-check
# ----------------------------------------------------------------------------
def device_sizes(cell):
    text = (ROOT / "cells" / cell / f"{cell}.cdl").read_text()
    sizes = {}
    for kind in ("nfet", "pfet"):
        match = re.search(rf"sky130_fd_pr__{kind}_\S+\s+w=(\S+)\s+l=(\S+)", text)
        assert match, f"no {kind} in {cell}.cdl"
        sizes[f"{kind}_w"], sizes[f"{kind}_l"] = match.groups()
    return sizes


@pytest.mark.built
def test_ratio_against_drive_currents(tmp_path):
    """The transient's rise-to-fall ratio at tt follows the drive currents.

    A delay is about C VDD / 2 over the current at half swing, with the same
    C on both edges, so rise over fall is near the nfet over the pfet current.
    A swapped edge or a factor of 2 falls outside the band of 1.4.
    """
    corner = "tt_027C_0v50"
    values = run_sizing.CORNERS[corner]
    deck = (CASES / "inverter_drive.sp").read_text().format(
        models=run_sizing.models_path(), section=values["section"], temperature=values["temperature"],
        vdd=values["vdd"], **device_sizes("seam_inv_1"))
    (tmp_path / "drive.sp").write_text(deck)
    stdout, _ = ngspice.run_batch(tmp_path, "drive.sp")
    nfet = float(re.search(r"^-i\(vdrain_n\)\s*=\s*(\S+)", stdout, re.MULTILINE)[1])
    pfet = float(re.search(r"^i\(vdrain_p\)\s*=\s*(\S+)", stdout, re.MULTILINE)[1])

    delays = run_sizing.simulate("seam_inv_1", corner)
    ratio = delays["delay_rise"] / delays["delay_fall"]
    expected = nfet / pfet
    assert 1 / 1.4 < ratio / expected < 1.4, f"rise/fall {ratio:.3f} against current ratio {expected:.3f}"
