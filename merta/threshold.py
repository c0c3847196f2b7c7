"""Threshold arithmetic of the beta-driven cells.

Sign(A) is 1 for A >= 0 and 0 for A < 0, the convention of section 2.1 of
"CMOS Implementation of an Artificial Neuron Training on Logical Threshold
Functions" and of section I of "CMOS based beta-Driven Threshold Elements
with Functional Inputs".

A vector is an integer whose bit j holds the value of input j, so the first
input is the least significant bit. This is the encoding of Table 3 of the
neuron training paper (x_1 ... x_n as the sum of x_j 2^(j-1)).

Ratios, deltas and window edges are exact fractions. A float is read as its
shortest decimal form, so a delta of 0.455 is 91/200.
"""

import itertools
import json
import math
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path


class ThresholdError(ValueError):
    pass


def exact(value, name="value"):
    if isinstance(value, bool):
        raise ThresholdError(f"{name} {value!r} is a bool, not a number")
    if isinstance(value, float):
        if not math.isfinite(value):
            raise ThresholdError(f"{name} {value!r} is not finite")
        return Fraction(repr(value))
    if isinstance(value, (int, Fraction)):
        return Fraction(value)
    raise ThresholdError(f"{name} {value!r} is not an int, float or Fraction")


def vector_count(size):
    return 1 << size


def bits(vector, size):
    return tuple((vector >> position) & 1 for position in range(size))


def table_size(table):
    """Number of inputs of a truth table, refusing anything that is not one."""
    if isinstance(table, (str, bytes)):
        raise ThresholdError("a truth table is a sequence of 0 and 1, not a string")
    length = len(table)
    if length < 2 or length & (length - 1):
        raise ThresholdError(f"a truth table of {length} rows is not 2^n rows with n >= 1")
    for vector, value in enumerate(table):
        if isinstance(value, bool) or value not in (0, 1):
            raise ThresholdError(f"row {vector} of the truth table is {value!r}, not 0 or 1")
    return length.bit_length() - 1


def truth_table(inputs, predicate):
    """Tabulate predicate, called with a dict of input name to 0 or 1, over every vector."""
    inputs = tuple(inputs)
    table = []
    for vector in range(vector_count(len(inputs))):
        values = dict(zip(inputs, bits(vector, len(inputs))))
        table.append(1 if predicate(values) else 0)
    return tuple(table)


@dataclass(frozen=True)
class BearingSets:
    true: tuple
    false: tuple


def bearing_sets(table):
    """T0 (minimal true vectors) and F0 (maximal false vectors) of an isotonous function.

    Section 4.1 of the neuron training paper. A function that is not isotonous
    has no bearing sets in this sense and is refused.
    """
    size = table_size(table)
    for vector in range(len(table)):
        for position in range(size):
            upper = vector | (1 << position)
            if table[vector] > table[upper]:
                raise ThresholdError(f"not isotonous: vector {vector} is 1 and vector {upper} is 0")

    true = []
    false = []
    for vector, value in enumerate(table):
        if value:
            lower = [vector & ~(1 << p) for p in range(size) if vector >> p & 1]
            if not any(table[v] for v in lower):
                true.append(vector)
        else:
            upper = [vector | (1 << p) for p in range(size) if not vector >> p & 1]
            if all(table[v] for v in upper):
                false.append(vector)
    return BearingSets(true=tuple(true), false=tuple(false))


@dataclass(frozen=True)
class ThresholdFunction:
    """Sign(sum of w_j x_j - T) with non-negative integer weights, one per named input."""

    inputs: tuple
    weights: tuple
    threshold: int

    def __post_init__(self):
        object.__setattr__(self, "inputs", tuple(self.inputs))
        object.__setattr__(self, "weights", tuple(self.weights))
        if not self.inputs:
            raise ThresholdError("a threshold function needs at least one input")
        if len(self.weights) != len(self.inputs):
            raise ThresholdError(f"{len(self.weights)} weights for {len(self.inputs)} inputs")
        for name in self.inputs:
            if not isinstance(name, str) or not name:
                raise ThresholdError(f"input name {name!r} is not a non-empty string")
        if len(set(self.inputs)) != len(self.inputs):
            raise ThresholdError(f"repeated input name in {self.inputs}")
        for name, weight in zip(self.inputs, self.weights):
            if isinstance(weight, bool) or not isinstance(weight, int):
                raise ThresholdError(f"weight of {name} is {weight!r}, not an integer")
            # weights become device widths, so a negative one has no circuit
            if weight < 0:
                raise ThresholdError(f"weight of {name} is {weight}, below 0")
        if isinstance(self.threshold, bool) or not isinstance(self.threshold, int):
            raise ThresholdError(f"threshold {self.threshold!r} is not an integer")

    @classmethod
    def of(cls, weights, threshold):
        """Build from a dict of input name to weight, in the dict's order."""
        return cls(tuple(weights), tuple(weights.values()), threshold)

    @property
    def size(self):
        return len(self.inputs)

    def weight(self, name):
        return self.weights[self.position(name)]

    def position(self, name):
        try:
            return self.inputs.index(name)
        except ValueError:
            raise ThresholdError(f"{name!r} is not an input of {self}") from None

    def check_vector(self, vector):
        if isinstance(vector, bool) or not isinstance(vector, int):
            raise ThresholdError(f"vector {vector!r} is not an integer")
        if not 0 <= vector < vector_count(self.size):
            raise ThresholdError(f"vector {vector} is outside 0 to {vector_count(self.size) - 1}")

    def encode(self, ones):
        """The vector with exactly the named inputs at 1."""
        vector = 0
        for name in ones:
            vector |= 1 << self.position(name)
        return vector

    def decode(self, vector):
        self.check_vector(vector)
        return dict(zip(self.inputs, bits(vector, self.size)))

    def weighted_sum(self, vector):
        self.check_vector(vector)
        return sum(w for p, w in enumerate(self.weights) if vector >> p & 1)

    def value(self, vector):
        return 1 if self.weighted_sum(vector) - self.threshold >= 0 else 0

    def truth_table(self):
        return tuple(self.value(v) for v in range(vector_count(self.size)))

    def bearing_sets(self):
        return bearing_sets(self.truth_table())

    def ratio_subsets(self):
        """Every S whose weights sum to T, smallest first, then by input position."""
        found = []
        for count in range(self.size + 1):
            for positions in itertools.combinations(range(self.size), count):
                if sum(self.weights[p] for p in positions) == self.threshold:
                    found.append(tuple(self.inputs[p] for p in positions))
        return tuple(found)

    def ratio_form(self, subset, delta):
        return RatioForm(self, subset, delta)

    def __str__(self):
        terms = " + ".join(name if w == 1 else f"{w} {name}" for name, w in zip(self.inputs, self.weights))
        return f"Sign({terms} - {self.threshold})"


@dataclass(frozen=True)
class Window:
    """The range of k = (p unit conductance)/(n unit conductance) that decides every vector.

    It is closed at k_lo and open at k_hi. Rt needs the numerator strictly above
    k times the denominator, so the false vector whose ratio is k_lo still gives
    0 at k = k_lo, while the true vector whose ratio is k_hi gives 0 at k = k_hi.
    """

    low: Fraction
    high: object

    @property
    def width(self):
        if self.high == math.inf or self.low == 0:
            return math.inf
        return self.high / self.low

    def contains(self, k):
        k = exact(k, "k")
        return 0 < k and self.low <= k < self.high


def window_of(false_ratios, true_ratios):
    """k_lo is the greatest F0 ratio, k_hi the least T0 ratio.

    An empty F0 gives k_lo = 0 and an empty T0 gives k_hi = infinity.
    """
    return Window(low=max(false_ratios, default=Fraction(0)), high=min(true_ratios, default=math.inf))


@dataclass(frozen=True)
class RatioForm:
    """Rt((sum over k not in S of w_k x_k + delta) / (sum over i in S of w_i xbar_i)).

    Inputs outside S are nFETs to VGND, inputs in S are pFETs from VPWR and
    delta is the always-on nFET. Rt(B) is 1 for B > 1, and a zero denominator
    gives 1.
    """

    function: ThresholdFunction
    subset: tuple
    delta: Fraction

    def __post_init__(self):
        function = self.function
        if isinstance(self.subset, str):
            raise ThresholdError(f"S must be a collection of input names, not the string {self.subset!r}")
        names = tuple(self.subset)
        if len(set(names)) != len(names):
            raise ThresholdError(f"repeated input in S = {names}")
        positions = sorted(function.position(name) for name in names)
        total = sum(function.weights[p] for p in positions)
        if total != function.threshold:
            raise ThresholdError(f"weights of S = {{{', '.join(names)}}} sum to {total}, "
                                 f"not to the threshold {function.threshold}")
        delta = exact(self.delta, "delta")
        if not 0 < delta < 1:
            raise ThresholdError(f"delta {delta} is outside the open interval (0, 1)")
        object.__setattr__(self, "subset", tuple(function.inputs[p] for p in positions))
        object.__setattr__(self, "delta", delta)

    def in_subset(self, position):
        return self.function.inputs[position] in self.subset

    def numerator(self, vector):
        self.function.check_vector(vector)
        weights = self.function.weights
        return self.delta + sum(weights[p] for p in range(len(weights))
                                if not self.in_subset(p) and vector >> p & 1)

    def denominator(self, vector):
        self.function.check_vector(vector)
        weights = self.function.weights
        return sum(weights[p] for p in range(len(weights))
                   if self.in_subset(p) and not vector >> p & 1)

    def ratio(self, vector):
        denominator = self.denominator(vector)
        if denominator == 0:
            return math.inf
        return self.numerator(vector) / denominator

    def value(self, vector, k=1):
        k = exact(k, "k")
        if k <= 0:
            raise ThresholdError(f"k = {k} is not above 0")
        return 1 if self.numerator(vector) > k * self.denominator(vector) else 0

    def truth_table(self, k=1):
        return tuple(self.value(v, k) for v in range(vector_count(self.function.size)))

    def window(self):
        sets = self.function.bearing_sets()
        return window_of([self.ratio(v) for v in sets.false], [self.ratio(v) for v in sets.true])

    def __str__(self):
        function = self.function
        upper = [name if w == 1 else f"{w} {name}"
                 for name, w in zip(function.inputs, function.weights) if name not in self.subset and w]
        lower = [f"{name}bar" if w == 1 else f"{w} {name}bar"
                 for name, w in zip(function.inputs, function.weights) if name in self.subset and w]
        numerator = " + ".join(upper + ["delta"])
        if upper:
            numerator = f"({numerator})"
        return f"Rt({numerator}/({' + '.join(lower) or '0'}))"


@dataclass(frozen=True)
class Choice:
    form: RatioForm
    window: Window


def widest_window(function, deltas):
    """The S and delta with the largest k_hi/k_lo.

    Equal widths go to the smaller delta and then to the S listed first by
    ThresholdFunction.ratio_subsets, so the order of deltas does not matter.
    """
    deltas = list(deltas)
    if not deltas:
        raise ThresholdError("no candidate delta")
    subsets = function.ratio_subsets()
    if not subsets:
        raise ThresholdError(f"no subset of inputs of {function} has weights summing to the threshold")

    candidates = []
    for rank, subset in enumerate(subsets):
        for delta in deltas:
            form = function.ratio_form(subset, delta)
            candidates.append((form, form.window(), rank))
    form, window, _ = min(candidates, key=lambda c: (-c[1].width, c[0].delta, c[2]))
    return Choice(form=form, window=window)


def least_realisations(inputs, table, bound):
    """Every threshold function over inputs that matches table with the least sum of w + T.

    Weights run from 0 to bound. For given weights the least threshold is one
    above the greatest false weighted sum. The result is sorted by weights and
    is empty when no realisation exists within the bound, which is always the
    case for a function that is not isotonous.

    Where input i strictly dominates input j, every realisation has w_i > w_j,
    so weights that break such an order are never tried.
    """
    inputs = tuple(inputs)
    size = table_size(table)
    if size != len(inputs):
        raise ThresholdError(f"a truth table of {size} inputs for {len(inputs)} input names")
    if isinstance(bound, bool) or not isinstance(bound, int) or bound < 0:
        raise ThresholdError(f"weight bound {bound!r} is not a non-negative integer")

    true = [v for v, value in enumerate(table) if value]
    false = [v for v, value in enumerate(table) if not value]
    order = strict_dominance(table, size)
    best = None
    found = []
    for weight_total in range(size * bound + 1):
        if best is not None and weight_total > best:
            break
        for weights in compositions(weight_total, size, bound, order):
            sums = subset_sums(weights)
            threshold = max((sums[v] for v in false), default=-1) + 1
            if min((sums[v] for v in true), default=threshold) < threshold:
                continue
            total = weight_total + threshold
            if best is None or total < best:
                best = total
                found = []
            if total == best:
                found.append(ThresholdFunction(inputs, weights, threshold))
    return tuple(sorted(found, key=lambda f: f.weights))


def strict_dominance(table, size):
    """Pairs (i, j) where setting i instead of j never lowers the function and raises it somewhere.

    In a realisation with w_i <= w_j the raised vector would need a sum above
    the threshold that the lowered one already reaches, so w_i > w_j.
    """
    pairs = set()
    for i in range(size):
        for j in range(size):
            if i == j:
                continue
            raised = False
            for vector in range(len(table)):
                if vector >> i & 1 or not vector >> j & 1:
                    continue
                swapped = table[vector ^ (1 << i) ^ (1 << j)]
                if swapped < table[vector]:
                    break
                raised = raised or swapped > table[vector]
            else:
                if raised:
                    pairs.add((i, j))
    return frozenset(pairs)


def compositions(total, parts, bound, order=frozenset()):
    """Weight tuples of the given total, each weight at most bound, with w_i > w_j for each (i, j) in order."""
    below = [[j for i, j in order if i == position and j < position] for position in range(parts)]
    above = [[i for i, j in order if j == position and i < position] for position in range(parts)]

    def extend(prefix, left):
        position = len(prefix)
        if position == parts:
            if left == 0:
                yield prefix
            return
        low = max([0 if position < parts - 1 else left] + [prefix[j] + 1 for j in below[position]])
        high = min([left, bound] + [prefix[i] - 1 for i in above[position]])
        for weight in range(low, high + 1):
            yield from extend(prefix + (weight,), left - weight)

    return extend((), total)


def subset_sums(weights):
    sums = [0] * vector_count(len(weights))
    for vector in range(1, len(sums)):
        low = (vector & -vector).bit_length() - 1
        sums[vector] = sums[vector & (vector - 1)] + weights[low]
    return sums


def load_bearing_table(path):
    """Bearing sets by n from a JSON table of rows {"n", "T0", "F0"}, each a list of vectors."""
    try:
        data = json.loads(Path(path).read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise ThresholdError(f"{path}: no such file") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ThresholdError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("rows"), list) or not data["rows"]:
        raise ThresholdError(f"{path}: no rows")
    rows = {}
    for row in data["rows"]:
        if not isinstance(row, dict) or set(row) != {"n", "T0", "F0"}:
            raise ThresholdError(f"{path}: malformed row {row!r}")
        n = row["n"]
        if isinstance(n, bool) or not isinstance(n, int) or n < 1 or n in rows:
            raise ThresholdError(f"{path}: bad or repeated n in {row!r}")
        sets = []
        for key in ("T0", "F0"):
            vectors = row[key]
            if not isinstance(vectors, list) or not vectors:
                raise ThresholdError(f"{path}: {key} of n = {n} is not a list of vectors")
            for vector in vectors:
                if isinstance(vector, bool) or not isinstance(vector, int) or not 0 <= vector < 1 << n:
                    raise ThresholdError(f"{path}: {key} of n = {n} holds {vector!r}")
            sets.append(tuple(sorted(vectors)))
        rows[n] = BearingSets(*sets)
    return rows


@dataclass(frozen=True)
class Cell:
    name: str
    function: ThresholdFunction
    subset: tuple = None


# the window study picks GEN3's S, so it has none here
CELLS = {
    cell.name: cell
    for cell in (
        Cell("MAJ3_X1", ThresholdFunction.of({"A": 1, "B": 1, "C": 1}, 2), ("A", "B")),
        Cell("GEN2_X1", ThresholdFunction.of({"G1": 2, "P1": 1, "G0": 1}, 2), ("P1", "G0")),
        Cell("GEN3_X1", ThresholdFunction.of({"G2": 5, "P2": 3, "G1": 2, "P1": 1, "G0": 1}, 5)),
        Cell("AND4_X1", ThresholdFunction.of({"A": 1, "B": 1, "C": 1, "D": 1}, 4), ("A", "B", "C", "D")),
    )
}
