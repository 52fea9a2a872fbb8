# ----------------------------------------------------------------------------
# test_blocks_built.py  tap distance and report of the routed libcheck
# ----------------------------------------------------------------------------
import pathlib

import pytest

from seam.blocks import routed

ROOT  = pathlib.Path(__file__).resolve().parents[1]
BLOCK = ROOT / "build" / "blocks" / "libcheck"
FINAL = BLOCK / "results" / "6_final.def"

pytestmark = pytest.mark.built


def built(path):
    if not path.exists():
        pytest.fail(f"{path} not found; run make blocks")
    return path


def test_libcheck_taps_within_latch_up_distance():
    worst = routed.check_taps(built(FINAL), limit=14.0)
    assert 0 < worst.distance <= 14.0


def test_libcheck_report(tmp_path):
    text = routed.report(built(BLOCK), tmp_path / "libcheck.md", ROOT / routed.PLATFORM_MK)
    assert "## 5. Well taps" in text
