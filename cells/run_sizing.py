#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_sizing.py  sizing transients of the seam cells
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from seam.spice import ngspice  # noqa: E402

OUTPUT  = ROOT / "build" / "sizing"
MODELS  = "sky130A/libs.tech/combined/sky130.lib.spice"

# ---------------------------------------------------------------- corners ----
# The committed benches hold the slow corner's values, so a run by hand from
# a folder that holds the kit's spinit as .spiceinit gives the same figures
# as this script at ss_n40C_0v45.
CORNERS = {
    "ss_n40C_0v45": {"section": "ss", "temperature": -40, "vdd": "0.45", "slew": "400n", "settle": "60u"},
    "tt_027C_0v50": {"section": "tt", "temperature":  27, "vdd": "0.50", "slew": "1.5n", "settle": "300n"},
}

# --------------------------------------------------------------- measures ----
EDGES = {
    "seam_inv_1":   {"rise": ["delay_rise"],                   "fall": ["delay_fall"]},
    "seam_nand2_1": {"rise": ["delay_rise_a", "delay_rise_b"], "fall": ["delay_fall_a", "delay_fall_b"]},
    "seam_mux2_1":  {"rise": ["delay_rise_a0", "delay_rise_a1", "delay_rise_s_a0", "delay_rise_s_a1"],
                     "fall": ["delay_fall_a0", "delay_fall_a1", "delay_fall_s_a0", "delay_fall_s_a1"]},
}


class SizingError(Exception):
    pass


# ------------------------------------------------------------------ decks ----
def models_path():
    try:
        return ngspice.model_library(MODELS)
    except ngspice.NgspiceError as error:
        raise SizingError(str(error)) from None


def include_path(cell, bench, match):
    path = (bench.parent / match[1]).resolve()
    if not path.is_file():
        raise SizingError(f"{cell}: included file {path} not found")
    return f".include {path}"


def render(cell, corner):
    bench = ROOT / "cells" / cell / "sizing.sp"
    if not bench.is_file():
        raise SizingError(f"{cell}: bench {bench} not found")
    deck = bench.read_text()
    values = CORNERS[corner]
    models = models_path()

    substitutions = [
        (r"^\.lib\s+\S+/sky130\.lib\.spice\s+\w+[ \t]*$", lambda m: f".lib {models} {values['section']}"),
        (r"^\.temp\s+\S+[ \t]*$",                          lambda m: f".temp   {values['temperature']}"),
        (r"^\.param\s+vdd\s*=.*$",                         lambda m: f".param  vdd    = {values['vdd']}"),
        (r"^\.param\s+slew\s*=.*$",                        lambda m: f".param  slew   = {values['slew']}"),
        (r"^\.param\s+settle\s*=.*$",                      lambda m: f".param  settle = {values['settle']}"),
        (r"^\.include\s+(\S+)[ \t]*$",                     lambda m: include_path(cell, bench, m)),
    ]
    for pattern, replacement in substitutions:
        deck, count = re.subn(pattern, replacement, deck, flags=re.MULTILINE)
        if count != 1:
            raise SizingError(f"{cell}: {bench} has {count} lines matching {pattern!r}, expected one")
    return deck


# -------------------------------------------------------------- simulate ----
def simulate(cell, corner):
    folder = OUTPUT / cell / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizing.sp").write_text(render(cell, corner))
    try:
        stdout, _ = ngspice.run_batch(folder, "sizing.sp")
    except ngspice.NgspiceError as error:
        raise SizingError(f"{cell} {corner}: {error}") from None
    return parse(cell, corner, stdout, folder / "ngspice.log")


def parse(cell, corner, text, log):
    delays = {}
    for names in EDGES[cell].values():
        for name in names:
            values = re.findall(rf"^{name}\s*=\s*(\S+)", text, flags=re.MULTILINE)
            if not values:
                raise SizingError(f"{cell} {corner}: measure {name} missing, see {log}")
            if len(values) > 1:
                raise SizingError(f"{cell} {corner}: measure {name} printed {len(values)} times, see {log}")
            try:
                delay = float(values[0])
            except ValueError:
                raise SizingError(f"{cell} {corner}: measure {name} is not a number ({values[0]!r})")

            # A delay at or below zero means the output crossed before the input did.
            if not math.isfinite(delay) or delay <= 0:
                raise SizingError(f"{cell} {corner}: measure {name} = {delay} is not a positive delay")
            delays[name] = delay
    return delays


# ---------------------------------------------------------------- report ----
def slowest(delays, names):
    return max(names, key=lambda name: delays[name])


def main():
    parser = argparse.ArgumentParser(description="Sizing transients of the seam cells.")
    parser.add_argument("cells", nargs="*", metavar="cell", help="cells to run (default: all)")
    arguments = parser.parse_args()
    for cell in arguments.cells:
        if cell not in EDGES:
            parser.error(f"unknown cell {cell} (known: {', '.join(EDGES)})")

    rows = []
    try:
        for cell in arguments.cells or EDGES:
            for corner in CORNERS:
                delays = simulate(cell, corner)
                rise = slowest(delays, EDGES[cell]["rise"])
                fall = slowest(delays, EDGES[cell]["fall"])
                rows.append((cell, corner, delays, rise, fall))
    except SizingError as error:
        print(f"run_sizing: error: {error}", file=sys.stderr)
        return 1

    print(f"{'cell':<14} {'corner':<14} {'measure':<14} {'delay (ns)':>11}")
    for cell, corner, delays, rise, fall in rows:
        for name, delay in delays.items():
            print(f"{cell:<14} {corner:<14} {name:<14} {delay * 1e9:>11.4g}")
    print()

    print(f"{'cell':<14} {'corner':<14} {'rise (ns)':>10} {'fall (ns)':>10} {'rise/fall':>10}  slowest measures")
    for cell, corner, delays, rise, fall in rows:
        ratio = delays[rise] / delays[fall]
        print(f"{cell:<14} {corner:<14} {delays[rise] * 1e9:>10.4g} {delays[fall] * 1e9:>10.4g} "
              f"{ratio:>10.3f}  {rise}, {fall}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
