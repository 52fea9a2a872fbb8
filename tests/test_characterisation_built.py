# ----------------------------------------------------------------------------
# test_characterisation_built.py  Liberty figures against independent runs
# ----------------------------------------------------------------------------
import json
import math
import pathlib
import re

import pytest

from seam.characterise.cell import describe, ports
from seam.settings import CONFIG, LIMITS, corners, read_toml, spice_options
from seam.spice import ngspice
from seam.views import liberty_reader

ROOT      = pathlib.Path(__file__).resolve().parents[1]
LIB       = ROOT / "build" / "lib"
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL   = "tt_027C_0v50"
SLOW      = "ss_n40C_0v45"

pytestmark = pytest.mark.built


# ----------------------------------------------------------------------------
# Built files
# ----------------------------------------------------------------------------
def corner_table():
    return corners(read_toml(LIMITS))


def options():
    return spice_options(read_toml(CONFIG))


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} not found; run python -m seam.characterise --out build/lib")
    return path


def results(corner):
    return json.loads(built(LIB / corner / "results.json").read_text())


def library(corner):
    return liberty_reader.read(built(LIB / f"seam__{corner}.lib"))


def devices(cell):
    """Name, terminals, model, W and L of each device in the extracted netlist."""
    found = []
    for line in built(EXTRACTED / f"{cell}.spice").read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6:
            continue
        sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        found.append({"name": fields[0].lower(), "terminals": fields[1:5], "model": fields[5],
                      "w": float(sizes["w"]), "l": float(sizes["l"])})
    if not found:
        pytest.fail(f"no device in the extracted netlist of {cell}")
    return found


def head(title, corner, cell):
    """Deck lines shared by every run: models, netlist, options and supplies."""
    setting = corner_table()[corner]
    model_deck = built(LIB / "models" / f"{setting['process']}.spice")
    return [title,
            f".include {model_deck}",
            f".include {built(EXTRACTED / f'{cell}.spice')}",
            f".options {options()}",
            f".temp {setting['temp']:g}",
            f"Vvpwr vpwr 0 {setting['vdd']:g}",
            "Vvgnd vgnd 0 0",
            "Vvnb vnb 0 0"]


def simulate(folder, lines, control, names):
    """Run a deck whose control block echoes 'name value' for each name."""
    folder.mkdir(parents=True, exist_ok=True)
    echoes = [f"echo figure {name} $&{name}" for name in names]
    text = "\n".join(lines + [".control"] + control + echoes + [".endc", ".end"]) + "\n"
    (folder / "deck.sp").write_text(text)
    stdout, _ = ngspice.run_batch(folder, "deck.sp")
    figures = {}
    for name, value in re.findall(r"^figure (\S+) (\S+)\s*$", stdout, re.MULTILINE):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    missing = [name for name in names if name not in figures]
    if missing:
        pytest.fail(f"figures {missing} not measured, see {folder / 'ngspice.log'}")
    return figures


def pin_order(cell):
    return ports(built(EXTRACTED / f"{cell}.spice"), cell)


def instance(cell):
    """Instance line of the cell, every supply on its rail."""
    nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vnb"}
    return f"Xdut {' '.join(nodes.get(port, port.lower()) for port in pin_order(cell))} {cell}"


def pin_capacitance(library_group, cell, pin):
    units = liberty_reader.units(library_group)
    group = liberty_reader.pin(liberty_reader.cell(library_group, cell), pin)
    return group.number("capacitance") * units.femtofarads * 1e-15


def leakage(library_group, cell, when):
    units = liberty_reader.units(library_group)
    for group in liberty_reader.cell(library_group, cell).children("leakage_power"):
        if group.attribute("when") == when:
            return group.number("value") * units.nanowatts * 1e-9
    pytest.fail(f"{cell} has no leakage_power when {when}")


# ----------------------------------------------------------------------------
# a. Input capacitance from a resistor charging the pin
# ----------------------------------------------------------------------------
# The switching output draws Miller charge through the gate, so the pin is
# not a linear capacitor: the charge method of the characteriser and the
# time to 63.2% of a step through a resistor weight that charge differently.
# They agree within 20%, which still catches a factor of 2.
NOMINAL_CAPACITANCE = 1.5e-15
CAPACITANCE_SHARE   = 0.20


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_input_capacitance_against_a_resistor_step(corner, tmp_path):
    cell, setting, index = "seam_inv_1", corner_table()[corner], results(corner)["index"]
    vdd = setting["vdd"]
    listed = pin_capacitance(library(corner), cell, "A")

    # Resistor sized for a time constant near the middle slew of the corner.
    middle_slew = index["slew"][len(index["slew"]) // 2]
    load = index["load"][len(index["load"]) // 2]
    resistance = float(f"{middle_slew / NOMINAL_CAPACITANCE:.2g}")
    scale = resistance * NOMINAL_CAPACITANCE
    edge = 1e-4 * scale
    first, second = scale, 21 * scale

    lines = head("input capacitance of A", corner, cell) + [
        f"Vs s 0 pwl(0 0 {first:.6g} 0 {first + edge:.6g} {vdd:g} "
        f"{second:.6g} {vdd:g} {second + edge:.6g} 0)",
        f"Rs s a {resistance:.6g}",
        f"Cload y 0 {load:.6g}",
        instance(cell)]
    level = 1 - math.exp(-1)
    control = [f"tran {scale / 200:.6g} {41 * scale:.6g} 0 {scale / 200:.6g}",
               f"meas tran charge trig v(s) val={vdd / 2:g} rise=1 targ v(a) val={level * vdd:.6g} rise=1",
               f"meas tran discharge trig v(s) val={vdd / 2:g} fall=1 "
               f"targ v(a) val={(1 - level) * vdd:.6g} fall=1"]
    figures = simulate(tmp_path, lines, control, ["charge", "discharge"])

    rise = figures["charge"] / resistance
    fall = figures["discharge"] / resistance
    print(f"\n{corner} {cell} A: Liberty {listed * 1e15:.4f} fF, R = {resistance:.3g} ohm, "
          f"step up {rise * 1e15:.4f} fF ({rise / listed:.3f}), "
          f"step down {fall * 1e15:.4f} fF ({fall / listed:.3f}), load {load * 1e15:.3g} fF")
    assert rise == pytest.approx(listed, rel=CAPACITANCE_SHARE, abs=0)
    assert fall == pytest.approx(listed, rel=CAPACITANCE_SHARE, abs=0)


# ----------------------------------------------------------------------------
# b. Leakage against the model's own drain current
# ----------------------------------------------------------------------------
# Tolerances are relative only: at ss a leakage is about 1e-17 W, far below
# the 1e-12 that pytest.approx would otherwise allow in absolute terms.
LEAKAGE_SHARE = 0.30
STACK_SHARE   = 0.10


@pytest.mark.parametrize("corner, when, level, off", [
    (TYPICAL, "!A", 0, "nfet"),
    (TYPICAL, "A",  1, "pfet"),
    (SLOW,    "A",  1, "pfet"),
    (SLOW,    "!A", 0, "nfet"),
])
def test_inverter_leakage_against_the_model_current(tmp_path, corner, when, level, off):
    cell, vdd = "seam_inv_1", corner_table()[corner]["vdd"]
    listed = leakage(library(corner), cell, when)

    chosen = [device for device in devices(cell) if off in device["model"]]
    if len(chosen) != 1:
        pytest.fail(f"{cell} holds {len(chosen)} devices of kind {off}, expected 1")
    device = chosen[0]
    probe = f"@m.xdut.{device['name']}.m{device['model']}[id]"
    lines = head("inverter leakage", corner, cell) + [f"Va a 0 {level * vdd:g}", instance(cell)]
    current = simulate(tmp_path, lines, ["op", f"let off = abs({probe})"], ["off"])["off"]
    expected = current * vdd
    print(f"\n{corner} {cell} when {when}: Liberty {listed:.4g} W, VDD x id of {device['name']} "
          f"({device['model']} W = {device['w']:g} um, L = {device['l']:g} um) {expected:.4g} W, "
          f"ratio {listed / expected:.3f}")
    assert listed == pytest.approx(expected, rel=LEAKAGE_SHARE, abs=0)


def test_nand2_stack_leakage_against_the_model_current(tmp_path):
    cell, corner = "seam_nand2_1", SLOW
    vdd = corner_table()[corner]["vdd"]
    listed = leakage(library(corner), cell, "!A&!B")

    bottom = [device for device in devices(cell)
              if "nfet" in device["model"] and device["terminals"][2] == "VGND"]
    if len(bottom) != 1:
        pytest.fail(f"{cell} holds {len(bottom)} nfets with source on VGND, expected 1")
    probe = f"@m.xdut.{bottom[0]['name']}.m{bottom[0]['model']}[id]"

    lines = head("stack leakage", corner, cell) + ["Va a 0 0", "Vb b 0 0", instance(cell)]
    control = ["op", f"let bottom = {probe}"]
    current = simulate(tmp_path, lines, control, ["bottom"])["bottom"]
    expected = current * vdd
    print(f"\n{corner} {cell} when !A&!B: Liberty {listed:.4g} W, VDD x id of "
          f"{bottom[0]['name']} {expected:.4g} W, ratio {listed / expected:.3f}")
    assert listed == pytest.approx(expected, rel=STACK_SHARE, abs=0)


# ----------------------------------------------------------------------------
# c. Energy of one inverter cycle by hand
# ----------------------------------------------------------------------------
# The output node of seam_inv_1 has drains as wide as the gates, so the input
# capacitance of A stands for the output's own capacitance. One full cycle
# draws (C_load + C_A) VDD^2 from the supply, which the two internal energies
# plus the C_load VDD^2 taken out of the rising one must match within 35%.
ENERGY_SHARE = 0.35


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_inverter_cycle_energy_by_hand(corner):
    cell, vdd = "seam_inv_1", corner_table()[corner]["vdd"]
    library_group = library(corner)
    units = liberty_reader.units(library_group)
    own = pin_capacitance(library_group, cell, "A")

    output = liberty_reader.pin(liberty_reader.cell(library_group, cell), "Y")
    power = output.children("internal_power")
    if len(power) != 1:
        pytest.fail(f"{cell} Y has {len(power)} internal_power groups, expected 1")
    rise = liberty_reader.table(power[0], "rise_power")
    fall = liberty_reader.table(power[0], "fall_power")
    loads = [load * units.femtofarads * 1e-15 for load in rise.index_2]
    column = min(range(len(loads)), key=lambda k: abs(math.log(loads[k] / own)))
    load = loads[column]

    internal = (rise.values[0][column] + fall.values[0][column]) * units.femtojoules * 1e-15
    listed = internal + load * vdd ** 2
    expected = (load + own) * vdd ** 2
    print(f"\n{corner} {cell} at slew {rise.index_1[0]:g}, load {load * 1e15:.4g} fF, "
          f"C_A {own * 1e15:.4g} fF: rise + fall power {internal * 1e15:.4g} fJ, "
          f"cycle {listed * 1e15:.4g} fJ, by hand {expected * 1e15:.4g} fJ, "
          f"ratio {listed / expected:.3f}")
    assert listed == pytest.approx(expected, rel=ENERGY_SHARE, abs=0)


# ----------------------------------------------------------------------------
# d. Table points simulated again
# ----------------------------------------------------------------------------
POINT_SHARE = 0.01
POINT_FLOOR = 2e-12
STEPS       = 50


def thresholds(library_group):
    delay = library_group.number("input_threshold_pct_rise") / 100
    lower = library_group.number("slew_lower_threshold_pct_rise") / 100
    upper = library_group.number("slew_upper_threshold_pct_rise") / 100
    return delay, lower, upper


def points(count_1, count_2):
    """Four corners and the middle of a table, as 0-based positions."""
    chosen = [(0, 0), (0, count_2 - 1), (count_1 - 1, 0), (count_1 - 1, count_2 - 1),
              (count_1 // 2, count_2 // 2)]
    return list(dict.fromkeys(chosen))


def point_run(folder, corner, cell, arc, side, slew, load, expected, levels):
    """Delays and slews of both output edges: the input rises, then falls."""
    vdd = corner_table()[corner]["vdd"]
    delay_level, lower, upper = levels
    ramp = slew / (upper - lower)
    step = min(ramp, min(expected["cell_rise"], expected["cell_fall"])) / STEPS
    response = max(expected["cell_rise"] + expected["rise_transition"],
                   expected["cell_fall"] + expected["fall_transition"])
    half = ramp + 10 * response
    first, second = ramp, ramp + half

    lines = head(f"{cell} {arc.input} at slew {slew:.4g}, load {load:.4g}", corner, cell)
    for pin in describe(cell)["inputs"]:
        node = pin.lower()
        if pin == arc.input:
            lines.append(f"V{node} {node} 0 pwl(0 0 {first:.9g} 0 {first + ramp:.9g} {vdd:g} "
                         f"{second:.9g} {vdd:g} {second + ramp:.9g} 0)")
        else:
            lines.append(f"V{node} {node} 0 {side[pin] * vdd:g}")
    lines += [f"Cload y 0 {load:.9g}", instance(cell)]

    # Input rising drives the first output edge; input falling the second.
    first_edge = "fall" if arc.sense == "negative_unate" else "rise"
    second_edge = "rise" if first_edge == "fall" else "fall"
    node, out = arc.input.lower(), arc.output.lower()
    middle = delay_level * vdd
    control = [f"tran {step:.6g} {second + half:.9g} 0 {step:.6g}"]
    for edge, trigger in ((first_edge, "rise"), (second_edge, "fall")):
        start, end = (lower, upper) if edge == "rise" else (upper, lower)
        control += [f"meas tran cell_{edge} trig v({node}) val={middle:.6g} {trigger}=1 "
                    f"targ v({out}) val={middle:.6g} {edge}=1",
                    f"meas tran {edge}_transition trig v({out}) val={start * vdd:.6g} {edge}=1 "
                    f"targ v({out}) val={end * vdd:.6g} {edge}=1"]
    names = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    return simulate(folder, lines, control, names)


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
@pytest.mark.parametrize("cell", ["seam_inv_1", "seam_nand2_1"])
def test_table_points_simulated_again(corner, cell, tmp_path):
    library_group = library(corner)
    units = liberty_reader.units(library_group)
    levels = thresholds(library_group)
    output = liberty_reader.pin(liberty_reader.cell(library_group, cell), "Y")
    names = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]

    rows, misses = [], []
    for arc in describe(cell)["arcs"]:
        if len(arc.side_states) != 1:
            pytest.fail(f"{cell} {arc.input} has {len(arc.side_states)} side states; "
                        f"this check drives one")
        side = arc.side_states[0]
        timing = liberty_reader.timing_groups(output, related_pin=arc.input, sense=arc.sense)
        if len(timing) != 1:
            pytest.fail(f"{cell} {arc.input} to Y has {len(timing)} timing groups, expected 1")
        tables = {name: liberty_reader.table(timing[0], name) for name in names}
        reference = tables["cell_rise"]
        for name in names:
            if tables[name].index_1 != reference.index_1 or tables[name].index_2 != reference.index_2:
                pytest.fail(f"{cell} {arc.input} {name} has other index values than cell_rise")

        for row, column in points(len(reference.index_1), len(reference.index_2)):
            slew = reference.index_1[row] * units.nanoseconds * 1e-9
            load = reference.index_2[column] * units.femtofarads * 1e-15
            expected = {name: tables[name].values[row][column] * units.nanoseconds * 1e-9
                        for name in names}
            folder = tmp_path / f"{arc.input}_{row}_{column}"
            measured = point_run(folder, corner, cell, arc, side, slew, load, expected, levels)
            for name in names:
                difference = measured[name] - expected[name]
                allowed = max(POINT_SHARE * abs(expected[name]), POINT_FLOOR)
                entry = (arc.input, row, column, slew, load, name, expected[name], measured[name],
                         difference / expected[name], abs(difference) <= allowed)
                rows.append(entry)
                if not entry[-1]:
                    misses.append(entry)

    print(f"\n{corner} {cell}: table points simulated again")
    print(f"{'pin':<4}{'point':<8}{'slew ns':>10}{'load fF':>9}  {'table':<16}"
          f"{'Liberty ns':>12}{'again ns':>12}{'diff':>9}")
    for pin, row, column, slew, load, name, table, again, share, good in rows:
        print(f"{pin:<4}{f'{row},{column}':<8}{slew * 1e9:>10.4g}{load * 1e15:>9.4g}  {name:<16}"
              f"{table * 1e9:>12.5g}{again * 1e9:>12.5g}{share * 100:>8.2f}%"
              f"{'' if good else '  miss'}")
    worst = max(rows, key=lambda entry: abs(entry[8]))
    print(f"worst: {worst[0]} point {worst[1]},{worst[2]} {worst[5]} {worst[8] * 100:+.2f}%")
    assert not misses, f"{len(misses)} of {len(rows)} points outside 1% or 2 ps"
