# ----------------------------------------------------------------------------
# test_abstract.py  LEF reader and the pin track check
# ----------------------------------------------------------------------------
import pathlib

import pytest

from seam.views import abstract

CASES = pathlib.Path(__file__).parent / "cases"


def test_macros_sizes_and_pins():
    macros = abstract.read_macros(CASES / "abstract_cell.lef")
    assert macros["on_track"]["size"] == (1.38, 2.72)
    assert macros["off_track"]["size"] == (0.92, 2.72)
    assert macros["on_track"]["pins"]["A"]["rects"] == [("li1", 1.065, 1.105, 1.235, 1.275)]
    assert macros["on_track"]["pins"]["VGND"]["use"] == "GROUND"


def test_pin_on_a_track_point_passes():
    macros = abstract.read_macros(CASES / "abstract_cell.lef")
    assert abstract.off_track_pins(macros["on_track"]) == []


def test_pin_five_nanometres_off_fails():
    macros = abstract.read_macros(CASES / "abstract_cell.lef")
    assert abstract.off_track_pins(macros["off_track"]) == ["Y at (0.695, 1.190)"]


def test_garbled_rectangle_fails():
    with pytest.raises(abstract.AbstractError, match="abstract_garbled.lef:9: garbled RECT"):
        abstract.read_macros(CASES / "abstract_garbled.lef")


def test_missing_file_fails(tmp_path):
    with pytest.raises(abstract.AbstractError, match="cannot be read"):
        abstract.read_macros(tmp_path / "none.lef")


def test_macro_without_size_fails(tmp_path):
    path = tmp_path / "nosize.lef"
    path.write_text("MACRO nosize\n  CLASS CORE ;\nEND nosize\n")
    with pytest.raises(abstract.AbstractError, match="macro nosize has no SIZE"):
        abstract.read_macros(path)
