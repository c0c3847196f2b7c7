"""Change of the least Delta V from the merta_hd layout to the merta_12t layout.

Each ratio cell of the netlist that signoff hands the bench, the merta_12t
extraction, is measured beside the same cell of the merta_hd extraction with
the dv bench's deck and reading, both in one deck under the corner's header.
The merta_hd netlists are read from build/extracted/hd, or from the folder
that MERTA_HD_EXTRACTED names, one CELL.spice a cell. The change is
100 abs(dV_12t - dV_hd) / dV_hd.
"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

from merta.benches import common, dv
from merta.benches.common import BenchError
from merta.cells import CellError

HD_VARIABLE = "MERTA_HD_EXTRACTED"
HD_DEFAULT = "build/extracted/hd"
SOURCE_PREFIX = "hd"


@dataclass(frozen=True)
class SourceCell(common.Cell):
    """A cell of the merta_hd netlist, whose nodes and probe carry their own prefix."""
    path: Path = None

    @property
    def tag(self):
        return f"{SOURCE_PREFIX}_{self.spec.name.lower()}"


@dataclass(frozen=True)
class Change:
    retargeted: dv.Levels
    source: dv.Levels
    percent: float
    source_path: Path


def change_pct(retargeted, source):
    """100 abs(retargeted - source) / source, both least Delta V in mV."""
    if not source > 0:
        raise CellError(f"the merta_hd least Delta V is {source:.6g} mV, so no change can be taken against it")
    return 100.0 * abs(retargeted - source) / source


def source_folder(environment=None):
    environment = os.environ if environment is None else environment
    return Path(environment.get(HD_VARIABLE) or HD_DEFAULT).resolve()


def source_cells(chosen, folder, library):
    """The merta_hd twin of each chosen cell, by name; a cell without a usable twin is a fault."""
    found = {}
    for cell in chosen:
        path = folder / f"{cell.name}.spice"
        try:
            source = common.read_library(path)
        except BenchError as error:
            library.faults[cell.name] = f"merta_hd netlist: {error}"
            continue
        twins = {twin.name: twin for twin in dv.comparator_cells(source)}
        if cell.name not in twins:
            reason = source.faults.get(cell.name, f"{path} holds no {cell.name}")
            library.faults[cell.name] = f"merta_hd netlist: {reason}"
            continue
        twin = twins[cell.name]
        found[cell.name] = SourceCell(twin.spec, twin.circuit, path)
    return found


def compare(cell, source, values, vdd):
    retargeted = dv.read(cell, values, vdd)
    original = dv.read(source, values, vdd)
    return Change(retargeted, original, change_pct(retargeted.least, original.least), source.path)


def measure(setup, library):
    """The change of every ratio cell of the merta_12t netlist, by cell name."""
    chosen = dv.comparator_cells(library)
    if not chosen and not library.faults:
        raise BenchError(f"{setup.netlist} holds no ratio cell")
    sources = source_cells(chosen, source_folder(), library)
    chosen = [cell for cell in chosen if cell.name in sources]
    if not chosen:
        return {}
    built = dv.build(setup, chosen + [sources[cell.name] for cell in chosen], "retarget bench")

    def read(cell, values, vdd):
        return compare(cell, sources[cell.name], values, vdd)

    return common.simulate(setup, library, chosen, built, read, "retarget")


def write(setup, library, results, report):
    for name, cell in library.cells.items():
        if not cell.spec.comparator:
            report.note(f"{name} has no comparator node, so it has no Delta V")
            continue
        if name not in results:
            continue
        change = results[name]
        spec = cell.spec
        pins = " ".join(spec.inputs)
        figures = [(f"{name}_dv_change_pct", change.percent), (f"{name}_least_dv_hd_mv", change.source.least),
                   (f"{name}_least_dv_12t_mv", change.retargeted.least)]
        notes = [f"{name} merta_12t netlist {setup.netlist}, merta_hd netlist {change.source_path}",
                 f"{name} least Delta V at {pins} = {spec.label(change.retargeted.vector)} in merta_12t "
                 f"and {spec.label(change.source.vector)} in merta_hd"]
        report.cell(name, figures, notes)


def main():
    return common.main(measure, write, "retarget")


if __name__ == "__main__":
    sys.exit(main())
