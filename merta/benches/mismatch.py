"""Least Delta V and wrong outputs of the ratio cells under local mismatch.

signoff runs the bench once for each corner and sample, with the mismatch models and
the sample's seed already in $SIGNOFF_HEADER, so the bench draws nothing itself. The
deck is the dv bench's, with each bearing vector's unloaded output read as well. An
output is wrong when it does not lie on its due side of VDD/2.

Every instance draws its own mismatch, so the vectors and the switching point are
taken on separate copies of the cell. Delta V sets one copy's comparator node against
another copy's switching point, while each output is judged by its own inverter.
"""

import os
import sys
from dataclasses import dataclass

from merta.benches import common, dv

# signoff runs the bench 100 times a corner, and a sweep over the rails in 1 mV steps is most of each run
COARSE_STEP = 0.01


@dataclass(frozen=True)
class Sample:
    levels: dv.Levels
    outputs: dict
    wrong: tuple


def wrong_vectors(spec, outputs, vdd):
    """The vectors whose output level is not on the due side of VDD/2; a level exactly at VDD/2 is wrong."""
    half = vdd / 2.0
    return tuple(vector for vector, level in outputs.items()
                 if not (level > half if spec.table[vector] else level < half))


def read(cell, values, vdd):
    levels = dv.read(cell, values, vdd)
    outputs = {vector: values[dv.output_name(cell, vector)] for vector in dv.bearing_vectors(cell.spec)}
    return Sample(levels, outputs, wrong_vectors(cell.spec, outputs, vdd))


def measure(setup, library):
    """One sample of every ratio cell in the library, by cell name."""
    chosen = dv.comparator_cells(library)
    if not chosen:
        return {}
    built = dv.build(setup, chosen, "mismatch bench", outputs=True, coarse=COARSE_STEP)
    return common.simulate(setup, library, chosen, built, read, "mismatch")


def write(setup, library, results, report):
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    report.note(f"netlist {setup.netlist}, corner {setup.corner}, seed {seed}, models from {setup.header}")
    for name, spec, sample in dv.measured(library, results, report):
        figures = dv.figures(name, spec, sample.levels)
        figures.insert(1, (f"{name}_wrong_outputs", len(sample.wrong)))
        pins = " ".join(spec.inputs)
        notes = [dv.least_note(name, spec, sample.levels)]
        notes += [f"{name} output X = {sample.outputs[vector]:.4g} V at {pins} = {spec.label(vector)}, "
                  f"due {spec.table[vector]}" for vector in sample.wrong]
        report.cell(name, figures, notes)


def main():
    return common.main(measure, write, "mismatch")


if __name__ == "__main__":
    sys.exit(main())
