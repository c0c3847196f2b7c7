"""Rise and fall delays over every arc, their balance, and the energy per transition.

Each arc (input pin and sensitising side state) drives its own instance of the
cell with a straight ramp of 0.1 ns from 20 to 80 %, the output loaded by four
inputs of the same library's inverter. The input rises, the cell settles, the
input falls and the cell settles again, all in one transient. Delays are taken
at 50 %.
"""

import statistics
import sys
from dataclasses import dataclass

from merta import cells, spice
from merta.benches import common
from merta.cells import CellError

SLEW_NS = 0.1
RISE_NS = 0.2
FALL_NS = 3.2
STOP_NS = 5.8
STEP_PS = 10
# settled currents are averaged over windows, because the trapezoidal rule leaves the current of a
# capacitance on an ideal source ringing from step to step. They are taken in the low state before
# the rise, twice in the high state before the fall, and at the end, which must be back at the low level.
WINDOW_NS = 0.3
SAMPLES = {"low": (RISE_NS - WINDOW_NS / 2, RISE_NS), "high_early": (FALL_NS - 2 * WINDOW_NS, FALL_NS - WINDOW_NS),
           "high": (FALL_NS - WINDOW_NS, FALL_NS), "end": (STOP_NS - WINDOW_NS, STOP_NS)}
# an unsettled state may shift the energy of a cycle by 1 % or 0.1 fJ at most
SETTLED_SHARE = 0.01
SETTLED_FLOOR_FJ = 0.1


@dataclass(frozen=True)
class ArcResult:
    arc: cells.Arc
    rise_ps: float
    fall_ps: float
    energy_fj: float


@dataclass(frozen=True)
class CellResult:
    arcs: tuple
    figures: cells.Balance
    energy_fj: float

    def delays(self):
        """(arc label, output rise, output fall) in ps, in the order of cells.arcs."""
        return [(result.arc.label, result.rise_ps, result.fall_ps) for result in self.arcs]


def edges(arc):
    """(tag, input edge, output edge) for the output's rise and for its fall."""
    if arc.positive:
        return (("rise", "rise", "rise"), ("fall", "fall", "fall"))
    return (("rise", "fall", "rise"), ("fall", "rise", "fall"))


def crossings():
    """Times at which the input crosses 50 %, in ns."""
    half = spice.full_ramp(SLEW_NS) / 2
    return RISE_NS + half, FALL_NS + half


def cycle_energy(vdd, charge, currents):
    """Energy of one input cycle of an arc less its static energy, in J.

    The energy per output transition (CELL_energy_fj) is half of this, taken
    as the mean over the cell's arcs. It is the energy drawn from VPWR from
    the start of the input's rise to the end of the run, where the cell has
    settled low again, less the static energy: the settled current of each
    input state times vdd times the time spent in it. The state is taken to
    change where the input crosses 50 %, the timing reference of the delays.
    The load's charge is included, as the cell's VPWR delivers it.

    A ratio cell draws up to some 300 uA in one state and almost nothing in
    the other, which is about 0.5 pJ a nanosecond against some 20 fJ a
    transition, so no fixed leakage can be taken out. With the state changed
    at the input's crossing, a power analysis that adds each state's static
    power to this energy gets back the energy of the cycle. If the cell's
    current changes t after the crossing at one edge and t' at the other,
    the energy of the cycle moves by vdd (I_high - I_low) (t' - t), so the
    rise and the fall cancel where the cell responds alike to both.

    charge is drawn from VPWR over the cycle (C); currents are drawn over
    the windows of SAMPLES (A).
    """
    rise, fall = crossings()
    static = (currents["low"] * (rise - RISE_NS + STOP_NS - fall) + currents["high"] * (fall - rise)) * 1e-9
    return vdd * (charge - static)


def unsettled(vdd, currents, cycle):
    """The state that has not settled by the end of its time, or None.

    A current that still moves between the two high windows, or that has not
    come back to the first low reading by the end of the run, would shift the
    static energy by about vdd times the difference times the state's time.
    """
    rise, fall = crossings()
    tolerance = max(SETTLED_SHARE * abs(cycle), SETTLED_FLOOR_FJ * 1e-15)
    checks = (("high", currents["high_early"], currents["high"], fall - rise),
              ("low", currents["low"], currents["end"], STOP_NS - fall))
    for state, first, second, duration in checks:
        if vdd * abs(first - second) * duration * 1e-9 > tolerance:
            return f"the {state} state moved from {1e6 * first:.4g} uA to {1e6 * second:.4g} uA"
    return None


def build(setup, chosen, loads):
    body = []
    control = [f"tran 1p {STOP_NS:g}n 0 {STEP_PS}p"]
    names = []
    for cell in chosen:
        spec, tag = cell.spec, cell.tag
        for number, arc in enumerate(cells.arcs(spec)):
            node = f"{tag}_a{number}"
            connections = {**common.supplies(f"{node}_p"), **common.rails(spec, arc.side_vector(spec)),
                           arc.pin: f"{node}_i", spec.output: f"{node}_o"}
            body.append(common.instance(node, cell.circuit, connections))
            body.append(f"v{node} {node}_p 0 {setup.vdd:g}")
            body.append(spice.pulse(f"v{node}_i", f"{node}_i", setup.vdd, SLEW_NS, RISE_NS, FALL_NS))
            body += common.load_lines(loads[cell.name], f"{node}_o", node)

            # delays
            for tag_edge, given, taken in edges(arc):
                measured = f"m{node}_{tag_edge}"
                control.append(spice.delay_measure(measured, f"{node}_i", f"{node}_o", setup.vdd, given, taken))
                control.append(spice.echo(f"{node}_{tag_edge}", measured))
                names.append(f"{node}_{tag_edge}")

            # supply charge and settled currents, as drawn
            control.append(f"let {node}_drawn = -i(v{node})")
            control.append(f"meas tran m{node}_q integ {node}_drawn from={RISE_NS:g}n to={STOP_NS:g}n")
            control.append(spice.echo(f"{node}_q", f"m{node}_q"))
            names.append(f"{node}_q")
            for sample, (start, stop) in SAMPLES.items():
                control.append(f"meas tran m{node}_{sample} avg {node}_drawn from={start:g}n to={stop:g}n")
                control.append(spice.echo(f"{node}_{sample}", f"m{node}_{sample}"))
                names.append(f"{node}_{sample}")
    deck = common.deck(f"balance bench at {setup.corner}", setup, [], body, control)
    return deck, names


def read(cell, values, vdd):
    spec, tag = cell.spec, cell.tag
    window_ps = (FALL_NS - RISE_NS) * 1000
    results = []
    for number, arc in enumerate(cells.arcs(spec)):
        node = f"{tag}_a{number}"
        rise, fall = (1e12 * values[f"{node}_{edge}"] for edge in ("rise", "fall"))
        for edge, delay in (("rise", rise), ("fall", fall)):
            if not 0 < delay < window_ps:
                raise CellError(f"{cell.name} arc {arc.label}: output {edge} delay {delay:.4g} ps "
                                f"is outside 0 to {window_ps:g} ps")
        currents = {sample: values[f"{node}_{sample}"] for sample in SAMPLES}
        cycle = cycle_energy(vdd, values[f"{node}_q"], currents)
        problem = unsettled(vdd, currents, cycle)
        if problem:
            raise CellError(f"{cell.name} arc {arc.label}: {problem}, where it should have settled")
        results.append(ArcResult(arc, rise, fall, 1e15 * cycle / 2))
    figures = cells.balance([(result.rise_ps, result.fall_ps) for result in results])
    return CellResult(tuple(results), figures, statistics.fmean(result.energy_fj for result in results))


def measure(setup, library):
    """Delays, balance and energy of every cell with an arc, by cell name."""
    chosen, loads = [], {}
    for cell in library.cells.values():
        if not cells.arcs(cell.spec):
            continue
        try:
            loads[cell.name] = library.inverter_for(cell.name)
        except CellError as error:
            library.faults[cell.name] = str(error)
            continue
        chosen.append(cell)
    if not chosen:
        return {}
    return common.simulate(setup, library, chosen, build(setup, chosen, loads), read, "balance")


def write(setup, library, results, report):
    for name, result in results.items():
        figures = result.figures
        labels = [arc.arc.label for arc in result.arcs]
        report.cell(name, [(f"{name}_tplh_ps", figures.tplh), (f"{name}_tphl_ps", figures.tphl),
                           (f"{name}_imbalance_pct", figures.cell_pct),
                           (f"{name}_arc_imbalance_pct", figures.arc_pct),
                           (f"{name}_energy_fj", result.energy_fj)],
                    [f"{name} worst arc {labels[figures.worst_arc]}"])
    share = cells.balanced_share({name: result.figures.cell_pct for name, result in results.items()})
    if share is None:
        missing = [name for name in cells.LOGIC_CELLS if name not in results]
        report.note(f"balanced_share_pct is not printed: {', '.join(missing)} not measured")
    else:
        report.cell("balanced_share", [("balanced_share_pct", share)])


def main():
    return common.main(measure, write, "balance")


if __name__ == "__main__":
    sys.exit(main())
