"""Structural Verilog of a block built from library cells: reader, checks, levels and longest paths."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

DIRECTIVES = ("timescale", "default_nettype")

TOKEN = re.compile(
    r"(?P<space>[ \t\r\f\v]+)|(?P<newline>\n)"
    r"|(?P<directive>`\w+[^\n]*)"
    r"|(?P<escaped>\\\S+)"
    r"|(?P<name>[A-Za-z_][A-Za-z0-9_$]*)"
    r"|(?P<number>\d+)"
    r"|(?P<symbol>[()\[\]:;,.=])"
)

MODEL_PORT = re.compile(r"^\s*(input|output)\s+(?:wire\s+)?(\[\s*\d+\s*:\s*\d+\s*\]\s*)?([\w\s,]+);", re.M)
MODEL_MODULE = re.compile(r"^\s*module\s+(\w+)", re.M)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    pins: tuple
    line: int

    def net(self, pin):
        return dict(self.pins).get(pin)


@dataclass(frozen=True)
class Module:
    name: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    wires: tuple
    instances: tuple
    source: str = "netlist"


@dataclass(frozen=True)
class Pins:
    inputs: tuple
    outputs: tuple


@dataclass(frozen=True)
class Longest:
    output: str
    cells: int
    starts: tuple


# reader

def strip_comments(text):
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))

    return re.sub(r"//[^\n]*|/\*.*?\*/", blank, text, flags=re.S)


def tokens(text, source):
    text = strip_comments(text)
    if "/*" in text:
        raise NetlistError(f"{source}: comment is not closed")
    found = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise NetlistError(f"{source}:{line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "newline":
            line += 1
        elif kind == "directive":
            directive = value[1:].split()[0]
            if directive not in DIRECTIVES:
                raise NetlistError(f"{source}:{line}: directive `{directive} is not allowed in a cell netlist")
        elif kind == "escaped":
            found.append(("name", value[1:], line))
        elif kind != "space":
            found.append((kind, value, line))
        position = match.end()
    return found


class Reader:
    def __init__(self, text, source):
        self.source = source
        self.tokens = tokens(text, source)
        self.position = 0

    def where(self):
        if self.position < len(self.tokens):
            return f"{self.source}:{self.tokens[self.position][2]}"
        return f"{self.source}: at the end"

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position][1]
        return None

    def take(self, kind=None, value=None):
        if self.position >= len(self.tokens):
            raise NetlistError(f"{self.source}: ends inside a module")
        token_kind, token_value, _ = self.tokens[self.position]
        if (kind and token_kind != kind) or (value and token_value != value):
            wanted = repr(value) if value else (kind or "a token")
            raise NetlistError(f"{self.where()}: expected {wanted}, found {token_value!r}")
        self.position += 1
        return token_value

    def number(self):
        return int(self.take("number"))

    def bit_range(self):
        if self.peek() != "[":
            return None
        self.take(value="[")
        high = self.number()
        self.take(value=":")
        low = self.number()
        self.take(value="]")
        return high, low

    def names(self):
        found = [self.take("name")]
        while self.peek() == ",":
            self.take(value=",")
            found.append(self.take("name"))
        self.take(value=";")
        return found

    def net(self):
        name = self.take("name")
        if self.peek() != "[":
            return name
        self.take(value="[")
        bit = self.number()
        self.take(value="]")
        return f"{name}[{bit}]"

    def connection(self):
        self.take(value=".")
        pin = self.take("name")
        self.take(value="(")
        net = None if self.peek() == ")" else self.net()
        self.take(value=")")
        return pin, net

    def instance(self, cell):
        line = self.tokens[self.position - 1][2]
        name = self.take("name")
        self.take(value="(")
        pins = []
        if self.peek() != ")":
            if self.peek() != ".":
                raise NetlistError(f"{self.where()}: {name} must connect its pins by name")
            pins.append(self.connection())
            while self.peek() == ",":
                self.take(value=",")
                pins.append(self.connection())
        self.take(value=")")
        self.take(value=";")
        repeated = sorted({pin for pin, _ in pins if [p for p, _ in pins].count(pin) > 1})
        if repeated:
            raise NetlistError(f"{self.source}:{line}: {name} connects {', '.join(repeated)} twice")
        return Instance(cell, name, tuple(pins), line)

    def module(self):
        self.take("name", "module")
        name = self.take("name")
        self.take(value="(")
        ports = []
        if self.peek() != ")":
            ports.append(self.take("name"))
            while self.peek() == ",":
                self.take(value=",")
                ports.append(self.take("name"))
        self.take(value=")")
        self.take(value=";")

        declared = {"input": [], "output": [], "wire": []}
        widths = {}
        instances = []
        while True:
            word = self.peek()
            if word is None:
                raise NetlistError(f"{self.source}: module {name} has no endmodule")
            if word == "endmodule":
                self.take()
                break
            if word in declared:
                self.take()
                if word != "wire" and self.peek() == "wire":
                    self.take()
                span = self.bit_range()
                for net in self.names():
                    if net in widths:
                        raise NetlistError(f"{self.where()}: {net} is declared twice")
                    widths[net] = span
                    declared[word].append(net)
                continue
            if word in ("assign", "always", "initial", "reg", "parameter", "generate", "module"):
                raise NetlistError(f"{self.where()}: '{word}' has no place in a netlist of cells")
            cell = self.take("name")
            instances.append(self.instance(cell))

        missing = [port for port in ports if port not in declared["input"] + declared["output"]]
        if missing:
            raise NetlistError(f"{self.source}: port {', '.join(missing)} of {name} has no direction")
        stray = [net for net in declared["input"] + declared["output"] if net not in ports]
        if stray:
            raise NetlistError(f"{self.source}: {', '.join(stray)} is declared as a port but is not in the port list")

        def bits(nets):
            expanded = []
            for net in nets:
                span = widths[net]
                if span is None:
                    expanded.append(net)
                else:
                    high, low = span
                    step = -1 if high >= low else 1
                    expanded.extend(f"{net}[{bit}]" for bit in range(high, low + step, step))
            return tuple(expanded)

        names = [instance.name for instance in instances]
        twice = sorted({instance for instance in names if names.count(instance) > 1})
        if twice:
            raise NetlistError(f"{self.source}: instance name {', '.join(twice)} is used twice")
        return Module(name, tuple(ports), bits(declared["input"]), bits(declared["output"]), bits(declared["wire"]),
                      tuple(instances), self.source)


def parse(text, source="netlist"):
    reader = Reader(text, source)
    if reader.peek() is None:
        raise NetlistError(f"{source}: holds no module")
    module = reader.module()
    if reader.peek() is not None:
        raise NetlistError(f"{reader.where()}: one module a netlist, found more after {module.name}")
    return module


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    return parse(text, str(path))


# cell models

def preprocess(text, source, defines=()):
    """The lines of a model that its `ifdef, `ifndef and `else keep with only the given macros defined."""
    kept = []
    stack = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        word = words[0] if words else ""
        if word in ("`ifdef", "`ifndef"):
            if len(words) < 2:
                raise NetlistError(f"{source}:{number}: {word} names no macro")
            stack.append((words[1] in defines) == (word == "`ifdef"))
        elif word == "`elsif":
            raise NetlistError(f"{source}:{number}: `elsif is not supported in a cell model")
        elif word == "`else":
            if not stack:
                raise NetlistError(f"{source}:{number}: `else without `ifdef")
            stack[-1] = not stack[-1]
        elif word == "`endif":
            if not stack:
                raise NetlistError(f"{source}:{number}: `endif without `ifdef")
            stack.pop()
        elif all(stack):
            kept.append(line)
    if stack:
        raise NetlistError(f"{source}: `ifdef is not closed")
    return strip_comments("\n".join(kept))


def port_pins(body, source):
    found = {"input": [], "output": []}
    for direction, span, names in MODEL_PORT.findall(body):
        if span:
            raise NetlistError(f"{source}: bus pins are not supported in a cell model")
        found[direction].extend(name.strip() for name in names.split(","))
    return Pins(tuple(found["input"]), tuple(found["output"]))


def model_pins(text, source="model", defines=()):
    """Signal pins of a cell model, read with only the given macros defined (by default not USE_POWER_PINS)."""
    body = preprocess(text, source, defines)
    modules = MODEL_MODULE.findall(body)
    if len(modules) != 1:
        raise NetlistError(f"{source}: expected one module, found {len(modules)}")
    return modules[0], port_pins(body, source)


def library_pins(text, cells, source="library", defines=()):
    """Signal pins of the named cells in a file of many models, such as the kit's sky130_fd_sc_hd.v."""
    body = preprocess(text, source, defines)
    starts = list(MODEL_MODULE.finditer(body))
    found = {}
    for position, start in enumerate(starts):
        name = start.group(1)
        if name not in cells:
            continue
        if name in found:
            raise NetlistError(f"{source}: cell {name} has two models")
        end = starts[position + 1].start() if position + 1 < len(starts) else len(body)
        found[name] = port_pins(body[start.start():end], f"{source}: {name}")
    missing = [name for name in cells if name not in found]
    if missing:
        raise NetlistError(f"{source}: no model of {', '.join(missing)}")
    return found


def read_library(path, cells, defines=()):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error.strerror}") from None
    return library_pins(text, cells, str(path), defines)


def read_models(paths):
    cells = {}
    for path in paths:
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise NetlistError(f"cannot read cell model {path}: {error.strerror}") from None
        name, pins = model_pins(text, str(path))
        if name in cells:
            raise NetlistError(f"{path}: cell {name} has two models")
        cells[name] = pins
    return cells


# structure

class Structure:
    """A module checked against its cells: one driver a net, every input driven, no loop."""

    def __init__(self, module, cells):
        self.module = module
        self.cells = cells
        self.instances = {instance.name: instance for instance in module.instances}
        self.driver = {}
        self.loads = {}

        declared = set(module.inputs) | set(module.outputs) | set(module.wires)
        for bit in module.inputs:
            self.driver[bit] = None
        for instance in module.instances:
            self.connect(instance, declared)

        for bit in module.outputs:
            if bit not in self.driver:
                raise NetlistError(f"{module.source}: output {bit} is not driven")
        for net, loads in self.loads.items():
            if net not in self.driver:
                instance, pin = loads[0]
                raise NetlistError(f"{module.source}: net {net} at {instance}.{pin} is not driven")
        for bit in module.inputs:
            if bit not in self.loads and bit not in module.outputs:
                raise NetlistError(f"{module.source}: input {bit} drives nothing")

        self.level = {}
        self.order = self.sort()
        self.reach = self.paths()

    def connect(self, instance, declared):
        source = f"{self.module.source}:{instance.line}"
        pins = self.cells.get(instance.cell)
        if pins is None:
            raise NetlistError(f"{source}: cell {instance.cell} of {instance.name} has no model")
        for pin, net in instance.pins:
            if pin not in pins.inputs and pin not in pins.outputs:
                raise NetlistError(f"{source}: {instance.cell} has no pin {pin}")
            if net is not None and net not in declared:
                raise NetlistError(f"{source}: net {net} at {instance.name}.{pin} is not declared")
        for pin in pins.inputs:
            net = instance.net(pin)
            if net is None:
                raise NetlistError(f"{source}: input {pin} of {instance.name} is open")
            self.loads.setdefault(net, []).append((instance.name, pin))
        for pin in pins.outputs:
            net = instance.net(pin)
            if net is None:
                continue
            if net in self.driver:
                first = "an input of the module" if self.driver[net] is None else self.driver[net][0]
                raise NetlistError(f"{source}: net {net} is driven by {instance.name} and {first}")
            self.driver[net] = (instance.name, pin)

    def inputs_of(self, instance):
        pins = self.cells[instance.cell]
        return [instance.net(pin) for pin in pins.inputs]

    def sort(self):
        """Instances with every driver before its loads; a cell's level is one more than its highest input's."""
        order = []
        state = {}

        def visit(name, trail):
            if state.get(name) == "done":
                return
            if state.get(name) == "open":
                loop = trail[trail.index(name):] + [name]
                raise NetlistError(f"{self.module.source}: loop through {' -> '.join(loop)}")
            state[name] = "open"
            level = 0
            for net in self.inputs_of(self.instances[name]):
                driver = self.driver[net]
                if driver is not None:
                    visit(driver[0], trail + [name])
                    level = max(level, self.level[driver[0]])
            self.level[name] = level + 1 if self.inputs_of(self.instances[name]) else 0
            state[name] = "done"
            order.append(name)

        for name in sorted(self.instances):
            visit(name, [])
        return order

    def paths(self):
        """For each net, the most cells on a path to it from each input of the module that reaches it."""
        reach = {bit: {bit: 0} for bit in self.module.inputs}
        for name in self.order:
            instance = self.instances[name]
            longest = {}
            for net in self.inputs_of(instance):
                for start, cells in reach.get(net, {}).items():
                    longest[start] = max(longest.get(start, 0), cells + 1)
            for pin in self.cells[instance.cell].outputs:
                net = instance.net(pin)
                if net is not None:
                    reach[net] = longest
        return reach

    def count(self):
        counts = {}
        for instance in self.module.instances:
            counts[instance.cell] = counts.get(instance.cell, 0) + 1
        return counts

    def levels(self):
        """Cell count of each type on each level; cells with no output (taps, fillers) are left out."""
        table = {}
        for name, level in self.level.items():
            instance = self.instances[name]
            if not self.cells[instance.cell].outputs:
                continue
            row = table.setdefault(level, {})
            row[instance.cell] = row.get(instance.cell, 0) + 1
        return dict(sorted(table.items()))

    def longest(self):
        """Per output of the module, the most cells on a path from an input and the inputs that start one."""
        found = []
        for bit in ordered(self.module.outputs):
            reach = self.reach.get(bit, {})
            if not reach:
                found.append(Longest(bit, None, ()))
                continue
            cells = max(reach.values())
            starts = tuple(start for start in ordered(self.module.inputs) if reach.get(start) == cells)
            found.append(Longest(bit, cells, starts))
        return found

    def critical(self):
        """One longest path from an input to an output, as the input, the instances and the output."""
        paths = [path for path in self.longest() if path.cells is not None]
        if not paths:
            raise NetlistError(f"{self.module.source}: no output is reached from an input")
        deepest = max(path.cells for path in paths)
        path = next(path for path in paths if path.cells == deepest)
        start = path.starts[0]

        chain = []
        net = path.output
        while net != start:
            name, _ = self.driver[net]
            chain.append(name)
            wanted = self.reach[net][start] - 1
            net = next(candidate for candidate in self.inputs_of(self.instances[name])
                       if self.reach.get(candidate, {}).get(start) == wanted)
        return [start] + chain[::-1] + [path.output]


def analyse(netlist, models):
    module = netlist if isinstance(netlist, Module) else read(netlist)
    cells = models if isinstance(models, dict) else read_models(models)
    return Structure(module, cells)


# report

def split(bit):
    match = re.fullmatch(r"(.+)\[(\d+)\]", bit)
    return (match.group(1), int(match.group(2))) if match else (bit, None)


def ordered(bits):
    """Bits bus by bus in order of first appearance, each bus from bit 0 up."""
    buses = []
    for bit in bits:
        if split(bit)[0] not in buses:
            buses.append(split(bit)[0])
    return sorted(bits, key=lambda bit: (buses.index(split(bit)[0]), split(bit)[1] or 0))


def bus_runs(bits):
    """Bits named as runs: A[0], A[1], A[2], CI becomes A[2:0], CI."""
    runs = []
    for bit in ordered(bits):
        name, index = split(bit)
        if index is not None and runs and runs[-1][0] == name and runs[-1][2] == index - 1:
            runs[-1][2] = index
        else:
            runs.append([name, index, index])
    names = []
    for name, low, high in runs:
        if low is None:
            names.append(name)
        elif low == high:
            names.append(f"{name}[{low}]")
        else:
            names.append(f"{name}[{high}:{low}]")
    return ", ".join(names)


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        for position, item in enumerate(row):
            lead = "   * -" if position == 0 else "     -"
            lines.append(f"{lead} {item}".rstrip())
    return "\n".join(lines)


def levels_table(structure):
    counts = structure.count()
    levels = structure.levels()
    cells = sorted(cell for cell in counts if structure.cells[cell].outputs)
    rows = []
    for level, row in levels.items():
        rows.append([str(level)] + [str(row.get(cell, "")) for cell in cells] + [str(sum(row.values()))])
    rows.append(["all"] + [str(counts[cell]) for cell in cells] + [str(sum(counts[cell] for cell in cells))])
    return list_table(["Level"] + cells + ["Cells"], rows)


def paths_table(structure):
    rows = []
    for path in structure.longest():
        if path.cells is None:
            rows.append([path.output, "", "no input"])
        else:
            rows.append([path.output, str(path.cells), bus_runs(path.starts)])
    return list_table(["Output", "Cells", "From"], rows)


def critical_text(structure):
    path = structure.critical()
    return f"{len(path) - 2} cells: {' → '.join(path)}"


def report(structure):
    return "\n\n".join([levels_table(structure), paths_table(structure), critical_text(structure)]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m merta.netlist", description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--models", default="verilog/hd", help="folder of the cells' Verilog models")
    args = parser.parse_args(argv)
    try:
        models = sorted(Path(args.models).glob("*.v"))
        if not models:
            raise NetlistError(f"no cell model in {args.models}")
        print(report(analyse(args.netlist, models)), end="")
    except NetlistError as error:
        print(f"merta.netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
