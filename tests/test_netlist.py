import os
from pathlib import Path

import pytest

from merta import netlist

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "block" / "inc8.v"
MODELS = ROOT / "verilog" / "hd"
CASES = ROOT / "tests" / "cases" / "inc8"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_MODELS = PDK_ROOT / os.environ.get("PDK", "sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "verilog" / "sky130_fd_sc_hd.v"
KIT_CELLS = [f"sky130_fd_sc_hd__{cell}" for cell in ("inv_1", "maj3_1", "a21o_1", "conb_1")]


def models():
    return netlist.read_models(sorted(MODELS.glob("*.v")))


def block_with(old, new):
    text = BLOCK.read_text()
    assert old in text
    return netlist.parse(text.replace(old, new, 1), "inc8_edited.v")


# reader

def test_reads_the_block():
    module = netlist.read(BLOCK)
    assert module.name == "inc8"
    assert module.ports == ("A", "CI", "S", "CO")
    assert module.inputs == tuple(f"A[{bit}]" for bit in range(7, -1, -1)) + ("CI",)
    assert module.outputs == tuple(f"S[{bit}]" for bit in range(7, -1, -1)) + ("CO",)
    and_c7 = next(instance for instance in module.instances if instance.name == "and_c7")
    assert (and_c7.cell, and_c7.pins) == ("AND4_X1", (("A", "c3"), ("B", "p_4_3"), ("C", "A[5]"), ("D", "A[6]"),
                                                     ("X", "c7")))
    tie = next(instance for instance in module.instances if instance.cell == "TIE")
    assert tie.net("HI") is None and tie.net("LO") == "lo"


def test_reads_escaped_names_and_directives():
    module = netlist.parse("`timescale 1ns / 1ps\nmodule m (a, y);\n input a;\n output y;\n"
                           " INV_X1 \\u1/inv  (.A(a), .Y(y));\nendmodule\n")
    assert module.instances[0].name == "u1/inv"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="cannot read"):
        netlist.read(tmp_path / "inc8.v")


@pytest.mark.parametrize("text, message", [
    ("", "holds no module"),
    ("module m (a);\n input a;\n", "no endmodule"),
    ("module m (a);\n input a;\n assign b = a;\nendmodule\n", "'assign' has no place"),
    ("module m (a, y);\n input a;\n output y;\n INV_X1 u (a, y);\nendmodule\n", "by name"),
    ("module m (a);\n input a;\nendmodule\nmodule n ();\nendmodule\n", "one module a netlist"),
    ("`define X 1\nmodule m ();\nendmodule\n", "directive `define"),
    ("module m (a);\n input a;\n wire a;\nendmodule\n", "declared twice"),
    ("module m (a, y);\n input a;\nendmodule\n", "port y of m has no direction"),
    ("module m (a);\n input a, b;\nendmodule\n", "b is declared as a port"),
    ("module m (a);\n input a;\n INV_X1 u (.A(a), .A(a));\nendmodule\n", "connects A twice"),
    ("module m (a);\n input a;\n INV_X1 u (.A(a));\n INV_X1 u (.A(a));\nendmodule\n", "u is used twice"),
    ("module m (a);\n input a; /* open\nendmodule\n", "comment is not closed"),
    ("module m (a);\n input a;\n INV_X1 u (.A(1'b0));\nendmodule\n", "cannot read"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.parse(text)


# models

def test_model_pins_leave_out_the_supplies():
    cells = models()
    assert cells["GEN2_X1"] == netlist.Pins(("G1", "P1", "G0"), ("X",))
    assert cells["GEN3_X1"] == netlist.Pins(("G2", "P2", "G1", "P1", "G0"), ("X",))
    assert cells["INV_X1"] == netlist.Pins(("A",), ("Y",))
    assert cells["TIE"] == netlist.Pins((), ("HI", "LO"))
    assert cells["TAP"] == netlist.Pins((), ())


def test_missing_model_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="cannot read cell model"):
        netlist.read_models([MODELS / "INV_X1.v", tmp_path / "MAJ3_X1.v"])


def test_model_with_open_ifdef_fails():
    text = (MODELS / "INV_X1.v").read_text()
    with pytest.raises(netlist.NetlistError, match="not closed"):
        netlist.model_pins(text.replace("`endif", "", 1))


def test_model_read_twice_fails():
    with pytest.raises(netlist.NetlistError, match="two models"):
        netlist.read_models([MODELS / "INV_X1.v", MODELS / "INV_X1.v"])


# kit library

def test_kit_library_pins_against_the_kit_models():
    # the pins as the functional models of sky130_fd_sc_hd.v declare them, in their order
    pins = netlist.read_library(KIT_MODELS, KIT_CELLS, ("FUNCTIONAL",))
    assert pins == {
        "sky130_fd_sc_hd__inv_1": netlist.Pins(("A",), ("Y",)),
        "sky130_fd_sc_hd__maj3_1": netlist.Pins(("A", "B", "C"), ("X",)),
        "sky130_fd_sc_hd__a21o_1": netlist.Pins(("A1", "A2", "B1"), ("X",)),
        "sky130_fd_sc_hd__conb_1": netlist.Pins((), ("HI", "LO")),
    }
    assert netlist.read_library(KIT_MODELS, KIT_CELLS) == pins


def test_kit_library_with_power_pins():
    pins = netlist.read_library(KIT_MODELS, ["sky130_fd_sc_hd__inv_1"], ("FUNCTIONAL", "USE_POWER_PINS"))
    assert pins["sky130_fd_sc_hd__inv_1"] == netlist.Pins(("A", "VPWR", "VGND", "VPB", "VNB"), ("Y",))


LIBRARY = """\
`ifdef FUNCTIONAL
module cell_a (Y, A);
    output Y;
    input  A;
endmodule
`else
module cell_a (Y, B);
    output Y;
    input  B;
endmodule
`endif
`ifndef FUNCTIONAL
module cell_b (Y, C);
    output Y;
    input  C;
endmodule
`endif
"""


@pytest.mark.parametrize("defines, a_input, has_b", [(("FUNCTIONAL",), "A", False), ((), "B", True)])
def test_library_defines_pick_the_branch(defines, a_input, has_b):
    assert netlist.library_pins(LIBRARY, ["cell_a"], defines=defines)["cell_a"] == netlist.Pins((a_input,), ("Y",))
    if has_b:
        assert netlist.library_pins(LIBRARY, ["cell_b"], defines=defines)["cell_b"] == netlist.Pins(("C",), ("Y",))
    else:
        with pytest.raises(netlist.NetlistError, match="no model of cell_b"):
            netlist.library_pins(LIBRARY, ["cell_b"], defines=defines)


@pytest.mark.parametrize("text, message", [
    (LIBRARY + "module cell_a (Y, A);\n    output Y;\n    input  A;\nendmodule\n", "cell_a has two models"),
    (LIBRARY.replace("`else", "`elsif USE_POWER_PINS"), "`elsif is not supported"),
    (LIBRARY.replace("`ifdef FUNCTIONAL", "`ifdef"), "`ifdef names no macro"),
    (LIBRARY.rsplit("`endif", 1)[0], "`ifdef is not closed"),
    (LIBRARY.replace("input  A;", "input  [1:0] A;"), "bus pins"),
])
def test_garbled_library_fails(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.library_pins(text, ["cell_a", "cell_b"], defines=("FUNCTIONAL",))


def test_kit_library_without_the_cell_fails():
    with pytest.raises(netlist.NetlistError, match="no model of sky130_fd_sc_hd__a21o_9"):
        netlist.read_library(KIT_MODELS, ["sky130_fd_sc_hd__a21o_1", "sky130_fd_sc_hd__a21o_9"], ("FUNCTIONAL",))


def test_missing_kit_library_fails():
    with pytest.raises(netlist.NetlistError, match="cannot read cell library .*nokit"):
        netlist.read_library(PDK_ROOT / "nokit" / "sky130_fd_sc_hd.v", KIT_CELLS)


# structure

@pytest.mark.parametrize("old, new, message", [
    ("MAJ3_X1 and_set0", "XOR2_X1 and_set0", "XOR2_X1 of and_set0 has no model"),
    (".C(lo), .X(p_4_3)", ".D(lo), .X(p_4_3)", "MAJ3_X1 has no pin D"),
    (".G0(ci_buf), .X(c2)", ".G0(ci_buf_typo), .X(c2)", "net ci_buf_typo at gen_c2.G0 is not declared"),
    (".G0(ci_buf), .X(c2)", ".G0(), .X(c2)", "input G0 of gen_c2 is open"),
    (".G0(ci_buf), .X(c2)", ".X(c2)", "input G0 of gen_c2 is open"),
    (".G2(lo), .P2(A[1])", ".P2(A[1])", "input G2 of gen_c2 is open"),
    (".P1(A[3]), .G0(c3), .X(c5)", ".P1(A[3]), .G0(c3), .P0(lo), .X(c5)", "GEN3_X1 has no pin P0"),
    (".Y(a0_n)", ".Y(a1_n)", "net a1_n is driven by"),
    (".Y(a0_n)", ".Y(CI)", "net CI is driven by inv_a0 and an input of the module"),
    (".Y(a0_n)", ".Y()", "net a0_n at and_set0.A is not driven"),
    (".X(S[7])", ".X()", "output S\\[7\\] is not driven"),
    (".G0(ci_buf), .X(c2)", ".G0(c2), .X(c2)", "loop through gen_c2 -> gen_c2"),
    (".G0(ci_n), .X(S[0])", ".G0(ci_n), .X(S[9])", "net S\\[9\\] at xor_s0.X is not declared"),
])
def test_broken_structure_fails(old, new, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.Structure(block_with(old, new), models())


def test_longer_loop_is_named():
    # c3 from c4 through buf_c3, and c4 from c3
    module = block_with(".A(ci_buf), .B(A[0])", ".A(c4), .B(A[0])")
    with pytest.raises(netlist.NetlistError, match="loop through and_c3 -> gen_c4 -> buf_c3 -> and_c3"):
        netlist.Structure(module, models())


@pytest.mark.parametrize("case, deeper, shallower", [
    ("paths_y_deeper.v", ("Y", 3, ("A",)), ("Z", 2, ("B",))),
    ("paths_z_deeper.v", ("Z", 3, ("B",)), ("Y", 2, ("A",))),
])
def test_longest_paths_in_both_orders(case, deeper, shallower):
    structure = netlist.analyse(CASES / case, sorted(MODELS.glob("*.v")))
    found = {path.output: (path.output, path.cells, path.starts) for path in structure.longest()}
    assert found[deeper[0]] == deeper
    assert found[shallower[0]] == shallower
    assert structure.level[f"gen_{deeper[0].lower()}"] == 3
    assert structure.level[f"gen_{shallower[0].lower()}"] == 2
    first = "A" if deeper[0] == "Y" else "B"
    assert structure.critical()[0] == first
    assert structure.critical()[-1] == deeper[0]
    assert len(structure.critical()) == 3 + 2


def test_levels_count_taps_out_and_ties_at_zero():
    text = ("module m (a, y);\n input a;\n output y;\n wire lo;\n TIE tie (.HI(), .LO(lo));\n TAP tap ();\n"
            " MAJ3_X1 u (.A(a), .B(a), .C(lo), .X(y));\nendmodule\n")
    structure = netlist.Structure(netlist.parse(text), models())
    assert structure.levels() == {0: {"TIE": 1}, 1: {"MAJ3_X1": 1}}
    assert structure.count() == {"TIE": 1, "TAP": 1, "MAJ3_X1": 1}
    assert [(path.output, path.cells, path.starts) for path in structure.longest()] == [("y", 1, ("a",))]


def test_unused_input_fails():
    text = "module m (a, b, y);\n input a, b;\n output y;\n INV_X1 u (.A(a), .Y(y));\nendmodule\n"
    with pytest.raises(netlist.NetlistError, match="input b drives nothing"):
        netlist.Structure(netlist.parse(text), models())


def test_output_from_a_constant_has_no_path():
    text = ("module m (a, y, z);\n input a;\n output y, z;\n TIE tie (.HI(y), .LO());\n"
            " INV_X1 u (.A(a), .Y(z));\nendmodule\n")
    structure = netlist.Structure(netlist.parse(text), models())
    assert [(path.output, path.cells) for path in structure.longest()] == [("y", None), ("z", 1)]
    assert structure.critical() == ["a", "u", "z"]


def test_no_output_reached_from_an_input_fails():
    text = ("module m (a, y);\n input a;\n output y;\n TIE tie (.HI(y), .LO());\n"
            " INV_X1 u (.A(a), .Y());\nendmodule\n")
    with pytest.raises(netlist.NetlistError, match="no output is reached"):
        netlist.Structure(netlist.parse(text), models()).critical()


# report

@pytest.mark.parametrize("bits, text", [
    (("A[0]", "A[1]", "A[2]", "CI"), "A[2:0], CI"),
    (("A[6]", "A[5]", "A[4]", "CI"), "A[6:4], CI"),
    (("A[0]", "A[2]", "A[3]"), "A[0], A[3:2]"),
    (("CI", "A[1]"), "CI, A[1]"),
])
def test_bus_runs(bits, text):
    assert netlist.bus_runs(bits) == text


def test_command_line_prints_the_tables(capsys):
    assert netlist.main([str(BLOCK), "--models", str(MODELS)]) == 0
    printed = capsys.readouterr().out
    assert printed.startswith(".. list-table::")
    # buf_ci, and_c3, buf_c3 and gen_c4 to c4, then and_set4 and xor_s4 to S[4]
    assert "6 cells: CI → buf_ci → and_c3 → buf_c3 → gen_c4 → and_set4 → xor_s4 → S[4]" in printed


def test_command_line_fails_without_models(tmp_path, capsys):
    assert netlist.main([str(BLOCK), "--models", str(tmp_path)]) == 1
    assert "no cell model" in capsys.readouterr().err

