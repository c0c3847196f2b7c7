"""Magic .mag files of the merta cells: writing them from shapes, and reading them back."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from merta import rules


class MagError(ValueError):
    pass


# planes, each with its types from the highest priority down; a contact sits on two planes
PLANES = {
    "well": ("nwell", "pwell"),
    "active": ("ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont",
               "scnmos", "scpmos", "poly", "ndiff", "pdiff", "psubdiff", "nsubdiff"),
    "locali": ("ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont", "viali", "locali"),
    "metal1": ("viali", "metal1"),
}

HOME = {"viali": "locali", **{layer: "active" for layer in ("ndiffc", "pdiffc", "psubdiffcont",
                                                              "nsubdiffcont", "polycont")}}

# the order in which Magic writes the types
ORDER = ("nwell", "pwell", "scnmos", "scpmos", "ndiff", "pdiff", "psubdiff", "nsubdiff",
         "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "poly", "polycont",
         "locali", "viali", "metal1")

LAYERS = frozenset(layer for types in PLANES.values() for layer in types)

DIFFUSIONS = ("ndiff", "pdiff", "psubdiff", "nsubdiff")
GATES = ("scnmos", "scpmos")
CUTS = ("ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont", "viali")


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x0 >= self.x1 or self.y0 >= self.y1:
            raise MagError(f"empty {self.layer} rectangle {self.x0} {self.y0} {self.x1} {self.y1}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


@dataclass(frozen=True)
class Label:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    text: str
    port: int = 0
    use: str = ""
    direction: str = ""
    abutment: bool = False


@dataclass
class Cell:
    name: str
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    properties: dict = field(default_factory=dict)
    timestamp: int = 0
    # file and line numbers from the reader
    source: str = field(default="", compare=False, repr=False)
    sections: dict = field(default_factory=dict, compare=False, repr=False)
    property_lines: dict = field(default_factory=dict, compare=False, repr=False)

    def layer(self, name):
        return [rect for rect in self.rects if rect.layer == name]


class Grid:
    """A plane cut into cells at every rectangle edge, each cell holding one type or none."""

    def __init__(self, rects):
        self.xs = sorted({value for rect in rects for value in (rect.x0, rect.x1)})
        self.ys = sorted({value for rect in rects for value in (rect.y0, rect.y1)})
        self.column = {x: index for index, x in enumerate(self.xs)}
        self.row = {y: index for index, y in enumerate(self.ys)}
        self.cells = {}

    def fill(self, rect, value, over=False):
        for i in range(self.column[rect.x0], self.column[rect.x1]):
            for j in range(self.row[rect.y0], self.row[rect.y1]):
                if over or (i, j) not in self.cells:
                    self.cells[i, j] = value

    def strips(self, value):
        """Maximal horizontal strips of one value, merged upwards where their ends line up."""
        done, open_rects = [], {}
        for j in range(len(self.ys) - 1):
            runs, start = [], None
            for i in range(len(self.xs)):
                inside = i < len(self.xs) - 1 and self.cells.get((i, j)) == value
                if inside and start is None:
                    start = i
                elif not inside and start is not None:
                    runs.append((self.xs[start], self.xs[i]))
                    start = None
            for run in list(open_rects):
                if run not in runs:
                    done.append((run[0], open_rects.pop(run), run[1], self.ys[j]))
            for run in runs:
                open_rects.setdefault(run, self.ys[j])
        done += [(run[0], bottom, run[1], self.ys[-1]) for run, bottom in open_rects.items()]
        return sorted(done, key=lambda box: (box[1], box[0]))


def resolve(rects):
    """Turn overlapping shapes into the disjoint rectangles of each type, plane by plane."""
    known = {layer for types in PLANES.values() for layer in types}
    for rect in rects:
        if rect.layer not in known:
            raise MagError(f"unknown layer {rect.layer}")
    result = {}
    for plane, types in PLANES.items():
        mine = [rect for rect in rects if rect.layer in types]
        if not mine:
            continue
        grid = Grid(mine)
        for layer in types:
            for rect in mine:
                if rect.layer == layer:
                    grid.fill(rect, layer)
        for layer in types:
            if HOME.get(layer, plane) == plane and (boxes := grid.strips(layer)):
                result[layer] = boxes
        if plane == "active":
            check_channels(mine)
    return {layer: sorted(boxes, key=lambda box: (box[1], box[0], box[2], box[3]))
            for layer, boxes in result.items()}


def check_channels(rects):
    """Refuse poly over diffusion that is not drawn as a gate."""
    gates = [rect for rect in rects if rect.layer in GATES]
    polys = [rect for rect in rects if rect.layer == "poly"]
    diffusions = [rect for rect in rects if rect.layer in DIFFUSIONS]
    for poly in polys:
        for diffusion in diffusions:
            overlap = intersection(poly, diffusion)
            if overlap and not covered(overlap, gates):
                raise MagError(f"poly crosses {diffusion.layer} outside a drawn gate at "
                               f"{overlap.x0} {overlap.y0} {overlap.x1} {overlap.y1}")


def intersection(first, second):
    x0, y0 = max(first.x0, second.x0), max(first.y0, second.y0)
    x1, y1 = min(first.x1, second.x1), min(first.y1, second.y1)
    if x0 >= x1 or y0 >= y1:
        return None
    return Rect(first.layer, x0, y0, x1, y1)


def covered(rect, covers):
    grid = Grid([rect, *covers])
    for cover in covers:
        if intersection(cover, rect):
            clipped = intersection(cover, rect)
            grid.fill(clipped, True)
    for i in range(grid.column[rect.x0], grid.column[rect.x1]):
        for j in range(grid.row[rect.y0], grid.row[rect.y1]):
            if not grid.cells.get((i, j)):
                return False
    return True


def units(length_nm):
    return rules.magic_units(length_nm)


def write(cell, path=None):
    """The text of the .mag file; written to path when one is given. Lengths of cell are in nm."""
    lines = ["magic", "tech sky130A", "magscale 1 2", f"timestamp {cell.timestamp}"]
    boxes = resolve(cell.rects)
    for layer in ORDER:
        if layer in boxes:
            lines.append(f"<< {layer} >>")
            lines += [f"rect {' '.join(str(units(value)) for value in box)}" for box in boxes[layer]]
    if cell.labels:
        lines.append("<< labels >>")
        for label in cell.labels:
            corners = " ".join(str(units(value)) for value in (label.x0, label.y0, label.x1, label.y1))
            lines.append(f"flabel {label.layer} s {corners} {' '.join(LABEL_STYLE)} {label.text}")
            if label.port:
                words = [f"port {label.port} nsew {label.use} {label.direction}"]
                if label.abutment:
                    words.append("abutment")
                lines.append(" ".join(words))
    lines.append("<< properties >>")
    for key, value in cell.properties.items():
        lines.append(f"string {key} {value}")
    lines.append("<< end >>")
    text = "\n".join(lines) + "\n"
    if path is not None:
        Path(path).write_text(text)
    return text


LABEL_STYLE = ["0", "FreeSans", "200", "0", "0", "0"]
SECTION = re.compile(r"^<< (\S+) >>$")


def read(path):
    """Rectangles (in nm), labels and properties of a .mag file written by write() or by Magic."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise MagError(f"{path}: no such file") from None
    except IsADirectoryError:
        raise MagError(f"{path}: is a folder, not a .mag file") from None
    except OSError as error:
        raise MagError(f"{path}: cannot read the file ({error.strerror})") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise MagError(f"{path}:{line}: byte 0x{data[error.start]:02x} is not UTF-8") from None
    return parse(text, path.stem, str(path))


def parse(text, name, source="mag"):
    lines = text.splitlines()
    if not lines or lines[0] != "magic":
        raise MagError(f"{source}: not a Magic file")
    if lines[-1] != "<< end >>":
        raise MagError(f"{source}: no '<< end >>' line (cut off?)")
    cell = Cell(name, source=source)
    scale = None
    section = None
    last_label = None
    for number, line in enumerate(lines[1:-1], start=2):
        where = f"{source}:{number}"
        words = line.split()
        if not words:
            continue
        match = SECTION.match(line)
        if match:
            section = match[1]
            cell.sections.setdefault(section, number)
            continue
        if section is None:
            if words[0] == "magscale":
                scale = tuple(words[1:])
            elif words[0] == "tech" and words[1:] != ["sky130A"]:
                raise MagError(f"{where}: technology {' '.join(words[1:])}, expected sky130A")
            elif words[0] == "timestamp":
                if len(words) != 2 or not words[1].isdigit():
                    raise MagError(f"{where}: cannot read {line!r}")
                cell.timestamp = int(words[1])
            elif words[0] not in ("tech", "timestamp"):
                raise MagError(f"{where}: cannot read {line!r}")
            continue
        if section == "labels":
            if words[0] == "flabel":
                if len(words) != 14 or words[2] != "s" or words[7:13] != LABEL_STYLE:
                    raise MagError(f"{where}: cannot read label {line!r}")
                if words[1] not in LAYERS:
                    raise MagError(f"{where}: unknown layer {words[1]} of label {words[-1]}")
                try:
                    corners = [int(word) * rules.MAGIC_UNIT_NM for word in words[3:7]]
                except ValueError:
                    raise MagError(f"{where}: cannot read label {line!r}") from None
                last_label = Label(words[1], *corners, text=words[-1])
                cell.labels.append(last_label)
            elif words[0] == "port" and last_label is not None:
                if len(words) < 5 or words[2] != "nsew" or not words[1].isdigit():
                    raise MagError(f"{where}: cannot read port {line!r}")
                extra = words[3:]
                cell.labels[-1] = Label(last_label.layer, last_label.x0, last_label.y0, last_label.x1,
                                        last_label.y1, last_label.text, port=int(words[1]),
                                        use=extra[0] if extra else "",
                                        direction=extra[1] if len(extra) > 1 else "",
                                        abutment="abutment" in extra)
            else:
                raise MagError(f"{where}: cannot read {line!r}")
            continue
        if section == "properties":
            if words[0] != "string" or len(words) < 2:
                raise MagError(f"{where}: cannot read property {line!r}")
            if words[1].startswith("MASKHINTS_"):
                values = words[2:]
                if not values or len(values) % 4 or not all(re.fullmatch(r"-?\d+", value) for value in values):
                    raise MagError(f"{where}: {words[1]} is not whole rectangles of integers")
            cell.properties[words[1]] = " ".join(words[2:])
            cell.property_lines[words[1]] = number
            continue
        if section not in LAYERS:
            raise MagError(f"{where}: unknown layer {section}")
        if words[0] != "rect" or len(words) != 5:
            raise MagError(f"{where}: cannot read {line!r} in section {section}")
        try:
            x0, y0, x1, y1 = (int(word) * rules.MAGIC_UNIT_NM for word in words[1:])
        except ValueError:
            raise MagError(f"{where}: cannot read {line!r}") from None
        if x0 >= x1 or y0 >= y1:
            raise MagError(f"{where}: empty or inverted {section} rectangle {line.strip()!r}")
        cell.rects.append(Rect(section, x0, y0, x1, y1))
    if scale != ("1", "2"):
        raise MagError(f"{source}: magscale is {scale}, expected 1 2")
    return cell
