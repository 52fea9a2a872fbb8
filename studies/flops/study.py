#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# study.py  latch topologies of the scan flop at ss
# ----------------------------------------------------------------------------
import argparse
import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from seam.characterise import constraint, vdd_search                                   # noqa: E402
from seam.characterise.cell import CharacteriseError                                   # noqa: E402
from seam.settings import CONFIG, LIMITS, SETTINGS, corners, read_toml, spice_options  # noqa: E402
from seam.spice import bins, models                                                    # noqa: E402
from seam.spice.ngspice import NgspiceError                                            # noqa: E402
from seam.spice.session import Session                                                 # noqa: E402

import benches                                                  # noqa: E402
import candidates                                               # noqa: E402
import figures                                                  # noqa: E402
import run                                                      # noqa: E402

CORNER   = "ss_n40C_0v45"
RESULTS  = HERE / "results.json"
SAMPLES  = 30

# Bench timing at 0.45 V. The ramp gives the middle input slew of the ss
# Liberty tables of the redrawn cells (15 us from 20% to 80%), the load their
# middle load (4.8 fF), and the period leaves 0.6 periods of setup.
TIMING = benches.Timing(period=800e-6, ramp=15e-6 / 0.6, load=4.8e-15)

# Setup searches
LONG_OFFSET    = 0.4      # periods before the tested edge
SEARCH_LIMIT   = 40
BRACKET_SHARE  = 0.10     # of the nominal boundary, either side

# Write margin. Feedback factors double up to the cap, then split to the ratio.
# The slow run repeats the nominal search at four times the period, which
# tells a write that fails from one that only slows down.
WRITE_CAP      = 64.0
WRITE_RATIO    = 1.2
SLOW_SCALE     = 4.0
SLOWER_SCALE   = 16.0

# Lowest VDD. The floor is below the search's usual 0.30 V because the
# transmission-gate flop still captures there at nominal.
VDD_START      = 0.55
VDD_FLOOR      = 0.05
VDD_STEP       = 0.025
VDD_RESOLUTION = 0.005

# The choice follows the figures of the seam scan flop latch study, section 5.
CHOICE = "tg"


class StudyError(Exception):
    pass


# ----------------------------------------------------------------------------
# Setup of one case
# ----------------------------------------------------------------------------
def no_setup(case, failing, error):
    """A case without a setup, which is a result and says why."""
    return {"name": case.name, "setup": None, "failing": failing, "clock_to_q": None,
            "stored_after": case.stored_after, "error": error}


def setup_search(runner, case, settings, seed=None, nominal=None):
    """Setup of one case for the nominal circuit (seed None) or one sample.

    The reference clock-to-Q comes from the circuit's own run at the long
    offset. A sample's search starts from a bracket about the nominal
    boundary. Where the sample fails at the upper end of the bracket, the
    upper end becomes the failing one and the long offset the passing one.
    Where it passes at the lower end, the lower end becomes the passing one
    and the search goes on below it as a nominal search does. Without a
    nominal boundary the search starts from the long offset.
    """
    label = f"{runner.name} {case.name}, " + ("nominal" if seed is None else f"seed {seed}")
    cache = {}

    def simulate(offset):
        if offset not in cache:
            cache[offset] = runner.setup_sample(case, offset, seed)
        return cache[offset]

    # A first edge that does not store its value within a period leaves the
    # case without a setup, as a capture that fails at the long offset does.
    long_offset = LONG_OFFSET * TIMING.period
    try:
        reference = simulate(long_offset)
    except benches.StoreError:
        return no_setup(case, long_offset, "Q does not hold the value that the first edge stores")
    try:
        if not constraint.passes(reference, math.inf, label, long_offset):
            return no_setup(case, long_offset,
                            f"Q is wrong at the long offset of {long_offset * 1e6:.0f} us")
        upper, lower = long_offset, None
        if nominal is not None:
            upper, lower = figures.bracket(nominal, BRACKET_SHARE, settings["floor"])
            if not constraint.passes(simulate(upper), reference.clock_to_q, label, upper):
                upper, lower = long_offset, upper
            elif constraint.passes(simulate(lower), reference.clock_to_q, label, lower):
                upper, lower = lower, None
        boundary = constraint.search(simulate, label, upper, settings["resolution"],
                                     settings["floor"], SEARCH_LIMIT,
                                     clock_to_q=reference.clock_to_q, failing=lower)
    except constraint.ConstraintError as error:
        raise StudyError(str(error)) from None
    return {"name": case.name, "setup": boundary.offset, "failing": boundary.failing,
            "clock_to_q": reference.clock_to_q, "stored_after": case.stored_after}


def nominal_setup(runner, case, settings):
    return setup_search(runner, case, settings)


def sample_setup(runner, case, seed, nominal, settings):
    return setup_search(runner, case, settings, seed, nominal)


def setup_figures(cases):
    """Setup of D and of SCE, each the largest over its cases, and clock-to-Q."""
    by_pin = {"D": [], "SCE": []}
    for case, entry in zip(benches.SETUP_CASES, cases):
        by_pin[case.pin].append(entry)
    rise = [entry for entry in by_pin["D"] if entry["stored_after"] == 1]
    fall = [entry for entry in by_pin["D"] if entry["stored_after"] == 0]
    result = {}
    for figure, entries, key in (("setup_d", by_pin["D"], "setup"),
                                 ("setup_sce", by_pin["SCE"], "setup"),
                                 ("clock_to_q_rise", rise, "clock_to_q"),
                                 ("clock_to_q_fall", fall, "clock_to_q")):
        picked = figures.worst(entries, key)
        result[figure] = {"value": picked[key], "case": picked["name"],
                          "error": picked.get("error") if picked[key] is None else None}
    return result


# ----------------------------------------------------------------------------
# Write margin and lowest VDD
# ----------------------------------------------------------------------------
def margin(runner, seed=None, scale=1.0):
    def passes(factor):
        return not runner.capture(seed=seed, scale=scale, feedback=factor)
    try:
        result = figures.write_margin(passes, WRITE_CAP, WRITE_RATIO)
    except figures.FigureError as error:
        raise StudyError(f"{runner.name} write margin, seed {seed}: {error}") from None
    error = "a write fails at the drawn size (x1)" if result.passing is None else None
    return {"value": result.passing, "failing": result.failing, "error": error,
            "runs": [list(entry) for entry in result.runs]}


def write_at_cap(runner, seed):
    """Every pattern of one sample at the cap and four times the bench period.

    A sample that fails there runs again at sixteen times the period, which
    tells a write that only slows down from one that fails. ngspice stops
    some of these runs with a time step too small, even at a quarter of the
    study's step, so a stopped run is kept with its reason and counts as
    neither a pass nor a fail.
    """
    entry = {}
    for scale in (SLOW_SCALE, SLOWER_SCALE):
        try:
            wrong = runner.capture(seed=seed, scale=scale, feedback=WRITE_CAP)
        except NgspiceError as error:
            result = {"passes": None, "wrong": None, "error": f"the transient stopped ({error})"}
        else:
            result = {"passes": not wrong, "wrong": wrong}
        if not entry:
            entry = result
        else:
            entry["slower"] = dict(result, scale=scale)
        if result["passes"] is not False:
            break
    return entry


def vdd_key(vdd):
    return round(vdd, 6)


def supply_test(runner, seeds, currents, record, memo):
    """Whether every listed sample captures every pattern at one VDD, its period scaled.

    A VDD already run for the same samples is answered from memo.
    """
    def passes(vdd):
        if vdd_key(vdd) in memo:
            return memo[vdd_key(vdd)]
        scale = figures.period_scale(vdd_key(vdd), currents, vdd_key(runner.vdd_nominal))
        memo[vdd_key(vdd)] = True
        for seed in seeds:
            wrong = runner.capture(seed=seed, vdd=vdd, scale=scale)
            if wrong:
                record.append({"vdd": vdd, "scale": scale, "seed": seed, "wrong": wrong})
                memo[vdd_key(vdd)] = False
                return False
        record.append({"vdd": vdd, "scale": scale, "seed": None, "wrong": []})
        return True
    return passes


def lowest(runner, seeds, currents, record, start=VDD_START, memo=None):
    """Lowest VDD at which every listed sample captures every pattern."""
    passes = supply_test(runner, seeds, currents, record, {} if memo is None else memo)
    begin = len(record)

    # A top that fails, or a response that fails at one VDD and passes again
    # lower down, gives no lowest VDD. The study keeps the runs and the
    # search's reason as the candidate's result. A garbled run stops it.
    try:
        search = vdd_search.lowest_vdd(passes, start, VDD_FLOOR, VDD_STEP, VDD_RESOLUTION)
    except vdd_search.SearchError as error:
        if vdd_search.GARBLED in str(error):
            raise StudyError(f"{runner.name} lowest VDD: {error}") from None
        return {"value": None, "failing": None, "limiting_seed": None, "error": str(error),
                "runs": [[entry["vdd"], not entry["wrong"]] for entry in record[begin:]]}
    if search.failing is None:
        raise StudyError(f"{runner.name} lowest VDD: every sample still captures at the "
                         f"floor of {VDD_FLOOR} V")
    failed = [entry for entry in record[begin:] if entry["vdd"] == search.failing]
    return {"value": search.vdd, "failing": search.failing,
            "limiting_seed": failed[0]["seed"] if failed else None, "error": None,
            "runs": [list(entry) for entry in search.runs]}


def highest(runner, seeds, currents, record, memo=None):
    """Highest VDD from the nominal VDD up to the search's top at which every sample captures.

    The search steps up by VDD_STEP and then halves the step down to
    VDD_RESOLUTION, on the resolution grid. Points are whole microvolts.
    """
    passes = supply_test(runner, seeds, currents, record, {} if memo is None else memo)
    unit, step = round(VDD_RESOLUTION * 1e6), round(VDD_STEP * 1e6)
    low, top = round(runner.vdd_nominal * 1e6), round(VDD_START * 1e6)
    runs = []

    def run(point):
        result = passes(point / 1e6)
        runs.append([point / 1e6, result])
        return result

    if not run(low):
        failed = [entry for entry in record if vdd_key(entry["vdd"]) == vdd_key(low / 1e6)
                  and entry["wrong"]]
        return {"value": None, "failing": low / 1e6, "runs": runs,
                "limiting_seed": failed[0]["seed"] if failed else None,
                "error": f"a pattern fails at the nominal {low / 1e6:g} V"}

    # Steps up, then halves on the grid
    high, point = None, low
    while point < top:
        point = min(point + step, top)
        if not run(point):
            high = point
            break
        low = point
    while high is not None and high - low > unit:
        middle = low + (high - low) // unit // 2 * unit
        if run(middle):
            low = middle
        else:
            high = middle

    failed = [entry for entry in record if high is not None and vdd_key(entry["vdd"]) ==
              vdd_key(high / 1e6) and entry["wrong"]]
    return {"value": low / 1e6, "failing": None if high is None else high / 1e6,
            "limiting_seed": failed[0]["seed"] if failed else None, "error": None, "runs": runs}


def supply_range(runner, seeds, currents, record):
    """Lowest VDD from the search's top, or a window where the top already fails.

    A latch written against a keeper can fail at the top because the nfet
    gains current with VDD faster than the pfet does. The study then finds
    the highest VDD that passes above the nominal one, and the lowest VDD
    from there down, and keeps the failing top in the result.
    """
    memo = {}
    begin = len(record)
    entry = lowest(runner, seeds, currents, record, memo=memo)
    if not (len(record) == begin + 1 and record[begin]["wrong"]):
        return entry
    above = highest(runner, seeds, currents, record, memo)
    if above["value"] is None:
        return dict(entry, highest=above)
    below = lowest(runner, seeds, currents, record, start=above["value"], memo=memo)
    return dict(below, highest=above, top={"vdd": VDD_START, "passes": False,
                                          "seed": record[begin]["seed"]})


def slow_check(runner, search, record):
    """The nominal search's failing VDD again at four times its period.

    Where the search gave no failing VDD, its highest failing run is taken.
    A pass there shows a failure of timing, a fail one of the latch itself.
    """
    failing = search["failing"]
    if failing is None:
        failing = max(entry["vdd"] for entry in record if entry["wrong"])
    scale = [entry["scale"] for entry in record if entry["vdd"] == failing][0]
    wrong = runner.capture(vdd=failing, scale=SLOW_SCALE * scale)
    return {"vdd": failing, "scale": SLOW_SCALE * scale, "passes": not wrong, "wrong": wrong}


def step_check(runner):
    """Clock-to-Q at the long offset with the study's step and with a quarter of it."""
    rows = []
    for case in benches.SETUP_CASES[:2]:
        row = {"name": case.name}
        for label, steps in (("study", benches.STEPS_PER_RAMP),
                             ("fine", 4 * benches.STEPS_PER_RAMP)):
            try:
                sample = runner.setup_sample(case, LONG_OFFSET * TIMING.period,
                                             steps_per_ramp=steps)
            except benches.StoreError:
                sample = None
            row[label] = sample.clock_to_q if sample and sample.q_right else None
        rows.append(row)
    return rows


# ----------------------------------------------------------------------------
# Model bin edges
# ----------------------------------------------------------------------------
def bin_check(paths):
    """Every netlist the study simulates, held off the shared model bin edges."""
    try:
        edges = bins.device_edges()
        breaches = [message for path in paths for message in bins.check_netlist(path, edges)]
    except bins.BinError as error:
        raise StudyError(f"bin check: {error}") from None
    if breaches:
        raise StudyError(f"bin check: {breaches[0]} ({len(breaches)} in all)")
    return [Path(path).name for path in paths]


# ----------------------------------------------------------------------------
# One candidate
# ----------------------------------------------------------------------------
class Clock:
    """Transients and seconds per phase of one worker."""

    def __init__(self, runner):
        self.runner = runner
        self.phases = {}

    def phase(self, name, work):
        before = dict(self.runner.runs)
        started = time.monotonic()
        result = work()
        counts = {kind: self.runner.runs[kind] - before[kind] for kind in before}
        self.phases[name] = {"seconds": round(time.monotonic() - started, 1), "runs": counts}
        print(f"{self.runner.name}: {name} done, {counts}, "
              f"{self.phases[name]['seconds']} s", flush=True)
        return result


def worker(key, out, count):
    folder = out / key
    folder.mkdir(parents=True, exist_ok=True)
    settings = read_toml(SETTINGS)
    corner = corners(read_toml(LIMITS))[CORNER]
    options = spice_options(read_toml(CONFIG))
    search_settings = settings["corner"][CORNER]
    unit = candidates.wiring_unit(ROOT / "build" / "extracted")
    model_deck = out / "models_ss.spice"

    sizings = []
    for label, sizing in candidates.SIZINGS[key]:
        name, devices = candidates.candidate(key, sizing)
        capacitance = candidates.wiring(devices, unit)
        path = folder / f"{name}_{len(sizings)}.spice"
        path.write_text(candidates.subcircuit(name, devices, capacitance))
        sizings.append((label, sizing, name, devices, capacitance, path))
    checked = bin_check([entry[5] for entry in sizings])

    session = Session(folder / "ngspice.log")
    runner = run.Runner(session, folder, CORNER, corner, settings, options, model_deck,
                        sizings[0][2], sizings[0][5], TIMING)
    clock = Clock(runner)
    started = time.monotonic()

    # Period scaling table
    grid = [vdd_key(VDD_FLOOR + k * VDD_RESOLUTION)
            for k in range(round((VDD_START - VDD_FLOOR) / VDD_RESOLUTION) + 1)]
    currents = clock.phase("drive currents", lambda: runner.drive_currents(grid))
    checked += bin_check([folder / f"{sizings[0][2]}_drive.sp"])

    # Sizings at nominal
    sizing_rows = []
    for label, sizing, name, devices, capacitance, path in sizings:
        runner.use(path)
        cases = clock.phase(f"sizing {label}, setup",
                            lambda: [nominal_setup(runner, case, search_settings)
                                     for case in benches.SETUP_CASES])
        write = clock.phase(f"sizing {label}, write margin", lambda: margin(runner))
        sizing_rows.append({"label": label, "sizing": sizing,
                            "width_sites": candidates.width_sites(devices),
                            "write_margin": write, "setup_cases": cases,
                            **setup_figures(cases)})
    runner.use(sizings[0][5])
    name, devices, capacitance = sizings[0][2], sizings[0][3], sizings[0][4]

    # Nominal figures of the first sizing, whose setup and write runs are those above
    def clk_capacitance(seed):
        charges = runner.clock_charges(seed)
        return {"value": figures.pin_capacitance(charges, runner.vdd_nominal),
                "charges": charges}

    first = sizing_rows[0]
    nominal = {"clk_capacitance": clock.phase("nominal CLK", lambda: clk_capacitance(None))}
    for figure in ("setup_d", "setup_sce", "clock_to_q_rise", "clock_to_q_fall",
                   "setup_cases", "write_margin"):
        nominal[figure] = first[figure]
    nominal["write_margin_slow"] = clock.phase("nominal write margin, slow",
                                               lambda: margin(runner, scale=SLOW_SCALE))
    nominal["step_check"] = clock.phase("nominal step check", lambda: step_check(runner))
    record = []
    nominal["lowest_vdd"] = clock.phase("nominal lowest VDD",
                                        lambda: supply_range(runner, [None], currents, record))
    nominal["lowest_vdd"]["record"] = record
    nominal["lowest_vdd"]["slow_check"] = clock.phase(
        "nominal lowest VDD, slow check", lambda: slow_check(runner, nominal["lowest_vdd"], record))

    # Samples
    samples = []
    seeds = list(range(1, count + 1))
    for seed in seeds:
        def one_sample():
            entry = {"seed": seed, "clk_capacitance": clk_capacitance(seed)}
            cases = [sample_setup(runner, case, seed, nominal_entry["setup"], search_settings)
                     for case, nominal_entry in zip(benches.SETUP_CASES, nominal["setup_cases"])]
            entry.update(setup_figures(cases))
            entry["setup_cases"] = cases
            entry["write_margin"] = margin(runner, seed=seed)
            entry["write_at_cap_slow"] = write_at_cap(runner, seed)
            return entry
        samples.append(clock.phase(f"sample {seed}", one_sample))

    record = []
    every = clock.phase("lowest VDD, every sample",
                        lambda: supply_range(runner, [None] + seeds, currents, record))
    every["record"] = record

    # Worst of the samples
    worst = {}
    for figure in ("clk_capacitance", "clock_to_q_rise", "clock_to_q_fall", "setup_d",
                   "setup_sce", "write_margin"):
        entries = [{"seed": sample["seed"], "value": sample[figure]["value"],
                    "error": sample[figure].get("error")} for sample in samples]
        picked = figures.worst(entries, "value", largest=figure != "write_margin")
        worst[figure] = {"value": picked["value"], "seed": picked["seed"],
                         "error": picked["error"] if picked["value"] is None else None,
                         "without_figure": [entry["seed"] for entry in entries
                                            if entry["value"] is None]}
    worst["lowest_vdd"] = every

    return {"name": name, "width_sites": candidates.width_sites(devices),
            "devices": [device.__dict__ for device in devices],
            "wiring_capacitance": capacitance,
            "sizings": sizing_rows, "nominal": nominal, "samples": samples, "worst": worst,
            "currents": {device: {str(vdd): value for vdd, value in table.items()}
                         for device, table in currents.items()},
            "timing": TIMING.__dict__, "phases": clock.phases, "runs": runner.runs,
            "bins_checked": checked,
            "seconds": round(time.monotonic() - started, 1)}


# ----------------------------------------------------------------------------
# Report tables
# ----------------------------------------------------------------------------
def microseconds(value, digits=1):
    return "none" if value is None else f"{value * 1e6:.{digits}f}"


def factor(entry):
    if entry["value"] is None:
        return "none, fails at x1"
    failing = "none up to the cap" if entry["failing"] is None else f"x{entry['failing']:.3g}"
    return f"x{entry['value']:.3g} (fails {failing})"


def lowest_cell(entry, seed):
    if entry["value"] is None:
        return f"none: {entry['error']}"
    return f"{entry['value']:.3f}" + ("" if seed is None else f" ({seed})")


def capture_cells(candidate):
    """Capture at the drawn size and bench period, of the nominal flop and of the samples."""
    def captures(entry):
        factor, passes = entry["runs"][0]
        if factor != 1.0:
            raise figures.FigureError(f"write-margin runs start at x{factor:g}, not x1")
        return passes

    nominal = "yes" if captures(candidate["nominal"]["write_margin"]) else "no"
    samples = candidate["samples"]
    missed = [sample["seed"] for sample in samples if not captures(sample["write_margin"])]
    count = f"{len(samples) - len(missed)} of {len(samples)}"
    return [nominal, count + (f" (misses {', '.join(map(str, missed))})" if missed else "")]


def highest_cell(entry):
    if "highest" not in entry:
        return f"{VDD_START:g} passes"
    above = entry["highest"]
    seed = "" if above["limiting_seed"] is None else f" ({above['limiting_seed']})"
    if above["value"] is None:
        return f"none: {above['error']}{seed}"
    return f"{above['value']:.3f}{seed}"


def tables(results):
    """The markdown tables of reports/flops.md, from the results file."""
    keys = [key for key in candidates.CANDIDATES if key in results["candidates"]]
    keys += [key for key in results["candidates"] if key not in keys]
    rows = []

    # Figures, nominal and worst sample
    heading = "| Figure | " + " | ".join(f"{key} nominal | {key} worst of {len(results['samples'])} (seed)"
                                       for key in keys) + " |"
    rows += [heading, "|---|" + "---|---|" * len(keys)]
    layout = (("Width (sites)", None),
              ("Capture of every pattern at 0.45 V", "capture"),
              ("CLK pin capacitance (fF)", "clk_capacitance"),
              ("Clock-to-Q, Q rising (us)", "clock_to_q_rise"),
              ("Clock-to-Q, Q falling (us)", "clock_to_q_fall"),
              ("Setup of D (us)", "setup_d"),
              ("Setup of SCE (us)", "setup_sce"),
              ("Write margin at the bench period", "write_margin"),
              ("Lowest VDD, every pattern (V)", "lowest_vdd"),
              (f"Highest VDD up to {VDD_START:g} V, every pattern (V)", "highest_vdd"))
    for label, figure in layout:
        cells = []
        for key in keys:
            candidate = results["candidates"][key]
            if figure is None:
                cells += [str(candidate["width_sites"])] * 2
                continue
            if figure == "capture":
                cells += capture_cells(candidate)
                continue
            if figure == "highest_vdd":
                cells += [highest_cell(candidate["nominal"]["lowest_vdd"]),
                          highest_cell(candidate["worst"]["lowest_vdd"])]
                continue
            nominal, worst = candidate["nominal"][figure], candidate["worst"][figure]
            if worst["value"] is None and figure != "lowest_vdd":
                cells += [factor(nominal) if figure == "write_margin" else
                          microseconds(nominal["value"]),
                          f"none: {worst['error']} ({worst['seed']})"]
            elif figure == "clk_capacitance":
                cells += [f"{nominal['value'] * 1e15:.3f}",
                          f"{worst['value'] * 1e15:.3f} ({worst['seed']})"]
            elif figure == "write_margin":
                cells += [factor(nominal), f"x{worst['value']:.3g} ({worst['seed']})"]
            elif figure == "lowest_vdd":
                cells += [lowest_cell(nominal, None), lowest_cell(worst, worst["limiting_seed"])]
            else:
                cells += [microseconds(nominal["value"]),
                          f"{microseconds(worst['value'])} ({worst['seed']})"]
        rows.append(f"| {label} | " + " | ".join(cells) + " |")
    rows.append("")

    # Sizings
    rows += ["| Candidate | Sizing | Width (sites) | Setup D (us) | Setup SCE (us) | "
             "Clock-to-Q rise (us) | Clock-to-Q fall (us) | Write margin |",
             "|---|---|---|---|---|---|---|---|"]
    for key in keys:
        for row in results["candidates"][key]["sizings"]:
            rows.append(f"| {key} | {row['label']} | {row['width_sites']} | "
                        f"{microseconds(row['setup_d']['value'])} | "
                        f"{microseconds(row['setup_sce']['value'])} | "
                        f"{microseconds(row['clock_to_q_rise']['value'])} | "
                        f"{microseconds(row['clock_to_q_fall']['value'])} | "
                        f"{factor(row['write_margin'])} |")
    rows.append("")

    # Setup cases, nominal
    rows += ["| Case | " + " | ".join(f"{key} setup (us) | {key} clock-to-Q (us)" for key in keys) + " |",
             "|---|" + "---|---|" * len(keys)]
    for index, case in enumerate(benches.SETUP_CASES):
        cells = []
        for key in keys:
            entry = results["candidates"][key]["nominal"]["setup_cases"][index]
            cells += [microseconds(entry["setup"]), microseconds(entry["clock_to_q"])]
        rows.append(f"| {case.name} | " + " | ".join(cells) + " |")
    rows.append("")

    # Write margin runs
    rows += ["| Candidate | Period | Runs (feedback factor: pass or fail) |", "|---|---|---|"]
    for key in keys:
        nominal = results["candidates"][key]["nominal"]
        for label, entry in (("bench", nominal["write_margin"]),
                             (f"{SLOW_SCALE:g} x bench", nominal["write_margin_slow"])):
            runs = ", ".join(f"x{f:.3g} {'pass' if ok else 'fail'}" for f, ok in entry["runs"])
            rows.append(f"| {key} | {label} | {runs} |")
    rows.append("")
    for key in keys:
        samples = results["candidates"][key]["samples"]
        passed = sum(1 for sample in samples if sample["write_at_cap_slow"]["passes"] is True)
        stopped = [sample["seed"] for sample in samples
                   if sample["write_at_cap_slow"]["passes"] is None]
        slower = [sample["seed"] for sample in samples
                  if sample["write_at_cap_slow"].get("slower", {}).get("passes") is True]
        failing = [sample["seed"] for sample in samples
                   if sample["write_at_cap_slow"].get("slower", {}).get("passes") is False]
        rows.append(f"{key}: {passed} of {len(samples)} samples capture every pattern at "
                    f"x{WRITE_CAP:g} and {SLOW_SCALE:g} times the bench period"
                    + (f", the runs of samples {stopped} stopped" if stopped else "")
                    + (f", samples {slower} capture at {SLOWER_SCALE:g} times it" if slower else "")
                    + (f", samples {failing} fail at {SLOWER_SCALE:g} times it" if failing else "")
                    + ".")
    rows.append("")

    # Lowest VDD runs
    rows += ["| Candidate | Search | VDD (V) | Failing VDD (V) | Runs |", "|---|---|---|---|---|"]
    for key in keys:
        candidate = results["candidates"][key]
        for label, entry in (("nominal", candidate["nominal"]["lowest_vdd"]),
                             ("every sample", candidate["worst"]["lowest_vdd"])):
            searches = [("lowest", entry)]
            if "highest" in entry:
                searches.insert(0, ("highest", entry["highest"]))
            for kind, search in searches:
                runs = ", ".join(f"{vdd:.3f} {'pass' if ok else 'fail'}"
                                 for vdd, ok in search["runs"])
                value = (lowest_cell(search, None) if kind == "lowest" else
                         "none" if search["value"] is None else f"{search['value']:.3f}")
                failing = "" if search["failing"] is None else format(search["failing"], ".3f")
                rows.append(f"| {key} | {label}, {kind} | {value} | {failing} | {runs} |")
    rows.append("")
    for key in keys:
        check = results["candidates"][key]["nominal"]["lowest_vdd"]["slow_check"]
        rows.append(f"{key}: at {check['vdd']:.3f} V and x{check['scale']:.4g} the nominal "
                    f"flop {'passes' if check['passes'] else 'fails'} "
                    f"({len(check['wrong'])} wrong values).")
    rows.append("")

    # Period scale
    currents = results["candidates"][keys[0]]["currents"]
    rows += ["| VDD (V) | nfet_01v8_lvt (nA) | pfet_01v8 (nA) | Period scale |", "|---|---|---|---|"]
    table = {device: {float(vdd): value for vdd, value in values.items()}
             for device, values in currents.items()}
    for vdd in (0.55, 0.45, 0.4, 0.35, 0.3, 0.25, 0.2, 0.15, 0.1):
        scale = figures.period_scale(vdd, table, 0.45)
        rows.append(f"| {vdd:.2f} | {table['nfet'][vdd] * 1e9:.4g} | {table['pfet'][vdd] * 1e9:.4g} | "
                    f"{scale:.4g} |")
    rows.append("")

    # Wiring capacitance
    for key in keys:
        wiring = results["candidates"][key]["wiring_capacitance"]
        rows += [f"| {key} node | Wiring (fF) |", "|---|---|"]
        rows += [f"| {node} | {value * 1e15:.3f} |" for node, value in wiring.items()]
        rows.append("")

    # Devices
    for key in keys:
        rows += [f"| {key} device | Type | Drain | Gate | Source | W (um) | Fingers | Feedback |",
                 "|---|---|---|---|---|---|---|---|"]
        for device in results["candidates"][key]["devices"]:
            count = candidates.fingers(candidates.Device(**device))
            rows.append(f"| {device['name']} | {device['kind']} | {device['drain']} | "
                        f"{device['gate']} | {device['source']} | {device['width']:g} | "
                        f"{count} | {'yes' if device['feedback'] else ''} |")
        rows.append("")

    # Step check
    rows += ["| Candidate | Case | Clock-to-Q, step ramp/5 (us) | Clock-to-Q, step ramp/20 (us) |",
             "|---|---|---|---|"]
    for key in keys:
        for row in results["candidates"][key]["nominal"]["step_check"]:
            rows.append(f"| {key} | {row['name']} | {microseconds(row['study'], 3)} | "
                        f"{microseconds(row['fine'], 3)} |")
    rows.append("")

    # Run time
    rows += ["| Candidate | Phase | Capture | Setup | Operating points | Time (s) |",
             "|---|---|---|---|---|---|"]
    for key in keys:
        phases = results["candidates"][key]["phases"]
        groups = {}
        for name, phase in phases.items():
            group = "samples" if name.startswith("sample ") else name
            total = groups.setdefault(group, {"capture": 0, "setup": 0, "operating point": 0,
                                              "seconds": 0.0})
            for kind in ("capture", "setup", "operating point"):
                total[kind] += phase["runs"][kind]
            total["seconds"] += phase["seconds"]
        for group, total in groups.items():
            rows.append(f"| {key} | {group} | {total['capture']} | {total['setup']} | "
                        f"{total['operating point']} | {total['seconds']:.0f} |")
        runs = results["candidates"][key]["runs"]
        rows.append(f"| {key} | total | {runs['capture']} | {runs['setup']} | "
                    f"{runs['operating point']} | {results['candidates'][key]['seconds']:.0f} |")
    rows.append("")
    rows.append(f"Wall time {results['wall_seconds']:.0f} s, command: {results['command']}")
    return "\n".join(rows)


# ----------------------------------------------------------------------------
# Schematic of the chosen candidate
# ----------------------------------------------------------------------------
TITLES = {"tg":   "transmission-gate scan flop of the latch study",
          "nfet": "nfet-written scan flop of the latch study",
          "pfet": "pfet-written scan flop of the latch study"}


def chosen_schematic(results, path):
    """seam_sdff_1 as the chosen candidate, its devices as the study ran them."""
    key = results["choice"]
    try:
        devices = [candidates.Device(**device) for device in results["candidates"][key]["devices"]]
    except (KeyError, TypeError) as error:
        raise StudyError(f"results file: candidate {key} has no readable devices ({error})") from None
    candidates.check(devices, key, candidates.kit_edges())
    return candidates.schematic("seam_sdff_1", devices, TITLES[key], path)


# ----------------------------------------------------------------------------
# Every candidate side by side
# ----------------------------------------------------------------------------
def main_study(out, count):
    out.mkdir(parents=True, exist_ok=True)
    if os.environ.get("OMP_NUM_THREADS") != "1":
        raise StudyError("start the study with OMP_NUM_THREADS=1")
    models.write_reduced("ss", read_toml(SETTINGS)["devices"],
                         out / "models_ss.spice")
    started = time.monotonic()
    workers = {}
    for key in candidates.CANDIDATES:
        log = open(out / f"{key}.log", "w")
        workers[key] = (subprocess.Popen([sys.executable, __file__, "--candidate", key,
                                          "--out", str(out), "--samples", str(count)],
                                         stdout=log, stderr=subprocess.STDOUT, cwd=out), log)
    failed = []
    for key, (process, log) in workers.items():
        if process.wait() != 0:
            failed.append(key)
        log.close()
    if failed:
        raise StudyError(f"candidates {failed} failed; see {out}/<candidate>.log")

    command = " ".join(["OMP_NUM_THREADS=1", "taskset -c " + ",".join(
        str(core) for core in sorted(os.sched_getaffinity(0))), ".venv/bin/python",
        "studies/flops/study.py"] + sys.argv[1:])
    results = {"command": command, "corner": CORNER, "samples": list(range(1, count + 1)),
               "choice": CHOICE, "wall_seconds": round(time.monotonic() - started, 1),
               "cpu_affinity": sorted(os.sched_getaffinity(0)), "candidates": {}}
    for key in candidates.CANDIDATES:
        results["candidates"][key] = json.loads((out / f"{key}.json").read_text())
    RESULTS.write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")
    figures.read_results(RESULTS)
    print(f"study done in {results['wall_seconds']} s, results in {RESULTS}")


def main():
    parser = argparse.ArgumentParser(prog="python studies/flops/study.py")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "flops")
    parser.add_argument("--candidate", choices=sorted(candidates.CANDIDATES),
                        help="run one candidate in this process")
    parser.add_argument("--samples", type=int, default=SAMPLES,
                        help="mismatch samples, seeds 1 to this count")
    parser.add_argument("--tables", action="store_true",
                        help="print the report's tables from the results file")
    parser.add_argument("--schematic", type=Path,
                        help="write the chosen candidate of the results file as seam_sdff_1")
    options = parser.parse_args()
    try:
        if options.tables:
            print(tables(figures.read_results(RESULTS)))
        elif options.schematic:
            options.schematic.write_text(chosen_schematic(figures.read_results(RESULTS),
                                                          options.schematic))
        elif options.candidate:
            result = worker(options.candidate, options.out.resolve(), options.samples)
            (options.out / f"{options.candidate}.json").write_text(json.dumps(result, indent=1))
        else:
            main_study(options.out.resolve(), options.samples)
    except (StudyError, run.BenchError, figures.FigureError, candidates.CandidateError,
            CharacteriseError) as error:
        raise SystemExit(f"flop study: {error}")


if __name__ == "__main__":
    main()
