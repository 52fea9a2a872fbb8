# ----------------------------------------------------------------------------
# test_models.py  reduced model deck against a miniature kit
# ----------------------------------------------------------------------------
import importlib.util
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from seam.spice import models, ngspice

ROOT    = pathlib.Path(__file__).resolve().parents[1]
KIT     = pathlib.Path(__file__).parent / "cases" / "models_library"
GARBLED = KIT / "garbled_models_fet.spice"
DEVICES = ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"]

specification = importlib.util.spec_from_file_location("run_sizing", ROOT / "cells" / "run_sizing.py")
run_sizing = importlib.util.module_from_spec(specification)
specification.loader.exec_module(run_sizing)


@pytest.fixture
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(KIT))
    return KIT


@pytest.fixture
def copied_kit(tmp_path, monkeypatch):
    """A copy of the miniature kit that a test may break."""
    root = tmp_path / "kit"
    shutil.copytree(KIT / "sky130A", root / "sky130A")
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root / "sky130A" / "libs.tech" / "combined"


def top_level_lines(path):
    """Statement lines of a deck outside its subcircuits."""
    lines = []
    depth = 0
    for line in path.read_text().splitlines():
        if line.startswith(".subckt"):
            depth += 1
        elif line.startswith(".ends"):
            depth -= 1
        elif line and not line.startswith("*") and depth == 0:
            lines.append(line)
    return lines


def subcircuits(path):
    return re.findall(r"^\.subckt\s+(\S+)", path.read_text(), flags=re.MULTILINE)


def model_names(path):
    return re.findall(r"^\.model\s+(\S+)", path.read_text(), flags=re.MULTILINE)


# ----------------------------------------------------------------------------
# Content
# ----------------------------------------------------------------------------
def test_named_devices_are_kept_and_the_other_left_out(kit, tmp_path):
    deck = models.write_reduced("tt", DEVICES, tmp_path / "tt.spice")
    assert subcircuits(deck) == DEVICES
    assert model_names(deck) == ["nlowvt_model.0", "nlowvt_model.1", "pshort_model.0", "pshort_model.1"]


def test_every_parameter_and_option_is_kept_in_order(kit, tmp_path):
    deck = models.write_reduced("tt", DEVICES, tmp_path / "tt.spice")
    settings = [line for line in top_level_lines(deck) if not line.startswith((".model", "+ level"))]
    assert settings == [
        ".param MC_MM_SWITCH=0",
        ".param corner_factor=1",
        ".param sw_tox_lv_corner = {4.0e-09+corner_factor*0.0}",
        ".param sw_vth0_sky130_fd_pr__nfet_01v8_lvt = {0.0+corner_factor*0.0}",
        ".param sw_vth0_sky130_fd_pr__pfet_01v8 = {0.0+corner_factor*0.0}",
        ".param",
        "+ sw_rdn = {110.0+corner_factor*0.0}",
        "+ sw_rdp = {190.0+corner_factor*0.0}",
        ".param sw_li_cap = {1.0+corner_factor*0.0}",
        ".option scale=1.0u",
        ".param",
        "+ sw_tox_lv_nom = 4.0E-09",
        "+ sw_func_tox_lv_ratio = {sw_tox_lv_corner/sw_tox_lv_nom}",
        ".param sky130_fd_pr__special_nfet_pass__toxe_mult = 0.95",
    ]


def test_sections_take_their_own_corner_parameters(kit, tmp_path):
    typical = models.write_reduced("tt", DEVICES, tmp_path / "tt.spice").read_text()
    slow = models.write_reduced("ss", DEVICES, tmp_path / "ss.spice").read_text()
    assert "corner_factor*2.0e-10" in slow and "corner_factor*2.0e-10" not in typical
    assert "toxe_mult = 1.05" in slow and "toxe_mult = 0.95" in typical


def test_instantiated_subcircuit_and_its_binned_model_follow(kit, tmp_path):
    deck = models.write_reduced("ss", ["sky130_fd_pr__special_nfet_pass"], tmp_path / "ss.spice")
    assert subcircuits(deck) == ["sky130_fd_pr__special_nfet_pass", "sky130_fd_pr__special_nfet_pass_core"]
    assert model_names(deck) == ["sky130_fd_pr__special_nfet_pass__model.0"]


def test_device_names_ignore_case(kit, tmp_path):
    deck = models.write_reduced("tt", ["SKY130_FD_PR__PFET_01V8"], tmp_path / "tt.spice")
    assert subcircuits(deck) == ["sky130_fd_pr__pfet_01v8"]


def test_header_is_ruled_and_names_the_source(kit, tmp_path):
    lines = models.write_reduced("ss", DEVICES, tmp_path / "ss.spice").read_text().splitlines()
    assert lines[0] == lines[2] == "* " + "-" * 76
    assert lines[1] == "* ss.spice  reduced model deck of section ss"
    assert "* $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, for the devices" in lines


# ----------------------------------------------------------------------------
# Reproducibility
# ----------------------------------------------------------------------------
def test_two_runs_give_the_same_bytes(kit, tmp_path):
    first = models.write_reduced("ss", DEVICES, tmp_path / "first" / "ss.spice")
    second = models.write_reduced("ss", DEVICES, tmp_path / "second" / "ss.spice")
    assert first.read_bytes() == second.read_bytes()


def test_device_order_does_not_change_the_deck(kit, tmp_path):
    forward = models.write_reduced("tt", DEVICES, tmp_path / "forward" / "tt.spice")
    backward = models.write_reduced("tt", DEVICES[::-1], tmp_path / "backward" / "tt.spice")
    assert forward.read_bytes() == backward.read_bytes()


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------
def test_unset_kit_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(models.ModelError, match="PDK_ROOT is not set"):
        models.write_reduced("tt", DEVICES, tmp_path / "tt.spice")


def test_missing_library_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(models.ModelError, match=r"model library .*sky130\.lib\.spice not found"):
        models.write_reduced("tt", DEVICES, tmp_path / "tt.spice")


def test_missing_section_fails(kit, tmp_path):
    with pytest.raises(models.ModelError, match="section ff not found"):
        models.write_reduced("ff", DEVICES, tmp_path / "ff.spice")
    assert not (tmp_path / "ff.spice").exists()


def test_section_without_end_fails(copied_kit, tmp_path):
    library = copied_kit / "sky130.lib.spice"
    library.write_text(library.read_text().replace(".endl ss\n", ""))
    with pytest.raises(models.ModelError, match="section ss has no .endl"):
        models.write_reduced("ss", DEVICES, tmp_path / "ss.spice")


def test_missing_device_fails(kit, tmp_path):
    with pytest.raises(models.ModelError, match="device sky130_fd_pr__pfet_01v8_hvt not found in section tt"):
        models.write_reduced("tt", DEVICES + ["sky130_fd_pr__pfet_01v8_hvt"], tmp_path / "tt.spice")


def test_no_device_fails(kit, tmp_path):
    with pytest.raises(models.ModelError, match="no device named"):
        models.write_reduced("tt", [], tmp_path / "tt.spice")


def test_missing_included_file_fails(copied_kit, tmp_path):
    (copied_kit / "continuous" / "parameters_res_nom.spice").unlink()
    with pytest.raises(models.ModelError, match=r"included file .*parameters_res_nom\.spice not found"):
        models.write_reduced("tt", DEVICES, tmp_path / "tt.spice")


def test_missing_file_deeper_down_fails(copied_kit, tmp_path):
    spice = copied_kit.parents[1] / "libs.ref" / "sky130_fd_pr" / "spice"
    (spice / "sky130_fd_pr__special_nfet_pass.pm3.spice").unlink()
    with pytest.raises(models.ModelError, match=r"__ss\.corner\.spice:3: included file .*pass\.pm3\.spice not found"):
        models.write_reduced("ss", DEVICES, tmp_path / "ss.spice")


def test_unclosed_subcircuit_fails(copied_kit, tmp_path):
    shutil.copyfile(GARBLED, copied_kit / "continuous" / "models_fet.spice")
    with pytest.raises(models.ModelError,
                       match=r"models_fet\.spice:3: \.subckt sky130_fd_pr__nfet_01v8_lvt has no \.ends"):
        models.write_reduced("tt", DEVICES, tmp_path / "tt.spice")


def test_unclosed_subcircuit_of_an_unused_device_fails(copied_kit, tmp_path):
    fet = copied_kit / "continuous" / "models_fet.spice"
    fet.write_text(fet.read_text().replace(".ends sky130_fd_pr__nfet_01v8\n", ""))
    with pytest.raises(models.ModelError, match=r"\.subckt sky130_fd_pr__nfet_01v8 has no \.ends"):
        models.write_reduced("tt", DEVICES, tmp_path / "tt.spice")


@pytest.mark.parametrize("line, message", [
    ("+ sw_orphan = 1",                         r"models_global\.spice:1: continuation line follows no statement"),
    (".func half(x) {x/2}",                     r"models_global\.spice:1: statement \.func is not handled"),
    (".lib ../corners/tt.spice tt",             r"models_global\.spice:1: statement \.lib is not handled"),
    ("Rstray a 0 1k",                           r"models_global\.spice:1: statement Rstray is not handled"),
    (".include models_global.spice",            r"models_global\.spice:1: .*models_global\.spice includes itself"),
    (".include",                                r"models_global\.spice:1: include line has no single file name"),
    (".model",                                  r"models_global\.spice:1: \.model without a name"),
    (".subckt",                                 r"models_global\.spice:1: \.subckt without a name"),
])
def test_garbled_statement_fails(copied_kit, tmp_path, line, message):
    parameters = copied_kit / "continuous" / "models_global.spice"
    parameters.write_text(line + "\n" + parameters.read_text())
    with pytest.raises(models.ModelError, match=message):
        models.write_reduced("tt", DEVICES, tmp_path / "tt.spice")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def test_command_line_writes_the_deck(kit, tmp_path):
    out = tmp_path / "lib" / "models" / "ss.spice"
    arguments = ["--process", "ss", "--out", str(out)] + [f"--device={device}" for device in DEVICES]
    assert models.main(arguments) == 0
    assert out.read_bytes() == models.write_reduced("ss", DEVICES, tmp_path / "ss.spice").read_bytes()


def test_command_line_error_exits_non_zero(kit, tmp_path, capsys):
    arguments = ["--process", "ff", "--device", DEVICES[0], "--out", str(tmp_path / "ff.spice")]
    assert models.main(arguments) == 1
    assert "models: error: " in capsys.readouterr().err


def test_module_run_exits_non_zero(kit, tmp_path):
    result = subprocess.run([sys.executable, "-m", "seam.spice.models", "--process", "tt", "--device", "nodevice",
                             "--out", str(tmp_path / "tt.spice")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "device nodevice not found in section tt" in result.stderr


def test_command_line_without_device_exits_non_zero(kit, tmp_path):
    with pytest.raises(SystemExit) as stop:
        models.main(["--process", "tt", "--out", str(tmp_path / "tt.spice")])
    assert stop.value.code != 0


# ----------------------------------------------------------------------------
# Against the full library
# ----------------------------------------------------------------------------
# Both decks hold the same subcircuits, models and parameters, so the
# simulator solves the same equations on the same time steps and the delays
# should agree to every printed digit. .meas prints seven significant digits,
# so 2e-6 allows the last digit to round either way and nothing more.
TOLERANCE = 2e-6


@pytest.mark.built
@pytest.mark.parametrize("corner", list(run_sizing.CORNERS))
def test_reduced_deck_gives_the_full_library_delays(corner, tmp_path):
    section = run_sizing.CORNERS[corner]["section"]
    reduced = models.write_reduced(section, DEVICES, tmp_path / "models" / f"{section}.spice")

    full_deck = run_sizing.render("seam_inv_1", corner)
    reduced_deck, count = re.subn(r"^\.lib\s+\S+\s+\w+[ \t]*$", f".include {reduced}", full_deck,
                                  flags=re.MULTILINE)
    assert count == 1, "the sizing bench has no single .lib line"

    delays = {}
    for name, deck in (("full", full_deck), ("reduced", reduced_deck)):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "sizing.sp").write_text(deck)
        stdout, _ = ngspice.run_batch(folder, "sizing.sp")
        delays[name] = run_sizing.parse("seam_inv_1", corner, stdout, folder / "ngspice.log")

    assert set(delays["reduced"]) == set(delays["full"]) == {"delay_rise", "delay_fall"}
    for measure, full in delays["full"].items():
        assert delays["reduced"][measure] == pytest.approx(full, rel=TOLERANCE, abs=0), measure
