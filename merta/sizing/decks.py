import os
from dataclasses import dataclass
from pathlib import Path

from merta import rules, schematic
from merta.cells import SUPPLIES, arcs, balance, cell_spec, delta_v, least, static_figures
from merta.sizing.common import (CORNERS, DELTA_W, NETLISTS, NFET, RUNS, STEP_PS, STOP_NS, VDD, SizingError,
                                 read_input, sizes)
from merta.spice import Corner, control, delay_measure, echo, parse, pulse, run_all, subcircuit, switching_point

LOADS = 4
SLEW_NS = 0.1
RISE_AT_NS = 0.1
FALL_AT_NS = 1.4
DECK_POINTS = 10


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


def levels_deck(spec, netlist, inverter, inverter_size, points, corner, vectors=None):
    cell = netlist.cell
    vectors = spec.vectors() if vectors is None else vectors
    lines = header(f"{cell} comparator levels at {corner.name}", corner,
                   [(netlist, sizes(cell, point), point_name(cell, index), ()) for index, point in enumerate(points)])
    lines += [f"vpb vpb 0 {VDD}", f"vhi vhi 0 {VDD}", f"vdd vdd 0 {VDD}"]
    for index in range(len(points)):
        for vector in vectors:
            tag = f"{index}_{vector}"
            connections = dict(supply_map(f"p{tag}"), **{spec.output: f"o{tag}"})
            for pin, value in spec.pins(vector).items():
                connections[pin] = "vhi" if value else "0"
            lines.append(instance(f"v{tag}", netlist, connections, point_name(cell, index)))
            lines.append(f"vp{tag} p{tag} 0 {VDD}")
    names = []
    body = ["op"]
    for index in range(len(points)):
        for vector in vectors:
            tag = f"{index}_{vector}"
            if spec.comparator:
                body += [f"let q = v(xv{tag}.cmp)", f"echo \"p{index}_c{vector} = $&q\""]
                names.append(f"p{index}_c{vector}")
            body += [f"let q = -i(vp{tag})", f"echo \"p{index}_s{vector} = $&q\""]
            names.append(f"p{index}_s{vector}")
    return "\n".join(lines + control(body) + [".end", ""]), names


def read_levels(spec, values, count, vectors=None):
    vectors = spec.vectors() if vectors is None else vectors
    found = []
    for index in range(count):
        entry = {"static": {v: 1e6 * values[f"p{index}_s{v}"] for v in vectors}}
        if spec.comparator:
            entry["cmp"] = {v: values[f"p{index}_c{v}"] for v in vectors}
        found.append(entry)
    return found


# A cell instance costs ngspice about 5 MB in hsa mode, so a deck of many points holds only the vectors
# that Delta V needs. Its currents are of those vectors alone and are no static figures.
def bearing_levels_deck(spec, netlist, inverter, inverter_size, points, corner):
    return levels_deck(spec, netlist, inverter, inverter_size, points, corner, spec.true + spec.false)


def read_bearing_levels(spec, values, count):
    return read_levels(spec, values, count, spec.true + spec.false)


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
