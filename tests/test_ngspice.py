# ----------------------------------------------------------------------------
# test_ngspice.py  batch runner on missing and broken decks
# ----------------------------------------------------------------------------
import pytest

from seam import ngspice


def test_missing_deck_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="ngspice exited with"):
        ngspice.run_batch(tmp_path, "missing.sp")
    assert (tmp_path / "ngspice.log").is_file()


def test_garbled_deck_fails(tmp_path):
    (tmp_path / "garbled.sp").write_text("garbled deck\nx1 a b nosuch\n.end\n")
    with pytest.raises(ngspice.NgspiceError, match="ngspice exited with"):
        ngspice.run_batch(tmp_path, "garbled.sp")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="not found on PATH"):
        ngspice.run_batch(tmp_path, "any.sp")


def test_deck_output_is_returned(tmp_path):
    (tmp_path / "echo.sp").write_text("echo deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho study done\n.endc\n.end\n")
    stdout, _ = ngspice.run_batch(tmp_path, "echo.sp")
    assert "study done" in stdout.splitlines()


def test_model_library_under_a_wrong_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ngspice.NgspiceError, match="not found"):
        ngspice.model_library("sky130A/libs.tech/combined/sky130.lib.spice")


def test_model_library_without_a_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.NgspiceError, match="PDK_ROOT is not set"):
        ngspice.model_library("sky130A/libs.tech/combined/sky130.lib.spice")
