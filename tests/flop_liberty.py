# ----------------------------------------------------------------------------
# flop_liberty.py  scan flop Liberty as the characteriser writes it
# ----------------------------------------------------------------------------
from seam.views import liberty
from tests.test_sequential import WRITER_SETTINGS, flop_results

CELL  = "seam_sdff_1"
WIDTH = 16.1


def write(folder, corner, results=None):
    """seam__CORNER.lib holding seam_sdff_1 with the made-up flop figures."""
    results = results or flop_results()
    results["corner"]["name"] = corner
    results["cells"][0]["cell"] = CELL
    path = folder / f"seam__{corner}.lib"
    path.write_text(liberty.text(results, WRITER_SETTINGS, {CELL: WIDTH}))
    return path
