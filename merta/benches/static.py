"""DC supply current of every cell over all input vectors, inputs at the rails.

The current is the one drawn from VPWR. VPB is fed from a separate source, so
the well current is not included.
"""

import sys

from merta import cells, spice
from merta.benches import common
from merta.cells import CellError


def build(setup, chosen):
    body, control, names = [], ["op"], []
    for cell in chosen:
        spec, tag = cell.spec, cell.tag
        for vector in spec.vectors():
            node = f"{tag}_v{vector}"
            connections = dict(common.supplies(f"{node}_p"), **common.rails(spec, vector),
                               **{spec.output: f"{node}_x"})
            body.append(common.instance(node, cell.circuit, connections))
            body.append(f"v{node} {node}_p 0 {setup.vdd:g}")
            # ngspice counts a source's current from its + node into it, so the supply's is negative
            control += [f"let {node} = -i(v{node})", spice.echo(node, node)]
            names.append(node)
    return common.deck(f"static bench at {setup.corner}", setup, [], body, control), names


def measure(setup, library):
    """Supply current in uA by cell name and input vector."""
    chosen = list(library.cells.values())
    deck, names = build(setup, chosen)
    values = spice.parse(spice.run(deck, setup.folder, "static"), names)
    return {cell.name: {vector: 1e6 * values[f"{cell.tag}_v{vector}"] for vector in cell.spec.vectors()}
            for cell in chosen}


def largest_vector(currents):
    """The vector of the largest current, the first one winning a tie."""
    return max(currents, key=lambda vector: (currents[vector], -list(currents).index(vector)))


def write(setup, library, results, report):
    for name, currents in results.items():
        spec = library.cells[name].spec
        try:
            figures = cells.static_figures(currents)
        except CellError as error:
            report.fail(name, str(error))
            continue
        vector = largest_vector(currents)
        report.cell(name, [(f"{name}_static_max_ua", figures["static_max"]),
                           (f"{name}_static_mean_ua", figures["static_mean"])],
                    [f"{name} draws the most at {' '.join(spec.inputs)} = {spec.label(vector)}, VPWR only"])


def main():
    return common.main(measure, write, "static")


if __name__ == "__main__":
    sys.exit(main())
