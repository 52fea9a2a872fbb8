# ----------------------------------------------------------------------------
# flop_proxy.py  transient cost of a flop-sized circuit
# ----------------------------------------------------------------------------
import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from seam.settings import CONFIG, LIMITS, SETTINGS, corners, read_toml, spice_options  # noqa: E402
from seam.spice import models                                                          # noqa: E402
from seam.spice.session import Session                                                 # noqa: E402

# Clock period and data slew per corner, about ten gate delays a phase.
TIMING = {"tt_027C_0v50": {"period": 2e-6,   "slew": 20e-9},
          "ss_n40C_0v45": {"period": 600e-6, "slew": 6e-6}}
RUNS   = 20


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def latch(name, data, enable, q, qb):
    """Gated D latch of four seam_nand2_1, transparent while enable is high."""
    supplies = "vgnd vnb vpwr vpwr"
    return [f"X{name}1 {data} {enable} {supplies} {name}_s seam_nand2_1",
            f"X{name}2 {name}_s {enable} {supplies} {name}_r seam_nand2_1",
            f"X{name}3 {name}_s {qb} {supplies} {q} seam_nand2_1",
            f"X{name}4 {name}_r {q} {supplies} {qb} seam_nand2_1"]


def deck(corner, model_deck, options):
    timing = TIMING[corner["name"]]
    period, slew = timing["period"], timing["slew"]
    half = period / 2
    lines = [f"flop proxy at {corner['name']}",
             f".include {model_deck}",
             f".include {ROOT / 'build/extracted/seam_nand2_1.spice'}",
             f".include {ROOT / 'build/extracted/seam_inv_1.spice'}",
             f".options {options}",
             f".temp {corner['temp']:g}",
             f".param vdd = {corner['vdd']:g} slew = {slew:g}",
             "Vvpwr vpwr 0 {vdd}",
             "Vvgnd vgnd 0 0",
             "Vvnb vnb 0 0",
             f"Vclk clk 0 pulse(0 {{vdd}} {half:g} {{slew}} {{slew}} {half - slew:g} {period:g})",
             f"Vd d 0 pwl(0 0 {half / 2:g} 0 {{{half / 2:g}+slew}} {{vdd}} "
             f"{{{period + half / 2:g}}} {{vdd}} {{{period + half / 2:g}+slew}} 0)",
             "Xclockbar clk vgnd vnb vpwr vpwr clkb seam_inv_1"]
    lines += latch("master", "d", "clkb", "m", "mb")
    lines += latch("slave", "m", "clk", "q", "qb")
    lines += ["Cq q 0 2f", ".end"]
    return "\n".join(lines) + "\n", 2 * period + half


def main():
    parser = argparse.ArgumentParser(prog="python studies/budget/flop_proxy.py")
    parser.add_argument("corner")
    parser.add_argument("--out", default=ROOT / "build/budget", type=Path)
    parser.add_argument("--step", choices=("ramp", "run"), default="ramp",
                        help="largest time step: a twentieth of the slew, or a thousandth of the run")
    options = parser.parse_args()

    settings = read_toml(SETTINGS)
    corner = corners(read_toml(LIMITS))[options.corner]
    corner["name"] = options.corner
    folder = options.out / options.corner
    folder.mkdir(parents=True, exist_ok=True)

    model_deck = folder / "models.spice"
    models.write_reduced(corner["process"], settings["devices"], model_deck)
    text, stop = deck(corner, model_deck,
                      spice_options(read_toml(CONFIG)))
    (folder / "flop_proxy.sp").write_text(text)

    session = Session(folder / "ngspice.log")
    session.command(f"source {folder / 'flop_proxy.sp'}")
    slew = TIMING[options.corner]["slew"]
    largest = slew / 20 if options.step == "ramp" else stop / 1000
    started = time.monotonic()
    for run in range(RUNS):
        session.command(f"alterparam slew = {slew * (1 + 0.05 * run):.6g}")
        session.command("reset")
        session.command(f"tran {stop / 1000:.6g} {stop:.6g} 0 {largest:.6g}")
        q = session.vector("q")
        if abs(q[-1]) > 0.1 * corner["vdd"]:
            raise SystemExit(f"flop proxy did not capture 0 at {options.corner}: q = {q[-1]:.3f} V")
    seconds = (time.monotonic() - started) / RUNS
    print(f"{options.corner}: {RUNS} transients of the 34-transistor flop proxy, "
          f"largest step {largest:.3g} s, {seconds:.3f} s each")


if __name__ == "__main__":
    main()
