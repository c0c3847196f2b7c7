import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from merta import cells, spice
from merta.cells import CellError
from merta.spice import SpiceError

OWN_INVERTER = "INV_X1"
LOADS = 4
COMPARATOR = "cmp"


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setup:
    netlist: Path
    header: Path
    folder: Path
    corner: str
    vdd: float

    @classmethod
    def from_environment(cls, environment=None):
        environment = os.environ if environment is None else environment
        values = {}
        for key in ("NETLIST", "HEADER", "DIR", "CORNER", "VDD"):
            value = environment.get(f"SIGNOFF_{key}", "")
            if not value:
                raise BenchError(f"SIGNOFF_{key} is not set")
            values[key] = value
        for key in ("NETLIST", "HEADER"):
            if not Path(values[key]).is_file():
                raise BenchError(f"SIGNOFF_{key} names {values[key]}, which is not a file")
        try:
            vdd = spice.number(values["VDD"], "SIGNOFF_VDD")
        except SpiceError as error:
            raise BenchError(str(error)) from None
        if vdd <= 0:
            raise BenchError(f"SIGNOFF_VDD is {vdd}")
        return cls(Path(values["NETLIST"]).resolve(), Path(values["HEADER"]).resolve(),
                   Path(values["DIR"]).resolve(), values["CORNER"], vdd)


@dataclass(frozen=True)
class Cell:
    spec: cells.CellSpec
    circuit: spice.Subcircuit

    @property
    def name(self):
        return self.spec.name

    @property
    def tag(self):
        """The cell's name as a node and vector prefix."""
        return self.spec.name.lower()


@dataclass
class Library:
    cells: dict
    unknown: list
    faults: dict = field(default_factory=dict)

    def inverter_for(self, name):
        wanted = cells.KIT_INVERTER if name.startswith(cells.KIT_PREFIX) else OWN_INVERTER
        if wanted not in self.cells:
            raise CellError(f"{name} needs {wanted} from the netlist for its loads")
        return self.cells[wanted]


def read_library(path):
    """Every cell of the netlist that merta.cells knows, with its ports checked."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    try:
        circuits = spice.subcircuits(text, str(path))
    except SpiceError as error:
        raise BenchError(str(error)) from None
    if not circuits:
        raise BenchError(f"{path} holds no .subckt")
    known, unknown, faults = {}, [], {}
    for name, circuit in circuits.items():
        try:
            spec = cells.cell_spec(name)
        except CellError:
            unknown.append(name)
            continue
        if sorted(circuit.ports) != sorted(spec.ports):
            faults[name] = f"{name} has ports {' '.join(circuit.ports)}, not {' '.join(spec.ports)}"
            continue
        known[name] = Cell(spec, circuit)
    if not known and not faults:
        raise BenchError(f"{path} holds no cell that the benches measure ({', '.join(unknown)})")
    return Library(known, unknown, faults)


def instance(name, circuit, connections, subckt=None, extra=()):
    """An X line that connects the ports by name, in the subcircuit's own order."""
    missing = [port for port in circuit.ports if port not in connections]
    if missing:
        raise CellError(f"{name}: no node for {', '.join(missing)} of {circuit.name}")
    nodes = [connections[port] for port in circuit.ports] + list(extra)
    return f"x{name} {' '.join(nodes)} {subckt or circuit.name}"


def supplies(power):
    return {"VGND": "0", "VNB": "0", "VPB": "vpb", "VPWR": power}


def rails(spec, vector):
    return {pin: "vhi" if value else "0" for pin, value in spec.pins(vector).items()}


def load_lines(inverter, node, tag):
    """Four inverter inputs on node, fed from the shared supply."""
    lines = []
    for index in range(LOADS):
        connections = dict(supplies("vdd"), **{inverter.spec.inputs[0]: node,
                                               inverter.spec.output: f"{tag}_l{index}"})
        lines.append(instance(f"{tag}_l{index}", inverter.circuit, connections))
    return lines


def deck(title, setup, circuits, body, control):
    """A deck that reads the corner's header and the netlist as signoff wrote them."""
    lines = [title, f'.include "{setup.header}"', f'.include "{setup.netlist}"', *circuits,
             f"vdd vdd 0 {setup.vdd:g}", f"vpb vpb 0 {setup.vdd:g}", f"vhi vhi 0 {setup.vdd:g}", *body]
    return "\n".join(lines + spice.control(control) + [".end", ""])


def simulate(setup, library, chosen, built, read, name):
    """Run one deck for the chosen cells and read each cell's figures; a cell that can't be read is a fault."""
    deck, names = built
    values = spice.parse(spice.run(deck, setup.folder, name), names)
    found = {}
    for cell in chosen:
        try:
            found[cell.name] = read(cell, values, setup.vdd)
        except CellError as error:
            library.faults[cell.name] = str(error)
    return found


def figure_text(value):
    """Ten significant digits, which keeps a value just past a limit apart from the limit.

    ngspice prints six digits, so a figure taken from its numbers that is not
    exactly at a limit of 100 mV, 15 % or 100 uA lies at least about 1e-6 of the
    limit away from it. Float noise far below that, as in 100.00000000000009,
    is dropped.
    """
    value = float(value)
    if not math.isfinite(value):
        raise CellError(f"figure {value} is not finite")
    return f"{value:.10g}"


@dataclass
class Report:
    lines: list = field(default_factory=list)
    failed: list = field(default_factory=list)

    def cell(self, name, figures, notes=()):
        """A cell's figures, all or none of them."""
        try:
            lines = [f"{figure} = {figure_text(value)}" for figure, value in figures]
        except CellError as error:
            self.fail(name, str(error))
            return
        self.lines += lines + [f"# {text}" for text in notes]

    def note(self, text):
        self.lines.append(f"# {text}")

    def fail(self, name, reason):
        self.failed.append(name)
        self.note(f"{name} was not measured: {reason}")


def run(measure, write, setup):
    """Measure the cells of setup's netlist and write their figures: (results, report)."""
    library = read_library(setup.netlist)
    results = measure(setup, library)
    report = Report()
    for unknown in library.unknown:
        report.note(f"{unknown} is not a cell that the benches measure")
    for cell, reason in library.faults.items():
        report.fail(cell, reason)
    write(setup, library, results, report)
    return results, report


def main(measure, write, name):
    """Run one bench at the corner that signoff set and print its figures.

    A cell that could not be measured prints no figure, and the bench then
    exits with 1 after printing the others. signoff discards every figure of a
    command that exits non-zero, so such a run leaves every row of the bench
    unmeasured, and the figures that were measured stand only in its log.
    """
    try:
        setup = Setup.from_environment()
        results, report = run(measure, write, setup)
    except (BenchError, SpiceError, CellError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(report.lines), flush=True)
    if report.failed:
        print(f"{name}: not measured: {', '.join(report.failed)}", file=sys.stderr)
        return 1
    return 0
