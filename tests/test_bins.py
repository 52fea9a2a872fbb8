# ----------------------------------------------------------------------------
# test_bins.py  model bin edges and every drawn size
# ----------------------------------------------------------------------------
import pathlib
import tomllib

import pytest

from seam.spice import bins

ROOT   = pathlib.Path(__file__).resolve().parents[1]
CASES  = pathlib.Path(__file__).parent / "cases"
MODELS = CASES / "bins_models.spice"


@pytest.fixture(scope="module")
def edges():
    return bins.device_edges(MODELS)


def inverter(nfet_width="0.42", nfet_length="0.17", pfet_width="0.52", pfet_length="0.15"):
    return (".subckt inverter A Y VGND VNB VPB VPWR\n"
            f"XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w={nfet_width} l={nfet_length}\n"
            f"XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w={pfet_width} l={pfet_length}\n"
            ".ends inverter\n")


def breaches(text, edges):
    return [message for size in bins.netlist_sizes(text, "case.cdl") for message in bins.breaches(size, edges)]


# ----------------------------------------------------------------------------
# Model file
# ----------------------------------------------------------------------------
def test_shared_edges_of_the_case(edges):
    assert edges == {"nfet_01v8_lvt": {"l": [180], "w": [1000]},
                     "pfet_01v8":     {"l": [], "w": [550]}}


def test_shared_edges_in_either_order():
    listed = bins.read_bins("nfet_01v8_lvt", MODELS)
    assert bins.shared_edges(listed) == bins.shared_edges(list(reversed(listed)))


def test_bins_are_read_in_nanometres():
    listed = bins.read_bins("pfet_01v8", MODELS)
    assert {(item.lmin, item.lmax, item.wmin, item.wmax) for item in listed} == {(150, 180, 550, 1000),
                                                                                (150, 180, 420, 550)}


def test_a_device_whose_bins_are_missing_fails():
    with pytest.raises(bins.BinError, match="no model bins of pfet_01v8"):
        bins.device_edges(CASES / "bins_models_no_pfet.spice")


def test_a_bin_without_lmax_fails():
    with pytest.raises(bins.BinError, match="lacks lmax"):
        bins.read_bins("nfet_01v8_lvt", CASES / "bins_models_garbled.spice")


def test_a_missing_model_file_fails(tmp_path):
    with pytest.raises(bins.BinError, match="cannot be read"):
        bins.read_bins("nfet_01v8_lvt", tmp_path / "models_fet.spice")


def test_a_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(bins.BinError, match="not found"):
        bins.device_edges()


# ----------------------------------------------------------------------------
# Rule
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("length, passes", [
    ("0.178", False),
    ("0.177", True),
    ("0.182", False),
    ("0.183", True),
    ("0.18", False),
    ("0.15", True),
])
def test_distance_from_a_shared_length_edge(edges, length, passes):
    found = breaches(inverter(nfet_length=length), edges)
    assert (not found) == passes, found


@pytest.mark.parametrize("width, passes", [("0.548", False), ("0.547", True), ("0.552", False),
                                           ("0.553", True), ("0.998", True), ("1.0", True)])
def test_distance_from_a_shared_width_edge(edges, width, passes):
    # pfet_01v8's bins in the case end at 1.0 um, an edge no other bin meets.
    found = breaches(inverter(pfet_width=width), edges)
    assert (not found) == passes, found


def test_the_least_width_is_exempt(edges):
    assert not breaches(inverter(nfet_width="0.42", pfet_width="0.42"), edges)


def test_a_breach_names_file_device_and_edge(edges):
    found = breaches(inverter(nfet_length="0.179"), edges)
    assert found == ["case.cdl: XN0: nfet_01v8_lvt L = 179 nm lies 1 nm from the shared edge at 180 nm"]


def test_fingers_are_judged_by_their_own_width(edges):
    text = "XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=2\n"
    assert bins.netlist_sizes(text, "case.cdl")[0].w_nm == 550
    assert breaches(text, edges)


def test_a_continued_instance_line_is_read():
    text = "XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt\n+ w=0.42 l=0.17\n"
    assert bins.netlist_sizes(text, "case.cdl")[0].l_nm == 170


@pytest.mark.parametrize("line, message", [
    ("XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=", "unreadable parameter"),
    ("XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42", "has no l"),
    ("XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.17 0.5", "unreadable parameter"),
    ("XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w={width} l=0.17", "not a number"),
    ("XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=-0.42 l=0.17", "not a positive size"),
    ("XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15", "pfet_01v8_hvt, not one of"),
    ("+ w=0.42 l=0.17", "follows no statement"),
])
def test_a_garbled_or_foreign_line_fails(line, message):
    with pytest.raises(bins.BinError, match=message):
        bins.netlist_sizes(line + "\n", "case.cdl")


def test_a_netlist_without_devices_fails(tmp_path):
    path = tmp_path / "empty.cdl"
    path.write_text(".subckt empty A\n.ends empty\n")
    with pytest.raises(bins.BinError, match="no library device"):
        bins.check_netlist(path, {})


# ----------------------------------------------------------------------------
# Every size the project draws or simulates
# ----------------------------------------------------------------------------
# The device study's own decks are left out, because they draw sizes on and
# beside the edges to measure them. A bench that includes a schematic draws
# no device of its own and is judged through that schematic.
NETLISTS = sorted(
    [path for path in ROOT.glob("cells/*/*.cdl")]
    + [path for path in ROOT.glob("cells/*/*.sp") if bins.PREFIX in path.read_text()]
    + [path for path in ROOT.glob("signoff/benches/*.sp")]
    + [ROOT / "devices" / "ring.sp"]
    + [path for path in ROOT.glob("tests/cases/*.cdl")])


@pytest.fixture(scope="module")
def kit_edges():
    return bins.device_edges()


def test_device_sizes_keep_clear(kit_edges):
    table = tomllib.loads((ROOT / "tech" / "devices.toml").read_text())
    for device in bins.DEVICES:
        size = bins.Size(device, round(table[device]["l_um"] * 1000), round(table[device]["w_um"] * 1000),
                         "tech/devices.toml")
        assert not bins.breaches(size, kit_edges)


@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: str(path.relative_to(ROOT)))
def test_netlists_keep_clear(kit_edges, path):
    assert bins.check_netlist(path, kit_edges) == []


def test_flop_study_netlists_keep_clear(kit_edges):
    from studies.flops import candidates

    for key in candidates.CANDIDATES:
        for label, sizing in candidates.SIZINGS[key]:
            name, devices = candidates.candidate(key, sizing)
            text = candidates.subcircuit(name, devices, {})
            found = [message for size in bins.netlist_sizes(text, f"{name} {label}")
                     for message in bins.breaches(size, kit_edges)]
            assert found == []


@pytest.mark.built
def test_extracted_cells_keep_clear(kit_edges):
    library = tomllib.loads((ROOT / "signoff" / "seam.toml").read_text())["library"]["cells"]
    assert library
    for cell in library:
        assert bins.check_netlist(ROOT / "build" / "extracted" / f"{cell}.spice", kit_edges) == []
