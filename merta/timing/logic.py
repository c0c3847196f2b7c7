import functools

from merta import cells, netlist
from merta.timing.blocks import TimingError


@functools.lru_cache(maxsize=None)
def cell_spec(name):
    return cells.cell_spec(name)


def cell_pins(block):
    """netlist.Pins of every cell that the block's netlist may use."""
    pins = {name: netlist.Pins((), tuple(levels)) for name, levels in block.ties.items()}
    for name in (*cells.LOGIC_CELLS, *(kit for kit, _ in cells.KIT_TWINS.values())):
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
