import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from merta import spice
from merta.timing.blocks import (DENSITY_PER_NS, FOLDER, INPUT_SLEW_NS, LOAD_INVERTERS, PDK_ROOT, ROOT, TimingError,
                                 find_block, find_corner, report_path)
from merta.timing.logic import structure
from merta.timing.power import read_library

OPENROAD = os.environ.get("OPENROAD", "openroad")
STA_SCRIPT = ROOT / "block" / "sta.tcl"

SECTIONS = ("setup", "area", "annotation", "fanout", "paths", "power", "end")


# OpenSTA runs

def output_load(library, inverter):
    """Four inputs of the library's inverter, in pF."""
    found = library.library.cells.get(inverter)
    if found is None or "A" not in found.pins or found.pins["A"].capacitance is None:
        raise TimingError(f"{library.library.name} has no input capacitance of {inverter}")
    return LOAD_INVERTERS * found.pins["A"].capacitance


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


@dataclass(frozen=True)
class Fanout:
    loads: int
    capacitance: float


@dataclass
class StaReport:
    setup: dict
    area: Area
    unannotated: list
    fanout: dict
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


def read_fanout(lines, source):
    """{net: Fanout} of every signal net, with its loads and its capacitance in pF."""
    found = {}
    for number, line in lines:
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or not words[1].isdigit():
            raise TimingError(f"{source}:{number}: cannot read fanout line {line!r}")
        if words[0] in found:
            raise TimingError(f"{source}:{number}: net {words[0]} is given twice")
        found[words[0]] = Fanout(int(words[1]), number_of(words[2], source, number))
    if not found:
        raise TimingError(f"{source}: the fanout section lists no net")
    return found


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
    fanout = read_fanout(found["fanout"], source)
    paths = read_paths(found["paths"], source)
    power, instances = read_power(found["power"], source)
    return StaReport(setup, area, unannotated, fanout, paths, power, instances)


def netlist_loads(found):
    """{net: loads} of every connected net of the netlist, an output port counting as one load."""
    nets = set(found.driver) | set(found.loads)
    return {net: len(found.loads.get(net, ())) + (net in found.module.outputs) for net in nets}


def check_coverage(report, found, source):
    """Every output has its path, every logic instance is placed, every net has the netlist's loads, and only
    open pins lack parasitics."""
    ends = {path.end for path in report.paths}
    missing = [bit for bit in found.module.outputs if bit not in ends]
    if missing:
        raise TimingError(f"{source}: no path to {', '.join(missing)}")
    if report.area.cells["logic"][0] != len(found.instances):
        raise TimingError(f"{source}: {report.area.cells['logic'][0]} logic cells placed, "
                          f"and the netlist has {len(found.instances)}")
    wanted = netlist_loads(found)
    unknown = sorted(net for net in report.fanout if net not in wanted)
    if unknown:
        raise TimingError(f"{source}: the fanout lists {', '.join(unknown)}, which the netlist lacks")
    for net in sorted(wanted):
        if net not in report.fanout:
            raise TimingError(f"{source}: the fanout has no net {net}")
        if report.fanout[net].loads != wanted[net]:
            raise TimingError(f"{source}: net {net} has {report.fanout[net].loads} loads, and {wanted[net]} "
                              "in the netlist")
    open_pins = {f"{name}/{pin}" for name, instance in found.instances.items() for pin, net in instance.pins
                 if net is None}
    stray = [pin for pin in report.unannotated if pin not in open_pins]
    if stray:
        raise TimingError(f"{source}: no parasitics on the nets of {', '.join(stray)}")
    unpowered = sorted(name for name in found.instances if name not in report.instances)
    if unpowered:
        raise TimingError(f"{source}: the power report has no {', '.join(unpowered)}")
