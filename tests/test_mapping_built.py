# ----------------------------------------------------------------------------
# test_mapping_built.py  ABC mapping on the seam Liberty, simulated
# ----------------------------------------------------------------------------
import json
import os
import pathlib
import random
import re
import subprocess

import pytest

from seam.views import liberty_reader

ROOT     = pathlib.Path(__file__).resolve().parents[1]
CASE     = pathlib.Path(__file__).parent / "cases" / "mapping_case.v"
MODELS   = sorted((ROOT / "views/verilog").glob("*.v"))
CORNERS  = ("tt_027C_0v50", "ss_n40C_0v45")
MAPPED   = "mapping_case_mapped"
FEWEST   = 40
SEED     = 17
VECTORS  = 64
SETTLE   = 100000
STAND_IN = "stand_in_buffer"

# Ports of the case, in the order of the bench's vectors and results
INPUTS  = (("a", 6), ("b", 6), ("word_0", 4), ("word_1", 4), ("word_2", 4), ("word_3", 4),
           ("select", 2))
OUTPUTS = (("sum", 7), ("less", 1), ("equal", 1), ("picked", 4))

FAULT = ("ABC's mapper faults (yosys: ABC failed with status B) on a library without a buffer "
         "cell, after 'genlib library reader cannot detect the buffer gate'; seam_buf_2 is not "
         "drawn yet")


class MapperFault(Exception):
    pass


def liberty_path(corner):
    return ROOT / "views/lib" / f"seam__{corner}.lib"


def buffer_cell(path):
    """Name of a cell whose output follows its one input, or None."""
    for cell in liberty_reader.read(path).children("cell"):
        pins = cell.children("pin")
        inputs = [pin.names[0] for pin in pins if pin.attribute("direction") == "input"]
        for pin in pins:
            function = (pin.attribute("function") or "").replace(" ", "").strip("()")
            if pin.attribute("direction") == "output" and inputs == [function]:
                return cell.names[0]
    return None


# ----------------------------------------------------------------------------
# Mapping
# ----------------------------------------------------------------------------
def mapped(folder, liberty):
    """Netlist text and cell types of the case mapped by synth and abc -liberty."""
    script = folder / "map.ys"
    netlist, cells = folder / "mapped.v", folder / "mapped.json"
    script.write_text("\n".join([
        f"read_liberty -lib {liberty}",
        f"read_verilog {CASE}",
        "synth -flatten -top mapping_case",
        f"abc -liberty {liberty}",
        "opt_clean",
        f"rename mapping_case {MAPPED}",
        f"write_verilog -noattr {netlist}",
        f"write_json {cells}",
    ]) + "\n")

    # Yosys keeps ABC's converted library under TMPDIR, which is the test's.
    environment = dict(os.environ, TMPDIR=str(folder))
    finished = subprocess.run(["yosys", "-s", str(script)], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = finished.stdout + finished.stderr
    if finished.returncode != 0:
        errors = [line for line in log.splitlines() if line.startswith("ERROR")]
        if any("ABC failed with status B" in line for line in errors):
            raise MapperFault(f"{liberty}: {errors[-1]}")
        raise AssertionError(f"yosys failed on {liberty}:\n{log[-3000:]}")
    warnings = [line for line in log.splitlines() if line.startswith("Warning")]
    assert not warnings, f"yosys warns on {liberty}: {warnings}"

    types = [cell["type"] for cell in json.loads(cells.read_text())["modules"][MAPPED]["cells"].values()]
    return netlist.read_text(), types


def with_supplies(text, count):
    """The netlist with VPWR and VGND as ports feeding every cell under USE_POWER_PINS."""
    header = f"module {MAPPED}("
    assert text.count(header) == 1, f"no single header of {MAPPED} in the mapped netlist"
    text = text.replace(header, f"{header}\n`ifdef USE_POWER_PINS\n  VPWR, VGND,\n`endif\n  ")
    text = re.sub(r"(module [^;]*;\n)", r"\1`ifdef USE_POWER_PINS\n  inout VPWR;\n  inout VGND;\n`endif\n",
                  text, count=1)

    supplies = ("`ifdef USE_POWER_PINS\n    .VPWR(VPWR),\n    .VGND(VGND),\n"
                "    .VPB(VPWR),\n    .VNB(VGND),\n`endif\n")
    text, found = re.subn(r"^(  seam_\w+ \S+ \(\n)", lambda match: match.group(1) + supplies, text,
                          flags=re.MULTILINE)
    assert found == count, f"supplies added to {found} of {count} cells"
    return "`timescale 1ns / 1ps\n" + text


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
def vectors():
    """Edge vectors, then a fixed draw, each one number of the inputs in order."""
    width = sum(size for _, size in INPUTS)
    fixed = [0, (1 << width) - 1]
    for a, b in ((63, 1), (1, 63), (21, 21), (32, 31), (31, 32)):
        for select in range(4):
            words = (0x1 << 12) | (0x2 << 8) | (0x4 << 4) | 0x8
            fixed.append((a << 24) | (b << 18) | (words << 2) | select)
    draw = random.Random(SEED)
    return fixed + [draw.getrandbits(width) for _ in range(VECTORS)]


def expected(vector):
    """Outputs of the case by its description, as one bit string."""
    values, shift = {}, sum(size for _, size in INPUTS)
    for name, size in INPUTS:
        shift -= size
        values[name] = (vector >> shift) & ((1 << size) - 1)
    a, b, select = values["a"], values["b"], values["select"]
    picked = values[f"word_{select}"]
    return f"{a + b:07b}{int(a < b):b}{int(a == b):b}{picked:04b}"


def bench(patterns):
    inputs = ", ".join(name for name, _ in INPUTS)
    rtl = ", ".join(f"rtl_{name}" for name, _ in OUTPUTS)
    gates = ", ".join(f"gates_{name}" for name, _ in OUTPUTS)
    lines = ["`timescale 1ns / 1ps", "module bench;"]
    lines += [f"    reg  [{size - 1}:0] {name};" for name, size in INPUTS]
    for prefix in ("rtl", "gates"):
        lines += [f"    wire [{size - 1}:0] {prefix}_{name};" for name, size in OUTPUTS]
    lines += ["`ifdef USE_POWER_PINS", "    supply1 VPWR;", "    supply0 VGND;", "`endif"]

    ports = [f".{name}({name})" for name, _ in INPUTS]
    lines.append("    mapping_case rtl (" + ", ".join(ports + [f".{name}(rtl_{name})" for name, _ in OUTPUTS])
                 + ");")
    lines += [f"    {MAPPED} gates (", "`ifdef USE_POWER_PINS", "        .VPWR(VPWR), .VGND(VGND),", "`endif",
              "        " + ", ".join(ports + [f".{name}(gates_{name})" for name, _ in OUTPUTS]) + ");"]

    width = sum(size for _, size in INPUTS)
    lines.append("    initial begin")
    for pattern in patterns:
        lines.append(f"        {{{inputs}}} = {width}'h{pattern:x};")
        lines.append(f'        #{SETTLE} $display("%b %b", {{{rtl}}}, {{{gates}}});')
    lines += ["        $finish(0);", "    end", "endmodule"]
    return "\n".join(lines) + "\n"


TIMING_CHECK = re.compile(r"(\S+\.v):(\d+): warning: Timing checks are not supported\.")


def unexplained(printed):
    """Lines iverilog printed other than its notice that it skips a timing check.

    Icarus prints that notice once for every $setuphold of a model; it is
    accepted only where the line it names holds one.
    """
    found = []
    for line in printed:
        notice = TIMING_CHECK.fullmatch(line.strip())
        if notice:
            lines = pathlib.Path(notice[1]).read_text().splitlines()
            number = int(notice[2])
            if 0 < number <= len(lines) and lines[number - 1].lstrip().startswith("$setuphold"):
                continue
        if line.strip():
            found.append(line)
    return found


def simulate(folder, netlist, define):
    """RTL and gate outputs of every vector, compiled with or without USE_POWER_PINS."""
    patterns = vectors()
    (folder / "bench.v").write_text(bench(patterns))
    (folder / "gates.v").write_text(netlist)
    program = folder / ("powered.vvp" if define else "plain.vvp")
    command = ["iverilog", "-Wall", "-gspecify", "-s", "bench", "-o", str(program)]
    command += ["-DUSE_POWER_PINS"] if define else []
    command += [str(folder / "bench.v"), str(CASE), str(folder / "gates.v"), *map(str, MODELS)]
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    printed = (compiled.stdout + compiled.stderr).splitlines()
    assert compiled.returncode == 0 and unexplained(printed) == [], \
        f"iverilog {'with' if define else 'without'} USE_POWER_PINS:\n{compiled.stdout}{compiled.stderr}"

    ran = subprocess.run(["vvp", "-n", str(program)], cwd=folder, stdin=subprocess.DEVNULL,
                         capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    lines = [line.split() for line in ran.stdout.splitlines() if re.fullmatch(r"[01xz]+ [01xz]+", line)]
    assert len(lines) == len(patterns), f"{len(lines)} results for {len(patterns)} vectors:\n{ran.stdout}"
    return patterns, lines


def check_flow(folder, liberty, cells):
    netlist, types = mapped(folder, liberty)
    assert len(types) >= FEWEST, f"{len(types)} cells after mapping, fewer than {FEWEST}"
    strangers = sorted(set(types) - set(cells))
    assert not strangers, f"cells other than seam's in the mapped netlist: {strangers}"

    for define in (False, True):
        patterns, lines = simulate(folder, with_supplies(netlist, len(types)), define)
        for pattern, (rtl, gates) in zip(patterns, lines):
            assert rtl == expected(pattern), f"RTL gives {rtl} for {pattern:x}, {expected(pattern)} expected"
            assert gates == rtl, (f"gates give {gates} for {pattern:x}, RTL {rtl}"
                                  f" ({'with' if define else 'without'} USE_POWER_PINS)")
    return types


def seam_cells(path):
    return [cell.names[0] for cell in liberty_reader.read(path).children("cell")
            if cell.names[0].startswith("seam_")]


# ----------------------------------------------------------------------------
# The committed Liberty
# ----------------------------------------------------------------------------
def corner_case(corner):
    missing = buffer_cell(liberty_path(corner)) is None
    return pytest.param(corner, marks=pytest.mark.xfail(missing, reason=FAULT, strict=True,
                                                        raises=MapperFault))


@pytest.mark.built
@pytest.mark.parametrize("corner", [corner_case(corner) for corner in CORNERS])
def test_case_maps_to_seam_cells_and_simulates(tmp_path, corner):
    path = liberty_path(corner)
    check_flow(tmp_path, path, seam_cells(path))


# ----------------------------------------------------------------------------
# A stand-in buffer
# ----------------------------------------------------------------------------
def with_stand_in_buffer(text):
    """The Liberty with seam_inv_1's group copied as a buffer named stand_in_buffer."""
    start = text.index('    cell ("seam_inv_1") {')
    depth, end = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
        end += 1
    group = text[start:end + 1]
    copy = group.replace('cell ("seam_inv_1")', f'cell ("{STAND_IN}")')
    copy = copy.replace('function : "!A";', 'function : "A";').replace("negative_unate", "positive_unate")
    assert copy.count(f'"{STAND_IN}"') == 1 and 'function : "A";' in copy
    closing = text.rindex("}")
    return text[:closing] + "\n" + copy + "\n}\n"


@pytest.mark.built
@pytest.mark.parametrize("corner", CORNERS)
def test_case_maps_with_a_stand_in_buffer(tmp_path, corner):
    """The same flow on a copy of the Liberty with a made-up buffer, which ABC
    needs to map at all. The netlist must still use seam cells alone."""
    path = liberty_path(corner)
    copy = tmp_path / f"stand_in__{corner}.lib"
    copy.write_text(with_stand_in_buffer(path.read_text()))
    assert buffer_cell(copy) == STAND_IN
    check_flow(tmp_path, copy, seam_cells(path))


# ----------------------------------------------------------------------------
# iverilog's notices on timing checks
# ----------------------------------------------------------------------------
MODEL_LINES = ["module m (input CLK, D);", "    specify",
               "        $setuphold(posedge CLK, D, 1.0, 2.0);", "    endspecify", "endmodule"]


@pytest.mark.parametrize("printed, left", [
    (["{model}:3: warning: Timing checks are not supported."], 0),
    (["{model}:2: warning: Timing checks are not supported."], 1),
    (["{model}:9: warning: Timing checks are not supported."], 1),
    (["{model}:3: warning: Timing checks are not supported.", "{model}:1: warning: implicit"], 1),
    (["{model}:1: error: syntax error"], 1),
])
def test_only_notices_on_timing_checks_are_explained(tmp_path, printed, left):
    model = tmp_path / "m.v"
    model.write_text("\n".join(MODEL_LINES) + "\n")
    assert len(unexplained([line.format(model=model) for line in printed])) == left


def test_notice_on_a_missing_model_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        unexplained([f"{tmp_path / 'absent.v'}:3: warning: Timing checks are not supported."])
