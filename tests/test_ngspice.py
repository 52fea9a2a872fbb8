# ----------------------------------------------------------------------------
# test_ngspice.py  batch runner on missing and broken decks
# ----------------------------------------------------------------------------
import subprocess

import pytest

from seam.spice import ngspice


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


# ----------------------------------------------------------------------------
# Settings of every run
# ----------------------------------------------------------------------------
SETTINGS_DECK = ("settings deck\nv1 a 0 1\nr1 a 0 1k\n.control\n"
                 "op\necho threads $num_threads\necho behaviour $ngbehavior\n.endc\n.end\n")


@pytest.mark.parametrize("compatibility, behaviour", [(True, "hsa"), (False, None)])
def test_run_takes_one_thread_with_or_without_the_kit_mode(tmp_path, compatibility, behaviour):
    (tmp_path / "settings.sp").write_text(SETTINGS_DECK)
    stdout, _ = ngspice.run_batch(tmp_path, "settings.sp", compatibility)
    lines = stdout.splitlines()
    assert "threads 1" in lines
    assert (f"behaviour {behaviour}" in lines) == (behaviour is not None)


def test_run_closes_standard_input(tmp_path, monkeypatch):
    """ngspice -b waits at the end of a run until an open pipe on its input closes."""
    seen = {}

    def recorded(command, **options):
        seen.update(options)
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(ngspice.subprocess, "run", recorded)
    ngspice.run_batch(tmp_path, "any.sp")
    assert seen["stdin"] is subprocess.DEVNULL
