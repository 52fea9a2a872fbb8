#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# study.py  threshold sweeps, drawn sweeps and device sizes
# ----------------------------------------------------------------------------
import argparse
import concurrent.futures
import json
import math
import os
import re
import sys
import time
import tomllib
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from devices import drawn, ring  # noqa: E402
from seam.spice import bins, models, ngspice  # noqa: E402

BENCH    = ROOT / "devices" / "sweeps.sp"
DOCUMENT = ROOT / "devices" / "document.toml"
LIMITS   = ROOT / "signoff" / "seam.limits.toml"
OUTPUT   = ROOT / "build" / "devices"
COMMAND  = "make devices"

# ---------------------------------------------------------------- sessions ----
# The document's figures come from the ngspice model set; the cells are
# characterised with the combined one, whose tt and ss sections give the two
# library corners.
NGSPICE_MODELS  = "sky130A/libs.tech/ngspice/sky130.lib.spice"
COMBINED_MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"

SESSIONS = {
    # session        model set          section  library corner
    "document":     (NGSPICE_MODELS,    "tt",    "tt_027C_0v50"),
    "combined_tt":  (COMBINED_MODELS,   "tt",    "tt_027C_0v50"),
    "combined_ss":  (COMBINED_MODELS,   "ss",    "ss_n40C_0v45"),
}

# Drawn sweeps take every model set and corner of the sizes, each with and
# without the kit's compatibility mode, so that the edge table shows what the
# simulator setting moves.
DRAWN_SESSIONS = {
    # session        model set          section  library corner
    "combined_tt":  (COMBINED_MODELS,   "tt",    "tt_027C_0v50"),
    "combined_ss":  (COMBINED_MODELS,   "ss",    "ss_n40C_0v45"),
    "document_ss":  (NGSPICE_MODELS,    "ss",    "ss_n40C_0v45"),
}
SETTINGS = {
    # setting      kit compatibility mode
    "kit_mode":   True,
    "no_mode":    False,
}
LIBRARY_SESSIONS = {"tt_027C_0v50": "combined_tt", "ss_n40C_0v45": "combined_ss"}
DEVICE_NAMES     = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")

# ------------------------------------------------------------------ sweeps ----
# These lists must equal the foreach lists of devices/sweeps.sp; the parser
# refuses a session that printed any other point.
SWEEPS = {
    # sweep          key     points                                       values
    "body":         ("vsb",  (0, 0.3, 0.6, 0.9, 1.2),                     ("vth", "id")),
    "temperature":  ("temp", (-40, 27, 125),                              ("vth", "id")),
    "low_gate":     ("temp", (-40, 125),                                  ("id",)),
    "length":       ("l",    (0.15, 0.2, 0.3, 0.5, 0.8, 1, 1.5, 2, 4),    ("vth", "id")),
}

class StudyError(Exception):
    pass


# ------------------------------------------------------------------- decks ----
def models_path(model_set):
    try:
        return ngspice.model_library(model_set)
    except ngspice.NgspiceError as error:
        raise StudyError(str(error)) from None


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise StudyError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: not valid TOML ({error})") from None


def read_corners(path=LIMITS):
    """Supply and temperature of each corner of the locked limits file."""
    table = read_toml(path)

    corners = {}
    for corner in table.get("corner", []):
        try:
            name, process, vdd, temp = corner["name"], corner["process"], corner["vdd"], corner["temp"]
        except (KeyError, TypeError):
            raise StudyError(f"{path}: a corner lacks name, process, vdd or temp") from None
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in (vdd, temp)):
            raise StudyError(f"{path}: vdd or temp of {name} is not a number")
        corners[name] = {"process": process, "vdd": vdd, "temp": temp}
    if not corners:
        raise StudyError(f"{path}: no corner")
    return corners


def render(session, corners):
    model_set, section, corner = SESSIONS[session]
    if corner not in corners:
        raise StudyError(f"corner {corner} is not in {LIMITS.name}")
    deck = BENCH.read_text()
    library = models_path(model_set)
    deck, count = re.subn(r"^\.lib\s+\S+\s+\w+[ \t]*$", lambda match: f".lib {library} {section}", deck,
                          flags=re.MULTILINE)
    if count != 1:
        raise StudyError(f"{BENCH.name} has {count} .lib lines, expected one")
    return deck


# ---------------------------------------------------------------- sessions ----
def simulate(session, corners, output):
    folder = output / session
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweeps.sp").write_text(render(session, corners))
    try:
        stdout, stderr = ngspice.run_batch(folder, "sweeps.sp")
        return parse(stdout + stderr)
    except (ngspice.NgspiceError, StudyError) as error:
        raise StudyError(f"{session}: {error} (see {folder / 'ngspice.log'})") from None


def parse(text):
    """Sweeps printed by the bench, as {sweep: {point: {value: number}}}.

    A point opens with a line 'study SWEEP KEY=POINT' and holds the
    'NAME = NUMBER' lines that follow it. The session must end with
    'study done', so a run that stopped midway fails here.
    """
    sweeps = {name: {} for name in SWEEPS}
    current = None
    done = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if re.search(r"\berror\b", line, flags=re.IGNORECASE):
            raise StudyError(f"line {number}: ngspice reports an error: {line}")

        if line == "study done":
            if done:
                raise StudyError(f"line {number}: 'study done' printed twice")
            done, current = True, None
            continue

        label = re.fullmatch(r"study\s+(\S+)\s+(\w+)=(\S+)", line)
        if label:
            if done:
                raise StudyError(f"line {number}: a point after 'study done'")
            sweep, key, point = label.groups()
            if sweep not in SWEEPS:
                raise StudyError(f"line {number}: unknown sweep {sweep}")
            expected_key, points, _ = SWEEPS[sweep]
            if key != expected_key:
                raise StudyError(f"line {number}: sweep {sweep} is keyed by {expected_key}, not {key}")
            value = number_of(point, f"line {number}: point")
            match = [p for p in points if math.isclose(p, value, rel_tol=0, abs_tol=1e-9)]
            if not match:
                raise StudyError(f"line {number}: {sweep} has no point {key} = {point}")
            if match[0] in sweeps[sweep]:
                raise StudyError(f"line {number}: {sweep} point {key} = {point} printed twice")
            current = (sweep, match[0])
            sweeps[sweep][match[0]] = {}
            continue
        if line.startswith("study"):
            raise StudyError(f"line {number}: unparsed study line: {line}")

        value = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line)
        if value and current:
            sweep, point = current
            name, text_value = value.groups()
            if name not in SWEEPS[sweep][2]:
                raise StudyError(f"line {number}: {sweep} prints no value {name}")
            if name in sweeps[sweep][point]:
                raise StudyError(f"line {number}: {sweep} value {name} printed twice at {point}")
            sweeps[sweep][point][name] = number_of(text_value, f"line {number}: {name}")

    if not done:
        raise StudyError("the session did not reach 'study done'")
    for sweep, (key, points, names) in SWEEPS.items():
        for point in points:
            if point not in sweeps[sweep]:
                raise StudyError(f"{sweep} point {key} = {point} is missing")
            missing = [name for name in names if name not in sweeps[sweep][point]]
            if missing:
                raise StudyError(f"{sweep} point {key} = {point} lacks {', '.join(missing)}")
    return sweeps


def number_of(text, what):
    try:
        value = float(text)
    except ValueError:
        raise StudyError(f"{what} is not a number ({text!r})") from None
    if not math.isfinite(value):
        raise StudyError(f"{what} is not finite ({text!r})")
    return value


# ---------------------------------------------------------------- analysis ----
def body_formula(vsb, vth0, gamma, two_phi_f):
    vsb = np.asarray(vsb, dtype=float)
    return vth0 + gamma * (np.sqrt(two_phi_f + vsb) - np.sqrt(two_phi_f))


def fit_body(vth0, points):
    """gamma and 2phiF by least squares to (VSB, VTH) points, VTH0 held."""
    vsb = np.array([point[0] for point in points], dtype=float)
    vth = np.array([point[1] for point in points], dtype=float)
    if len(set(vsb.tolist())) < 2:
        raise StudyError(f"the fit needs two distinct VSB points for two parameters, got {len(set(vsb.tolist()))}")
    if np.any(vsb <= 0):
        raise StudyError("the fit takes only points with VSB > 0")

    def residuals(parameters):
        return body_formula(vsb, vth0, *parameters) - vth

    result = optimize.least_squares(residuals, x0=(0.4, 0.7), bounds=([0, 1e-3], [np.inf, np.inf]),
                                    xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not result.success:
        raise StudyError(f"the body-effect fit did not converge ({result.message})")
    gamma, two_phi_f = (float(value) for value in result.x)
    return gamma, two_phi_f


def worst(values):
    """The value of greatest magnitude, keeping its sign."""
    if not values:
        raise StudyError("no value to pick the worst of")
    return max(values, key=abs)


def sole(values, extreme, unit):
    """The one key whose value is the extreme; a tie leaves the pick undecided."""
    keys = [name for name, value in values.items() if value == extreme]
    if len(keys) > 1:
        raise StudyError(f"undecided: equal values at {' and '.join(str(name) for name in keys)} {unit}")
    return keys[0]


def slow_end(currents):
    """The temperature whose drain current is the lower, of {temperature: current}."""
    if len(currents) < 2:
        raise StudyError(f"the slow end needs a current at two temperatures, got {len(currents)}")
    for temperature, current in currents.items():
        if isinstance(current, bool) or not isinstance(current, (int, float)) or not math.isfinite(current):
            raise StudyError(f"the current at {temperature} C is not a number ({current!r})")
        if current <= 0:
            raise StudyError(f"the current at {temperature} C is not positive ({current!r})")
    return sole(currents, min(currents.values()), "C")


def slow_corner_temperature(corners):
    """Temperature of the one corner whose process is ss."""
    slow = [values["temp"] for values in corners.values() if values["process"] == "ss"]
    if len(slow) != 1:
        raise StudyError(f"{len(slow)} corners have process ss, expected one")
    return slow[0]


def analyse_thresholds(sweeps):
    body = sweeps["body"]
    vth0 = body[0]["vth"]
    points = [(vsb, body[vsb]["vth"]) for vsb in SWEEPS["body"][1] if vsb > 0]
    gamma, two_phi_f = fit_body(vth0, points)
    residuals = {vsb: vth - float(body_formula(vsb, vth0, gamma, two_phi_f)) for vsb, vth in points}

    lengths = SWEEPS["length"][1]
    temperatures = SWEEPS["temperature"][1]
    cold, hot = min(temperatures), max(temperatures)
    low_gate = {temperature: sweeps["low_gate"][temperature]["id"] for temperature in SWEEPS["low_gate"][1]}
    return {
        "vth0_v":            vth0,
        "shifts_mv":         {vsb: (body[vsb]["vth"] - vth0) * 1e3 for vsb in SWEEPS["body"][1]},
        "gamma":             gamma,
        "two_phi_f_v":       two_phi_f,
        "residuals_mv":      {vsb: residual * 1e3 for vsb, residual in residuals.items()},
        "worst_residual_mv": worst(list(residuals.values())) * 1e3,
        "span_mv":           (sweeps["length"][min(lengths)]["vth"] - sweeps["length"][max(lengths)]["vth"]) * 1e3,
        "slope_mv_per_c":    (sweeps["temperature"][hot]["vth"] - sweeps["temperature"][cold]["vth"])
                             * 1e3 / (hot - cold),
        "length_vth_v":      {l: sweeps["length"][l]["vth"] for l in lengths},
        "temperature_vth_v": {t: sweeps["temperature"][t]["vth"] for t in temperatures},
        "temperature_id_a":  {t: sweeps["temperature"][t]["id"] for t in temperatures},
        "low_gate_a":        low_gate,
        "slow_end_c":        slow_end(low_gate),
    }


# ---------------------------------------------------------------- document ----
def read_document(path=DOCUMENT):
    table = read_toml(path)
    required = {
        "body":        ("section", "vsb_v", "vth_v", "shift_mv", "id_ua"),
        "fit":         ("section", "gamma", "two_phi_f_v", "worst_residual_mv"),
        "length":      ("section", "l_um", "vth_v", "span_mv"),
        "temperature": ("section", "temp_c", "vth_v", "id_ua", "slope_mv_per_c"),
    }
    if not isinstance(table.get("title"), str):
        raise StudyError(f"{path}: no title")
    for group, keys in required.items():
        missing = [key for key in keys if key not in table.get(group, {})]
        if missing:
            raise StudyError(f"{path}: [{group}] lacks {', '.join(missing)}")
    return table


def as_printed(value, printed):
    """value rounded to the digits of a printed figure, in the same notation."""
    if not re.fullmatch(r"-?\d+(\.\d+)?(e[-+]\d+)?", printed):
        raise StudyError(f"printed figure {printed!r} is not a plain number")
    mantissa, _, exponent = printed.partition("e")
    decimals = len(mantissa.partition(".")[2])
    if exponent:
        return f"{value:.{decimals}e}"
    text = f"{value:.{decimals}f}"
    return "0" if decimals == 0 and float(text) == 0 else text


# ------------------------------------------------------------- drawn sweeps ----
def reduced_models(output):
    """Reduced decks of the combined models, one per section the library corners take."""
    paths = {}
    for section in sorted({section for model_set, section, _ in DRAWN_SESSIONS.values()
                           if model_set == COMBINED_MODELS}):
        try:
            paths[section] = models.write_reduced(section, DEVICE_NAMES, output / "models" / f"{section}.spice")
        except models.ModelError as error:
            raise StudyError(f"reduced model deck of section {section}: {error}") from None
    return paths


def models_line(model_set, section, reduced):
    if model_set == COMBINED_MODELS:
        return f".include {reduced[section]}"
    return f".lib {models_path(model_set)} {section}"


def simulate_drawn(session, setting, corners, edges, reduced, output):
    model_set, section, corner = DRAWN_SESSIONS[session]
    values = corners[corner]
    folder = output / "drawn" / f"{session}_{setting}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = drawn.deck(models_line(model_set, section, reduced), values["temp"], values["vdd"], edges)
    (folder / "drawn.sp").write_text(deck)
    try:
        stdout, stderr = ngspice.run_batch(folder, "drawn.sp", compatibility=SETTINGS[setting])
        return drawn.parse(stdout + stderr, edges)
    except (ngspice.NgspiceError, drawn.DrawnError) as error:
        raise StudyError(f"drawn {session} {setting}: {error} (see {folder / 'ngspice.log'})") from None


# --------------------------------------------------------------------- ring ----
def simulate_ring(inverter, corner, setting, corners, reduced, output, share=ring.STEP_SHARE):
    """Stage delay and energy of one inverter's ring at one corner."""
    section = SESSIONS[LIBRARY_SESSIONS[corner]][1]
    values = corners[corner]
    folder = output / "ring" / f"{corner}_{setting}_{share}" / inverter.label
    folder.mkdir(parents=True, exist_ok=True)
    length = ring.RUN_LENGTH[corner]
    deck = ring.render(ring.BENCH.read_text(), inverter, f".include {reduced[section]}", values["temp"],
                       values["vdd"], length, share)
    (folder / "ring.sp").write_text(deck)
    try:
        stdout, stderr = ngspice.run_batch(folder, "ring.sp", compatibility=SETTINGS[setting])
        return ring.stage_figures(*ring.parse(stdout + stderr))
    except (ngspice.NgspiceError, ring.RingError) as error:
        raise StudyError(f"ring {inverter.label} at {corner} {setting}: {error} "
                         f"(see {folder / 'ngspice.log'})") from None


def step_check(coarse, fine, limit=0.01):
    """Largest relative difference of the ring figures against a finer step; past limit fails."""
    differences = {}
    for corner, values in coarse.items():
        for name, value in values.items():
            label = {"stage_delay_s": "stage delay", "energy_j": "energy"}.get(name, name)
            differences[f"{label} at {corner}"] = abs(value / fine[corner][name] - 1)
    worst_name = max(differences, key=differences.get)
    if differences[worst_name] > limit:
        raise StudyError(f"the ring's {worst_name} moves {differences[worst_name]:.2%} with a four times finer "
                         f"step, more than {limit:.0%}")
    return worst_name, differences[worst_name]


# ----------------------------------------------------------------- outputs ----
def key(point):
    return f"{point:g}"


def results_table(sweeps, thresholds, drawn_results, edge_rows, rings, choice, references, step, corners, edges):
    sessions = {}
    for session, (model_set, section, corner) in SESSIONS.items():
        analysis = thresholds[session]
        sessions[session] = {
            "model_set":      model_set,
            "section":        section,
            "library_corner": corner,
            "sweeps":         {sweep: {key(point): values for point, values in points.items()}
                               for sweep, points in sweeps[session].items()},
            "thresholds":     {name: ({key(point): figure for point, figure in value.items()}
                                      if isinstance(value, dict) else value)
                               for name, value in analysis.items()},
        }
    drawn_table = {}
    for (session, setting), result in drawn_results.items():
        drawn_table.setdefault(session, {})[setting] = {
            device: {f"l{length}_w{width}": row for (length, width), row in rows.items()}
            for device, rows in result.items()}
    return {
        "command":     COMMAND,
        "sessions":    sessions,
        "edges_nm":    edges,
        "drawn":       drawn_table,
        "edge_rows":   edge_rows,
        "ring":        {inverter.label: {"columns": inverter.columns, "figure_ns_fj": ring.figure(inverter, values),
                                         "corners": values}
                        for inverter, values in rings.items()},
        "references":  {name: {corner: values for corner, values in figures.items()}
                        for name, figures in references.items()},
        "step_check":  {"figure": step[0], "difference": step[1]},
        "choice":      {"label": choice.label, "nfet_01v8_lvt": {"l_nm": choice.nfet_length, "w_nm": choice.nfet_width},
                        "pfet_01v8": {"l_nm": choice.pfet_length, "w_nm": choice.pfet_width,
                                      "fingers": choice.pfet_fingers}},
        "slow_corner": {"limits_temp_c": slow_corner_temperature(corners),
                        "picked_temp_c": {session: thresholds[session]["slow_end_c"] for session in SESSIONS}},
    }


def devices_toml(choice, rings):
    order = ring.ranked(rings)
    lines = [
        "# " + "-" * 76,
        "# devices.toml  device sizes read by every generator",
        "# " + "-" * 76,
        f"# Generated by {COMMAND} (devices/study.py); change the study, not this file.",
        "# The sizes are those of the drive-1 inverter whose five-stage ring has the",
        "# least figure: placement columns times the geometric mean, over both",
        "# corners, of stage delay times energy a cycle. No size lies within",
        f"# {bins.LEAST_DISTANCE_NM} nm of an edge that two model bins share.",
        "",
        "[nfet_01v8_lvt]",
        f"l_um    = {key(choice.nfet_length / 1000)}",
        f"w_um    = {key(choice.nfet_width / 1000)}",
        "fingers = 1",
        "",
        "[pfet_01v8]",
        f"l_um    = {key(choice.pfet_length / 1000)}",
        f"w_um    = {key(choice.pfet_width / 1000)}",
        f"fingers = {choice.pfet_fingers}",
        "",
        "# Ring figures of the chosen inverter and the next two: stage delay in ns,",
        "# energy a cycle of one stage in fJ, figure in ns fJ.",
    ]
    for rank, (value, inverter) in enumerate(order[:3], 1):
        figures = rings[inverter]
        lines += [
            "",
            "[[ring]]",
            f'inverter     = "{inverter.label}"',
            f"rank         = {rank}",
            f"columns      = {inverter.columns}",
            f"figure_ns_fJ = {value:.5g}",
        ]
        for corner, values in figures.items():
            lines.append(f"{corner} = {{ stage_delay_ns = {values['stage_delay_s'] * 1e9:.5g}, "
                         f"energy_fJ = {values['energy_j'] * 1e15:.5g} }}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------- report ----
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def nanometres_as_um(value):
    return key(value / 1000)


def delay_text(seconds, corner):
    return f"{seconds * 1e9:.4g}" if corner.startswith("tt") else f"{seconds * 1e6:.4g}"


def delay_unit(corner):
    return "ns" if corner.startswith("tt") else "us"
def threshold_report(document, thresholds, corners):
    sessions = list(SESSIONS)
    reference = thresholds["document"]
    title = document["title"]
    lines = [
        f"<!-- Generated by {COMMAND} (devices/study.py); change the study, not this file. -->",
        "",
        "# seam device study",
        "",
        "## 1. Sessions",
        "",
        f"The study reruns the threshold sweeps of \"{title}\", sweeps the two devices of the library",
        "at drawn sizes, and chooses their sizes from a ring of inverters at both library corners. The",
        "threshold sweeps run the bench `devices/sweeps.sp` once in each of the three ngspice sessions of",
        "the table below. A session loads its model set once and sweeps with `alter`, `alterparam` and",
        "`reset`, and every threshold is the model's own `vth`.",
        "",
    ]
    lines += table(["Session", "Model set", "Section", "Library corner"],
                   [[f"`{session}`", f"`{model_set.split('/', 1)[1]}`", section, f"`{corner}`"]
                    for session, (model_set, section, corner) in SESSIONS.items()])
    lines += [
        "",
        "The threshold sweeps use an nfet_01v8 of W = 5 um with VGS = 1.8 V and VDS = 0.05 V above its",
        "source and the bulk at 0 V. They run at 27 C unless a temperature is named. Every figure of this",
        f"report was made by `{COMMAND}`.",
        "",
        "## 2. Figures of the document",
        "",
        "Each figure that the document prints is given in the table below beside the figure recomputed",
        "in each session. Only the recomputed figures are used by the project. The last column says",
        "whether the `document` session gives the printed figure when rounded to its printed digits.",
        "",
    ]
    fit, body, length, temperature = document["fit"], document["body"], document["length"], document["temperature"]
    figures = [
        ("VTH at VSB = 0 (V)",             body["section"],        body["vth_v"][0],           "vth0_v",            7),
        ("Shift at VSB = 1.2 V (mV)",      body["section"],        body["shift_mv"][-1],       "shift_1v2",         3),
        ("Reverse short-channel span (mV)", length["section"],     length["span_mv"],          "span_mv",           2),
        ("Threshold slope (mV/C)",         temperature["section"], temperature["slope_mv_per_c"], "slope_mv_per_c", 4),
        ("gamma (V^0.5)",                  fit["section"],         fit["gamma"],               "gamma",             4),
        ("2phiF (V)",                      fit["section"],         fit["two_phi_f_v"],         "two_phi_f_v",       3),
        ("Worst residual (mV)",            fit["section"],         fit["worst_residual_mv"],   "worst_abs",         2),
    ]

    def figure_of(analysis, name):
        if name == "shift_1v2":
            return analysis["shifts_mv"][1.2]
        if name == "worst_abs":
            return abs(analysis["worst_residual_mv"])
        return analysis[name]

    rows = []
    for label, section, printed, name, decimals in figures:
        recomputed = [f"{figure_of(thresholds[session], name):.{decimals + 1}f}" for session in sessions]
        agrees = as_printed(figure_of(reference, name), printed) == printed
        rows.append([label, section, printed] + recomputed + ["yes" if agrees else "no"])
    lines += table(["Figure", "Section", "Document"] + [f"`{session}`" for session in sessions]
                   + ["Printed digits"], rows)

    lines += [
        "",
        "The span is the threshold at L = 0.15 um less that at L = 4 um, and the slope is taken between",
        "-40 C and 125 C. The worst residual is the largest difference, in magnitude, between a swept",
        "threshold and the fitted formula.",
        "",
        "## 3. Body effect",
        "",
        "gamma and 2phiF are fitted by least squares to the four points with VSB > 0, with VTH0 held at",
        "the swept value at VSB = 0. The swept thresholds and the residuals (sweep less formula) are given",
        "in the table below.",
        "",
    ]
    rows = []
    for vsb in SWEEPS["body"][1]:
        row = [key(vsb)]
        for session in sessions:
            analysis = thresholds[session]
            vth = analysis["vth0_v"] + analysis["shifts_mv"][vsb] / 1e3
            residual = analysis["residuals_mv"].get(vsb)
            row += [f"{vth:.7f}", "" if residual is None else f"{residual:+.3f}"]
        rows.append(row)
    header = ["VSB (V)"]
    for session in sessions:
        header += [f"`{session}` VTH (V)", "residual (mV)"]
    lines += table(header, rows)

    lines += [
        "",
        "## 4. Length and temperature",
        "",
        "The threshold against drawn length at VDS = 50 mV is given in the table below.",
        "",
    ]
    rows = []
    for l in SWEEPS["length"][1]:
        rows.append([key(l)] + [f"{thresholds[session]['length_vth_v'][l]:.7f}" for session in sessions])
    lines += table(["L (um)"] + [f"`{session}` VTH (V)" for session in sessions], rows)
    lines += [
        "",
        "The threshold and drain current at VSB = 0 and three temperatures are given in the table below.",
        "",
    ]
    rows = []
    for t in SWEEPS["temperature"][1]:
        row = [key(t)]
        for session in sessions:
            row += [f"{thresholds[session]['temperature_vth_v'][t]:.7f}",
                    f"{thresholds[session]['temperature_id_a'][t] * 1e6:.4f}"]
        rows.append(row)
    header = ["T (C)"]
    for session in sessions:
        header += [f"`{session}` VTH (V)", "ID (uA)"]
    lines += table(header, rows)

    limits_temp = slow_corner_temperature(corners)
    lines += [
        "",
        "## 5. Slow temperature end",
        "",
        "The same device is swept at VGS = 0.5 V and VDS = 50 mV at both temperature ends. The slower end",
        "is the one of lower drain current, as the table below shows for each session.",
        "",
    ]
    rows = []
    for session in sessions:
        currents = thresholds[session]["low_gate_a"]
        rows.append([f"`{session}`"] + [f"{currents[t] * 1e9:.4g}" for t in SWEEPS["low_gate"][1]]
                    + [f"{thresholds[session]['slow_end_c']} C"])
    lines += table(["Session"] + [f"ID at {t} C (nA)" for t in SWEEPS["low_gate"][1]] + ["Slower end"], rows)
    picks = {thresholds[session]["slow_end_c"] for session in sessions}
    verdict = "agrees with" if picks == {limits_temp} else "disagrees with"
    lines += [
        "",
        f"The slow corner of `signoff/seam.limits.toml` is at {limits_temp} C, which {verdict} every session.",
        "`tests/test_corner.py` fails when the two differ.",
        "",
    ]
    return lines


def sizes_report(edges, drawn_results, edge_rows, rings, choice, references, step):
    corners = list(LIBRARY_SESSIONS)
    lines = [
        "## 6. Model bin edges",
        "",
        "The models of both library devices are binned in drawn length and finger width. A bin's",
        "parameters need not meet its neighbour's where two bins share an edge, so the current there can",
        "jump and can depend on the simulator's compatibility mode. `seam/spice/bins.py` reads every bin's",
        "`lmin`, `lmax`, `wmin` and `wmax` from the model file of `libs.tech/combined` and gives the edges",
        "that two bins share, as the table below lists them. The lowest and highest edges of a device's",
        "range belong to one bin only and are not listed.",
        "",
    ]
    rows = [[device, ", ".join(str(edge) for edge in values["l"]), ", ".join(str(edge) for edge in values["w"])]
            for device, values in edges.items()]
    lines += table(["Device", "Shared L edges (nm)", "Shared W edges (nm)"], rows)
    lines += [
        "",
        f"A drawn size is allowed only at {bins.LEAST_DISTANCE_NM} nm or more from every shared edge,",
        "compared in whole nanometres. On the 5 nm grid this keeps every size off the edges themselves.",
        "`tests/test_bins.py` holds every size the project draws or simulates to this rule.",
        "",
        "## 7. Drawn sweeps",
        "",
        "Both library devices are swept with their sizes written on each instance line, one instance per",
        "point, in one operating point per session. The length sweep runs at W = 0.42 um and the width",
        "sweep at L = 0.15 um, edges that no other bin meets. The on-current is taken at VGS = VDS = VDD",
        "and the off-current at VGS = 0 and VDS = VDD. Both are the model's own drain current, because",
        "the source currents of ngspice hold a floor of gmin times VDD (about 0.46 pA at 0.45 V) that",
        "lies above every off-current at ss. The sessions of the table below each run with the kit's",
        "compatibility mode (`ngbehavior=hsa`, from the kit's `spinit`) and again without it. The",
        "combined sessions load a reduced model deck that `seam/spice/models.py` writes from",
        "`libs.tech/combined`, and the document's set is loaded whole.",
        "",
    ]
    lines += table(["Session", "Model set", "Section", "Library corner"],
                   [[f"`{session}`", f"`{model_set.split('/', 1)[1]}`", section, f"`{corner}`"]
                    for session, (model_set, section, corner) in DRAWN_SESSIONS.items()])
    for device in drawn.DEVICES:
        for sweep, label, fixed in (("length", "L", "W = 0.42 um"), ("width", "W", "L = 0.15 um")):
            lines += ["", f"The {sweep} sweep of {device} at {fixed}, in the kit's mode, is given in the table below.",
                      ""]
            header = [f"{label} (um)"]
            for session in DRAWN_SESSIONS:
                header += [f"`{session}` on (nA/um)", "off (pA/um)", "VTH (V)"]
            rows = []
            sizes = [(length, width) for name, length, width in drawn.points(edges) if name == sweep]
            for length, width in sizes:
                row = [nanometres_as_um(length if sweep == "length" else width)]
                for session in DRAWN_SESSIONS:
                    values = drawn_results[session, "kit_mode"][device][length, width]
                    per_um = width / 1000
                    row += [f"{values['on'] / per_um * 1e9:.4g}", f"{values['off'] / per_um * 1e12:.3g}",
                            f"{values['vth']:.4f}"]
                rows.append(row)
            lines += table(header, rows)

    lines += [
        "",
        "The on-current 1 nm below, at and 1 nm above each shared edge in the swept range is given in the",
        "table below, with and without the kit's mode. The step is the change from 1 nm below to 1 nm",
        "above the edge.",
        "",
    ]
    header = ["Device", "Edge", "Session"]
    for setting in SETTINGS:
        header += [f"{setting.replace('_', ' ')} below (nA)", "at (nA)", "above (nA)", "step"]
    rows = []
    for row in edge_rows:
        for session in DRAWN_SESSIONS:
            cells = [row["device"], f"{row['dimension'].upper()} = {row['edge_nm']} nm", f"`{session}`"]
            for setting in SETTINGS:
                currents = row["currents"][f"{session} {setting}"]
                cells += [f"{current * 1e9:.4g}" for current in currents] + [f"{drawn.step(currents):+.1%}"]
            rows.append(cells)
    lines += table(header, rows)

    order = ring.ranked(rings)
    lines += [
        "",
        "## 8. Ring of inverters",
        "",
        "The sizes are chosen at the cell level, on a ring of five drive-1 inverters (`devices/ring.sp`).",
        "Each stage carries diffusion areas and perimeters as the row templates draw them and the wiring",
        "capacitors of the drawn seam_inv_1 as `signoff extract` gives them. The ring runs in the kit's",
        "mode on the reduced combined decks at both library corners, and the stage delay and the energy a",
        "cycle of one stage are taken over two periods after the first. The candidates are every nfet",
        "length of the sweep that the rule allows, each with the nfet at 0.42 um, and pfet fingers of L =",
        "0.15 um in the widths of section 9, one or two to a stage. The nfet stays at its least width",
        "because it is the stronger device at both corners.",
        "",
        "The figure ranks the candidates by the three costs of a cell in the row. It is the number of",
        "placement columns of the stage (the more of a long nfet finger and of the pfet fingers side by",
        "side) times the geometric mean, over both corners, of stage delay times energy a cycle, in ns fJ.",
        "The least figure is chosen. The ten best candidates are given in the table below.",
        "",
    ]
    header = ["Rank", "nfet L (um)", "pfet W (um)", "Fingers", "Columns"]
    for corner in corners:
        header += [f"`{corner}` delay ({delay_unit(corner)})", "energy (fJ)"]
    header.append("Figure (ns fJ)")

    def ring_row(first, inverter, value):
        row = first + [nanometres_as_um(inverter.nfet_length), nanometres_as_um(inverter.pfet_width),
                       inverter.pfet_fingers, inverter.columns]
        for corner in corners:
            figures = rings[inverter][corner]
            row += [delay_text(figures["stage_delay_s"], corner), f"{figures['energy_j'] * 1e15:.4g}"]
        return row + [f"{value:.4g}"]

    lines += table(header, [ring_row([rank], inverter, value) for rank, (value, inverter) in enumerate(order[:10], 1)])
    margin = order[1][0] / order[0][0] - 1
    lines += [
        "",
        f"The second candidate's figure is {margin:.2%} above the chosen one's. The leading candidates are",
        "therefore close to equal, and a change in the wiring of the drawn inverter could reorder them. The",
        "rule decides between them, and every run from the same inputs repeats the choice.",
        "",
        "The best candidate of each nfet length is given in the table below. Above 0.18 um an nfet finger",
        "takes two placement columns, which doubles the figure of every such candidate.",
        "",
    ]
    best = {}
    for value, inverter in order:
        best.setdefault(inverter.nfet_length, (value, inverter))
    rows = [ring_row([], inverter, value) for length, (value, inverter) in sorted(best.items())]
    lines += table(header[1:], rows)

    lines += [
        "",
        "The chosen inverter is given in the table below beside seam_inv_1 as it was drawn before this",
        "study (nfet 0.425 um at L = 0.18 um, pfet 1.0 um at L = 0.15 um), each with and without the kit's",
        "mode. The old nfet length and pfet width both lie on shared edges.",
        "",
    ]
    header = ["Inverter", "Setting"]
    for corner in corners:
        header += [f"`{corner}` delay ({delay_unit(corner)})", "energy (fJ)"]
    rows = []
    for name, figures in references.items():
        inverter, setting = name
        row = ["chosen" if inverter == choice.label else "before", setting.replace("_", " ")]
        for corner in corners:
            row += [delay_text(figures[corner]["stage_delay_s"], corner), f"{figures[corner]['energy_j'] * 1e15:.4g}"]
        rows.append(row)
    lines += table(header, rows)
    lines += [
        "",
        f"The largest time step is a thousandth of the run. The chosen inverter was run again with a step",
        f"four times finer, and its figures moved by {step[1]:.3%} at most ({step[0]}). The study stops",
        "when they move by more than 1%.",
        "",
        "## 9. Choice",
        "",
        f"The chosen inverter has an nfet_01v8_lvt of W = {nanometres_as_um(choice.nfet_width)} um at L =",
        f"{nanometres_as_um(choice.nfet_length)} um and {choice.pfet_fingers} pfet_01v8 finger of W = "
        f"{nanometres_as_um(choice.pfet_width)} um at L = {nanometres_as_um(choice.pfet_length)} um. Its",
        "sizes are written to `tech/devices.toml`, which every generator reads. The pfet widths tried are",
        ", ".join(nanometres_as_um(width) for width in ring.PFET_WIDTHS_NM) + " um.",
        "",
        "## 10. Reproduction",
        "",
        f"`{COMMAND}` runs `devices/study.py`, which writes this report, `devices.toml`, `results.json`",
        "and the plots of the sweeps into `build/devices/`, with each run's deck and log in a folder of its",
        "own. `make views` copies the report to `reports/devices.md` and the sizes to `tech/devices.toml`,",
        "and signoff's rebuilt check holds both equal to a fresh run. The threshold bench also runs by hand",
        "with `ngspice -b devices/sweeps.sp`, which gives the `combined_tt` session, and the ring bench with",
        "`ngspice -b devices/ring.sp` from a folder that holds the kit's `spinit` as `.spiceinit`.",
    ]
    return lines


def report(document, thresholds, corners, edges, drawn_results, edge_rows, rings, choice, references, step):
    lines = threshold_report(document, thresholds, corners)
    lines += sizes_report(edges, drawn_results, edge_rows, rings, choice, references, step)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------- plots ----
def plot(output, thresholds, drawn_results):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 3, figsize=(13, 4))
    vsb_fine = np.linspace(0, 1.2, 61)
    for session, analysis in thresholds.items():
        vsb = list(analysis["shifts_mv"])
        vth = [analysis["vth0_v"] + analysis["shifts_mv"][v] / 1e3 for v in vsb]
        line, = axes[0].plot(vsb, vth, "o", label=session)
        axes[0].plot(vsb_fine, body_formula(vsb_fine, analysis["vth0_v"], analysis["gamma"], analysis["two_phi_f_v"]),
                     "-", color=line.get_color(), linewidth=0.8)
        lengths = list(analysis["length_vth_v"])
        axes[1].semilogx(lengths, list(analysis["length_vth_v"].values()), "o-", label=session)
        temperatures = list(analysis["temperature_vth_v"])
        axes[2].plot(temperatures, list(analysis["temperature_vth_v"].values()), "o-", label=session)
    for axis, xlabel, title in zip(axes, ("VSB (V)", "L (um)", "T (C)"),
                                   ("Body effect and fit", "Drawn length", "Temperature")):
        axis.set_xlabel(xlabel)
        axis.set_ylabel("VTH (V)")
        axis.set_title(f"nfet_01v8, W = 5 um: {title.lower()}")
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output / "thresholds.png", dpi=110)
    pyplot.close(figure)

    figure, axes = pyplot.subplots(1, 2, figsize=(11, 4))
    for (session, setting), result in drawn_results.items():
        for device, rows in result.items():
            for axis, index, fixed in ((axes[0], 0, drawn.LEAST_WIDTH_NM), (axes[1], 1, drawn.LEAST_LENGTH_NM)):
                points = sorted(point for point in rows if point[1 - index] == fixed)
                sizes = [point[index] / 1000 for point in points]
                per_um = [rows[point]["on"] / (point[1] / 1000) * 1e9 for point in points]
                axis.semilogy(sizes, per_um, "o-" if setting == "kit_mode" else "x--", markersize=3,
                              label=f"{device} {session} {setting}")
    for axis, xlabel in zip(axes, ("L (um), W = 0.42 um", "W (um), L = 0.15 um")):
        axis.set_xlabel(xlabel)
        axis.set_ylabel("on-current (nA/um)")
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=5)
    axes[0].set_title("Drawn length")
    axes[1].set_title("Drawn finger width")
    figure.tight_layout()
    figure.savefig(output / "drawn.png", dpi=110)
    pyplot.close(figure)


# -------------------------------------------------------------------- main ----
def run(output):
    corners = read_corners()
    document = read_document()
    output = output.resolve()
    output.mkdir(parents=True, exist_ok=True)
    try:
        edges = bins.device_edges()
    except bins.BinError as error:
        raise StudyError(str(error)) from None
    reduced = reduced_models(output)
    nfet_lengths = drawn.allowed_lengths(edges, "nfet_01v8_lvt")
    inverters = ring.candidates(nfet_lengths, edges)

    # One run a core, each ngspice on one thread; the slow whole-library
    # loads go first.
    workers = max(1, len(os.sched_getaffinity(0)))
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        threshold_jobs = {session: pool.submit(simulate, session, corners, output) for session in SESSIONS}
        drawn_jobs = {(session, setting): pool.submit(simulate_drawn, session, setting, corners, edges, reduced, output)
                      for session in DRAWN_SESSIONS for setting in SETTINGS}
        ring_jobs = {(inverter, corner): pool.submit(simulate_ring, inverter, corner, "kit_mode", corners, reduced,
                                                     output)
                     for inverter in inverters for corner in LIBRARY_SESSIONS}
        previous_jobs = {(corner, setting): pool.submit(simulate_ring, ring.PREVIOUS, corner, setting, corners,
                                                        reduced, output)
                         for corner in LIBRARY_SESSIONS for setting in SETTINGS}

        sweeps = {session: job.result() for session, job in threshold_jobs.items()}
        drawn_results = {name: job.result() for name, job in drawn_jobs.items()}
        rings = {}
        for (inverter, corner), job in ring_jobs.items():
            rings.setdefault(inverter, {})[corner] = job.result()
        try:
            choice = ring.choose(rings)
        except ring.RingError as error:
            raise StudyError(str(error)) from None

        # Chosen inverter without the mode, and with a finer step
        unmoded = {corner: pool.submit(simulate_ring, choice, corner, "no_mode", corners, reduced, output)
                   for corner in LIBRARY_SESSIONS}
        finer = {corner: pool.submit(simulate_ring, choice, corner, "kit_mode", corners, reduced, output,
                                     4 * ring.STEP_SHARE)
                 for corner in LIBRARY_SESSIONS}
        references = {
            (choice.label, "kit_mode"):    rings[choice],
            (choice.label, "no_mode"):     {corner: job.result() for corner, job in unmoded.items()},
            (ring.PREVIOUS.label, "kit_mode"): {corner: previous_jobs[corner, "kit_mode"].result()
                                                for corner in LIBRARY_SESSIONS},
            (ring.PREVIOUS.label, "no_mode"):  {corner: previous_jobs[corner, "no_mode"].result()
                                                for corner in LIBRARY_SESSIONS},
        }
        step = step_check(rings[choice], {corner: job.result() for corner, job in finer.items()})

    thresholds = {session: analyse_thresholds(sweeps[session]) for session in SESSIONS}
    by_setting = {f"{session} {setting}": result for (session, setting), result in drawn_results.items()}
    try:
        edge_rows = drawn.edge_rows(by_setting, edges)
    except drawn.DrawnError as error:
        raise StudyError(str(error)) from None

    results = results_table(sweeps, thresholds, drawn_results, edge_rows, rings, choice,
                            {f"{label} {setting}": figures for (label, setting), figures in references.items()},
                            step, corners, edges)
    (output / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    (output / "devices.toml").write_text(devices_toml(choice, rings))
    (output / "devices.md").write_text(report(document, thresholds, corners, edges, drawn_results, edge_rows,
                                              rings, choice, references, step))
    plot(output, thresholds, drawn_results)
    return thresholds, choice


def main(argv=None):
    parser = argparse.ArgumentParser(description="Threshold sweeps, drawn sweeps and device sizes.")
    parser.add_argument("--out", type=Path, default=OUTPUT, help="folder for the results (default: build/devices)")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        thresholds, choice = run(arguments.out)
    except StudyError as error:
        print(f"study: error: {error}", file=sys.stderr)
        return 1

    for session, analysis in thresholds.items():
        print(f"{session:<12} vth0 {analysis['vth0_v']:.7f} V  gamma {analysis['gamma']:.4f}  "
              f"2phiF {analysis['two_phi_f_v']:.3f} V  slow end {analysis['slow_end_c']} C")
    print(f"sizes        {choice.label}")
    print(f"study: {len(SESSIONS)} threshold sessions, {len(DRAWN_SESSIONS) * len(SETTINGS)} drawn sessions "
          f"and the ring candidates in {time.monotonic() - start:.1f} s, written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
