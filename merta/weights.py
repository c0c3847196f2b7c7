"""Least realisations of positive threshold functions from an integer program.

CP-SAT runs on one worker with a fixed seed and a limit on conflicts rather
than on time, so a solve ends the same way on any machine and under any load.
"""

import math
import sys

from ortools.sat.python import cp_model

from merta.threshold import CELLS, ThresholdError, ThresholdFunction, bearing_sets, least_realisations, table_size

MAX_INPUTS = 8
SEED = 1
CONFLICT_LIMIT = 100_000


def muroga_bound(size):
    """The least integer at or above (n + 1)^((n + 1)/2) / 2^n.

    Every threshold function of n inputs has a realisation with integer weights
    no larger than this (Muroga's bound). Setting the
    negative weights of a positive function's realisation to 0 leaves it a
    realisation, so a positive table with none within the bound is not a
    threshold function.
    """
    numerator = (size + 1) ** (size + 1)
    denominator = 4 ** size
    square = -(-numerator // denominator)
    return math.isqrt(square - 1) + 1


def least_weights(inputs, table, conflict_limit=CONFLICT_LIMIT):
    inputs = tuple(inputs)
    size = table_size(table)
    if size != len(inputs):
        raise ThresholdError(f"a truth table of {size} inputs for {len(inputs)} input names")
    if size > MAX_INPUTS:
        raise ThresholdError(f"a truth table of {size} inputs is above the limit of {MAX_INPUTS}")
    if isinstance(conflict_limit, bool) or not isinstance(conflict_limit, int) or conflict_limit < 0:
        raise ThresholdError(f"conflict limit {conflict_limit!r} is not a non-negative integer")
    try:
        bearing_sets(table)
    except ThresholdError as error:
        raise ThresholdError(f"the table is not a positive function ({error})") from None

    # model
    bound = muroga_bound(size)
    model = cp_model.CpModel()
    weights = [model.new_int_var(0, bound, f"w_{name}") for name in inputs]
    threshold = model.new_int_var(0, size * bound + 1, "T")
    for vector, value in enumerate(table):
        weighted_sum = sum(weights[p] for p in range(size) if vector >> p & 1)
        if value:
            model.add(weighted_sum >= threshold)
        else:
            model.add(weighted_sum <= threshold - 1)
    model.minimize(sum(weights) + threshold)

    # solve
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_number_of_conflicts = conflict_limit
    status = solver.solve(model)
    if status == cp_model.INFEASIBLE:
        raise ThresholdError(f"no realisation with weights up to {bound}, so the table is not a threshold function")
    if status != cp_model.OPTIMAL:
        raise ThresholdError(f"the solve is undecided ({solver.status_name(status)}) "
                             f"after {solver.num_conflicts} conflicts")
    found = ThresholdFunction(inputs, tuple(solver.value(w) for w in weights), solver.value(threshold))

    # confirmation
    # a realisation of smaller total has every weight below that total, so this enumeration is complete
    total = sum(found.weights) + found.threshold
    least = least_realisations(inputs, table, bound=total)
    if found not in least or any(sum(f.weights) + f.threshold != total for f in least):
        listed = ", ".join(str(f) for f in least) or "none"
        raise ThresholdError(f"the solver's {found} disagrees with the enumeration's least realisations: {listed}")
    return found


def main():
    try:
        for cell in CELLS.values():
            function = cell.function
            print(cell.name, least_weights(function.inputs, function.truth_table()))
    except ThresholdError as error:
        print(f"merta.weights: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
