# ----------------------------------------------------------------------------
# test_flops_built.py  flop study figures against second runs
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies" / "flops"))

import benches                                  # noqa: E402
import candidates                               # noqa: E402
import figures                                  # noqa: E402
import study                                    # noqa: E402
from seam.characterise import vdd_search                                                # noqa: E402
from seam.settings import CONFIG, LIMITS, SETTINGS, corners, read_toml, spice_options   # noqa: E402
from seam.spice import models, ngspice                                                  # noqa: E402

pytestmark = pytest.mark.built

# The hand calculation leaves out the Miller charge of the CLK inverter's
# drain overlap and takes each gate at VDD/2 only.
HAND_FACTOR = 1.5


@pytest.fixture(scope="module")
def chosen():
    """The chosen candidate as the study ran it, which must still be the drawn sizing."""
    results = figures.read_results(study.RESULTS)
    key = results["choice"]
    name, devices = candidates.candidate(key)
    figures_of = results["candidates"][key]
    recorded = [candidates.Device(**device) for device in figures_of["devices"]]
    assert recorded == devices, f"{study.RESULTS} holds another sizing of {key}; rerun the study"
    return key, name, devices, figures_of


@pytest.fixture(scope="module")
def setting(tmp_path_factory):
    folder = tmp_path_factory.mktemp("flops")
    corner = corners(read_toml(LIMITS))[study.CORNER]
    options = spice_options(read_toml(CONFIG))
    model_deck = folder / "models_ss.spice"
    models.write_reduced(corner["process"], read_toml(SETTINGS)["devices"],
                         model_deck)
    return folder, corner, options, model_deck


def counted_errors(folder, name, devices, wiring, setting, vdd, scale):
    """Wrong Q values of one batch run of the capture deck at vdd."""
    _, corner, options, model_deck = setting
    folder.mkdir()
    subcircuit = folder / f"{name}.spice"
    subcircuit.write_text(candidates.subcircuit(name, devices, wiring))
    text, _ = benches.capture_deck(name, subcircuit, model_deck, options, corner["temp"],
                                   study.TIMING.scaled(scale), vdd, benches.sequence(),
                                   counted=True)
    (folder / "capture.sp").write_text(text)
    output, _ = ngspice.run_batch(folder, "capture.sp")
    return vdd_search.read_errors(output)


def test_lowest_vdd_passes_and_one_step_below_fails(chosen, setting):
    key, name, devices, figures_of = chosen
    search = figures_of["nominal"]["lowest_vdd"]
    vdd, failing = search["value"], search["failing"]
    assert failing == pytest.approx(vdd - study.VDD_RESOLUTION, abs=1e-9)
    scales = {entry["vdd"]: entry["scale"] for entry in search["record"]}

    # The study's own wiring estimate, so that both runs simulate one circuit
    wiring = figures_of["wiring_capacitance"]
    folder = setting[0]
    at = counted_errors(folder / "at", name, devices, wiring, setting, vdd, scales[vdd])
    below = counted_errors(folder / "below", name, devices, wiring, setting, failing,
                           scales[failing])
    print(f"\n{key}: {at} errors at {vdd:.3f} V, {below} errors at {failing:.3f} V")
    assert at == 0
    assert below > 0


def test_clk_capacitance_against_the_gate_capacitance_of_the_model(chosen, setting):
    key, name, devices, figures_of = chosen
    folder, corner, options, model_deck = setting
    text, probes = benches.gate_deck(devices, "CLK", model_deck, options, corner["temp"],
                                     corner["vdd"], candidates.LENGTH, candidates.fingers)
    (folder / "gate").mkdir()
    (folder / "gate" / "gate.sp").write_text(text)
    output, _ = ngspice.run_batch(folder / "gate", "gate.sp")
    gates = benches.read_gate_capacitance(output, probes)
    wiring = figures_of["wiring_capacitance"]["CLK"]

    measured = figures_of["nominal"]["clk_capacitance"]["value"]
    print(f"\n{key}: CLK {measured * 1e15:.4g} fF from the study, gates {gates * 1e15:.4g} fF "
          f"and wiring {wiring * 1e15:.4g} fF by hand")
    assert figures.within_factor(measured, gates + wiring, HAND_FACTOR), \
        f"CLK {measured:.4g} F from the study against {gates + wiring:.4g} F by hand"


# ----------------------------------------------------------------------------
# Diffusion of the schematic against the drawn cells
# ----------------------------------------------------------------------------
def device_sides(netlist):
    """(net, area per um of width) of each side of every device in a Magic netlist."""
    sides = []
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        width = float(values["w"])
        sides.append((words[1], words[5], float(values["ad"]) / width))
        sides.append((words[3], words[5], float(values["as"]) / width))
    return sides


def test_diffusion_depths_are_those_of_the_drawn_cells():
    extracted = ROOT / "build" / "extracted"
    inverter = device_sides(extracted / "seam_inv_1.spice")
    assert len(inverter) == 4
    for net, _, depth in inverter:
        assert depth == pytest.approx(candidates.CONTACTED_DEPTH, abs=5e-4), net

    # The nand's pfets share their Y contact, so only its nfet sides are read.
    nand = [side for side in device_sides(extracted / "seam_nand2_1.spice")
            if side[1] == candidates.NFET]
    assert len(nand) == 4
    for net, _, depth in nand:
        expected = candidates.STACKED_DEPTH if net == "stack" else candidates.CONTACTED_DEPTH
        assert depth == pytest.approx(expected, abs=5e-4), net
