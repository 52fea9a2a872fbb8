# ----------------------------------------------------------------------------
# row_pairs.py  flipped row pairs of every cell at every offset
# ----------------------------------------------------------------------------
import itertools
import os
import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from seam.settings import CONFIG, read_toml
from tech import rules
from tech.layers import LAYERS

SITE   = rules.SITE_WIDTH / 1000
HEIGHT = rules.ROW_HEIGHT / 1000
KIT    = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
AREA_ID = LAYERS["areaid.sc"]["identifier"]


def read_cell(path, name):
    for cell in gdstk.read_gds(str(path)).cells:
        if cell.name == name:
            return cell
    raise ValueError(f"{path} holds no cell {name}")


def main():
    library = read_toml(CONFIG)["library"]
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("row_pairs: PDK_ROOT is not set")

    # cells
    layout = gdstk.Library(unit=1e-6, precision=1e-9)
    cells = {name: read_cell(ROOT / library["layout"].format(cell=name), name) for name in library["cells"]}
    kit = gdstk.read_gds(os.path.join(pdk_root, KIT))
    tap = next(cell for cell in kit.cells if cell.name == "sky130_fd_sc_hd__tapvpwrvgnd_1")
    fill = next(cell for cell in kit.cells if cell.name == "sky130_fd_sc_hd__fill_1")
    for cell in [*cells.values(), tap, *tap.dependencies(True), fill, *fill.dependencies(True)]:
        if cell.name not in {known.name for known in layout.cells}:
            layout.add(cell)
    top = layout.new_cell("row_pairs")

    # Rows 0 and 1 share VPWR and rows 1 and 2 share VGND. Row 1 is mirrored
    # and its cell moves one site further right in each arrangement, so every
    # cell faces every other across both rails at every site offset. Each row
    # ends in a tap at both sides, which keeps every diffusion of a 24-site
    # cell within the 15 um of LU.2 and LU.3 from a tap.
    widest = max(sites(cell) for cell in cells.values())
    span = 2 * widest + 1
    x = 0.0
    for lower, upper in itertools.product(cells.values(), repeat=2):
        for offset in range(sites(upper)):
            place_row(top, x, 0.0, False, [tap, lower], span, fill, tap)
            place_row(top, x, HEIGHT, True, [tap] + [fill] * offset + [upper], span, fill, tap)
            place_row(top, x, 2 * HEIGHT, False, [tap, lower], span, fill, tap)
            x += span * SITE

    out = ROOT / "build" / "gds" / "row_pairs.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write_gds(str(out))
    print(f"wrote {out}")


def sites(cell):
    """Width in sites, from the cell's areaid.sc marker."""
    boxes = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == AREA_ID]
    if len(boxes) != 1:
        raise ValueError(f"{cell.name} has {len(boxes)} areaid.sc shapes, not one")
    (x0, _), (x1, _) = boxes[0]
    return round((x1 - x0) / SITE)


def place_row(top, x, y, mirrored, sequence, span, fill, end):
    """Cells left to right from x, padded with fill and closed by end to span sites."""
    spare = span - sum(sites(cell) for cell in sequence) - sites(end)
    if spare < 0:
        raise ValueError(f"row of {[cell.name for cell in sequence]} overruns its {span} sites")
    used = 0
    for cell in sequence + [fill] * spare + [end]:
        top.add(gdstk.Reference(cell, (x + used * SITE, y + (HEIGHT if mirrored else 0.0)), x_reflection=mirrored))
        used += sites(cell)


if __name__ == "__main__":
    main()
