# ----------------------------------------------------------------------------
# test_libcheck.py  chain netlist of the library cells
# ----------------------------------------------------------------------------
import pathlib
import re
import subprocess

import pytest

from seam.blocks import libcheck
from seam.blocks.libcheck import LibcheckError

ROOT      = pathlib.Path(__file__).resolve().parents[1]
CASES     = pathlib.Path(__file__).parent / "cases"
LISTS     = CASES / "libcheck_lists"
CELLS     = CASES / "libcheck_cells"
COMMITTED = ROOT / "blocks/libcheck/libcheck.v"
COMMAND   = ("python -m seam.blocks.libcheck --config signoff/seam.toml --cells cells "
             "--repeat 4 --out blocks/libcheck/libcheck.v")


def netlist(name, repeat=4, cells=CELLS):
    text = libcheck.generate(LISTS / name, cells, repeat)
    directions, width, instances = libcheck.read_back(text)
    return text, directions, width, {instance: (cell, dict(pins)) for cell, instance, pins in instances}


def chain_order(instances):
    """Instance names from chain_in to chain_out."""
    order, net = [], "chain_in"
    while net != "chain_out":
        name, = [name for name, (_, pins) in instances.items() if net in pins.values() and name not in order]
        order.append(name)
        net, = [value for value in instances[name][1].values()
                if value != net and (value.startswith("chain[") or value == "chain_out")]
    return order


# ----------------------------------------------------------------------------
# Chains
# ----------------------------------------------------------------------------
def test_one_cell_repeated_from_chain_in_to_chain_out():
    text, directions, width, instances = netlist("one.toml", repeat=3)
    assert list(instances) == [f"stage_{index}_case_nand2" for index in (1, 2, 3)]
    assert width == 2
    assert [instances[name][1]["A"] for name in instances] == ["chain_in", "chain[1]", "chain[2]"]
    assert [instances[name][1]["Y"] for name in instances] == ["chain[1]", "chain[2]", "chain_out"]
    assert [instances[name][1]["B"] for name in instances] == [f"side_stage_{index}_case_nand2_b"
                                                               for index in (1, 2, 3)]
    assert directions == {"chain_in": "input",
                          "side_stage_1_case_nand2_b": "input",
                          "side_stage_2_case_nand2_b": "input",
                          "side_stage_3_case_nand2_b": "input",
                          "chain_out": "output"}
    assert "clock" not in text


def test_one_stage_needs_no_chain_wire():
    text, directions, width, instances = netlist("one.toml", repeat=1)
    assert width == 0
    assert "wire" not in text
    assert instances["stage_1_case_nand2"][1] == {"A": "chain_in", "B": "side_stage_1_case_nand2_b",
                                                  "Y": "chain_out"}


def test_project_cells_alternate_along_the_chain():
    text, directions, width, instances = netlist("two.toml", repeat=4, cells=ROOT / "cells")
    cells = [cell for cell, _ in instances.values()]
    assert cells == ["seam_inv_1", "seam_nand2_1"] * 4
    assert width == 7
    assert chain_order(instances) == list(instances)
    assert sorted(name for name, direction in directions.items() if direction == "output") == ["chain_out"]
    assert sum(direction == "input" for direction in directions.values()) == 1 + 4


def test_committed_netlist_matches_the_project_list(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert COMMITTED.read_text() == libcheck.generate("signoff/seam.toml", "cells", 4, COMMAND)


def test_flop_clock_is_one_shared_port_off_the_chain():
    text, directions, width, instances = netlist("flop.toml", repeat=2)
    flops = [name for name, (cell, _) in instances.items() if cell == "case_dff"]
    assert flops == ["stage_2_case_dff", "stage_4_case_dff"]
    assert list(directions).count("clock") == 1
    assert directions["clock"] == "input"
    for name in flops:
        pins = instances[name][1]
        assert pins["CLK"] == "clock"
        assert pins["D"].startswith("chain")
        assert pins["Q_N"] == f"out_{name}_q_n"
        assert directions[pins["Q_N"]] == "output"
    assert instances["stage_4_case_dff"][1]["Q"] == "chain_out"
    assert chain_order(instances) == list(instances)
    assert all(net != "clock" for _, pins in instances.values()
               for pin, net in pins.items() if pin != "CLK")
    assert len(re.findall(r"\(clock\)", text)) == 2


def test_scan_flop_keeps_d_on_the_chain_and_scan_pins_on_side_ports():
    text, directions, width, instances = netlist("with_scan_flop.toml", cells=ROOT / "cells")
    flops = [name for name, (cell, _) in instances.items() if cell == "seam_sdff_1"]
    assert flops == [f"stage_{index}_seam_sdff_1" for index in (4, 8, 12, 16)]
    assert list(directions)[0] == "clock"
    for name in flops:
        pins = instances[name][1]
        assert pins["CLK"] == "clock"
        assert pins["D"].startswith("chain")
        assert pins["SCD"] == f"side_{name}_scd" and pins["SCE"] == f"side_{name}_sce"
    assert instances["stage_16_seam_sdff_1"][1]["Q"] == "chain_out"
    assert chain_order(instances) == list(instances)
    libcheck.validate(text, [libcheck.describe(cell, ROOT / "cells")
                             for cell in ("seam_inv_1", "seam_nand2_1", "seam_mux2_1", "seam_sdff_1")])


def test_same_input_same_bytes(tmp_path):
    out, runs = tmp_path / "libcheck.v", []
    for _ in range(2):
        assert libcheck.main(["--config", str(LISTS / "flop.toml"), "--cells", str(CELLS),
                              "--out", str(out)]) == 0
        runs.append(out.read_bytes())
    assert runs[0] == runs[1]
    assert runs[0].endswith(b"endmodule\n")


def test_header_names_every_option(tmp_path):
    out = tmp_path / "libcheck.v"
    assert libcheck.main(["--config", str(LISTS / "one.toml"), "--cells", str(CELLS), "--out", str(out)]) == 0
    made = [line for line in out.read_text().splitlines() if line.startswith("// Made by")]
    assert made == [f"// Made by python -m seam.blocks.libcheck --config {LISTS / 'one.toml'} --cells {CELLS} "
                    f"--repeat 4 --out {out}"]


# ----------------------------------------------------------------------------
# Repeat count
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("repeat", [0, -1, True, 2.0, "4"])
def test_repeat_must_be_a_positive_whole_number(repeat):
    with pytest.raises(LibcheckError, match="repeat .* is not a positive whole number"):
        libcheck.generate(LISTS / "one.toml", CELLS, repeat)


def test_repeat_zero_fails_from_the_command_line(tmp_path, capsys):
    out = tmp_path / "libcheck.v"
    assert libcheck.main(["--config", str(LISTS / "one.toml"), "--cells", str(CELLS),
                          "--repeat", "0", "--out", str(out)]) == 1
    assert "repeat 0" in capsys.readouterr().err
    assert not out.exists()


# ----------------------------------------------------------------------------
# Garbled cell lists
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, says", [
    ("not_toml.toml",       "not TOML"),
    ("no_library.toml",     "no [library] table"),
    ("cells_absent.toml",   "cells is not a non-empty list"),
    ("cells_string.toml",   "cells is not a non-empty list"),
    ("cells_empty.toml",    "cells is not a non-empty list"),
    ("cells_number.toml",   "entry 2 (2) is not a string"),
    ("duplicate.toml",      "names case_inv twice"),
    ("not_identifier.toml", "entry 2 ('case-nand2') is not a Verilog identifier"),
    ("keyword.toml",        "entry 1 ('module') is not a Verilog identifier"),
    ("block_name.toml",     "takes the block's own name libcheck"),
    ("absent.toml",         "file not found"),
])
def test_garbled_list_names_file_and_fault(name, says):
    with pytest.raises(LibcheckError) as caught:
        libcheck.generate(LISTS / name, CELLS, 4)
    assert str(caught.value).startswith(str(LISTS / name) + ":")
    assert says in str(caught.value)


def test_garbled_list_fails_from_the_command_line(tmp_path, capsys):
    out = tmp_path / "libcheck.v"
    assert libcheck.main(["--config", str(LISTS / "duplicate.toml"), "--cells", str(CELLS),
                          "--out", str(out)]) == 1
    assert "duplicate.toml" in capsys.readouterr().err
    assert not out.exists()


# ----------------------------------------------------------------------------
# Function files
# ----------------------------------------------------------------------------
def test_cell_without_function_file_is_named():
    path = CELLS / "case_absent" / "cell.toml"
    with pytest.raises(LibcheckError, match=f"cell case_absent: function file {re.escape(str(path))} not found"):
        libcheck.generate(LISTS / "missing_cell.toml", CELLS, 4)


def test_cells_folder_is_an_argument():
    with pytest.raises(LibcheckError, match="cell case_nand2: function file .*cell.toml not found"):
        libcheck.generate(LISTS / "one.toml", ROOT / "cells", 4)


@pytest.mark.parametrize("cell, says", [
    ("case_garbled",       "is not TOML"),
    ("case_no_inputs",     "has no inputs list"),
    ("case_no_outputs",    "has no [outputs] table"),
    ("case_clock_unknown", "gives clock 'CK', which is not one of its inputs"),
    ("case_clock_only",    "has no data input besides its clock CLK"),
    ("case_bad_pin",       "names pin 'B-1', which is not a Verilog identifier"),
    ("case_pin_case",      "names pin A more than once"),
])
def test_faulty_function_file_names_cell_and_path(cell, says):
    with pytest.raises(LibcheckError) as caught:
        libcheck.describe(cell, CELLS)
    assert str(caught.value).startswith(f"cell {cell}: {CELLS / cell / 'cell.toml'} ")
    assert says in str(caught.value)


def test_clock_listed_first_leaves_the_data_input_on_the_chain():
    flop = libcheck.describe("case_dff", CELLS)
    assert flop.clock == "CLK"
    assert flop.data_input == "D"
    assert flop.outputs == ("Q", "Q_N")


# ----------------------------------------------------------------------------
# Check of the written netlist
# ----------------------------------------------------------------------------
@pytest.fixture
def written():
    cells = [libcheck.describe(name, CELLS) for name in ("case_inv", "case_dff")]
    return libcheck.generate(LISTS / "flop.toml", CELLS, 2), cells


def test_written_netlist_passes_its_check(written):
    text, cells = written
    libcheck.validate(text, cells)


@pytest.mark.parametrize("old, new, says", [
    ("        .D   (chain[1]),\n", "        .D   (chain[1]),\n        .D   (chain[1]),\n",
     "stage_2_case_dff: pin D connected 2 times"),
    ("        .Q_N (out_stage_2_case_dff_q_n)\n", "",
     "stage_2_case_dff: pin Q_N connected 0 times"),
    (".A (chain[2])", ".A (chain[9])", "stage_3_case_inv: pin A is on undeclared net chain[9]"),
    (".CLK (clock),\n        .D   (chain[1])", ".CK  (clock),\n        .D   (chain[1])",
     "stage_2_case_dff: case_dff has no pin CK"),
    (".Y (chain[3])", ".Y (chain[1])", "net chain[1] has 2 drivers"),
    ("    input  chain_in,\n", "    input  chain_in,\n    input  spare,\n", "net spare reaches no input"),
])
def test_check_catches_a_broken_netlist(written, old, new, says):
    text, cells = written
    assert text.count(old) == 1
    with pytest.raises(LibcheckError, match=re.escape(says)):
        libcheck.validate(text.replace(old, new), cells)


def test_check_catches_a_missing_cell(written):
    text, cells = written
    with pytest.raises(LibcheckError, match="cell case_nand2 has no instance"):
        libcheck.validate(text, cells + [libcheck.describe("case_nand2", CELLS)])


# ----------------------------------------------------------------------------
# Constraints of the block
# ----------------------------------------------------------------------------
SDC     = ROOT / "blocks/libcheck/libcheck.sdc"
LIBRARY = CASES / "libcheck_cells.lib"
PROBE   = """
read_liberty {library}
read_verilog {netlist}
link_design libcheck
read_sdc {sdc}
set clock [get_clocks clock]
set names {{}}
foreach source [get_property $clock sources] {{ lappend names [get_full_name $source] }}
puts "virtual [get_property $clock is_virtual]"
puts "sources $names"
puts "registers [llength [all_registers -clock clock]]"
puts "slack [get_property [find_timing_paths -to [get_ports chain_out]] slack]"
"""


def timed(tmp_path, name):
    """The clock and the output's slack that OpenSTA finds under the block's SDC."""
    netlist = tmp_path / "libcheck.v"
    netlist.write_text(libcheck.generate(LISTS / name, CELLS, 2))
    script = tmp_path / "probe.tcl"
    script.write_text(PROBE.format(library=LIBRARY, netlist=netlist, sdc=SDC))
    finished = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert finished.returncode == 0 and "Error" not in finished.stdout, finished.stdout + finished.stderr
    return dict(line.split(" ", 1) for line in finished.stdout.splitlines() if " " in line)


def test_flop_chain_is_clocked_from_its_clock_port(tmp_path):
    found = timed(tmp_path, "flop.toml")
    assert found["virtual"] == "0"
    assert found["sources"] == "clock"
    assert found["registers"] == "2"

    # The last flop launches chain_out: 100 ns of clock to Q, no stage after it.
    assert float(found["slack"]) == pytest.approx(400000 - 100)


def test_chain_without_a_flop_keeps_a_virtual_clock(tmp_path):
    found = timed(tmp_path, "one.toml")
    assert found["virtual"] == "1"
    assert found["sources"] == ""
    assert found["registers"] == "0"

    # Two NAND stages of 10 ns from chain_in.
    assert float(found["slack"]) == pytest.approx(400000 - 20)
