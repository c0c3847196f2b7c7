import argparse
import itertools
import json
import math
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from merta import frontplot, rules, schematic, spice, threshold
from merta.cells import (KIT_TWINS, SUPPLIES, CellError, arcs, balance, cell_spec, delta_v, imbalance, kit_twin,
                         least, static_figures)
from merta.layout import Frame, finger_count
from merta.spice import (Corner, SpiceError, control, delay_measure, echo, parse, pulse,
                         run_all, subcircuit, switching_point)

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "xschem"
RUNS = ROOT / "build" / "sizing"
SCHEMATICS = ROOT / "xschem"
CHOICE = ROOT / "merta" / "sizing_choice.toml"
# the sizes that the schematics hold: INV_X1 from the sweep, the ratio cells from the long-channel study
APPLIED = ROOT / "merta" / "study_choice.toml"
REPORT = ROOT / "reports" / "sizing.md"

CORNERS = (Corner("tt", "tt", 25), Corner("ss", "ss", 100))
PROCESSES = ("tt", "ff", "ss", "sf", "fs")
TEMPERATURES = (-40, 25, 100)
# ratio cells are screened here for information only; the sweep and sign-off keep to CORNERS
SCREEN = tuple(Corner(f"{process}_{temp:g}".replace("-", "m"), process, temp)
               for process in PROCESSES for temp in TEMPERATURES)
VDD = 1.8
DV_FLOOR_MV = 100.0
LOADS = 4
SLEW_NS = 0.1
RISE_AT_NS = 0.1
FALL_AT_NS = 1.4
STOP_NS = 2.8
STEP_PS = 10
NFET, PFET = rules.LIMITS.models
TEMPLATE = rules.template("hd")
# the drawn row limits a finger, the p row more than its band because of the HVTP strip
FINGER_LIMITS = Frame(TEMPLATE).finger_limits
UNIT_L = rules.LIMITS.min_l
DELTA_W = rules.LIMITS.sim_min_w

# whole-percent comparison lets the second objective decide between near-equal cells
RANK_STEP_PCT = 1.0


class SizingError(RuntimeError):
    pass


def meets_floor(least_mv):
    return least_mv >= DV_FLOOR_MV


def rank_key(entry):
    step = RANK_STEP_PCT
    return (round(entry["cell_pct"] / step), round(entry["arc_pct"] / step),
            entry["cell_pct"], entry["arc_pct"], entry["index"])


# sizes

def device_size(model, width, length, name):
    count = finger_count(width, FINGER_LIMITS[model], name)
    rules.check_device(model, width // count, length, name=name)
    return (width, length, count)


@dataclass(frozen=True)
class Point:
    wn: int
    wp: int
    ln: int
    ld: int
    won: int
    wop: int
    lp: int = UNIT_L
    lo: int = UNIT_L


LAYOUT = {
    "MAJ3_X1": {"p": ("MPA", "MPB"), "n": {"MNC": 1}},
    "GEN2_X1": {"p": ("MPP1", "MPG0"), "n": {"MNG1": 2}},
}
SIZED_CELLS = ("INV_X1",) + tuple(LAYOUT)


def sizes(cell, point):
    """Device instance to (W nm, L nm, nf)."""
    if cell == "INV_X1":
        return {"MN": device_size(NFET, point.won, UNIT_L, "MN"),
                "MP": device_size(PFET, point.wop, UNIT_L, "MP")}
    layout = LAYOUT[cell]
    found = {}
    for name in layout["p"]:
        found[name] = device_size(PFET, point.wp, point.lp, name)
    for name, weight in layout["n"].items():
        found[name] = device_size(NFET, weight * point.wn, point.ln, name)
    found["MND"] = device_size(NFET, DELTA_W, point.ld, "MND")
    found["MNO"] = device_size(NFET, point.won, point.lo, "MNO")
    found["MPO"] = device_size(PFET, point.wop, point.lo, "MPO")
    return found


# decks

def literal_values(sized):
    """Sizes written out, a fingered device as that many parallel single fingers, as Magic extracts it."""
    uneven = [device for device, (width, _, count) in sized.items() if width % count]
    if uneven:
        raise SizingError(f"{', '.join(uneven)}: the width does not split into equal fingers on the grid")
    return {device: {"W": f"{rules.um(width // count):g}", "L": f"{rules.um(length):g}", "nf": "1", "m": str(count)}
            for device, (width, length, count) in sized.items()}


def point_name(cell, index, probe=False):
    return f"{cell}_{'probe_' if probe else ''}p{index}"


# Every point gets its own subcircuit with its sizes written as numbers, because in hsa mode a size given
# as a parameter expression simulates unlike the same size written out. MAJ3_X1's comparator node at
# A B C = 101, ss 100 C, is 0.8313 V with MNC at L={1.00} and 0.8338 V with L=1.00, as extracted.
# A device of two fingers (W=1 nf=2) also differs from the two devices of 0.5 um that are drawn and
# extracted: MAJ3_X1's switching point at ss 100 C is 0.9378 V against 0.9338 V.
def header(title, corner, definitions):
    """Title, corner and subcircuits, each (netlist, sizes, name, extra ports)."""
    lines = [title] + corner.lines()
    for netlist, sized, name, extra in definitions:
        lines.append(subcircuit(netlist, name, literal_values(sized), extra))
    return lines


def instance(name, netlist, connections, subckt=None, extra=()):
    nodes = [connections[port] for port in netlist.ports] + list(extra)
    return f"x{name} {' '.join(nodes)} {subckt or netlist.cell}"


def supply_map(power="vdd"):
    return {"VGND": "0", "VNB": "0", "VPB": "vpb", "VPWR": power}


def load_lines(inverter, node, tag, subckt=None):
    lines = []
    for index in range(LOADS):
        connections = dict(supply_map(), A=node, Y=f"{tag}_l{index}")
        lines.append(instance(f"{tag}_l{index}", inverter, connections, subckt))
    return lines


def check_ports(spec, netlist):
    expected = tuple(sorted(spec.inputs)) + tuple(sorted(SUPPLIES)) + (spec.output,)
    if tuple(sorted(netlist.ports[:-1])) + (netlist.ports[-1],) != expected:
        raise SizingError(f"{netlist.cell} has ports {' '.join(netlist.ports)}")


def levels_deck(spec, netlist, inverter, inverter_size, points, corner):
    cell = netlist.cell
    lines = header(f"{cell} comparator levels at {corner.name}", corner,
                   [(netlist, sizes(cell, point), point_name(cell, index), ()) for index, point in enumerate(points)])
    lines += [f"vpb vpb 0 {VDD}", f"vhi vhi 0 {VDD}", f"vdd vdd 0 {VDD}"]
    for index in range(len(points)):
        for vector in spec.vectors():
            tag = f"{index}_{vector}"
            connections = dict(supply_map(f"p{tag}"), **{spec.output: f"o{tag}"})
            for pin, value in spec.pins(vector).items():
                connections[pin] = "vhi" if value else "0"
            lines.append(instance(f"v{tag}", netlist, connections, point_name(cell, index)))
            lines.append(f"vp{tag} p{tag} 0 {VDD}")
    names = []
    body = ["op"]
    for index in range(len(points)):
        for vector in spec.vectors():
            tag = f"{index}_{vector}"
            if spec.comparator:
                body += [f"let q = v(xv{tag}.cmp)", f"echo \"p{index}_c{vector} = $&q\""]
                names.append(f"p{index}_c{vector}")
            body += [f"let q = -i(vp{tag})", f"echo \"p{index}_s{vector} = $&q\""]
            names.append(f"p{index}_s{vector}")
    return "\n".join(lines + control(body) + [".end", ""]), names


def read_levels(spec, values, count):
    found = []
    for index in range(count):
        entry = {"static": {v: 1e6 * values[f"p{index}_s{v}"] for v in spec.vectors()}}
        if spec.comparator:
            entry["cmp"] = {v: values[f"p{index}_c{v}"] for v in spec.vectors()}
        found.append(entry)
    return found


def switching_deck(spec, netlist, inverter, inverter_size, points, corner):
    cell = netlist.cell
    definitions = [(inverter, inverter_size, inverter.cell, ())]
    definitions += [(netlist, sizes(cell, point), point_name(cell, index, True), ("cmp",))
                    for index, point in enumerate(points)]
    lines = header(f"{cell} switching point at {corner.name}", corner, definitions)
    lines += [f"vpb vpb 0 {VDD}", f"vdd vdd 0 {VDD}", "vc c 0 0"]
    for index in range(len(points)):
        connections = dict(supply_map(), **{pin: "0" for pin in spec.inputs}, **{spec.output: f"x{index}"})
        lines.append(instance(f"probe{index}", netlist, connections, point_name(cell, index, True), ("c",)))
        lines += load_lines(inverter, f"x{index}", f"probe{index}")
    names = []
    body = []
    for index in range(len(points)):
        found = switching_point(f"m{index}", "vc", f"x{index}", "c", VDD)
        # one sweep of the forcing source serves every probe
        body += found if index == 0 else found[1:]
        body.append(echo(f"p{index}_vm", f"m{index}"))
        names.append(f"p{index}_vm")
    return "\n".join(lines + control(body) + [".end", ""]), names


def stimulus(name, node):
    return pulse(name, node, VDD, SLEW_NS, RISE_AT_NS, FALL_AT_NS)


def delay_deck(spec, netlist, inverter, inverter_size, points, corner):
    cell = netlist.cell
    own_loads = cell == inverter.cell
    definitions = [] if own_loads else [(inverter, inverter_size, inverter.cell, ())]
    definitions += [(netlist, sizes(cell, point), point_name(cell, index), ()) for index, point in enumerate(points)]
    lines = header(f"{cell} arc delays at {corner.name}", corner, definitions)
    lines += [f"vpb vpb 0 {VDD}", f"vhi vhi 0 {VDD}", f"vdd vdd 0 {VDD}"]
    cell_arcs = arcs(spec)
    for index in range(len(points)):
        load = point_name(cell, index) if own_loads else None
        for number, arc in enumerate(cell_arcs):
            tag = f"{index}_{number}"
            connections = dict(supply_map(), **{spec.output: f"o{tag}", arc.pin: f"i{tag}"})
            for pin, value in arc.side:
                connections[pin] = "vhi" if value else "0"
            lines.append(instance(f"a{tag}", netlist, connections, point_name(cell, index)))
            lines.append(stimulus(f"vi{tag}", f"i{tag}"))
            lines += load_lines(inverter, f"o{tag}", f"a{tag}", load)
    names = []
    body = [f"tran 1p {STOP_NS}n 0 {STEP_PS}p"]
    for index in range(len(points)):
        for number, arc in enumerate(cell_arcs):
            tag = f"{index}_{number}"
            if arc.positive:
                edges = (("r", "rise", "rise"), ("f", "fall", "fall"))
            else:
                edges = (("r", "fall", "rise"), ("f", "rise", "fall"))
            for edge, given, taken in edges:
                name = f"p{index}_a{number}_{edge}"
                body.append(delay_measure(f"m{tag}_{edge}", f"i{tag}", f"o{tag}", VDD, given, taken))
                body.append(echo(name, f"m{tag}_{edge}"))
                names.append(name)
    return "\n".join(lines + control(body) + [".end", ""]), names


def read_delays(spec, values, count):
    found = []
    for index in range(count):
        pairs = []
        for number in range(len(arcs(spec))):
            pairs.append((1e12 * values[f"p{index}_a{number}_r"], 1e12 * values[f"p{index}_a{number}_f"]))
        found.append(pairs)
    return found


def weight_deck(cases, corner):
    """On-current of the delta device over a unit n device, gate and drain at VDD."""
    lines = [f"delta weight at {corner.name}"] + corner.lines()
    lines += [f"vd d 0 {VDD}"]
    body = []
    names = []
    for index, (unit_w, unit_l, delta_l) in enumerate(cases):
        lines.append(f"vu{index} d u{index} 0")
        lines.append(f"xu{index} u{index} d 0 0 {NFET} W={rules.um(unit_w):g} L={rules.um(unit_l):g} nf=1")
        lines.append(f"vt{index} d t{index} 0")
        lines.append(f"xt{index} t{index} d 0 0 {NFET} W={rules.um(DELTA_W):g} L={rules.um(delta_l):g} nf=1")
    body.append("op")
    for index in range(len(cases)):
        body += [f"let q = i(vt{index}) / i(vu{index})", f"echo \"w{index} = $&q\""]
        names.append(f"w{index}")
    return "\n".join(lines + control(body) + [".end", ""]), names


# running

def chunks(items, count):
    items = list(items)
    size = -(-len(items) // count) if items else 0
    return [items[start:start + size] for start in range(0, len(items), size)] if size else []


@dataclass
class Batch:
    builder: object
    reader: object
    spec: object
    netlist: object
    inverter: object
    inverter_size: dict
    points: list
    corner: Corner
    tag: str
    parts: int = 1


def run_batches(batches):
    """Run every batch's decks together, at most four ngspice at a time, results per batch."""
    jobs = []
    plan = []
    for batch in batches:
        parts = batch.parts
        # a transient keeps the waveform of every node, so its decks hold few points
        if batch.builder is delay_deck:
            parts = max(parts, -(-len(batch.points) // DECK_POINTS))
        for number, group in enumerate(chunks(batch.points, parts)):
            deck, wanted = batch.builder(batch.spec, batch.netlist, batch.inverter, batch.inverter_size,
                                         group, batch.corner)
            jobs.append((deck, RUNS / batch.netlist.cell, f"{batch.tag}_{batch.corner.name}_{number}"))
            plan.append((batch, group, wanted))
    outputs = run_all(jobs)
    results = {id(batch): [] for batch in batches}
    for (batch, group, wanted), output in zip(plan, outputs):
        results[id(batch)] += batch.reader(batch.spec, parse(output, wanted), len(group))
    return [results[id(batch)] for batch in batches]


def read_switching(spec, values, count):
    return [values[f"p{index}_vm"] for index in range(count)]


def measure_delta_weights(cases, corner=CORNERS[0]):
    deck, names = weight_deck(cases, corner)
    values = parse(run_all([(deck, RUNS / "weights", f"weights_{corner.name}")])[0], names)
    return [values[f"w{index}"] for index in range(len(cases))]


def read_input(path, kind, remedy):
    """Text of an input file, refused when it is missing, unreadable, not UTF-8 or empty."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizingError(f"{path}: no such {kind} ({remedy})") from None
    except UnicodeDecodeError as error:
        raise SizingError(f"{path}: byte {error.start} is not UTF-8 text ({remedy})") from None
    except OSError as error:
        raise SizingError(f"{path}: cannot read the {kind} ({error.strerror})") from None
    if not text.strip():
        raise SizingError(f"{path}: the {kind} is empty ({remedy})")
    return text


def load_netlist(cell, folder=None):
    path = Path(folder or NETLISTS) / f"{cell}.spice"
    text = read_input(path, "netlist", "run `make netlists`")
    try:
        netlist = schematic.parse(text, cell, source=str(path))
        schematic.check_ports(netlist)
    except schematic.SchematicError as error:
        raise SizingError(str(error)) from None
    check_ports(cell_spec(cell), netlist)
    return netlist


def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


# grids

INVERTER_GRID = {
    "won": (420, 460, 500, 550, 600, 650),
    "wop": (420, 500, 600, 700, 800, 900, 1000, 1200, 1400, 1600, 1800, 2000),
}
COMPARATOR_GRID = {
    "wn": (420, 500),
    "wp": (550, 700, 850, 1000),
    "ln": (150, 180, 220, 300),
    "ld": (300, 400, 500, 600, 800, 1000),
}
OUTPUT_GRID = {
    "won": (420, 650, 840),
    "wop": (600, 800, 1000, 1400),
}


def inverter_points():
    return [Point(0, 0, 0, 0, won, wop) for won, wop in itertools.product(*INVERTER_GRID.values())]


def comparator_points():
    return list(itertools.product(*COMPARATOR_GRID.values()))


def output_points():
    return list(itertools.product(*OUTPUT_GRID.values()))


def total_width(sized):
    return sum(width for width, _, _ in sized.values())


def size_inverter(netlist):
    spec = cell_spec("INV_X1")
    points = inverter_points()
    delays, = run_batches([Batch(delay_deck, read_delays, spec, netlist, netlist, None, points, CORNERS[0],
                                 "delay", 4)])
    entries = []
    for index, (point, pairs) in enumerate(zip(points, delays)):
        figures = balance(pairs)
        entries.append({"index": index, "point": point, "cell_pct": figures.cell_pct,
                        "arc_pct": figures.arc_pct, "tplh": figures.tplh, "tphl": figures.tphl,
                        "width": total_width(sizes("INV_X1", point))})
    entries.sort(key=lambda e: (round(e["cell_pct"] / RANK_STEP_PCT), e["width"], e["cell_pct"], e["index"]))
    return entries, len(points)


def size_cell(cell, netlist, inverter, inverter_size):
    spec = cell_spec(cell)
    comparators = comparator_points()
    outputs = output_points()
    base = Point(*comparators[0], *outputs[0])

    batches = []
    for corner in CORNERS:
        batches.append(Batch(levels_deck, read_levels, spec, netlist, inverter, inverter_size,
                             [Point(*c, base.won, base.wop) for c in comparators], corner, "levels", 3))
        batches.append(Batch(switching_deck, read_switching, spec, netlist, inverter, inverter_size,
                             [Point(*comparators[0], *o) for o in outputs], corner, "switching"))
    results = run_batches(batches)
    levels = {corner.name: results[2 * n] for n, corner in enumerate(CORNERS)}
    switching = {corner.name: results[2 * n + 1] for n, corner in enumerate(CORNERS)}

    survivors = []
    screened = 0
    for c_index, comparator in enumerate(comparators):
        for o_index, output in enumerate(outputs):
            screened += 1
            leasts = {}
            for corner in CORNERS:
                figures = delta_v(spec, switching[corner.name][o_index], levels[corner.name][c_index]["cmp"])
                leasts[corner.name] = least(figures)
            if all(meets_floor(value) for value, _ in leasts.values()):
                survivors.append((Point(*comparator, *output), leasts))

    entries = []
    if survivors:
        delays, = run_batches([Batch(delay_deck, read_delays, spec, netlist, inverter, inverter_size,
                                     [point for point, _ in survivors], CORNERS[0], "delay", 8)])
        for index, ((point, leasts), pairs) in enumerate(zip(survivors, delays)):
            figures = balance(pairs)
            entries.append({"index": index, "point": point, "cell_pct": figures.cell_pct,
                            "arc_pct": figures.arc_pct, "tplh": figures.tplh, "tphl": figures.tphl,
                            "worst_arc": arcs(spec)[figures.worst_arc].label,
                            "delays": pairs,
                            "least_dv": {name: value for name, (value, _) in leasts.items()}})
    entries.sort(key=rank_key)
    return entries, screened, len(survivors)


# final figures

def full_figures(cell, netlist, inverter, inverter_size, points, corners):
    """Least Delta V per corner, static current per corner and balance at tt, on whole cells."""
    spec = cell_spec(cell)
    batches = []
    for corner in corners:
        batches.append(Batch(levels_deck, read_levels, spec, netlist, inverter, inverter_size, points, corner,
                             "final_levels"))
        if spec.comparator:
            batches.append(Batch(switching_deck, read_switching, spec, netlist, inverter, inverter_size, points,
                                 corner, "final_switching"))
    if any(corner.name == CORNERS[0].name for corner in corners):
        batches.append(Batch(delay_deck, read_delays, spec, netlist, inverter if cell != "INV_X1" else netlist,
                             inverter_size, points, CORNERS[0], "final_delay"))
    results = iter(run_batches(batches))
    found = [{"corners": {}} for _ in points]
    for corner in corners:
        levels = next(results)
        switching = next(results) if spec.comparator else [None] * len(points)
        for entry, level, point_vm in zip(found, levels, switching):
            figures = static_figures(level["static"])
            if spec.comparator:
                value, vector = least(delta_v(spec, point_vm, level["cmp"]))
                figures.update(vm=point_vm, least_dv=value, least_vector=spec.label(vector))
            entry["corners"][corner.name] = figures
    if any(corner.name == CORNERS[0].name for corner in corners):
        for entry, pairs in zip(found, next(results)):
            figures = balance(pairs)
            entry.update(tplh=figures.tplh, tphl=figures.tphl, cell_pct=figures.cell_pct,
                         arc_pct=figures.arc_pct, worst_arc=arcs(spec)[figures.worst_arc].label,
                         delays=[list(pair) for pair in pairs])
    return found


def screen_figures(cell, netlist, inverter, inverter_size, point, corners=SCREEN):
    """Least Delta V and its vector of one point at every screen corner."""
    found = full_figures(cell, netlist, inverter, inverter_size, [point], corners)[0]["corners"]
    return {name: {"least_dv": data["least_dv"], "least_vector": data["least_vector"]}
            for name, data in found.items()}


def corners_below(screen, limit_mv):
    """Names of the screen corners whose least Delta V is under the limit, the least first."""
    order = [corner.name for corner in SCREEN]
    unknown = sorted(set(screen) - set(order))
    if unknown:
        raise SizingError(f"{', '.join(unknown)} is not a screen corner")
    below = [(data["least_dv"], order.index(name), name) for name, data in screen.items()
             if data["least_dv"] < limit_mv]
    return [name for _, _, name in sorted(below)]


def wrong_corners(screen):
    return corners_below(screen, 0.0)


def thin_corners(screen):
    """Corners decided rightly but with a least Delta V under the floor."""
    wrong = wrong_corners(screen)
    return [name for name in corners_below(screen, DV_FLOOR_MV) if name not in wrong]


def windows(cell, delta_lengths, weights):
    """Window of every S at every realisable delta, and the widest choice."""
    function = threshold.CELLS[cell].function
    deltas = [threshold.exact(round(weight, 3)) for weight in weights]
    rows = []
    for subset in function.ratio_subsets():
        for length, delta in zip(delta_lengths, deltas):
            window = function.ratio_form(subset, delta).window()
            rows.append({"subset": list(subset), "ld": length, "delta": float(delta),
                         "low": float(window.low), "high": float(window.high),
                         "width": float(window.width)})
    choice = threshold.widest_window(function, deltas)
    return rows, list(choice.form.subset), float(choice.form.delta)


# choice file

def point_of(entry):
    return Point(**entry) if isinstance(entry, dict) else entry


def write_choice(chosen, path=None, generator="python3 -m merta.sizing sweep"):
    path = path or CHOICE
    lines = [f"# generated by {generator}", "# W and L in um, nf fingers", ""]
    for cell, point in chosen.items():
        lines.append(f"[{cell}]")
        for device, (width, length, count) in sizes(cell, point).items():
            lines.append(f"{device} = {{ W = {rules.um(width):g}, L = {rules.um(length):g}, nf = {count} }}")
        lines.append("")
    Path(path).write_text("\n".join(lines))


CHOICE_REMEDY = "restore it or run python3 -m merta.sizing sweep"


def choice_length(value, path, place):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{path}: {place} = {value!r} is not a positive length in um")
    try:
        return rules.nm(value)
    except rules.RuleError as error:
        raise SizingError(f"{path}: {place}: {error}") from None


def read_choice(path=None):
    """Chosen device sizes of every sized cell, each a point of the sweep's form."""
    path = Path(path or CHOICE)
    text = read_input(path, "choice file", CHOICE_REMEDY)
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error} ({CHOICE_REMEDY})") from None
    unknown = sorted(set(data) - set(SIZED_CELLS))
    if unknown:
        raise SizingError(f"{path}: {', '.join(unknown)} is not a cell that the sweep sizes")
    missing = [cell for cell in SIZED_CELLS if cell not in data]
    if missing:
        raise SizingError(f"{path}: no table for {', '.join(missing)} ({CHOICE_REMEDY})")
    chosen = {}
    for cell in SIZED_CELLS:
        devices = data[cell]
        if not isinstance(devices, dict):
            raise SizingError(f"{path}: {cell} is not a table of devices")
        chosen[cell] = {}
        for device, values in devices.items():
            if not isinstance(values, dict) or set(values) != {"W", "L", "nf"}:
                raise SizingError(f"{path}: {cell} {device} must give exactly W, L and nf")
            count = values["nf"]
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise SizingError(f"{path}: {cell} {device} has nf = {count!r}")
            chosen[cell][device] = (choice_length(values["W"], path, f"{cell} {device} W"),
                                    choice_length(values["L"], path, f"{cell} {device} L"), count)
        try:
            point_from_sizes(cell, chosen[cell])
        except (SizingError, rules.RuleError) as error:
            raise SizingError(f"{path}: {error}") from None
    return chosen


def netlist_sizes(netlist):
    return {device.instance.upper(): (device.w, device.l, device.nf) for device in netlist.devices}


def point_from_sizes(cell, sized):
    """The sweep point that gives these device sizes, refused when none does."""
    expected = set(sizes(cell, Point(DELTA_W, DELTA_W, UNIT_L, UNIT_L, DELTA_W, DELTA_W)))
    if set(sized) != expected:
        raise SizingError(f"{cell}: devices {' '.join(sorted(sized))} are not {' '.join(sorted(expected))}")
    if cell == "INV_X1":
        point = Point(0, 0, 0, 0, sized["MN"][0], sized["MP"][0])
    else:
        layout = LAYOUT[cell]
        (n_name, weight), = layout["n"].items()
        p_name = layout["p"][0]
        point = Point(sized[n_name][0] // weight, sized[p_name][0], sized[n_name][1],
                      sized["MND"][1], sized["MNO"][0], sized["MPO"][0], sized[p_name][1], sized["MNO"][1])
    if sizes(cell, point) != sized:
        raise SizingError(f"{cell}: device sizes {sized} are not a point of the sweep's form")
    return point



# apply

def schematic_value(nanometres):
    text = f"{rules.um(nanometres):.3f}"
    return text[:-1] if text.endswith("0") else text


def attribute_blocks(text, source="schematic"):
    """Spans of the attribute blocks of component lines, braces escaped with a backslash skipped."""
    spans = []
    for match in re.finditer(r"^C \{[^}]*\}[^{\n]*\{", text, re.MULTILINE):
        start = match.end()
        depth = 1
        position = start
        while depth:
            if position >= len(text):
                raise SizingError(f"{source}: unterminated attribute block")
            character = text[position]
            if character == "\\":
                position += 2
                continue
            depth += {"{": 1, "}": -1}.get(character, 0)
            position += 1
        spans.append((start, position - 1))
    return spans


def rewrite_schematic(text, devices, source="schematic"):
    """Set W, L and nf of the named instances and leave every other byte alone."""
    found = set()
    pieces = []
    last = 0
    for start, end in attribute_blocks(text, source):
        block = text[start:end]
        name = re.search(r"(?:^|\s)name=(\S+)", block)
        if not name or name.group(1).upper() not in devices:
            continue
        device = name.group(1).upper()
        if device in found:
            raise SizingError(f"{source}: instance {device} appears twice")
        found.add(device)
        width, length, count = devices[device]
        for key, value in (("W", schematic_value(width)), ("L", schematic_value(length)), ("nf", str(count))):
            block, replaced = re.subn(rf"(^|\s){key}=(\"[^\"]*\"|\S+)", lambda m: f"{m.group(1)}{key}={value}",
                                      block)
            if replaced != 1:
                raise SizingError(f"{source}: instance {device} has {replaced} {key}= attributes")
        pieces += [text[last:start], block]
        last = end
    missing = set(devices) - found
    if missing:
        raise SizingError(f"{source}: no instance {', '.join(sorted(missing))}")
    return "".join(pieces) + text[last:]


def apply_choice(folder=None, choice=None):
    folder = Path(folder or SCHEMATICS)
    chosen = read_choice(choice or APPLIED)
    updates = {}
    for cell, devices in chosen.items():
        path = folder / f"{cell}.sch"
        text = read_input(path, "schematic", "restore it from the repository")
        updates[path] = (text, rewrite_schematic(text, devices, str(path)))
    changed = []
    for path, (old, new) in updates.items():
        if new != old:
            path.write_text(new)
            changed.append(path)
    return changed


# sweep

def entry_record(entry):
    record = {key: value for key, value in entry.items() if key not in ("point", "index", "delays")}
    record["point"] = vars(entry["point"]).copy()
    return record


def first_choice_table(chosen):
    lines = ["cell\tinstance\tW um\tL um\tnf"]
    for cell, point in chosen.items():
        for device, (width, length, count) in sizes(cell, point).items():
            lines.append(f"{cell}\t{device}\t{rules.um(width):g}\t{rules.um(length):g}\t{count}")
    return "\n".join(lines) + "\n"


def sweep(netlists=NETLISTS, first_choice=None, top=5):
    started = time.monotonic()
    spent = cpu_seconds()
    summary = {"cells": {}}

    inverter = load_netlist("INV_X1", netlists)
    inverter_entries, inverter_count = size_inverter(inverter)
    inverter_point = inverter_entries[0]["point"]
    inverter_size = sizes("INV_X1", inverter_point)
    chosen = {"INV_X1": inverter_point}
    finals = full_figures("INV_X1", inverter, inverter, inverter_size, [inverter_point], CORNERS)
    summary["cells"]["INV_X1"] = {
        "points": inverter_count, "screened": inverter_count, "transients": inverter_count,
        "grid": {key: list(values) for key, values in INVERTER_GRID.items()},
        "candidates": [entry_record(e) for e in inverter_entries[:top]],
        "chosen": vars(inverter_point).copy(), "final": finals[0],
    }

    for cell in LAYOUT:
        netlist = load_netlist(cell, netlists)
        entries, screened, survived = size_cell(cell, netlist, inverter, inverter_size)
        if not entries:
            raise SizingError(f"{cell}: no point of the grid keeps least Delta V at {DV_FLOOR_MV:g} mV at both corners")
        leading = entries[:top]
        finals = full_figures(cell, netlist, inverter, inverter_size, [e["point"] for e in leading], CORNERS)
        passing = [n for n, f in enumerate(finals)
                   if all(meets_floor(f["corners"][c.name]["least_dv"]) for c in CORNERS)]
        if not passing:
            raise SizingError(f"{cell}: no leading candidate keeps the floor on the whole cell")
        pick = leading[passing[0]]["point"]
        chosen[cell] = pick
        summary["cells"][cell] = {
            "points": len(comparator_points()) * len(output_points()), "screened": screened,
            "transients": survived,
            "grid": {key: list(values) for key, values in {**COMPARATOR_GRID, **OUTPUT_GRID}.items()},
            "candidates": [dict(entry_record(e), final=f) for e, f in zip(leading, finals)],
            "chosen": vars(pick).copy(), "final": finals[passing[0]],
            "least_arc": entry_record(min(entries, key=lambda e: (e["arc_pct"], e["index"]))),
            "screen": screen_figures(cell, netlist, inverter, inverter_size, pick),
        }
        if first_choice:
            Path(first_choice).write_text(first_choice_table(chosen))

    lengths = list(COMPARATOR_GRID["ld"])
    cases = [(DELTA_W, UNIT_L, length) for length in lengths]
    cases += [(chosen[cell].wn, chosen[cell].ln, chosen[cell].ld) for cell in LAYOUT]
    weights = measure_delta_weights(cases)
    for offset, cell in enumerate(LAYOUT):
        summary["cells"][cell]["delta_weight"] = weights[len(lengths) + offset]
        rows, subset, delta = windows(cell, lengths, weights[:len(lengths)])
        if tuple(subset) != threshold.CELLS[cell].subset:
            raise SizingError(f"{cell}: the widest window is at S = {subset}, not the schematic's "
                              f"{list(threshold.CELLS[cell].subset)}")
        summary["cells"][cell]["windows"] = rows
        summary["cells"][cell]["widest"] = {"subset": subset, "delta": delta}
    summary["delta_lengths"] = lengths
    summary["delta_weights"] = weights[:len(lengths)]
    summary["cpu_seconds"] = cpu_seconds() - spent
    summary["wall_seconds"] = time.monotonic() - started
    summary["processes"] = spice.PROCESS_LIMIT

    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / "sweep.json").write_text(json.dumps(summary, indent=1))
    write_choice(chosen)
    return summary, chosen



# report

def millivolts(value):
    return f"{value:.0f}"


def chosen_figures(netlists, choice=None):
    """Figures of the chosen sizes, run on the netlists as they stand."""
    choice = Path(choice or APPLIED)
    chosen = read_choice(choice)
    netlist_of = {cell: load_netlist(cell, netlists) for cell in SIZED_CELLS}
    found = {}
    for cell, netlist in netlist_of.items():
        drawn = netlist_sizes(netlist)
        if drawn != chosen[cell]:
            raise SizingError(f"{netlist.source}: sizes differ from {choice} "
                              "(run python3 -m merta.sizing apply and make netlists)")
        found[cell] = point_from_sizes(cell, drawn)
    inverter = netlist_of["INV_X1"]
    inverter_size = sizes("INV_X1", found["INV_X1"])
    figures = {}
    for cell, point in found.items():
        netlist = netlist_of[cell]
        entry = full_figures(cell, netlist, inverter, inverter_size, [point], CORNERS)[0]
        if cell in LAYOUT:
            entry["screen"] = screen_figures(cell, netlist, inverter, inverter_size, point)
        figures[cell] = entry
    weights = measure_delta_weights([(found[cell].wn, found[cell].ln, found[cell].ld) for cell in LAYOUT])
    for cell, weight in zip(LAYOUT, weights):
        figures[cell]["delta_weight"] = weight
    return found, figures


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "|".join(" --- " for _ in head) + "|"]
    lines += ["| " + " | ".join(str(item) for item in row) + " |" for row in rows]
    return lines


def device_rows(cell, point):
    return [(device, f"{rules.um(w):g}", f"{rules.um(l):g}", count)
            for device, (w, l, count) in sizes(cell, point).items()]


def knob_text(cell, point):
    if cell == "INV_X1":
        return f"n {rules.um(point.won):g}, p {rules.um(point.wop):g}"
    text = f"W_n {rules.um(point.wn):g}, W_p {rules.um(point.wp):g}, "
    if point.lp != UNIT_L:
        text += f"L_p {rules.um(point.lp):g}, "
    text += (f"L_n {rules.um(point.ln):g}, L_d {rules.um(point.ld):g}, out n {rules.um(point.won):g}, "
             f"out p {rules.um(point.wop):g}")
    if point.lo != UNIT_L:
        text += f", out L {rules.um(point.lo):g}"
    return text


# sweep summary as the report reads it: a dict needs its keys, a list at least one item
NUMBER = "number"
COUNT = "count"
TEXT = "text"


@dataclass(frozen=True)
class Entries:
    """An object with any keys, every value of one shape."""
    shape: object


# lp and lo came with the long-channel study, so older summaries may lack them
POINT = {key: COUNT for key in ("wn", "wp", "ln", "ld", "won", "wop")}
CANDIDATE = {"point": POINT, "cell_pct": NUMBER, "arc_pct": NUMBER}
RATIO_RECORD = {
    "points": COUNT, "transients": COUNT, "grid": Entries([COUNT]),
    "candidates": [dict(CANDIDATE, least_dv={corner.name: NUMBER for corner in CORNERS})],
    "least_arc": dict(CANDIDATE, worst_arc=TEXT),
    "windows": [{"subset": [TEXT], "ld": COUNT, "delta": NUMBER, "low": NUMBER, "high": NUMBER,
                 "width": NUMBER}],
    "widest": {"subset": [TEXT], "delta": NUMBER},
}
INVERTER_RECORD = {"points": COUNT, "grid": Entries([COUNT]), "candidates": [CANDIDATE]}
SUMMARY_REMEDY = "run python3 -m merta.sizing sweep"


def check_shape(value, shape, path, place):
    def fail(what):
        raise SizingError(f"{path}: {place or 'the top level'} {what} ({SUMMARY_REMEDY})")

    if shape == NUMBER:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            fail("is not a number")
    elif shape == COUNT:
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            fail("is not a whole number")
    elif shape == TEXT:
        if not isinstance(value, str):
            fail("is not text")
    elif isinstance(shape, list):
        if not isinstance(value, list) or not value:
            fail("is not a list with items")
        for index, item in enumerate(value):
            check_shape(item, shape[0], path, f"{place}[{index}]")
    elif isinstance(shape, Entries):
        if not isinstance(value, dict) or not value:
            fail("is not an object with entries")
        for key, item in value.items():
            check_shape(item, shape.shape, path, f"{place}.{key}")
    else:
        if not isinstance(value, dict):
            fail("is not an object")
        for key, item in shape.items():
            if key not in value:
                fail(f"has no {key}")
            check_shape(value[key], item, path, f"{place}.{key}" if place else key)


def read_summary(path=None):
    """The sweep's summary, refused unless it holds every figure that the report prints."""
    path = Path(path or RUNS / "sweep.json")
    text = read_input(path, "sweep summary", SUMMARY_REMEDY)
    try:
        summary = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not valid JSON, {error.msg} at line {error.lineno} column {error.colno} "
                          f"({SUMMARY_REMEDY})") from None
    records = {cell: (INVERTER_RECORD if cell == "INV_X1" else RATIO_RECORD) for cell in SIZED_CELLS}
    check_shape(summary, {"cells": records, "cpu_seconds": NUMBER, "wall_seconds": NUMBER}, path, "")
    if "processes" in summary:
        check_shape(summary["processes"], COUNT, path, "processes")
        if summary["processes"] < 1:
            raise SizingError(f"{path}: processes is under 1 ({SUMMARY_REMEDY})")
    extra = sorted(set(summary["cells"]) - set(SIZED_CELLS))
    if extra:
        raise SizingError(f"{path}: cells.{extra[0]} is not a cell that the sweep sizes ({SUMMARY_REMEDY})")
    for cell in LAYOUT:
        record = summary["cells"][cell]
        if not any(row["delta"] == record["widest"]["delta"] for row in record["windows"]):
            raise SizingError(f"{path}: cells.{cell}.widest.delta is in no row of its windows "
                              f"({SUMMARY_REMEDY})")
    return summary


def write_report(netlists=None, path=None, summary=None, choice=None, study=None):
    """Rerun the chosen sizes and write the report, only once every figure is in hand."""
    netlists = netlists or NETLISTS
    path = Path(path or REPORT)
    checked = read_summary(summary)
    studied = read_study(study)
    found, figures = chosen_figures(netlists, choice)
    plots = {cell: write_front(cell, studied["cells"][cell], path.parent).name for cell in LAYOUT}
    text = render_report(checked, found, figures, render_study(studied, plots), studied["cells"])
    # the old report stays whole until the new one is complete on disk
    partial = path.with_name(path.name + ".partial")
    try:
        partial.write_text(text)
        os.replace(partial, path)
    except OSError as error:
        partial.unlink(missing_ok=True)
        raise SizingError(f"{path}: cannot write the report ({error.strerror})") from None
    return text


def listing(items):
    items = list(items)
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else items[0]


def corner_text(screen, names):
    named = {corner.name: corner for corner in SCREEN}
    return listing(f"{named[name].process} {named[name].temp:g} C ({millivolts(screen[name]['least_dv'])} mV)"
                   for name in names)


def screen_lines(cell, screen):
    spec = cell_spec(cell)
    rows = []
    for process in PROCESSES:
        row = [process]
        for corner in SCREEN:
            if corner.process == process:
                data = screen[corner.name]
                row.append(f"{millivolts(data['least_dv'])} ({data['least_vector']})")
        rows.append(row)
    out = [f"Least Delta V in mV, with its vector {'/'.join(spec.inputs)}, at every process corner and "
           "temperature (information only):", ""]
    out += table(["process"] + [f"{temp:g} C" for temp in TEMPERATURES], rows) + [""]
    wrong = wrong_corners(screen)
    thin = thin_corners(screen)
    if wrong:
        out.append(f"A negative least Delta V means that the cell computes a wrong output, which the chosen sizes "
                   f"of {cell} do at {corner_text(screen, wrong)}.")
    if thin:
        out.append(f"The output is right but the least Delta V is under {DV_FLOOR_MV:g} mV at "
                   f"{corner_text(screen, thin)}.")
    if wrong or thin:
        out.append("")
    return out


def render_report(summary, found, figures, studied=(), studied_cells=None):
    studied_cells = studied_cells or {}
    cells = summary["cells"]
    out = [
        "<!-- generated by make sizing (python3 -m merta.sizing sweep, python3 -m merta.sizing study, "
        "python3 -m merta.sizing apply, make netlists, python3 -m merta.sizing report) -->",
        "",
        "# Sizing of INV_X1, MAJ3_X1 and GEN2_X1",
        "",
        "The device sizes of INV_X1 come from a fixed-grid ngspice sweep, and those of MAJ3_X1 and GEN2_X1 "
        "from the long-channel study below, which starts from the sweep's sizes. Both run on the schematic "
        "netlists (build/xschem/CELL.spice) without parasitics, at tt 25 C and ss 100 C with VDD = 1.8 V and "
        "the kit's models from libs.tech/combined. ngspice runs single-threaded in the kit's hsa "
        "compatibility mode, which bins a fingered device on the width of one finger. Each point is its own "
        "subcircuit with its sizes written out and a fingered device written as parallel single fingers, "
        "as Magic extracts it, because sizes given as parameters simulate differently in that mode. "
        "Every figure in the "
        "tables of chosen sizes was rerun by `python3 -m merta.sizing report` on the netlists written from "
        "the schematics after `python3 -m merta.sizing apply`. The sizes in the schematics are kept in "
        "merta/study_choice.toml, the sweep's own choice in merta/sizing_choice.toml.",
        "",
        "In the sweep, a point of the grid must keep the least Delta V at 100 mV or more at both corners. "
        "Among those, "
        "the smallest cell imbalance at tt is chosen first and the smallest worst-arc imbalance second, "
        f"both compared in steps of {RANK_STEP_PCT:g} %. The DC screen runs first. Because the "
        "comparator node draws no DC current into the output inverter, its levels and the switching point "
        "V_M are simulated on separate grids and combined, and only the points that pass the screen get "
        "transients. The leading candidates are then simulated again as whole cells.",
        "",
        "Delays are taken at 50 % with a straight input ramp of 0.1 ns from 20 % to 80 %, a load of four "
        f"INV_X1 inputs and a maximum time step of {STEP_PS} ps. Delta V is V_M minus the comparator node "
        "on the true bearing vectors and the comparator node minus V_M on the false ones. The delta weight "
        "is the on-current of the delta device over that of one unit n device, both with gate and drain at "
        "VDD, at tt.",
        "",
        f"The chosen sizes of every ratio cell are also screened at the process corners {listing(PROCESSES)}, "
        f"each at {listing(f'{temp:g}' for temp in TEMPERATURES)} C, with the same decks for the comparator "
        "levels and V_M. These corners are information only. They are not constraints of the sweep and "
        "not corners of the specification.",
        "",
    ]
    out += ["## Chosen sizes", ""]
    for cell, point in found.items():
        entry = figures[cell]
        out += [f"### {cell}", ""]
        out += table(("instance", "W (um)", "L (um)", "nf"), device_rows(cell, point)) + [""]
        rows = []
        if cell in LAYOUT:
            widest = cells[cell]["widest"]
            rows.append(("S", "{" + ", ".join(threshold.CELLS[cell].subset) + "}"))
            rows.append(("delta", f"L_d = {rules.um(point.ld):g} um, weight {entry['delta_weight']:.3f} at tt"))
            for corner in CORNERS:
                data = entry["corners"][corner.name]
                rows.append((f"least Delta V, {corner.name} (mV)",
                             f"{millivolts(data['least_dv'])} (vector {'/'.join(cell_spec(cell).inputs)} = "
                             f"{data['least_vector']}, V_M {data['vm']:.3f} V)"))
        rows.append(("tpLH, tt (ps)", f"{entry['tplh']:.1f}"))
        rows.append(("tpHL, tt (ps)", f"{entry['tphl']:.1f}"))
        rows.append(("cell imbalance, tt (%)", f"{entry['cell_pct']:.1f}"))
        rows.append(("worst-arc imbalance, tt (%)", f"{entry['arc_pct']:.1f} (arc {entry['worst_arc']})"))
        for corner in CORNERS:
            data = entry["corners"][corner.name]
            rows.append((f"static current, {corner.name}, max / mean (uA)",
                         f"{data['static_max']:.3g} / {data['static_mean']:.3g}"))
        out += table(("figure", "value"), rows) + [""]
        if cell in LAYOUT:
            out += screen_lines(cell, entry["screen"])
        arc_rows = [(arc.label, f"{rise:.1f}", f"{fall:.1f}", f"{imbalance(rise, fall):.1f}")
                    for arc, (rise, fall) in zip(arcs(cell_spec(cell)), entry["delays"])]
        out += ["Arcs at tt:", ""]
        out += table(("arc", "output rise (ps)", "output fall (ps)", "imbalance (%)"), arc_rows) + [""]

    out += ["## Candidates", ""]
    for cell, data in cells.items():
        out += [f"### {cell}", ""]
        grid = ", ".join(f"{key} {'/'.join(f'{rules.um(v):g}' for v in values)}"
                         for key, values in data["grid"].items())
        if cell in LAYOUT:
            out.append(f"The grid ({grid}, in um) holds {data['points']} points. "
                       f"{data['transients']} of them passed the DC screen and were run as transients.")
        else:
            out.append(f"The grid ({grid}, in um) holds {data['points']} points, each run as a transient "
                       "with four loads of its own sizes. Ties in whole percent go to the smaller total width.")
        out.append("")
        rows = []
        for rank, candidate in enumerate(data["candidates"], 1):
            point = Point(**candidate["point"])
            row = [rank, knob_text(cell, point), f"{candidate['cell_pct']:.1f}", f"{candidate['arc_pct']:.1f}"]
            if cell in LAYOUT:
                row += [millivolts(candidate["least_dv"]["tt"]), millivolts(candidate["least_dv"]["ss"])]
            rows.append(row)
        head = ["rank", "sizes (um)", "cell imbalance (%)", "worst arc (%)"]
        if cell in LAYOUT:
            head += ["least Delta V tt (mV)", "least Delta V ss (mV)"]
        out += table(head, rows) + [""]
        if "least_arc" in data:
            best = data["least_arc"]
            out.append(f"The least worst-arc imbalance of all transients of the grid was {best['arc_pct']:.1f} % "
                       f"(arc {best['worst_arc']}), at {knob_text(cell, Point(**best['point']))} um, where the "
                       f"cell imbalance was {best['cell_pct']:.1f} %.")
            out.append("")

    out += ["## Windows", ""]
    out.append("The delta weights of the grid's delta lengths, against a 0.42/0.15 um unit n device at tt, "
               "give these windows of k = (p unit conductance)/(n unit conductance) for every S. The width is "
               "k_hi/k_lo.")
    out.append("")
    for cell in LAYOUT:
        subsets = []
        for row in cells[cell]["windows"]:
            if row["subset"] not in subsets:
                subsets.append(row["subset"])
        shapes = {}
        for row in cells[cell]["windows"]:
            shapes.setdefault(tuple(row["subset"]), []).append((row["low"], row["high"]))
        shown = [subsets[0]] + [s for s in subsets[1:] if shapes[tuple(s)] != shapes[tuple(subsets[0])]]
        rows = [("{" + ", ".join(row["subset"]) + "}", f"{rules.um(row['ld']):g}", f"{row['delta']:.3f}",
                 f"{row['low']:.3f}", f"{row['high']:.3f}", f"{row['width']:.3f}")
                for row in cells[cell]["windows"] if row["subset"] in shown]
        out += [f"### {cell}", ""]
        out += table(("S", "L_d (um)", "delta", "k_lo", "k_hi", "width"), rows) + [""]
        hidden = [s for s in subsets if s not in shown]
        if hidden:
            out.append(f"S = {' and '.join('{' + ', '.join(s) + '}' for s in hidden)} give the same windows as "
                       f"{{{', '.join(shown[0])}}}.")
        widest = cells[cell]["widest"]
        length = next(row["ld"] for row in cells[cell]["windows"] if row["delta"] == widest["delta"])
        out.append(f"The widest window is at S = {{{', '.join(widest['subset'])}}} with delta "
                   f"{widest['delta']:.3f} (L_d = {rules.um(length):g} um). Equal widths go to the smaller "
                   f"delta. The schematic's S is {{{', '.join(threshold.CELLS[cell].subset)}}}.")
        out.append("")

    out += ["## Objectives not met", ""]
    misses = []
    for cell, entry in figures.items():
        if entry["cell_pct"] > 15:
            misses.append(f"{cell} has a cell imbalance of {entry['cell_pct']:.1f} % at tt, over 15 %.")
        if entry["arc_pct"] > 15:
            line = (f"{cell} has a worst-arc imbalance of {entry['arc_pct']:.1f} % at tt (arc "
                    f"{entry['worst_arc']}), over the 15 % stretch goal.")
            best = cells.get(cell, {}).get("least_arc")
            if best and best["arc_pct"] > 15:
                line += (f" No point of the sweep's grid reaches it (the least there is {best['arc_pct']:.1f} %), because "
                         "inputs on pFETs are slow to make the output fall and inputs on nFETs are slow to "
                         "make it rise.")
            misses.append(line)
        over = [f"{entry['corners'][c.name]['static_max']:.0f} uA at {c.name}" for c in CORNERS
                if entry["corners"][c.name]["static_max"] > 100]
        if over:
            misses.append(f"{cell} draws up to {' and '.join(over)}, over the {STATIC_LIMIT_UA:g} uA stretch "
                          "limit.")
    for cell, record in studied_cells.items():
        if record.get("rule") == "limit":
            final, kit = record["final"], record["kit"]
            misses.append(f"{cell} has a worst delay of {max(final['tplh'], final['tphl']):.1f} ps at tt, slower "
                          f"than {kit['name']} ({kit['delay']:.1f} ps in the same bench); no admissible point "
                          f"within {STATIC_LIMIT_UA:g} uA is as fast.")
    out += ([f"- {line}" for line in misses] or ["Every objective was met."]) + [""]

    out += list(studied)

    out += ["## Run", ""]
    # a summary without a process count leaves the wall time without it rather than guess
    wall = f"{summary['wall_seconds'] / 60:.1f} minutes of wall time"
    if "processes" in summary:
        wall += f", at most {summary['processes']} single-threaded ngspice processes at a time"
    out.append(f"The sweep took {summary['cpu_seconds'] / 60:.1f} CPU-minutes of ngspice ({wall}).")
    out.append("")
    return "\n".join(out)


# long-channel study

LONG_COMPARATOR_GRID = {
    "wn": (420,),
    "wp": (420, 700),
    "lp": (150, 300, 500),
    "ln": (150, 300, 500, 1000, 2000),
    "ld": (500, 1000, 2000, 3000, 4000),
}
LONG_OUTPUT_GRID = {
    "won": (420, 650),
    "wop": (600, 1000, 1200, 1400),
}
# output inverter lengths tried on the chosen comparator for the corner study
INVERTER_LENGTHS = (150, 300, 500)
IMBALANCE_BOUND_PCT = 15.0
# the specification's stretch limit of the largest static current of a ratio cell
STATIC_LIMIT_UA = 100.0
KIT_NETLIST = spice.PDK_ROOT / spice.PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
STUDY_NAME = "study.json"
DECK_POINTS = 10
# the screen's names of the specification corners
SPEC_SCREEN = {"tt": "tt_25", "ss": "ss_100"}


def long_comparator_points():
    keys = tuple(LONG_COMPARATOR_GRID)
    return [dict(zip(keys, values)) for values in itertools.product(*LONG_COMPARATOR_GRID.values())]


def long_output_points():
    keys = tuple(LONG_OUTPUT_GRID)
    return [dict(zip(keys, values)) for values in itertools.product(*LONG_OUTPUT_GRID.values())]


def study_point(comparator, output):
    return Point(comparator["wn"], comparator["wp"], comparator["ln"], comparator["ld"], output["won"],
                 output["wop"], comparator["lp"], output.get("lo", UNIT_L))


def admissible(entry, delay_bound_ps=None):
    """A point that keeps the floor at tt and ss, is balanced at tt and, given a bound, no slower."""
    if not all(meets_floor(entry["least_dv"][corner.name]) for corner in CORNERS):
        return False
    if entry["cell_pct"] > IMBALANCE_BOUND_PCT:
        return False
    return delay_bound_ps is None or entry["delay"] <= delay_bound_ps


def check_entries(entries, source="front"):
    """Refuse an empty or garbled list of study points."""
    if not isinstance(entries, list) or not entries:
        raise SizingError(f"{source}: no points")
    for number, entry in enumerate(entries):
        try:
            values = [entry["static_max"], entry["delay"], entry["cell_pct"]]
            values += [entry["least_dv"][corner.name] for corner in CORNERS]
        except (KeyError, TypeError):
            raise SizingError(f"{source}: point {number} lacks a figure") from None
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"{source}: point {number} has {value!r} where a number belongs")
        if entry["static_max"] < 0 or entry["delay"] <= 0:
            raise SizingError(f"{source}: point {number} has a negative current or a delay not above 0")
    return entries


def choose_least_current(entries, delay_bound_ps):
    """The admissible point of least maximum static current at tt, ties to the faster, then the first."""
    check_entries(entries, "candidates")
    if isinstance(delay_bound_ps, bool) or not isinstance(delay_bound_ps, (int, float)) \
            or not math.isfinite(delay_bound_ps) or delay_bound_ps <= 0:
        raise SizingError(f"delay bound {delay_bound_ps!r} is not a positive number")
    eligible = [(entry["static_max"], entry["delay"], number, entry) for number, entry in enumerate(entries)
                if admissible(entry, delay_bound_ps)]
    if not eligible:
        return None
    return min(eligible, key=lambda item: item[:3])[3]


def choose(entries, delay_bound_ps, limit_ua=STATIC_LIMIT_UA):
    """The study's pick and the rule that made it.

    The least-current point no slower than the kit twin ("kit") stands when it keeps the static limit.
    Otherwise the fastest admissible point within the limit is taken, ties to the lesser current, then
    the first ("limit"). Where no admissible point keeps the limit, the kit rule's pick stands, if any.
    """
    if isinstance(limit_ua, bool) or not isinstance(limit_ua, (int, float)) or not math.isfinite(limit_ua) \
            or limit_ua <= 0:
        raise SizingError(f"static limit {limit_ua!r} is not a positive number")
    pick = choose_least_current(entries, delay_bound_ps)
    if pick is not None and pick["static_max"] <= limit_ua:
        return pick, "kit"
    within = [(entry["delay"], entry["static_max"], number, entry) for number, entry in enumerate(entries)
              if admissible(entry) and entry["static_max"] <= limit_ua]
    if within:
        return min(within, key=lambda item: item[:3])[3], "limit"
    return (pick, "kit") if pick is not None else (None, None)


def pareto_front(entries):
    """Points that keep the floor and balance and that no other such point beats in both current and delay."""
    check_entries(entries)
    kept = [entry for entry in entries if admissible(entry)]
    if not kept:
        raise SizingError("front: no point keeps the Delta V floor and the imbalance bound")
    kept.sort(key=lambda entry: (entry["delay"], entry["static_max"]))
    front = []
    for entry in kept:
        if not front or entry["static_max"] < front[-1]["static_max"]:
            front.append(entry)
    return front


def kit_subcircuit(name, path=None):
    path = Path(path or KIT_NETLIST)
    text = read_input(path, "kit netlist", "set PDK_ROOT to the kit's folder")
    try:
        found = spice.subcircuits(text, str(path))
    except SpiceError as error:
        raise SizingError(str(error)) from None
    if name not in found:
        raise SizingError(f"{path}: no .subckt {name}")
    circuit = found[name]
    spec = cell_spec(name)
    if sorted(circuit.ports) != sorted(spec.ports):
        raise SizingError(f"{path}: {name} has ports {' '.join(circuit.ports)}, not {' '.join(spec.ports)}")
    return circuit


def kit_delay_deck(spec, circuit, inverter, inverter_size, points, corner):
    """The arc delays of a kit cell in the bench of delay_deck, with the same INV_X1 loads."""
    lines = header(f"{circuit.name} arc delays at {corner.name}", corner,
                   [(inverter, inverter_size, inverter.cell, ())])
    lines.append(circuit.text())
    lines += [f"vpb vpb 0 {VDD}", f"vhi vhi 0 {VDD}", f"vdd vdd 0 {VDD}"]
    cell_arcs = arcs(spec)
    for number, arc in enumerate(cell_arcs):
        connections = dict(supply_map(), **{spec.output: f"o{number}", arc.pin: f"i{number}"})
        for pin, value in arc.side:
            connections[pin] = "vhi" if value else "0"
        nodes = [connections[port] for port in circuit.ports]
        lines.append(f"xa{number} {' '.join(nodes)} {circuit.name}")
        lines.append(stimulus(f"vi{number}", f"i{number}"))
        lines += load_lines(inverter, f"o{number}", f"a{number}")
    body = [f"tran 1p {STOP_NS}n 0 {STEP_PS}p"]
    names = []
    for number, arc in enumerate(cell_arcs):
        edges = (("r", "rise", "rise"), ("f", "fall", "fall")) if arc.positive else \
            (("r", "fall", "rise"), ("f", "rise", "fall"))
        for tag, given, taken in edges:
            name = f"p0_a{number}_{tag}"
            body.append(delay_measure(f"m0_{number}_{tag}", f"i{number}", f"o{number}", VDD, given, taken))
            body.append(echo(name, f"m0_{number}_{tag}"))
            names.append(name)
    return "\n".join(lines + control(body) + [".end", ""]), names


def kit_delays(cell, inverter, inverter_size, path=None):
    """Arc delays of the cell's kit twin at tt, in the order of the cell's own arcs."""
    name = kit_twin(cell)
    spec = cell_spec(name)
    own = [arc.pin for arc in arcs(cell_spec(cell))]
    pins = KIT_TWINS[cell][1]
    if [arc.pin for arc in arcs(spec)] != [pins[pin] for pin in own]:
        raise SizingError(f"{name}: its arcs do not follow those of {cell}")
    deck, wanted = kit_delay_deck(spec, kit_subcircuit(name, path), inverter, inverter_size, [None], CORNERS[0])
    values = parse(run_all([(deck, RUNS / "kit", f"{name}_{CORNERS[0].name}")])[0], wanted)
    return read_delays(spec, values, 1)[0]


def isolated_delays(spec, netlist, inverter, inverter_size, points, corner, tag):
    """Arc delays per point, or the ngspice fault of a point whose deck fails on its own.

    A deck that fails is split in halves and rerun, so one point too slow for the
    transient window costs only its own figures.
    """
    folder = RUNS / netlist.cell

    def attempt(group, name):
        deck, wanted = delay_deck(spec, netlist, inverter, inverter_size, [point for _, point in group], corner)
        try:
            values = parse(spice.run(deck, folder, name), wanted)
            return [(index, pairs) for (index, _), pairs in zip(group, read_delays(spec, values, len(group)))]
        except SpiceError as error:
            if len(group) == 1:
                return [(group[0][0], str(error))]
            half = len(group) // 2
            return attempt(group[:half], name + "a") + attempt(group[half:], name + "b")

    groups = chunks(list(enumerate(points)), max(1, -(-len(points) // DECK_POINTS)))
    with ThreadPoolExecutor(max_workers=spice.PROCESS_LIMIT) as pool:
        parts = pool.map(lambda item: attempt(item[1], f"{tag}_{corner.name}_{item[0]}"), enumerate(groups))
        found = dict(pair for part in parts for pair in part)
    return [found[index] for index in range(len(points))]


def corner_leasts(spec, levels, switching, names):
    return {name: least(delta_v(spec, switching[name], levels[name]["cmp"])) for name in names}


def study_cell(cell, netlist, inverter, inverter_size, today):
    spec = cell_spec(cell)
    comparators = long_comparator_points()
    outputs = long_output_points()
    base = outputs[0]

    # dc screen on separate grids of comparator levels and V_M
    batches = []
    for corner in SCREEN:
        batches.append(Batch(levels_deck, read_levels, spec, netlist, inverter, inverter_size,
                             [study_point(c, base) for c in comparators], corner, "long_levels", 4))
        batches.append(Batch(switching_deck, read_switching, spec, netlist, inverter, inverter_size,
                             [study_point(comparators[0], o) for o in outputs], corner, "long_switching"))
    results = run_batches(batches)
    levels = {corner.name: results[2 * n] for n, corner in enumerate(SCREEN)}
    switching = {corner.name: results[2 * n + 1] for n, corner in enumerate(SCREEN)}

    screen_names = [corner.name for corner in SCREEN]
    best_anywhere = {name: None for name in screen_names}
    survivors = []
    for c_index, comparator in enumerate(comparators):
        for o_index, output in enumerate(outputs):
            leasts = {}
            for name in screen_names:
                leasts[name] = least(delta_v(spec, switching[name][o_index], levels[name][c_index]["cmp"]))
                if best_anywhere[name] is None or leasts[name][0] > best_anywhere[name][0]:
                    best_anywhere[name] = (leasts[name][0], study_point(comparator, output))
            for corner in CORNERS:
                leasts[corner.name] = leasts[SPEC_SCREEN[corner.name]]
            if all(meets_floor(leasts[corner.name][0]) for corner in CORNERS):
                survivors.append((study_point(comparator, output), leasts))

    if not survivors:
        raise SizingError(f"{cell}: no point of the long grid keeps least Delta V at {DV_FLOOR_MV:g} mV at tt and ss")
    points = [point for point, _ in survivors]
    screened = len(points)

    # static current of the whole cell at each survivor
    statics = run_batches([Batch(levels_deck, read_levels, spec, netlist, inverter, inverter_size, points, corner,
                                 "long_static", 4) for corner in CORNERS])

    # only points that draw less than the sweep's sizes at tt are worth a transient
    ceiling = full_figures(cell, netlist, inverter, inverter_size, [today], CORNERS[:1])[0]["corners"]["tt"]["static_max"]
    kept = [index for index in range(len(points)) if static_figures(statics[0][index]["static"])["static_max"] < ceiling]
    survivors = [survivors[index] for index in kept]
    statics = [[rows[index] for index in kept] for rows in statics]
    points = [points[index] for index in kept]
    if not points:
        raise SizingError(f"{cell}: no survivor of the DC screen draws less than the sweep's sizes "
                          f"({ceiling:.0f} uA) at tt")

    # transients
    delays = isolated_delays(spec, netlist, inverter, inverter_size, points, CORNERS[0], "long_delay")

    entries = []
    faults = []
    for index, ((point, leasts), pairs) in enumerate(zip(survivors, delays)):
        if isinstance(pairs, str):
            faults.append({"point": vars(point).copy(), "fault": pairs})
            continue
        figures = balance(pairs)
        static = {corner.name: static_figures(statics[n][index]["static"]) for n, corner in enumerate(CORNERS)}
        entries.append({
            "point": vars(point).copy(), "cell_pct": figures.cell_pct, "arc_pct": figures.arc_pct,
            "worst_arc": arcs(spec)[figures.worst_arc].label, "tplh": figures.tplh, "tphl": figures.tphl,
            "delay": max(figures.tplh, figures.tphl), "delays": [list(pair) for pair in pairs],
            "static_max": static["tt"]["static_max"], "static_mean": static["tt"]["static_mean"],
            "static": static,
            "least_dv": {name: value for name, (value, _) in leasts.items()},
            "least_vector": {name: spec.label(vector) for name, (_, vector) in leasts.items()},
        })
    if not entries:
        raise SizingError(f"{cell}: every transient of the long grid failed, the first with {faults[0]['fault']}")

    kit = kit_delays(cell, inverter, inverter_size)
    kit_figures = balance(kit)
    kit_delay = max(kit_figures.tplh, kit_figures.tphl)
    pick, rule = choose(entries, kit_delay)
    record = {
        "points": len(comparators) * len(outputs), "screened": screened, "ceiling": ceiling,
        "transients": len(points), "faults": faults,
        "grid": {key: list(values) for key, values in {**LONG_COMPARATOR_GRID, **LONG_OUTPUT_GRID}.items()},
        "kit": {"name": kit_twin(cell), "delay": kit_delay, "tplh": kit_figures.tplh, "tphl": kit_figures.tphl,
                "delays": [list(pair) for pair in kit]},
        "front": pareto_front(entries),
        "admissible": sum(1 for entry in entries if admissible(entry)),
        "eligible": sum(1 for entry in entries if admissible(entry, kit_delay)),
        "best_anywhere": {name: {"least_dv": value, "point": vars(point).copy()}
                          for name, (value, point) in best_anywhere.items()},
        "best_transient": {name: max(entry["least_dv"][name] for entry in entries) for name in screen_names},
        "entries": entries,
    }
    chosen = [today]
    if pick is not None:
        record["chosen"] = pick["point"]
        record["rule"] = rule
        chosen.append(Point(**pick["point"]))
    finals = full_figures(cell, netlist, inverter, inverter_size, chosen, CORNERS)
    record["today"] = dict(finals[0], point=vars(today).copy(),
                           screen=screen_figures(cell, netlist, inverter, inverter_size, today))
    if pick is not None:
        record["final"] = dict(finals[1], screen=screen_figures(cell, netlist, inverter, inverter_size, chosen[1]))
        # the inverter variants are only of use where the chosen point decides wrongly
        if wrong_corners(record["final"]["screen"]):
            record["variants"] = inverter_variants(cell, netlist, inverter, inverter_size, chosen[1])
    return record


def inverter_variants(cell, netlist, inverter, inverter_size, point):
    """The chosen comparator under other output inverters, least Delta V at every screen corner."""
    spec = cell_spec(cell)
    options = []
    for won, wop in itertools.product(LONG_OUTPUT_GRID["won"], (420, 600, 1000, 1400)):
        for length in sorted({UNIT_L, point.lp, point.ln} | set(INVERTER_LENGTHS)):
            options.append(Point(point.wn, point.wp, point.ln, point.ld, won, wop, point.lp, length))
    batches = []
    for corner in SCREEN:
        batches.append(Batch(levels_deck, read_levels, spec, netlist, inverter, inverter_size, [point], corner,
                             "variant_levels"))
        batches.append(Batch(switching_deck, read_switching, spec, netlist, inverter, inverter_size, options,
                             corner, "variant_switching"))
    results = run_batches(batches)
    rows = []
    for number, option in enumerate(options):
        row = {"point": vars(option).copy(), "least_dv": {}, "vm": {}}
        for n, corner in enumerate(SCREEN):
            vm = results[2 * n + 1][number]
            row["vm"][corner.name] = vm
            row["least_dv"][corner.name] = least(delta_v(spec, vm, results[2 * n][0]["cmp"]))[0]
        rows.append(row)
    return rows


def study(netlists=NETLISTS, cells=None):
    started = time.monotonic()
    spent = cpu_seconds()
    # the sweep's sizes are the study's baseline; the decks set every size, so the netlists give only the
    # devices and their nodes, which must be of the sweep's form
    chosen = read_choice()
    netlist_of = {cell: load_netlist(cell, netlists) for cell in SIZED_CELLS}
    for cell, netlist in netlist_of.items():
        try:
            point_from_sizes(cell, netlist_sizes(netlist))
        except SizingError as error:
            raise SizingError(f"{netlist.source}: {error}") from None
    inverter = netlist_of["INV_X1"]
    inverter_size = chosen["INV_X1"]
    summary = {"cells": {}, "cpu_seconds": 0.0, "wall_seconds": 0.0}
    # a run of some cells adds them to the study of the others
    if cells and (RUNS / STUDY_NAME).exists():
        summary = json.loads(read_input(RUNS / STUDY_NAME, "study summary", "remove it and rerun the study"))
    for cell in cells or LAYOUT:
        summary["cells"][cell] = study_cell(cell, netlist_of[cell], inverter, inverter_size,
                                            point_from_sizes(cell, chosen[cell]))
    summary["cpu_seconds"] += cpu_seconds() - spent
    summary["wall_seconds"] += time.monotonic() - started
    summary["processes"] = spice.PROCESS_LIMIT
    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / STUDY_NAME).write_text(json.dumps(summary, indent=1))
    picks = {"INV_X1": point_from_sizes("INV_X1", chosen["INV_X1"])}
    for cell in LAYOUT:
        record = summary["cells"].get(cell, {})
        picks[cell] = Point(**record["chosen"]) if "chosen" in record else point_from_sizes(cell, chosen[cell])
    write_choice(picks, APPLIED, "python3 -m merta.sizing study")
    return summary


# study report

FRONT_PLOT = "sizing_front_{cell}.svg"
STUDY_REMEDY = "run python3 -m merta.sizing study"
STUDY_ENTRY = {"point": POINT, "static_max": NUMBER, "static_mean": NUMBER, "delay": NUMBER, "cell_pct": NUMBER,
               "arc_pct": NUMBER, "worst_arc": TEXT,
               "least_dv": {corner.name: NUMBER for corner in SCREEN}}
FINAL_RECORD = {"corners": {corner.name: {"least_dv": NUMBER, "static_max": NUMBER, "static_mean": NUMBER}
                            for corner in CORNERS},
                "tplh": NUMBER, "tphl": NUMBER, "cell_pct": NUMBER, "arc_pct": NUMBER, "worst_arc": TEXT,
                "screen": {corner.name: {"least_dv": NUMBER, "least_vector": TEXT} for corner in SCREEN}}
STUDY_RECORD = {
    "points": COUNT, "screened": COUNT, "transients": COUNT, "ceiling": NUMBER, "grid": Entries([COUNT]),
    "kit": {"name": TEXT, "delay": NUMBER}, "front": [STUDY_ENTRY], "admissible": COUNT, "eligible": COUNT,
    "best_anywhere": {corner.name: {"least_dv": NUMBER, "point": POINT} for corner in SCREEN},
    "best_transient": {corner.name: NUMBER for corner in SCREEN},
    "entries": [STUDY_ENTRY], "today": FINAL_RECORD,
}


def read_study(path=None):
    """The study's summary, refused unless it holds every figure that the report prints."""
    path = Path(path or RUNS / STUDY_NAME)
    text = read_input(path, "study summary", STUDY_REMEDY)
    try:
        summary = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not valid JSON, {error.msg} at line {error.lineno} ({STUDY_REMEDY})") from None
    check_shape(summary, {"cells": {cell: STUDY_RECORD for cell in LAYOUT}, "cpu_seconds": NUMBER,
                          "wall_seconds": NUMBER}, path, "")
    for cell in LAYOUT:
        record = summary["cells"][cell]
        if "chosen" in record:
            check_shape(record, {"chosen": POINT, "final": FINAL_RECORD}, path, f"cells.{cell}")
        if "variants" in record:
            check_shape(record["variants"], [{"point": POINT, "least_dv": {corner.name: NUMBER for corner in SCREEN}}],
                        path, f"cells.{cell}.variants")
        try:
            check_entries(record["entries"], f"{path}: cells.{cell}.entries")
            check_entries(record["front"], f"{path}: cells.{cell}.front")
        except SizingError as error:
            raise SizingError(f"{error} ({STUDY_REMEDY})") from None
    return summary


def write_front(cell, record, folder):
    """The front of one cell as an SVG beside the report, with the sweep's and the chosen point marked."""
    front = [(entry["delay"], entry["static_max"]) for entry in record["front"]]
    today = record["today"]
    marks = [("sweep", max(today["tplh"], today["tphl"]), today["corners"]["tt"]["static_max"], "#b03030")]
    if "chosen" in record:
        final = record["final"]
        marks.append(("chosen", max(final["tplh"], final["tphl"]), final["corners"]["tt"]["static_max"], "#208040"))
    lines = [(record["kit"]["name"].replace(KIT_PREFIX_TEXT, ""), record["kit"]["delay"], "#666")]
    try:
        text = frontplot.front_svg(f"{cell}: static current against worst delay, tt 25 C", front, marks,
                                   "worst delay, four INV_X1 loads (ps)", "largest static current (uA)", lines)
    except frontplot.PlotError as error:
        raise SizingError(f"{cell}: {error}") from None
    path = Path(folder) / FRONT_PLOT.format(cell=cell)
    path.write_text(text)
    return path


KIT_PREFIX_TEXT = "sky130_fd_sc_hd__"


def screen_table(screen):
    rows = []
    for process in PROCESSES:
        row = [process]
        for corner in SCREEN:
            if corner.process == process:
                data = screen[corner.name]
                row.append(f"{millivolts(data['least_dv'])} ({data['least_vector']})" if isinstance(data, dict)
                           else millivolts(data))
        rows.append(row)
    return table(["process"] + [f"{temp:g} C" for temp in TEMPERATURES], rows)


def figure_rows(final, kit_delay, kit_name):
    rows = []
    for corner in CORNERS:
        rows.append((f"least Delta V, {corner.name} (mV)", millivolts(final["corners"][corner.name]["least_dv"])))
    rows.append(("cell imbalance, tt (%)", f"{final['cell_pct']:.1f}"))
    rows.append(("worst-arc imbalance, tt (%)", f"{final['arc_pct']:.1f} (arc {final['worst_arc']})"))
    rows.append(("worst delay, tt (ps)", f"{max(final['tplh'], final['tphl']):.1f} ({kit_name} {kit_delay:.1f})"))
    for corner in CORNERS:
        data = final["corners"][corner.name]
        rows.append((f"static current, {corner.name}, max / mean (uA)",
                     f"{data['static_max']:.3g} / {data['static_mean']:.3g}"))
    return rows


def render_study(study, plots):
    named = {corner.name: corner for corner in SCREEN}
    out = ["## Long-channel study", ""]
    out.append("The study looks for the least static current that keeps a ratio cell correct and no slower than "
               "its kit twin. It runs on the same schematic netlists and benches as the sweep, with the "
               "comparator's input devices and the delta device allowed long channels. Each point's static "
               "current is the current from VPWR at DC with the inputs at the rails, and its largest and mean "
               "values over all input vectors are taken as in the static bench of sign-off. The kit twin "
               "(sky130_fd_sc_hd__maj3_1 for MAJ3_X1, sky130_fd_sc_hd__a21o_1 for GEN2_X1) is read at run time "
               "from the kit's schematic-level netlist (libs.ref/sky130_fd_sc_hd/spice) and timed in the same "
               "delay bench with the same four INV_X1 loads.")
    out.append("")
    out.append(f"A point is admissible when its least Delta V is {DV_FLOOR_MV:g} mV or more at tt 25 C and ss "
               f"100 C and its cell imbalance at tt is {IMBALANCE_BOUND_PCT:g} % or less. Among the admissible "
               "points whose worst delay at tt does not exceed the kit twin's, the least largest static current "
               f"at tt is chosen. Where that current is over the specification's {STATIC_LIMIT_UA:g} uA, the "
               f"fastest admissible point within {STATIC_LIMIT_UA:g} uA is chosen instead, ties to the lesser "
               "current. The DC screen combines comparator levels and V_M as the sweep does, at all "
               "fifteen screen corners. Only survivors that draw less than the sweep's sizes at tt get a "
               "transient. A transient that fails on its own, mostly an output that does not reach 50 % inside "
               "the 1.3 ns window of the bench, is counted and leaves the point out.")
    out.append("")
    out += ["### Grid", ""]
    rows = []
    for cell, record in study["cells"].items():
        grid = ", ".join(f"{key} {'/'.join(f'{rules.um(v):g}' for v in values)}"
                         for key, values in record["grid"].items())
        rows.append((cell, grid, record["points"], record["screened"], record["transients"],
                     len(record.get("faults", [])), record["admissible"], record["eligible"]))
    out += table(("cell", "grid (um)", "points", "pass DC at tt and ss", "under the sweep's current",
                  "transient failed", "admissible", "no slower than kit"), rows) + [""]
    out.append("The p inputs have length L_p and the n inputs L_n. The delta device is one device 0.42 um wide "
               "and L_d long. The output inverter keeps L = 0.15 um in the grid.")
    out.append("")

    for cell, record in study["cells"].items():
        kit = record["kit"]
        out += [f"### {cell}", ""]
        out.append(f"![front of {cell}]({plots[cell]})")
        out.append("")
        out.append(f"The front holds the admissible points that no other admissible point beats in both largest "
                   f"static current and worst delay at tt. The kit twin {kit['name']} has a worst delay of "
                   f"{kit['delay']:.1f} ps in the same bench.")
        out.append("")
        rows = [(knob_text(cell, Point(**entry["point"])), f"{entry['static_max']:.1f}", f"{entry['static_mean']:.1f}",
                 f"{entry['delay']:.1f}", f"{entry['cell_pct']:.1f}", millivolts(entry["least_dv"]["tt"]),
                 millivolts(entry["least_dv"]["ss"])) for entry in record["front"]]
        out += table(("sizes (um)", "static max, tt (uA)", "static mean, tt (uA)", "worst delay, tt (ps)",
                      "cell imbalance (%)", "least Delta V tt (mV)", "least Delta V ss (mV)"), rows) + [""]
        today = record["today"]
        if "chosen" in record:
            point = Point(**record["chosen"])
            if record.get("rule") == "limit":
                out.append(f"No admissible point within {STATIC_LIMIT_UA:g} uA is as fast as {kit['name']}, so "
                           f"the fastest admissible point within {STATIC_LIMIT_UA:g} uA is chosen.")
                out.append("")
            out.append(f"The chosen point is {knob_text(cell, point)} um. Its device sizes are:")
            out.append("")
            out += table(("instance", "W (um)", "L (um)", "nf"), device_rows(cell, point)) + [""]
            out.append("Figures of the whole cell, rerun on the chosen point and the sweep's sizes:")
            out.append("")
            chosen_rows = figure_rows(record["final"], kit["delay"], kit["name"])
            today_rows = figure_rows(today, kit["delay"], kit["name"])
            out += table(("figure", "chosen", "sweep"),
                         [(a[0], a[1], b[1]) for a, b in zip(chosen_rows, today_rows)]) + [""]
        else:
            out.append(f"No admissible point of the grid is as fast as {kit['name']} or within "
                       f"{STATIC_LIMIT_UA:g} uA, so none is chosen and the sweep's sizes stay.")
            out.append("")
        for label, data in ([("the chosen point", record["final"])] if "chosen" in record else []) + \
                [("the sweep's sizes", today)]:
            out.append(f"Least Delta V in mV, with its vector {'/'.join(cell_spec(cell).inputs)}, of "
                       f"{label} at every screen corner:")
            out.append("")
            out += screen_table(data["screen"]) + [""]
            wrong = wrong_corners(data["screen"])
            if wrong:
                out.append(f"The output of {label} is wrong at {corner_text(data['screen'], wrong)}.")
                out.append("")

        best = record["best_anywhere"]
        missing = [name for name in best if best[name]["least_dv"] < 0]
        out.append("The best least Delta V that any point of the grid reaches at each corner, whatever it does "
                   "elsewhere, and the best among the points that reached a transient:")
        out.append("")
        rows = []
        for process in PROCESSES:
            row = [process]
            for corner in SCREEN:
                if corner.process == process:
                    row.append(f"{millivolts(best[corner.name]['least_dv'])} / "
                               f"{millivolts(record['best_transient'][corner.name])}")
            rows.append(row)
        out += table(["process"] + [f"{temp:g} C" for temp in TEMPERATURES], rows) + [""]
        if missing:
            out.append(f"No point of the grid decides {cell} correctly at "
                       f"{listing(f'{named[name].process} {named[name].temp:g} C' for name in missing)}.")
            out.append("")
        if "variants" in record:
            wrong = wrong_corners(record["final"]["screen"]) or thin_corners(record["final"]["screen"])
            shown = wrong or [SPEC_SCREEN[corner.name] for corner in CORNERS]
            out.append("The chosen comparator was tried with other output inverters, wider or narrower and with "
                       "channel lengths matched to its own devices, to see whether the inverter's V_M follows "
                       "the comparator's ratio over the corners. Least Delta V in mV:")
            out.append("")
            rows = []
            for variant in record["variants"]:
                point = Point(**variant["point"])
                rows.append([f"n {rules.um(point.won):g}, p {rules.um(point.wop):g}, L {rules.um(point.lo):g}"] +
                            [millivolts(variant["least_dv"][name]) for name in shown])
            out += table(["output inverter (um)"] +
                         [f"{named[name].process} {named[name].temp:g} C" for name in shown], rows) + [""]
            fixed = [name for name in shown
                     if any(variant["least_dv"][name] >= 0 for variant in record["variants"])]
            unfixed = [name for name in shown if name not in fixed]
            whole = sum(1 for variant in record["variants"]
                        if all(variant["least_dv"][name] >= 0 for name in shown))
            if wrong:
                if fixed:
                    out.append(f"At {listing(f'{named[n].process} {named[n].temp:g} C' for n in fixed)} some "
                               "variant gives the right output.")
                if unfixed:
                    out.append(f"At {listing(f'{named[n].process} {named[n].temp:g} C' for n in unfixed)} none "
                               "does.")
                out.append(f"{whole} of the {len(record['variants'])} variants give the right output at every "
                           "one of these corners.")
                out.append("")
    out += ["### Study run", ""]
    out.append(f"The study took {study['cpu_seconds'] / 60:.1f} CPU-minutes of ngspice "
               f"({study['wall_seconds'] / 60:.1f} minutes of wall time, at most {spice.PROCESS_LIMIT} "
               "single-threaded ngspice processes at a time).")
    out.append("")
    return out


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m merta.sizing")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("sweep")
    run.add_argument("--netlists", default=str(NETLISTS))
    run.add_argument("--first-choice")
    applied = commands.add_parser("apply")
    applied.add_argument("--choice")
    studied = commands.add_parser("study")
    studied.add_argument("--netlists", default=str(NETLISTS))
    studied.add_argument("--cell", action="append", choices=tuple(LAYOUT))
    report = commands.add_parser("report")
    report.add_argument("--netlists", default=str(NETLISTS))
    report.add_argument("--study")
    options = parser.parse_args(arguments)
    try:
        if options.command == "sweep":
            summary, chosen = sweep(options.netlists, options.first_choice)
            print(first_choice_table(chosen), end="")
            print(f"ngspice CPU {summary['cpu_seconds']:.0f} s, wall {summary['wall_seconds']:.0f} s")
        elif options.command == "study":
            summary = study(options.netlists, options.cell)
            for cell, record in summary["cells"].items():
                print(f"{cell}: {record['transients']} transients, {record['eligible']} within the bounds")
            print(f"wrote {RUNS / STUDY_NAME} and {APPLIED}")
            print(f"ngspice CPU {summary['cpu_seconds']:.0f} s, wall {summary['wall_seconds']:.0f} s")
        elif options.command == "apply":
            for path in apply_choice(choice=options.choice):
                print(f"rewrote {path}")
        else:
            write_report(options.netlists, study=options.study)
            print(f"wrote {REPORT}")
    except (SizingError, CellError, SpiceError, rules.RuleError, threshold.ThresholdError,
            frontplot.PlotError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
