import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from merta import liberty
from merta.benches import common, static
from merta.timing.blocks import VDD, TimingError, read_netlist_text
from merta.timing.logic import block_states, cell_spec

LEAKAGE_UNITS = {"1W": 1e9, "1mW": 1e6, "1uW": 1e3, "1nW": 1.0, "1pW": 1e-3}


# Liberty

@dataclass
class CellLibrary:
    library: liberty.Library
    leakage_scale: float

    def leakage_nw(self, cell, pins, state):
        """A cell's leakage in nW at one input state, or None where the Liberty gives none."""
        found = self.library.cells.get(cell)
        if found is None:
            raise TimingError(f"{self.library.name} has no cell {cell}")
        if found.leakage:
            matching = [entry.value for entry in found.leakage if holds(entry.when, pins, state, cell)]
            if len(matching) != 1:
                label = " ".join(f"{pin}={value}" for pin, value in zip(pins, state))
                raise TimingError(f"{cell}: {len(matching)} leakage states of {self.library.name} hold at {label}")
            return matching[0] * self.leakage_scale
        if found.cell_leakage_power is not None:
            return found.cell_leakage_power * self.leakage_scale
        return None


def holds(when, pins, state, cell="cell"):
    """Whether a when of single literals joined by & holds at the state."""
    values = dict(zip(pins, state))
    text = when.replace(" ", "")
    if not text:
        return True
    for literal in text.split("&"):
        name = literal.removeprefix("!")
        if name not in values or literal.count("!") > 1:
            raise TimingError(f"{cell}: cannot read the leakage state {when!r}")
        if values[name] != (0 if literal.startswith("!") else 1):
            return False
    return True


def read_library(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TimingError(f"cannot read {path}: {error.strerror}") from None
    unit = re.search(r'leakage_power_unit\s*:\s*"?\s*(\d+\s*[munp]?W)\s*"?\s*;', text)
    if not unit or unit.group(1).replace(" ", "") not in LEAKAGE_UNITS:
        raise TimingError(f"{path}: leakage_power_unit is missing or not one of {', '.join(LEAKAGE_UNITS)}")
    try:
        library = liberty.read_text(text, str(path))
    except liberty.LibertyError as error:
        raise TimingError(str(error)) from None
    return CellLibrary(library, LEAKAGE_UNITS[unit.group(1).replace(" ", "")])


# static power

@dataclass(frozen=True)
class Static:
    mean_w: float
    unstated: tuple


def static_power(block, library, states=None):
    """Mean over every input vector of the sum of each cell's leakage at its input state, in W.

    Cells whose Liberty gives no leakage are listed, not counted as zero.
    """
    found, results = states or block_states(block)
    totals = []
    unstated = set()
    for _, instance_states in results:
        total = 0.0
        for name, state in instance_states.items():
            instance = found.instances[name]
            value = library.leakage_nw(instance.cell, cell_spec(instance.cell).inputs, state)
            if value is None:
                unstated.add(instance.cell)
                continue
            total += value * 1e-9
        totals.append(total)
    for name, instance in found.instances.items():
        if instance.cell in block.ties:
            cell = library.library.cells.get(instance.cell)
            if cell is None:
                raise TimingError(f"{library.library.name} has no cell {instance.cell}")
            if cell.cell_leakage_power is None:
                unstated.add(instance.cell)
            else:
                totals = [total + cell.cell_leakage_power * library.leakage_scale * 1e-9 for total in totals]
    return Static(statistics.fmean(totals), tuple(sorted(unstated)))


def bench_static_power(block, chosen_corner, folder, states=None):
    """The same mean from the static bench's currents of the extracted cells times VDD, in W.

    The bench measures the current from VPWR alone, so the Liberty's leakage, which adds VPB's, may lie a
    little above it. The tie cells are not measured by the bench and are left out.
    """
    found, results = states or block_states(block)
    used = sorted({instance.cell for instance in found.instances.values() if instance.cell not in block.ties})
    text = "\n".join(read_netlist_text(block.extracted / f"{cell}.spice") for cell in used)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(text + "\n")
    (folder / "header.spice").write_text("\n".join(chosen_corner.lines()) + "\n")
    setup = common.Setup(folder / "cells.spice", folder / "header.spice", folder, chosen_corner.name, VDD)
    library = common.read_library(setup.netlist)
    if library.faults:
        raise TimingError("; ".join(library.faults.values()))
    missing = [cell for cell in used if cell not in library.cells]
    if missing:
        raise TimingError(f"the static bench does not measure {', '.join(missing)}")
    currents = static.measure(setup, library)
    totals = []
    for _, instance_states in results:
        total = 0.0
        for name, state in instance_states.items():
            cell = found.instances[name].cell
            index = sum(value << position for position, value in enumerate(state))
            total += currents[cell][index] * 1e-6 * VDD
        totals.append(total)
    return statistics.fmean(totals)
