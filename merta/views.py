"""Checks of the LEF and GDS that Magic writes from the cell layouts, before they are moved into place.

    python3 -m merta.views lef --library merta_hd --mag-dir mag/hd --netlists build/xschem \\
        --run RUN --magic-status 0 --out build/lef/merta_hd.lef INV_X1 MAJ3_X1 ...
    python3 -m merta.views gds --library merta_hd --mag-dir mag/hd --netlists build/xschem \\
        --run RUN --magic-status 0 --out build/gds/INV_X1.gds INV_X1

RUN is the folder in which Magic ran magic/lef.tcl or magic/gds.tcl, with its
log in RUN/magic.log. Nothing is written unless Magic read every cell cleanly,
every .mag holds the devices and ports of its schematic on the template, and
every view agrees with its .mag.
"""

import argparse
import re
import shutil
import struct
import sys
from collections import defaultdict
from pathlib import Path

from merta import geometry, layout, lef, magfile, rules, schematic

# lines that Magic prints on a clean run; every other line is taken for a complaint
ROUTINE = tuple(re.compile(pattern) for pattern in (
    r"",
    r"Magic \d+\.\d+ revision \d+ - Compiled on .*",
    r"Starting magic under Tcl interpreter",
    r"Using the terminal as the console\.",
    r"WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues \[rlim_cur=\d+\]",
    r"Using NULL graphics device\.",
    r"Processing system \.magicrc file",
    r"Switching to \w+ tool\.",
    r"Sourcing design \.magicrc for technology \S+ \.\.\.",
    r"\d+ Magic internal units = 1 Lambda",
    r"Input style \S+: scaleFactor=\d+, multiplier=\d+",
    r"Scaled tech values by \d+ / \d+ to match internal grid scaling",
    r"Loading \S+ Device Generator Menu \.\.\.",
    r'Loading ".*" from command line\.',
    r'"\S+" has a zero timestamp; it should be written out',
    r"    to establish a correct timestamp\.",
    r"Generating LEF output \S+ for cell \S+:",
    r"Diagnostic:  Write LEF header for cell \S+",
    r"Diagnostic:  Writing LEF output for cell \S+",
    r"Diagnostic:  Scale value is [\d.]+",
    r"   Generating output for cell \S+",
    # Magic 8.3.629 prints this for well-formed hints as well, once for each whole rectangle,
    # so the hints are checked from the .mag instead
    r"Mask-hint property number of values is not divisible by four\.  Truncated\.",
))
UNEXTRACTED = "The following types are not handled by extraction"
READ = re.compile(r"Cell (\S+) read from path (.+)")
UNREAD = re.compile(r"Cell (\S+) couldn't be read")
WROTE = re.compile(r"wrote (\S+)")

SUFFIXES = {"lef": ".lef", "gds": ".gds"}
WELLS = ("VPB", "VNB")
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "bidirectional": "INOUT"}
PININFO = {"I": "input", "O": "output", "B": "bidirectional"}


def magic_log(text, cells, folder, suffix, source="magic.log"):
    """Problems that the log of one Magic run shows, by cell; the key "" holds those of the run as a whole."""
    complaints = defaultdict(list)
    read, wrote = {}, set()
    cell, listing = "", False
    for line in text.splitlines():
        if listing and line.startswith(" "):
            continue
        listing = line.startswith(UNEXTRACTED)
        if match := READ.fullmatch(line):
            cell = match[1]
            read[cell] = match[2]
        elif match := WROTE.fullmatch(line):
            wrote.add(match[1])
            cell = ""
        elif not listing and not any(pattern.fullmatch(line) for pattern in ROUTINE):
            if match := UNREAD.fullmatch(line):
                cell = match[1]
            complaints[cell].append(f"Magic: {line.strip()}")
    problems = {"": [f"{source}: {complaint}" for complaint in complaints.pop("", [])]}
    for name in cells:
        found = list(complaints.pop(name, []))
        if name not in read and not found:
            found.append("Magic did not read it")
        elif name in read and Path(read[name]).resolve() != Path(folder).resolve():
            found.append(f"Magic read it from {read[name]}")
        if name + suffix not in wrote:
            found.append(f"Magic wrote no {name}{suffix}")
        problems[name] = found
    for name, found in complaints.items():
        problems[""] += [f"{source}: {name}: {complaint}" for complaint in found]
    return problems


def numbers(cell, key, count=None):
    values = cell.properties.get(key, "").split()
    if not values or not all(re.fullmatch(r"-?\d+", value) for value in values):
        raise ValueError(f"property {key} is {' '.join(values) or 'missing'}")
    whole = len(values) % 4 == 0 if count is None else len(values) == count
    if not whole:
        raise ValueError(f"property {key} holds {len(values)} numbers, not whole rectangles")
    return [int(value) * rules.MAGIC_UNIT_NM for value in values]


def outline(cell, template):
    """Width and height of the cell's FIXED_BBOX in nm, which must be whole sites of the template."""
    x0, y0, x1, y1 = numbers(cell, "FIXED_BBOX", 4)
    width, height = x1 - x0, y1 - y0
    if (x0, y0) != (0, 0) or height != template.height or width <= 0 or width % template.site_width:
        raise ValueError(f"FIXED_BBOX is {x0} {y0} {x1} {y1} nm; a {template.library} cell starts at 0 0, "
                         f"is {template.height} nm tall and a whole number of {template.site_width} nm sites wide")
    return width, height


def pin_directions(path, netlist):
    """Direction of each port from the *.PININFO line that xschem writes into the netlist."""
    lines = [line.split()[1:] for line in Path(path).read_text().splitlines() if line.startswith("*.PININFO")]
    pairs = [word.partition(":") for words in lines[:1] for word in words]
    directions = {name: PININFO.get(code) for name, _, code in pairs}
    if len(lines) != 1 or None in directions.values() or sorted(directions) != sorted(netlist.ports):
        raise schematic.SchematicError(f"{path}: no *.PININFO line with a direction for every port")
    return directions


def check_mag(path, netlist, template, directions=None):
    """The cell read back from its .mag, and what keeps it from being a cell of the template with the
    devices, ports and port directions of its schematic."""
    try:
        drawn = magfile.read(path)
    except magfile.MagError as error:
        return None, [str(error)]
    problems = []
    try:
        outline(drawn, template)
    except ValueError as error:
        problems.append(f"{path}: {error}")
    for key in sorted(key for key in drawn.properties if key.startswith("MASKHINTS_")):
        try:
            numbers(drawn, key)
        except ValueError as error:
            problems.append(f"{path}: {error}")
    if drawn.properties.get("LEFsite") != template.site:
        problems.append(f"{path}: LEFsite is {drawn.properties.get('LEFsite', 'missing')}, "
                        f"{template.library} sits on {template.site}")
    if not drawn.properties.get("LEFclass", "").startswith("CORE"):
        problems.append(f"{path}: LEFclass is {drawn.properties.get('LEFclass', 'missing')}, not a CORE class")
    if netlist is None:
        return drawn, problems
    try:
        geometry.check_devices(drawn, netlist, layout.Frame(template).finger_limits)
    except geometry.GeometryError as error:
        problems.append(f"{path}: {error}")
    numbered = {}
    for label in drawn.labels:
        if label.port and numbered.setdefault(label.port, label.text) != label.text:
            problems.append(f"{path}: port {label.port} is both {numbered[label.port]} and {label.text}")
    wanted = dict(enumerate(netlist.ports, start=1))
    if numbered != wanted:
        problems.append(f"{path}: ports are {port_list(numbered)}, the schematic has {port_list(wanted)}")
    for label in drawn.labels:
        if label.port and directions and label.text in directions and label.direction != directions[label.text]:
            problems.append(f"{path}: port {label.text} is {label.direction or 'without direction'}, "
                            f"the schematic's {directions[label.text]}")
    return drawn, problems


def port_list(numbered):
    return " ".join(f"{number}:{name}" for number, name in sorted(numbered.items())) or "none"


def check_lef(macro, drawn, netlist, library, template):
    """What keeps the macro from being the .mag's cell on the template, with its schematic's ports as pins."""
    problems = []
    try:
        lef.check(macro, library)
    except lef.LefError as error:
        problems.append(str(error))
    try:
        width, height = outline(drawn, template)
    except ValueError:
        width = height = None
    if width is not None and macro.size != (width, height):
        problems.append(f"{macro.where('SIZE')}: SIZE is {lef.size_text(macro.size[0])} by "
                        f"{lef.size_text(macro.size[1])} um, the .mag's FIXED_BBOX {lef.size_text(width)} by "
                        f"{lef.size_text(height)} um")
    if macro.cell_class != drawn.properties.get("LEFclass"):
        problems.append(f"{macro.where('CLASS')}: CLASS is {macro.cell_class}, the .mag's LEFclass "
                        f"{drawn.properties.get('LEFclass')}")
    # magic/lef.tcl takes the well pins off a well tap
    wells = WELLS if macro.cell_class.endswith("WELLTAP") else ()
    wanted = [port for port in netlist.ports if port not in wells]
    if sorted(macro.pins) != sorted(wanted):
        problems.append(f"{macro.where('MACRO')}: pins are {' '.join(sorted(macro.pins)) or 'none'}, "
                        f"the schematic has {' '.join(sorted(wanted))}")
    labels = {label.text: label for label in drawn.labels if label.port}
    for name, pin in macro.pins.items():
        label = labels.get(name)
        if label is None:
            continue
        drawn_kind = (DIRECTIONS.get(label.direction, label.direction), label.use.upper(), label.abutment)
        if (pin.direction, pin.use, pin.shape == "ABUTMENT") != drawn_kind:
            problems.append(f"{macro.source}:{pin.lines['PIN']}: PIN {name} is {pin.direction} {pin.use} "
                            f"{pin.shape}, the .mag's port {label.direction} {label.use}"
                            f"{' abutment' if label.abutment else ''}")
    return problems


def check_gds(path, cell):
    """What keeps the GDS from being whole, with the cell's structure holding shapes."""
    try:
        data = Path(path).read_bytes()
    except FileNotFoundError:
        return [f"{path}: no such file"]
    position, structure, shapes, ended = 0, None, defaultdict(int), False
    while position < len(data) and not ended:
        if position + 4 > len(data):
            return [f"{path}: cut off in a record header at byte {position}"]
        length, kind = struct.unpack(">HB", data[position:position + 3])
        if length < 4 or length % 2 or position + length > len(data):
            return [f"{path}: record of {length} bytes at byte {position} (cut off?)"]
        if kind == 0x06:
            structure = data[position + 4:position + length].rstrip(b"\0").decode("ascii", "replace")
        elif kind == 0x08 and structure is not None:
            shapes[structure] += 1
        ended = kind == 0x04
        position += length
    if not ended:
        return [f"{path}: no ENDLIB record (cut off?)"]
    if data[position:].strip(b"\0"):
        return [f"{path}: {len(data) - position} bytes after ENDLIB"]
    if not shapes.get(cell):
        return [f"{path}: structure {cell} holds no shapes"]
    return []


def check(kind, cells, library, mag_dir, netlists, run, status):
    """Every problem of one Magic run, each naming its file."""
    template = rules.template(library)
    log = Path(run) / "magic.log"
    problems = []
    if status:
        problems.append(f"{log}: Magic exited {status}")
    try:
        found = magic_log(log.read_text(errors="replace"), cells, mag_dir, SUFFIXES[kind], str(log))
    except FileNotFoundError:
        found = {"": [f"{log}: no such file"]}
    problems += found.pop("")
    for cell in cells:
        mag = Path(mag_dir) / f"{cell}.mag"
        problems += [f"{mag}: {complaint}" for complaint in found.get(cell, [])]
        spice = Path(netlists) / f"{cell}.spice"
        netlist = directions = None
        try:
            netlist = schematic.read_netlist(spice, cell)
            schematic.check_ports(netlist)
            directions = pin_directions(spice, netlist)
        except UnicodeDecodeError:
            problems.append(f"{spice}: not a text file")
        except schematic.SchematicError as error:
            problems.append(str(error))
        drawn, mag_problems = check_mag(mag, netlist, template, directions)
        problems += mag_problems
        view = Path(run) / f"{cell}{SUFFIXES[kind]}"
        if kind == "gds":
            problems += check_gds(view, cell)
            continue
        try:
            macro = lef.read_macro(view)
        except lef.LefError as error:
            problems.append(str(error))
            continue
        if drawn is not None and netlist is not None:
            problems += check_lef(macro, drawn, netlist, library, template)
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m merta.views", description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=sorted(SUFFIXES))
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--library", required=True)
    parser.add_argument("--mag-dir", required=True)
    parser.add_argument("--netlists", required=True)
    parser.add_argument("--run", required=True, help="folder in which Magic ran")
    parser.add_argument("--magic-status", type=int, required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if args.kind == "gds" and len(args.cells) != 1:
        parser.error("gds takes one cell")
    try:
        problems = check(args.kind, args.cells, args.library, args.mag_dir, args.netlists, args.run,
                         args.magic_status)
        if not problems and args.kind == "lef":
            staged = Path(args.run) / Path(args.out).name
            cell_files = [Path(args.run) / f"{cell}.lef" for cell in args.cells]
            staged.write_text(lef.merge(cell_files, args.library, checked=True))
    except (rules.RuleError, lef.LefError) as error:
        problems = [str(error)]
    for problem in problems:
        print(f"merta.views: {problem}", file=sys.stderr)
    if problems:
        print(f"merta.views: {args.out} not written", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    staged = Path(args.run) / (out.name if args.kind == "lef" else f"{args.cells[0]}.gds")
    shutil.move(staged, out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
