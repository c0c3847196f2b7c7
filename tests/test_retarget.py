import dataclasses
from collections import Counter
from pathlib import Path

import pytest

from merta import geometry, magfile, retarget, rules
from merta.magfile import Rect
from merta.retarget import RetargetError

ROOT = Path(__file__).resolve().parent.parent
MAG = ROOT / "mag" / "hd"
CELLS = sorted(path.stem for path in MAG.glob("*.mag"))
HD, TWELVE = rules.HD, rules.TWELVE


def source(cell):
    return magfile.read(MAG / f"{cell}.mag")


def target(cell):
    return retarget.retarget(source(cell), "12t")


def hint_boxes(cell):
    boxes = []
    for key in retarget.HINTS:
        values = [int(value) * rules.MAGIC_UNIT_NM for value in cell.properties.get(key, "").split()]
        boxes += [Rect(key, *values[index:index + 4]) for index in range(0, len(values), 4)]
    return boxes


def runs(intervals):
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return merged


def least_width_and_spacing(rects):
    """Least run and least gap of one layer along every scanline, across and along the cell."""
    widths, gaps = [], []
    for across in (False, True):
        edges = sorted({value for rect in rects for value in ((rect.y0, rect.y1) if across else (rect.x0, rect.x1))})
        for low, high in zip(edges, edges[1:]):
            middle = (low + high) / 2
            if across:
                found = runs((rect.x0, rect.x1) for rect in rects if rect.y0 < middle < rect.y1)
            else:
                found = runs((rect.y0, rect.y1) for rect in rects if rect.x0 < middle < rect.x1)
            widths += [high_end - low_end for low_end, high_end in found]
            gaps += [second[0] - first[1] for first, second in zip(found, found[1:])]
    return min(widths, default=None), min(gaps, default=None)


def by_layer(cell):
    layers = {}
    for rect in cell.rects + hint_boxes(cell):
        layers.setdefault(rect.layer, []).append(rect)
    return layers


def write_case(tmp_path, text, name="INV_X1"):
    path = tmp_path / f"{name}.mag"
    path.write_text(text)
    return path


def run(tmp_path, *arguments):
    out = tmp_path / "out"
    status = retarget.main([*arguments, "--out", str(out)])
    written = sorted(path.name for path in out.glob("*")) if out.exists() else []
    return status, written


# reader and writer

@pytest.mark.parametrize("cell", CELLS)
def test_mag_round_trip(cell):
    path = MAG / f"{cell}.mag"
    assert magfile.write(magfile.read(path)) == path.read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_retargeted_mag_round_trip(cell):
    text = magfile.write(target(cell))
    assert magfile.write(magfile.parse(text, cell)) == text


def test_labels_keep_ports_classes_and_uses():
    cell = source("MAJ3_X1")
    ports = {label.text: label for label in cell.labels}
    assert (ports["X"].port, ports["X"].use, ports["X"].direction) == (8, "signal", "output")
    assert (ports["VPWR"].use, ports["VPWR"].direction, ports["VPWR"].abutment) == ("power", "bidirectional", True)
    assert ports["cmp"].port == 0 and ports["cmp"].layer == "locali"


# the map

@pytest.mark.parametrize("cell", CELLS)
def test_every_width_and_length_is_kept(cell):
    assert Counter(geometry.devices(target(cell))) == Counter(geometry.devices(source(cell)))


@pytest.mark.parametrize("cell", CELLS)
def test_x_is_unchanged_and_the_cell_is_on_the_target(cell):
    before, after = source(cell), target(cell)
    assert sorted((rect.x0, rect.x1) for rect in hint_boxes(after)) == sorted(
        (rect.x0, rect.x1) for rect in hint_boxes(before))
    assert sorted((label.text, label.x0, label.x1) for label in after.labels) == sorted(
        (label.text, label.x0, label.x1) for label in before.labels)
    assert after.properties["LEFsite"] == TWELVE.site
    assert after.properties["FIXED_BBOX"].split()[3] == str(TWELVE.height // rules.MAGIC_UNIT_NM)
    assert after.properties["generator"] == retarget.GENERATOR


@pytest.mark.parametrize("cell", CELLS)
def test_no_width_or_spacing_shrinks(cell):
    before, after = by_layer(source(cell)), by_layer(target(cell))
    assert set(before) == set(after)
    for layer, rects in before.items():
        width, spacing = least_width_and_spacing(rects)
        new_width, new_spacing = least_width_and_spacing(after[layer])
        assert new_width >= width, layer
        if spacing is not None:
            assert new_spacing is not None and new_spacing >= spacing, layer


def test_pins_stay_on_tracks():
    for cell in ("INV_X1", "BUF_X2", "MAJ3_X1", "GEN2_X1", "GEN3_X1", "AND4_X1"):
        for label in target(cell).labels:
            if label.layer == "locali" and label.port:
                assert TWELVE.on_track((label.y0 + label.y1) // 2), (cell, label.text)


def test_rails_wells_and_bands_follow_the_table():
    cell = target("GEN2_X1")
    nwell = cell.layer("nwell")
    assert [(rect.y0, rect.y1) for rect in nwell] == [(TWELVE.nwell.bottom, TWELVE.nwell.top)]
    width = retarget.outline(cell)[0]
    half = TWELVE.rail_met1_width // 2
    for centre in (TWELVE.vgnd_centre, TWELVE.vpwr_centre):
        edges = {(rect.x0, rect.x1, rect.y0) for rect in cell.layer("metal1")} | {
            (rect.x0, rect.x1, rect.y1) for rect in cell.layer("metal1")}
        assert (0, width, centre - half) in edges and (0, width, centre + half) in edges
    for layer in ("ndiff", "scnmos"):
        assert all(TWELVE.n_band.bottom <= rect.y0 and rect.y1 <= TWELVE.n_band.top for rect in cell.layer(layer))
    for layer in ("pdiff", "scpmos"):
        assert all(TWELVE.p_band.bottom <= rect.y0 and rect.y1 <= TWELVE.p_band.top for rect in cell.layer(layer))


def test_hd_lines_sit_at_the_channel_bottoms():
    for cell in CELLS:
        assert [line for line, _ in retarget.stretch_lines(source(cell), HD)] == [
            channel.bottom for channel in HD.channels]


# stretch-line search

def channel_case(rects):
    cell = source("FILL")
    cell.rects += rects
    return cell


@pytest.mark.parametrize("index", range(3))
def test_line_at_the_channel_bottom_when_a_rigid_shape_ends_there(index):
    channel = HD.channels[index]
    cell = channel_case([Rect("ndiff", 100, channel.bottom - 100, 200, channel.bottom)])
    assert retarget.stretch_lines(cell, HD)[index][0] == channel.bottom


@pytest.mark.parametrize("index", range(3))
def test_line_one_step_up_when_a_rigid_shape_passes_the_bottom(index):
    channel = HD.channels[index]
    cell = channel_case([Rect("polycont", 100, channel.bottom - 100, 200, channel.bottom + rules.GRID_NM)])
    assert retarget.stretch_lines(cell, HD)[index][0] == channel.bottom + rules.GRID_NM


@pytest.mark.parametrize("index", range(3))
def test_one_step_left_free_at_the_top_is_a_line(index):
    channel = HD.channels[index]
    cell = channel_case([Rect("viali", 100, channel.bottom - 100, 200, channel.top - rules.GRID_NM)])
    assert retarget.stretch_lines(cell, HD)[index][0] == channel.top - rules.GRID_NM


@pytest.mark.parametrize("index", range(3))
def test_channel_filled_up_to_its_top_has_no_line(index):
    channel = HD.channels[index]
    cell = channel_case([Rect("pdiffc", 100, channel.bottom - 100, 200, channel.top)])
    with pytest.raises(RetargetError, match=f"no stretch line in the {channel.name} channel.*pdiffc"):
        retarget.stretch_lines(cell, HD)


@pytest.mark.parametrize("index", range(3))
def test_two_rigid_shapes_that_meet_leave_no_line_in_either_order(index):
    channel = HD.channels[index]
    middle = channel.bottom + 50
    low = Rect("ndiff", 100, channel.bottom - 100, 200, middle)
    high = Rect("scnmos", 300, middle, 400, channel.top + 100)
    for order in ((low, high), (high, low)):
        with pytest.raises(RetargetError, match="no stretch line"):
            retarget.stretch_lines(channel_case(list(order)), HD)


def test_non_rigid_shapes_do_not_block_a_line():
    channel = HD.channels[1]
    cell = channel_case([Rect(layer, 100, channel.bottom - 100, 200, channel.top + 100)
                         for layer in ("poly", "locali", "metal1")])
    assert retarget.stretch_lines(cell, HD)[1][0] == channel.bottom


# guard

def widened(cell, step=rules.GRID_NM):
    gate = cell.layer("scpmos")[0]
    rects = [rect for rect in cell.rects if rect != gate]
    rects.append(Rect(gate.layer, gate.x0, gate.y0, gate.x1, gate.y1 + step))
    return magfile.Cell(cell.name, rects, cell.labels, cell.properties)


def test_guard_passes_a_plain_map():
    cell = source("MAJ3_X1")
    result, lines = retarget.stretch(cell, HD, TWELVE)
    retarget.guard(cell, result, HD, TWELVE, lines)
    assert retarget.retarget(cell, "12t") == result

    # the same guard must refuse the map with one finger a grid step wider, or its pass says nothing
    with pytest.raises(RetargetError, match="devices changed"):
        retarget.guard(cell, widened(result), HD, TWELVE, lines)


def test_guard_stops_a_width_changed_by_one_grid_step():
    cell = source("MAJ3_X1")
    result, lines = retarget.stretch(cell, HD, TWELVE)
    with pytest.raises(RetargetError, match="devices changed"):
        retarget.guard(cell, widened(result), HD, TWELVE, lines)


def test_guard_stops_a_rail_off_its_centre():
    cell = source("INV_X1")
    off = dataclasses.replace(TWELVE, vpwr_centre=TWELVE.vpwr_centre - 80)
    result, lines = retarget.stretch(cell, HD, off)
    with pytest.raises(RetargetError, match="vpwr_centre of hd maps to 4080 nm, the table of 12t has 4000 nm"):
        retarget.guard(cell, result, HD, off, lines)


def test_guard_stops_a_band_that_misses_the_table():
    cell = source("INV_X1")
    off = dataclasses.replace(TWELVE, n_band=rules.Band(TWELVE.n_band.bottom + 5, TWELVE.n_band.top))
    result, lines = retarget.stretch(cell, HD, off)
    with pytest.raises(RetargetError, match="n_band_bottom"):
        retarget.guard(cell, result, HD, off, lines)


def test_guard_stop_writes_nothing(tmp_path, monkeypatch):
    plain = retarget.stretch
    monkeypatch.setattr(retarget, "stretch", lambda cell, src, dst: (widened(plain(cell, src, dst)[0]),
                                                                      plain(cell, src, dst)[1]))
    assert run(tmp_path, str(MAG / "INV_X1.mag"), str(MAG / "TAP.mag")) == (1, [])


# bad input

def test_all_cells_are_written(tmp_path):
    status, written = run(tmp_path, *[str(MAG / f"{cell}.mag") for cell in CELLS])
    assert status == 0 and written == [f"{cell}.mag" for cell in CELLS]


def test_missing_mag_fails(tmp_path, capsys):
    assert run(tmp_path, str(MAG / "INV_X1.mag"), str(tmp_path / "GEN9_X1.mag")) == (1, [])
    assert "GEN9_X1.mag: no such file" in capsys.readouterr().err


@pytest.mark.parametrize("keep", [0, 1500])
def test_truncated_mag_fails(tmp_path, capsys, keep):
    path = write_case(tmp_path, (MAG / "INV_X1.mag").read_text()[:keep])
    assert run(tmp_path, str(path)) == (1, [])
    assert "INV_X1.mag" in capsys.readouterr().err


def test_unknown_layer_fails(tmp_path, capsys):
    path = write_case(tmp_path, (MAG / "INV_X1.mag").read_text().replace("<< poly >>", "<< nokitpoly >>"))
    assert run(tmp_path, str(path)) == (1, [])
    assert "unknown layer nokitpoly" in capsys.readouterr().err


def test_damaged_rect_fails(tmp_path, capsys):
    path = write_case(tmp_path, (MAG / "INV_X1.mag").read_text().replace("rect 80 47 110 157", "rect 80 47 110"))
    assert run(tmp_path, str(path)) == (1, [])
    assert "cannot read" in capsys.readouterr().err


def test_rigid_shape_across_every_line_fails(tmp_path, capsys):
    text = (MAG / "INV_X1.mag").read_text().replace("<< ndiffc >>", "<< ndiffc >>\nrect 200 0 234 60")
    path = write_case(tmp_path, text)
    assert run(tmp_path, str(path)) == (1, [])
    assert "no stretch line in the lower channel" in capsys.readouterr().err


def test_target_not_in_the_table_fails(tmp_path, capsys):
    assert run(tmp_path, str(MAG / "INV_X1.mag"), "--to", "nokit") == (1, [])
    assert "template 'nokit' is not in the rule table" in capsys.readouterr().err


def test_source_site_not_in_the_table_fails(tmp_path, capsys):
    path = write_case(tmp_path, (MAG / "INV_X1.mag").read_text().replace("LEFsite unithd", "LEFsite nokitsite"))
    assert run(tmp_path, str(path)) == (1, [])
    assert "site 'nokitsite' is not a site of the rule table" in capsys.readouterr().err


def test_no_plan_from_the_target_back(tmp_path, capsys):
    first = tmp_path / "first"
    assert retarget.main([str(MAG / "INV_X1.mag"), "--out", str(first)]) == 0
    assert run(tmp_path, str(first / "INV_X1.mag"), "--to", "hd") == (1, [])
    assert "no stretch plan from template 12t to hd" in capsys.readouterr().err


def test_cell_without_a_rail_fails(tmp_path, capsys):
    text = (MAG / "FILL.mag").read_text().replace("rect 0 -48 92 -17\n", "")
    path = write_case(tmp_path, text, "FILL")
    assert run(tmp_path, str(path)) == (1, [])
    assert "no met1 rail across the cell at y = 0 nm" in capsys.readouterr().err


@pytest.mark.parametrize("hints", ["0 -38 276", "0 -38 276 203 5", "0 x 276 203", ""])
def test_garbled_mask_hints_fail(tmp_path, capsys, hints):
    text = (MAG / "INV_X1.mag").read_text().replace("MASKHINTS_NSDM 0 -38 276 203", f"MASKHINTS_NSDM {hints}")
    path = write_case(tmp_path, text)
    assert run(tmp_path, str(path)) == (1, [])
    assert "MASKHINTS_NSDM is not whole rectangles of integers" in capsys.readouterr().err
