"""Least Delta V of the ratio cells.

For every vector of the bearing sets the comparator node is read at DC with the
inputs at the rails. The output inverter's switching point V_M comes from a DC
sweep that forces the comparator node. Delta V is V_M - V(cmp) on T0 and
V(cmp) - V_M on F0, so a negative figure is a vector that the cell decides wrongly.
"""

import sys
from dataclasses import dataclass

from merta import cells, spice
from merta.benches import common
from merta.cells import CellError
from merta.spice import SpiceError

FORCED = "forced_cmp"


@dataclass(frozen=True)
class Levels:
    switching_point: float
    nodes: dict
    delta: dict
    least: float
    vector: int


def bearing_vectors(spec):
    return tuple(spec.true) + tuple(spec.false)


def probe_name(cell):
    """Taken from the tag, so that two netlists' copies of a cell can share a deck under their own tags."""
    return f"{cell.tag}_{common.COMPARATOR}"


def output_name(cell, vector):
    return f"{cell.tag}_v{vector}_out"


def build(setup, chosen, title="dv bench", outputs=False, coarse=None):
    """The deck and the names it prints, for the cells chosen; with outputs, each vector's output level too.

    With a coarse step (V), the switching points are found by a sweep in coarse steps and then one in 1 mV
    steps around each cell's crossing, which gives the figures of the 1 mV sweep over the rails in a fraction
    of its time.
    """
    circuits, body, control, names = [], [], ["op"], []
    for cell in chosen:
        spec, tag = cell.spec, cell.tag
        circuits.append(cell.circuit.probe(common.COMPARATOR, probe_name(cell)))

        # comparator levels, outputs unloaded
        for vector in bearing_vectors(spec):
            node = f"{tag}_v{vector}"
            connections = dict(common.supplies("vdd"), **common.rails(spec, vector), **{spec.output: f"{node}_x"})
            body.append(common.instance(f"{tag}_v{vector}", cell.circuit, connections, probe_name(cell),
                                        (f"{node}_c",)))
            control += [f"let {node} = v({node}_c)", spice.echo(node, node)]
            names.append(node)
            if outputs:
                output = output_name(cell, vector)
                control += [f"let {output} = v({node}_x)", spice.echo(output, output)]
                names.append(output)

        # switching point, inputs low as in the sizing sweep
        connections = dict(common.supplies("vdd"), **common.rails(spec, 0), **{spec.output: f"{tag}_s_x"})
        body.append(common.instance(f"{tag}_s", cell.circuit, connections, probe_name(cell), (FORCED,)))
    body.append(f"vforce {FORCED} 0 0")

    # one sweep of the forced node serves every cell, so later cells keep only the measure lines
    for number, cell in enumerate(chosen):
        tag = cell.tag
        if coarse:
            lines = spice.switching_point(f"{tag}_coarse", "vforce", f"{tag}_s_x", FORCED, setup.vdd, coarse)
            lines += spice.switching_window(f"{tag}_coarse", coarse)
        else:
            lines = spice.switching_point(f"{tag}_switch", "vforce", f"{tag}_s_x", FORCED, setup.vdd)
            lines.append(spice.echo(f"{tag}_vm", f"{tag}_switch"))
        control += lines if number == 0 else [line for line in lines if not line.startswith("dc ")]
        names.append(f"{tag}_vm")

    # the fine steps, within one coarse step either side of each cell's crossing
    for cell in chosen if coarse else ():
        tag = cell.tag
        control += spice.switching_point_within(f"{tag}_switch", f"{tag}_coarse", "vforce", f"{tag}_s_x", FORCED)
        control.append(spice.echo(f"{tag}_vm", f"{tag}_switch"))
    deck = common.deck(f"{title} at {setup.corner}", setup, circuits, body, control)
    return deck, names


def read(cell, values, vdd):
    spec, tag = cell.spec, cell.tag
    switching_point = values[f"{tag}_vm"]
    if not 0 < switching_point < vdd:
        raise CellError(f"{cell.name}: switching point {switching_point} V lies outside the rails")
    nodes = {vector: values[f"{tag}_v{vector}"] for vector in bearing_vectors(spec)}
    delta = cells.delta_v(spec, switching_point, nodes)
    least, vector = cells.least(delta)
    return Levels(switching_point, nodes, delta, least, vector)


def comparator_cells(library):
    """The library's ratio cells whose comparator node can be probed; any other ratio cell is a fault."""
    chosen = []
    for cell in library.cells.values():
        if not cell.spec.comparator:
            continue
        try:
            cell.circuit.probe(common.COMPARATOR)
        except SpiceError as error:
            library.faults[cell.name] = str(error)
            continue
        chosen.append(cell)
    return chosen


def measure(setup, library):
    """Levels of every ratio cell in the library, by cell name."""
    chosen = comparator_cells(library)
    if not chosen:
        return {}
    return common.simulate(setup, library, chosen, build(setup, chosen), read, "dv")


def measured(library, results, report):
    """(name, spec, result) of each measured ratio cell; any other cell gets a note."""
    for name, cell in library.cells.items():
        if not cell.spec.comparator:
            report.note(f"{name} has no comparator node, so it has no Delta V")
            continue
        if name in results:
            yield name, cell.spec, results[name]


def figures(name, spec, levels):
    found = [(f"{name}_least_dv_mv", levels.least), (f"{name}_vm_mv", 1000.0 * levels.switching_point)]
    return found + [(f"{name}_dv_{spec.label(vector)}_mv", value) for vector, value in levels.delta.items()]


def least_note(name, spec, levels):
    return f"{name} least Delta V at {' '.join(spec.inputs)} = {spec.label(levels.vector)}"


def write(setup, library, results, report):
    for name, spec, levels in measured(library, results, report):
        report.cell(name, figures(name, spec, levels), [least_note(name, spec, levels)])


def main():
    return common.main(measure, write, "dv")


if __name__ == "__main__":
    sys.exit(main())
