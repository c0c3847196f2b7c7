import re
import shutil
import subprocess
from pathlib import Path

import pytest

from merta import liberty, schematic, threshold, verilog
from merta.cells import SUPPLIES, tie_levels

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "verilog"
COMMITTED = ROOT / "verilog" / "hd"
LIBERTY = ROOT / "lib" / "merta_hd__tt.lib"
CASE_LIBERTY = CASES / "small_tt.lib"
SETTLE_NS = 10

# small_tt.lib puts 0.1 ns a quarter of the way along index_1 (0 to 0.4 ns) and four INV_X1 inputs
# (0.01 pF) half way along index_2 (0 to 0.02 pF), so each delay is
# 0.75 (v11 + v12) / 2 + 0.25 (v21 + v22) / 2; MAJ3_X1's A also has a group with when, at 0.9 ns
HAND = {
    ("INV_X1", "A"): (0.06, 0.03),
    ("BUF_X2", "A"): (0.08, 0.05),
    ("MAJ3_X1", "A"): (0.14, 0.30),
    ("MAJ3_X1", "B"): (0.15, 0.31),
    ("MAJ3_X1", "C"): (0.09, 0.12),
    ("GEN2_X1", "G1"): (0.07, 0.25),
    ("GEN2_X1", "P1"): (0.16, 0.10),
    ("GEN2_X1", "G0"): (0.17, 0.11),
    ("GEN3_X1", "G2"): (0.06, 0.26),
    ("GEN3_X1", "P2"): (0.18, 0.09),
    ("GEN3_X1", "G1"): (0.08, 0.27),
    ("GEN3_X1", "P1"): (0.19, 0.10),
    ("GEN3_X1", "G0"): (0.20, 0.11),
    ("AND4_X1", "A"): (0.12, 0.14),
    ("AND4_X1", "B"): (0.13, 0.15),
    ("AND4_X1", "C"): (0.14, 0.16),
    ("AND4_X1", "D"): (0.15, 0.17),
}

SPECIFY_LINE = re.compile(r"^\s*\((\w+) ([+-]?=>) (\w+)\) = \(([\d.]+), ([\d.]+)\);$", re.M)


class IcarusError(RuntimeError):
    pass


def tool(name):
    found = shutil.which(name)
    if found is None:
        raise IcarusError(f"{name} is not on PATH")
    return found


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode:
        raise IcarusError(f"{' '.join(map(str, command))} failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def expected_table(cell):
    if cell == "INV_X1":
        return (1, 0)
    if cell == "BUF_X2":
        return (0, 1)
    function = threshold.CELLS[cell].function
    return tuple(function.value(vector) for vector in range(threshold.vector_count(function.size)))


def levels(model, cell, folder, power_pins=False, powered=True):
    """Output letter of each input vector in Icarus, bit j of a vector driving input j."""
    inputs, output, _ = verilog.function_of(cell)
    connections = [f".{pin}(vector[{position}])" for position, pin in enumerate(inputs)] + [f".{output}(out)"]
    if power_pins:
        rails = dict(verilog.SUPPLY_LEVELS, VPWR=int(powered))
        connections += [f".{port}(1'b{level})" for port, level in rails.items()]
    count = threshold.vector_count(len(inputs))
    bench = [
        "`timescale 1ns / 1ps",
        "module bench;",
        f"    reg [{len(inputs) - 1}:0] vector;",
        "    wire out;",
        f"    {cell} dut ({', '.join(connections)});",
        "    integer next;",
        "    initial begin",
        f"        for (next = 0; next < {count}; next = next + 1) begin",
        f"            vector = next; #{SETTLE_NS} $display(\"LEVEL %0d %b\", next, out);",
        "        end",
        "        $finish;",
        "    end",
        "endmodule",
    ]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.v").write_text("\n".join(bench) + "\n")
    defines = ["-DUSE_POWER_PINS"] if power_pins else []
    run([tool("iverilog"), "-g2012", "-gspecify", *defines, "-s", "bench", "-o", "bench.vvp", "bench.v", str(model)],
        folder)
    found = re.findall(r"^LEVEL (\d+) ([01xz])$", run([tool("vvp"), "-n", "bench.vvp"], folder), re.M)
    vectors = [int(vector) for vector, _ in found]
    if vectors != list(range(count)):
        raise IcarusError(f"the bench printed vectors {vectors}, not 0 to {count - 1}")
    return {int(vector): letter for vector, letter in found}


def mismatches(model, cell, folder, power_pins=False):
    seen = levels(model, cell, folder, power_pins)
    return [vector for vector, value in enumerate(expected_table(cell)) if seen[vector] != str(value)]


def port_order(model, cell, folder, power_pins):
    folder.mkdir(parents=True, exist_ok=True)
    defines = ["-DUSE_POWER_PINS"] if power_pins else []
    run([tool("iverilog"), "-g2012", *defines, "-s", cell, "-o", "ports.vvp", str(model)], folder)
    text = (folder / "ports.vvp").read_text()
    return [(name, direction.lower()) for _, direction, name in
            re.findall(r'\.port_info (\d+) /(\w+) 1 "(\w+)"', text)]


def specify_delays(text):
    return {(source, target): (sense, float(rise), float(fall))
            for source, sense, target, rise, fall in SPECIFY_LINE.findall(text)}


def generated(cells, liberty_path=CASE_LIBERTY):
    return verilog.generate(cells, liberty_path)


def committed(cell):
    return COMMITTED / f"{cell}.v"


# Icarus

def test_icarus_is_installed():
    for name in ("iverilog", "vvp"):
        assert shutil.which(name), f"{name} is not on PATH; the function tests cannot run"


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(IcarusError, match="iverilog is not on PATH"):
        levels(CASES / "MAJ3_X1_weight.v", "MAJ3_X1", tmp_path)


# function

@pytest.mark.parametrize("power_pins", (False, True), ids=("supplies", "power_pins"))
@pytest.mark.parametrize("cell", verilog.LOGIC_CELLS)
def test_committed_model_equals_sign_form(tmp_path, cell, power_pins):
    assert mismatches(committed(cell), cell, tmp_path, power_pins) == []


@pytest.mark.parametrize("cell", verilog.LOGIC_CELLS)
def test_generated_model_equals_sign_form(tmp_path, cell):
    verilog.write(generated([cell]), tmp_path)
    assert mismatches(tmp_path / f"{cell}.v", cell, tmp_path / "run") == []


def test_expected_tables():
    assert expected_table("INV_X1") == (1, 0)
    # vector bits are A, B, C from bit 0; GEN2 is G1 + P1 G0 over G1, P1, G0
    assert expected_table("MAJ3_X1") == (0, 0, 0, 1, 0, 1, 1, 1)
    assert expected_table("GEN2_X1") == (0, 1, 0, 1, 0, 1, 1, 1)
    # GEN3 is G2 + P2 (G1 + P1 G0) over G2, P2, G1, P1, G0: 1 with G2, or with P2 and G1, or with P2, P1 and G0
    gen3 = expected_table("GEN3_X1")
    assert len(gen3) == 32 and sum(gen3) == 16 + 4 + 1
    assert (gen3[0b00001], gen3[0b00110], gen3[0b11010], gen3[0b11000], gen3[0b10010]) == (1, 1, 1, 0, 0)
    assert expected_table("BUF_X2") == (0, 1)
    # AND4 is 1 only with A, B, C and D all 1
    assert expected_table("AND4_X1") == (0,) * 15 + (1,)


def test_changed_weight_fails_the_comparison(tmp_path):
    # A alone reaches the threshold once its weight is 2
    assert mismatches(CASES / "MAJ3_X1_weight.v", "MAJ3_X1", tmp_path) == [0b001]


def test_unpowered_output_is_unknown(tmp_path):
    seen = levels(committed("MAJ3_X1"), "MAJ3_X1", tmp_path, power_pins=True, powered=False)
    assert set(seen.values()) == {"x"}


# ports

@pytest.mark.parametrize("cell", verilog.CELLS)
def test_ports_follow_the_schematic(tmp_path, cell):
    order = schematic.PORTS[cell]
    with_power = port_order(committed(cell), cell, tmp_path / "power", power_pins=True)
    without = port_order(committed(cell), cell, tmp_path / "plain", power_pins=False)
    assert [name for name, _ in with_power] == list(order)
    assert [name for name, _ in without] == [port for port in order if port not in SUPPLIES]
    outputs = [name for name, direction in with_power if direction == "output"]
    assert outputs == {"TAP": [], "FILL": [], "TIE": ["HI", "LO"]}.get(cell, [order[-1]])


# tie

def tie_outputs(model, folder, power_pins=False, powered=True):
    """Letter of each TIE output in Icarus."""
    connections = [".HI(high)", ".LO(low)"]
    if power_pins:
        rails = dict(verilog.SUPPLY_LEVELS, VPWR=int(powered))
        connections += [f".{port}(1'b{level})" for port, level in rails.items()]
    bench = ["`timescale 1ns / 1ps", "module bench;", "    wire high, low;",
             f"    TIE dut ({', '.join(connections)});",
             f"    initial begin #{SETTLE_NS} $display(\"LEVELS %b %b\", high, low); $finish; end", "endmodule"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.v").write_text("\n".join(bench) + "\n")
    defines = ["-DUSE_POWER_PINS"] if power_pins else []
    run([tool("iverilog"), "-g2012", *defines, "-s", "bench", "-o", "bench.vvp", "bench.v", str(model)], folder)
    found = re.findall(r"^LEVELS ([01xz]) ([01xz])$", run([tool("vvp"), "-n", "bench.vvp"], folder), re.M)
    if len(found) != 1:
        raise IcarusError(f"the bench printed {len(found)} LEVELS lines, not one")
    return dict(zip(("HI", "LO"), found[0]))


def tie_mismatches(model, folder, power_pins=False):
    seen = tie_outputs(model, folder, power_pins)
    return sorted(pin for pin, level in tie_levels("TIE").items() if seen[pin] != str(level))


@pytest.mark.parametrize("power_pins", (False, True), ids=("supplies", "power_pins"))
@pytest.mark.parametrize("folder", (COMMITTED, ROOT / "verilog" / "12t"), ids=("hd", "12t"))
def test_committed_tie_holds_its_levels(tmp_path, folder, power_pins):
    assert tie_mismatches(folder / "TIE.v", tmp_path, power_pins) == []


def test_unpowered_tie_is_unknown(tmp_path):
    assert tie_outputs(committed("TIE"), tmp_path, power_pins=True, powered=False) == {"HI": "x", "LO": "x"}


def test_swapped_tie_fails_the_comparison(tmp_path):
    assert tie_mismatches(CASES / "TIE_swapped.v", tmp_path) == ["HI", "LO"]


def test_tie_without_an_output_fails(tmp_path):
    with pytest.raises(IcarusError, match="failed"):
        tie_outputs(CASES / "TIE_no_lo.v", tmp_path)


def test_tie_needs_no_liberty():
    assert set(verilog.generate(["TIE"], ROOT / "nokit.lib")) == {"TIE"}


def test_tie_with_other_signals_is_refused(monkeypatch):
    monkeypatch.setitem(schematic.PORTS, "TIE", ("VGND", "VNB", "VPB", "VPWR", "LO", "HI"))
    with pytest.raises(verilog.VerilogError, match="not the tie outputs HI LO"):
        verilog.generate(["TIE"], CASE_LIBERTY)


# delays

def test_case_delays_match_the_hand_lookup():
    texts = generated(verilog.LOGIC_CELLS)
    for (cell, pin), (rise, fall) in HAND.items():
        sense, written_rise, written_fall = specify_delays(texts[cell])[pin, "Y" if cell == "INV_X1" else "X"]
        assert sense == ("-=>" if cell == "INV_X1" else "+=>")
        assert written_rise == pytest.approx(rise, abs=1e-4)
        assert written_fall == pytest.approx(fall, abs=1e-4)


@pytest.mark.parametrize("cell", verilog.LOGIC_CELLS)
def test_committed_delays_are_the_liberty_lookups(cell):
    library = liberty.read(LIBERTY)
    load = verilog.LOAD_INVERTERS * library.cells["INV_X1"].pins["A"].capacitance
    inputs, output, _ = verilog.function_of(cell)
    text = committed(cell).read_text()
    written = specify_delays(text)
    assert set(written) == {(pin, output) for pin in inputs}
    assert f"input slew 0.1 ns, load {load:.6g} pF (4 x INV_X1 A)" in text
    for pin in inputs:
        timing, = [timing for timing in library.cells[cell].pins[output].timings
                   if timing.related_pin == pin and not timing.when]
        _, rise, fall = written[pin, output]
        assert max(rise, fall) < SETTLE_NS
        assert rise == pytest.approx(timing.tables["cell_rise"].lookup(0.1, load), abs=5e-5)
        assert fall == pytest.approx(timing.tables["cell_fall"].lookup(0.1, load), abs=5e-5)


def test_committed_models_are_what_the_generator_writes():
    texts = verilog.generate(verilog.CELLS, LIBERTY, "lib/merta_hd__tt.lib")
    for cell, text in texts.items():
        assert committed(cell).read_text() == text, f"verilog/hd/{cell}.v is stale: run make verilog verilog-commit"


def test_make_writes_the_build_models():
    result = subprocess.run(["make", "-s", "verilog"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    for cell in verilog.CELLS:
        built = ROOT / "build" / "verilog" / "hd" / f"{cell}.v"
        assert built.read_text().startswith("// generated by make verilog")
        assert built.read_text() == committed(cell).read_text()


# bad Liberty

def case_text():
    return CASE_LIBERTY.read_text()


def refused(tmp_path, text, complaint):
    source = tmp_path / "case.lib"
    if text is not None:
        source.write_text(text)
    out = tmp_path / "out"
    assert verilog.main(["--liberty", str(source), "--out", str(out)]) == 1
    assert not out.exists() or not any(out.iterdir())
    with pytest.raises(verilog.VerilogError, match=complaint):
        verilog.generate(verilog.CELLS, source)


def test_missing_liberty_writes_nothing(tmp_path):
    refused(tmp_path, None, "cannot read the Liberty")


def test_truncated_liberty_writes_nothing(tmp_path):
    text = case_text()
    refused(tmp_path, text[:text.index('    cell ("GEN2_X1")')], "ends inside library")


def test_garbled_table_writes_nothing(tmp_path):
    refused(tmp_path, case_text().replace('"0.05, 0.09"', '"0.05, 0.0x9"', 1), "not a list of numbers")


def test_load_just_past_the_grid_writes_nothing(tmp_path):
    refused(tmp_path, case_text().replace('index_2("0.0, 0.02")', 'index_2("0.0, 0.0099")'), "outside the grid")


def test_load_just_inside_the_grid_is_read(tmp_path):
    source = tmp_path / "case.lib"
    source.write_text(case_text().replace('index_2("0.0, 0.02")', 'index_2("0.0, 0.0101")'))
    assert set(verilog.generate(verilog.CELLS, source)) == set(verilog.CELLS)


def test_missing_arc_writes_nothing(tmp_path):
    text = case_text()
    start = text.index('            timing () {\n                related_pin : "G0";')
    end = text.index("            }\n", text.index("cell_fall", start)) + len("            }\n")
    refused(tmp_path, text[:start] + text[end:], "0 timing groups of X from G0")


def test_sense_against_the_function_writes_nothing(tmp_path):
    text = case_text()
    at = text.index('related_pin : "C";')
    text = text[:at] + text[at:].replace("positive_unate", "negative_unate", 1)
    refused(tmp_path, text, "gives C to X as negative_unate")


def test_zero_delay_writes_nothing(tmp_path):
    refused(tmp_path, case_text().replace('values("0.01, 0.03", "0.05, 0.07")', 'values("0.0, 0.0", "0.0, 0.0")'),
            "cell_fall of Y from A is 0 ns")


def test_missing_load_capacitance_writes_nothing(tmp_path):
    refused(tmp_path, case_text().replace("capacitance : 0.0025;", ""), "INV_X1 pin A has no capacitance")


def test_missing_cell_writes_nothing(tmp_path):
    refused(tmp_path, case_text().replace('cell ("GEN2_X1")', 'cell ("nokit_GEN2")'), "no cell GEN2_X1")


# merta_12t

TWELVE = ROOT / "verilog" / "12t"
TWELVE_LIBERTY = ROOT / "lib" / "merta_12t__tt.lib"


def test_library_parameter_derives_its_files():
    hd, twelve = verilog.target("merta_hd"), verilog.target("merta_12t")
    assert (hd.liberty, hd.out, hd.command) == ("lib/merta_hd__tt.lib", "build/verilog/hd", verilog.COMMAND)
    assert (twelve.liberty, twelve.out) == ("lib/merta_12t__tt.lib", "build/verilog/12t")
    assert twelve.command == "make verilog-12t (python3 -m merta.verilog --library merta_12t)"


def test_a_library_not_in_the_table_writes_nothing(tmp_path):
    out = tmp_path / "out"
    assert verilog.main(["--library", "nokit", "--liberty", str(CASE_LIBERTY), "--out", str(out)]) == 1
    assert not out.exists()
    with pytest.raises(verilog.VerilogError, match="'nokit' is not in the rule table"):
        verilog.generate(verilog.CELLS, CASE_LIBERTY, library_name="nokit")


@pytest.mark.parametrize("library, source", [("merta_12t", LIBERTY), ("merta_hd", TWELVE_LIBERTY)],
                         ids=("hd_into_12t", "12t_into_hd"))
def test_a_liberty_of_the_other_library_writes_nothing(tmp_path, library, source):
    out = tmp_path / "out"
    assert verilog.main(["--library", library, "--liberty", str(source), "--out", str(out)]) == 1
    assert not out.exists()


def test_committed_12t_models_are_what_the_generator_writes():
    texts = verilog.generate(verilog.CELLS, TWELVE_LIBERTY, "lib/merta_12t__tt.lib", "merta_12t")
    for cell, text in texts.items():
        assert text.startswith("// generated by make verilog-12t (python3 -m merta.verilog --library merta_12t) "
                               "from lib/merta_12t__tt.lib")
        assert (TWELVE / f"{cell}.v").read_text() == text, \
            f"verilog/12t/{cell}.v is stale: run make verilog-12t verilog-12t-commit"


@pytest.mark.parametrize("cell", verilog.LOGIC_CELLS)
def test_committed_12t_model_equals_sign_form(tmp_path, cell):
    assert mismatches(TWELVE / f"{cell}.v", cell, tmp_path) == []


@pytest.mark.parametrize("cell", verilog.LOGIC_CELLS)
def test_committed_12t_delays_are_its_own_liberty_lookups(cell):
    library = liberty.read(TWELVE_LIBERTY)
    load = verilog.LOAD_INVERTERS * library.cells["INV_X1"].pins["A"].capacitance
    inputs, output, _ = verilog.function_of(cell)
    written = specify_delays((TWELVE / f"{cell}.v").read_text())
    assert set(written) == {(pin, output) for pin in inputs}
    for (pin, _), (_, rise, fall) in written.items():
        timing, = [timing for timing in library.cells[cell].pins[output].timings
                   if timing.related_pin == pin and not timing.when]
        assert rise == pytest.approx(timing.tables["cell_rise"].lookup(0.1, load), abs=5e-5)
        assert fall == pytest.approx(timing.tables["cell_fall"].lookup(0.1, load), abs=5e-5)


def test_make_writes_the_12t_build_models():
    result = subprocess.run(["make", "-s", "verilog-12t"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    for cell in verilog.CELLS:
        assert (ROOT / "build" / "verilog" / "12t" / f"{cell}.v").read_text() == (TWELVE / f"{cell}.v").read_text()


def test_library_name_must_be_the_library_or_start_with_it_and_an_underscore(tmp_path):
    assert set(generated(verilog.CELLS)) == set(verilog.CELLS)
    refused(tmp_path, case_text().replace('library ("merta_hd_case")', 'library ("merta_hdx_case")'),
            "library merta_hdx_case, not one of merta_hd")
