"""merta_12t layouts from merta_hd layouts, by inserting height at stretch lines.

    merta retarget --to 12t --out build/mag/12t mag/hd/INV_X1.mag ...
"""

import argparse
import os
import sys
from collections import Counter
from pathlib import Path

from merta import geometry, layout, magfile, placer, rules
from merta.magfile import Label, MagError, Rect

GENERATOR = "make mag-12t (merta retarget)"
HINTS = ("MASKHINTS_NSDM", "MASKHINTS_PSDM", "MASKHINTS_NPC", "MASKHINTS_HVTP")
LANDMARKS = ("vgnd_centre", "vpwr_centre", "nwell_bottom", "nwell_top", "n_band_bottom", "n_band_top",
             "p_band_bottom", "p_band_top")
N_DEVICE = ("ndiff", "ndiffc", "scnmos")
P_DEVICE = ("pdiff", "pdiffc", "scpmos")


class RetargetError(ValueError):
    pass


def where(cell, key=None):
    """The file of a cell from the reader, with the line of property key; the cell name otherwise."""
    if not cell.source:
        return cell.name
    line = cell.property_lines.get(key)
    return f"{cell.source}:{line}" if line else cell.source


def check_ports(cell):
    if any(label.port for label in cell.labels):
        return
    if "labels" in cell.sections:
        raise RetargetError(f"{where(cell)}:{cell.sections['labels']}: no port in the << labels >> section")
    raise RetargetError(f"{where(cell)}: no << labels >> section, so the cell has no ports")


def source_template(cell):
    site = cell.properties.get("LEFsite")
    found = [template for template in rules.TEMPLATES.values() if template.site == site]
    if not found:
        raise RetargetError(f"{where(cell, 'LEFsite')}: site {site!r} is not a site of the rule table")
    template = found[0]
    width, height = outline(cell)
    if height != template.height:
        raise RetargetError(f"{where(cell, 'FIXED_BBOX')}: outline {height} nm tall, template {template.name} is "
                            f"{template.height} nm")
    return template


def outline(cell):
    if "FIXED_BBOX" not in cell.properties:
        raise RetargetError(f"{where(cell)}: no FIXED_BBOX property")
    values = cell.properties["FIXED_BBOX"].split()
    try:
        x0, y0, x1, y1 = (int(value) * rules.MAGIC_UNIT_NM for value in values)
    except ValueError:
        raise RetargetError(f"{where(cell, 'FIXED_BBOX')}: cannot read FIXED_BBOX {' '.join(values)!r}") from None
    if (x0, y0) != (0, 0) or x1 <= 0:
        raise RetargetError(f"{where(cell, 'FIXED_BBOX')}: FIXED_BBOX {' '.join(values)} does not start "
                            f"at the origin")
    return x1, y1


def plan(source, target):
    if (source.name, target.name) != rules.STRETCH_PLAN:
        raise RetargetError(f"no stretch plan from template {source.name} to {target.name}")


# template's own shapes

def rail_bands(template):
    bands = {}
    for centre in (template.vgnd_centre, template.vpwr_centre):
        half_metal, half_li = template.rail_met1_width // 2, template.rail_li1_width // 2
        bands.setdefault("metal1", []).append((centre - half_metal, centre + half_metal))
        bands.setdefault("locali", []).append((centre - half_li, centre + half_li))
        bands.setdefault("viali", []).append((centre - half_li, centre + half_li))
    return bands


def template_shapes(cell, template):
    """The rail stacks, wells of the template, which the target draws afresh."""
    bands = rail_bands(template)
    owned = []
    for rect in cell.rects:
        if rect.layer in ("nwell", "pwell"):
            owned.append(rect)
        elif any(low <= rect.y0 and rect.y1 <= high for low, high in bands.get(rect.layer, ())):
            owned.append(rect)
    width, _ = outline(cell)
    for centre in (template.vgnd_centre, template.vpwr_centre):
        half = template.rail_met1_width // 2
        spans = sorted((rect.x0, rect.x1) for rect in owned
                       if rect.layer in ("metal1", "viali") and rect.y0 <= centre <= rect.y1)
        reach = 0
        for x0, x1 in spans:
            if x0 > reach:
                break
            reach = max(reach, x1)
        if reach < width or not any(rect.layer == "metal1" and rect.y0 == centre - half for rect in owned):
            raise RetargetError(f"{cell.name}: no met1 rail across the cell at y = {centre} nm")
    return owned


# stretch lines

def stretch_lines(cell, template):
    """The lowest line of each channel that no rigid shape crosses, with its insert."""
    lines = []
    for channel in template.channels:
        free = geometry.free_lines(cell, channel.bottom, channel.top)
        if not free:
            blocking = [rect for rect in cell.rects if rect.layer in geometry.RIGID
                        and rect.y0 < channel.top and rect.y1 > channel.bottom]
            worst = max(blocking, key=lambda rect: rect.height)
            raise RetargetError(f"{cell.name}: no stretch line in the {channel.name} channel ({channel.bottom} "
                                f"to {channel.top} nm); {worst.layer} at {worst.x0} {worst.y0} {worst.x1} "
                                f"{worst.y1} crosses it")
        lines.append((free[0][0], channel.insert))
    return lines


def mapped(y, lines):
    return y + sum(insert for line, insert in lines if y > line)


def map_rect(rect, lines):
    return Rect(rect.layer, rect.x0, mapped(rect.y0, lines), rect.x1, mapped(rect.y1, lines))


def map_label(label, lines):
    return Label(label.layer, label.x0, mapped(label.y0, lines), label.x1, mapped(label.y1, lines), label.text,
                 label.port, label.use, label.direction, label.abutment)


def map_boxes(cell, key, lines):
    values = cell.properties[key].split()
    try:
        numbers = [int(value) * rules.MAGIC_UNIT_NM for value in values]
    except ValueError:
        raise RetargetError(f"{cell.name}: cannot read {key}") from None
    if not numbers or len(numbers) % 4:
        raise RetargetError(f"{cell.name}: {key} holds {len(numbers)} numbers, not whole boxes")
    moved = []
    for index in range(0, len(numbers), 4):
        x0, y0, x1, y1 = numbers[index:index + 4]
        moved += [x0, mapped(y0, lines), x1, mapped(y1, lines)]
    return " ".join(str(magfile.units(value)) for value in moved)


# mapping

def stretch(cell, source, target):
    """The cell on the target template, with the plan's lines and before the guard."""
    width, _ = outline(cell)
    owned = set(template_shapes(cell, source))
    lines = stretch_lines(cell, source)
    rects = [map_rect(rect, lines) for rect in cell.rects if rect not in owned]
    frame = layout.Frame(target)
    drawn = layout.rail_shapes(frame, width) + layout.well_shapes(frame, width)
    rects += [Rect(shape.layer, shape.x0, shape.y0, shape.x1, shape.y1) for shape in drawn]
    labels = [map_label(label, lines) for label in cell.labels]
    properties = {}
    for key, value in cell.properties.items():
        if key == "FIXED_BBOX":
            value = f"0 0 {magfile.units(width)} {magfile.units(target.height)}"
        elif key in HINTS:
            value = map_boxes(cell, key, lines)
        elif key == "LEFsite":
            value = target.site
        elif key == "generator":
            value = GENERATOR
        properties[key] = value
    return magfile.Cell(cell.name, rects, labels, properties), lines


# guard

def guard(cell, result, source, target, lines):
    """Refuse a mapped cell whose landmarks miss the target's table or whose devices changed."""
    marks, wanted = source.landmarks(), target.landmarks()
    for name in LANDMARKS:
        if mapped(marks[name], lines) != wanted[name]:
            raise RetargetError(f"{cell.name}: {name} of {source.name} maps to {mapped(marks[name], lines)} nm, "
                                f"the table of {target.name} has {wanted[name]} nm")
    if outline(result)[1] != target.height:
        raise RetargetError(f"{cell.name}: outline {outline(result)[1]} nm tall, {target.name} is "
                            f"{target.height} nm")

    for layers, band, name in ((N_DEVICE, target.n_band, "n"), (P_DEVICE, target.p_band, "p")):
        for rect in result.rects:
            if rect.layer in layers and not (band.bottom <= rect.y0 and rect.y1 <= band.top):
                raise RetargetError(f"{cell.name}: {rect.layer} at {rect.x0} {rect.y0} {rect.x1} {rect.y1} "
                                    f"leaves the {name} band of {target.name} ({band.bottom} to {band.top} nm)")

    for port in ("VGND", "VPWR"):
        centre = target.vgnd_centre if port == "VGND" else target.vpwr_centre
        for label in result.labels:
            if label.text == port and (label.y0 + label.y1) // 2 != centre:
                raise RetargetError(f"{cell.name}: label {port} at y = {(label.y0 + label.y1) // 2} nm, "
                                    f"off its rail at {centre} nm")

    try:
        before, after = Counter(geometry.devices(cell)), Counter(geometry.devices(result))
    except geometry.GeometryError as error:
        raise RetargetError(str(error)) from None
    if before != after:
        lost = sorted((before - after).elements())
        gained = sorted((after - before).elements())
        raise RetargetError(f"{cell.name}: devices changed under the map: {lost} became {gained}")


def retarget(cell, target_name):
    try:
        target = rules.template(target_name)
    except rules.RuleError as error:
        raise RetargetError(str(error)) from None
    check_ports(cell)
    source = source_template(cell)
    plan(source, target)
    result, lines = stretch(cell, source, target)
    guard(cell, result, source, target, lines)
    return result


# writer

def write(cell, path):
    text = magfile.write(cell)
    partial = Path(path).with_suffix(".mag.partial")
    partial.write_text(text)
    os.replace(partial, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="merta retarget", description=__doc__.splitlines()[0])
    parser.add_argument("mags", nargs="+", help="source layouts, CELL.mag")
    parser.add_argument("--to", default="12t", help="target template or library (default 12t)")
    parser.add_argument("--out", required=True, help="folder for the target CELL.mag files")
    args = parser.parse_args(argv)
    out = Path(args.out)
    results, sources = [], {}
    try:
        if out.exists() and not out.is_dir():
            raise RetargetError(f"{out}: --out names a file, not a folder")
        for path in args.mags:
            name = Path(path).stem
            if name in sources:
                raise RetargetError(f"{path}: cell {name} again, already read from {sources[name]}")
            sources[name] = path
            cell = magfile.read(path)
            results.append(retarget(cell, args.to))
    except (RetargetError, MagError, rules.RuleError, placer.PlacementError) as error:
        return refuse(error)
    try:
        out.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        return refuse(f"{out}: cannot make the folder ({error.strerror})")
    for cell in results:
        path = out / f"{cell.name}.mag"
        try:
            write(cell, path)
        except OSError as error:
            return refuse(f"{path}: cannot write the file ({error.strerror})")
        print(f"wrote {path}")
    return 0


def refuse(message):
    print(f"merta retarget: {message}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
