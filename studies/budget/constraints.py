# ----------------------------------------------------------------------------
# constraints.py  flop setup and hold against a uniform fine step
# ----------------------------------------------------------------------------
import argparse
import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from seam.characterise import logic                                                    # noqa: E402
from seam.characterise.cell import constraint_sides                                    # noqa: E402
from seam.characterise.run import Corner                                               # noqa: E402
from seam.settings import CONFIG, LIMITS, SETTINGS, corners, read_toml, spice_options  # noqa: E402
from seam.spice import models                                                          # noqa: E402
from seam.spice.session import Session                                                 # noqa: E402

CELL    = "seam_sdff_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
POINTS  = ((0, 0), (0, 1), (1, 0), (1, 1))

# The uniform runs take a step of the settling time over this count,
# everywhere in the run.
UNIFORM_STEPS = 300


class Uniform(Corner):
    """The characteriser with one fine step throughout every flop run."""

    def constraint_timing(self, kind, clock_slew, data_slew, settle):
        timing = super().constraint_timing(kind, clock_slew, data_slew, settle)
        timing["step"] = settle / UNIFORM_STEPS
        return timing

    def flop_transient(self, parameters, stop, step, spans=None, direct=True):
        super().flop_transient(parameters, stop, step, direct=direct)


# ----------------------------------------------------------------------------
# Searches at the four table points
# ----------------------------------------------------------------------------
def runner_for(kind, name, folder):
    settings = read_toml(SETTINGS)
    corner = corners(read_toml(LIMITS))[name]
    folder.mkdir(parents=True, exist_ok=True)
    model_deck = (folder / f"{corner['process']}.spice").resolve()
    models.write_reduced(corner["process"], settings["devices"], model_deck)
    session = Session(folder / "ngspice.log")
    runner = kind(name, corner, settings, spice_options(read_toml(CONFIG)), folder, session)
    runner.load(CELL, NETLIST.resolve(), model_deck)
    return runner, session


def measure_corner(name, method, folder, results):
    """Every search of the flop at the four points of its constraint tables.

    The settling time of each point comes from the clock-to-Q tables that
    make lib wrote, so that both methods run the same timeline.
    """
    cells = [cell for cell in results["cells"] if cell["cell"] == CELL]
    if len(cells) != 1:
        raise SystemExit(f"constraints: the results hold {len(cells)} entries of {CELL}")
    arcs = cells[0]["arcs"]
    index = results["index"]
    runner, session = runner_for(Uniform if method == "uniform" else Corner, name, folder)
    description = runner.description
    slews, load = [index["slew"][0], index["slew"][-1]], index["load"][0]

    searches = []
    for row, column in POINTS:
        clock_slew, data_slew = slews[row], slews[column]
        settle = runner.settling(arcs, clock_slew, load, CELL)
        for pin in description["data"]:
            for side in constraint_sides(CELL, description["data"], description["next_tree"], pin):
                for kind in ("setup", "hold"):
                    for edge in ("rise", "fall"):
                        label = f"{CELL} {pin} {kind} {edge} at point {row},{column}"
                        began, runs = time.monotonic(), runner.runs
                        found = runner.constraint_search(pin, kind, edge, side, clock_slew,
                                                         data_slew, load, settle, label)
                        searches.append({"point": [row, column], "pin": pin,
                                         "side": logic.when(side), "kind": kind, "edge": edge,
                                         "offset": found.offset, "failing": found.failing,
                                         "clock_to_q": found.clock_to_q,
                                         "transients": runner.runs - runs,
                                         "seconds": round(time.monotonic() - began, 2)})
                        print(f"{name} {method} {label} {logic.when(side)}: {found.offset:.5g} s, "
                              f"{runner.runs - runs} transients", flush=True)
    session.close()
    return searches


# ----------------------------------------------------------------------------
# Both methods side by side
# ----------------------------------------------------------------------------
def differences(corner, bounded, uniform):
    """Each bounded search against the uniform one, in resolutions of the uniform value."""
    local = read_toml(SETTINGS)["corner"][corner]
    fine = {(entry["pin"], entry["side"], entry["kind"], entry["edge"], tuple(entry["point"])): entry
            for entry in uniform}
    rows = []
    for entry in bounded:
        key = (entry["pin"], entry["side"], entry["kind"], entry["edge"], tuple(entry["point"]))
        if key not in fine:
            raise SystemExit(f"constraints: the uniform run has no search {key}")
        reference = fine[key]["offset"]
        resolution = max(local["resolution"] * abs(reference), local["floor"])
        rows.append({"key": key, "bounded": entry["offset"], "uniform": reference,
                     "resolutions": (entry["offset"] - reference) / resolution,
                     "bounded_transients": entry["transients"],
                     "uniform_transients": fine[key]["transients"],
                     "bounded_seconds": entry["seconds"], "uniform_seconds": fine[key]["seconds"]})
    return rows


def compare(corner, folder):
    found = {}
    for method in ("bounded", "uniform"):
        path = folder / corner / method / "constraints.json"
        if not path.is_file():
            print(f"constraints: {path} not found; run the {method} method first", file=sys.stderr)
            return 1
        found[method] = json.loads(path.read_text())["searches"]
    rows = differences(corner, found["bounded"], found["uniform"])
    rows.sort(key=lambda row: -abs(row["resolutions"]))
    outside = [row for row in rows if abs(row["resolutions"]) > 1]
    for row in rows[:10]:
        pin, side, kind, edge, point = row["key"]
        print(f"{corner} {pin} {kind} {edge} {side} at point {point[0]},{point[1]}: bounded "
              f"{row['bounded']:.5g} s, uniform {row['uniform']:.5g} s, "
              f"{row['resolutions']:+.2f} resolutions")
    for method in ("bounded", "uniform"):
        runs = sum(row[f"{method}_transients"] for row in rows)
        seconds = sum(row[f"{method}_seconds"] for row in rows)
        print(f"{corner} {method}: {runs} transients in {seconds:.1f} s, "
              f"{runs / len(rows):.2f} a search, {seconds / runs:.3f} s a transient")
    print(f"{corner}: {len(rows) - len(outside)} of {len(rows)} searches within one resolution")
    return 0


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("method", choices=["bounded", "uniform", "compare"])
    parser.add_argument("--lib", type=Path, default=ROOT / "build" / "lib")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "budget")
    options = parser.parse_args()
    if options.method == "compare":
        return compare(options.corner, options.out)
    results_path = options.lib / options.corner / "results.json"
    for path in (NETLIST, results_path):
        if not path.is_file():
            print(f"constraints: {path} not found; run make lib first", file=sys.stderr)
            return 1
    results = json.loads(results_path.read_text())
    folder = options.out / options.corner / options.method
    searches = measure_corner(options.corner, options.method, folder, results)
    path = folder / "constraints.json"
    path.write_text(json.dumps({"corner": options.corner, "method": options.method,
                                "searches": searches}, indent=1) + "\n")
    print(f"{options.corner} {options.method}: {len(searches)} searches, "
          f"{sum(entry['transients'] for entry in searches)} transients, "
          f"{sum(entry['seconds'] for entry in searches):.1f} s; written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
