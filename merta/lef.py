"""One library LEF from the per-cell LEF files that Magic's `lef write` gives.

    python3 -m merta.lef --library merta_hd --out build/lef/merta_hd.lef CELL.lef ...
    python3 -m merta.lef site --template 12t --out build/lef/merta_12t_site.lef

The macros keep the order of the files given, and each must be a row cell of
the library's template. The second form writes the SITE of a template from the
rule table.
"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from merta import rules

COMMAND = "make lef"
# merta_hd keeps the bare targets; every other library has twins named after its template
COMMANDS = {"merta_hd": COMMAND}
HEADER = ("VERSION 5.7 ;", "  NOWIREEXTENSIONATPIN ON ;", '  DIVIDERCHAR "/" ;', '  BUSBITCHARS "[]" ;')

NUMBER = re.compile(r"-?\d+(\.\d+)?")
HEADER_LINES = (re.compile(r"VERSION \d+(\.\d+)? ;"), re.compile(r"NOWIREEXTENSIONATPIN (ON|OFF) ;"),
                re.compile(r'DIVIDERCHAR "\S" ;'), re.compile(r'BUSBITCHARS "\S\S" ;'))
CLASSES = {"CORE": ("", "FEEDTHRU", "TIEHIGH", "TIELOW", "SPACER", "ANTENNACELL", "WELLTAP"), "BLOCK": ("",)}
PIN_VALUES = {"DIRECTION": ("INPUT", "OUTPUT", "OUTPUT TRISTATE", "INOUT", "FEEDTHRU"),
              "USE": ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK"),
              "SHAPE": ("ABUTMENT", "RING", "FEEDTHRU")}
SYMMETRIES = ("X", "Y", "R90")


class LefError(ValueError):
    pass


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    shape: str = ""
    rects: list = field(default_factory=list)
    lines: dict = field(default_factory=dict)


@dataclass
class Macro:
    """One MACRO with its lines as written; lengths in nm, and the line number of each statement in lines."""

    name: str
    source: str
    body: list = field(default_factory=list)
    cell_class: str = ""
    foreign: str = ""
    origin: tuple = None
    size: tuple = None
    symmetry: tuple = ()
    site: str = ""
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)
    lines: dict = field(default_factory=dict)

    def where(self, keyword):
        return f"{self.source}:{self.lines.get(keyword, self.lines['MACRO'])}"


class Reader:
    """The statements that Magic's `lef write` gives for a standard cell, and nothing else."""

    def __init__(self, source):
        self.source = source
        self.macros = []
        self.macro = None
        self.pin = None
        self.shapes = None
        self.block = ""
        self.layer = None
        self.ended = False

    def fail(self, number, complaint):
        raise LefError(f"{self.source}:{number}: {complaint}")

    def read(self, text):
        for number, raw in enumerate(text.splitlines(), start=1):
            line = raw.strip()
            if self.macro is not None:
                self.macro.body.append(raw)
            if not line:
                continue
            if self.macro is None:
                self.outside(number, line)
                continue
            words = line.split()
            if self.shapes is not None:
                self.geometry(number, line, words)
            elif self.pin is not None:
                self.pin_statement(number, line, words)
            else:
                self.macro_statement(number, line, words)
        if self.macro is not None:
            raise LefError(f"{self.source}: MACRO {self.macro.name} has no 'END {self.macro.name}' line (cut off?)")
        if self.macros and not self.ended:
            raise LefError(f"{self.source}: no 'END LIBRARY' after MACRO {self.macros[-1].name} (cut off?)")
        return self.macros

    def outside(self, number, line):
        words = line.split()
        if self.ended:
            self.fail(number, f"{line!r} after END LIBRARY")
        if line.startswith("#") or any(pattern.fullmatch(line) for pattern in HEADER_LINES):
            return
        if words[0] == "MACRO" and len(words) == 2:
            self.macro = Macro(words[1], self.source, body=[line], lines={"MACRO": number})
        elif words == ["END", "LIBRARY"]:
            self.ended = True
        else:
            self.fail(number, f"cannot read {line!r}")

    def values(self, number, line, words, counts):
        """The words between the keyword and the closing ';', in one of the counts allowed."""
        if words[-1] != ";" or len(words) - 2 not in counts:
            self.fail(number, f"cannot read {line!r}")
        return words[1:-1]

    def once(self, number, line, lines):
        if line.split()[0] in lines:
            self.fail(number, f"second {line.split()[0]} statement {line!r}")
        lines[line.split()[0]] = number

    def macro_statement(self, number, line, words):
        macro, keyword = self.macro, words[0]
        if keyword == "END" and len(words) == 2:
            if words[1] != macro.name:
                self.fail(number, f"{line!r} inside MACRO {macro.name}")
            if macro.size is None:
                raise LefError(f"{self.source}: MACRO {macro.name} has no SIZE")
            self.macros.append(macro)
            self.macro = None
        elif keyword == "PIN" and len(words) == 2:
            if words[1] in macro.pins:
                self.fail(number, f"second PIN {words[1]} in MACRO {macro.name}")
            self.pin = macro.pins[words[1]] = Pin(words[1], lines={"PIN": number})
        elif keyword == "OBS" and len(words) == 1:
            self.open_shapes(macro.obstructions, "OBS")
        elif keyword == "CLASS":
            values = self.values(number, line, words, (1, 2))
            if values[0] not in CLASSES or (values[1:] or [""])[0] not in CLASSES[values[0]]:
                self.fail(number, f"cannot read {line!r}")
            self.once(number, line, macro.lines)
            macro.cell_class = " ".join(values)
        elif keyword == "FOREIGN":
            macro.foreign = self.values(number, line, words, (1,))[0]
            self.once(number, line, macro.lines)
        elif keyword == "ORIGIN":
            macro.origin = self.lengths(number, line, self.values(number, line, words, (2,)))
            self.once(number, line, macro.lines)
        elif keyword == "SIZE":
            values = self.values(number, line, words, (3,))
            if values[1] != "BY":
                self.fail(number, f"cannot read {line!r}")
            macro.size = self.lengths(number, line, values[::2])
            if min(macro.size) <= 0:
                self.fail(number, f"MACRO {macro.name} has an empty SIZE")
            self.once(number, line, macro.lines)
        elif keyword == "SYMMETRY":
            values = self.values(number, line, words, (1, 2, 3))
            if any(value not in SYMMETRIES for value in values) or len(set(values)) != len(values):
                self.fail(number, f"cannot read {line!r}")
            macro.symmetry = tuple(values)
            self.once(number, line, macro.lines)
        elif keyword == "SITE":
            macro.site = self.values(number, line, words, (1,))[0]
            self.once(number, line, macro.lines)
        else:
            self.fail(number, f"cannot read {line!r} in MACRO {macro.name}")

    def pin_statement(self, number, line, words):
        pin, keyword = self.pin, words[0]
        if keyword == "END" and len(words) == 2:
            if words[1] != pin.name:
                self.fail(number, f"{line!r} inside PIN {pin.name}")
            if not pin.rects:
                self.fail(number, f"PIN {pin.name} of MACRO {self.macro.name} has no shapes")
            self.pin = None
        elif keyword == "PORT" and len(words) == 1:
            self.open_shapes(pin.rects, "PORT")
        elif keyword in PIN_VALUES:
            value = " ".join(self.values(number, line, words, (1, 2)))
            if value not in PIN_VALUES[keyword]:
                self.fail(number, f"cannot read {line!r}")
            setattr(pin, keyword.lower(), value)
            self.once(number, line, pin.lines)
        elif keyword in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
            values = self.values(number, line, words, (1, 3))
            if not NUMBER.fullmatch(values[0]) or values[1:2] not in ([], ["LAYER"]):
                self.fail(number, f"cannot read {line!r}")
        else:
            self.fail(number, f"cannot read {line!r} in PIN {pin.name}")

    def open_shapes(self, shapes, block):
        self.shapes, self.block, self.layer = shapes, block, None

    def geometry(self, number, line, words):
        if words == ["END"]:
            self.shapes = None
        elif words[0] == "LAYER":
            self.layer = self.values(number, line, words, (1,))[0]
        elif words[0] == "RECT":
            box = self.lengths(number, line, self.values(number, line, words, (4,)))
            if self.layer is None:
                self.fail(number, f"RECT before any LAYER in {self.block}")
            if box[0] >= box[2] or box[1] >= box[3]:
                self.fail(number, f"empty RECT {line!r}")
            self.shapes.append((self.layer, *box))
        else:
            self.fail(number, f"cannot read {line!r} in {self.block}")

    def lengths(self, number, line, values):
        if not all(NUMBER.fullmatch(value) for value in values):
            self.fail(number, f"cannot read {line!r}")
        try:
            return tuple(rules.nm(float(value)) for value in values)
        except rules.RuleError:
            self.fail(number, f"{line!r} is off the nanometre grid")


def parse(text, source="lef"):
    """Every MACRO of a LEF file that holds Magic's standard-cell statements only."""
    return Reader(source).read(text)


def check(macro, library):
    """Refuse a macro that is not a row cell of the library's template."""
    try:
        template = rules.template(library)
    except rules.RuleError as error:
        raise LefError(str(error)) from None
    name = macro.name
    for keyword in ("CLASS", "FOREIGN", "ORIGIN", "SITE"):
        if keyword not in macro.lines:
            raise LefError(f"{macro.where('MACRO')}: MACRO {name} has no {keyword}")
    if not macro.cell_class.startswith("CORE"):
        raise LefError(f"{macro.where('CLASS')}: MACRO {name} is CLASS {macro.cell_class}, not a CORE cell")
    if macro.foreign != name:
        raise LefError(f"{macro.where('FOREIGN')}: MACRO {name} is FOREIGN {macro.foreign}")
    if macro.origin != (0, 0):
        raise LefError(f"{macro.where('ORIGIN')}: MACRO {name} has its ORIGIN off 0 0")
    if macro.site != template.site:
        raise LefError(f"{macro.where('SITE')}: MACRO {name} sits on SITE {macro.site}, "
                       f"{library} on {template.site}")
    width, height = macro.size
    if height != template.height or width % template.site_width:
        raise LefError(f"{macro.where('SIZE')}: MACRO {name} is {size_text(width)} by {size_text(height)} um; "
                       f"a {library} cell is {size_text(template.height)} um tall and a whole number of "
                       f"{size_text(template.site_width)} um sites wide")


def areas(path):
    """Area in um2 of every MACRO of a LEF, from its SIZE."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise LefError(f"{path}: cannot read the LEF") from None
    found = {}
    for name, body in re.findall(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.M | re.S):
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
        if not size:
            raise LefError(f"{path}: MACRO {name} has no SIZE")
        found[name] = round(float(size.group(1)) * float(size.group(2)), 6)
    return found


def command(library):
    """The make target that writes a library's LEF."""
    if library in COMMANDS:
        return COMMANDS[library]
    try:
        template = rules.template(library)
    except rules.RuleError as error:
        raise LefError(str(error)) from None
    return f"{COMMAND}-{template.name}"


def read_macro(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LefError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise LefError(f"{path}: not a text file") from None
    found = parse(text, str(path))
    if len(found) != 1:
        raise LefError(f"{path}: {len(found)} MACRO lines, expected one")
    if path.stem != found[0].name:
        raise LefError(f"{path}: holds MACRO {found[0].name}, expected {path.stem}")
    return found[0]


def merge(paths, library, checked=False):
    """The library LEF of the given cell files; with checked, every macro must be a row cell of the library."""
    title = f"# {library}: generated by `{command(library)}` (Magic lef write, then python3 -m merta.lef)"
    names, lines = [], [title, *HEADER]
    for path in paths:
        found = read_macro(path)
        if found.name in names:
            raise LefError(f"{path}: MACRO {found.name} given twice")
        if checked:
            check(found, library)
        names.append(found.name)
        lines += found.body
    if not names:
        raise LefError("no LEF files given")
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"
def size_text(length_nm):
    return f"{rules.um(length_nm):.3f}".rstrip("0").rstrip(".")


def site(name):
    """LEF text of the SITE of a template in the rule table, in the form of the kit's unithd."""
    try:
        template = rules.template(name)
    except rules.RuleError as error:
        raise LefError(str(error)) from None
    if not template.site_lef:
        raise LefError(f"template {template.name} sits on the kit's site {template.site}, which has no LEF of ours")
    return "\n".join([
        f"# {template.library} site: generated by `{command(template.library)}` "
        f"(python3 -m merta.lef site --template {template.name}) from the rule table",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"SITE {template.site}",
        "  SYMMETRY Y ;",
        "  CLASS CORE ;",
        f"  SIZE {size_text(template.site_width)} BY {size_text(template.height)} ;",
        f"END {template.site}",
        "",
        "END LIBRARY",
        ""])


def write(text, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")


def site_main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m merta.lef site", description="SITE of a template")
    parser.add_argument("--template", required=True, help="template or library of the rule table")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = site(args.template)
    except LefError as error:
        print(f"merta.lef: {error}", file=sys.stderr)
        return 1
    write(text, args.out)
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["site"]:
        return site_main(argv[1:])
    parser = argparse.ArgumentParser(prog="python3 -m merta.lef", description=__doc__.splitlines()[0])
    parser.add_argument("files", nargs="+", help="one LEF file per cell, named CELL.lef")
    parser.add_argument("--out", required=True)
    parser.add_argument("--library", default="merta_hd")
    args = parser.parse_args(argv)
    try:
        text = merge(args.files, args.library, checked=True)
    except LefError as error:
        print(f"merta.lef: {error}", file=sys.stderr)
        return 1
    write(text, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
