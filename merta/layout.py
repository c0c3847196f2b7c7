"""Magic layouts of the merta_hd cells, drawn from the rule table and the schematic netlists.

    python3 -m merta.layout [--root DIR] [--out DIR] [CELL ...]

Every W, L and nf comes from build/xschem/CELL.spice through merta.schematic, so a change of sizing
is followed by running this again (make mag).
"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from merta import magfile, placer, rules, schematic
from merta.magfile import Label, Rect
from merta.placer import SKY130, Column, Shape

ROOT = Path(__file__).resolve().parent.parent
MAG_FOLDER = Path("mag") / "hd"
CELLS = ("INV_X1", "BUF_X2", "MAJ3_X1", "GEN2_X1", "GEN3_X1", "AND4_X1", "TIE", "TAP", "FILL")
NFET, PFET = rules.LIMITS.models
COMPARATOR = "cmp"

RAILS = {"VGND": "ground", "VPWR": "power"}
WELLS = {"VNB": "ground", "VPB": "power"}
CLASSES = {"TAP": "CORE WELLTAP", "FILL": "CORE SPACER"}
GENERATOR = "make mag (python3 -m merta.layout)"


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Frame:
    """Rows of the template that every cell shares, in nm."""

    template: rules.Template
    process: placer.Process = SKY130

    @property
    def pad_licon(self):
        bottom = self.template.n_band.top + self.process.polycont_diff_spacing
        top = bottom + self.process.licon
        if top + self.process.polycont_psdm_spacing > self.template.psdm_bottom:
            raise LayoutError(f"no room for gate contacts between the bands of template {self.template.name}")
        return bottom, top

    @property
    def pad(self):
        bottom, top = self.pad_licon
        return bottom - self.process.poly_licon_long, top + self.process.poly_licon_long

    @property
    def npc(self):
        bottom, top = self.pad_licon
        return bottom - self.process.npc_licon_enclosure, top + self.process.npc_licon_enclosure

    @property
    def n_lane(self):
        """li1 over the top of the n band, clear of rail contacts kept to the first row."""
        process = self.process
        bottom = self.template.n_band.bottom + process.diff_licon_side + process.licon + process.li_spacing
        top = bottom + process.li_width
        if top + process.li_spacing > self.pad[0]:
            raise LayoutError("no room for li1 over the n band")
        return bottom, top

    @property
    def hvtp(self):
        """The rows of HVTP: those of the nwell, which passes the top edge as the kit's HVTP band does not."""
        return self.template.nwell.bottom, self.template.nwell.top

    @property
    def p_top(self):
        """Highest top of a pFET gate. The cell keeps a strip of HVTP one HVTP width tall across its whole
        width at the top, so that it meets the kit's cells and a mirrored row; a gate keeps clear of it."""
        process = self.process
        return self.hvtp[1] - process.hvtp_width - process.hvtp_gate_spacing

    def finger_limit(self, band):
        if band == "n":
            return self.template.n_band.height
        limit = self.p_top - self.template.p_band.bottom
        if limit < rules.LIMITS.pfet_min_w:
            raise LayoutError(f"no room for a pFET under the HVTP strip of template {self.template.name}")
        return limit

    @property
    def finger_limits(self):
        return {NFET: self.finger_limit("n"), PFET: self.finger_limit("p")}

    def span(self, band, width):
        limit = self.finger_limit(band)
        if width > limit:
            raise LayoutError(f"a finger of {width} nm does not fit the {band} band, {limit} nm here")
        bottom = self.template.n_band.bottom if band == "n" else self.template.p_band.bottom
        return bottom, bottom + width


@dataclass(frozen=True)
class Finger:
    device: str
    model: str
    w: int
    l: int


def finger_count(width, limit, name="device"):
    """The fewest equal fingers on the grid, none wider than limit, that make up width."""
    count = math.ceil(width / limit)
    while width % (count * rules.GRID_NM):
        count += 1
        if width // count < rules.LIMITS.sim_min_w:
            raise LayoutError(f"{name}: W = {width} nm does not split into equal fingers of "
                              f"{rules.LIMITS.sim_min_w} to {limit} nm on the {rules.GRID_NM} nm grid")
    return count


def fingers(device, limit):
    """The schematic's nf fingers of a device, each no wider than limit.

    A schematic that gives fewer fingers than the row needs is refused, so that the
    netlist that was sized and simulated has the fingers that are drawn.
    """
    needed = finger_count(device.w, limit, device.instance)
    if device.nf < needed:
        raise LayoutError(f"{device.instance}: W = {device.w} nm needs nf = {needed} under the {limit} nm "
                          f"finger limit, but the schematic gives nf = {device.nf}")
    if device.w % (device.nf * rules.GRID_NM):
        raise LayoutError(f"{device.instance}: W = {device.w} nm does not split into {device.nf} equal "
                          f"fingers on the {rules.GRID_NM} nm grid")
    width = device.w // device.nf
    rules.check_device(device.model, width, device.l, name=device.instance)
    return [Finger(device.instance, device.model, width, device.l)] * device.nf


@dataclass
class Strip:
    name: str
    band: str
    items: list = field(default_factory=list)


@dataclass
class Part:
    """A diffusion contact or a gate in a strip."""

    kind: str
    strip: Strip
    net: str
    finger: Finger = None
    rail: bool = False
    confined: bool = False
    reach: tuple = None
    span: tuple = None
    step: tuple = None
    column: Column = None
    # x of a contact from its column's x, where it shares a column with a gate
    offset: int = 0


@dataclass
class Drawn:
    name: str
    shapes: list
    width: int
    labels: list
    properties: dict


class Plan:
    """Columns in x order, and the strips, lanes, links and bars that join them once they are placed."""

    def __init__(self, frame, name):
        self.frame, self.process, self.name = frame, frame.process, name
        self.columns, self.builders, self.strips = [], [], []
        self.joins, self.requests = [], []

    def strip(self, band):
        strip = Strip(f"{band}{len(self.strips)}", band)
        self.strips.append(strip)
        return strip

    def contact(self, strip, net, rail=False, confined=False, reach=None):
        part = Part("contact", strip, net, rail=rail, confined=confined, reach=reach)
        strip.items.append(part)
        return part

    def gate(self, strip, finger, net):
        part = Part("gate", strip, net, finger=finger, span=self.frame.span(strip.band, finger.w))
        strip.items.append(part)
        return part

    def add(self, name, parts, builder):
        column = Column(name)
        for part in parts:
            part.column = column
        self.columns.append(column)
        self.builders.append((column, builder))
        return column

    def contacts(self, name, parts, through=False, reach=None):
        def build():
            shapes = [shape for part in parts for shape in contact_shapes(self, part)]
            if through:
                wires = [shape for shape in shapes if shape.layer == "locali"]
                bottom, top = min(wire.y0 for wire in wires), max(wire.y1 for wire in wires)
                if reach:
                    bottom, top = min(bottom, reach[0]), max(top, reach[1])
                half = self.process.licon // 2
                shapes = [shape for shape in shapes if shape.layer != "locali"]
                shapes.append(Shape("locali", -half, bottom, half, top, parts[0].net))
            return shapes

        return self.add(name, parts, build)

    def gates(self, name, parts, net, pad=None, stub=False, reach=None, barred=False, bar=None):
        return self.add(name, parts, lambda: gate_shapes(self, parts, net, pad, stub, reach, barred, bar))

    def wire(self, net, first, second, rows):
        """li1 from one x to another over the given rows, once the columns are placed."""
        self.joins.append(("locali", net, first, second, rows))

    def bar(self, net, first, second, top=None, bottom=None):
        """Poly over the gate contact row joining the gates of two columns, up to top and down to bottom
        where given."""
        rows = (self.frame.pad[0] if bottom is None else bottom, self.frame.pad[1] if top is None else top)
        self.joins.append(("poly", net, first, second, rows))

    def label(self, net, where, rows):
        self.requests.append((net, where, rows))

    def resolve_spans(self):
        for strip in self.strips:
            kinds = [item.kind for item in strip.items]
            if (not kinds or kinds[0] != "contact" or kinds[-1] != "contact"
                    or any(first == second for first, second in zip(kinds, kinds[1:]))):
                raise LayoutError(f"{self.name}: strip {strip.name} is not contact, gate, contact ... contact")
            for index, item in enumerate(strip.items):
                if item.kind == "contact":
                    near = [strip.items[j].span for j in (index - 1, index + 1) if 0 <= j < len(strip.items)]
                    item.span = (max(span[0] for span in near), min(span[1] for span in near))
                    if len(near) == 2 and near[0] != near[1]:
                        wider = 0 if near[0][1] - near[0][0] > near[1][1] - near[1][0] else 1
                        item.step = ("left", "right")[wider], near[wider]

    def place(self):
        self.resolve_spans()
        for column, builder in self.builders:
            column.shapes = builder()
        return placer.place(self.columns, self.process)

    def fill(self):
        """Diffusion between the columns of each strip, as tall as the gate beside it."""
        filled = []
        for strip in self.strips:
            layer = "ndiff" if strip.band == "n" else "pdiff"
            for first, second in zip(strip.items, strip.items[1:]):
                gate = first if first.kind == "gate" else second
                x0, x1 = side(first, "right"), side(second, "left")
                if x1 > x0:
                    filled.append(Shape(layer, x0, gate.span[0], x1, gate.span[1], "", frozenset({strip.name})))
        return filled

    def finish(self, netlist):
        """Place, join, check, and size the cell in whole sites, centred."""
        process, template = self.process, self.frame.template
        shapes = self.place()
        half = process.li_width // 2
        for layer, net, first, second, rows in self.joins:
            x0, x1 = sorted((first(), second()))
            if layer == "locali":
                x0, x1 = x0 - half, x1 + half
            shapes.append(Shape(layer, x0, rows[0], x1, rows[1], net))
        shapes += self.fill()
        labels = [signal_label(self.frame, net, where(), rows) for net, where, rows in self.requests]
        kinds = ("diff", "poly", "licon", "li")
        right = max(shape.x1 + process.margin(kind) for shape in shapes for kind in shape.kinds if kind in kinds)
        width = -(-right // template.site_width) * template.site_width
        shift = (width - right) // 2 // rules.GRID_NM * rules.GRID_NM
        shapes = [shape.moved(shift) for shape in shapes]
        labels = [moved(label, shift) for label in labels]
        return assemble(netlist, self.frame, shapes, width, labels)


def side(part, which):
    if part.kind == "contact":
        return part.column.x + part.offset
    left = part.column.x - part.finger.l // 2
    return left + part.finger.l if which == "right" else left


def check_spacing(name, shapes, process):
    broken = placer.violations(shapes, process)
    if broken:
        first, second, need = broken[0]
        raise LayoutError(f"{name}: {first.layer} {first.net or '-'} at {corners(first)} and {second.layer} "
                          f"{second.net or '-'} at {corners(second)} are closer than {need} nm")


def corners(shape):
    return f"({shape.x0}, {shape.y0}; {shape.x1}, {shape.y1})"


def moved(label, shift):
    return Label(label.layer, label.x0 + shift, label.y0, label.x1 + shift, label.y1, label.text,
                 label.port, label.use, label.direction, label.abutment)


def licon_rows(process, span, band, window=None):
    low, high = span[0] + process.diff_licon_side, span[1] - process.diff_licon_side
    if window:
        low, high = max(low, window[0]), min(high, window[1])
    pitch = process.licon + process.licon_spacing
    count = (high - low + process.licon_spacing) // pitch
    if count < 1:
        raise LayoutError(f"no room for a contact in {band} diffusion from {span[0]} to {span[1]} nm")
    if band == "n":
        return [(low + pitch * index, low + pitch * index + process.licon) for index in range(count)]
    return [(high - pitch * index - process.licon, high - pitch * index) for index in range(count)]


def contact_shapes(plan, part):
    """Licons on diffusion with their li1, relative to the licon centre."""
    frame, process, template = plan.frame, plan.process, plan.frame.template
    band, half = part.strip.band, process.licon // 2
    if part.confined:
        window = (template.n_band.bottom, frame.n_lane[0] - process.li_spacing)
    elif part.rail:
        window = None
    else:
        # li1 of a signal contact ends a spacing short of the rail's li1
        clear = template.rail_li1_width // 2 + process.li_spacing + process.li_licon_long
        window = (template.vgnd_centre + clear, template.vpwr_centre - clear)
    rows = licon_rows(process, part.span, band, window)
    strips = frozenset({part.strip.name})
    shapes = [Shape("ndiffc" if band == "n" else "pdiffc", -half, bottom, half, top, part.net, strips)
              for bottom, top in rows]
    end = half + process.diff_licon_end
    diffusion = "ndiff" if band == "n" else "pdiff"
    shapes.append(Shape(diffusion, -end, part.span[0], end, part.span[1], "", strips))
    if part.step:
        # the wider gate keeps its full width of diffusion for the whole extension beside it
        side, span = part.step
        edge = half + process.licon_gate_spacing
        x0, x1 = (-edge, process.diff_extension - edge) if side == "left" else (edge - process.diff_extension, edge)
        shapes.append(Shape(diffusion, x0, span[0], x1, span[1], "", strips))
    low, high = min(row[0] for row in rows), max(row[1] for row in rows)
    # a confined rail contact ends flush under the lane, so its li1 is widened instead
    widen = process.li_licon_long if part.confined else 0
    extend = 0 if part.confined else process.li_licon_long
    bottom, top = low - extend, high + extend
    if part.rail and band == "n":
        bottom = template.vgnd_centre
    elif part.rail:
        top = template.vpwr_centre
    if part.reach:
        bottom, top = min(bottom, part.reach[0]), max(top, part.reach[1])
    shapes.append(Shape("locali", -half - widen, bottom, half + widen, top, part.net))
    return shapes


def gate_shapes(plan, parts, net, pad=None, stub=False, reach=None, barred=False, bar=None):
    """A gate, or an n and a p gate on one poly, relative to the gate's centre. pad is the offset of
    the gate contact from that centre; a stub carries the poly up to the contact row for a bar, or only
    down to the rows of bar where the bar runs under the p gates alone, and a barred gate is one that a
    bar joins."""
    frame, process = plan.frame, plan.process
    length = parts[0].finger.l
    if any(part.finger.l != length for part in parts):
        raise LayoutError(f"{plan.name}: the gates on one poly differ in L")
    left, right = -(length // 2), -(length // 2) + length
    strips = frozenset(part.strip.name for part in parts)
    channels = frozenset((part.strip.name, *part.span) for part in parts)
    shapes = []
    for part in parts:
        layer = "scnmos" if part.strip.band == "n" else "scpmos"
        shapes.append(Shape(layer, left, part.span[0], right, part.span[1], net, strips))
    bottom = min(part.span[0] for part in parts) - process.poly_endcap
    top = max(part.span[1] for part in parts) + process.poly_endcap
    shapes.append(Shape("poly", left, bottom, right, top, net, strips, channels))
    if pad is None and not stub:
        return shapes
    if pad is None and bar is not None:
        shapes.append(Shape("poly", left, bar[0], right, bottom, net))
        return shapes
    pad_bottom, pad_top = frame.pad
    if pad is None:
        pad_left, pad_right = left, right
    else:
        reach_x = process.licon // 2 + process.poly_licon_enclosure
        pad_left, pad_right = pad - reach_x, pad + reach_x
    # a neck narrower than the gate or the pad would leave a poly width error in its corners, or a notch
    # under a bar, so a short or barred gate's neck covers both, outside the band, and the gate's own
    # poly reaches it
    template = frame.template
    bands = {part.strip.band for part in parts}
    neck_left, neck_right = max(pad_left, left), min(pad_right, right)
    narrow = barred or neck_right - neck_left < process.poly_width
    if narrow:
        neck_left, neck_right = min(pad_left, left), max(pad_right, right)
    if bands == {"n"}:
        low = max(top, template.n_band.top + process.poly_diff_spacing) if narrow else top
        if low > top:
            shapes.append(Shape("poly", left, top, right, low, net, strips, channels))
        if narrow or low < pad_bottom:
            shapes.append(Shape("poly", neck_left, low, neck_right, pad_top if narrow else pad_bottom, net))
    if bands == {"p"}:
        high = min(bottom, template.p_band.bottom - process.poly_diff_spacing) if narrow else bottom
        if high < bottom:
            shapes.append(Shape("poly", left, high, right, bottom, net, strips, channels))
        if narrow or high > pad_top:
            shapes.append(Shape("poly", neck_left, pad_bottom if narrow else pad_top, neck_right, high, net))
    shapes.append(Shape("poly", pad_left, pad_bottom, pad_right, pad_top, net))
    if pad is not None:
        half = process.licon // 2
        licon_bottom, licon_top = frame.pad_licon
        shapes.append(Shape("polycont", pad - half, licon_bottom, pad + half, licon_top, net))
        wire_bottom, wire_top = pad_bottom, pad_top
        if reach:
            wire_bottom, wire_top = min(wire_bottom, reach[0]), max(wire_top, reach[1])
        shapes.append(Shape("locali", pad - half, wire_bottom, pad + half, wire_top, net))
    return shapes


def clear_right(process, length):
    """Offset of a gate contact whose li1 must clear a contact column on the gate's right."""
    return length // 2 + process.licon_gate_spacing - process.li_spacing - process.licon // 2


def clear_left(process, length):
    return -clear_right(process, length)


def signal_label(frame, net, x, rows):
    """A label on li1 at x, on a met1 track where one crosses the rows, else at their middle."""
    half = frame.process.li_width // 2
    centre = next((y for y in frame.template.pin_tracks() if rows[0] + half <= y <= rows[1] - half),
                  (rows[0] + rows[1]) // 2)
    return Label("locali", x - half, centre - half, x + half, centre + half, net)


# whole cells

def split(netlist, frame):
    """Each device's fingers, by instance name."""
    result = {}
    for device in netlist.devices:
        if device.model not in rules.LIMITS.models:
            raise LayoutError(f"{netlist.cell}: {device.instance} is a {device.model}, which is not drawn")
        result[device.instance] = fingers(device, frame.finger_limit("n" if device.model == NFET else "p"))
    return result


def other_end(device, net):
    ends = {device.drain, device.source}
    if net not in ends:
        raise LayoutError(f"{device.instance} does not reach {net}")
    rest = ends - {net}
    return rest.pop() if rest else net


def inverter(plan, n_strip, p_strip, n_fingers, p_fingers, input_net, output_net, reach=None, onward=False):
    """Rail, gate, output, gate, rail ... with the gates joined by poly and the outputs by li1 over the
    n band. reach carries the input contact's li1 down to the n band's lane, and onward keeps the last
    rail contact under the lane for a wire that runs on to the right. Returns the x of the input contact
    and of the first output column, as functions."""
    frame, process = plan.frame, plan.process
    count = max(len(n_fingers), len(p_fingers))
    many = count > 1
    lane = frame.n_lane if many else None
    offset = clear_right(process, (n_fingers or p_fingers)[0].l)
    gates, outputs = [], []
    for index in range(count + 1):
        has_n, has_p = index <= len(n_fingers), index <= len(p_fingers)
        parts = []
        if index % 2 == 0:
            under = (reach is not None and index == 0) or (many and 0 < index < count) or (onward and index == count)
            if has_n:
                parts.append(plan.contact(n_strip, "VGND", rail=True, confined=under))
            if has_p:
                parts.append(plan.contact(p_strip, "VPWR", rail=True))
            plan.contacts(f"rail{index}", parts)
        else:
            if has_n:
                parts.append(plan.contact(n_strip, output_net, reach=lane))
            if has_p:
                parts.append(plan.contact(p_strip, output_net, reach=lane))
            outputs.append(plan.contacts(f"output{index}", parts, through=len(parts) == 2, reach=lane))
        if index == count:
            break
        parts = []
        if index < len(n_fingers):
            parts.append(plan.gate(n_strip, n_fingers[index], input_net))
        if index < len(p_fingers):
            parts.append(plan.gate(p_strip, p_fingers[index], input_net))
        first = index == 0
        gates.append(plan.gates(f"gate{index}", parts, input_net, pad=offset if first else None,
                                stub=many and not first, reach=reach if first else None, barred=many))
    if many:
        plan.bar(input_net, lambda: gates[0].x, lambda: gates[-1].x)
        plan.wire(output_net, lambda: outputs[0].x, lambda: outputs[-1].x, lane)
    return (lambda: gates[0].x + offset), (lambda: outputs[0].x)


def draw_inverter(netlist, frame):
    devices = split(netlist, frame)
    n_device, p_device = single(netlist, NFET), single(netlist, PFET)
    if n_device.gate != p_device.gate:
        raise LayoutError(f"{netlist.cell}: the n and p devices have different gates")
    output = other_end(n_device, "VGND")
    if other_end(p_device, "VPWR") != output:
        raise LayoutError(f"{netlist.cell}: the n and p devices drive different nets")
    plan = Plan(frame, netlist.cell)
    pad, out = inverter(plan, plan.strip("n"), plan.strip("p"), devices[n_device.instance],
                        devices[p_device.instance], n_device.gate, output)
    plan.label(n_device.gate, pad, frame.pad)
    plan.label(output, out, frame.pad)
    return plan.finish(netlist)


def draw_buffer(netlist, frame):
    """Two inverters in series. The first one's output runs on the n band's lane to the second one's
    gate contact, as cmp does in the ratio cells."""
    devices = split(netlist, frame)
    first = [device for device in netlist.devices if device.gate in netlist.ports]
    second = [device for device in netlist.devices if device not in first]
    n_first, p_first = single(netlist, NFET, first), single(netlist, PFET, first)
    n_second, p_second = single(netlist, NFET, second), single(netlist, PFET, second)
    middle = other_end(n_first, "VGND")
    output = other_end(n_second, "VGND")
    if (n_first.gate != p_first.gate or other_end(p_first, "VPWR") != middle or n_second.gate != middle
            or p_second.gate != middle or other_end(p_second, "VPWR") != output):
        raise LayoutError(f"{netlist.cell}: the plan draws two inverters in series, the first gated by a port "
                          f"and the second by the first one's output")
    plan = Plan(frame, netlist.cell)
    lane = frame.n_lane
    pad, inner = inverter(plan, plan.strip("n"), plan.strip("p"), devices[n_first.instance],
                          devices[p_first.instance], n_first.gate, middle, onward=True)
    second_pad, out = inverter(plan, plan.strip("n"), plan.strip("p"), devices[n_second.instance],
                               devices[p_second.instance], middle, output, reach=lane)
    plan.wire(middle, inner, second_pad, lane)
    plan.label(n_first.gate, pad, frame.pad)
    plan.label(middle, inner, lane)
    plan.label(output, out, frame.pad)
    return plan.finish(netlist)


def single(netlist, model, devices=None):
    found = [device for device in (devices or netlist.devices) if device.model == model]
    if len(found) != 1:
        raise LayoutError(f"{netlist.cell}: the plan needs one {model} here, the netlist has {len(found)}")
    return found[0]


def draw_ratio(netlist, frame):
    """Comparator (n inputs and delta from cmp to VGND, p inputs from VPWR to cmp) and output inverter.

    An even count of p fingers ends on the inverter's first VPWR contact, and the delta device on its
    first VGND contact. Where a long delta device holds the inverter far to the right, that leaves a
    long run of p diffusion in series with the last p input, so the p strip then gets a VPWR contact of
    its own. Where the p inputs hold it there instead, the delta gets a VGND contact of its own. Either
    is kept only as long as the cell grows no wider."""
    joined, gaps = ratio_plan(netlist, frame, ends=())
    drawn = joined.finish(netlist)
    ends = tuple(band for band, gap in gaps.items() if gap is not None and own_end_pays(gap(), frame.process))
    if not ends:
        return drawn
    ended, _ = ratio_plan(netlist, frame, ends)
    return narrower(drawn, ended.finish(netlist))


def own_end_pays(gap, process):
    return gap >= 2 * process.diff_extension


def narrower(joined, ended):
    return ended if ended.width <= joined.width else joined


def delta_stack(cell, devices):
    """The delta units in series order from cmp to VGND."""
    order, net, rest = [], COMPARATOR, list(devices)
    while rest:
        found = [device for device in rest if net in (device.drain, device.source)]
        if len(found) != 1:
            break
        order.append(found[0])
        rest.remove(found[0])
        net = other_end(found[0], net)
    if rest or net != "VGND":
        names = ", ".join(device.instance for device in devices)
        raise LayoutError(f"{cell}: the delta devices ({names}) do not join cmp to VGND in one series chain")
    return order


def delta_shapes(plan, parts, units, joints, pad):
    """The delta device, stack or row of fingers, then any contact that shares its column."""
    gate, contacts = parts[0], parts[1:]
    if len(units) > 1:
        shapes = row_shapes(plan, gate, units, joints, pad)
    else:
        shapes = gate_shapes(plan, [gate], "VPWR", pad=pad)
    return shapes + [shape.moved(part.offset) for part in contacts for shape in contact_shapes(plan, part)]


def row_shapes(plan, part, units, joints, pad):
    """Units of one gate net along the strip, relative to the centre of the whole row.

    Series units of a stack are joined by bare diffusion one poly overhang long, and the fingers of one
    device by a contact. A poly bridge over each joint joins the gates on either side, so that only the
    first unit needs a gate contact. The bridge lies between the band and the gate contact row, where it
    keeps the pad row free for the p inputs above the row."""
    process, strip, (bottom, top) = plan.process, part.strip, part.span
    bridge = bridge_rows(process, part.span)
    left = -(part.finger.l // 2)
    shapes = []
    for index, unit in enumerate(units):
        centre = left + unit.l // 2
        piece = Part("gate", strip, part.net, finger=unit, span=part.span)
        shapes += [shape.moved(centre) for shape in
                   gate_shapes(plan, [piece], part.net, pad=pad - centre if index == 0 else None)]
        left += unit.l
        if index < len(units) - 1:
            joint = joint_length(process, joints[index])
            shapes.append(Shape("ndiff", left, bottom, left + joint, top, "", frozenset({strip.name})))
            if joints[index] is not None:
                shapes += [shape.moved(left + joint // 2) for shape in contact_shapes(plan, joints[index])]
            shapes.append(Shape("poly", left - process.poly_width, bridge[0], left + joint + process.poly_width,
                                bridge[1], part.net))
            left += joint
    return shapes


def row_length(process, units, joints):
    return sum(unit.l for unit in units) + sum(joint_length(process, joint) for joint in joints)


def row_joints(process, units, joints):
    """The x spans of a row's joints, relative to its centre."""
    left = -(row_length(process, units, joints) // 2)
    spans = []
    for unit, joint in zip(units, joints):
        left += unit.l
        spans.append((left, left + joint_length(process, joint)))
        left += joint_length(process, joint)
    return spans


def row_bridges(process, units, joints):
    """The x spans of the poly bridges of a row, relative to its centre."""
    return [(x0 - process.poly_width, x1 + process.poly_width) for x0, x1 in row_joints(process, units, joints)]


def bridge_rows(process, span):
    return span[1] + process.poly_diff_spacing, span[1] + process.poly_diff_spacing + process.poly_width


def joint_length(process, joint):
    if joint is None:
        return stack_joint(process)
    return 2 * process.licon_gate_spacing + process.licon


def stack_joint(process):
    return max(process.poly_spacing, process.diff_extension)


def ratio_plan(netlist, frame, ends):
    """The ratio cell's plan, and by band the length of diffusion left between the last comparator gate
    and the inverter's rail contact once it is placed (None where the strip does not end there). ends
    names the bands whose comparator strip ends on a rail contact of its own."""
    process = frame.process
    devices = split(netlist, frame)
    cell = netlist.cell
    inverting = [device for device in netlist.devices if device.gate == COMPARATOR]
    delta = [device for device in netlist.devices if device.gate == "VPWR" and device.model == NFET]
    n_inputs = [device for device in netlist.devices if device.model == NFET
                and device not in inverting + delta]
    p_inputs = [device for device in netlist.devices if device.model == PFET and device not in inverting]
    if not delta or not p_inputs or len(inverting) != 2:
        raise LayoutError(f"{cell}: the plan draws n inputs, one or more p inputs, a delta device or a series "
                          f"stack of them and an output inverter; the netlist has {len(n_inputs)}, "
                          f"{len(p_inputs)}, {len(delta)} and {len(inverting)} devices on cmp")
    for device in n_inputs:
        if other_end(device, "VGND") != COMPARATOR:
            raise LayoutError(f"{cell}: {device.instance} does not join cmp to VGND")
    delta = delta_stack(cell, delta)
    inner = {net for device in delta for net in (device.drain, device.source)} - {COMPARATOR, "VGND"}
    for device in netlist.devices:
        if device not in delta and inner & {device.drain, device.gate, device.source}:
            raise LayoutError(f"{cell}: {device.instance} reaches inside the delta stack")
    for device in p_inputs:
        if other_end(device, "VPWR") != COMPARATOR:
            raise LayoutError(f"{cell}: {device.instance} does not join VPWR to cmp")
    if len(delta) > 1:
        for device in delta:
            if len(devices[device.instance]) != 1:
                raise LayoutError(f"{cell}: {device.instance} needs {len(devices[device.instance])} fingers; "
                                  f"in a stack the plan draws each delta device as one")
        units = [devices[device.instance][0] for device in delta]
    else:
        units = devices[delta[0].instance]
    if len({unit.w for unit in units}) != 1:
        raise LayoutError(f"{cell}: the delta units differ in width; the plan draws a stack at one width")
    # fingers of one delta device side by side, which alternate cmp and VGND contacts as the inputs do
    parallel = len(units) if len(delta) == 1 else 1
    n_out, p_out = single(netlist, NFET, inverting), single(netlist, PFET, inverting)
    output = other_end(n_out, "VGND")

    plan = Plan(frame, cell)
    n_strip, p_strip = plan.strip("n"), plan.strip("p")
    lane = frame.n_lane

    # n inputs in netlist order, each one's fingers joined by a bar; the contacts alternate so that the
    # strip ends on VGND after the delta
    pieces = [(device, piece) for device in n_inputs for piece in devices[device.instance]]
    count = len(pieces)
    comparator_columns = []
    input_columns = {device.instance: [] for device in n_inputs}
    pads = {}
    for index in range(count + 1):
        net = "VGND" if (count + parallel - index) % 2 == 0 else COMPARATOR
        if net == COMPARATOR:
            part = plan.contact(n_strip, net, reach=lane)
            comparator_columns.append(plan.contacts(f"n{index}", [part]))
        else:
            part = plan.contact(n_strip, net, rail=True, confined=True)
            plan.contacts(f"n{index}", [part])
        if index == count:
            break
        device, finger = pieces[index]
        columns = input_columns[device.instance]
        barred = len(devices[device.instance]) > 1
        pad = None
        if not columns:
            pad = n_input_pad(process, finger.l, device is n_inputs[0])
            pads[device.instance] = pad
        gate = plan.gate(n_strip, finger, device.gate)
        columns.append(plan.gates(f"input{index}", [gate], device.gate, pad=pad, stub=barred and pad is None,
                                  barred=barred))
    for device in n_inputs:
        columns, pad = input_columns[device.instance], pads[device.instance]
        if len(columns) > 1:
            plan.bar(device.gate, lambda columns=columns: columns[0].x, lambda columns=columns: columns[-1].x)
        plan.label(device.gate, lambda column=columns[0], pad=pad: column.x + pad, frame.pad)

    # delta, its gate contact tied up to the next VPWR contact; a stack or a row of fingers is one column,
    # so that the p inputs can still start over its left end
    finger = units[0]
    span = frame.span("n", finger.w)
    joints = [None] * (len(units) - 1)
    if parallel > 1:
        ground_joint = Part("contact", n_strip, "VGND", rail=True, confined=True, span=span)
        comparator_joint = Part("contact", n_strip, COMPARATOR, reach=lane, span=span)
        joints = [ground_joint if (parallel - place) % 2 == 0 else comparator_joint for place in range(1, parallel)]
    if len(units) > 1:
        names = [finger.device] if parallel > 1 else [unit.device for unit in units]
        finger = Finger("+".join(names), NFET, finger.w, row_length(process, units, joints))
    gate = plan.gate(n_strip, finger, "VPWR")
    delta_pad = -(finger.l // 2) + process.poly_width - process.licon // 2 - process.poly_licon_enclosure
    parts = [gate]
    if "n" in ends:
        # the delta's own VGND contact rides in its column, so that the tie still starts over its left end
        ground = plan.contact(n_strip, "VGND", rail=True, confined=True)
        ground.offset = finger.l - finger.l // 2 + process.licon_gate_spacing + process.licon // 2
        parts.append(ground)
        n_strip = plan.strip("n")
    delta_column = plan.add("delta", parts,
                            lambda parts=parts: delta_shapes(plan, parts, units, joints, delta_pad))
    delta_column.anchor = delta_pad
    inner_comparators = [(x0 + x1) // 2 for (x0, x1), joint in zip(row_joints(process, units, joints), joints)
                         if joint is not None and joint.net == COMPARATOR]
    p_gate_bottom = frame.template.p_band.bottom - max(process.poly_endcap, process.poly_diff_spacing)
    # the p inputs' bars run under their gates alone over a row of fingers, where that clears the bridges
    thin = None
    if parallel > 1 and bridge_rows(process, span)[1] + process.poly_spacing <= p_gate_bottom - process.poly_width:
        thin = p_gate_bottom - process.poly_width, p_gate_bottom
    if len(units) > 1 and thin is None and any(len(devices[device.instance]) > 1 for device in p_inputs):
        # a bar in the gate contact row would pass within a poly spacing of a bridge, so the p inputs start
        # past the last one
        delta_column.anchor = max(delta_pad, row_bridges(process, units, joints)[-1][0])
    n_gap = None if "n" in ends else gap_after(n_strip)
    tie = plan.contact(p_strip, "VPWR", rail=True, reach=frame.pad)
    tie_column = plan.contacts("tie", [tie])
    plan.wire("VPWR", lambda: delta_column.x + delta_pad, lambda: tie_column.x, frame.pad)

    # p inputs on one strip of VPWR, gate, cmp, gate, VPWR ... contacts from the tie on; each cmp contact
    # reaches down to the lane, so a gate's contact leans over a VPWR contact, and fingers share a bar
    total = sum(len(devices[device.instance]) for device in p_inputs)
    position = 0
    for device in p_inputs:
        pieces = devices[device.instance]
        places = range(position + 1, position + len(pieces) + 1)
        chosen = next((place for place in places if vpwr_side(place) != 0), places[0])
        columns = []
        for place, finger in zip(places, pieces):
            gate = plan.gate(p_strip, finger, device.gate)
            offset = None
            if place == chosen:
                offset = clear_right(process, finger.l) if vpwr_side(place) < place else clear_left(process, finger.l)
                contact = (len(columns), offset)
            columns.append(plan.gates(f"{device.instance}{place}", [gate], device.gate, pad=offset,
                                      stub=len(pieces) > 1 and offset is None, barred=len(pieces) > 1,
                                      bar=thin))
            if place % 2:
                part = plan.contact(p_strip, COMPARATOR, reach=lane)
                comparator_columns.append(plan.contacts(f"p{place}", [part]))
            elif place < total or "p" in ends:
                plan.contacts(f"p{place}", [plan.contact(p_strip, "VPWR", rail=True)])
        position += len(pieces)
        if len(columns) > 1:
            # the bar reaches up to the gates, because the neck of a contact that leans over a finger of its
            # own input would leave a notch under the gates narrower than a poly spacing
            plan.bar(device.gate, lambda columns=columns: columns[0].x, lambda columns=columns: columns[-1].x,
                     top=p_gate_bottom, bottom=thin[0] if thin else None)
        index, offset = contact
        plan.label(device.gate, lambda column=columns[index], offset=offset: column.x + offset, frame.pad)
    # an even count of p fingers ends on VPWR, which the inverter's first rail contact gives
    p_gap = None
    if total % 2 or "p" in ends:
        p_strip = plan.strip("p")
    else:
        p_gap = gap_after(p_strip)

    pad, out = inverter(plan, n_strip, p_strip, devices[n_out.instance], devices[p_out.instance],
                        COMPARATOR, output, reach=lane)

    def first_comparator():
        return min([column.x for column in comparator_columns] + [delta_column.x + x for x in inner_comparators])

    plan.wire(COMPARATOR, first_comparator, pad, lane)
    plan.label(COMPARATOR, first_comparator, lane)
    plan.label(output, out, frame.pad)
    return plan, {"p": p_gap, "n": n_gap}


def n_input_pad(process, length, first):
    """Offset of an n input's gate contact on its first finger. The first input's contact leans left,
    where only the strip's first contact lies; a later one is centred, because a lean either way would
    bring its pad within a poly spacing of a neighbouring finger's stub."""
    return clear_right(process, length) if first else 0


def gap_after(strip):
    """The length of diffusion between the strip's last item so far and the next, once they are placed."""
    last = len(strip.items) - 1
    return lambda: side(strip.items[last + 1], "left") - side(strip.items[last], "right")


def vpwr_side(position):
    """Index of the VPWR contact beside the p gate at a position: contacts alternate VPWR, cmp, VPWR ...
    from the tie (index 0), and gate n lies between contacts n - 1 and n."""
    return position - 1 if (position - 1) % 2 == 0 else position


def draw_tie(netlist, frame):
    """The tie pair: a pFET from VPWR to HI gated by LO, and an nFET from VGND to LO gated by HI.

    The p strip starts one column left of the n strip, so each middle column holds one net from the
    n band to the p band: LO as the n drain under the p gate, HI as the n gate under the p drain."""
    process = frame.process
    devices = split(netlist, frame)
    n_device, p_device = single(netlist, NFET), single(netlist, PFET)
    high, low = other_end(p_device, "VPWR"), other_end(n_device, "VGND")
    if high == low or n_device.gate != high or p_device.gate != low:
        raise LayoutError(f"{netlist.cell}: the plan draws a pFET from VPWR to one output gated by the other "
                          f"and an nFET from VGND to the other gated by the first; {p_device.instance} joins "
                          f"VPWR to {high} under {p_device.gate}, {n_device.instance} VGND to {low} under "
                          f"{n_device.gate}")
    for device in (n_device, p_device):
        if len(devices[device.instance]) != 1:
            raise LayoutError(f"{netlist.cell}: {device.instance} has {len(devices[device.instance])} fingers; "
                              f"the plan draws each device of the tie as one")
    n_finger, p_finger = devices[n_device.instance][0], devices[p_device.instance][0]

    plan = Plan(frame, netlist.cell)
    n_strip, p_strip = plan.strip("n"), plan.strip("p")
    plan.contacts("rail", [plan.contact(p_strip, "VPWR", rail=True)])

    # each gate contact leans away from the other net's column
    low_pad, high_pad = clear_right(process, p_finger.l), clear_left(process, n_finger.l)
    drain = plan.contact(n_strip, low, reach=frame.pad)
    gate = plan.gate(p_strip, p_finger, low)
    low_column = plan.add(low, [drain, gate], lambda drain=drain, gate=gate: contact_shapes(plan, drain)
                          + gate_shapes(plan, [gate], low, pad=low_pad))
    gate = plan.gate(n_strip, n_finger, high)
    drain = plan.contact(p_strip, high, reach=frame.pad)
    high_column = plan.add(high, [gate, drain], lambda drain=drain, gate=gate: contact_shapes(plan, drain)
                           + gate_shapes(plan, [gate], high, pad=high_pad))
    plan.contacts("ground", [plan.contact(n_strip, "VGND", rail=True)])

    plan.label(low, lambda: low_column.x, frame.pad)
    plan.label(high, lambda: high_column.x, frame.pad)
    return plan.finish(netlist)


def draw_tap(netlist, frame):
    """One site: a p tap on VGND in the n band and an n tap on VPWR in the p band."""
    template, process = frame.template, frame.process
    width = template.site_width
    shapes = []
    for band, layer, contact, net in (("n", "psubdiff", "psubdiffcont", "VGND"),
                                      ("p", "nsubdiff", "nsubdiffcont", "VPWR")):
        x0, y0, x1, y1 = tap_box(frame, band)
        shapes.append(Shape(layer, x0, y0, x1, y1, net))
        centre = (x0 + x1) // 2
        half = process.licon // 2
        pitch = process.licon + process.licon_spacing
        bottom = y0 + process.tap_licon_long
        rows = []
        while bottom + process.licon + process.tap_licon_long <= y1:
            rows.append((bottom, bottom + process.licon))
            bottom += pitch
        shapes += [Shape(contact, centre - half, low, centre + half, high, net) for low, high in rows]
        if net == "VGND":
            wire = (template.vgnd_centre, rows[-1][1] + process.li_licon_long)
        else:
            wire = (rows[0][0] - process.li_licon_long, template.vpwr_centre)
        shapes.append(Shape("locali", centre - half, wire[0], centre + half, wire[1], net))
    return assemble(netlist, frame, shapes, width, [])


def tap_box(frame, band):
    """A tap as wide as the site leaves to it, with rows of licons, kept clear of the implant bands of
    the kit's cells beside it and of a mirrored row."""
    template, process = frame.template, frame.process
    x0 = process.margin("diff")
    x1 = template.site_width - x0
    implant, mirrored = process.implant_enclosure, process.implant_spacing // 2
    if band == "n":
        y0 = template.vgnd_centre + mirrored + implant
        y1 = y0 + 2 * process.tap_licon_long + process.licon
        return x0, y0, x1, y1
    y1 = template.vpwr_centre - mirrored - implant
    y0 = y1 - 2 * process.tap_licon_long - 2 * process.licon - process.licon_spacing
    return x0, y0, x1, y1


def draw_fill(netlist, frame):
    return assemble(netlist, frame, [], frame.template.site_width, [])


def assemble(netlist, frame, shapes, width, labels):
    """Add rails, wells and port labels; number the ports in the schematic's order."""
    template, process = frame.template, frame.process
    if width <= 0 or width % template.site_width:
        raise LayoutError(f"{netlist.cell}: a cell {width} nm wide is not a whole number of {template.site} "
                          f"sites of {template.site_width} nm")
    shapes = shapes + rail_shapes(frame, width) + well_shapes(frame, width)
    check_spacing(netlist.cell, shapes, process)
    numbers = {port: number for number, port in enumerate(netlist.ports, start=1)}
    driven = {net for device in netlist.devices for net in (device.drain, device.source)}
    found = []
    for label in labels:
        if label.text in numbers:
            direction = "output" if label.text in driven else "input"
            label = Label(label.layer, label.x0, label.y0, label.x1, label.y1, label.text,
                          numbers[label.text], "signal", direction)
        found.append(label)
    missing = [port for port in netlist.ports
               if port not in RAILS and port not in WELLS and port not in {label.text for label in found}]
    if missing:
        raise LayoutError(f"{netlist.cell}: no label for port {', '.join(missing)}")
    unknown = [port for port in netlist.ports if port in RAILS or port in WELLS]
    half, x = process.mcon // 2, template.li1_x_offset
    for port in unknown:
        centre = template.vgnd_centre if port in ("VGND", "VNB") else template.vpwr_centre
        layer = {"VGND": "metal1", "VPWR": "metal1", "VPB": "nwell", "VNB": "pwell"}[port]
        use = RAILS.get(port) or WELLS[port]
        found.append(Label(layer, x - half, centre - half, x + half, centre + half, port, numbers[port], use,
                           "bidirectional", abutment=port in RAILS))
    found.sort(key=lambda label: (label.port or len(numbers) + 1, label.text, label.x0, label.y0))
    properties = {"FIXED_BBOX": f"0 0 {magfile.units(width)} {magfile.units(template.height)}"}
    properties.update(implant_hints(frame, netlist.cell, width))
    properties["MASKHINTS_HVTP"] = " ".join(str(magfile.units(value)) for box in hvtp_frame(frame, shapes, width)
                                            for value in box)
    properties["LEFclass"] = CLASSES.get(netlist.cell, "CORE")
    properties["LEFsite"] = template.site
    properties["LEFsymmetry"] = "X Y"
    properties["generator"] = GENERATOR
    return Drawn(netlist.cell, shapes, width, found, properties)


def rail_shapes(frame, width):
    process, template = frame.process, frame.template
    shapes = []
    half_metal, half_li, half_cut = template.rail_met1_width // 2, template.rail_li1_width // 2, process.mcon // 2
    for net, centre in (("VGND", template.vgnd_centre), ("VPWR", template.vpwr_centre)):
        shapes.append(Shape("metal1", 0, centre - half_metal, width, centre + half_metal, net))
        shapes.append(Shape("locali", 0, centre - half_li, width, centre + half_li, net))
        x = template.li1_x_offset
        while x + half_cut <= width:
            shapes.append(Shape("viali", x - half_cut, centre - half_cut, x + half_cut, centre + half_cut, net))
            x += template.li1_x_pitch
    return shapes


def well_shapes(frame, width):
    template, half = frame.template, frame.process.mcon // 2
    overhang, x = template.nwell_overhang_x, template.li1_x_offset
    return [Shape("nwell", -overhang, template.nwell.bottom, width + overhang, template.nwell.top, "VPB"),
            Shape("pwell", x - half, template.vgnd_centre - half, x + half, template.vgnd_centre + half, "VNB")]


def hvtp_frame(frame, shapes, width):
    """HVTP over the cell's nwell rows like the kit's band, open around every pFET gate, which stays a
    standard-Vt device. The strip left along the top edge meets a mirrored row's and every kit cell's band,
    so no corner of HVTP lies on the row's edge, and it passes the edge only where the next row has HVTP
    already. A side piece narrower than the HVTP width is dropped."""
    process = frame.process
    bottom, top = frame.hvtp
    gates = [shape for shape in shapes if shape.layer == "scpmos"]
    if not gates:
        return [(0, bottom, width, top)]
    clear = process.hvtp_gate_spacing
    left, right = min(gate.x0 for gate in gates) - clear, max(gate.x1 for gate in gates) + clear
    ceiling = max(gate.y1 for gate in gates) + clear
    if top - ceiling < process.hvtp_width:
        raise LayoutError(f"a pFET gate reaches {ceiling - clear} nm, which leaves less than {process.hvtp_width} "
                          f"nm of HVTP above it")
    left = 0 if left < process.hvtp_width else left
    right = width if width - right < process.hvtp_width else right
    boxes = [(0, bottom, left, top)] if left > 0 else []
    boxes += [(right, bottom, width, top)] if right < width else []
    return boxes + [(left, ceiling, right, top)]


def implant_hints(frame, cell, width):
    """Implant and nitride bands across the whole width, as the kit's cells have them, so that they abut."""
    template, units = frame.template, magfile.units
    if cell == "FILL":
        return {}
    if cell == "TAP":
        implant = frame.process.implant_enclosure
        ptap, ntap = tap_box(frame, "n"), tap_box(frame, "p")
        return {"MASKHINTS_PSDM": f"0 {units(ptap[1] - implant)} {units(width)} {units(ptap[3] + implant)}",
                "MASKHINTS_NSDM": f"0 {units(ntap[1] - implant)} {units(width)} {units(ntap[3] + implant)}"}
    low = template.vgnd_centre - (template.nwell.top - template.vpwr_centre)
    npc = frame.npc
    return {"MASKHINTS_NSDM": f"0 {units(low)} {units(width)} {units(template.nsdm_top)}",
            "MASKHINTS_PSDM": f"0 {units(template.psdm_bottom)} {units(width)} {units(template.nwell.top)}",
            "MASKHINTS_NPC": f"0 {units(npc[0])} {units(width)} {units(npc[1])}"}


DRAWERS = {"INV_X1": draw_inverter, "BUF_X2": draw_buffer, "MAJ3_X1": draw_ratio, "GEN2_X1": draw_ratio,
           "GEN3_X1": draw_ratio, "AND4_X1": draw_ratio, "TIE": draw_tie, "TAP": draw_tap, "FILL": draw_fill}


def draw(cell, root=ROOT, template="hd"):
    """The cell drawn from build/xschem/CELL.spice under root."""
    if cell not in DRAWERS:
        raise LayoutError(f"no layout plan for cell {cell}")
    return draw_netlist(schematic.read(cell, root), template)


def draw_netlist(netlist, template="hd"):
    if netlist.cell not in DRAWERS:
        raise LayoutError(f"no layout plan for cell {netlist.cell}")
    return DRAWERS[netlist.cell](netlist, Frame(rules.template(template)))


def mag_text(drawn):
    rects = [Rect(shape.layer, shape.x0, shape.y0, shape.x1, shape.y1) for shape in drawn.shapes]
    return magfile.write(magfile.Cell(drawn.name, rects, drawn.labels, drawn.properties))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m merta.layout", description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*", help=f"default: {' '.join(CELLS)}")
    parser.add_argument("--root", default=str(ROOT), help="project root holding build/xschem")
    parser.add_argument("--out", default=None, help="folder for CELL.mag (default ROOT/mag/hd)")
    args = parser.parse_args(argv)
    out = Path(args.out) if args.out else Path(args.root) / MAG_FOLDER
    texts = {}
    try:
        for cell in args.cells or CELLS:
            texts[cell] = mag_text(draw(cell, args.root))
    except (LayoutError, schematic.SchematicError, rules.RuleError, placer.PlacementError,
            magfile.MagError) as error:
        print(f"merta.layout: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    for cell, text in texts.items():
        (out / f"{cell}.mag").write_text(text)
        print(f"wrote {out / cell}.mag")
    return 0


if __name__ == "__main__":
    sys.exit(main())
