# ----------------------------------------------------------------------------
# test_cells.py  built cells against the row's own rules
# ----------------------------------------------------------------------------
import os
import pathlib
import tomllib

import pytest

from seam.views import abstract
from tech import rules

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = sorted(path.name for path in (ROOT / "cells").iterdir() if (path / "layout.py").is_file())
KIT_LEF = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"


def built_macro(cell):
    return abstract.read_macros(ROOT / "build" / "lef" / f"{cell}.lef")[cell]


def sites(width):
    return round(width * 1000 / rules.SITE_WIDTH)


@pytest.mark.built
@pytest.mark.parametrize("cell", CELLS)
def test_signal_pins_on_track_points(cell):
    macro = built_macro(cell)
    signals = [pin for pin in macro["pins"].values() if pin["use"] == "SIGNAL"]
    assert signals and all(rect[0] == "li1" for pin in signals for rect in pin["rects"])
    assert abstract.off_track_pins(macro) == []


# Listed miss of the pending row cell:seam_sdff_1_width.
WIDER = {"seam_sdff_1": "seam_sdff_1 is drawn 24 sites wide against the 21 of sky130_fd_sc_hd__sdfxtp_1"}


@pytest.mark.built
@pytest.mark.parametrize("cell", [
    pytest.param(cell, marks=pytest.mark.xfail(strict=True, reason=WIDER[cell])) if cell in WIDER else cell
    for cell in CELLS])
def test_no_wider_than_the_kit(cell):
    kit = abstract.read_macros(KIT_LEF)
    with open(ROOT / "cells" / cell / "cell.toml", "rb") as handle:
        kit_cell = tomllib.load(handle)["kit_cell"]
    width, height = built_macro(cell)["size"]
    assert height == rules.ROW_HEIGHT / 1000
    assert sites(width) <= sites(kit[kit_cell]["size"][0])
