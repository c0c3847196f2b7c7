import subprocess
import sys

import pytest
from ortools.sat.python import cp_model

import merta.weights
from merta.threshold import (
    CELLS,
    ThresholdError,
    ThresholdFunction,
    bearing_sets,
    bits,
    least_realisations,
    truth_table,
)
from merta.weights import least_weights, muroga_bound

from horner import horner_first, horner_threshold_function

# positive functions of exactly n inputs, the two constants included (the Dedekind numbers),
# and how many of them are threshold functions
POSITIVE_COUNTS = {1: 3, 2: 6, 3: 20, 4: 168}
THRESHOLD_COUNTS = {1: 3, 2: 6, 3: 20, 4: 150}

MAJ3 = ("A", "B", "C")
MAJ3_TABLE = (0, 0, 0, 1, 0, 1, 1, 1)
GEN3_INPUTS = ("G2", "P2", "G1", "P1", "G0")


def names(n):
    return tuple(f"x{j}" for j in range(1, n + 1))


def positive_tables(n):
    rows = 1 << n
    for number in range(1 << rows):
        table = bits(number, rows)
        try:
            bearing_sets(table)
        except ThresholdError:
            continue
        yield table


def gen3_table():
    return truth_table(GEN3_INPUTS, lambda x: x["G2"] or x["P2"] and (x["G1"] or x["P1"] and x["G0"]))


# least realisations

def test_maj3_by_hand():
    found = least_weights(MAJ3, MAJ3_TABLE)
    assert found == ThresholdFunction(MAJ3, (1, 1, 1), 2)
    assert sum(found.weights) + found.threshold == 5


def test_constants():
    assert least_weights(("a",), (0, 0)) == ThresholdFunction(("a",), (0,), 1)
    assert least_weights(("a",), (1, 1)) == ThresholdFunction(("a",), (0,), 0)
    assert least_weights(names(3), (0,) * 8) == ThresholdFunction(names(3), (0, 0, 0), 1)
    assert least_weights(names(3), (1,) * 8) == ThresholdFunction(names(3), (0, 0, 0), 0)


def test_muroga_bound():
    # (n + 1)^((n + 1)/2) / 2^n is exactly 1, 2 and 32 at n = 1, 3 and 7, and 1.30, 3.49, 6.75 and 76.9 at 2, 4, 5 and 8
    assert [muroga_bound(n) for n in range(1, 9)] == [1, 2, 2, 4, 7, 15, 32, 77]


@pytest.mark.parametrize("n", sorted(POSITIVE_COUNTS))
def test_program_agrees_with_enumeration(n):
    inputs = names(n)
    bound = muroga_bound(n)
    # a realisation within the bound totals at most 2 n B + 1, so no least realisation has a larger weight
    complete = 2 * n * bound + 1
    tables = list(positive_tables(n))
    threshold_count = 0
    for table in tables:
        if least_realisations(inputs, table, bound=bound):
            threshold_count += 1
            assert least_weights(inputs, table) in least_realisations(inputs, table, bound=complete), table
        else:
            with pytest.raises(ThresholdError, match="not a threshold function"):
                least_weights(inputs, table)
    assert len(tables) == POSITIVE_COUNTS[n]
    assert threshold_count == THRESHOLD_COUNTS[n]


def test_paired_products_are_refused():
    inputs = names(4)
    table = truth_table(inputs, lambda x: x["x1"] and x["x2"] or x["x3"] and x["x4"])
    with pytest.raises(ThresholdError, match="not a threshold function"):
        least_weights(inputs, table)


def test_gen3_is_the_first_horner_function_of_five_variables():
    table = gen3_table()
    found = least_weights(GEN3_INPUTS, table)
    assert str(found) == "Sign(5 G2 + 3 P2 + 2 G1 + P1 + G0 - 5)"
    assert found == CELLS["GEN3_X1"].function

    # x1 to x5 of the paper are G0, P1, G1, P2 and G2
    paper_order = GEN3_INPUTS[::-1]
    horner_names, horner_table = horner_first(5)
    horner = horner_threshold_function(5)
    assert least_weights(horner_names, horner_table) == horner
    renamed = truth_table(GEN3_INPUTS, lambda x: horner_table[sum(x[name] << j for j, name in enumerate(paper_order))])
    assert renamed == table
    assert found.weights[::-1] == horner.weights
    assert found.threshold == horner.threshold


# refusals

def test_nine_inputs_are_refused():
    inputs = names(9)
    table = (0,) * 511 + (1,)
    with pytest.raises(ThresholdError, match="limit of 8"):
        least_weights(inputs, table)


@pytest.mark.parametrize("table", [
    (0, 0, 1),
    (0, 0, 0, 2),
    "0001",
    (0, 0, 0, True),
    (),
])
def test_garbled_tables_are_refused(table):
    with pytest.raises(ThresholdError):
        least_weights(("a", "b"), table)


def test_name_count_must_match():
    with pytest.raises(ThresholdError, match="input names"):
        least_weights(("A", "B"), MAJ3_TABLE)


def test_non_isotonous_table_is_refused():
    with pytest.raises(ThresholdError, match="not a positive function"):
        least_weights(("a", "b"), (0, 1, 1, 0))
    with pytest.raises(ThresholdError, match="not a positive function"):
        least_weights(("a",), (1, 0))


@pytest.mark.parametrize("limit", [-1, True, 1.0, "10"])
def test_bad_conflict_limit_is_refused(limit):
    with pytest.raises(ThresholdError, match="conflict limit"):
        least_weights(MAJ3, MAJ3_TABLE, conflict_limit=limit)


def test_conflict_limit_leaves_the_solve_undecided():
    with pytest.raises(ThresholdError, match="undecided"):
        least_weights(GEN3_INPUTS, gen3_table(), conflict_limit=0)


@pytest.mark.parametrize("status", [cp_model.FEASIBLE, cp_model.UNKNOWN, cp_model.MODEL_INVALID])
def test_any_status_but_optimal_is_an_error(monkeypatch, status):
    solve = cp_model.CpSolver.solve

    def reported(self, model, *args, **kwargs):
        solve(self, model, *args, **kwargs)
        return status

    monkeypatch.setattr(cp_model.CpSolver, "solve", reported)
    with pytest.raises(ThresholdError, match="undecided"):
        least_weights(MAJ3, MAJ3_TABLE)


def test_infeasible_solve_is_an_error(monkeypatch):
    # GEN3 needs a weight of 5
    monkeypatch.setattr(merta.weights, "muroga_bound", lambda size: 4)
    with pytest.raises(ThresholdError, match="not a threshold function"):
        least_weights(GEN3_INPUTS, gen3_table())


@pytest.mark.parametrize("enumerated", [
    (),
    (ThresholdFunction(MAJ3, (2, 1, 1), 1),),
    (ThresholdFunction(MAJ3, (1, 1, 1), 2), ThresholdFunction(MAJ3, (1, 1, 0), 2)),
])
def test_disagreement_with_the_enumeration_is_an_error(monkeypatch, enumerated):
    monkeypatch.setattr(merta.weights, "least_realisations", lambda inputs, table, bound: enumerated)
    with pytest.raises(ThresholdError, match="disagrees"):
        least_weights(MAJ3, MAJ3_TABLE)


# command

def test_command_prints_every_cell():
    result = subprocess.run([sys.executable, "-m", "merta.weights"], capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "MAJ3_X1 Sign(A + B + C - 2)",
        "GEN2_X1 Sign(2 G1 + P1 + G0 - 2)",
        "GEN3_X1 Sign(5 G2 + 3 P2 + 2 G1 + P1 + G0 - 5)",
        "AND4_X1 Sign(A + B + C + D - 4)",
    ]


def test_command_fails_on_a_refusal(monkeypatch, capsys):
    monkeypatch.setattr(merta.weights, "muroga_bound", lambda size: 0)
    assert merta.weights.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1
    assert "not a threshold function" in captured.err
