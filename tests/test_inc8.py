import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from merta import netlist

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "block" / "inc8.v"
MODELS = ROOT / "verilog" / "hd"
CASES = ROOT / "tests" / "cases" / "inc8"
DOC = ROOT / "doc" / "block.rst"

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

    inc8 dut (.A(a), .CI(ci), .S(s), .CO(co));

    initial begin
        for (vector = 0; vector < {VECTORS}; vector = vector + 1) begin
            {{ci, a}} = vector;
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


def simulate(design, models, folder):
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
    bench.write_text(BENCH)
    # the netlist is read under default_nettype none, so that a misspelt net is an error and no new wire
    strict = folder / "nettype.v"
    strict.write_text("`default_nettype none\n")

    compiled = folder / "inc8_bench.vvp"
    command = [iverilog, "-g2012", "-s", "inc8_bench", "-o", str(compiled)]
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


def check(design, models, folder):
    return compare(simulate(design, models, folder))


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
    # gen_c7 takes c1 in place of c3, so c7 drops A[1] and A[2]: wrong where CI, A[0] and A[6:3] are 1
    # and A[1] and A[2] are not both 1, which is 3 states of A[2:1] times 2 of A[7]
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
    assert changed == [("    GEN2_X1 gen_c7 (.G1(lo), .P1(p_6_3), .G0(c3), .X(c7));",
                        "    GEN2_X1 gen_c7 (.G1(lo), .P1(p_6_3), .G0(c1), .X(c7));")]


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
    text = BLOCK.read_text().replace(".G0(c1), .X(c2)", ".G0(c1_typo), .X(c2)")
    assert "c1_typo" in text
    typo = tmp_path / "inc8_typo.v"
    typo.write_text(text)
    with pytest.raises(CheckError, match="c1_typo"):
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
    assert drawn >= {"INV_X1", "MAJ3_X1", "GEN2_X1", "TIE"}
    assert set(structure.count()) == drawn


def test_block_cell_count_against_hand_count():
    # INV_X1: A[7:0] and the carries into bits 0 to 7; MAJ3_X1: five group propagates and eight
    # !A[i] c[i]; GEN2_X1: eight carries and eight sums
    assert block_structure().count() == {"INV_X1": 16, "MAJ3_X1": 13, "GEN2_X1": 16, "TIE": 1}


def test_block_is_a_lookahead_tree():
    # Sklansky over nine positions (CI and A[7:0]) needs ceil(log2 9) levels to CO, and each sum
    # adds two cells to the last carry below CO, which is on level 3; a ripple chain needs 8 to CO
    paths = {path.output: path.cells for path in block_structure().longest()}
    assert paths["CO"] == math.ceil(math.log2(WIDTH + 1)) == 4
    assert max(paths.values()) == 3 + 2

    ripple = {path.output: path.cells for path in netlist.analyse(CASES / "inc8_ripple.v", library_models()).longest()}
    assert ripple["CO"] == 8
    assert ripple["S[7]"] == 7 + 2


def carry_table(structure):
    """The carry cells (gen_*) with their inputs and levels, as the doc lists them."""
    rows = []
    for instance in structure.module.instances:
        if instance.name.startswith("gen_"):
            assert structure.driver[instance.net("G1")][0] == "tie"
            rows.append([instance.net("X"), instance.net("P1"), instance.net("G0"), str(structure.level[instance.name])])
    return netlist.list_table(["Carry", "P1", "G0", "Level"], rows)


def test_doc_tables_match_the_netlist():
    structure = block_structure()
    text = DOC.read_text()
    assert carry_table(structure) in text
    assert netlist.levels_table(structure) in text
    assert netlist.paths_table(structure) in text
    assert netlist.critical_text(structure) in text
    assert f"{len(structure.loads['lo'])} inputs" in text
