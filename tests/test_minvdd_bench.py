# ----------------------------------------------------------------------------
# test_minvdd_bench.py  minvdd_sdff_1 command and its search
# ----------------------------------------------------------------------------
import json
import math
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "signoff" / "benches"))

import minvdd_sdff_1 as bench                   # noqa: E402
from minvdd_sdff_1 import BenchError            # noqa: E402
from tests import flop_netlist                  # noqa: E402

SCHEMATIC = CASES / "sdff_schematic.cdl"
VARIABLES = ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER")
FIGURE    = re.compile(r"^vdd_min_v = (\d\.\d{3})$", re.MULTILINE)


@pytest.fixture
def clean(monkeypatch):
    for name in VARIABLES:
        monkeypatch.delenv(name, raising=False)
    return monkeypatch


# ----------------------------------------------------------------------------
# Deck writing
# ----------------------------------------------------------------------------
def test_body_of_the_product_deck_drops_title_and_end():
    body = bench.deck_body(bench.CAPTURE_DECK.read_text())
    lines = body.splitlines()
    assert not lines[0].startswith("capture_sdff_1")
    assert ".end" not in [line.strip() for line in lines]
    assert ".control" in lines and ".endc" in lines


@pytest.mark.parametrize("text, message", [
    ("",                                                   "no title line"),
    (".param vdd = 0.45\necho errors = $&errors\n.end\n",  "no title line"),
    ("* comment\necho errors = $&errors\n.end\n",          "no title line"),
    ("title\necho errors = $&errors\n",                    "0 .end lines"),
    ("title\necho errors = $&errors\n.end\n.end\n",        "2 .end lines"),
    ("title\necho wrong = $&wrong\n.end\n",                "does not print errors"),
])
def test_garbled_deck_fails(text, message):
    with pytest.raises(BenchError, match=message):
        bench.deck_body(text, "deck.sp")


def test_capture_deck_sets_vdd_last():
    text = bench.capture_deck("body line", "/h/header.spice", "/n/cell.spice", 0.215)
    assert text.splitlines() == ["capture_sdff_1 at 0.215 V",
                                 '.include "/h/header.spice"',
                                 '.include "/n/cell.spice"',
                                 "body line",
                                 ".param vdd=0.215",
                                 ".end"]


@pytest.mark.parametrize("vdd", ["0.3", -0.1, 0, math.nan, math.inf, True, None])
def test_capture_deck_refuses_a_bad_vdd(vdd):
    with pytest.raises(BenchError, match="is not a positive number"):
        bench.capture_deck("body", "header", "netlist", vdd)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
class Options:
    def __init__(self, **values):
        self.__dict__.update(values)


def test_option_wins_over_the_environment(clean):
    clean.setenv("SIGNOFF_DIR", "from_environment")
    assert bench.given(Options(folder="from_option"), "folder", "SIGNOFF_DIR") == "from_option"


def test_environment_serves_without_an_option(clean):
    clean.setenv("SIGNOFF_DIR", "from_environment")
    assert bench.given(Options(folder=None), "folder", "SIGNOFF_DIR") == "from_environment"


@pytest.mark.parametrize("value", [None, "", "  "])
def test_missing_input_names_option_and_variable(clean, value):
    if value is not None:
        clean.setenv("SIGNOFF_NETLIST", value)
    with pytest.raises(BenchError, match="no netlist: give --netlist or set SIGNOFF_NETLIST"):
        bench.given(Options(netlist=None), "netlist", "SIGNOFF_NETLIST")


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="header .*nothing.spice not found"):
        bench.existing("header", str(tmp_path / "nothing.spice"))


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(BenchError, match="corner nocorner is not in seam.limits.toml"):
        bench.write_header("nocorner", tmp_path)


def test_header_of_a_corner(tmp_path, monkeypatch):
    written = []

    def reduced(process, devices, path):
        written.append((process, tuple(devices)))
        pathlib.Path(path).write_text("* models\n")
        return path

    monkeypatch.setattr(bench.models, "write_reduced", reduced)
    header = bench.write_header("ss_n40C_0v45", tmp_path)
    assert written == [("ss", ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"))]
    lines = header.read_text().splitlines()
    assert lines[1] == f'.include "{(tmp_path / "models_ss.spice").resolve()}"'
    assert lines[2:] == [".options gmin=1e-18 abstol=1e-18", ".temp -40", ".param vdd=0.45"]


# ----------------------------------------------------------------------------
# Search on made-up responses
# ----------------------------------------------------------------------------
def response(lowest, errors=3):
    """A flop that captures at lowest and above, with errors below it."""
    calls = []

    def run(folder, body, header, netlist, vdd):
        calls.append(vdd)
        wrong = 0 if vdd >= lowest - 1e-12 else errors
        return wrong, 800e-6, 25e-6
    return run, calls


@pytest.mark.parametrize("lowest, failing", [(0.22, 0.215), (0.185, 0.18), (0.095, 0.09)])
def test_search_brackets_the_lowest_vdd(monkeypatch, tmp_path, lowest, failing):
    run, calls = response(lowest)
    monkeypatch.setattr(bench, "run_capture", run)
    found, record = bench.search(tmp_path, "body", "header", "netlist")
    assert (found.vdd, found.failing) == (pytest.approx(lowest), pytest.approx(failing))
    assert [entry["vdd"] for entry in record] == calls
    assert all(entry["errors"] == (entry["vdd"] < lowest - 1e-12) * 3 for entry in record)


def test_search_passing_at_the_floor_says_so(monkeypatch, tmp_path):
    run, _ = response(0.01)
    monkeypatch.setattr(bench, "run_capture", run)
    found, _ = bench.search(tmp_path, "body", "header", "netlist")
    assert found.floor_reached and found.vdd == pytest.approx(bench.FLOOR)


def test_search_failing_at_the_top_fails(monkeypatch, tmp_path):
    run, _ = response(0.6)
    monkeypatch.setattr(bench, "run_capture", run)
    with pytest.raises(BenchError, match="already fails at 0.55 V"):
        bench.search(tmp_path, "body", "header", "netlist")


def test_search_with_a_failed_run_fails_with_its_cause(monkeypatch, tmp_path):
    def run(folder, body, header, netlist, vdd):
        if vdd < 0.4:
            raise BenchError(f"capture at {vdd:.9g} V: reads that could not be taken: fall8")
        return 0, 1e-3, 1e-5

    monkeypatch.setattr(bench, "run_capture", run)
    with pytest.raises(BenchError, match=r"^capture at 0.375 V: reads that could not be taken"):
        bench.search(tmp_path, "body", "header", "netlist")


def test_search_with_a_non_monotonic_response_fails(monkeypatch, tmp_path):
    def run(folder, body, header, netlist, vdd):
        return (0 if vdd > 0.3 or vdd < 0.1 else 5), 1e-3, 1e-5

    monkeypatch.setattr(bench, "run_capture", run)
    with pytest.raises(BenchError, match="non-monotonic"):
        bench.search(tmp_path, "body", "header", "netlist")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def test_command_without_inputs_exits_non_zero(clean, capsys):
    assert bench.main([]) == 1
    assert "no folder: give --folder or set SIGNOFF_DIR" in capsys.readouterr().err


def test_command_without_corner_exits_non_zero(clean, capsys, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    assert bench.main(["--folder", str(tmp_path), "--netlist", str(SCHEMATIC),
                       "--header", str(header)]) == 1
    assert "no corner: give --corner or set SIGNOFF_CORNER" in capsys.readouterr().err


def test_command_with_corner_and_header_exits_non_zero(clean, capsys, tmp_path):
    assert bench.main(["--folder", str(tmp_path), "--netlist", str(SCHEMATIC),
                       "--corner", "ss_n40C_0v45", "--header", "header.spice"]) == 1
    assert "goes without --header" in capsys.readouterr().err


def test_command_with_missing_netlist_exits_non_zero(clean, capsys, tmp_path):
    assert bench.main(["--folder", str(tmp_path), "--netlist", str(tmp_path / "none.spice"),
                       "--corner", "ss_n40C_0v45"]) == 1
    assert "none.spice not found" in capsys.readouterr().err


def test_command_reads_the_signoff_environment(clean, capsys, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    clean.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    clean.setenv("SIGNOFF_NETLIST", str(SCHEMATIC))
    clean.setenv("SIGNOFF_HEADER", str(header))
    clean.setenv("SIGNOFF_CORNER", "ss_n40C_0v45")
    seen = []

    def run(folder, body, used_header, netlist, vdd):
        seen.append((used_header, netlist))
        return (0 if vdd >= 0.22 - 1e-12 else 7), 1e-3, 1e-5

    clean.setattr(bench, "run_capture", run)
    assert bench.main([]) == 0
    assert FIGURE.findall(capsys.readouterr().out) == ["0.220"]
    assert set(seen) == {(header.resolve(), SCHEMATIC.resolve())}
    record = json.loads((tmp_path / "run" / "search.json").read_text())
    assert (record["corner"], record["vdd_min"], record["failing"]) == ("ss_n40C_0v45", 0.22, 0.215)


def test_command_notes_a_pass_at_the_floor(clean, capsys, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    clean.setattr(bench, "run_capture", lambda *arguments: (0, 1e-3, 1e-5))
    clean.setenv("SIGNOFF_CORNER", "ss_n40C_0v45")
    assert bench.main(["--folder", str(tmp_path), "--netlist", str(SCHEMATIC),
                       "--header", str(header)]) == 0
    captured = capsys.readouterr()
    assert FIGURE.findall(captured.out) == ["0.050"]
    assert "still captured at the floor of 0.05 V" in captured.err


# ----------------------------------------------------------------------------
# Search on the cell
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def slow_search(tmp_path_factory):
    """The command at ss_n40C_0v45 on the cell: its folder, netlist and record."""
    folder = tmp_path_factory.mktemp("minvdd")
    netlist = flop_netlist.netlist()
    capture = pytest.MonkeyPatch()
    try:
        for name in VARIABLES:
            capture.delenv(name, raising=False)
        status = bench.main(["--corner", "ss_n40C_0v45", "--netlist", str(netlist),
                             "--folder", str(folder / "search")])
    finally:
        capture.undo()
    assert status == 0, f"search on {netlist} failed"
    record = json.loads((folder / "search" / "search.json").read_text())
    return folder / "search", netlist, record


@pytest.mark.built
@pytest.mark.xdist_group("minvdd_search")
def test_search_ends_one_resolution_step_apart(slow_search):
    _, _, record = slow_search
    assert record["failing"] == pytest.approx(record["vdd_min"] - bench.RESOLUTION, abs=1e-9)
    runs = {round(entry["vdd"], 9): entry for entry in record["runs"]}
    assert runs[record["vdd_min"]]["errors"] == 0
    assert runs[record["failing"]]["errors"] > 0


@pytest.mark.built
@pytest.mark.xdist_group("minvdd_search")
def test_figure_holds_against_two_plain_transients(slow_search):
    folder, netlist, record = slow_search
    plain = folder.parent / "plain"
    plain.mkdir()
    header = bench.write_header("ss_n40C_0v45", plain)
    body = bench.deck_body(bench.CAPTURE_DECK.read_text())
    vdd = record["vdd_min"]
    at, _, _ = bench.run_capture(plain / "at", body, header, netlist, vdd)
    below, _, _ = bench.run_capture(plain / "below", body, header, netlist, vdd - bench.RESOLUTION)
    assert at == 0
    assert below > 0


@pytest.mark.built
def test_failed_simulation_exits_non_zero(clean, capsys, tmp_path):
    assert bench.main(["--corner", "ss_n40C_0v45", "--netlist",
                       str(CASES / "sdff_other_cell.cdl"), "--folder", str(tmp_path)]) == 1
    assert "capture at 0.55 V" in capsys.readouterr().err
