# ----------------------------------------------------------------------------
# test_capture_bench.py  capture_sdff_1 deck, its counting and reading
# ----------------------------------------------------------------------------
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "signoff" / "benches"))
sys.path.insert(0, str(ROOT / "studies" / "flops"))

import benches                                  # noqa: E402
import minvdd_sdff_1 as bench                   # noqa: E402
from minvdd_sdff_1 import BenchError            # noqa: E402
from seam.characterise import vdd_search                     # noqa: E402
from tests import flop_netlist                  # noqa: E402

DECK    = ROOT / "signoff" / "benches" / "capture_sdff_1.sp"
CORNERS = {"tt_027C_0v50": 0.50, "ss_n40C_0v45": 0.45}

# The deck's own rule puts the ss_n40C_0v45 period and ramp at these values,
# and the tt_027C_0v50 period at the value its comment states.
SLOW_PERIOD    = 800e-6
SLOW_RAMP      = 25e-6
TYPICAL_PERIOD = 3.116e-6

PWL_START = re.compile(r"pwl\(0 (0|\{vdd\})")
PWL_POINT = re.compile(r"\{([\d.]+)\*period([+-])ramp/2\}\s+(0|\{vdd\})")
CYCLE     = re.compile(r"^\* cycle (\d+)\s+D (\d)\s+SCD (\d)\s+SCE (\d)\s+Q (\d)\s*$", re.MULTILINE)
MOMENT    = re.compile(r"^let moment = ([\d.]+)\*period\nmeas tran (rise|fall)(\d+) find v\(q\) "
                       r"at=\$&moment$", re.MULTILINE)
WRONG     = re.compile(r"^let wrong(\d+) = \(abs\(rise\1( - vdd)?\) gt window\) \| "
                       r"\(abs\(fall\1( - vdd)?\) gt window\)$", re.MULTILINE)
CAPTURED  = re.compile(r"^captured =(.*)$", re.MULTILINE)


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------
def deck_text():
    return DECK.read_text()


def source_line(text, name):
    """One source's line with its continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    lines = [line for line in joined.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, f"{len(lines)} lines for source {name}"
    return lines[0]


def levels_at_edges(text, name, count):
    """The level of one input at each rising CLK edge, in 0 and 1."""
    line = source_line(text, name)
    start = PWL_START.search(line)
    assert start, f"{name} does not start its pwl at time 0"
    level = 1 if start[1] == "{vdd}" else 0
    points = [(float(time), sign, 1 if value == "{vdd}" else 0)
              for time, sign, value in PWL_POINT.findall(line)]
    result = []
    for cycle in range(count):
        edge = cycle + 0.5
        current = level
        for time, _, value in points:
            if time < edge:
                current = value
        result.append(current)
    return result, points


def deck_patterns(text):
    columns = [levels_at_edges(text, name, bench.CYCLES)[0] for name in ("vd", "vscd", "vsce")]
    return [tuple(column[cycle] for column in columns) for cycle in range(bench.CYCLES)]


def test_inputs_follow_the_study_sequence():
    assert deck_patterns(deck_text()) == benches.sequence()


def test_every_pattern_is_met_from_both_stored_values():
    pairs = benches.coverage(deck_patterns(deck_text()))
    assert len(pairs) == 16


def test_inputs_move_0_4_periods_after_a_rising_edge():
    text = deck_text()
    for name in ("vd", "vscd", "vsce"):
        _, points = levels_at_edges(text, name, bench.CYCLES)
        assert points, f"{name} never moves"
        for time, _, _ in points:
            assert time % 1 == pytest.approx(0.9), f"{name} moves at {time} periods"
        # each move is a falling and a rising point of one ramp
        assert [sign for _, sign, _ in points] == ["-", "+"] * (len(points) // 2)


def test_cycle_comments_name_the_pattern_and_the_selected_value():
    cycles = [(int(k), (int(d), int(scd), int(sce)), int(q)) for k, d, scd, sce, q in
              CYCLE.findall(deck_text())]
    assert [cycle for cycle, _, _ in cycles] == list(range(bench.CYCLES))
    assert [pattern for _, pattern, _ in cycles] == benches.sequence()
    assert [q for _, pattern, q in cycles] == [benches.selected(p) for p in benches.sequence()]


def test_each_cycle_is_counted_against_the_rail_it_selects():
    found = {int(cycle): (bool(rise), bool(fall)) for cycle, rise, fall in WRONG.findall(deck_text())}
    assert sorted(found) == list(range(bench.CYCLES))
    for cycle, pattern in enumerate(benches.sequence()):
        high = bool(benches.selected(pattern))
        assert found[cycle] == (high, high), f"cycle {cycle} compares against the wrong rail"


def test_reads_fall_inside_each_clock_phase_and_the_run():
    text = deck_text()
    reads = {(edge, int(cycle)): float(moment) for moment, edge, cycle in MOMENT.findall(text)}
    assert sorted(f"{edge}{cycle}" for edge, cycle in reads) == sorted(bench.READS)
    for (edge, cycle), moment in reads.items():
        if edge == "rise":
            # after the rising edge, before the inputs move and CLK falls
            assert cycle + 0.5 < moment < cycle + 0.9
        else:
            # after the falling edge, before the next rising edge
            assert cycle + 1.0 < moment < cycle + 1.5
    stop = re.search(r"^let stop = ([\d.]+)\*period$", text, re.MULTILINE)
    assert stop and float(stop[1]) > max(reads.values())


def test_errors_add_every_cycle_once():
    line = re.search(r"^let errors = (.*)$", deck_text(), re.MULTILINE)
    assert line, "no errors line"
    assert line[1].split(" + ") == [f"wrong{cycle}" for cycle in range(bench.CYCLES)]


def test_captured_is_one_only_for_no_errors():
    lines = [line.strip() for line in deck_text().splitlines()]
    assert lines.count("let captured = errors eq 0") == 1
    assert lines.count("echo captured = $&captured") == 1
    assert lines.index("let errors = " + " + ".join(f"wrong{cycle}" for cycle in range(bench.CYCLES))) \
        < lines.index("let captured = errors eq 0") < lines.index("echo captured = $&captured")


# ----------------------------------------------------------------------------
# Netlist of the cell
# ----------------------------------------------------------------------------
def cell_files(root, layout=False, extracted=False, schematic=True):
    folder = root / "cells" / "seam_sdff_1"
    folder.mkdir(parents=True)
    if layout:
        (folder / "layout.py").write_text("# generator\n")
    if schematic:
        (folder / "seam_sdff_1.cdl").write_text("* schematic\n")
    if extracted:
        (root / "build" / "extracted").mkdir(parents=True)
        (root / "build" / "extracted" / "seam_sdff_1.spice").write_text("* extracted\n")
    return root


def test_undrawn_cell_runs_on_its_schematic(tmp_path):
    root = cell_files(tmp_path)
    assert flop_netlist.netlist(root) == root.resolve() / "cells" / "seam_sdff_1" / "seam_sdff_1.cdl"


def test_drawn_cell_runs_on_its_extraction(tmp_path):
    root = cell_files(tmp_path, layout=True, extracted=True)
    assert flop_netlist.netlist(root) == root.resolve() / "build" / "extracted" / "seam_sdff_1.spice"


def test_stale_extraction_of_an_undrawn_cell_is_not_taken(tmp_path):
    root = cell_files(tmp_path, extracted=True)
    assert flop_netlist.netlist(root).name == "seam_sdff_1.cdl"


def test_drawn_cell_without_extraction_fails(tmp_path):
    root = cell_files(tmp_path, layout=True)
    with pytest.raises(flop_netlist.NetlistError, match="is drawn but .*seam_sdff_1.spice is missing"):
        flop_netlist.netlist(root)


def test_cell_without_any_netlist_fails(tmp_path):
    root = cell_files(tmp_path, schematic=False)
    with pytest.raises(flop_netlist.NetlistError, match="neither a layout generator nor a schematic"):
        flop_netlist.netlist(root)


# ----------------------------------------------------------------------------
# Reading a run's output
# ----------------------------------------------------------------------------
def good_output():
    return (CASES / "sdff_capture_output.txt").read_text()


def replaced(text, old, new, count=1):
    assert text.count(old) == count, f"{old!r} occurs {text.count(old)} times"
    return text.replace(old, new)


def test_good_output_counts_zero():
    assert bench.count_errors(good_output()) == 0


def test_clock_of_good_output():
    assert bench.clock(good_output()) == (pytest.approx(SLOW_PERIOD), pytest.approx(2.5e-05))


def test_stopped_run_fails_on_its_messages():
    output = (CASES / "sdff_capture_stopped_output.txt").read_text()
    messages = (CASES / "sdff_capture_stopped_messages.txt").read_text()
    with pytest.raises(BenchError, match="could not be taken: fall8"):
        bench.count_errors(output, messages)


def test_stopped_run_fails_on_its_output_alone():
    output = (CASES / "sdff_capture_stopped_output.txt").read_text()
    with pytest.raises(BenchError, match="could not be taken: fall8, rise9"):
        bench.count_errors(output)


def test_stopped_run_prints_no_count():
    output = (CASES / "sdff_capture_stopped_output.txt").read_text()
    with pytest.raises(vdd_search.SearchError, match="is not a number"):
        vdd_search.read_errors(output)


@pytest.mark.parametrize("count", [1, 17])
def test_counts_up_to_the_cycles_are_read(count):
    text = replaced(good_output(), "errors = 0", f"errors = {count}")
    assert bench.count_errors(text) == count


@pytest.mark.parametrize("value, message", [
    ("18",  "above the 17 cycles"),
    ("1.5", "not a whole number"),
    ("-1",  "not a whole number"),
    ("",    "is not a number"),
    ("nan", "not a whole number"),
])
def test_garbled_counts_fail(value, message):
    text = replaced(good_output(), "errors = 0", f"errors = {value}")
    with pytest.raises(BenchError, match=message):
        bench.count_errors(text)


def test_missing_count_fails():
    with pytest.raises(BenchError, match="0 'errors =' lines"):
        bench.count_errors(replaced(good_output(), "errors = 0", ""))


def test_second_count_fails():
    with pytest.raises(BenchError, match="2 'errors =' lines"):
        bench.count_errors(replaced(good_output(), "errors = 0", "errors = 0\nerrors = 0"))


def test_missing_read_fails():
    text = re.sub(r"(?m)^fall16 .*\n", "", good_output())
    with pytest.raises(BenchError, match="1 of 34 reads missing: fall16"):
        bench.count_errors(text)


def test_read_printed_twice_fails():
    line = re.search(r"(?m)^rise3 .*$", good_output())[0]
    with pytest.raises(BenchError, match="read rise3 printed twice"):
        bench.count_errors(replaced(good_output(), line, f"{line}\n{line}"))


def test_garbled_read_fails():
    text = re.sub(r"(?m)^(rise7\s+=\s+)\S+", r"\1nan", good_output())
    with pytest.raises(BenchError, match="read rise7 is 'nan'"):
        bench.count_errors(text)


def test_unknown_read_fails():
    text = replaced(good_output(), "errors = 0", "rise17              =  1.0e-06\nerrors = 0")
    with pytest.raises(BenchError, match="reads the deck does not take: rise17"):
        bench.count_errors(text)


@pytest.mark.parametrize("line", [
    "Error: no such vector rise4",
    "doAnalyses: TRAN:  Timestep too small; time = 0.001, timestep = 1e-21: trouble with node q",
    "ERROR: fatal error in ngspice, exit(1)",
])
def test_ngspice_errors_fail(line):
    with pytest.raises(BenchError, match="ngspice: "):
        bench.count_errors(good_output(), line)


def test_missing_clock_fails():
    line = re.search(r"(?m)^clock period .*$", good_output())[0]
    with pytest.raises(BenchError, match="0 'clock period' lines"):
        bench.clock(replaced(good_output(), line, ""))


def test_second_clock_fails():
    line = re.search(r"(?m)^clock period .*$", good_output())[0]
    with pytest.raises(BenchError, match="2 'clock period' lines"):
        bench.clock(replaced(good_output(), line, f"{line}\n{line}"))


@pytest.mark.parametrize("period, ramp, message", [
    ("nan",     "2.5E-05",    "clock period 'nan'"),
    ("-0.0008", "2.5E-05",    "clock period '-0.0008'"),
    ("0.0008",  "0",          "clock ramp '0'"),
])
def test_garbled_clock_fails(period, ramp, message):
    line = re.search(r"(?m)^clock period .*$", good_output())[0]
    text = replaced(good_output(), line, f"clock period {period} s ramp {ramp} s")
    with pytest.raises(BenchError, match=message):
        bench.clock(text)


# ----------------------------------------------------------------------------
# Runs on the cell
# ----------------------------------------------------------------------------
def forced(body, windows):
    """A copy in which Q is inverted while time lies in any window, in periods.

    The cell drives q_cell with the load, and a behavioural source gives q.
    """
    body = replaced(body, "xdut     clk d scd sce 0 0 vpwr vpwr q  seam_sdff_1",
                    "xdut     clk d scd sce 0 0 vpwr vpwr q_cell  seam_sdff_1")
    body = replaced(body, "cload    q     0  4.8f", "cload    q_cell  0  4.8f")
    inside = " || ".join(f"(time > {{{start}*period}} && time < {{{end}*period}})"
                         for start, end in windows)
    return body + f"\nbforce  q  0  v = ({inside}) ? {{vdd}} - v(q_cell) : v(q_cell)\n"


def captured(folder):
    """The 0/1 figure that one run printed, as text."""
    found = CAPTURED.findall((folder / "ngspice.log").read_text())
    assert len(found) == 1, f"{len(found)} 'captured =' lines in {folder}"
    return found[0].strip()


@pytest.fixture(scope="module")
def setting(tmp_path_factory):
    """A header per corner, the deck's body and the cell's netlist."""
    folder = tmp_path_factory.mktemp("capture")
    headers = {}
    for corner in CORNERS:
        (folder / corner).mkdir()
        headers[corner] = bench.write_header(corner, folder / corner)
    return folder, headers, bench.deck_body(deck_text()), flop_netlist.netlist()


@pytest.mark.built
@pytest.mark.parametrize("corner", list(CORNERS))
def test_cell_captures_every_pattern(setting, corner):
    folder, headers, body, netlist = setting
    wrong, period, ramp = bench.run_capture(folder / corner / "plain", body, headers[corner],
                                            netlist, CORNERS[corner])
    assert wrong == 0, f"{wrong} wrong cycles on {netlist}"
    assert captured(folder / corner / "plain") == "1"
    if corner == "ss_n40C_0v45":
        assert period == pytest.approx(SLOW_PERIOD, rel=1e-4)
        assert ramp == pytest.approx(SLOW_RAMP, rel=1e-4)
    else:
        # the tt units carry about 260 times the current per volt of the ss ones
        assert period == pytest.approx(TYPICAL_PERIOD, rel=1e-3)
        assert ramp / period == pytest.approx(SLOW_RAMP / SLOW_PERIOD, rel=1e-4)


@pytest.mark.built
@pytest.mark.parametrize("windows, count", [
    ([],                        0),
    ([(5.6, 6.6)],              1),
    ([(13.3, 13.6)],            1),
    ([(2.6, 3.6), (9.6, 10.6)], 2),
], ids=["none", "both reads of cycle 5", "falling read of cycle 12", "cycles 2 and 9"])
def test_forced_q_is_counted_once_per_cycle(setting, windows, count):
    # At tt the period is far from the deck's 800 us default, so the windows
    # also show that the altered period reaches every source.
    folder, headers, body, netlist = setting
    corner = "tt_027C_0v50"
    copy = forced(body, windows or [(30, 31)])
    name = "forced_" + "_".join(f"{start:g}" for start, _ in windows)
    wrong, _, _ = bench.run_capture(folder / corner / name, copy, headers[corner], netlist,
                                    CORNERS[corner])
    assert wrong == count
    assert captured(folder / corner / name) == ("1" if count == 0 else "0")


@pytest.mark.built
def test_run_that_stops_early_fails(setting):
    folder, headers, body, netlist = setting
    corner = "ss_n40C_0v45"
    copy = replaced(body, "let stop = 17.47*period", "let stop = 9*period")
    with pytest.raises(BenchError, match="could not be taken: fall8"):
        bench.run_capture(folder / corner / "stopped", copy, headers[corner], netlist,
                          CORNERS[corner])

    # The deck itself prints neither a count nor a capture.
    output = (folder / corner / "stopped" / "ngspice.log").read_text()
    assert re.search(r"(?m)^errors =\s*$", output)
    assert captured(folder / corner / "stopped") == ""


@pytest.mark.built
def test_netlist_without_the_cell_fails(setting):
    folder, headers, body, _ = setting
    corner = "ss_n40C_0v45"
    with pytest.raises(BenchError, match="capture at 0.45 V"):
        bench.run_capture(folder / corner / "other", body, headers[corner],
                          CASES / "sdff_other_cell.cdl", CORNERS[corner])
