"""Checks of a drawn cell read back from its .mag file: its devices and its stretch lines."""

import math
from collections import defaultdict

from merta import magfile, rules

RIGID = magfile.DIFFUSIONS + magfile.GATES + magfile.CUTS
MODELS = {"scnmos": rules.LIMITS.models[0], "scpmos": rules.LIMITS.models[1]}


class GeometryError(ValueError):
    pass


CONDUCTORS = {"poly": "poly", "scnmos": "poly", "scpmos": "poly", "polycont": "via", "locali": "li",
              "viali": "mcon", "metal1": "metal1", **{layer: "contact" for layer in magfile.CUTS[:4]}}
JOINS = {("poly", "poly"), ("poly", "via"), ("via", "li"), ("li", "li"), ("li", "mcon"), ("mcon", "metal1"),
         ("metal1", "metal1"), ("contact", "li")}
# the classes that lie on the plane of a labelled layer, contacts included
LABELLED = {"locali": {"li", "via", "mcon", "contact"}, "metal1": {"metal1", "mcon"}}


def nets(cell):
    """The net name of every poly, li1 and met1 rectangle, from the labels on li1 and met1; "" where the
    piece carries no label."""
    pieces = [rect for rect in cell.rects if rect.layer in CONDUCTORS]
    parent = list(range(len(pieces)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first, one in enumerate(pieces):
        for second in range(first + 1, len(pieces)):
            other = pieces[second]
            pair = (CONDUCTORS[one.layer], CONDUCTORS[other.layer])
            if (pair in JOINS or pair[::-1] in JOINS) and joined(one, other):
                parent[root(first)] = root(second)
    names = {}
    for label in cell.labels:
        if label.layer not in LABELLED:
            continue
        for index, piece in enumerate(pieces):
            if CONDUCTORS[piece.layer] in LABELLED[label.layer] and inside(label, piece):
                found = names.setdefault(root(index), label.text)
                if found != label.text:
                    raise GeometryError(f"{cell.name}: {found} and {label.text} are one net")
                break
    return {piece: names.get(root(index), "") for index, piece in enumerate(pieces)}


def joined(first, second):
    """Overlapping, or sharing a stretch of edge."""
    x = min(first.x1, second.x1) - max(first.x0, second.x0)
    y = min(first.y1, second.y1) - max(first.y0, second.y0)
    return (x > 0 and y >= 0) or (x >= 0 and y > 0)


def inside(label, rect):
    x, y = (label.x0 + label.x1) / 2, (label.y0 + label.y1) / 2
    return rect.x0 <= x <= rect.x1 and rect.y0 <= y <= rect.y1


def devices(cell):
    """(model, W, L, gate net) of every gate, W across the channel and L along it, in nm.

    A gate must have diffusion of its own kind on exactly two opposite sides; that gives the direction
    of the current."""
    names = nets(cell)
    found = []
    for layer, model in MODELS.items():
        diffusion = "ndiff" if layer == "scnmos" else "pdiff"
        sides = cell.layer(diffusion) + cell.layer(diffusion + "c")
        for gate in cell.layer(layer):
            left = any(touches(gate, side, "left") for side in sides)
            right = any(touches(gate, side, "right") for side in sides)
            below = any(touches(gate, side, "below") for side in sides)
            above = any(touches(gate, side, "above") for side in sides)
            if left and right and not (below or above):
                found.append((model, gate.height, gate.width, names.get(gate, "")))
            elif below and above and not (left or right):
                found.append((model, gate.width, gate.height, names.get(gate, "")))
            else:
                raise GeometryError(f"{cell.name}: {layer} at {gate.x0} {gate.y0} {gate.x1} {gate.y1} has "
                                    f"no source and drain on two opposite sides")
    return found


def touches(gate, other, side):
    if side in ("left", "right"):
        edge = other.x1 == gate.x0 if side == "left" else other.x0 == gate.x1
        return edge and other.y0 < gate.y1 and gate.y0 < other.y1
    edge = other.y1 == gate.y0 if side == "below" else other.y0 == gate.y1
    return edge and other.x0 < gate.x1 and gate.x0 < other.x1


def check_devices(cell, netlist, limits):
    """Refuse a drawing whose gates, grouped by model, gate net and L, differ from the schematic's devices
    in total width, or whose fingers are unequal, other in count than nf, narrower than the width floor or wider
    than the limit of their model. Returns the drawn (model, W, L, gate net)."""
    drawn = devices(cell)
    floor = rules.LIMITS.sim_min_w
    groups = defaultdict(list)
    for model, width, length, net in drawn:
        if width < floor:
            raise GeometryError(f"{cell.name}: a {model} on {net or 'an unlabelled net'} is drawn {width} nm "
                                f"wide, under {floor} nm")
        if width > limits[model]:
            raise GeometryError(f"{cell.name}: a {model} finger on {net or 'an unlabelled net'} is {width} nm "
                                f"wide, over {limits[model]} nm")
        groups[model, net, length].append(width)
    wanted = defaultdict(list)
    for device in netlist.devices:
        wanted[device.model, device.gate, device.l].append(device)
    for key in sorted(set(groups) | set(wanted)):
        model, net, length = key
        have, want = groups.get(key, []), wanted.get(key, [])
        total = sum(device.w for device in want)
        if sum(have) != total:
            raise GeometryError(f"{cell.name}: {model} gates on {net or 'an unlabelled net'} with L = {length} nm "
                                f"are {sum(have)} nm wide in all, the schematic has {total} nm")
        if len(want) == 1 and len(set(have)) > 1:
            raise GeometryError(f"{cell.name}: the fingers of {want[0].instance} differ in width: {sorted(have)}")
        if len(have) != sum(device.nf for device in want):
            raise GeometryError(f"{cell.name}: {len(have)} fingers on {net}, the schematic asks for "
                                f"{sum(device.nf for device in want)}")
    return drawn


def free_lines(cell, bottom, top):
    """Stretches of y strictly between bottom and top that no rigid shape crosses, as (low, high) pairs.
    A line at any y inside a pair touches no diffusion, gate, tap or cut."""
    if bottom >= top:
        raise GeometryError(f"empty channel from {bottom} to {top} nm")
    blocked = sorted((max(rect.y0, bottom), min(rect.y1, top)) for rect in cell.rects
                     if rect.layer in RIGID and rect.y0 < top and rect.y1 > bottom)
    free, low = [], bottom
    for start, end in blocked:
        if start > low:
            free.append((low, start))
        low = max(low, end)
    if low < top:
        free.append((low, top))
    # a line on a shape's edge touches it, so only the open inside of each stretch is free
    return [(start, end) for start, end in free if end > start]


def check_channels(cell, template):
    """Each stretch channel of the template has a free line; returns the lowest free y of each."""
    lines = {}
    for channel in template.channels:
        free = free_lines(cell, channel.bottom, channel.top)
        if not free:
            raise GeometryError(f"{cell.name}: a rigid shape crosses every line of the {channel.name} channel "
                                f"({channel.bottom} to {channel.top} nm)")
        lines[channel.name] = free[0]
    return lines


def hvtp_boxes(cell):
    """The HVTP rectangles that the cell asks Magic to add, in nm."""
    values = cell.properties.get("MASKHINTS_HVTP", "").split()
    if len(values) % 4:
        raise GeometryError(f"{cell.name}: MASKHINTS_HVTP holds {len(values)} numbers, not whole rectangles")
    try:
        numbers = [int(value) * rules.MAGIC_UNIT_NM for value in values]
    except ValueError:
        raise GeometryError(f"{cell.name}: cannot read MASKHINTS_HVTP") from None
    return [magfile.Rect("hvtp", *numbers[index:index + 4]) for index in range(0, len(numbers), 4)]


def check_hvtp(cell, width, top, strip, clearance):
    """HVTP covers the whole width along the top edge, at least strip tall, and keeps clearance from every
    pFET gate."""
    boxes = hvtp_boxes(cell)
    covered = sorted((box.x0, box.x1) for box in boxes if box.y1 >= top and box.y0 <= top - strip)
    reach = 0
    for x0, x1 in covered:
        if x0 > reach:
            break
        reach = max(reach, x1)
    if reach < width:
        raise GeometryError(f"{cell.name}: HVTP along the top edge stops at {reach} nm of {width} nm")
    for gate in cell.layer("scpmos"):
        for box in boxes:
            dx = max(box.x0 - gate.x1, gate.x0 - box.x1)
            dy = max(box.y0 - gate.y1, gate.y0 - box.y1)
            if max(dx, dy) < clearance and math.hypot(max(dx, 0), max(dy, 0)) < clearance:
                raise GeometryError(f"{cell.name}: HVTP at {box.x0} {box.y0} {box.x1} {box.y1} comes within "
                                    f"{clearance} nm of the pFET gate at {gate.x0} {gate.y0}")
    return boxes
