"""Verilog models of merta_hd and merta_12t, each ratio cell's function written from its Sign form.

Every specify delay is an entry of the typical Liberty: the cell_rise or
cell_fall table of the output's timing group (the one without `when`) whose
related_pin is the input, interpolated at an input slew of SLEW_NS (0.1 ns)
and a load of LOAD_INVERTERS (4) times the capacitance of INV_X1 pin A, the
point of the balance bench.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from merta import liberty, rules, schematic, threshold
from merta.cells import SUPPLIES, TIES, CellError, cell_spec, tie_levels, unate

CELLS = ("INV_X1", "BUF_X2", "MAJ3_X1", "GEN2_X1", "GEN3_X1", "AND4_X1", "TIE", "TAP", "FILL")
LOGIC_CELLS = ("INV_X1", "BUF_X2", "MAJ3_X1", "GEN2_X1", "GEN3_X1", "AND4_X1")
# the complementary cells, which have no Sign form
PLAIN = {"INV_X1": ("~A", "Y = !A"), "BUF_X2": ("A", "X = A")}

SLEW_NS = 0.1
LOAD_CELL = "INV_X1"
LOAD_PIN = "A"
LOAD_INVERTERS = 4

# the kit's ties: VPB and VPWR high, VGND and VNB low
SUPPLY_LEVELS = {"VGND": 0, "VNB": 0, "VPB": 1, "VPWR": 1}

SENSES = {"positive_unate": "+=>", "negative_unate": "-=>"}

LIBRARY = "merta_hd"
COMMAND = "make verilog (python3 -m merta.verilog)"


class VerilogError(RuntimeError):
    pass


@dataclass(frozen=True)
class Target:
    library: str
    liberty: str
    out: str
    command: str


def target(library=LIBRARY):
    """Typical Liberty, build folder and command of a library of the rule table."""
    try:
        name = rules.library(library).name
    except rules.RuleError as error:
        raise VerilogError(str(error)) from None
    command = COMMAND if library == LIBRARY else f"make verilog-{name} (python3 -m merta.verilog --library {library})"
    return Target(library, f"lib/{library}__tt.lib", f"build/verilog/{name}", command)


def check_library(found, library):
    """Refuse a Liberty of another library, whose delays would go into the wrong models."""
    if found.name != library and not found.name.startswith(f"{library}_"):
        raise VerilogError(f"the Liberty is library {found.name}, not one of {library}")


@dataclass(frozen=True)
class Point:
    slew: float
    load: float

    def describe(self):
        return (f"input slew {self.slew:g} ns, load {self.load:.6g} pF "
                f"({LOAD_INVERTERS} x {LOAD_CELL} {LOAD_PIN})")


@dataclass(frozen=True)
class SpecifyPath:
    """One input-to-output path and its delays in ns."""

    input: str
    output: str
    sense: str
    rise: float
    fall: float


def lookup_point(library):
    cell = library.cells.get(LOAD_CELL)
    if cell is None or LOAD_PIN not in cell.pins:
        raise VerilogError(f"the Liberty has no {LOAD_CELL} pin {LOAD_PIN}, whose capacitance sets the load")
    capacitance = cell.pins[LOAD_PIN].capacitance
    if capacitance is None or not capacitance > 0:
        raise VerilogError(f"{LOAD_CELL} pin {LOAD_PIN} has no capacitance above 0 in the Liberty")
    return Point(SLEW_NS, LOAD_INVERTERS * capacitance)


def function_of(cell):
    """(inputs, output, the Liberty sense of each input)."""
    if cell not in PLAIN and cell not in threshold.CELLS:
        raise VerilogError(f"{cell} has no Sign form in merta.threshold.CELLS")
    try:
        spec = cell_spec(cell)
        return spec.inputs, spec.output, {pin: unate(spec, pin) for pin in spec.inputs}
    except CellError as error:
        raise VerilogError(str(error)) from None


def expression(cell):
    """The output's value as a Verilog expression of the inputs."""
    if cell in PLAIN:
        return PLAIN[cell][0]
    function = threshold.CELLS[cell].function
    terms = [name if weight == 1 else f"{weight} * {name}"
             for name, weight in zip(function.inputs, function.weights) if weight]
    return f"({' + '.join(terms)}) >= {function.threshold}"


def paths(cell, library, point):
    """The specify paths of a logic cell, read from its Liberty timing groups."""
    inputs, output, senses = function_of(cell)
    found = library.cells.get(cell)
    if found is None:
        raise VerilogError(f"the Liberty has no cell {cell}")
    pin = found.pins.get(output)
    if pin is None or pin.direction != "output":
        raise VerilogError(f"{cell} has no output pin {output} in the Liberty")

    result = []
    for name in inputs:
        timings = [timing for timing in pin.timings
                   if timing.related_pin == name and timing.kind == "combinational"]
        # a conditional group only narrows the default one, so the delay comes from the group without when
        plain = [timing for timing in timings if not timing.when]
        if len(plain) != 1:
            raise VerilogError(f"{cell}: {len(plain)} timing groups of {output} from {name} without when; "
                               f"the model needs exactly one")
        timing = plain[0]
        if timing.sense != senses.get(name):
            raise VerilogError(f"{cell}: the Liberty gives {name} to {output} as {timing.sense or 'no sense'}, "
                               f"the function makes it {senses.get(name, 'no arc')}")
        delays = {}
        for kind in ("cell_rise", "cell_fall"):
            table = timing.tables.get(kind)
            if table is None:
                raise VerilogError(f"{cell}: the timing of {output} from {name} has no {kind}")
            try:
                delays[kind] = table.lookup(point.slew, point.load)
            except liberty.LibertyError as error:
                raise VerilogError(f"{cell}: {kind} of {output} from {name}: {error}") from None
            if not delays[kind] > 0:
                raise VerilogError(f"{cell}: {kind} of {output} from {name} is {delays[kind]:g} ns at "
                                   f"{point.describe()}")
        result.append(SpecifyPath(name, output, timing.sense, delays["cell_rise"], delays["cell_fall"]))
    return result


def ports(cell):
    try:
        return schematic.PORTS[cell]
    except KeyError:
        raise VerilogError(f"{cell} has no entry in the schematic's port table") from None


def port_list(cell):
    """Port lines in the schematic's order; as in the kit's models, the supplies are ports only
    under USE_POWER_PINS and supply nets otherwise."""
    all_ports = ports(cell)
    supplies = [port for port in all_ports if port in SUPPLIES]
    first = all_ports.index(supplies[0])
    before, after = all_ports[:first], all_ports[first + len(supplies):]
    if list(all_ports[first:first + len(supplies)]) != supplies or (before and not after):
        raise VerilogError(f"{cell}: the ports {' '.join(all_ports)} do not hold the supplies together "
                           f"ahead of an output")
    if not after:
        return ["`ifdef USE_POWER_PINS",
                f"module {cell} (",
                *[f"    {port}{',' if position + 1 < len(supplies) else ''}" for position, port in enumerate(supplies)],
                ");",
                "`else",
                f"module {cell} ();",
                "`endif"]
    return [f"module {cell} (",
            *[f"    {port}," for port in before],
            "`ifdef USE_POWER_PINS",
            *[f"    {port}," for port in supplies],
            "`endif",
            *[f"    {port}{',' if position + 1 < len(after) else ''}" for position, port in enumerate(after)],
            ");"]


def module_text(cell, library=None, point=None, source="lib/merta_hd__tt.lib", command=COMMAND):
    """The text of CELL.v; library and point are needed for the logic cells."""
    all_ports = ports(cell)
    signals = [port for port in all_ports if port not in SUPPLIES]
    supplies = [port for port in all_ports if port in SUPPLIES]
    logic = cell in LOGIC_CELLS
    levels = tie_levels(cell) if cell in TIES else {}

    lines = [f"// generated by {command} from {source}; edit the generator, not this file",
             "",
             "`timescale 1ns / 1ps",
             "`default_nettype none",
             "",
             "`celldefine"]

    lines += port_list(cell)
    lines.append("")
    if logic:
        inputs, output, _ = function_of(cell)
        if signals != [*inputs, output]:
            raise VerilogError(f"{cell}: the schematic's signals {' '.join(signals)} are not the inputs "
                               f"{' '.join(inputs)} and the output {output}")
        lines += [f"    input  {name};" for name in inputs]
        lines.append(f"    output {output};")
    if levels:
        if signals != list(levels):
            raise VerilogError(f"{cell}: the schematic's signals {' '.join(signals)} are not the tie outputs "
                               f"{' '.join(levels)}")
        lines += [f"    output {name};" for name in levels]
    lines.append("`ifdef USE_POWER_PINS")
    lines += [f"    input  {port};" for port in supplies]
    lines.append("`else")
    lines += [f"    supply{SUPPLY_LEVELS[port]} {port};" for port in supplies]
    lines.append("`endif")

    if logic:
        if library is None or point is None:
            raise VerilogError(f"{cell} needs the Liberty for its delays")
        found = paths(cell, library, point)
        label = PLAIN[cell][1] if cell in PLAIN else str(threshold.CELLS[cell].function)
        lines += ["",
                  "    wire powered;",
                  f"    wire {output}_value;",
                  "",
                  "    // x unless powered, as the kit's pwrgood primitive gives",
                  "    assign powered = VPWR === 1'b1 && VGND === 1'b0;",
                  f"    // {label}",
                  f"    assign {output}_value = {expression(cell)};",
                  f"    assign {output} = powered ? {output}_value : 1'bx;",
                  "",
                  f"    // cell_rise and cell_fall of {source}, {point.describe()}",
                  "    specify"]
        for path in found:
            lines.append(f"        ({path.input} {SENSES[path.sense]} {path.output}) = "
                         f"({path.rise:.4f}, {path.fall:.4f});")
        lines.append("    endspecify")
    elif levels:
        lines += ["",
                  "    wire powered;",
                  "",
                  "    // x unless powered, as the kit's pwrgood primitive gives",
                  "    assign powered = VPWR === 1'b1 && VGND === 1'b0;",
                  f"    // {', '.join(f'{name} = {level}' for name, level in levels.items())}",
                  *[f"    assign {name} = powered ? 1'b{level} : 1'bx;" for name, level in levels.items()]]
    else:
        lines.append("    // no contents")

    lines += ["endmodule", "`endcelldefine", "", "`default_nettype wire", ""]
    return "\n".join(lines)


def generate(cells, liberty_path, source=None, library_name=LIBRARY):
    """{cell: text}; every cell is made before any file is written."""
    command = target(library_name).command
    unknown = [cell for cell in cells if cell not in CELLS]
    if unknown:
        raise VerilogError(f"no Verilog model for {', '.join(unknown)}")
    library = point = None
    if any(cell in LOGIC_CELLS for cell in cells):
        try:
            library = liberty.read(liberty_path)
        except liberty.LibertyError as error:
            raise VerilogError(f"cannot read the Liberty: {error}") from None
        check_library(library, library_name)
        point = lookup_point(library)
    return {cell: module_text(cell, library, point, source or str(liberty_path), command) for cell in cells}


def write(texts, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, text in texts.items():
        path = folder / f"{cell}.v"
        path.write_text(text)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m merta.verilog", description=__doc__.split("\n")[0])
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--library", default=LIBRARY, help="library of the rule table")
    parser.add_argument("--liberty", help="typical Liberty of the library (default: lib/LIBRARY__tt.lib)")
    parser.add_argument("--out", help="folder for CELL.v (default: build/verilog/TEMPLATE)")
    args = parser.parse_args(argv)
    try:
        where = target(args.library)
        texts = generate(args.cells or list(CELLS), args.liberty or where.liberty, library_name=args.library)
    except VerilogError as error:
        print(f"merta.verilog: {error}", file=sys.stderr)
        return 1
    for path in write(texts, args.out or where.out):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
