# ----------------------------------------------------------------------------
# constraints.py  cost of the drawn flop's setup and hold searches
# ----------------------------------------------------------------------------
import argparse
import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from seam.characterise.run import Corner                                               # noqa: E402
from seam.characterise.sequential import constraint_sides                              # noqa: E402
from seam.settings import CONFIG, LIMITS, SETTINGS, corners, read_toml, spice_options  # noqa: E402
from seam.spice import models                                                          # noqa: E402
from seam.spice.session import Session                                                 # noqa: E402

CELL    = "seam_sdff_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"


# ----------------------------------------------------------------------------
# Searches at one table point
# ----------------------------------------------------------------------------
def measure_corner(name, folder):
    """Every search of the flop at the corner's least slews and load."""
    settings = read_toml(SETTINGS)
    corner = corners(read_toml(LIMITS))[name]
    folder.mkdir(parents=True, exist_ok=True)
    model_deck = (folder / f"{corner['process']}.spice").resolve()
    models.write_reduced(corner["process"], settings["devices"], model_deck)

    session = Session(folder / "ngspice.log")
    runner = Corner(name, corner, settings, spice_options(read_toml(CONFIG)), folder, session)
    index = runner.index(lambda cell: (ROOT / "build" / "extracted" / f"{cell}.spice").resolve(),
                         model_deck)
    description = runner.load(CELL, NETLIST.resolve(), model_deck)
    slew, load = index["slew"][0], index["load"][0]

    searches = []
    for pin in description["data"]:
        for side in constraint_sides(CELL, description, pin):
            for kind in ("setup", "hold"):
                for edge in ("rise", "fall"):
                    began, runs = time.monotonic(), runner.runs
                    label = f"{CELL} {pin} {kind} {edge} at slews {slew:.3g} s, load {load:.3g} F"
                    found = runner.constraint_search(CELL, pin, kind, edge, side, slew, slew,
                                                     load, label)
                    searches.append({"pin": pin, "side": side, "kind": kind, "edge": edge,
                                     "offset": found.offset, "failing": found.failing,
                                     "clock_to_q": found.clock_to_q,
                                     "transients": runner.runs - runs,
                                     "seconds": round(time.monotonic() - began, 2)})
                    print(f"{name} {pin:3} {kind:5} {edge:4} {side} offset {found.offset:.4g} s, "
                          f"{runner.runs - runs} transients, {searches[-1]['seconds']} s", flush=True)
    session.close()
    return {"corner": name, "slew": slew, "load": load, "searches": searches,
            "transients": sum(entry["transients"] for entry in searches),
            "seconds": round(sum(entry["seconds"] for entry in searches), 1)}


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "budget")
    options = parser.parse_args()
    if not NETLIST.is_file():
        print(f"constraints: {NETLIST} not found; run make extract first", file=sys.stderr)
        return 1
    results = measure_corner(options.corner, options.out / options.corner)
    path = options.out / options.corner / "constraints.json"
    path.write_text(json.dumps(results, indent=1) + "\n")
    print(f"{options.corner}: {len(results['searches'])} searches, {results['transients']} "
          f"transients, {results['seconds']} s, written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
