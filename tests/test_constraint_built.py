# ----------------------------------------------------------------------------
# test_constraint_built.py  flop setup and hold against a fine sweep
# ----------------------------------------------------------------------------
import json
import math
import pathlib

import pytest

from seam.characterise import logic
from seam.characterise.constraint import SLOWDOWN
from seam.settings import CONFIG, LIMITS, SETTINGS, corners, read_toml, spice_options
from seam.spice import ngspice

ROOT    = pathlib.Path(__file__).resolve().parents[1]
BUILT   = ROOT / "build" / "lib"
NETLIST = ROOT / "build" / "extracted" / "seam_sdff_1.spice"
SLOW    = "ss_n40C_0v45"
CELL    = "seam_sdff_1"
PINS    = ("D", "SCD", "SCE")

# The sweep runs this many offsets from one and a half resolutions below the
# stored value to one above it, across the search's last bracket.
SWEEP_POINTS = 4


# ----------------------------------------------------------------------------
# Crossing of the 10% push-out
# ----------------------------------------------------------------------------
def ten_percent_edge(sweep):
    """Offset where the clock-to-Q push-out crosses SLOWDOWN, from a sweep.

    sweep holds (offset, push-out) pairs, a push-out of None where Q ends
    wrong. The sweep must pass at its longest offset and fail at its
    shortest; the edge is interpolated between the last passing offset and
    the failing one below it.
    """
    if len(sweep) < 2:
        raise ValueError(f"a sweep of {len(sweep)} offsets has no edge")
    for offset, push in sweep:
        if not isinstance(offset, float) or not math.isfinite(offset):
            raise ValueError(f"offset {offset!r} is not a time")
        if push is not None and not (isinstance(push, float) and math.isfinite(push)):
            raise ValueError(f"push-out {push!r} at {offset:.4g} s is not a number")
    ordered = sorted(sweep)

    def passes(push):
        return push is not None and push <= SLOWDOWN

    if not passes(ordered[-1][1]) or passes(ordered[0][1]):
        raise ValueError("the sweep does not pass at its longest offset and fail at its shortest")
    for (low, low_push), (high, high_push) in zip(reversed(ordered[:-1]), reversed(ordered[1:])):
        if passes(low_push):
            continue
        if low_push is None:
            return low + (high - low) / 2
        share = (low_push - SLOWDOWN) / (low_push - high_push)
        return low + share * (high - low)
    raise AssertionError("unreachable")


@pytest.mark.parametrize("sweep, edge", [
    ([(1.0, 0.15), (2.0, 0.05)],                1.5),
    ([(2.0, 0.05), (1.0, 0.15)],                1.5),
    ([(1.0, None), (2.0, 0.09), (3.0, 0.02)],   1.5),
    ([(1.0, 0.2), (2.0, 0.1), (3.0, 0.0)],      2.0),
    ([(1.0, 0.1001), (2.0, 0.0)],               1.0 + 0.0001 / 0.1001),
])
def test_ten_percent_edge(sweep, edge):
    assert ten_percent_edge(sweep) == pytest.approx(edge, rel=1e-9)


@pytest.mark.parametrize("sweep, message", [
    ([(1.0, 0.05), (2.0, 0.02)],   "does not pass at its longest offset and fail"),
    ([(1.0, 0.2), (2.0, 0.1001)],  "does not pass at its longest offset and fail"),
    ([(1.0, 0.2)],                 "has no edge"),
    ([(1.0, math.nan), (2.0, 0.0)], "is not a number"),
    ([(None, 0.2), (2.0, 0.0)],    "is not a time"),
])
def test_sweep_without_an_edge_fails(sweep, message):
    with pytest.raises(ValueError, match=message):
        ten_percent_edge(sweep)


# ----------------------------------------------------------------------------
# A second method: a batch deck of fixed step, one run per offset
# ----------------------------------------------------------------------------
def sweep_deck(folder, setting, entry, edge, side, offsets, settings):
    """Clock-to-Q at each offset and at the long offset, in one batch run.

    The deck is written here apart from the characteriser. Its time step is
    a tenth of the least ramp everywhere, against the characteriser's share
    of the settling time that it bounds only while the flop moves.
    """
    vdd = setting["vdd"]
    share = settings["slew_upper"] - settings["slew_lower"]
    clock_ramp = entry["clock_slews"][0] / share
    data_ramp = entry["data_slews"][0] / share
    local = settings["corner"][SLOW]
    window = max(clock_ramp, data_ramp) + local["clock_window"]
    lead = local["long_setup"]
    kind, pin = entry["kind"], entry["pin"]
    rising = 1 if edge == "rise" else 0
    start, captured = (1 - rising, rising) if kind == "setup" else (rising, 1 - rising)
    longest = lead if kind == "setup" else window - 2 * data_ramp

    first_edge = clock_ramp
    fall = first_edge + clock_ramp + window
    second_edge = fall + clock_ramp + lead + data_ramp + max(longest, 0.0)
    stop = second_edge + clock_ramp + window + data_ramp
    middle = second_edge + 0.5 * clock_ramp - 0.5 * data_ramp
    step = min(clock_ramp, data_ramp) / 10

    def level(value):
        return f"{value * vdd:g}"

    lines = [f"second method for {CELL} {pin} {kind} {edge} at {SLOW}",
             f".include {BUILT / 'models' / (setting['process'] + '.spice')}",
             f".include {NETLIST}",
             f".options {spice_options(read_toml(CONFIG))}",
             f".temp {setting['temp']:g}",
             ".param offset = 0",
             f"Vvpwr vpwr 0 {vdd:g}",
             "Vvgnd vgnd 0 0",
             "Vvnb vnb 0 0",
             f"Vclk clk 0 pwl(0 0 {first_edge:.9g} 0 {first_edge + clock_ramp:.9g} {vdd:g} "
             f"{fall:.9g} {vdd:g} {fall + clock_ramp:.9g} 0 {second_edge:.9g} 0 "
             f"{second_edge + clock_ramp:.9g} {vdd:g})"]
    for other in PINS:
        if other != pin:
            lines.append(f"V{other.lower()} {other.lower()} 0 {level(side[other])}")
            continue
        if kind == "setup":
            moved = f"{{{middle:.9g} - offset}}"
            lines.append(f"V{pin.lower()} {pin.lower()} 0 pwl(0 {level(start)} {moved} {level(start)} "
                         f"{{{middle + data_ramp:.9g} - offset}} {level(captured)})")
        else:
            held = fall + clock_ramp + lead / 2
            moved = f"{{{middle:.9g} + offset}}"
            lines.append(f"V{pin.lower()} {pin.lower()} 0 pwl(0 {level(start)} {held:.9g} {level(start)} "
                         f"{held + data_ramp:.9g} {level(captured)} {moved} {level(captured)} "
                         f"{{{middle + data_ramp:.9g} + offset}} {level(start)})")
    lines += [f"Cload q 0 {entry['load']:.9g}",
              f"Xdut clk d scd sce vgnd vnb vpwr vpwr q {CELL}"]

    tree = logic.parse("(D & !SCE) | (SCD & SCE)")
    old = logic.evaluate(tree, {**side, pin: start})
    new = logic.evaluate(tree, {**side, pin: captured})
    direction = "rise" if new > old else "fall"
    control = []
    for number, offset in enumerate([longest] + list(offsets)):
        control += [f"alterparam offset = {offset:.9g}",
                    "reset",
                    f"tran {step:.6g} {stop:.9g} 0 {step:.6g}",
                    f"let delay{number} = -1",
                    f"meas tran delay{number} trig v(clk) val={vdd / 2:g} rise=2 "
                    f"targ v(q) val={vdd / 2:g} {direction}=1 td={second_edge:.9g}",
                    f"meas tran final{number} find v(q) at={stop * (1 - 1e-6):.9g}",
                    f"echo figure {number} $&delay{number} $&final{number}",
                    "destroy all"]
    folder.mkdir(parents=True, exist_ok=True)
    text = "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n"
    (folder / "deck.sp").write_text(text)
    stdout, _ = ngspice.run_batch(folder, "deck.sp")

    # A run whose Q ends more than 2% of VDD from the captured level, or
    # never crosses half VDD, has no clock-to-Q.
    found = {}
    for line in stdout.splitlines():
        fields = line.split()
        if len(fields) != 4 or fields[0] != "figure":
            continue
        try:
            number, delay, final = int(fields[1]), float(fields[2]), float(fields[3])
        except ValueError:
            pytest.fail(f"garbled sweep line {line!r}, see {folder / 'ngspice.log'}")
        right = abs(final - new * vdd) <= settings["settle_share"] * vdd
        found[number] = delay if right and delay > 0 else None
    runs = len(offsets) + 1
    if sorted(found) != list(range(runs)):
        pytest.fail(f"the sweep printed {len(found)} of {runs} runs, see {folder / 'ngspice.log'}")
    return [found[number] for number in range(runs)]


# ----------------------------------------------------------------------------
# The drawn flop at the slow corner
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def slow_constraints():
    path = BUILT / SLOW / "results.json"
    missing = [str(found) for found in (path, NETLIST) if not found.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} not found; run make lib")
    cells = [cell for cell in json.loads(path.read_text())["cells"] if cell["cell"] == CELL]
    if len(cells) != 1 or not cells[0].get("constraints"):
        pytest.fail(f"{path} holds no setup and hold tables of {CELL}")
    return cells[0]["constraints"]


@pytest.mark.built
@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("hold", "rise")])
def test_slow_constraint_against_a_fine_sweep(slow_constraints, kind, edge, tmp_path):
    settings = read_toml(SETTINGS)
    local = settings["corner"][SLOW]
    setting = corners(read_toml(LIMITS))[SLOW]
    (entry,) = [found for found in slow_constraints if found["pin"] == "D" and found["kind"] == kind]
    stored = entry["tables"][edge][0][0]
    when = entry["sides"][edge][0][0]
    side = {pin: 0 if f"!{pin}" in when.split("&") else 1 for pin in PINS if pin != "D"}
    if logic.when(side) != when:
        pytest.fail(f"side state {when!r} of D {kind} {edge} is not a state of SCD and SCE")
    resolution = max(local["resolution"] * abs(stored), local["floor"])

    offsets = [stored - 1.5 * resolution + k * 2.5 * resolution / (SWEEP_POINTS - 1)
               for k in range(SWEEP_POINTS)]
    delays = sweep_deck(tmp_path, setting, entry, edge, side, offsets, settings)
    reference = delays[0]
    if reference is None:
        pytest.fail(f"D {kind} {edge}: Q is wrong at the long offset")
    sweep = [(offset, None if delay is None else delay / reference - 1)
             for offset, delay in zip(offsets, delays[1:])]
    edge_found = ten_percent_edge(sweep)

    print(f"\n{CELL} D {kind} {edge} at {SLOW}, {when}: stored {stored * 1e6:.4f} us, "
          f"sweep edge {edge_found * 1e6:.4f} us, resolution {resolution * 1e6:.4f} us")
    for offset, push in sweep:
        print(f"  offset {offset * 1e6:.4f} us: " +
              ("Q wrong" if push is None else f"push-out {push * 100:.3f}%"))
    assert abs(edge_found - stored) <= resolution
