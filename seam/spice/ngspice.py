# ----------------------------------------------------------------------------
# ngspice.py  one batch ngspice run in its folder
# ----------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

KIT_SPINIT = "sky130A/libs.tech/combined/spinit"


class NgspiceError(Exception):
    pass


def model_library(relative):
    """A model library of the kit, relative to PDK_ROOT."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NgspiceError("PDK_ROOT is not set")
    path = Path(pdk_root) / relative
    if not path.is_file():
        raise NgspiceError(f"model library {path} not found")
    return path


def run_batch(folder, deck, compatibility=True):
    """Run ngspice -b on a deck in folder, log to ngspice.log, return its output."""
    log = Path(folder) / "ngspice.log"

    # The kit's spinit selects HSPICE compatibility, as signoff simulates, and
    # moves a size on a shared bin edge (nfet_01v8_lvt at L = 0.18 um) into the
    # upper bin. ngspice reads it as .spiceinit from the folder it runs in.
    # Runs without it exist only to show what the setting moves.
    init = Path(folder) / ".spiceinit"
    lines = [model_library(KIT_SPINIT).read_text().rstrip("\n")] if compatibility else []

    # ngspice starts two OpenMP threads unless num_threads says otherwise, and
    # ignores OMP_NUM_THREADS. Two runs side by side on two cores then spin
    # against each other and take minutes instead of seconds.
    lines.append("set num_threads=1")
    init.write_text("\n".join(lines) + "\n")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        # Standard input is closed, since ngspice -b otherwise waits at the
        # end of a run until an open pipe on it closes.
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise NgspiceError("ngspice not found on PATH") from None

    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise NgspiceError(f"ngspice exited with {result.returncode}, see {log}")
    return result.stdout, result.stderr
