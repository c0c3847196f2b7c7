import dataclasses
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from merta import cells, netlist

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "block" / "inc8.v"
MODELS = ROOT / "verilog" / "hd"
CASES = ROOT / "tests" / "cases" / "inc8"
DOC = ROOT / "doc" / "block.rst"

TWIN = ROOT / "block" / "inc8_kit.v"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
KIT_LIBRARY = "sky130_fd_sc_hd"
# FUNCTIONAL selects the kit's models without specify blocks, whose min:typ:max delays Icarus warns about.
# UNIT_DELAY is only used by the kit's flops and latches, but an undefined macro is a warning too.
KIT_DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#1")

WIDTH = 8
VECTORS = 2 ** (WIDTH + 1)
SETTLE_NS = 10
# a hang guard only; a run of all vectors takes well under a second
RUN_LIMIT_S = 300

VECTOR_LINE = re.compile(r"VECTOR (\d+) ([01xz]) ([01xz]) ([01xz]{8})")
END_LINE = re.compile(r"END (\d+)")

BENCH = f"""\
module inc8_bench;
    reg  [7:0] a;
    reg        ci;
    wire [7:0] s;
    wire       co;
    integer vector;

    {{module}} dut (.A(a), .CI(ci), .S(s), .CO(co));

    initial begin
        for (vector = 0; vector < {VECTORS}; vector = vector + 1) begin
            {{{{ci, a}}}} = vector;
            #{SETTLE_NS} $display("VECTOR %0d %b %b %b", a, ci, co, s);
        end
        $display("END %0d", vector);
        $finish(0);
    end
endmodule
"""


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Mismatch:
    a: int
    ci: int
    got: str
    want: str


@dataclass(frozen=True)
class Result:
    vectors: int
    mismatches: tuple


def library_models(folder=MODELS):
    return sorted(folder.glob("*.v"))


def kit_folder(root=PDK_ROOT, pdk=PDK):
    return Path(root) / pdk / "libs.ref" / KIT_LIBRARY / "verilog"


def kit_models(root=PDK_ROOT, pdk=PDK):
    folder = kit_folder(root, pdk)
    return [folder / "primitives.v", folder / f"{KIT_LIBRARY}.v"]


# icarus run

def tool(name):
    found = shutil.which(name)
    if found is None:
        raise CheckError(f"{name} is not on PATH")
    return found


def run(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{Path(command[0]).name} did not finish within {RUN_LIMIT_S} s") from None
    if result.returncode:
        raise CheckError(f"{Path(command[0]).name} exited {result.returncode}:\n{result.stdout}{result.stderr}")
    return result


def simulate(design, models, folder, module="inc8", defines=()):
    """Every vector through Icarus; the printed table of vvp."""
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    sources = [Path(path) for path in models] + [Path(design)]
    for path in sources:
        if not path.is_file():
            raise CheckError(f"no such file: {path}")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "inc8_bench.v"
    bench.write_text(BENCH.format(module=module))
    # the netlist is read under default_nettype none, so that a misspelt net is an error and no new wire
    strict = folder / "nettype.v"
    strict.write_text("`default_nettype none\n")

    compiled = folder / "inc8_bench.vvp"
    command = [iverilog, "-g2012", "-s", "inc8_bench", "-o", str(compiled)]
    command += [f"-D{define}" for define in defines]
    command += [str(path.resolve()) for path in sources[:-1]]
    command += [str(strict), str(sources[-1].resolve()), str(bench)]
    result = run(command, folder)
    if (result.stdout + result.stderr).strip():
        raise CheckError(f"iverilog warned:\n{result.stdout}{result.stderr}")

    result = run([vvp, "-n", str(compiled)], folder)
    if result.stderr.strip():
        raise CheckError(f"vvp warned:\n{result.stderr}")
    return result.stdout


# compare

def expected(a, ci):
    total = a + ci
    return f"{total >> WIDTH:b}{total & (2 ** WIDTH - 1):0{WIDTH}b}"


def compare(table):
    """Mismatches of a printed table against A + CI; a short, doubled or unreadable table is an error."""
    seen = {}
    end = None
    for number, line in enumerate(table.splitlines(), 1):
        if not line.strip():
            continue
        if end is not None:
            raise CheckError(f"line {number} follows the END line: {line!r}")
        vector = VECTOR_LINE.fullmatch(line.strip())
        if vector:
            a, ci = int(vector.group(1)), int(vector.group(2))
            if a >= 2 ** WIDTH:
                raise CheckError(f"line {number}: A = {a} is out of range")
            if (a, ci) in seen:
                raise CheckError(f"line {number}: A = {a}, CI = {ci} is printed twice")
            seen[(a, ci)] = vector.group(3) + vector.group(4)
            continue
        finish = END_LINE.fullmatch(line.strip())
        if finish:
            end = int(finish.group(1))
            continue
        raise CheckError(f"line {number} cannot be read: {line!r}")

    if end is None:
        raise CheckError("the table has no END line")
    if end != VECTORS or len(seen) != VECTORS:
        raise CheckError(f"the table holds {len(seen)} vectors and ends at {end}, not {VECTORS}")

    mismatches = []
    for (a, ci), got in sorted(seen.items(), key=lambda item: (item[0][1], item[0][0])):
        want = expected(a, ci)
        if got != want:
            mismatches.append(Mismatch(a, ci, got, want))
    return Result(len(seen), tuple(mismatches))


def check(design, models, folder, module="inc8", defines=()):
    return compare(simulate(design, models, folder, module, defines))


def check_twin(design, folder, models=None):
    return check(design, kit_models() if models is None else models, folder, "inc8_kit", KIT_DEFINES)


def table_of(outputs):
    """A printed table from a function of (a, ci) to the nine output letters, CO first."""
    lines = []
    for vector in range(VECTORS):
        a, ci = vector % 2 ** WIDTH, vector // 2 ** WIDTH
        got = outputs(a, ci)
        lines.append(f"VECTOR {a} {ci} {got[0]} {got[1:]}")
    lines.append(f"END {VECTORS}")
    return "\n".join(lines) + "\n"


# gate-level check of the block

@pytest.mark.parametrize("library", ["hd", "12t"])
def test_every_vector_of_the_block_matches_a_plus_ci(tmp_path, library):
    result = check(BLOCK, library_models(ROOT / "verilog" / library), tmp_path)
    assert result.vectors == 512
    assert result.mismatches == ()


def test_exchanged_carry_fails_at_exactly_the_vectors_counted_by_hand(tmp_path):
    # and_c7 takes c1 in place of c3, so c7 = c1 p_4_3 A[5] A[6] = CI A[0] A[6:3] drops A[1] and A[2].
    # it can only be 1 where it should be 0, which is where CI, A[0] and A[6:3] are 1 and A[1] and A[2]
    # are not both 1: 3 states of A[2:1] times 2 of A[7]
    hand = {(a, 1) for a in range(256) if a & 0b01111001 == 0b01111001 and a & 0b110 != 0b110}
    assert len(hand) == 3 * 2

    result = check(CASES / "inc8_swapped_carry.v", library_models(), tmp_path)
    assert result.vectors == 512
    assert len(result.mismatches) == 6
    assert {(miss.a, miss.ci) for miss in result.mismatches} == hand
    # S[7] is wrong at all six, CO only where A[7] is 1
    assert all(miss.got[1] != miss.want[1] for miss in result.mismatches)
    assert sum(miss.got[0] != miss.want[0] for miss in result.mismatches) == 3


def test_exchanged_carry_case_differs_from_the_block_in_one_instance():
    block = BLOCK.read_text().splitlines()
    case = CASES.joinpath("inc8_swapped_carry.v").read_text().splitlines()
    assert case[0].startswith("// deliberate test case")
    changed = [(old, new) for old, new in zip(block, case[1:]) if old != new]
    assert len(case) == len(block) + 1
    assert changed == [("    AND4_X1 and_c7 (.A(c3), .B(p_4_3), .C(A[5]), .D(A[6]), .X(c7));",
                        "    AND4_X1 and_c7 (.A(c1), .B(p_4_3), .C(A[5]), .D(A[6]), .X(c7));")]


def test_ripple_netlist_passes_the_same_check(tmp_path):
    result = check(CASES / "inc8_ripple.v", library_models(), tmp_path)
    assert (result.vectors, result.mismatches) == (512, ())


def test_open_input_gives_x_at_every_vector(tmp_path):
    # an open G0 makes GEN2_X1's weighted sum x whatever the other inputs are
    result = check(CASES / "inc8_open_input.v", library_models(), tmp_path)
    assert len(result.mismatches) == 512
    assert all(miss.got[WIDTH - 5] == "x" for miss in result.mismatches)


def test_bench_drives_ci(tmp_path):
    result = check(CASES / "inc8_ignores_ci.v", library_models(), tmp_path)
    assert len(result.mismatches) == 256
    assert {miss.ci for miss in result.mismatches} == {1}


def test_bench_reads_co(tmp_path):
    result = check(CASES / "inc8_no_carry_out.v", library_models(), tmp_path)
    assert [(miss.a, miss.ci, miss.got, miss.want) for miss in result.mismatches] == [(255, 1, "000000000", "100000000")]


def test_cell_without_model_fails(tmp_path):
    with pytest.raises(CheckError, match="XOR2_X1"):
        check(CASES / "inc8_unknown_cell.v", library_models(), tmp_path)


def test_missing_model_file_fails(tmp_path):
    models = [path for path in library_models() if path.name != "GEN2_X1.v"] + [MODELS / "GEN2_X1_missing.v"]
    with pytest.raises(CheckError, match="GEN2_X1_missing.v"):
        check(BLOCK, models, tmp_path)


def test_model_left_out_fails(tmp_path):
    models = [path for path in library_models() if path.name != "TIE.v"]
    with pytest.raises(CheckError, match="TIE"):
        check(BLOCK, models, tmp_path)


def test_truncated_netlist_fails(tmp_path):
    text = BLOCK.read_text()
    cut = tmp_path / "inc8_cut.v"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(CheckError, match="iverilog exited"):
        check(cut, library_models(), tmp_path / "run")


def test_undeclared_net_fails(tmp_path):
    text = BLOCK.read_text().replace(".G0(ci_buf), .X(c2)", ".G0(ci_buf_typo), .X(c2)")
    assert "ci_buf_typo" in text
    typo = tmp_path / "inc8_typo.v"
    typo.write_text(text)
    with pytest.raises(CheckError, match="ci_buf_typo"):
        check(typo, library_models(), tmp_path / "run")


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="iverilog is not on PATH"):
        check(BLOCK, library_models(), tmp_path)


def test_missing_vvp_fails(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "iverilog").symlink_to(shutil.which("iverilog"))
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(CheckError, match="vvp is not on PATH"):
        check(BLOCK, library_models(), tmp_path)


# the compare on its own

def test_compare_passes_a_correct_table():
    result = compare(table_of(expected))
    assert (result.vectors, result.mismatches) == (512, ())


@pytest.mark.parametrize("wrong", [(1, 0), (0, 1)])
def test_compare_keeps_a_and_ci_apart(wrong):
    # A = 1, CI = 0 and A = 0, CI = 1 both sum to 1, so only the vector tells them apart
    def outputs(a, ci):
        return "000000000" if (a, ci) == wrong else expected(a, ci)

    result = compare(table_of(outputs))
    assert [(miss.a, miss.ci, miss.want) for miss in result.mismatches] == [(*wrong, "000000001")]


@pytest.mark.parametrize("shift", [1, -1])
def test_compare_fails_a_sum_above_or_below(shift):
    def outputs(a, ci):
        total = a + ci + (shift if (a, ci) == (100, 1) else 0)
        return f"{total >> 8:b}{total & 255:08b}"

    result = compare(table_of(outputs))
    assert [(miss.a, miss.ci) for miss in result.mismatches] == [(100, 1)]


def test_compare_carry_out_at_255():
    assert expected(255, 1) == "100000000"
    assert expected(255, 0) == "011111111"

    def co_lost(a, ci):
        return "000000000" if (a, ci) == (255, 1) else expected(a, ci)

    def co_made(a, ci):
        return "111111111" if (a, ci) == (255, 0) else expected(a, ci)

    assert [(miss.a, miss.ci) for miss in compare(table_of(co_lost)).mismatches] == [(255, 1)]
    assert [(miss.a, miss.ci) for miss in compare(table_of(co_made)).mismatches] == [(255, 0)]


@pytest.mark.parametrize("letter", ["x", "z"])
def test_compare_fails_unknown_outputs(letter):
    def outputs(a, ci):
        want = expected(a, ci)
        return want[:4] + letter + want[5:] if a == 7 else want

    result = compare(table_of(outputs))
    assert len(result.mismatches) == 2
    assert all(letter in miss.got for miss in result.mismatches)


def test_compare_refuses_a_short_table():
    lines = table_of(expected).splitlines()
    with pytest.raises(CheckError, match="511 vectors"):
        compare("\n".join(lines[:100] + lines[101:]))


def test_compare_refuses_a_doubled_vector():
    lines = table_of(expected).splitlines()
    with pytest.raises(CheckError, match="printed twice"):
        compare("\n".join(lines[:100] + [lines[99]] + lines[101:]))


def test_compare_refuses_a_table_without_end():
    with pytest.raises(CheckError, match="no END"):
        compare("\n".join(table_of(expected).splitlines()[:-1]))


def test_compare_refuses_a_garbled_line():
    lines = table_of(expected).splitlines()
    lines[7] = lines[7].replace("VECTOR", "VECTRO")
    with pytest.raises(CheckError, match="line 8 cannot be read"):
        compare("\n".join(lines))


def test_compare_refuses_an_empty_table():
    with pytest.raises(CheckError, match="no END"):
        compare("")


# structure of the block

def block_structure():
    return netlist.analyse(BLOCK, library_models())


def test_block_uses_every_drawn_logic_cell_and_tie():
    structure = block_structure()
    drawn = {cell for cell, pins in structure.cells.items() if pins.outputs}
    assert drawn == {*cells.LOGIC_CELLS, "TIE"}
    assert set(structure.count()) == drawn


def test_block_cell_count_against_hand_count():
    # INV_X1: A[7:0] and the carries into bits 0 to 7; BUF_X2: ci and c3; MAJ3_X1: the group propagate p_4_3 and
    # eight !A[i] c[i]; GEN2_X1: the carries c1, c4 and CO and eight sums; GEN3_X1: the carries c2 and c5;
    # AND4_X1: the carries c3, c6 and c7
    assert block_structure().count() == {"INV_X1": 16, "BUF_X2": 2, "MAJ3_X1": 9, "GEN2_X1": 11, "GEN3_X1": 2,
                                         "AND4_X1": 3, "TIE": 1}


def test_block_is_a_lookahead_tree():
    # every cell on a path counts, a buffer too. Sklansky with two-input nodes over nine positions (CI and
    # A[7:0]) needs ceil(log2 9) = 4 logic cells to CO. the four-input nodes on AND4_X1 leave three
    # (and_c3, and_c7, gen_co), and buf_ci and buf_c3 add two. c4 to c7 lie four cells from CI (buf_ci,
    # and_c3, buf_c3 and their own), and each sum adds two cells to its carry; a ripple chain needs 8 to CO
    paths = {path.output: path.cells for path in block_structure().longest()}
    assert paths["CO"] == 3 + 2 == math.ceil(math.log2(WIDTH + 1)) + 1
    assert max(paths.values()) == 4 + 2

    ripple = {path.output: path.cells for path in netlist.analyse(CASES / "inc8_ripple.v", library_models()).longest()}
    assert ripple["CO"] == 8
    assert ripple["S[7]"] == 7 + 2


CARRIES = [f"c{bit}" for bit in range(1, WIDTH)] + ["CO"]


def carry_table(structure):
    """Each carry with its logic cell, that cell's inputs, any buffer after it and its level, as the doc lists them."""
    rows = []
    for carry in CARRIES:
        name, _ = structure.driver[carry]
        buffers = []
        while structure.instances[name].cell == "BUF_X2":
            buffers.insert(0, name)
            name, _ = structure.driver[structure.instances[name].net("A")]
        instance = structure.instances[name]
        if instance.cell == "GEN2_X1":
            assert structure.driver[instance.net("G1")][0] == "tie"
            inputs = [instance.net("P1"), instance.net("G0")]
        elif instance.cell == "GEN3_X1":
            assert structure.driver[instance.net("G2")][0] == structure.driver[instance.net("G1")][0] == "tie"
            inputs = [instance.net("P2"), instance.net("P1"), instance.net("G0")]
        else:
            assert instance.cell == "AND4_X1"
            inputs = [instance.net(pin) for pin in ("A", "B", "C", "D")]
        level = structure.level[structure.driver[carry][0]]
        rows.append([carry, f"{instance.cell} {name}", ", ".join(inputs), ", ".join(buffers), str(level)])
    return netlist.list_table(["Carry", "Cell", "Inputs", "Buffer", "Level"], rows)


def test_doc_tables_match_the_netlist():
    structure = block_structure()
    text = DOC.read_text()
    assert carry_table(structure) in text
    assert netlist.levels_table(structure) in text
    assert netlist.paths_table(structure) in text
    assert netlist.critical_text(structure) in text
    assert f"{len(structure.loads['lo'])} inputs" in text


# kit twin

KIT_TIE = (cells.KIT_PREFIX + "conb_1", {"HI": "HI", "LO": "LO"})
TWINS = {**cells.KIT_TWINS, "TIE": KIT_TIE}
# The kit has no GEN3_X1, so the twin takes each one as two GEN2_X1 twins in series. NAME_inner takes G1, P1 and
# G0 and drives X_inner, and NAME takes G2 and P2 on G1 and P1 and X_inner on G0.
SPLITS = {"GEN3_X1": ("GEN2_X1", {"G1": "G1", "P1": "P1", "G0": "G0"}, {"G2": "G1", "P2": "P1"})}
OWN_CELLS = [*TWINS, *SPLITS]


def split_block(block, splits=SPLITS):
    """(the block with each cell of splits as its two cells, the pins that no cell of a split takes)."""
    instances = []
    wires = list(block.wires)
    unplaced = []
    for instance in block.instances:
        if instance.cell not in splits:
            instances.append(instance)
            continue
        cell, inner_pins, outer_pins = splits[instance.cell]
        pins = dict(instance.pins)
        output = pins.get("X")
        inner = f"{output}_inner"
        wires.insert(wires.index(output) if output in wires else len(wires), inner)
        unplaced += [f"{instance.name}.{pin} has no kit pin" for pin in pins
                     if pin not in {*inner_pins, *outer_pins, "X"}]
        inner_side = [(own, pins[pin]) for pin, own in inner_pins.items() if pin in pins]
        outer_side = [(own, pins[pin]) for pin, own in outer_pins.items() if pin in pins]
        instances.append(netlist.Instance(cell, f"{instance.name}_inner", (*inner_side, ("X", inner)), instance.line))
        instances.append(netlist.Instance(cell, instance.name, (*outer_side, ("G0", inner), ("X", output)),
                                          instance.line))
    return dataclasses.replace(block, wires=tuple(wires), instances=tuple(instances)), unplaced


def twin_differences(block, twin, twins=TWINS):
    """Every place where a twin netlist is not the split block with each cell and pin mapped to the kit."""
    block, found = split_block(block)
    if twin.name != f"{block.name}_kit":
        found.append(f"module {twin.name}, expected {block.name}_kit")
    for part in ("ports", "inputs", "outputs", "wires"):
        if getattr(twin, part) != getattr(block, part):
            found.append(f"{part} differ")

    ours = {instance.name: instance for instance in block.instances}
    theirs = {instance.name: instance for instance in twin.instances}
    found += [f"{name} is missing" for name in ours if name not in theirs]
    found += [f"{name} is not in {block.name}" for name in theirs if name not in ours]
    for name, instance in ours.items():
        other = theirs.get(name)
        if other is None:
            continue
        if instance.cell not in twins:
            found.append(f"{name}: {instance.cell} has no kit twin")
            continue
        kit, pins = twins[instance.cell]
        if other.cell != kit:
            found.append(f"{name} is {other.cell}, expected {kit}")
            continue
        found += [f"{name}.{pin} has no kit pin" for pin, _ in instance.pins if pin not in pins]
        want = {pins[pin]: net for pin, net in instance.pins if pin in pins}
        got = dict(other.pins)
        for pin in sorted(set(want) | set(got)):
            if want.get(pin) != got.get(pin):
                found.append(f"{name}.{pin} is on {got.get(pin)}, expected {want.get(pin)}")
    return found


def twin_with(old, new):
    text = TWIN.read_text()
    assert text.count(old) == 1
    return netlist.parse(text.replace(old, new), "inc8_kit_edited.v")


def kit_pins():
    names = [define.split("=")[0] for define in KIT_DEFINES]
    return netlist.read_library(kit_folder() / f"{KIT_LIBRARY}.v", [kit for kit, _ in TWINS.values()], names)


def test_twin_is_the_block_with_each_cell_and_pin_mapped():
    block = netlist.read(BLOCK)
    twin = netlist.read(TWIN)
    assert twin_differences(block, twin) == []
    split, _ = split_block(block)
    assert [instance.name for instance in twin.instances] == [instance.name for instance in split.instances]
    ours = {instance.name for instance in block.instances}
    assert [instance.name for instance in twin.instances if instance.name not in ours] == ["gen_c2_inner",
                                                                                            "gen_c5_inner"]
    assert set(twin.wires) - set(block.wires) == {"c2_inner", "c5_inner"}


@pytest.mark.parametrize("old, new, difference", [
    ("module inc8_kit (", "module inc8 (", "module inc8, expected inc8_kit"),
    (".A1(A[0]), .A2(ci_buf), .B1(lo), .X(c1)", ".A1(ci_buf), .A2(A[0]), .B1(lo), .X(c1)",
     "gen_c1.A1 is on ci_buf, expected A[0]"),
    (".A1(A[0]), .A2(ci_buf), .B1(lo), .X(c1)", ".A1(ci_buf), .A2(A[0]), .B1(lo), .X(c1)",
     "gen_c1.A2 is on A[0], expected ci_buf"),
    # c1 is the same function as c2_inner, so only the netlists tell the two apart
    (".A1(A[1]), .A2(c2_inner)", ".A1(A[1]), .A2(c1)", "gen_c2.A2 is on c1, expected c2_inner"),
    (".A1(A[3]), .A2(c3), .B1(lo), .X(c5_inner)", ".A1(A[4]), .A2(c3), .B1(lo), .X(c5_inner)",
     "gen_c5_inner.A1 is on A[4], expected A[3]"),
    (".A1(A[4]), .A2(c5_inner), .B1(lo)", ".A1(A[4]), .A2(c5_inner), .B1(c5_inner)",
     "gen_c5.B1 is on c5_inner, expected lo"),
    ("sky130_fd_sc_hd__a21o_1 gen_c5_inner (", "sky130_fd_sc_hd__a21o_1 gen_c5_first (", "gen_c5_inner is missing"),
    ("c4, c5_inner, c5,", "c4, c5,", "wires differ"),
    (".A(CI), .X(ci_buf)", ".A(ci_buf), .X(CI)", "buf_ci.X is on CI, expected ci_buf"),
    (".A1(A[3]), .A2(c3_n), .B1(set3)", ".A1(A[3]), .A2(set3), .B1(c3_n)", "xor_s3.B1 is on c3_n, expected set3"),
    (".A(c3), .B(p_4_3)", ".A(c1), .B(p_4_3)", "and_c7.A is on c1, expected c3"),
    (".A(c3_and), .X(c3)", ".A(c3), .X(c3_and)", "buf_c3.X is on c3_and, expected c3"),
    ("sky130_fd_sc_hd__buf_2 buf_c3", "sky130_fd_sc_hd__buf_1 buf_c3",
     "buf_c3 is sky130_fd_sc_hd__buf_1, expected sky130_fd_sc_hd__buf_2"),
    ("sky130_fd_sc_hd__maj3_1 and_set0", "sky130_fd_sc_hd__and3_1 and_set0",
     "and_set0 is sky130_fd_sc_hd__and3_1, expected sky130_fd_sc_hd__maj3_1"),
    ("sky130_fd_sc_hd__inv_1 inv_c7 (", "sky130_fd_sc_hd__inv_1 inv_c7_kit (", "inv_c7 is missing"),
    ("sky130_fd_sc_hd__inv_1 inv_c7 (", "sky130_fd_sc_hd__inv_1 inv_c7_kit (", "inv_c7_kit is not in inc8"),
    (".A(c7), .Y(c7_n)", ".A(c7), .Y(c7_n), .VPWR(lo)", "inv_c7.VPWR is on lo, expected None"),
    (".HI(), .LO(lo)", ".HI(lo), .LO()", "tie.LO is on None, expected lo"),
    ("    wire lo;\n", "    wire lo, spare;\n", "wires differ"),
    ("    input        CI;\n", "    input  [1:0] CI;\n", "inputs differ"),
])
def test_twin_comparison_finds_each_change(old, new, difference):
    assert difference in twin_differences(netlist.read(BLOCK), twin_with(old, new))


def test_twin_comparison_fails_a_cell_without_a_twin():
    block = netlist.read(CASES / "inc8_unknown_cell.v")
    assert "xor_s0: XOR2_X1 has no kit twin" in twin_differences(block, netlist.read(TWIN))


@pytest.mark.parametrize("old, new, difference", [
    (".G0(c3), .X(c4)", ".G0(c3), .G2(lo), .X(c4)", "gen_c4.G2 has no kit pin"),
    (".G0(c3), .X(c5)", ".G0(c3), .D(lo), .X(c5)", "gen_c5.D has no kit pin"),
])
def test_twin_comparison_fails_a_pin_without_a_twin(old, new, difference):
    text = BLOCK.read_text()
    assert text.count(old) == 1
    assert difference in twin_differences(netlist.parse(text.replace(old, new)), netlist.read(TWIN))


def test_split_of_a_block_output():
    text = BLOCK.read_text().replace("GEN2_X1 gen_co (.G1(lo), .P1(A[7]), .G0(c7), .X(CO));",
                                     "GEN3_X1 gen_co (.G2(lo), .P2(A[7]), .G1(lo), .P1(A[6]), .G0(c7), .X(CO));")
    split, unplaced = split_block(netlist.parse(text))
    assert unplaced == [] and split.wires[-1] == "CO_inner"
    inner, outer = (next(instance for instance in split.instances if instance.name == name)
                    for name in ("gen_co_inner", "gen_co"))
    assert (inner.cell, dict(inner.pins)) == ("GEN2_X1", {"G1": "lo", "P1": "A[6]", "G0": "c7", "X": "CO_inner"})
    assert (outer.cell, dict(outer.pins)) == ("GEN2_X1", {"G1": "lo", "P1": "A[7]", "G0": "CO_inner", "X": "CO"})


def test_twin_has_the_levels_and_paths_of_the_split_block():
    split, _ = split_block(netlist.read(BLOCK))
    block = netlist.analyse(split, library_models())
    twin = netlist.analyse(TWIN, kit_pins())
    ours = {kit: cell for cell, (kit, _) in TWINS.items()}
    assert {ours[kit]: count for kit, count in twin.count().items()} == block.count()
    assert twin.level == block.level
    assert twin.longest() == block.longest()
    # critical() breaks a tie by the order of the cell's inputs, which a21o_1 lists as A1 (P1), A2 (G0), B1 (G1),
    # so at xor_s5 the twin follows G0 through inv_c5 where the split block follows G1 through and_set5
    path, twin_path = block.critical(), twin.critical()
    assert (len(twin_path), twin_path[0], twin_path[-1]) == (len(path), path[0], path[-1])
    assert twin_path[:6] == path[:6] and twin_path[-2:] == path[-2:]
    assert (path[6], twin_path[6]) == ("and_set5", "inv_c5")


def test_twin_is_one_cell_deeper_through_c2_and_c5():
    # gen_c2_inner and gen_c5_inner add a cell to every path through c2 or c5, and those carries reach S[2] and
    # S[5] only. buf_ci, gen_c2, and_set2 and xor_s2 to S[2] grow from four cells to five, and buf_ci, and_c3,
    # buf_c3, gen_c5, and_set5 and xor_s5 to S[5] from six to seven, one more than any path of the block
    block = {path.output: path.cells for path in block_structure().longest()}
    twin = {path.output: path.cells for path in netlist.analyse(TWIN, kit_pins()).longest()}
    assert {output: twin[output] - cells for output, cells in block.items() if twin[output] != cells} == \
        {"S[2]": 1, "S[5]": 1}
    assert (block["S[2]"], twin["S[2]"], block["S[5]"], twin["S[5]"]) == (4, 5, 6, 7)
    assert max(twin.values()) == max(block.values()) + 1


def test_twin_with_supply_pins_fails_the_structure():
    # the kit's models declare VPWR and the other supplies only under USE_POWER_PINS
    with pytest.raises(netlist.NetlistError, match="has no pin VPWR"):
        netlist.Structure(twin_with(".A(c7), .Y(c7_n)", ".A(c7), .Y(c7_n), .VPWR(lo)"), kit_pins())


def test_every_vector_of_the_twin_matches_a_plus_ci(tmp_path):
    result = check_twin(TWIN, tmp_path)
    assert (result.vectors, result.mismatches) == (512, ())


def test_twin_exchanged_carry_fails_where_the_block_case_does(tmp_path):
    block = check(CASES / "inc8_swapped_carry.v", library_models(), tmp_path / "block")
    twin = check_twin(CASES / "inc8_kit_swapped_carry.v", tmp_path / "twin")
    assert len(twin.mismatches) == 6
    assert twin.mismatches == block.mismatches


def test_twin_exchanged_carry_case_differs_from_the_twin_in_one_instance():
    twin = TWIN.read_text().splitlines()
    case = CASES.joinpath("inc8_kit_swapped_carry.v").read_text().splitlines()
    assert case[0].startswith("// deliberate test case")
    changed = [(old, new) for old, new in zip(twin, case[1:]) if old != new]
    assert len(case) == len(twin) + 1
    assert changed == [("    sky130_fd_sc_hd__and4_1 and_c7 (.A(c3), .B(p_4_3), .C(A[5]), .D(A[6]), .X(c7));",
                        "    sky130_fd_sc_hd__and4_1 and_c7 (.A(c1), .B(p_4_3), .C(A[5]), .D(A[6]), .X(c7));")]


@pytest.mark.parametrize("defines, warning", [((), "Choosing typ expression"), (("FUNCTIONAL",), "UNIT_DELAY")])
def test_kit_models_without_the_defines_fail(tmp_path, defines, warning):
    with pytest.raises(CheckError, match=warning):
        check(TWIN, kit_models(), tmp_path, "inc8_kit", defines)


def test_twin_on_a_missing_kit_fails(tmp_path):
    with pytest.raises(CheckError, match="nokit"):
        check_twin(TWIN, tmp_path, kit_models(pdk="nokit"))


def test_twin_cell_outside_the_kit_fails(tmp_path):
    text = TWIN.read_text().replace("sky130_fd_sc_hd__a21o_1 gen_c4", "sky130_fd_sc_hd__a21o_9 gen_c4")
    twin = tmp_path / "inc8_kit_unknown.v"
    twin.write_text(text)
    with pytest.raises(CheckError, match="sky130_fd_sc_hd__a21o_9"):
        check_twin(twin, tmp_path / "run")


def test_twin_on_the_merta_models_fails(tmp_path):
    with pytest.raises(CheckError, match="sky130_fd_sc_hd__"):
        check(TWIN, library_models(), tmp_path, "inc8_kit")


# kit cells in the doc

MERTA_LEF = {"merta_hd": ROOT / "lef" / "merta_hd.lef", "merta_12t": ROOT / "lef" / "merta_12t.lef"}
SITE_WIDTHS = {"unithd": 0.46, "merta12t": 0.46}
KIT_NAMES = [kit for kit, _ in TWINS.values()]


def kit_lef(root=PDK_ROOT, pdk=PDK):
    return Path(root) / pdk / "libs.ref" / KIT_LIBRARY / "lef" / f"{KIT_LIBRARY}.lef"


def macro_sites(path, names):
    """{macro: sites} of the named macros of a LEF, from the width of the SIZE and of the SITE."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for name, body in re.findall(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.M | re.S):
        if name not in names:
            continue
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+[\d.]+\s*;", body, re.M)
        site = re.search(r"^\s*SITE\s+(\S+)\s*;", body, re.M)
        if not size or not site or site.group(1) not in SITE_WIDTHS:
            raise CheckError(f"{path}: MACRO {name} has no SIZE or no known SITE")
        sites = float(size.group(1)) / SITE_WIDTHS[site.group(1)]
        if abs(sites - round(sites)) > 1e-6:
            raise CheckError(f"{path}: MACRO {name} is not a whole number of sites wide")
        found[name] = round(sites)
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"{path} has no MACRO {', '.join(missing)}")
    return found


def mapped_pins(pins):
    return ", ".join(f"{pin} → {kit_pin}" for pin, kit_pin in pins.items())


def kit_table(kit=None):
    """The doc's table of kit cells, each cell split in two placed after the cell that its halves become."""
    kit = macro_sites(kit_lef(), KIT_NAMES) if kit is None else kit
    ours = {library: macro_sites(path, OWN_CELLS) for library, path in MERTA_LEF.items()}
    rows = []
    for cell, (twin, pins) in TWINS.items():
        rows.append([cell, twin.removeprefix(cells.KIT_PREFIX), mapped_pins(pins),
                     str(ours["merta_hd"][cell]), str(ours["merta_12t"][cell]), str(kit[twin])])
        for split, (half, inner_pins, outer_pins) in SPLITS.items():
            if half != cell:
                continue
            outer = {pin: pins[own] for pin, own in outer_pins.items()}
            inner = {pin: pins[own] for pin, own in inner_pins.items()}
            rows.append([split, f"two {twin.removeprefix(cells.KIT_PREFIX)} in series",
                         f"{mapped_pins(outer)} of the outer, {mapped_pins(inner)} of the inner",
                         str(ours["merta_hd"][split]), str(ours["merta_12t"][split]), str(2 * kit[twin])])
    return netlist.list_table(["Cell", "Kit cell", "Pins", "merta_hd sites", "merta_12t sites", "Kit sites"], rows)


def block_sites(structure, sites):
    return sum(sites[cell] * count for cell, count in structure.count().items())


def test_doc_kit_table_matches_the_lefs():
    text = DOC.read_text()
    assert kit_table() in text
    twin = netlist.analyse(TWIN, kit_pins())
    sites = (block_sites(twin, macro_sites(kit_lef(), KIT_NAMES)),
             block_sites(block_structure(), macro_sites(MERTA_LEF["merta_hd"], OWN_CELLS)))
    assert f"{sites[0]} unithd sites" in text and f"{sites[1]} for inc8" in text


def test_site_count_against_hand_count():
    # 16 inverters of 3 sites, 9 maj3_1 of 8, 15 a21o_1 of 6 (two for each GEN3_X1), 3 and4_1 of 7, 2 buf_2 of 4
    # and conb_1 of 3; inc8 has INV_X1 at 3, BUF_X2 at 8, MAJ3_X1 at 27, GEN2_X1 at 15, GEN3_X1 at 19, AND4_X1 at
    # 10 and TIE at 3
    twin = netlist.analyse(TWIN, kit_pins())
    assert block_sites(twin, macro_sites(kit_lef(), KIT_NAMES)) == 16 * 3 + 9 * 8 + 15 * 6 + 3 * 7 + 2 * 4 + 3 == 242
    assert block_sites(block_structure(), macro_sites(MERTA_LEF["merta_hd"], OWN_CELLS)) == \
        16 * 3 + 2 * 8 + 9 * 27 + 11 * 15 + 2 * 19 + 3 * 10 + 3 == 543


def test_kit_table_fails_a_missing_or_garbled_lef(tmp_path):
    with pytest.raises(CheckError, match="cannot read"):
        macro_sites(kit_lef(pdk="nokit"), KIT_NAMES)
    garbled = tmp_path / "garbled.lef"
    garbled.write_text("MACRO sky130_fd_sc_hd__inv_1\n  SIZE 1.380 BY 2.720 ;\nEND sky130_fd_sc_hd__inv_1\n")
    with pytest.raises(CheckError, match="no SIZE or no known SITE"):
        macro_sites(garbled, ["sky130_fd_sc_hd__inv_1"])
    garbled.write_text("MACRO sky130_fd_sc_hd__inv_1\n  SIZE 1.400 BY 2.720 ;\n  SITE unithd ;\nEND sky130_fd_sc_hd__inv_1\n")
    with pytest.raises(CheckError, match="whole number of sites"):
        macro_sites(garbled, ["sky130_fd_sc_hd__inv_1"])
    with pytest.raises(CheckError, match="no MACRO sky130_fd_sc_hd__a21o_1"):
        macro_sites(garbled, ["sky130_fd_sc_hd__a21o_1"])
    with pytest.raises(KeyError):
        kit_table({"sky130_fd_sc_hd__inv_1": 3})
