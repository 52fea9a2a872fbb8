# ----------------------------------------------------------------------------
# run.py  characterisation of every cell at each corner
# ----------------------------------------------------------------------------
import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

from seam.characterise.cell import CharacteriseError
from seam.characterise.combinational import Combinational
from seam.characterise.sequential import Sequential
from seam.settings import (CONFIG, LIMITS, ROOT, SETTINGS, SettingsError, corners, read_toml,
                           spice_options)
from seam.spice import models
from seam.spice.measure import MeasureError
from seam.spice.ngspice import NgspiceError
from seam.views import liberty
from seam.views.liberty import LibertyError


class Corner(Combinational, Sequential):
    """Every cell at one corner, logic cells and flops alike."""

    def cell_figures(self, cell, netlist, model_deck, index):
        description = self.load(cell, netlist, model_deck)
        if "clock" in description:
            return self.flop_figures(cell, description, index)
        return self.logic_figures(cell, description, index)


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------
def run_corner(name, cells, out, seed=None, settings_path=SETTINGS, folder=ROOT / "cells",
               netlists=None):
    from seam.spice.session import Session

    settings = read_toml(settings_path)
    config = read_toml(CONFIG)
    table = corners(read_toml(LIMITS))
    if name not in table:
        raise CharacteriseError(f"corner {name} is not in {LIMITS.name}")
    if name not in settings.get("corner", {}):
        raise CharacteriseError(f"corner {name} has no settings in {SETTINGS.name}")
    corner = table[name]

    cells_folder = folder
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    model_deck = out / "models" / f"{corner['process']}.spice"
    model_deck.parent.mkdir(parents=True, exist_ok=True)
    models.write_reduced(corner["process"], settings["devices"], model_deck)

    def netlist(cell):
        if netlists and cell in netlists:
            return Path(netlists[cell]).resolve()
        return (ROOT / "build" / "extracted" / f"{cell}.spice").resolve()

    started = time.monotonic()
    session = Session(folder / "ngspice.log")
    runner = Corner(name, corner, settings, spice_options(config), folder, session, seed,
                    cells_folder)
    index = runner.index(netlist, model_deck.resolve())
    results = {"corner": dict(corner, name=name), "index": index, "cells": [],
               "index_pass": {"transients": runner.runs,
                              "seconds": round(time.monotonic() - started, 1)}}
    print(f"{name}: index pass {runner.runs} transients, "
          f"{results['index_pass']['seconds']} s", flush=True)

    for cell in cells:
        begun, runs = time.monotonic(), runner.runs
        figures = runner.cell_figures(cell, netlist(cell), model_deck.resolve(), index)
        figures["transients"] = runner.runs - runs
        figures["seconds"] = round(time.monotonic() - begun, 1)
        results["cells"].append(figures)
        print(f"{name}: {cell} {figures['transients']} transients, {figures['seconds']} s",
              flush=True)
        for part, counts in figures.get("parts", {}).items():
            searches = ""
            if "searches" in counts:
                searches = (f", {counts['searches']} searches of {counts['search_transients']} "
                            f"transients, {counts['guessed']} of them from a predicted value")
            print(f"{name}:   {part:<12} {counts['transients']:>5} transients, "
                  f"{counts['seconds']} s{searches}", flush=True)
    results["transients"] = runner.runs
    results["seconds"] = round(time.monotonic() - started, 1)
    session.close()

    (folder / "results.json").write_text(json.dumps(results, indent=1, default=str) + "\n")
    print(f"{name}: {len(cells)} cells, {runner.runs} transients, {results['seconds']} s")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m seam.characterise")
    parser.add_argument("--corner", help="one corner, in this process")
    parser.add_argument("--out", default="build/lib", type=Path)
    parser.add_argument("--seed", type=int, help="sample mismatch with this seed")

    # Options of the tests, which run cells that are not drawn yet.
    parser.add_argument("--settings", default=SETTINGS, type=Path, help=argparse.SUPPRESS)
    parser.add_argument("--cells", default=ROOT / "cells", type=Path, help=argparse.SUPPRESS)
    parser.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                        help=argparse.SUPPRESS)
    parser.add_argument("names", nargs="*", metavar="cells")
    options = parser.parse_args(arguments)

    try:
        cells = options.names or read_toml(CONFIG)["library"]["cells"]
        netlists = {}
        for entry in options.netlist:
            cell, _, path = entry.partition("=")
            if not cell or not path:
                raise CharacteriseError(f"--netlist {entry!r} is not CELL=PATH")
            netlists[cell] = Path(path).resolve()
        if options.corner:
            run_corner(options.corner, cells, options.out.resolve(), options.seed,
                       options.settings.resolve(), options.cells.resolve(), netlists)
            return 0

        # One process per corner, because libngspice keeps one circuit state
        # per process. The corners run side by side.
        # Each worker starts in its own run folder, where ngspice leaves its
        # side files, with one thread for OpenMP and for the BLAS of NumPy.
        names = list(corners(read_toml(LIMITS)))
        out = options.out.resolve()
        environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1",
                           PYTHONPATH=str(ROOT))
        workers = []
        for name in names:
            (out / name).mkdir(parents=True, exist_ok=True)
            seed = [] if options.seed is None else ["--seed", str(options.seed)]
            extra = ["--settings", str(options.settings.resolve()),
                     "--cells", str(options.cells.resolve())]
            for cell, path in netlists.items():
                extra += ["--netlist", f"{cell}={path}"]
            workers.append(subprocess.Popen([sys.executable, "-m", "seam.characterise",
                                             "--corner", name, "--out", str(out), *seed, *extra,
                                             *cells],
                                            cwd=out / name, env=environment))
        failed = [name for name, worker in zip(names, workers) if worker.wait() != 0]
        if failed:
            raise CharacteriseError(f"characterisation failed at {', '.join(failed)}")

        for name in names:
            liberty.write(options.out / name / "results.json",
                          options.out / f"seam__{name}.lib")
    except (CharacteriseError, SettingsError, NgspiceError, MeasureError, models.ModelError,
            LibertyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0

