"""Timing and power of the routed incrementers: OpenSTA runs, their reports, static power and reports/inc8.md."""

import argparse
import functools
import os
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from merta import cells, liberty, netlist, spice
from merta.benches import common, static
from merta.report import ReportError, tree_name as commit_name
from merta.characterise import CORNERS, KIT, KIT_LEF, KIT_NETLISTS, KIT_TIES, RESOLVED_W

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
KIT_LIBERTY = PDK_ROOT / PDK / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
OPENROAD = os.environ.get("OPENROAD", "openroad")
STA_SCRIPT = ROOT / "block" / "sta.tcl"
FOLDER = ROOT / "build" / "timing"
REPORT = ROOT / "reports" / "inc8.md"
COMMAND = "make inc8-report"

VDD = 1.8
INPUT_SLEW_NS = 0.1
LOAD_INVERTERS = common.LOADS
# each input toggles with this probability in every cycle of the clock that would feed the block
ACTIVITY = 0.1
FREQUENCY_MHZ = 100.0
DENSITY_PER_NS = ACTIVITY * FREQUENCY_MHZ * 1e-3

SECTIONS = ("setup", "area", "annotation", "paths", "power", "end")
LEAKAGE_UNITS = {"1W": 1e9, "1mW": 1e6, "1uW": 1e3, "1nW": 1.0, "1pW": 1e-3}
OWN_TIES = {name: dict(levels) for name, levels in cells.TIES.items()}
KIT_TIE_LEVELS = {name: dict(levels) for name, levels in KIT_TIES.items()}

# a path simulation starts its edge here and ends this long after it
EDGE_START_NS = 0.1
SETTLE_FACTOR = 2.0
SETTLE_FLOOR_NS = 0.5
MAX_STEP_PS = 10
PATH_VECTOR_LIMIT = 16


class TimingError(RuntimeError):
    pass


# blocks

@dataclass(frozen=True)
class Block:
    name: str
    title: str
    design: str
    netlist: Path
    odb: Path
    spef: Path
    liberty: dict
    inverter: str
    extracted: Path
    ties: dict
    lef: Path

    def liberty_path(self, corner):
        try:
            return self.liberty[corner]
        except KeyError:
            raise TimingError(f"{self.title} has no Liberty at corner {corner}") from None


BLOCKS = {
    "hd": Block("hd", "merta_hd", "inc8", ROOT / "block" / "inc8.v", ROOT / "build" / "block" / "inc8.odb",
                ROOT / "build" / "block" / "inc8.spef",
                {"tt": ROOT / "lib" / "merta_hd__tt.lib", "ss": ROOT / "lib" / "merta_hd__ss.lib"},
                "INV_X1", ROOT / "build" / "extracted" / "hd", OWN_TIES, ROOT / "lef" / "merta_hd.lef"),
    "12t": Block("12t", "merta_12t", "inc8", ROOT / "block" / "inc8.v", ROOT / "build" / "block" / "12t" / "inc8.odb",
                 ROOT / "build" / "block" / "12t" / "inc8.spef",
                 {"tt": ROOT / "lib" / "merta_12t__tt.lib", "ss": ROOT / "lib" / "merta_12t__ss.lib"},
                 "INV_X1", ROOT / "build" / "extracted" / "12t", OWN_TIES, ROOT / "lef" / "merta_12t.lef"),
    "kit": Block("kit", "kit twin", "inc8_kit", ROOT / "block" / "inc8_kit.v",
                 ROOT / "build" / "block" / "kit" / "inc8_kit.odb", ROOT / "build" / "block" / "kit" / "inc8_kit.spef",
                 {"tt": KIT_LIBERTY, "ss": FOLDER / "kit" / f"{KIT}__ss.lib"},
                 cells.KIT_INVERTER, KIT_NETLISTS, KIT_TIE_LEVELS, KIT_LEF),
}


def find_block(name):
    try:
        return BLOCKS[name]
    except KeyError:
        raise TimingError(f"no block {name!r} (known: {', '.join(BLOCKS)})") from None


def find_corner(name):
    for found in CORNERS:
        if found.name == name:
            return found
    raise TimingError(f"no corner {name!r} (known: {', '.join(found.name for found in CORNERS)})")


def report_path(folder, block_name, corner_name):
    return Path(folder) / f"inc8_{block_name}.{corner_name}.rpt"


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


def output_load(library, inverter):
    """Four inputs of the library's inverter, in pF."""
    found = library.library.cells.get(inverter)
    if found is None or "A" not in found.pins or found.pins["A"].capacitance is None:
        raise TimingError(f"{library.library.name} has no input capacitance of {inverter}")
    return LOAD_INVERTERS * found.pins["A"].capacitance


# OpenSTA runs

def relative(path, named=True):
    """A path from the project's root, or from $PDK_ROOT where named; otherwise the whole path."""
    path = Path(path).resolve()
    for base, label in ((ROOT, ""), (PDK_ROOT, "$PDK_ROOT/")):
        if label and not named:
            continue
        try:
            return label + str(path.relative_to(base.resolve()))
        except ValueError:
            continue
    return str(path)


def constant_pins(block):
    """[(instance/pin, level)] of every tie output of the block's netlist."""
    found = structure(block)
    pins = []
    for name in sorted(found.instances):
        cell = found.instances[name].cell
        pins += [(f"{name}/{pin}", level) for pin, level in block.ties.get(cell, {}).items()]
    if not pins:
        raise TimingError(f"{block.netlist} has no tie cell")
    return pins


def run_sta(block_name, corner_name, folder=FOLDER, openroad=OPENROAD):
    """Time one block at one corner and return its parsed report."""
    chosen = find_block(block_name)
    chosen_corner = find_corner(corner_name)
    path = report_path(folder, block_name, corner_name)
    log = path.with_suffix(".log")
    path.unlink(missing_ok=True)
    library = read_library(chosen.liberty_path(corner_name))
    for needed in (chosen.odb, chosen.spef):
        if not Path(needed).is_file():
            raise TimingError(f"no file {needed}")
    environment = dict(os.environ, DESIGN=chosen.design, ODB=relative(chosen.odb, False),
                       LIBERTY=relative(chosen.liberty_path(corner_name), False), SPEF=relative(chosen.spef, False),
                       LOAD_PF=f"{output_load(library, chosen.inverter):.7g}",
                       INPUT_SLEW_NS=f"{INPUT_SLEW_NS:g}", DENSITY=f"{DENSITY_PER_NS:g}",
                       CONSTANTS=" ".join(f"{pin} {level}" for pin, level in constant_pins(chosen)),
                       REPORT=str(path.resolve()))
    path.parent.mkdir(parents=True, exist_ok=True)
    try:
        result = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], env=environment,
                                cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise TimingError(f"{openroad} is not installed") from None
    log.write_text(result.stdout + "\n--- stderr\n" + result.stderr)
    if result.returncode != 0:
        path.unlink(missing_ok=True)
        raise TimingError(f"openroad exited with {result.returncode} on {chosen.title} at {chosen_corner.name}, "
                          f"log in {log}")
    # a warning of read_spef or read_liberty means parasitics or cells that were not taken, so it fails too
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lstrip().startswith(("[ERROR", "[WARNING", "Error"))]
    if errors:
        path.unlink(missing_ok=True)
        raise TimingError(f"openroad on {chosen.title} at {chosen_corner.name}: {errors[0].strip()}")
    try:
        report = read_report(path)
        check_coverage(report, structure(chosen), path)
    except TimingError:
        path.unlink(missing_ok=True)
        raise
    return report


# reports of block/sta.tcl

@dataclass(frozen=True)
class Point:
    pin: str
    cell: str
    edge: str
    delay: float
    time: float
    slew: float = None
    capacitance: float = None
    fanout: int = None


@dataclass
class TimingPath:
    start: str
    end: str
    arrival: float = None
    points: list = field(default_factory=list)

    @property
    def start_edge(self):
        return self.points[0].edge

    @property
    def end_edge(self):
        return self.points[-1].edge

    @property
    def cells(self):
        """Instances on the path, each once, in order."""
        found = []
        for point in self.points:
            if "/" in point.pin:
                instance = point.pin.rsplit("/", 1)[0]
                if instance not in found:
                    found.append(instance)
        return found


@dataclass(frozen=True)
class Power:
    internal: float
    switching: float
    leakage: float
    total: float

    @property
    def dynamic(self):
        return self.internal + self.switching


@dataclass
class Area:
    site: str
    site_width: float
    site_height: float
    rows: int
    sites: int
    core: tuple
    die: tuple
    cells: dict

    @property
    def core_um2(self):
        return (self.core[2] - self.core[0]) * (self.core[3] - self.core[1])


@dataclass
class StaReport:
    setup: dict
    area: Area
    unannotated: list
    paths: list
    power: Power
    instances: dict

    def worst(self):
        return worst_path(self.paths)


def worst_path(paths):
    """The path of the latest arrival, the first one winning a tie."""
    if not paths:
        raise TimingError("no paths to pick the worst of")
    return max(paths, key=lambda path: (path.arrival, -paths.index(path)))


def sections(text, source):
    found = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("== "):
            current = line[3:].strip()
            if current not in SECTIONS:
                raise TimingError(f"{source}:{number}: unknown section {current!r}")
            if current in found:
                raise TimingError(f"{source}:{number}: section {current} is given twice")
            found[current] = []
        elif current is None and line.startswith("# "):
            continue
        elif current is None:
            raise TimingError(f"{source}:{number}: text before the first section")
        else:
            found[current].append((number, line))
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise TimingError(f"{source}: no section {', '.join(missing)}")
    if list(found) != list(SECTIONS):
        raise TimingError(f"{source}: sections in the order {', '.join(found)}")
    if any(line.strip() for _, line in found["end"]):
        raise TimingError(f"{source}: text after the end")
    return found


def number_of(text, source, number):
    try:
        return spice.number(text, "value")
    except spice.SpiceError:
        raise TimingError(f"{source}:{number}: {text!r} is not a number") from None


def read_setup(lines, source):
    setup = {}
    for number, line in lines:
        words = line.split(None, 1)
        if len(words) != 2:
            raise TimingError(f"{source}:{number}: cannot read setup line {line!r}")
        setup[words[0]] = words[1]
    for key in ("design", "liberty", "spef", "load_pf", "input_slew_ns", "density", "constants"):
        if key not in setup:
            raise TimingError(f"{source}: the setup has no {key}")
    return setup


def read_area(lines, source):
    values = {}
    kinds = {}
    for number, line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "cells" and len(words) == 4:
            kinds[words[1]] = (int(number_of(words[2], source, number)), number_of(words[3], source, number))
        elif words[0] == "site" and len(words) == 4:
            values["site"] = (words[1], number_of(words[2], source, number), number_of(words[3], source, number))
        elif words[0] == "rows" and len(words) == 3:
            values["rows"] = tuple(int(number_of(word, source, number)) for word in words[1:])
        elif words[0] in ("core", "die") and len(words) == 5:
            values[words[0]] = tuple(number_of(word, source, number) for word in words[1:])
        else:
            raise TimingError(f"{source}:{number}: cannot read area line {line!r}")
    missing = [key for key in ("site", "rows", "core", "die") if key not in values]
    missing += [f"cells {kind}" for kind in ("logic", "tap", "fill") if kind not in kinds]
    if missing:
        raise TimingError(f"{source}: the area has no {', '.join(missing)}")
    site, width, height = values["site"]
    return Area(site, width, height, values["rows"][0], values["rows"][1], values["core"], values["die"], kinds)


ANNOTATION = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")


def read_annotation(lines, source):
    """The pins that drive a net with no parasitics; a partly annotated net fails."""
    found = {}
    current = None
    for number, line in lines:
        match = ANNOTATION.match(line.strip())
        if match:
            current = match.group(2)
            if current in found:
                raise TimingError(f"{source}:{number}: {current} drivers are counted twice")
            found[current] = (int(match.group(1)), [])
        elif line.strip() and current and line.startswith(" "):
            found[current][1].append(line.strip())
        elif line.strip():
            raise TimingError(f"{source}:{number}: cannot read annotation line {line!r}")
    for kind in ("unannotated", "partially unannotated"):
        if kind not in found:
            raise TimingError(f"{source}: the annotation gives no count of {kind} drivers")
        count, pins = found[kind]
        if count != len(pins):
            raise TimingError(f"{source}: {count} {kind} drivers are counted and {len(pins)} listed")
    if found["partially unannotated"][1]:
        raise TimingError(f"{source}: nets with partial parasitics at {', '.join(found['partially unannotated'][1])}")
    return found["unannotated"][1]


POINT = re.compile(r"^(?P<numbers>(?:\s*-?\d+(?:\.\d+)?)+)\s+(?P<edge>[v^])\s+(?P<what>\S.*?)\s*$")
DESCRIPTION = re.compile(r"^(?P<pin>\S+) \((?P<cell>[^)]+)\)$")
SUMMARY = re.compile(r"^\s*(-?\d+(?:\.\d+)?)(?:\s+(-?\d+(?:\.\d+)?))?\s+(data arrival time|data required time|"
                     r"max_delay|output external delay|slack \((?:MET|VIOLATED)\))$")
HEADERS = ("Path Group:", "Path Type:", "Corner:", "Fanout")


def read_paths(lines, source):
    paths = []
    current = None
    for number, line in lines:
        stripped = line.strip()
        if not stripped or set(stripped) == {"-"}:
            continue
        if stripped.startswith("Startpoint:"):
            current = TimingPath(stripped.split(":", 1)[1].split(" (")[0].strip(), None)
            paths.append(current)
            continue
        if current is None:
            raise TimingError(f"{source}:{number}: {line!r} before any Startpoint")
        if stripped.startswith("Endpoint:"):
            current.end = stripped.split(":", 1)[1].split(" (")[0].strip()
            continue
        if stripped.startswith(HEADERS):
            continue
        summary = SUMMARY.match(line)
        if summary:
            if summary.group(3) == "data arrival time" and current.arrival is None:
                current.arrival = number_of(summary.group(1), source, number)
            continue
        point = POINT.match(line)
        if not point:
            raise TimingError(f"{source}:{number}: cannot read path line {line!r}")
        values = [number_of(word, source, number) for word in point.group("numbers").split()]
        what = point.group("what")
        edge = "rise" if point.group("edge") == "^" else "fall"
        if what == "input external delay" and len(values) == 2:
            continue
        described = DESCRIPTION.match(what)
        if not described or len(values) not in (3, 5):
            raise TimingError(f"{source}:{number}: cannot read path line {line!r}")
        fanout, capacitance = (int(values[0]), values[1]) if len(values) == 5 else (None, None)
        current.points.append(Point(described.group("pin"), described.group("cell"), edge, values[-2], values[-1],
                                    values[-3], capacitance, fanout))
    if not paths:
        raise TimingError(f"{source}: no paths")
    for path in paths:
        if path.end is None or path.arrival is None or len(path.points) < 2:
            raise TimingError(f"{source}: the path from {path.start} is incomplete")
        if abs(path.points[-1].time - path.arrival) > 1e-3:
            raise TimingError(f"{source}: the path to {path.end} arrives at {path.arrival} and its last point at "
                              f"{path.points[-1].time}")
        if path.points[0].pin != path.start or path.points[-1].pin != path.end:
            raise TimingError(f"{source}: the path from {path.start} to {path.end} runs from {path.points[0].pin} "
                              f"to {path.points[-1].pin}")
    ends = [path.end for path in paths]
    twice = sorted({end for end in ends if ends.count(end) > 1})
    if twice:
        raise TimingError(f"{source}: more than one path to {', '.join(twice)}")
    return paths


POWER_ROW = re.compile(r"^(?P<name>\S+)\s+(?P<values>(?:-?\d\.\d+e[-+]\d+\s+){3}-?\d\.\d+e[-+]\d+)\s*(?P<rest>.*)$")
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
POWER_HEADERS = ("Group", "Power", "Internal")


def read_power(lines, source):
    total = None
    instances = {}
    for number, line in lines:
        stripped = line.strip()
        if not stripped or set(stripped) == {"-"} or stripped.startswith(POWER_HEADERS):
            continue
        if re.fullmatch(r"(?:-?\d+\.\d%\s*)+", stripped):
            continue
        words = stripped.split()
        if len(words) in (5, 6) and words[0] in ("Total", *POWER_GROUPS):
            values = [number_of(word, source, number) for word in words[1:5]]
            if len(words) == 6 and not re.fullmatch(r"-?\d+\.\d%", words[5]):
                raise TimingError(f"{source}:{number}: cannot read power line {line!r}")
            if words[0] == "Total":
                if total is not None:
                    raise TimingError(f"{source}:{number}: a second total")
                total = Power(*values)
            continue
        if len(words) == 5:
            values = [number_of(word, source, number) for word in words[:4]]
            if words[4] in instances:
                raise TimingError(f"{source}:{number}: instance {words[4]} is given twice")
            instances[words[4]] = Power(*values)
            continue
        raise TimingError(f"{source}:{number}: cannot read power line {line!r}")
    if total is None:
        raise TimingError(f"{source}: the power report has no total")
    return total, instances


def read_report(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TimingError(f"cannot read {path}: {error.strerror}") from None
    return parse_report(text, str(path))


def parse_report(text, source="report"):
    found = sections(text, source)
    setup = read_setup(found["setup"], source)
    area = read_area(found["area"], source)
    unannotated = read_annotation(found["annotation"], source)
    paths = read_paths(found["paths"], source)
    power, instances = read_power(found["power"], source)
    return StaReport(setup, area, unannotated, paths, power, instances)


def check_coverage(report, found, source):
    """Every output has its path, every logic instance is placed, and only open pins lack parasitics."""
    ends = {path.end for path in report.paths}
    missing = [bit for bit in found.module.outputs if bit not in ends]
    if missing:
        raise TimingError(f"{source}: no path to {', '.join(missing)}")
    if report.area.cells["logic"][0] != len(found.instances):
        raise TimingError(f"{source}: {report.area.cells['logic'][0]} logic cells placed, "
                          f"and the netlist has {len(found.instances)}")
    open_pins = {f"{name}/{pin}" for name, instance in found.instances.items() for pin, net in instance.pins
                 if net is None}
    stray = [pin for pin in report.unannotated if pin not in open_pins]
    if stray:
        raise TimingError(f"{source}: no parasitics on the nets of {', '.join(stray)}")
    unpowered = sorted(name for name in found.instances if name not in report.instances)
    if unpowered:
        raise TimingError(f"{source}: the power report has no {', '.join(unpowered)}")


# netlist

@functools.lru_cache(maxsize=None)
def cell_spec(name):
    return cells.cell_spec(name)


def cell_pins(block):
    """netlist.Pins of every cell that the block's netlist may use."""
    pins = {name: netlist.Pins((), tuple(levels)) for name, levels in block.ties.items()}
    for own in cells.KIT_TWINS:
        for name in (own, cells.kit_twin(own)):
            spec = cells.cell_spec(name)
            pins[name] = netlist.Pins(spec.inputs, (spec.output,))
    return pins


def structure(block):
    try:
        return netlist.analyse(block.netlist, cell_pins(block))
    except netlist.NetlistError as error:
        raise TimingError(str(error)) from None


def evaluate(found, block, vector):
    """Every net's level and every logic instance's input state for one vector of the block's inputs."""
    levels = {bit: (vector >> position) & 1 for position, bit in enumerate(found.module.inputs)}
    states = {}
    for name in found.order:
        instance = found.instances[name]
        if instance.cell in block.ties:
            for pin, level in block.ties[instance.cell].items():
                if instance.net(pin) is not None:
                    levels[instance.net(pin)] = level
            continue
        spec = cell_spec(instance.cell)
        state = tuple(levels[instance.net(pin)] for pin in spec.inputs)
        states[name] = state
        index = sum(value << position for position, value in enumerate(state))
        levels[instance.net(spec.output)] = spec.table[index]
    return levels, states


def bus_value(levels, name, width):
    return sum(levels[f"{name}[{bit}]"] << bit for bit in range(width))


def check_sum(levels, vector):
    """The block must add: {CO, S} = A + CI, or its states are not the block's."""
    expected = bus_value(levels, "A", 8) + levels["CI"]
    found = bus_value(levels, "S", 8) + (levels["CO"] << 8)
    if found != expected:
        raise TimingError(f"vector {vector}: the netlist gives {found}, and A + CI is {expected}")


def block_states(block):
    """[(levels, states)] for every vector of the block's inputs, each checked against A + CI."""
    found = structure(block)
    width = len(found.module.inputs)
    results = []
    for vector in range(1 << width):
        levels, states = evaluate(found, block, vector)
        check_sum(levels, vector)
        results.append((levels, states))
    return found, results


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


def read_netlist_text(path):
    try:
        return Path(path).read_text()
    except OSError:
        raise TimingError(f"no extracted netlist {path}") from None


# parasitics

def spef_capacitances(path):
    """Total capacitance of every net of a SPEF, in pF."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TimingError(f"cannot read {path}: {error.strerror}") from None
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(PF|FF)\s*$", text, re.M)
    if not unit:
        raise TimingError(f"{path}: no *C_UNIT in PF or FF")
    scale = float(unit.group(1)) * (1.0 if unit.group(2) == "PF" else 1e-3)
    names = {}
    mapping = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)\b", text, re.M | re.S)
    if mapping:
        for line in mapping.group(1).splitlines():
            if not line.strip():
                continue
            words = line.split()
            if len(words) != 2 or not words[0].startswith("*"):
                raise TimingError(f"{path}: cannot read name map line {line!r}")
            names[words[0]] = words[1].replace("\\", "")
    found = {}
    for match in re.finditer(r"^\*D_NET\s+(\S+)\s+(\S+)\s*$", text, re.M):
        key, value = match.groups()
        name = names.get(key, key.replace("\\", "")) if key.startswith("*") else key.replace("\\", "")
        if key.startswith("*") and key not in names:
            raise TimingError(f"{path}: net {key} is not in the name map")
        try:
            found[name] = spice.number(value) * scale
        except spice.SpiceError:
            raise TimingError(f"{path}: net {name} has capacitance {value!r}") from None
    if not found:
        raise TimingError(f"{path}: no *D_NET")
    return found


# path simulation

def node(net):
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net)


def sensitising_vectors(found, block, path, results=None):
    """Vectors before the start's edge under which every point of the path moves as the path says."""
    results = results if results is not None else [evaluate(found, block, vector)
                                                    for vector in range(1 << len(found.module.inputs))]
    inputs = list(found.module.inputs)
    if path.start not in inputs:
        raise TimingError(f"the path starts at {path.start}, which is not an input")
    position = inputs.index(path.start)
    nets = []
    for point in path.points:
        if "/" in point.pin:
            instance, pin = point.pin.rsplit("/", 1)
            if instance not in found.instances:
                raise TimingError(f"the path runs through {instance}, which is not in the netlist")
            if pin not in found.cells[found.instances[instance].cell].outputs:
                continue
            nets.append((found.instances[instance].net(pin), point.edge))
        else:
            nets.append((point.pin, point.edge))
    chosen = []
    for vector in range(1 << len(inputs)):
        if ((vector >> position) & 1) != (path.start_edge == "fall"):
            continue
        before, _ = results[vector]
        after, _ = results[vector ^ (1 << position)]
        if all((before[net], after[net]) == ((0, 1) if edge == "rise" else (1, 0)) for net, edge in nets):
            chosen.append(vector)
    return chosen


def path_deck(found, block, chosen_corner, path, vector, capacitances, circuits):
    """One transient of the whole block, every net with its SPEF capacitance, in which the path's start moves."""
    inputs = list(found.module.inputs)
    used = {}
    for net in sorted({*inputs, *found.module.outputs, *found.module.wires}):
        used.setdefault(node(net), []).append(net)
    clashes = [nets for nets in used.values() if len(nets) > 1]
    if clashes:
        raise TimingError(f"nets {', '.join(clashes[0])} take the same node name")
    missing = [nets[0] for nets in used.values() if nets[0] not in capacitances]
    if missing:
        raise TimingError(f"the parasitics give no capacitance of {', '.join(missing)}")
    lines = [f"* {block.design} ({block.title}) from {path.start} to {path.end} at {chosen_corner.name}",
             *chosen_corner.lines(), *[circuit.text() for circuit in circuits.values()]]
    lines += ["vvpwr vdd 0 " + f"{VDD:g}", "vvpb vpb 0 " + f"{VDD:g}"]
    for name in sorted(found.instances):
        instance = found.instances[name]
        circuit = circuits[instance.cell]
        connections = dict(common.supplies("vdd"))
        for port in circuit.ports:
            if port in connections:
                continue
            net = instance.net(port)
            connections[port] = node(net) if net is not None else f"open_{name}_{port}"
        lines.append(common.instance(name, circuit, connections))
    for net, capacitance in sorted(capacitances.items()):
        if node(net) in used:
            lines.append(f"c{node(net)} {node(net)} 0 {capacitance:.6g}p")
    inverter = circuits[block.inverter]
    spec = cell_spec(block.inverter)
    for index, output in enumerate(found.module.outputs):
        for load in range(LOAD_INVERTERS):
            connections = dict(common.supplies("vdd"), **{spec.inputs[0]: node(output),
                                                          spec.output: f"load_{index}_{load}"})
            lines.append(common.instance(f"load_{index}_{load}", inverter, connections))
    stop = EDGE_START_NS + spice.full_ramp(INPUT_SLEW_NS) + SETTLE_FACTOR * path.arrival + SETTLE_FLOOR_NS
    for position, net in enumerate(inputs):
        level = (vector >> position) & 1
        if net == path.start:
            lines.append(spice.pulse(f"v{node(net)}", node(net), VDD, INPUT_SLEW_NS, EDGE_START_NS,
                                     2 * stop, falling_first=bool(level)))
        else:
            lines.append(f"v{node(net)} {node(net)} 0 {VDD * level:g}")
    body = [f"tran 1p {stop:.4f}n 0 {MAX_STEP_PS}p",
            spice.delay_measure("measured", node(path.start), node(path.end), VDD, path.start_edge, path.end_edge),
            spice.echo("path_delay", "measured")]
    return "\n".join(lines + spice.control(body) + [".end", ""])


def simulated_delays(block, chosen_corner, path, folder, capacitances=None, states=None):
    """{vector: delay in ns} of the path in ngspice, for each vector that sensitises it."""
    found, results = states or block_states(block)
    capacitances = spef_capacitances(block.spef) if capacitances is None else capacitances
    vectors = sensitising_vectors(found, block, path, results)
    if not vectors:
        raise TimingError(f"no vector moves every point of the path from {path.start} to {path.end}")
    if len(vectors) > PATH_VECTOR_LIMIT:
        raise TimingError(f"{len(vectors)} vectors sensitise the path, more than {PATH_VECTOR_LIMIT}")
    used = sorted({instance.cell for instance in found.instances.values()} | {block.inverter})
    circuits = {}
    for cell in used:
        source = block.extracted / f"{cell}.spice"
        try:
            circuits[cell] = spice.subcircuits(read_netlist_text(source), str(source))[cell]
        except (KeyError, spice.SpiceError) as error:
            raise TimingError(f"{source}: no subcircuit {cell} ({error})") from None
    delays = {}
    for vector in vectors:
        deck = path_deck(found, block, chosen_corner, path, vector, capacitances, circuits)
        output = spice.run(deck, Path(folder) / f"v{vector}", "path")
        delays[vector] = spice.parse(output, ["path_delay"])["path_delay"] * 1e9
    return delays


def slowest(delays):
    """(vector, delay) of the largest delay, the first vector winning a tie."""
    if not delays:
        raise TimingError("no delays to pick the slowest of")
    keys = list(delays)
    vector = max(keys, key=lambda key: (delays[key], -keys.index(key)))
    return vector, delays[vector]


# reports/inc8.md

@dataclass(frozen=True)
class Result:
    report: StaReport
    static: Static
    liberty: Path


def significant(value, digits=3):
    """A number with the given significant digits and no exponent."""
    if value == 0:
        return "0"
    places = max(0, digits - 1 - int(f"{abs(value):e}".split("e")[1]))
    return f"{value:.{places}f}"


def collect(folder=FOLDER):
    """{block: {corner: Result}} for every block and corner."""
    found = {}
    for name, chosen in BLOCKS.items():
        states = block_states(chosen)
        for chosen_corner in CORNERS:
            path = report_path(folder, name, chosen_corner.name)
            report = read_report(path)
            if report.setup["design"] != chosen.design:
                raise TimingError(f"{path} times {report.setup['design']}, not {chosen.design}")
            check_coverage(report, states[0], path)
            library_path = chosen.liberty_path(chosen_corner.name)
            wanted = relative(library_path, False)
            if report.setup["liberty"] != wanted:
                raise TimingError(f"{path} was timed with {report.setup['liberty']}, not {wanted}")
            found.setdefault(name, {})[chosen_corner.name] = Result(
                report, static_power(chosen, read_library(library_path), states), library_path)
    return found


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join(" --- " for _ in header) + "|"]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def power_text(watts):
    return significant(watts * 1e6)


def signed(new, old):
    return f"{100 * (new - old) / old:+.0f} %"


def compared(new, old, above="above", below="below"):
    share = 100 * (new - old) / old
    return f"{abs(share):.0f} % {above if share >= 0 else below}"


def figures_table(results):
    names = list(BLOCKS)
    tt = {name: results[name]["tt"] for name in names}
    rows = [
        ["core area (µm²)"] + [f"{tt[name].report.area.core_um2:.1f}" for name in names],
        ["logic cells"] + [str(tt[name].report.area.cells["logic"][0]) for name in names],
        ["area of the logic cells (µm²)"] + [f"{tt[name].report.area.cells['logic'][1]:.1f}" for name in names],
        ["taps and fillers"] + [f"{tt[name].report.area.cells['tap'][0]} and {tt[name].report.area.cells['fill'][0]}"
                                for name in names],
    ]
    for corner_name in ("tt", "ss"):
        rows.append([f"worst delay, {corner_name} (ns)"] +
                    [f"{results[name][corner_name].report.worst().arrival:.3f}" for name in names])
        worst = {name: results[name][corner_name].report.worst() for name in names}
        rows.append([f"worst path, {corner_name}"] + [f"{worst[name].start} → {worst[name].end}" for name in names])
    for corner_name in ("tt", "ss"):
        rows.append([f"static power, {corner_name} (µW)"] +
                    [power_text(results[name][corner_name].static.mean_w) for name in names])
    for corner_name in ("tt", "ss"):
        rows.append([f"switching power, {corner_name} (µW)"] +
                    [power_text(results[name][corner_name].report.power.dynamic) for name in names])
    return table(["figure"] + [BLOCKS[name].title for name in names], rows)


def paths_table(results):
    rows = []
    for name, chosen in BLOCKS.items():
        for corner_name in ("tt", "ss"):
            worst = results[name][corner_name].report.worst()
            edges = f"{worst.start_edge} to {worst.end_edge}"
            rows.append([chosen.title, corner_name, f"{worst.arrival:.3f}",
                         " → ".join([worst.start, *worst.cells, worst.end]), edges])
    return table(["block", "corner", "delay (ns)", "path", "edges"], rows)


def conditions_table(results):
    rows = []
    for name, chosen in BLOCKS.items():
        for corner_name in ("tt", "ss"):
            result = results[name][corner_name]
            rows.append([chosen.title, corner_name, relative(result.liberty), relative(result.report.setup["spef"]),
                         f"{1000 * float(result.report.setup['load_pf']):.2f}"])
    return table(["block", "corner", "Liberty", "parasitics", "output load (fF)"], rows)


def remarks(results):
    hd, twelve, kit = (results[name] for name in ("hd", "12t", "kit"))
    area = {name: results[name]["tt"].report.area for name in BLOCKS}
    delay = {name: {corner_name: results[name][corner_name].report.worst().arrival for corner_name in ("tt", "ss")}
             for name in BLOCKS}
    return [
        f"The merta_12t block takes {compared(area['12t'].core_um2, area['hd'].core_um2, 'more', 'less')} core area "
        f"than the merta_hd block, and its logic cells "
        f"{compared(area['12t'].cells['logic'][1], area['hd'].cells['logic'][1], 'more', 'less')} cell area, "
        "because every cell is 1.5 times as tall at the same width. The logic cells of the kit twin take "
        f"{compared(area['kit'].cells['logic'][1], area['hd'].cells['logic'][1], 'more', 'less')} area than those "
        "of merta_hd, because the long channels of the ratio cells make MAJ3_X1 and GEN2_X1 wider than maj3_1 "
        "and a21o_1.",
        "",
        f"At tt the worst delay of merta_12t lies {compared(delay['12t']['tt'], delay['hd']['tt'])} that of merta_hd, "
        f"and that of the kit twin {compared(delay['kit']['tt'], delay['hd']['tt'])}. From tt to ss the worst delay "
        f"changes by {signed(delay['hd']['ss'], delay['hd']['tt'])} in merta_hd, "
        f"{signed(delay['12t']['ss'], delay['12t']['tt'])} in merta_12t and "
        f"{signed(delay['kit']['ss'], delay['kit']['tt'])} in the kit twin. The kit twin's figures "
        "at tt and ss come from two sources of Liberty (the kit's own at tt, the extracted cells at ss), so its "
        "change with the corner holds the difference between the two as well.",
        "",
        "The static power of a merta block is that of its ratioed cells, whose comparator node conducts from VPWR "
        f"to VGND in most input states. It is {power_text(twelve['tt'].static.mean_w)} µW for merta_12t at tt, "
        f"where the kit twin leaks {power_text(kit['tt'].static.mean_w)} µW, and it is "
        f"{twelve['tt'].static.mean_w / twelve['tt'].report.power.dynamic:.0f} times the switching power of the "
        "same block at the stated activity.",
    ]


def unstated_text(results):
    corners = {}
    for name in BLOCKS:
        for corner_name in ("tt", "ss"):
            for cell in results[name][corner_name].static.unstated:
                corners.setdefault(cell, [])
                if corner_name not in corners[cell]:
                    corners[cell].append(corner_name)
    if not corners:
        return ""
    parts = [f"{cell.removeprefix(cells.KIT_PREFIX)} at {' and '.join(found)}" for cell, found in corners.items()]
    return (f"The Liberty gives no leakage for {' and for '.join(parts)}, because ngspice did not resolve it "
            f"(below {RESOLVED_W * 1e12:.1f} pW), so these cells are left out of the sum. ")


def definitions(results):
    twelve = results["12t"]["tt"]
    return [
        "Each block is constrained by one set_max_delay of 100 ns from every input to every output, with an "
        f"input transition of {INPUT_SLEW_NS:g} ns (20 to 80 %) on every input and a load of {LOAD_INVERTERS} inputs "
        "of the library's own inverter (INV_X1, or inv_1 for the kit twin) on every output, as in the benches. The "
        "worst delay is the latest arrival at an output, from the 50 % crossing of the input.",
        "",
        "The static power is the mean, over all 512 vectors of A and CI, of the sum of each logic cell's Liberty "
        "leakage in the input state that the vector gives it. " + unstated_text(results) +
        "OpenSTA's report_power weighs the states with probabilities propagated as if every net were "
        f"independent, and gives {power_text(twelve.report.power.leakage)} µW for merta_12t at tt.",
        "",
        f"The switching power is the internal and net switching power of report_power, with each input toggling "
        f"with a probability of {ACTIVITY:g} in every cycle of {FREQUENCY_MHZ:g} MHz (a transition density of "
        f"{DENSITY_PER_NS:g} per ns, duty 0.5) and the tie outputs held. The internal power of a merta cell "
        "is its supply energy per transition less its static power over the same time, so it can be below zero.",
        "",
        "The kit has no Liberty at 1.8 V and 100 C. The kit twin is therefore timed at ss with Liberty that "
        "merta/characterise.py writes from the kit's cells as `signoff extract` takes them from the kit's "
        "layouts, at ss, 1.8 V and 100 C, on the same grid and with the same definitions as the merta libraries. "
        "The kit's ss_100C_1v60 library was not used, because its supply is 0.2 V lower. At tt the kit's own "
        "tt_025C_1v80 library is used.",
    ]


def tree_name(root=ROOT):
    try:
        return commit_name(root)
    except ReportError as error:
        raise TimingError(str(error)) from None


def render(results, tree):
    lines = [
        f"<!-- generated by {COMMAND} (python3 -m merta.timing report) from the STA reports of make timing "
        f"on {tree}; do not edit -->",
        "",
        "# inc8 in merta_hd, merta_12t and the kit",
        "",
        "The incrementer inc8 is placed and routed by `make block` in merta_hd rows and in merta_12t rows, and "
        "its kit twin, the same netlist built from sky130_fd_sc_hd cells, in the kit's unithd rows. OpenSTA "
        "(block/sta.tcl in OpenROAD) times each routed block at tt (1.8 V, 25 C) and ss (1.8 V, 100 C) with the "
        f"parasitics that OpenROAD extracted from its routing. The figures come from `make timing` on {tree}.",
        "",
        *figures_table(results),
        "",
        *remarks(results),
        "",
        "## Worst paths",
        "",
        *paths_table(results),
        "",
        "## Conditions",
        "",
        *conditions_table(results),
        "",
        *definitions(results),
        "",
        "tests/test_inc8_timing.py compares the worst path of merta_12t at tt with an ngspice simulation of the "
        "whole block on its extracted cells, and the static power of merta_12t at tt with the currents of the "
        "static bench.",
        "",
    ]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m merta.timing")
    commands = parser.add_subparsers(dest="command", required=True)
    sta = commands.add_parser("sta", help="time one block at one corner")
    sta.add_argument("block", choices=list(BLOCKS))
    sta.add_argument("corner", choices=[found.name for found in CORNERS])
    sta.add_argument("--folder", default=str(FOLDER))
    written = commands.add_parser("report", help="write reports/inc8.md from the STA reports")
    written.add_argument("--folder", default=str(FOLDER))
    written.add_argument("--out", default=str(REPORT))
    options = parser.parse_args(arguments)
    try:
        if options.command == "sta":
            worst = run_sta(options.block, options.corner, options.folder).worst()
            print(f"{BLOCKS[options.block].title} at {options.corner}: worst {worst.arrival:.4f} ns, "
                  f"{worst.start} to {worst.end}")
            return 0
        text = render(collect(options.folder), tree_name())
    except TimingError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    Path(options.out).write_text(text)
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
