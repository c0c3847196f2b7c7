import importlib.util
import itertools
import json
import math
from fractions import Fraction
from pathlib import Path

import pytest

from merta.threshold import (
    CELLS,
    ThresholdError,
    ThresholdFunction,
    bearing_sets,
    least_realisations,
    load_bearing_table,
    truth_table,
    widest_window,
    window_of,
)

from horner import horner_first, horner_threshold_function

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "horner_bearing_sets.json"
DELTAS = [Fraction(1, 10**9), 0.25, Fraction(1, 3), 0.455, 0.5, 0.6, 1 - Fraction(1, 10**9)]
TINY = Fraction(1, 10**9)


def load_script():
    spec = importlib.util.spec_from_file_location("extract_bearing_sets", ROOT / "scripts" / "extract_bearing_sets.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# sign form

def test_sign_is_one_at_zero():
    function = ThresholdFunction.of({"a": 2, "b": 1}, 3)
    assert function.value(function.encode(["a", "b"])) == 1
    assert function.value(function.encode(["a"])) == 0
    assert ThresholdFunction.of({"a": 2, "b": 1}, 2).value(function.encode(["a"])) == 1


def test_cell_functions_match_their_logic():
    expected = {
        "MAJ3_X1": lambda x: x["A"] and x["B"] or x["A"] and x["C"] or x["B"] and x["C"],
        "GEN2_X1": lambda x: x["G1"] or x["P1"] and x["G0"],
        "GEN3_X1": lambda x: x["G2"] or x["P2"] and (x["G1"] or x["P1"] and x["G0"]),
        "AND4_X1": lambda x: x["A"] and x["B"] and x["C"] and x["D"],
    }
    assert set(expected) == set(CELLS)
    for name, predicate in expected.items():
        function = CELLS[name].function
        assert len(function.truth_table()) == 2 ** function.size
        assert function.truth_table() == truth_table(function.inputs, predicate), name


def test_function_refuses_bad_definitions():
    with pytest.raises(ThresholdError):
        ThresholdFunction.of({"a": -1, "b": 1}, 1)
    with pytest.raises(ThresholdError):
        ThresholdFunction(("a", "a"), (1, 1), 1)
    with pytest.raises(ThresholdError):
        ThresholdFunction(("a", "b"), (1,), 1)
    with pytest.raises(ThresholdError):
        ThresholdFunction.of({"a": True}, 1)
    with pytest.raises(ThresholdError):
        ThresholdFunction.of({"a": 1.0}, 1)
    with pytest.raises(ThresholdError):
        ThresholdFunction.of({}, 0)
    for threshold in (1.5, 2.0, Fraction(3, 2), True, False, "2"):
        with pytest.raises(ThresholdError, match="threshold"):
            ThresholdFunction(("a", "b"), (1, 1), threshold)
    for name in ("", 3, None, ("a",)):
        with pytest.raises(ThresholdError, match="input name"):
            ThresholdFunction((name, "b"), (1, 1), 1)
    assert ThresholdFunction.of({"a": 0, "b": 1}, 1).truth_table() == (0, 0, 1, 1)


def test_vector_range():
    function = CELLS["MAJ3_X1"].function
    assert function.value(7) == 1
    for vector in (-1, 8, True):
        with pytest.raises(ThresholdError):
            function.value(vector)
    with pytest.raises(ThresholdError):
        function.encode(["nokit"])


# ratio form

@pytest.mark.parametrize("delta", DELTAS)
def test_maj3_ratio_form_equals_sign_form(delta):
    cell = CELLS["MAJ3_X1"]
    form = cell.function.ratio_form(cell.subset, delta)
    assert str(form) == "Rt((C + delta)/(Abar + Bbar))"
    assert form.truth_table() == cell.function.truth_table()


@pytest.mark.parametrize("name", [name for name, cell in CELLS.items() if cell.subset])
@pytest.mark.parametrize("delta", [0.25, 0.455])
def test_cell_ratio_forms_equal_sign_forms(name, delta):
    cell = CELLS[name]
    assert cell.function.ratio_form(cell.subset, delta).truth_table() == cell.function.truth_table()


def test_every_subset_of_every_cell_equals_sign_form():
    for cell in CELLS.values():
        for subset in cell.function.ratio_subsets():
            form = cell.function.ratio_form(subset, 0.455)
            assert form.truth_table() == cell.function.truth_table(), (cell.name, subset)


def test_formula_5_of_functional_inputs_paper():
    function = ThresholdFunction.of({"x0": 1, "x1": 1, "x2": 2, "x3": 2, "x4": 4}, 6)
    logic = truth_table(function.inputs, lambda x: x["x0"] and x["x1"] and x["x2"] and x["x3"]
                        or x["x0"] and x["x1"] and x["x4"] or x["x2"] and x["x4"] or x["x3"] and x["x4"])
    assert function.truth_table() == logic

    forms = {
        ("x0", "x1", "x2", "x3"): "Rt((4 x4 + delta)/(x0bar + x1bar + 2 x2bar + 2 x3bar))",
        ("x0", "x1", "x4"): "Rt((2 x2 + 2 x3 + delta)/(x0bar + x1bar + 4 x4bar))",
        ("x2", "x4"): "Rt((x0 + x1 + 2 x3 + delta)/(2 x2bar + 4 x4bar))",
        ("x3", "x4"): "Rt((x0 + x1 + 2 x2 + delta)/(2 x3bar + 4 x4bar))",
    }
    assert set(function.ratio_subsets()) == set(forms)
    for subset, text in forms.items():
        for delta in DELTAS:
            form = function.ratio_form(subset, delta)
            assert str(form) == text
            assert form.truth_table() == function.truth_table(), (subset, delta)


def test_delta_limits():
    function = CELLS["MAJ3_X1"].function
    for delta in (0, 1, -TINY, 1 + TINY, 0.0, 1.0, float("nan"), True):
        with pytest.raises(ThresholdError):
            function.ratio_form(("A", "B"), delta)
    for delta in (TINY, 1 - TINY):
        assert function.ratio_form(("A", "B"), delta).truth_table() == function.truth_table()


def test_subset_must_sum_to_threshold():
    function = CELLS["GEN2_X1"].function
    with pytest.raises(ThresholdError, match="sum to 3"):
        function.ratio_form(("G1", "P1"), 0.25)
    with pytest.raises(ThresholdError, match="sum to 1"):
        function.ratio_form(("P1",), 0.25)
    for subset in (("G1",), ("P1", "G0"), ("G0", "P1")):
        assert function.ratio_form(subset, 0.25).truth_table() == function.truth_table()
    for subset in (("P1", "P1"), ("nokit",), "G1"):
        with pytest.raises(ThresholdError):
            function.ratio_form(subset, 0.25)


def test_zero_denominator_is_one():
    form = CELLS["AND4_X1"].function.ratio_form(("A", "B", "C", "D"), 0.25)
    assert form.denominator(15) == 0
    assert form.ratio(15) == math.inf
    assert form.value(15, k=1000) == 1
    assert form.value(14, k=1) == 0


def test_k_must_be_positive():
    form = CELLS["MAJ3_X1"].function.ratio_form(("A", "B"), 0.25)
    for k in (0, -TINY, math.inf):
        with pytest.raises(ThresholdError):
            form.value(3, k)
    assert form.value(3, TINY) == 1


# windows

@pytest.mark.parametrize("delta", [Fraction(1, 4), Fraction(91, 200)])
def test_maj3_window(delta):
    window = CELLS["MAJ3_X1"].function.ratio_form(("A", "B"), float(delta)).window()
    assert (window.low, window.high) == ((1 + delta) / 2, 1 + delta)
    assert window.width == 2


@pytest.mark.parametrize("delta", [Fraction(1, 4), Fraction(91, 200)])
def test_gen2_windows(delta):
    function = CELLS["GEN2_X1"].function
    window = function.ratio_form(("P1", "G0"), float(delta)).window()
    assert (window.low, window.high) == (delta, 1 + delta / 2)
    assert window.width == (1 + delta / 2) / delta
    window = function.ratio_form(("G1",), float(delta)).window()
    assert (window.low, window.high) == ((1 + delta) / 2, (2 + delta) / 2)


def test_and4_window_is_open_above():
    window = CELLS["AND4_X1"].function.ratio_form(("A", "B", "C", "D"), 0.25).window()
    assert (window.low, window.high, window.width) == (Fraction(1, 4), math.inf, math.inf)


def test_window_edges():
    for name, cell in CELLS.items():
        if not cell.subset:
            continue
        form = cell.function.ratio_form(cell.subset, 0.455)
        window = form.window()
        sign = cell.function.truth_table()
        assert form.truth_table(window.low - TINY) != sign, name
        assert form.truth_table(window.low) == sign, name
        assert form.truth_table(window.low + TINY) == sign, name
        assert window.contains(window.low) and not window.contains(window.low - TINY), name
        if window.high != math.inf:
            assert form.truth_table(window.high - TINY) == sign, name
            assert form.truth_table(window.high) != sign, name
            assert window.contains(window.high - TINY) and not window.contains(window.high), name


def test_window_contains_only_positive_k():
    window = CELLS["AND4_X1"].function.ratio_form(("A", "B", "C", "D"), 0.25).window()
    assert window_of([], []).low == 0
    assert window_of([], []).contains(TINY) and not window_of([], []).contains(0)
    assert window.contains(window.low) and window.contains(10**9)


def test_window_picks_in_both_orders():
    low, high = Fraction(5, 8), Fraction(5, 4)
    assert window_of([Fraction(1, 4), low], [math.inf, high]) == window_of([low, Fraction(1, 4)], [high, math.inf])
    assert window_of([Fraction(1, 4), low], [high, math.inf]).low == low
    assert window_of([low, Fraction(1, 4)], [math.inf, high]).high == high
    assert window_of([], []).low == 0 and window_of([], []).high == math.inf


def test_window_does_not_depend_on_input_order():
    # (A, B, C) puts MAJ3's extreme F0 and T0 vectors last, (C, A, B) puts them first
    forward = ThresholdFunction.of({"A": 1, "B": 1, "C": 1}, 2).ratio_form(("A", "B"), 0.25)
    backward = ThresholdFunction.of({"C": 1, "A": 1, "B": 1}, 2).ratio_form(("A", "B"), 0.25)
    for form, extreme in ((forward, -1), (backward, 0)):
        sets = form.function.bearing_sets()
        false = [form.ratio(v) for v in sets.false]
        true = [form.ratio(v) for v in sets.true]
        assert false[extreme] == max(false) and false.count(max(false)) == 1
        assert true[extreme] == min(true)
    assert forward.window() == backward.window() == window_of([Fraction(5, 8)], [Fraction(5, 4)])

    first = ThresholdFunction.of({"G1": 2, "P1": 1, "G0": 1}, 2).ratio_form(("P1", "G0"), 0.25)
    last = ThresholdFunction.of({"G0": 1, "P1": 1, "G1": 2}, 2).ratio_form(("P1", "G0"), 0.25)
    assert first.window() == last.window() == window_of([Fraction(1, 4)], [Fraction(9, 8)])


def test_gen2_widest_window():
    function = CELLS["GEN2_X1"].function
    for deltas in ([0.25, 0.455, 0.6], [0.6, 0.455, 0.25], [0.455, 0.6, 0.25]):
        choice = widest_window(function, deltas)
        assert choice.form.subset == ("P1", "G0")
        assert choice.form.delta == Fraction(1, 4)
        assert choice.window.width == Fraction(9, 2)
    reordered = ThresholdFunction.of({"G0": 1, "P1": 1, "G1": 2}, 2)
    assert widest_window(reordered, [0.6, 0.25]).form.subset == ("G0", "P1")


def test_widest_window_ties():
    # every S of MAJ3 has width 2 at every delta, so the tie rule decides
    function = CELLS["MAJ3_X1"].function
    for deltas in ([0.6, 0.25], [0.25, 0.6]):
        choice = widest_window(function, deltas)
        assert (choice.form.subset, choice.form.delta) == (("A", "B"), Fraction(1, 4))


def test_widest_window_refuses():
    function = CELLS["GEN2_X1"].function
    with pytest.raises(ThresholdError):
        widest_window(function, [])
    with pytest.raises(ThresholdError):
        widest_window(function, [0.25, 1])
    with pytest.raises(ThresholdError):
        widest_window(ThresholdFunction.of({"a": 2, "b": 2}, 3), [0.25])


# bearing sets

def test_maj3_bearing_sets():
    sets = CELLS["MAJ3_X1"].function.bearing_sets()
    assert (sets.true, sets.false) == ((3, 5, 6), (1, 2, 4))


def test_bearing_sets_refuse_bad_tables():
    for table in ((0, 1, 1, 0), (1, 0), (0, 1, 1), (0, 1, 1, 2), (0, True), "0111", (), (0,), (1,)):
        with pytest.raises(ThresholdError):
            bearing_sets(table)
    assert bearing_sets((0, 1)).true == (1,)


def test_fixture_loads():
    rows = load_bearing_table(FIXTURE)
    assert sorted(rows) == list(range(8, 14))
    assert FIXTURE.read_text(encoding="utf-8").splitlines()[1].startswith('  "generated_by": "make fixtures')


@pytest.mark.parametrize("n", range(8, 14))
def test_table_3_bearing_sets(n):
    printed = load_bearing_table(FIXTURE)[n]
    sets = horner_threshold_function(n).bearing_sets()
    assert sets == printed
    assert len(printed.true) + len(printed.false) == n + 1
    names, table = horner_first(n)
    assert bearing_sets(table) == sets


def test_fixture_loader_fails_on_bad_files(tmp_path):
    with pytest.raises(ThresholdError, match="no such file"):
        load_bearing_table(tmp_path / "missing.json")

    good = json.loads(FIXTURE.read_text(encoding="utf-8"))
    broken = {
        "truncated.json": FIXTURE.read_text(encoding="utf-8")[:-40],
        "empty.json": "",
        "no_rows.json": json.dumps({**good, "rows": []}),
        "no_key.json": json.dumps({key: value for key, value in good.items() if key != "rows"}),
        "range.json": json.dumps({**good, "rows": [{"n": 8, "T0": [85, 256], "F0": [63]}]}),
        "negative.json": json.dumps({**good, "rows": [{"n": 8, "T0": [-1], "F0": [63]}]}),
        "text.json": json.dumps({**good, "rows": [{"n": 8, "T0": ["85"], "F0": [63]}]}),
        "missing_set.json": json.dumps({**good, "rows": [{"n": 8, "T0": [85]}]}),
        "repeated.json": json.dumps({**good, "rows": [good["rows"][0], good["rows"][0]]}),
        "boolean.json": json.dumps({**good, "rows": [{"n": 8, "T0": [True], "F0": [63]}]}),
        "zero_n.json": json.dumps({**good, "rows": [{"n": 0, "T0": [0], "F0": [0]}]}),
        "list.json": json.dumps(good["rows"]),
    }
    for name, text in broken.items():
        path = tmp_path / name
        path.write_text(text, encoding="utf-8")
        with pytest.raises(ThresholdError, match=name):
            load_bearing_table(path)
    edge = tmp_path / "edge.json"
    edge.write_text(json.dumps({"rows": [{"n": 8, "T0": [255], "F0": [0]}]}), encoding="utf-8")
    assert load_bearing_table(edge)[8].true == (255,)


# extraction script

def table_text(rows, caption=None):
    script = load_script()
    lines = ["Some text.", "", caption or script.CAPTION, "", "$n$\t$T_0$\t$F_0$"]
    for row in rows:
        lines.append(f"{row['n']}\t{', '.join(map(str, row['T0']))}\t{', '.join(map(str, row['F0']))}")
    return "\n".join(lines + ["", "## 5 Conclusion", ""])


def test_extraction_round_trip():
    script = load_script()
    rows = json.loads(FIXTURE.read_text(encoding="utf-8"))["rows"]
    parsed = script.parse(table_text(rows))
    assert parsed == rows
    assert script.render(parsed) == FIXTURE.read_text(encoding="utf-8")


def test_extraction_fails_loudly():
    script = load_script()
    rows = json.loads(FIXTURE.read_text(encoding="utf-8"))["rows"]
    good = table_text(rows)
    broken = [
        good.replace("85, 86, 88", "85, 86 88"),
        good.replace("\t63, 79", "\t63; 79"),
        good.replace("\t63, 79", "\t 63, 79"),
        good.replace("128\t", "128\t\t"),
        good.replace("2048\t", "2048 "),
        good.replace("1365,", "1365,,"),
        good.replace("\t127,", "\t12 7,"),
        good.replace("$n$\t$T_0$\t$F_0$", "n T0 F0"),
        good.replace(script.CAPTION, "Table 3"),
        good + "\n" + script.CAPTION + "\n",
        good.replace("\n9\t", "\n\n9\t"),
        good.replace("\n9\t171", "\n8\t171"),
        good.replace("4096\t", "8192\t"),
        good.replace("85, 86", "85, 85"),
        table_text([]),
    ]
    for text in broken:
        with pytest.raises(script.ExtractionError):
            script.parse(text)


def test_extraction_command_fails_on_missing_source(tmp_path):
    script = load_script()
    output = tmp_path / "out.json"
    assert script.main(["extract_bearing_sets.py", str(tmp_path / "missing.md"), str(output)]) == 1
    assert not output.exists()
    source = tmp_path / "garbled.md"
    source.write_text(table_text([{"n": 8, "T0": [85], "F0": [63]}]).replace("85", "8 5"), encoding="utf-8")
    assert script.main(["extract_bearing_sets.py", str(source), str(output)]) == 1
    assert not output.exists()
    assert script.main(["extract_bearing_sets.py"]) == 2


# horner functions and the least realisation

@pytest.mark.parametrize("n", range(1, 14))
def test_fibonacci_weights_realise_horner(n):
    names, table = horner_first(n)
    assert horner_threshold_function(n).truth_table() == table


def test_least_realisation_of_y7_is_the_papers():
    # formulas (8) and (9) of section 2.4 of "CMOS Implementation of an Artificial Neuron Training on Logical
    # Threshold Functions": the least sum of w + T is 54, with T = 21
    names = tuple(f"x{j}" for j in range(1, 8))
    table = truth_table(names, lambda x: x["x7"] and (x["x6"] or x["x5"] and (x["x4"] or x["x3"] and (
        x["x2"] or x["x1"]))))
    found = least_realisations(names, table, bound=13)
    assert found == (ThresholdFunction(names, (1, 1, 2, 3, 5, 8, 13), 21),)
    assert sum(found[0].weights) + found[0].threshold == 54


@pytest.mark.parametrize("n", range(1, 6))
def test_least_realisation_of_horner(n):
    names, table = horner_first(n)
    found = least_realisations(names, table, bound=n + 2)
    assert found == (horner_threshold_function(n),)


def test_least_realisation_in_reversed_input_order():
    names, table = horner_first(5)
    reversed_names = names[::-1]
    reversed_table = truth_table(reversed_names, lambda x: table[sum(x[name] << j for j, name in enumerate(names))])
    found = least_realisations(reversed_names, reversed_table, bound=6)
    assert [f.weights for f in found] == [(5, 3, 2, 1, 1)]


def test_gen3_least_realisation():
    gen3 = CELLS["GEN3_X1"].function
    assert gen3.weights[::-1] == horner_threshold_function(5).weights
    assert least_realisations(gen3.inputs, gen3.truth_table(), bound=5) == (gen3,)
    assert least_realisations(gen3.inputs, gen3.truth_table(), bound=4) == ()


def test_least_realisation_none_for_non_threshold():
    names = ("x1", "x2", "x3", "x4")
    pairs = truth_table(names, lambda x: x["x1"] and x["x2"] or x["x3"] and x["x4"])
    assert least_realisations(names, pairs, bound=6) == ()
    xor = truth_table(names[:2], lambda x: x["x1"] != x["x2"])
    assert least_realisations(names[:2], xor, bound=6) == ()


def test_least_realisation_against_brute_force():
    names = ("a", "b", "c")
    bound = 3
    every = {}
    for weights in itertools.product(range(bound + 1), repeat=3):
        for threshold in range(3 * bound + 2):
            function = ThresholdFunction(names, weights, threshold)
            every.setdefault(function.truth_table(), []).append(function)
    for table, functions in every.items():
        least = min(sum(f.weights) + f.threshold for f in functions)
        expected = tuple(sorted((f for f in functions if sum(f.weights) + f.threshold == least),
                                key=lambda f: f.weights))
        assert least_realisations(names, table, bound) == expected, table


def test_least_realisation_of_constants():
    assert least_realisations(("a",), (1, 1), bound=2) == (ThresholdFunction.of({"a": 0}, 0),)
    assert least_realisations(("a",), (0, 0), bound=2) == (ThresholdFunction.of({"a": 0}, 1),)


def test_least_realisation_refuses_bad_input():
    table = CELLS["MAJ3_X1"].function.truth_table()
    with pytest.raises(ThresholdError):
        least_realisations(("A", "B"), table, bound=3)
    for bound in (-1, True, False, 1.0, "3"):
        with pytest.raises(ThresholdError, match="bound"):
            least_realisations(("A", "B", "C"), table, bound=bound)
    assert least_realisations(("A", "B", "C"), table, bound=0) == ()
    assert least_realisations(("a",), (0, 0), bound=0) == (ThresholdFunction.of({"a": 0}, 1),)
    with pytest.raises(ThresholdError):
        least_realisations(("A", "B", "C"), table[:-1], bound=3)
    with pytest.raises(ThresholdError):
        least_realisations(("A", "B", "C"), table[:-1] + (2,), bound=3)
