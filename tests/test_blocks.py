# ----------------------------------------------------------------------------
# test_blocks.py  tap distance and block report on small cases
# ----------------------------------------------------------------------------
import pathlib
import shutil

import pytest

from seam.blocks import routed
from seam.blocks.routed import BlockError

CASES    = pathlib.Path(__file__).parent / "cases"
TAPS     = CASES / "blocks_taps"
BLOCK    = CASES / "blocks_block"
CORNERS  = CASES / "blocks_corners"
METRICS  = CASES / "blocks_metrics"
PLATFORM = BLOCK / "platform.mk"
NAMES    = ["ss_n40C_0v45", "tt_027C_0v50"]


# ----------------------------------------------------------------------------
# Farthest point of a row half
# ----------------------------------------------------------------------------
def test_farthest_lies_where_two_taps_are_equally_near():
    # Own tap at 0 (1.36 up), abutting-row tap at 10 (2.72 up), span 0 to 10.
    # Equal where x^2 + 1.36^2 = (x - 10)^2 + 2.72^2, so
    # x = (100 + 7.3984 - 1.8496) / 20 = 5.27744 and
    # d = sqrt(5.27744^2 + 1.8496) = sqrt(29.7010) = 5.4499.
    # The ends give 1.36 at x = 0 and 2.72 at x = 10.
    distance, x = routed.farthest([(0.0, 1.36), (10.0, 2.72)], 0.0, 10.0)
    assert x == pytest.approx(5.27744, abs=1e-5)
    assert distance == pytest.approx(5.4499, abs=1e-4)


def test_farthest_lies_at_a_row_end():
    # One tap at 2 (1.36 up) on 0 to 10: x = 10 gives sqrt(64 + 1.8496) = 8.1148.
    distance, x = routed.farthest([(2.0, 1.36)], 0.0, 10.0)
    assert (distance, x) == (pytest.approx(8.1148, abs=1e-4), 10.0)


# ----------------------------------------------------------------------------
# Tap distance of a DEF
# ----------------------------------------------------------------------------
def test_hand_case():
    # hand.def: rows 0 to 9.2 um, ROW_0 N, ROW_1 FS, ROW_2 N, taps 0.46 wide.
    # Tap centres: ROW_0 0.23 and 8.97, ROW_1 8.97, ROW_2 0.23, 4.37 and 8.97.
    # ROW_1's nwell is its bottom half, shared with ROW_0's top half. Its own
    # tap at 8.97 counts 1.36 up and ROW_0's taps count 2.72 up. The own tap
    # and ROW_0's tap at 0.23 are equally near where
    #   (x - 0.23)^2 + 2.72^2 = (x - 8.97)^2 + 1.36^2
    #   x = (80.4609 - 0.0529 + 1.8496 - 7.3984) / 17.48 = 4.28256
    #   d = sqrt(4.05256^2 + 7.3984) = sqrt(23.8216) = 4.8807 um.
    # The ends give 2.73 (x = 0) and 1.38 (x = 9.2). The next worst half is
    # ROW_0's pwell, sqrt(4.37^2 + 1.36^2) = 4.5767 um at x = 4.6.
    worst = routed.worst_tap_distance(TAPS / "hand.def")
    assert worst.distance == pytest.approx(4.8807, abs=0.005)
    assert (worst.row, worst.well) == ("ROW_1", "nwell")
    assert worst.x == pytest.approx(4.2826, abs=0.005)

    halves = {(result.row, result.well): result.distance
              for result in routed.tap_distances(TAPS / "hand.def")}
    assert len(halves) == 6
    assert halves[("ROW_0", "pwell")] == pytest.approx(4.5767, abs=0.005)


def test_just_under_the_limit_passes():
    # Centres 0.23 and 28.077, midpoint 14.1535: sqrt(13.9235^2 + 1.36^2) = 13.9898 um.
    worst = routed.check_taps(TAPS / "under.def", limit=14.0)
    assert worst.distance == pytest.approx(13.9898, abs=0.001)
    assert worst.x == pytest.approx(14.1535, abs=0.001)


def test_just_past_the_limit_fails():
    # Centres 0.23 and 28.118, midpoint 14.174: sqrt(13.944^2 + 1.36^2) = 14.0102 um.
    assert routed.worst_tap_distance(TAPS / "past.def").distance == pytest.approx(14.0102, abs=0.001)
    with pytest.raises(BlockError, match=r"past\.def.*ROW_0.*14\.01 um"):
        routed.check_taps(TAPS / "past.def", limit=14.0)


def test_worst_row_first():
    # ROW_0 taps 8.74 um apart give 4.5767 um, ROW_1 taps 7.82 apart give 4.1398 um.
    worst = routed.worst_tap_distance(TAPS / "worst_first.def")
    assert (worst.row, round(worst.distance, 4)) == ("ROW_0", 4.5767)


def test_worst_row_last():
    worst = routed.worst_tap_distance(TAPS / "worst_last.def")
    assert (worst.row, round(worst.distance, 4)) == ("ROW_1", 4.5767)


def test_equal_distances_go_to_the_first_row_and_nwell():
    worst = routed.worst_tap_distance(TAPS / "equal.def")
    assert (worst.row, worst.well) == ("ROW_0", "nwell")
    assert worst.x == pytest.approx(4.6)


def test_row_half_with_no_candidate_tap():
    with pytest.raises(BlockError, match=r"no_candidate\.def:5: row ROW_1 pwell half has no tap"):
        routed.worst_tap_distance(TAPS / "no_candidate.def")


def test_abutting_rows_with_mismatched_wells():
    with pytest.raises(BlockError, match=r"mismatch\.def:5: rows ROW_0 \(N\) and ROW_1 \(N\)"):
        routed.worst_tap_distance(TAPS / "mismatch.def")


def test_unknown_row_orientation():
    with pytest.raises(BlockError, match=r"orientation\.def:5: row ROW_1 has orientation S"):
        routed.worst_tap_distance(TAPS / "orientation.def")


@pytest.mark.parametrize("case, message", [
    ("garbled_row.def",       r"garbled_row\.def:5: unreadable ROW line"),
    ("garbled_component.def", r"garbled_component\.def:10: unreadable placement of TAP_1_1"),
    ("truncated.def",         r"truncated\.def:6: COMPONENTS section has no END COMPONENTS"),
    ("no_row.def",            r"no_row\.def: no ROW line"),
    ("no_tap.def",            r"no_tap\.def: no sky130_fd_sc_hd__tapvpwrvgnd_1 component"),
    ("missing.def",           r"missing\.def: file not found"),
])
def test_garbled_or_missing_def(case, message):
    with pytest.raises(BlockError, match=message):
        routed.worst_tap_distance(TAPS / case)


def test_taps_command_fails_past_the_limit(capsys):
    assert routed.main(["taps", "--def", str(TAPS / "under.def")]) == 0
    assert routed.main(["taps", "--def", str(TAPS / "past.def")]) == 1
    assert "14.01 um" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Corner slacks
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case", ["least_first.rpt", "least_last.rpt"])
def test_least_slack_over_groups(case):
    slacks = routed.read_corner_slacks(CORNERS / case, NAMES)
    assert slacks == {("ss_n40C_0v45", "setup"): 120.50, ("ss_n40C_0v45", "hold"): 12.00,
                      ("tt_027C_0v50", "setup"): 400.00, ("tt_027C_0v50", "hold"): -1.25}


@pytest.mark.parametrize("case, message", [
    ("missing_check.rpt",  r"missing_check\.rpt: no section for corner tt_027C_0v50 check hold"),
    ("missing_corner.rpt", r"missing_corner\.rpt: no section for corner tt_027C_0v50 check setup"),
    ("garbled_value.rpt",  r"garbled_value\.rpt:19: slack '51\.5O' of group clock"),
    ("no_group.rpt",       r"no_group\.rpt:6: corner ss_n40C_0v45 check hold has no group line"),
    ("missing.rpt",        r"missing\.rpt: file not found"),
])
def test_corner_report_faults(case, message):
    with pytest.raises(BlockError, match=message):
        routed.read_corner_slacks(CORNERS / case, NAMES)


def test_platform_corners():
    assert routed.read_corners(PLATFORM) == NAMES


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
@pytest.fixture
def block(tmp_path):
    folder = tmp_path / "libcheck"
    shutil.copytree(BLOCK, folder)
    return folder


def write_report(block, tmp_path):
    return routed.report(block, tmp_path / "report.md", PLATFORM)


def test_report_of_the_trimmed_block(block, tmp_path):
    text = write_report(block, tmp_path)
    assert text.startswith("# libcheck routed block\n")
    assert (tmp_path / "report.md").read_text() == text
    for row in ["| seam_inv_1 | seam cell | 4 |",
                "| sky130_fd_sc_hd__tapvpwrvgnd_1 | kit tap | 6 |",
                "| sky130_fd_sc_hd__fill_8 | kit fill | 1 |",
                "| all |  | 18 |",
                "| Core area | 2432.33 um2 |",
                "| Utilisation of core | 2.78 % |",
                "| Wire length | 61 um |",
                "| DRC errors | 0 |",
                "| ss_n40C_0v45 | 282878.06 | 12593.64 |",
                "| tt_027C_0v50 | 399564.38 | 51.50 |",
                "| 13.39 | ROW_1 | nwell | 5.52 | 14 |"]:
        assert row in text
    assert "in 39.7 s" in text
    assert "`make blocks`" in text
    assert "global-route parasitic estimate" in text


@pytest.mark.parametrize("case", ["least_first.rpt", "least_last.rpt"])
def test_report_takes_the_least_slack(block, tmp_path, case):
    shutil.copyfile(CORNERS / case, block / "reports" / "6_corners.rpt")
    text = write_report(block, tmp_path)
    assert "| ss_n40C_0v45 | 120.50 | 12.00 |" in text
    assert "| tt_027C_0v50 | 400.00 | -1.25 |" in text


def test_report_with_a_missing_corner(block, tmp_path):
    shutil.copyfile(CORNERS / "missing_corner.rpt", block / "reports" / "6_corners.rpt")
    with pytest.raises(BlockError, match="6_corners.rpt: no section for corner tt_027C_0v50"):
        write_report(block, tmp_path)


def test_report_with_a_garbled_slack(block, tmp_path):
    shutil.copyfile(CORNERS / "garbled_value.rpt", block / "reports" / "6_corners.rpt")
    with pytest.raises(BlockError, match=r"6_corners\.rpt:19: slack '51\.5O'"):
        write_report(block, tmp_path)


def test_report_with_a_missing_key(block, tmp_path):
    shutil.copyfile(METRICS / "6_report_missing_key.json", block / "logs" / "6_report.json")
    with pytest.raises(BlockError, match=r"6_report\.json: no key finish__design__instance__utilization"):
        write_report(block, tmp_path)


def test_report_with_a_missing_metrics_file(block, tmp_path):
    (block / "logs" / "5_2_route.json").unlink()
    with pytest.raises(BlockError, match=r"5_2_route\.json: file not found"):
        write_report(block, tmp_path)


def test_report_with_a_missing_runtime_file(block, tmp_path):
    (block / "runtime.txt").unlink()
    with pytest.raises(BlockError, match=r"runtime\.txt: file not found"):
        write_report(block, tmp_path)
    assert not (tmp_path / "report.md").exists()


def test_report_with_a_garbled_runtime_file(block, tmp_path):
    shutil.copyfile(METRICS / "runtime_garbled.txt", block / "runtime.txt")
    with pytest.raises(BlockError, match=r"runtime\.txt:1: unreadable runtime line"):
        write_report(block, tmp_path)


def test_report_command_names_itself(block, tmp_path):
    out = tmp_path / "named.md"
    assert routed.main(["report", "--block", str(block), "--out", str(out),
                        "--platform-config", str(PLATFORM)]) == 0
    assert f"`python -m seam.blocks report --block {block} --out {out} " \
           f"--platform-config {PLATFORM}`" in out.read_text()


def test_report_with_no_cores_line(block, tmp_path):
    (block / "runtime.txt").write_text("flow_seconds = 39.7\n")
    with pytest.raises(BlockError, match=r"runtime\.txt: no cores line"):
        write_report(block, tmp_path)


def test_report_with_a_fractional_core_count(block, tmp_path):
    (block / "runtime.txt").write_text("flow_seconds = 39.7\ncores = 1.5\n")
    with pytest.raises(BlockError, match=r"cores must be a whole number"):
        write_report(block, tmp_path)
