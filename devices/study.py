#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# study.py  threshold sweeps, body-effect fit and device lengths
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

from seam import ngspice  # noqa: E402
from tech import templates  # noqa: E402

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
LIBRARY_SESSIONS = {"tt_027C_0v50": "combined_tt", "ss_n40C_0v45": "combined_ss"}
CHOICE_CORNER    = "ss_n40C_0v45"

# ------------------------------------------------------------------ sweeps ----
# These lists must equal the foreach lists of devices/sweeps.sp; the parser
# refuses a session that printed any other point.
LIBRARY_LENGTHS = (0.15, 0.16, 0.17, 0.18, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1)

SWEEPS = {
    # sweep          key     points                                       values
    "body":         ("vsb",  (0, 0.3, 0.6, 0.9, 1.2),                     ("vth", "id")),
    "temperature":  ("temp", (-40, 27, 125),                              ("vth", "id")),
    "low_gate":     ("temp", (-40, 125),                                  ("id",)),
    "length":       ("l",    (0.15, 0.2, 0.3, 0.5, 0.8, 1, 1.5, 2, 4),    ("vth", "id")),
    "library_on":   ("l",    LIBRARY_LENGTHS,                             ("nfet_on", "pfet_on", "nfet_vth", "pfet_vth")),
    "library_off":  ("l",    LIBRARY_LENGTHS,                             ("nfet_off", "pfet_off")),
}

DEVICES = {
    # device           instance in the bench  value prefix
    "nfet_01v8_lvt":  ("xnfet",               "nfet"),
    "pfet_01v8":      ("xpfet",               "pfet"),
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


def library_widths(deck):
    """Width in um of each library device, as the bench draws it."""
    widths = {}
    for device, (instance, _) in DEVICES.items():
        found = re.findall(rf"^{instance}\s.*\bsky130_fd_pr__{device}\s+w=(\S+)", deck, flags=re.MULTILINE)
        if len(found) != 1:
            raise StudyError(f"{BENCH.name}: {len(found)} lines place {instance} as {device}, expected one")
        widths[device] = float(found[0])
    return widths


def render(session, corners):
    model_set, section, corner = SESSIONS[session]
    if corner not in corners:
        raise StudyError(f"corner {corner} is not in {LIMITS.name}")
    deck = BENCH.read_text()
    values = corners[corner]
    models = models_path(model_set)

    substitutions = [
        (r"^\.lib\s+\S+\s+\w+[ \t]*$",               f".lib {models} {section}"),
        (r"^\.param\s+corner_vdd\s*=.*$",            f".param    corner_vdd    = {values['vdd']}"),
        (r"^\.csparam\s+corner_temp\s*=.*$",         f".csparam  corner_temp   = {values['temp']}"),
    ]
    for pattern, replacement in substitutions:
        deck, count = re.subn(pattern, lambda match: replacement, deck, flags=re.MULTILINE)
        if count != 1:
            raise StudyError(f"{BENCH.name} has {count} lines matching {pattern!r}, expected one")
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


def choose_length(figures, columns):
    """Length of the greatest figure among those whose finger takes one column."""
    candidates = {length: figure for length, figure in figures.items() if columns[length] == 1}
    if not candidates:
        raise StudyError("no length fits one placement column")
    return sole(candidates, max(candidates.values()), "um")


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


def library_figures(sweeps, widths):
    """Per device and length: currents per um and per um2, off-current per um, vth and columns."""
    figures = {}
    for device, (_, prefix) in DEVICES.items():
        width = widths[device]
        rows = {}
        for length in LIBRARY_LENGTHS:
            on = sweeps["library_on"][length][f"{prefix}_on"]
            off = sweeps["library_off"][length][f"{prefix}_off"]
            if on <= 0 or off <= 0:
                raise StudyError(f"{device} at L = {length} um: drain currents must be positive (on {on}, off {off})")
            if off >= on:
                raise StudyError(f"{device} at L = {length} um: off-current {off} is not below on-current {on}")
            rows[length] = {
                "on_a_per_um":   on / width,
                "on_a_per_um2":  on / (width * length),
                "off_a_per_um":  off / width,
                "vth_v":         sweeps["library_on"][length][f"{prefix}_vth"],
                "columns":       templates.finger_columns(round(length * 1000)),
            }
        figures[device] = rows
    return figures


def choose_lengths(library):
    """Chosen length of each device at the choice corner."""
    choice = {}
    for device, rows in library[CHOICE_CORNER].items():
        figures = {length: row["on_a_per_um2"] for length, row in rows.items()}
        columns = {length: row["columns"] for length, row in rows.items()}
        choice[device] = choose_length(figures, columns)
    return choice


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


# ----------------------------------------------------------------- outputs ----
def key(point):
    return f"{point:g}"


def results_table(sweeps, thresholds, library, widths, choice, corners):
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
    return {
        "command":     COMMAND,
        "sessions":    sessions,
        "widths_um":   widths,
        "library":     {corner: {device: {key(length): row for length, row in rows.items()}
                                 for device, rows in devices.items()}
                        for corner, devices in library.items()},
        "choice_um":   choice,
        "slow_corner": {"limits_temp_c": slow_corner_temperature(corners),
                        "picked_temp_c": {session: thresholds[session]["slow_end_c"] for session in SESSIONS}},
    }


def devices_toml(library, widths, choice):
    lines = [
        "# " + "-" * 76,
        "# devices.toml  channel lengths read by every generator",
        "# " + "-" * 76,
        f"# Generated by {COMMAND} (devices/study.py); change the study, not this file.",
        "# Each device takes, of the lengths whose finger fits one placement column,",
        f"# the one of most on-current per um2 of gate area at {CHOICE_CORNER}",
        "# (VGS = VDS = VDD). The figures of every such length follow, in nA/um2.",
    ]
    for device, length in choice.items():
        rows = library[CHOICE_CORNER][device]
        candidates = ", ".join(f'"{key(l)}" = {rows[l]["on_a_per_um2"] * 1e9:.4g}'
                               for l in LIBRARY_LENGTHS if rows[l]["columns"] == 1)
        lines += [
            "",
            f"[{device}]",
            f"l_um          = {key(length)}",
            f"width_um      = {key(widths[device])}",
            f"on_nA_per_um2 = {{ {candidates} }}",
        ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ report ----
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def report(document, thresholds, library, widths, choice, corners):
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
        f"The study reruns the threshold sweeps of \"{title}\" and measures the two devices of the",
        "library against their drawn length. It runs the bench `devices/sweeps.sp` once in each of the",
        "three ngspice sessions of the table below. A session loads its model set once and sweeps with",
        "`alter`, `alterparam` and `reset`, and every threshold is the model's own `vth`.",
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
        "## 6. Device lengths",
        "",
        "The library devices are swept at each corner at the widths the bench draws, "
        f"{key(widths['nfet_01v8_lvt'])} um for nfet_01v8_lvt",
        f"and {key(widths['pfet_01v8'])} um for pfet_01v8.",
        "The on-current is taken at VGS = VDS = VDD and the off-current at VGS = 0 and VDS = VDD. Both are",
        "the model's own drain current, because the source currents of ngspice hold a floor of gmin",
        "times VDD (about 0.46 pA at 0.45 V), which lies above every off-current at ss and above some at",
        "tt. A finger takes one 0.46 um placement column up to L = 0.18 um and more above it.",
        "",
    ]
    for device in DEVICES:
        lines += [f"The figures of {device} are given in the table below.", ""]
        rows = []
        for l in LIBRARY_LENGTHS:
            row = [key(l), library[CHOICE_CORNER][device][l]["columns"]]
            for corner in LIBRARY_SESSIONS:
                values = library[corner][device][l]
                row += [f"{values['on_a_per_um'] * 1e9:.4g}", f"{values['on_a_per_um2'] * 1e9:.4g}",
                        f"{values['off_a_per_um'] * 1e12:.3g}", f"{values['vth_v']:.4f}"]
            rows.append(row)
        header = ["L (um)", "Columns"]
        for corner in LIBRARY_SESSIONS:
            header += [f"`{corner}` on (nA/um)", "on (nA/um2)", "off (pA/um)", "VTH (V)"]
        lines += table(header, rows)
        lines.append("")

    lines += [
        "Each device takes, of the lengths whose finger fits one column, the one of most on-current per",
        f"um2 of gate area at `{CHOICE_CORNER}`, the corner the cells are sized at. Longer fingers double",
        "the poly pitch, and the drive-1 cells already draw their nfets near the least width the row",
        "allows, so the extra drive of a long nfet cannot be traded for a narrower device. The choice is",
        "given in the table below beside the kit's least length.",
        "",
    ]
    rows = []
    for device, chosen in choice.items():
        rows_at = library[CHOICE_CORNER][device]
        tt_rows = library["tt_027C_0v50"][device]
        shortest = min(LIBRARY_LENGTHS)
        rows.append([device, key(chosen),
                     f"{rows_at[chosen]['on_a_per_um2'] * 1e9:.4g}", f"{rows_at[shortest]['on_a_per_um2'] * 1e9:.4g}",
                     f"{tt_rows[chosen]['on_a_per_um'] / tt_rows[shortest]['on_a_per_um']:.3f}",
                     f"{tt_rows[chosen]['off_a_per_um'] / tt_rows[shortest]['off_a_per_um']:.3f}"])
    lines += table(["Device", "L (um)", "on at L (nA/um2, ss)", f"on at {key(min(LIBRARY_LENGTHS))} um (nA/um2, ss)",
                    "on against 0.15 um, tt", "off against 0.15 um, tt"], rows)
    lines += [
        "",
        "The chosen lengths are written to `tech/devices.toml`, which every generator reads.",
        "",
        "## 7. Reproduction",
        "",
        f"`{COMMAND}` runs `devices/study.py`, which writes this report, `devices.toml`, `results.json`",
        "and the plots of the sweeps into `build/devices/`, with each session's deck and log in a folder",
        "of its own. `make views` copies the report to `reports/devices.md` and the lengths to",
        "`tech/devices.toml`, and signoff's rebuilt check holds both equal to a fresh run. The bench also",
        "runs by hand with `ngspice -b devices/sweeps.sp`, which gives the `combined_tt` session.",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------- plots ----
def plot(output, thresholds, library):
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
    for corner, devices in library.items():
        for device, rows in devices.items():
            lengths = list(rows)
            axes[0].semilogy(lengths, [rows[l]["on_a_per_um2"] * 1e9 for l in lengths], "o-",
                             label=f"{device} {corner}")
            axes[1].semilogy(lengths, [rows[l]["off_a_per_um"] * 1e12 for l in lengths], "o-",
                             label=f"{device} {corner}")
    for axis, ylabel in zip(axes, ("on-current (nA/um2)", "off-current (pA/um)")):
        axis.axvspan(0.15, 0.18, color="0.9")
        axis.set_xlabel("L (um)")
        axis.set_ylabel(ylabel)
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7)
    axes[0].set_title("Drive per gate area (shaded: one column)")
    axes[1].set_title("Off-current per width")
    figure.tight_layout()
    figure.savefig(output / "library.png", dpi=110)
    pyplot.close(figure)


# -------------------------------------------------------------------- main ----
def run(output):
    corners = read_corners()
    document = read_document()
    widths = library_widths(BENCH.read_text())
    output.mkdir(parents=True, exist_ok=True)

    # One session a core; each ngspice runs on one thread.
    workers = max(1, min(len(SESSIONS), len(os.sched_getaffinity(0))))
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {session: pool.submit(simulate, session, corners, output) for session in SESSIONS}
        sweeps = {session: future.result() for session, future in futures.items()}

    thresholds = {session: analyse_thresholds(sweeps[session]) for session in SESSIONS}
    library = {corner: library_figures(sweeps[session], widths) for corner, session in LIBRARY_SESSIONS.items()}
    choice = choose_lengths(library)

    results = results_table(sweeps, thresholds, library, widths, choice, corners)
    (output / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    (output / "devices.toml").write_text(devices_toml(library, widths, choice))
    (output / "devices.md").write_text(report(document, thresholds, library, widths, choice, corners))
    plot(output, thresholds, library)
    return thresholds, choice


def main(argv=None):
    parser = argparse.ArgumentParser(description="Threshold sweeps, body-effect fit and device lengths.")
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
    print("lengths      " + "  ".join(f"{device} {key(length)} um" for device, length in choice.items()))
    print(f"study: {len(SESSIONS)} sessions in {time.monotonic() - start:.1f} s, written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
