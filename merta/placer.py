"""Left-to-right compaction of layout columns under the kit's spacing rules."""

from dataclasses import dataclass, field, replace


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Process:
    """Drawing rules of sky130 that the generator needs, in nm."""

    diff_width: int = 150
    diff_spacing: int = 270
    poly_width: int = 150
    poly_spacing: int = 210
    poly_diff_spacing: int = 75
    poly_endcap: int = 130
    diff_extension: int = 250
    licon: int = 170
    licon_spacing: int = 170
    licon_gate_spacing: int = 55
    diff_licon_end: int = 40
    diff_licon_side: int = 60
    poly_licon_enclosure: int = 50
    poly_licon_long: int = 80
    polycont_diff_spacing: int = 190
    polycont_psdm_spacing: int = 110
    npc_licon_enclosure: int = 100
    tap_licon_long: int = 120
    li_width: int = 170
    li_spacing: int = 170
    li_licon_long: int = 80
    mcon: int = 170
    implant_enclosure: int = 125
    implant_spacing: int = 380
    hvtp_width: int = 380
    hvtp_gate_spacing: int = 180

    def margin(self, kind):
        """Least distance of a shape from a side of the cell, half the spacing to a neighbour's."""
        return {"diff": self.diff_spacing, "poly": self.poly_spacing, "licon": self.licon_spacing,
                "li": self.li_spacing}[kind] // 2


SKY130 = Process()

KINDS = {
    "ndiff": ("diff",), "pdiff": ("diff",), "psubdiff": ("diff",), "nsubdiff": ("diff",),
    "scnmos": ("diff", "poly"), "scpmos": ("diff", "poly"),
    "poly": ("poly",),
    "ndiffc": ("licon", "contact"), "pdiffc": ("licon", "contact"),
    "psubdiffcont": ("licon", "contact"), "nsubdiffcont": ("licon", "contact"),
    "polycont": ("licon", "polycont"),
    "locali": ("li",),
}


@dataclass(frozen=True)
class Shape:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = ""
    strips: frozenset = frozenset()
    channels: frozenset = frozenset()

    def moved(self, dx):
        return replace(self, x0=self.x0 + dx, x1=self.x1 + dx)

    @property
    def kinds(self):
        return KINDS.get(self.layer, ())


def spacing(first, second, process=SKY130):
    """The least spacing between two shapes of different columns, or None if no rule joins them."""
    need = []
    a, b = set(first.kinds), set(second.kinds)
    if "diff" in a and "diff" in b and not (first.strips & second.strips):
        need.append(process.diff_spacing)
    if "poly" in a and "poly" in b and first.net != second.net:
        need.append(process.poly_spacing)
    if "licon" in a and "licon" in b:
        need.append(process.licon_spacing)
    if ("contact" in a and "poly" in b) or ("poly" in a and "contact" in b):
        need.append(process.licon_gate_spacing)
    if ("polycont" in a and "diff" in b) or ("diff" in a and "polycont" in b):
        need.append(process.polycont_diff_spacing)
    for poly, diff in ((first, second), (second, first)):
        if (poly.layer == "poly" and "diff" in diff.kinds and diff.layer not in ("scnmos", "scpmos")
                and not beside(poly, diff)):
            need.append(process.poly_diff_spacing)
    if "li" in a and "li" in b and first.net != second.net:
        need.append(process.li_spacing)
    return max(need) if need else None


def beside(poly, diff):
    """Whether the diffusion is the gate's own source or drain, no taller than its channel."""
    return any(strip in diff.strips and bottom <= diff.y0 and diff.y1 <= top
               for strip, bottom, top in poly.channels)


@dataclass
class Column:
    """Shapes that move together in x, given relative to the column's x."""

    name: str
    shapes: list = field(default_factory=list)
    x: int = None
    # the next column starts at x + anchor or further right
    anchor: int = 0


def place(columns, process=SKY130, grid=5):
    """Give every column the least x, in order, that keeps the spacing rules with the columns before it
    and the margin to the cell's left side. Returns the placed shapes."""
    placed = []
    least = None
    for column in columns:
        column.x = fit(column.shapes, placed, least, process, grid)
        placed += [shape.moved(column.x) for shape in column.shapes]
        least = column.x + column.anchor
    return placed


def fit(shapes, placed, least, process, grid):
    if not shapes:
        raise PlacementError("a column has no shapes")
    x = max(process.margin(kind) - shape.x0 for shape in shapes for kind in shape.kinds
            if kind in ("diff", "poly", "licon", "li"))
    if least is not None:
        x = max(x, least)
    x = -(-x // grid) * grid
    for _ in range(10000):
        push = 0
        for shape in shapes:
            for other in placed:
                need = spacing(shape, other, process)
                if need is None:
                    continue
                if shape.y0 >= other.y1 + need or other.y0 >= shape.y1 + need:
                    continue
                if shape.x0 + x >= other.x1 + need or other.x0 >= shape.x1 + x + need:
                    continue
                push = max(push, other.x1 + need - shape.x0 - x)
        if push == 0:
            return x
        x += -(-push // grid) * grid
    raise PlacementError("no place found for a column")


def violations(shapes, process=SKY130):
    """Pairs of shapes that break a spacing rule; shapes of one net or one strip may touch."""
    found = []
    for index, first in enumerate(shapes):
        for second in shapes[index + 1:]:
            need = spacing(first, second, process)
            if need is None:
                continue
            dx = max(second.x0 - first.x1, first.x0 - second.x1)
            dy = max(second.y0 - first.y1, first.y0 - second.y1)
            if dx < need and dy < need:
                found.append((first, second, need))
    return found
