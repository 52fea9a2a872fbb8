# ----------------------------------------------------------------------------
# test_mismatch.py  one mismatch draw kept across resets
# ----------------------------------------------------------------------------
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

pytestmark = pytest.mark.built

# A seam_inv_1 at tt with mismatch on: the supply current with the input low
# is the nfet's off-current, which mismatch moves by tens of percent.
SCRIPT = r"""
import json, sys
from pathlib import Path
from seam.characterise.run import Corner
from seam.settings import CONFIG, LIMITS, ROOT, SETTINGS, corners, read_toml, spice_options
from seam.spice import models
from seam.spice.session import Session

folder = Path(sys.argv[1])
seed = None if sys.argv[2] == "none" else int(sys.argv[2])
settings = read_toml(SETTINGS)
corner = corners(read_toml(LIMITS))["tt_027C_0v50"]
model_deck = folder / "tt.spice"
models.write_reduced("tt", settings["devices"], model_deck)
session = Session(folder / "ngspice.log")
runner = Corner("tt_027C_0v50", corner, settings, spice_options(read_toml(CONFIG)),
                folder, session, seed=seed)
netlist = (ROOT / "build" / "extracted" / "seam_inv_1.spice").resolve()
runner.load("seam_inv_1", netlist, model_deck)
if seed is None:
    session.command("alterparam mc_mm_switch = 1")
currents = []
for draw in range(3):
    runner.alter({"a_a": 0, "a_b": 0})
    session.command("op")
    currents.append(float(session.vector("vvgnd#branch")[0]))
print(json.dumps(currents))
"""


def leakage_draws(tmp_path, seed):
    folder = tmp_path / str(seed)
    folder.mkdir()
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1",
                       PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-c", SCRIPT, str(folder), str(seed)],
                            cwd=folder, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    return json.loads(result.stdout.strip().splitlines()[-1])


def test_one_seed_gives_one_draw_across_resets(tmp_path):
    currents = leakage_draws(tmp_path, 11)
    assert currents[0] > 0
    assert currents[1] == currents[0]
    assert currents[2] == currents[0]


def test_two_seeds_give_two_draws(tmp_path):
    assert leakage_draws(tmp_path, 11)[0] != leakage_draws(tmp_path, 12)[0]


def test_reset_without_seed_draws_anew(tmp_path):
    currents = leakage_draws(tmp_path, "none")
    assert len(set(currents)) == 3
