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
from seam.characterise.cell import constraint_sides                                    # noqa: E402
from seam.settings import CONFIG, LIMITS, SETTINGS, corners, read_toml, spice_options  # noqa: E402
from seam.spice import models                                                          # noqa: E402
from seam.spice.session import Session                                                 # noqa: E402

CELL    = "seam_sdff_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"


# ----------------------------------------------------------------------------
# Searches at one table point
# ----------------------------------------------------------------------------
def measure_corner(name, folder):
    """Every search of the flop at three table points of the corner.

    The first point takes the least clock and data slews. The second moves
    the data slew and the third the clock slew to the greatest, and each of
    their searches starts from the first point's value, as the neighbouring
    points of a table would.
    """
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
    load = index["load"][0]
    least, greatest = index["slew"][0], index["slew"][-1]
    points = [(least, least), (least, greatest), (greatest, least)]

    searches, first = [], {}
    for number, (clock_slew, data_slew) in enumerate(points):
        for pin in description["data"]:
            for side in constraint_sides(CELL, description["data"], description["next_tree"],
                                         pin):
                for kind in ("setup", "hold"):
                    for edge in ("rise", "fall"):
                        key = (pin, str(side), kind, edge)
                        guess = first.get(key) if number else None
                        began, runs = time.monotonic(), runner.runs
                        label = (f"{CELL} {pin} {kind} {edge} at clock slew {clock_slew:.3g} s, "
                                 f"data slew {data_slew:.3g} s")
                        found = runner.constraint_search(pin, kind, edge, side, clock_slew,
                                                         data_slew, load, label, guess)
                        first.setdefault(key, found.offset)
                        searches.append({"point": number, "clock_slew": clock_slew,
                                         "data_slew": data_slew, "pin": pin, "side": side,
                                         "kind": kind, "edge": edge, "guess": guess,
                                         "offset": found.offset, "failing": found.failing,
                                         "clock_to_q": found.clock_to_q,
                                         "transients": runner.runs - runs,
                                         "seconds": round(time.monotonic() - began, 2)})
                        print(f"{name} point {number} {pin:3} {kind:5} {edge:4} {side} offset "
                              f"{found.offset:.4g} s, {runner.runs - runs} transients, "
                              f"{searches[-1]['seconds']} s", flush=True)
    session.close()

    totals = {}
    for number in range(len(points)):
        chosen = [entry for entry in searches if entry["point"] == number]
        totals[number] = {"searches": len(chosen),
                          "transients": sum(entry["transients"] for entry in chosen),
                          "seconds": round(sum(entry["seconds"] for entry in chosen), 1)}
    return {"corner": name, "load": load, "points": points, "totals": totals,
            "searches": searches}


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "budget")
    options = parser.parse_args()
    if not NETLIST.is_file():
        print(f"constraints: {NETLIST} not found; run make extract first", file=sys.stderr)
        return 1
    results = measure_corner(options.corner, options.out / options.corner)
    path = options.out / options.corner / "constraints.json"
    path.write_text(json.dumps(results, indent=1) + "\n")
    for number, totals in results["totals"].items():
        print(f"{options.corner} point {number}: {totals['searches']} searches, "
              f"{totals['transients']} transients, {totals['seconds']} s")
    print(f"written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
