# ----------------------------------------------------------------------------
# test_export.py  laygo2 to gdstk export
# ----------------------------------------------------------------------------
import gdstk
import numpy as np
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect, Text, VirtualInstance

from seam.layout import gds


def read_back(path):
    library = gdstk.read_gds(str(path))
    cell = library.top_level()[0]
    shapes = sorted(
        (polygon.layer, polygon.datatype, tuple(map(tuple, np.round(polygon.bounding_box(), 3))))
        for polygon in cell.polygons
    )
    labels = sorted((label.layer, label.texttype, label.text, tuple(np.round(label.origin, 3)))
                    for label in cell.labels)
    return cell.name, shapes, labels


def hand_made_design():
    design = Design(name="hand", libname="test")
    design.append(Rect(xy=[[0, -240], [1380, 240]], layer=["met1", "drawing"], name="rail"))
    design.append(Pin(xy=[[1035, 1105], [1265, 1275]], layer=["li1", "pin"], netname="A", name="pin"))
    design.append(Text(xy=[[1150, 1190], [1150, 1190]], layer=["li1", "label"], text="A", name="text"))
    elements = {
        "gate": Rect(xy=[[400, -130], [550, 550]], layer=["poly", "drawing"]),
        "diff": Rect(xy=[[135, 0], [815, 420]], layer=["diff", "drawing"]),
    }
    block = VirtualInstance(xy=np.array([0, 2485]), libname="test", cellname="block", native_elements=elements,
                            transform="MX", name="block")
    design.append(block)
    return design


def test_every_shape_on_its_layer(tmp_path):
    path = tmp_path / "hand.gds"
    gds.write(hand_made_design(), path)
    name, shapes, labels = read_back(path)

    assert name == "hand"
    assert shapes == sorted([
        (68, 20, ((0.0, -0.24), (1.38, 0.24))),
        (67, 16, ((1.035, 1.105), (1.265, 1.275))),
        (66, 20, ((0.4, 1.935), (0.55, 2.615))),
        (65, 20, ((0.135, 2.065), (0.815, 2.485))),
    ])
    assert labels == [(67, 5, "A", (1.15, 1.19))]


def test_unknown_layer_fails(tmp_path):
    design = Design(name="bad", libname="test")
    design.append(Rect(xy=[[0, 0], [100, 100]], layer=["nokit_metal", "drawing"], name="odd"))
    with pytest.raises(KeyError, match="nokit_metal"):
        gds.write(design, tmp_path / "bad.gds")


def test_unknown_purpose_fails(tmp_path):
    design = Design(name="bad", libname="test")
    design.append(Rect(xy=[[0, 0], [100, 100]], layer=["poly", "pin"], name="odd"))
    with pytest.raises(KeyError, match="poly/pin"):
        gds.write(design, tmp_path / "bad.gds")


def test_empty_shape_fails(tmp_path):
    design = Design(name="flat", libname="test")
    design.append(Rect(xy=[[0, 0], [100, 0]], layer=["met1", "drawing"], name="flat"))
    with pytest.raises(ValueError, match="empty shape"):
        gds.write(design, tmp_path / "flat.gds")
