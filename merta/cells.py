"""Cells as the measurements see them: pins, truth table, bearing sets and arcs.

A vector is an integer whose bit j holds input j, as in merta.threshold.
"""

import itertools
import statistics
from dataclasses import dataclass

from merta import threshold

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

# library cells with a timing arc, in the order of the cell table
LOGIC_CELLS = ("INV_X1", "BUF_X2", "MAJ3_X1", "GEN2_X1", "GEN3_X1", "AND4_X1")

KIT_PREFIX = "sky130_fd_sc_hd__"
KIT_INVERTER = KIT_PREFIX + "inv_1"

# each library cell's kit equivalent, with the kit's pin for each of ours
KIT_TWINS = {
    "INV_X1": (KIT_INVERTER, {"A": "A", "Y": "Y"}),
    "MAJ3_X1": (KIT_PREFIX + "maj3_1", {"A": "A", "B": "B", "C": "C", "X": "X"}),
    "GEN2_X1": (KIT_PREFIX + "a21o_1", {"G1": "B1", "P1": "A1", "G0": "A2", "X": "X"}),
    "AND4_X1": (KIT_PREFIX + "and4_1", {"A": "A", "B": "B", "C": "C", "D": "D", "X": "X"}),
    "BUF_X2": (KIT_PREFIX + "buf_2", {"A": "A", "X": "X"}),
}

# tie cells, with the level that each output holds
TIES = {"TIE": (("HI", 1), ("LO", 0))}
KIT_TIES = {KIT_PREFIX + "conb_1": (("HI", 1), ("LO", 0))}

BALANCED_PCT = 15.0


class CellError(RuntimeError):
    pass


@dataclass(frozen=True)
class CellSpec:
    name: str
    inputs: tuple
    output: str
    table: tuple
    true: tuple = ()
    false: tuple = ()

    @property
    def comparator(self):
        """A ratio cell, whose comparator node is labelled cmp."""
        return bool(self.true or self.false)

    @property
    def ports(self):
        return self.inputs + SUPPLIES + (self.output,)

    def vectors(self):
        return range(1 << len(self.inputs))

    def pins(self, vector):
        return {pin: (vector >> position) & 1 for position, pin in enumerate(self.inputs)}

    def label(self, vector):
        return "".join(str(self.pins(vector)[pin]) for pin in self.inputs)


def cell_spec(name):
    if name in ("INV_X1", KIT_INVERTER):
        return CellSpec(name, ("A",), "Y", (1, 0))
    if name == "BUF_X2":
        return CellSpec(name, ("A",), "X", (0, 1))
    if name in threshold.CELLS:
        function = threshold.CELLS[name].function
        sets = function.bearing_sets()
        return CellSpec(name, function.inputs, "X", function.truth_table(), sets.true, sets.false)
    for own, (kit, pins) in KIT_TWINS.items():
        if name == kit:
            spec = cell_spec(own)
            return CellSpec(kit, tuple(pins[pin] for pin in spec.inputs), pins[spec.output], spec.table)
    raise CellError(f"{name} is not a cell that the measurements know")


def tie_levels(name):
    """{output: level} of a tie cell."""
    try:
        return dict({**TIES, **KIT_TIES}[name])
    except KeyError:
        raise CellError(f"{name} is not a tie cell") from None


def tie_ports(name):
    return SUPPLIES + tuple(tie_levels(name))


def kit_twin(name):
    try:
        return KIT_TWINS[name][0]
    except KeyError:
        raise CellError(f"{name} has no kit equivalent") from None


@dataclass(frozen=True)
class Arc:
    pin: str
    side: tuple
    positive: bool

    @property
    def label(self):
        side = " ".join(f"{pin}={value}" for pin, value in self.side)
        return f"{self.pin} ({side})" if side else self.pin

    def side_vector(self, spec):
        """The input vector with the arc's pin at 0 and the side inputs as given."""
        vector = 0
        for pin, value in self.side:
            vector |= value << spec.inputs.index(pin)
        return vector


def arcs(spec):
    """Every input pin with every side state under which it toggles the output."""
    found = []
    for position, pin in enumerate(spec.inputs):
        others = [p for p in spec.inputs if p != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            low = 0
            for index, other in enumerate(spec.inputs):
                if other != pin:
                    low |= side[other] << index
            high = low | (1 << position)
            if spec.table[low] != spec.table[high]:
                found.append(Arc(pin, tuple(side.items()), spec.table[high] > spec.table[low]))
    return tuple(found)


def unate(spec, pin):
    """Liberty timing sense of an input, refused for a pin that is binate or has no arc."""
    senses = {arc.positive for arc in arcs(spec) if arc.pin == pin}
    if len(senses) != 1:
        raise CellError(f"{spec.name}: {pin} is {'binate' if senses else 'without an arc'}, "
                        "so it has no single timing sense")
    return "positive_unate" if senses.pop() else "negative_unate"


# figures

def imbalance(rise, fall):
    if rise <= 0 or fall <= 0:
        raise CellError(f"delays {rise} and {fall} are not both positive")
    return 100.0 * abs(rise - fall) / ((rise + fall) / 2.0)


@dataclass(frozen=True)
class Balance:
    tplh: float
    tphl: float
    cell_pct: float
    arc_pct: float
    worst_arc: int


def balance(delays):
    """delays is one (output rise, output fall) pair per arc, in ps."""
    if not delays:
        raise CellError("no arcs")
    tplh = max(rise for rise, _ in delays)
    tphl = max(fall for _, fall in delays)
    per_arc = [imbalance(rise, fall) for rise, fall in delays]
    worst = max(range(len(per_arc)), key=lambda index: (per_arc[index], -index))
    return Balance(tplh, tphl, imbalance(tplh, tphl), per_arc[worst], worst)


def balanced_share(imbalances, cells=LOGIC_CELLS):
    """Share in % of cells whose cell imbalance is at most 15 %; None while any cell is unmeasured."""
    if any(cell not in imbalances for cell in cells):
        return None
    balanced = sum(1 for cell in cells if imbalances[cell] <= BALANCED_PCT)
    return 100.0 * balanced / len(cells)


def delta_v(spec, switching_point, levels):
    """Delta V in mV per bearing vector, from V_M and the comparator node voltages."""
    if not spec.true and not spec.false:
        raise CellError(f"{spec.name} has no bearing sets")
    figures = {}
    for vector in spec.true:
        figures[vector] = 1000.0 * (switching_point - levels[vector])
    for vector in spec.false:
        figures[vector] = 1000.0 * (levels[vector] - switching_point)
    return figures


def least(figures):
    """The least value and its key, the first key winning a tie."""
    if not figures:
        raise CellError("nothing to pick the least of")
    key = min(figures, key=lambda k: (figures[k], list(figures).index(k)))
    return figures[key], key


def static_figures(currents):
    """Largest and mean supply current over the input vectors, in uA."""
    if not currents:
        raise CellError("no static currents")
    values = list(currents.values())
    return {"static_max": max(values), "static_mean": statistics.fmean(values)}
