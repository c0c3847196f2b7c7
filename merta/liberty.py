"""Liberty files of the MERTA libraries: a reader and a writer.

Tables are kept in the library's own units after reading: input slew in ns,
load in pF, delays and slews in ns, energy in pJ and leakage in nW.
"""

import bisect
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

TIME_SCALES = {"1ns": 1.0, "1ps": 1e-3, "10ps": 1e-2, "100ps": 1e-1}
LOAD_SCALES = {"pf": 1.0, "ff": 1e-3}
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
DELAY_TEMPLATE = "del_1_7_7"
POWER_TEMPLATE = "power_outputs_1"

# a lookup this close to an end of an index counts as on it
EDGE_SLACK = 1e-9


class LibertyError(ValueError):
    pass


# model

@dataclass
class Table:
    index_1: tuple
    index_2: tuple
    values: tuple

    def __post_init__(self):
        self.index_1 = tuple(float(value) for value in self.index_1)
        self.index_2 = tuple(float(value) for value in self.index_2)
        self.values = tuple(tuple(float(value) for value in row) for row in self.values)
        for name, index in (("index_1", self.index_1), ("index_2", self.index_2)):
            if len(index) == 1 or name == "index_1" and not index and self.index_2:
                raise LibertyError(f"{name} has {len(index)} points; a table needs at least 2")
            if any(second <= first for first, second in zip(index, index[1:])):
                raise LibertyError(f"{name} does not rise: {index}")
        width = len(self.index_2) or 1
        if len(self.values) != (len(self.index_1) or 1) or any(len(row) != width for row in self.values):
            shape = " x ".join(str(len(row)) for row in self.values)
            raise LibertyError(f"values of rows {shape} do not fit a {len(self.index_1)} x {width} grid")
        if not all(math.isfinite(value) for row in self.values for value in row):
            raise LibertyError("a table value is not finite")

    def lookup(self, slew, load=None):
        """Bilinear between grid points; a point outside the grid is refused."""
        if not self.index_1:
            return self.values[0][0]
        row, share_1 = interval(self.index_1, slew, "slew")
        if not self.index_2:
            return self.values[row][0] + share_1 * (self.values[row + 1][0] - self.values[row][0])
        column, share_2 = interval(self.index_2, load, "load")
        low = self.values[row][column] + share_2 * (self.values[row][column + 1] - self.values[row][column])
        high = self.values[row + 1][column] + share_2 * (self.values[row + 1][column + 1] - self.values[row + 1][column])
        return low + share_1 * (high - low)


def interval(index, value, name):
    """(the grid cell that holds value, its share of the way across)."""
    slack = EDGE_SLACK * (index[-1] - index[0])
    if not index[0] - slack <= value <= index[-1] + slack:
        raise LibertyError(f"{name} {value:g} is outside the grid, {index[0]:g} to {index[-1]:g}")
    value = min(max(value, index[0]), index[-1])
    cell = min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)
    return cell, (value - index[cell]) / (index[cell + 1] - index[cell])


@dataclass
class Timing:
    related_pin: str
    sense: str
    tables: dict
    kind: str = "combinational"
    when: str = ""


@dataclass
class InternalPower:
    related_pin: str
    tables: dict
    when: str = ""


@dataclass
class Pin:
    name: str
    direction: str
    function: str = ""
    capacitance: float = None
    rise_capacitance: float = None
    fall_capacitance: float = None
    max_capacitance: float = None
    max_transition: float = None
    timings: list = field(default_factory=list)
    internal_power: list = field(default_factory=list)


@dataclass
class PgPin:
    name: str
    pg_type: str
    voltage_name: str


@dataclass
class Leakage:
    when: str
    value: float


@dataclass
class Cell:
    name: str
    area: float
    pins: dict = field(default_factory=dict)
    pg_pins: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)
    cell_leakage_power: float = None


@dataclass
class Library:
    name: str
    voltage: float
    temperature: float
    process: str = "tt"
    cells: dict = field(default_factory=dict)
    comments: tuple = ()

    @property
    def conditions(self):
        return condition_name(self.process, self.temperature, self.voltage)


def condition_name(process, temperature, voltage):
    degrees = f"n{-temperature:03.0f}" if temperature < 0 else f"{temperature:03.0f}"
    return f"{process}_{degrees}C_{voltage:.2f}".replace(".", "v")


# reading

TOKEN = re.compile(r'(/\*.*?\*/)|("[^"\n]*")|([(){}:;,])|([^\s(){}:;,"/]+|/(?!\*))|(\n)|([ \t\r\f\v]+)|(.)', re.S)


@dataclass
class Group:
    kind: str
    names: list
    line: int
    attributes: dict = field(default_factory=dict)
    lines: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]


def tokens(text, source):
    """([(line, kind, text)], the line of the last token); a backslash before a newline continues the line."""
    found = []
    line = 1
    text = re.sub(r"\\[ \t\r]*\n", " \n", text)
    for match in TOKEN.finditer(text):
        comment, quoted, mark, word, newline, _, stray = match.groups()
        if newline:
            line += 1
        elif comment:
            line += comment.count("\n")
        elif quoted is not None:
            found.append((line, "string", quoted[1:-1]))
        elif mark:
            found.append((line, mark, mark))
        elif word:
            found.append((line, "word", word))
        elif stray:
            what = "an unclosed comment" if text.startswith("/*", match.start()) else \
                "an unclosed string" if stray == '"' else repr(stray)
            raise LibertyError(f"{source}: line {line}: {what}")
    return found, found[-1][0] if found else line


def parse(text, source="liberty"):
    """The top group of a Liberty text."""
    stream, last_line = tokens(text, source)
    position = 0

    def peek():
        return stream[position] if position < len(stream) else (last_line, "end", "")

    def take(kind=None, what=None):
        nonlocal position
        token = peek()
        if token[1] == "end":
            raise LibertyError(f"{source}: line {last_line}: the file ends early"
                               + (f", inside {open_groups[-1].kind} opened on line {open_groups[-1].line}" if open_groups else ""))
        if kind and token[1] != kind:
            raise LibertyError(f"{source}: line {token[0]}: expected {what or kind}, found {token[2]!r}")
        position += 1
        return token

    def arguments():
        take("(", "(")
        values = []
        while peek()[1] != ")":
            token = take()
            if token[1] in ("string", "word"):
                values.append((token[2], token[0]))
            elif token[1] != ",":
                raise LibertyError(f"{source}: line {token[0]}: unexpected {token[2]!r} in a list")
        take(")", ")")
        return values

    open_groups = []
    top = None
    while peek()[1] != "end":
        line, kind, word = take()
        if kind == "}":
            if not open_groups:
                raise LibertyError(f"{source}: line {line}: one }} too many")
            open_groups.pop()
            continue
        if kind == ";":
            continue
        if kind != "word":
            raise LibertyError(f"{source}: line {line}: expected a name, found {word!r}")
        following = peek()
        if following[1] == ":":
            take()
            value_tokens = []
            while peek()[1] not in (";", "}", "end") and peek()[0] == following[0]:
                value_tokens.append(take())
            if not value_tokens or any(token[1] not in ("string", "word") for token in value_tokens):
                raise LibertyError(f"{source}: line {following[0]}: {word} has no readable value")
            if peek()[1] == ";":
                take()
            if not open_groups:
                raise LibertyError(f"{source}: line {line}: {word} lies outside every group")
            open_groups[-1].attributes[word] = " ".join(token[2] for token in value_tokens)
            open_groups[-1].lines[word] = line
        elif following[1] == "(":
            values = arguments()
            if peek()[1] == "{":
                take()
                group = Group(word, [value for value, _ in values], line)
                if open_groups:
                    open_groups[-1].groups.append(group)
                elif top is None:
                    top = group
                else:
                    raise LibertyError(f"{source}: line {line}: a second top group {word}")
                open_groups.append(group)
            else:
                if peek()[1] == ";":
                    take()
                if not open_groups:
                    raise LibertyError(f"{source}: line {line}: {word} lies outside every group")
                open_groups[-1].complex.append((word, values, line))
        else:
            raise LibertyError(f"{source}: line {following[0]}: expected : or ( after {word}, found {following[2]!r}")
    if open_groups:
        raise LibertyError(f"{source}: line {last_line}: the file ends inside {open_groups[-1].kind} "
                           f"opened on line {open_groups[-1].line}")
    if top is None or top.kind != "library":
        raise LibertyError(f"{source}: no library group")
    return top


def numbers(text, source, line, what):
    try:
        values = [float(word) for word in re.split(r"[\s,]+", text.strip()) if word]
    except ValueError:
        raise LibertyError(f"{source}: line {line}: {what} is not a list of numbers") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise LibertyError(f"{source}: line {line}: {what} is empty or not finite")
    return values


def scalar(group, name, source, default=None):
    if name not in group.attributes:
        if default is not None:
            return default
        raise LibertyError(f"{source}: line {group.line}: {group.kind} {' '.join(group.names)} has no {name}")
    line = group.lines.get(name, group.line)
    values = numbers(group.attributes[name], source, line, name)
    if len(values) != 1:
        raise LibertyError(f"{source}: line {line}: {name} holds {len(values)} numbers")
    return values[0]


def complex_values(group, name):
    """(the values of a complex attribute, their lines), or (None, the group's line)."""
    found = [values for key, values, _ in group.complex if key == name]
    if not found:
        return None, group.line
    return [value for value, _ in found[0]], [line for _, line in found[0]]


def read_table(group, templates, source):
    template = templates.get(group.names[0] if group.names else "")
    if group.names == ["scalar"]:
        rows, lines = complex_values(group, "values")
        values = [value for row, line in zip(rows or [], lines) for value in numbers(row, source, line, "values")]
        if len(values) != 1:
            raise LibertyError(f"{source}: line {group.line}: a scalar table holds {len(values)} values")
        return Table((), (), [values])
    indices = []
    for name in ("index_1", "index_2"):
        values, lines = complex_values(group, name)
        if values is None and template is not None:
            values, lines = complex_values(template, name)
        if values is None and name == "index_2" and (template is None or "variable_2" not in template.attributes):
            indices.append([])
            continue
        if values is None:
            raise LibertyError(f"{source}: line {group.line}: {group.kind} has no {name}")
        indices.append([value for text, line in zip(values, lines) for value in numbers(text, source, line, name)])
    rows, lines = complex_values(group, "values")
    if rows is None:
        raise LibertyError(f"{source}: line {group.line}: {group.kind} has no values")
    values = [numbers(row, source, line, "values") for row, line in zip(rows, lines)]
    if not indices[1]:
        if len(values) != 1:
            raise LibertyError(f"{source}: line {lines[0]}: a table over one index has {len(values)} rows")
        values = [[value] for value in values[0]]
    try:
        return Table(indices[0], indices[1], values)
    except LibertyError as error:
        raise LibertyError(f"{source}: line {group.line}: {group.kind}: {error}") from None


def unit_scales(top, source):
    time = top.attributes.get("time_unit", "1ns").replace(" ", "").lower()
    if time not in TIME_SCALES:
        raise LibertyError(f"{source}: time_unit {time!r} is not one of {', '.join(TIME_SCALES)}")
    values, lines = complex_values(top, "capacitive_load_unit")
    line = lines[0] if values else top.line
    if values is None or len(values) != 2 or values[1].lower() not in LOAD_SCALES:
        raise LibertyError(f"{source}: line {line}: capacitive_load_unit is missing or not in pf or ff")
    load = numbers(values[0], source, line, "capacitive_load_unit")[0] * LOAD_SCALES[values[1].lower()]
    return TIME_SCALES[time], load


def scaled(table, time, load, values_scale):
    if time == load == values_scale == 1.0:
        return table
    return Table([value * time for value in table.index_1], [value * load for value in table.index_2],
                 [[value * values_scale for value in row] for row in table.values])


def read_text(text, source="liberty"):
    top = parse(text, source)
    time, load = unit_scales(top, source)
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in top.all(kind):
            templates[group.names[0]] = group
    conditions = top.all("operating_conditions")
    process = conditions[0].names[0].split("_")[0] if conditions and conditions[0].names else "tt"
    library = Library(top.names[0] if top.names else "", scalar(top, "nom_voltage", source),
                      scalar(top, "nom_temperature", source), process)
    for group in top.all("cell"):
        if not group.names:
            raise LibertyError(f"{source}: line {group.line}: a cell without a name")
        cell = Cell(group.names[0], scalar(group, "area", source))
        if "cell_leakage_power" in group.attributes:
            cell.cell_leakage_power = scalar(group, "cell_leakage_power", source)
        for leakage in group.all("leakage_power"):
            cell.leakage.append(Leakage(leakage.attributes.get("when", ""), scalar(leakage, "value", source)))
        for pg in group.all("pg_pin"):
            cell.pg_pins[pg.names[0]] = PgPin(pg.names[0], pg.attributes.get("pg_type", ""),
                                              pg.attributes.get("voltage_name", ""))
        for pin_group in group.all("pin"):
            pin = read_pin(pin_group, templates, source, time, load)
            if pin.name in cell.pins:
                raise LibertyError(f"{source}: line {pin_group.line}: pin {pin.name} of {cell.name} is given twice")
            cell.pins[pin.name] = pin
        if cell.name in library.cells:
            raise LibertyError(f"{source}: line {group.line}: cell {cell.name} is given twice")
        library.cells[cell.name] = cell
    return library


def read_pin(group, templates, source, time, load):
    if not group.names:
        raise LibertyError(f"{source}: line {group.line}: a pin without a name")
    if "direction" not in group.attributes:
        raise LibertyError(f"{source}: line {group.line}: pin {group.names[0]} has no direction")
    pin = Pin(group.names[0], group.attributes["direction"], group.attributes.get("function", ""))
    for name in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
        if name in group.attributes:
            setattr(pin, name, scalar(group, name, source) * load)
    if "max_transition" in group.attributes:
        pin.max_transition = scalar(group, "max_transition", source) * time
    for timing_group in group.all("timing"):
        if "related_pin" not in timing_group.attributes:
            raise LibertyError(f"{source}: line {timing_group.line}: timing without related_pin")
        tables = {}
        for kind in TIMING_TABLES:
            found = timing_group.all(kind)
            if len(found) > 1:
                raise LibertyError(f"{source}: line {found[1].line}: a second {kind}")
            if found:
                tables[kind] = scaled(read_table(found[0], templates, source), time, load, time)
        pin.timings.append(Timing(timing_group.attributes["related_pin"], timing_group.attributes.get("timing_sense", ""),
                                  tables, timing_group.attributes.get("timing_type", "combinational"),
                                  timing_group.attributes.get("when", "")))
    for power_group in group.all("internal_power"):
        tables = {kind: scaled(read_table(found[0], templates, source), time, load, 1.0)
                  for kind in POWER_TABLES if (found := power_group.all(kind))}
        pin.internal_power.append(InternalPower(power_group.attributes.get("related_pin", ""), tables,
                                                power_group.attributes.get("when", "")))
    return pin


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    return read_text(text, str(path))


# writing

def number(value):
    if not math.isfinite(value):
        raise LibertyError(f"{value} is not finite")
    return f"{value:.10f}" if abs(value) < 1e4 else f"{value:.4f}"


def quoted_list(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table_lines(kind, template, table, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} (\"{template}\") {{", f"{pad}    index_1({quoted_list(table.index_1)});"]
    if not table.index_2:
        return lines + [f"{pad}    values({quoted_list([row[0] for row in table.values])});", f"{pad}}}"]
    lines.append(f"{pad}    index_2({quoted_list(table.index_2)});")
    rows = [quoted_list(row) for row in table.values]
    for at, row in enumerate(rows):
        opening = f"{pad}    values(" if at == 0 else f"{pad}        "
        lines.append(opening + row + (");" if at == len(rows) - 1 else ", \\"))
    return lines + [f"{pad}}}"]


def header(library):
    conditions = library.conditions
    lines = [f"/* {comment} */" for comment in library.comments]
    lines += [
        f"library (\"{library.name}\") {{",
        "    technology(\"cmos\");",
        "    delay_model : \"table_lookup\";",
        "    bus_naming_style : \"%s[%d]\";",
        "    time_unit : \"1ns\";",
        "    voltage_unit : \"1V\";",
        "    leakage_power_unit : \"1nW\";",
        "    current_unit : \"1mA\";",
        "    pulling_resistance_unit : \"1kohm\";",
        "    capacitive_load_unit(1.0000000000, \"pf\");",
        "    revision : 1.0000000000;",
        "    default_cell_leakage_power : 0.0000000000;",
        "    default_fanout_load : 1.0000000000;",
        "    default_inout_pin_cap : 0.0000000000;",
        "    default_input_pin_cap : 0.0000000000;",
        "    default_max_transition : 1.5000000000;",
        "    default_output_pin_cap : 0.0000000000;",
        "    default_leakage_power_density : 0.0000000000;",
        f"    default_operating_conditions : \"{conditions}\";",
        f"    operating_conditions (\"{conditions}\") {{",
        f"        voltage : {number(library.voltage)};",
        "        process : 1.0000000000;",
        f"        temperature : {number(library.temperature)};",
        "        tree_type : \"balanced_tree\";",
        "    }",
        f"    power_lut_template (\"{POWER_TEMPLATE}\") {{",
        "        variable_1 : \"input_transition_time\";",
        "        variable_2 : \"total_output_net_capacitance\";",
        "        index_1(\"1, 2, 3, 4, 5, 6, 7\");",
        "        index_2(\"1, 2, 3, 4, 5, 6, 7\");",
        "    }",
        f"    lu_table_template (\"{DELAY_TEMPLATE}\") {{",
        "        variable_1 : \"input_net_transition\";",
        "        variable_2 : \"total_output_net_capacitance\";",
        "        index_1(\"1, 2, 3, 4, 5, 6, 7\");",
        "        index_2(\"1, 2, 3, 4, 5, 6, 7\");",
        "    }",
        "    voltage_map(\"VGND\", 0.0000000000);",
        "    voltage_map(\"VNB\", 0.0000000000);",
        f"    voltage_map(\"VPB\", {number(library.voltage)});",
        f"    voltage_map(\"VPWR\", {number(library.voltage)});",
        "    driver_model : \"ramp\";",
        "    input_threshold_pct_fall : 50.000000000;",
        "    input_threshold_pct_rise : 50.000000000;",
        f"    nom_process : 1.0000000000;",
        f"    nom_temperature : {number(library.temperature)};",
        f"    nom_voltage : {number(library.voltage)};",
        "    output_threshold_pct_fall : 50.000000000;",
        "    output_threshold_pct_rise : 50.000000000;",
        "    slew_derate_from_library : 1.0000000000;",
        "    slew_lower_threshold_pct_fall : 20.000000000;",
        "    slew_lower_threshold_pct_rise : 20.000000000;",
        "    slew_upper_threshold_pct_fall : 80.000000000;",
        "    slew_upper_threshold_pct_rise : 80.000000000;",
    ]
    return lines


PG_DETAILS = {
    "primary_ground": ("related_bias_pin", "VNB"),
    "primary_power": ("related_bias_pin", "VPB"),
    "pwell": ("physical_connection", "device_layer"),
    "nwell": ("physical_connection", "device_layer"),
}


def cell_lines(cell):
    lines = [f"    cell (\"{cell.name}\") {{"]
    for leakage in cell.leakage:
        lines += ["        leakage_power () {",
                  f"            value : {number(leakage.value)};",
                  f"            when : \"{leakage.when}\";",
                  "        }"]
    lines.append(f"        area : {number(cell.area)};")
    if cell.cell_leakage_power is not None:
        lines.append(f"        cell_leakage_power : {number(cell.cell_leakage_power)};")
    if cell.pins:
        lines += ["        driver_waveform_fall : \"ramp\";", "        driver_waveform_rise : \"ramp\";"]
    for pg in sorted(cell.pg_pins.values(), key=lambda pg: pg.name):
        lines += [f"        pg_pin (\"{pg.name}\") {{", f"            pg_type : \"{pg.pg_type}\";"]
        if pg.pg_type in PG_DETAILS:
            key, value = PG_DETAILS[pg.pg_type]
            lines.append(f"            {key} : \"{value}\";")
        lines += [f"            voltage_name : \"{pg.voltage_name}\";", "        }"]
    for pin in cell.pins.values():
        lines += pin_lines(pin)
    lines.append("    }")
    return lines


def pin_lines(pin):
    lines = [f"        pin (\"{pin.name}\") {{"]
    for name in ("capacitance", "fall_capacitance", "rise_capacitance"):
        if getattr(pin, name) is not None:
            lines.append(f"            {name} : {number(getattr(pin, name))};")
    if pin.direction == "input":
        lines.append("            clock : \"false\";")
    lines.append(f"            direction : \"{pin.direction}\";")
    if pin.function:
        lines.append(f"            function : \"{pin.function}\";")
    for power in pin.internal_power:
        lines.append("            internal_power () {")
        for kind in ("fall_power", "rise_power"):
            if kind in power.tables:
                lines += table_lines(kind, POWER_TEMPLATE, power.tables[kind], 16)
        lines.append(f"                related_pin : \"{power.related_pin}\";")
        if power.when:
            lines.append(f"                when : \"{power.when}\";")
        lines.append("            }")
    if pin.max_capacitance is not None:
        lines.append(f"            max_capacitance : {number(pin.max_capacitance)};")
    if pin.max_transition is not None:
        lines.append(f"            max_transition : {number(pin.max_transition)};")
    lines += ["            related_ground_pin : \"VGND\";", "            related_power_pin : \"VPWR\";"]
    for timing in pin.timings:
        lines.append("            timing () {")
        for kind in ("cell_fall", "cell_rise", "fall_transition", "rise_transition"):
            if kind in timing.tables:
                lines += table_lines(kind, DELAY_TEMPLATE, timing.tables[kind], 16)
        lines.append(f"                related_pin : \"{timing.related_pin}\";")
        lines.append(f"                timing_sense : \"{timing.sense}\";")
        lines.append(f"                timing_type : \"{timing.kind}\";")
        if timing.when:
            lines.append(f"                when : \"{timing.when}\";")
        lines.append("            }")
    lines.append("        }")
    return lines


def text(library):
    lines = header(library)
    for cell in library.cells.values():
        lines.append("")
        lines += cell_lines(cell)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(library, path):
    path = Path(path)
    content = text(library)
    read_text(content, str(path))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(content)
    return path
