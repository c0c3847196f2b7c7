import re
from pathlib import Path

from merta import spice
from merta.benches import common
from merta.timing.blocks import INPUT_SLEW_NS, LOAD_INVERTERS, VDD, TimingError, read_netlist_text
from merta.timing.logic import block_states, cell_spec, sensitising_vectors

# a path simulation starts its edge here and ends this long after it
EDGE_START_NS = 0.1
SETTLE_FACTOR = 2.0
SETTLE_FLOOR_NS = 0.5
MAX_STEP_PS = 10
PATH_VECTOR_LIMIT = 16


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


def path_deck(found, block, chosen_corner, path, vector, capacitances, circuits):
    """One transient of the whole block, every net with its SPEF capacitance, in which the path's start moves."""
    inputs = list(found.module.inputs)
    # ngspice folds names to lower case, so CI and ci would be one node
    used = {}
    for net in sorted({*inputs, *found.module.outputs, *found.module.wires}):
        used.setdefault(node(net).lower(), []).append(net)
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
        if node(net).lower() in used:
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


def cone_inputs(found, path):
    """The block inputs that can change the path's delay.

    The parasitics are capacitances to ground and the supplies are ideal, so only the cells on the path and
    the cells that load one of its nets act on it, through their own input states; an input outside their
    fan-in leaves every node near the path where it was."""
    missing = [name for name in path.cells if name not in found.instances]
    if missing:
        raise TimingError(f"the path runs through {missing[0]}, which is not in the netlist")
    near = set(path.cells)
    for name in list(near):
        instance = found.instances[name]
        for pin in found.cells[instance.cell].outputs:
            near.update(load for load, _ in found.loads.get(instance.net(pin), []))
    near.update(load for load, _ in found.loads.get(path.start, []))
    inputs, seen, pending = set(), set(), list(near)
    while pending:
        name = pending.pop()
        if name in seen:
            continue
        seen.add(name)
        instance = found.instances[name]
        for pin in found.cells[instance.cell].inputs:
            net = instance.net(pin)
            if net is None:
                continue
            driver = found.driver.get(net)
            if driver is None:
                inputs.add(net)
            else:
                pending.append(driver[0])
    return [net for net in found.module.inputs if net in inputs]


def distinct_vectors(found, path, vectors):
    """The lowest vector of each class that agrees on the inputs of the path's cone, in order."""
    positions = [found.module.inputs.index(net) for net in cone_inputs(found, path)]
    mask = sum(1 << position for position in positions)
    kept = {}
    for vector in sorted(vectors):
        kept.setdefault(vector & mask, vector)
    return sorted(kept.values())


def simulated_delays(block, chosen_corner, path, folder, capacitances=None, states=None):
    """{vector: delay in ns} of the path in ngspice, for one vector of each class that sensitises it."""
    found, results = states or block_states(block)
    capacitances = spef_capacitances(block.spef) if capacitances is None else capacitances
    vectors = distinct_vectors(found, path, sensitising_vectors(found, block, path, results))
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
