import json
import math
from pathlib import Path
from concurrent.futures import ThreadPoolExecutor
from fractions import Fraction

import pytest

from merta import cells, spice, threshold
from merta.sizing import choice, common, decks, gen3, report, study
from merta.sizing.common import Point, SizingError

GEN3 = threshold.CELLS["GEN3_X1"].function
GEN3_CASE = Path(__file__).parent / "cases" / "sizing" / "gen3.json"


# window study

def test_held_low_window_of_the_schematic_form_is_open_above():
    form = GEN3.ratio_form(("P2", "P1", "G0"), Fraction(1, 4))
    window = gen3.held_low_window(form, ("G2", "G1"))
    assert window.low == Fraction(1, 4)
    assert window.high == math.inf


def test_held_low_window_of_the_other_tied_form_is_closed():
    # with G2 and G1 at 0, Rt((P1 + G0 + delta)/(3 P2bar + 2)) decides 111 against 011 and 101
    form = GEN3.ratio_form(("P2", "G1"), Fraction(1, 4))
    window = gen3.held_low_window(form, ("G2", "G1"))
    assert window.low == Fraction(5, 8)
    assert window.high == Fraction(9, 8)


@pytest.mark.parametrize("deltas", [[0.25, 0.1], [0.1, 0.25]])
def test_widest_window_takes_the_smaller_delta_in_either_order(deltas):
    form = gen3.choose_form(GEN3, deltas)
    assert form.delta == Fraction(1, 10)


def test_tie_goes_to_the_form_open_with_the_generates_low():
    # both three-input forms give 0.7 < k < 1.02 at delta 0.1
    tied = [GEN3.ratio_form(subset, 0.1).window() for subset in (("P2", "G1"), ("P2", "P1", "G0"))]
    assert tied[0] == tied[1]
    assert threshold.widest_window(GEN3, [0.1]).form.subset == ("P2", "G1")
    assert gen3.choose_form(GEN3, [0.1]).subset == ("P2", "P1", "G0")


def test_tie_break_follows_the_held_inputs():
    assert gen3.choose_form(GEN3, [0.1], held=()).subset == ("P2", "G1")


def test_no_delta_fails():
    with pytest.raises(SizingError, match="no candidate delta"):
        gen3.choose_form(GEN3, [])


def test_window_rows_cover_every_subset():
    rows = gen3.window_rows(GEN3, [2000, 4000], [0.2, 0.1])
    assert [tuple(row["subset"]) for row in rows[::2]] == list(GEN3.ratio_subsets())
    widest = max(rows, key=lambda row: row["width"])
    assert widest["width"] == pytest.approx(1.02 / 0.7)


# picks

def entry(comparator, tt, ss, static=None, pct=None):
    found = {"comparator": comparator, "least_dv": {"tt": tt, "ss": ss}}
    if static is not None:
        found["static_max"] = {"tt": static, "ss": static / 2}
    if pct is not None:
        found["cell_pct"] = pct
    return found


def test_best_output_in_either_order():
    low, high = entry(0, 300.0, 110.0), entry(0, 150.0, 140.0)
    other = entry(1, 120.0, 120.0)
    assert gen3.best_output([low, high, other]) == [high, other]
    assert gen3.best_output([high, low, other]) == [high, other]


def test_static_order_least_first_in_either_order():
    small, large = entry(0, 200.0, 200.0, 120.0), entry(1, 200.0, 200.0, 240.0)
    assert gen3.static_order([large, small]) == [small, large]
    assert gen3.static_order([small, large]) == [small, large]


def test_static_order_reads_the_larger_corner():
    first = entry(0, 200.0, 200.0, 100.0)
    second = entry(1, 200.0, 200.0, 100.0)
    second["static_max"]["ss"] = 150.0
    assert gen3.static_order([second, first]) == [first, second]


def test_an_imbalance_just_past_the_bound_is_not_chosen():
    past = dict(entry(0, 200.0, 200.0, 50.0, 15.01), delay=300.0)
    at = dict(entry(1, 200.0, 200.0, 60.0, 15.0), delay=400.0)
    assert gen3.choose_gen3([past, at]) == (at, "limit")
    assert gen3.choose_gen3([past]) == (None, None)


def test_a_point_whose_transient_failed_is_not_chosen():
    failed = entry(0, 200.0, 200.0, 50.0)
    balanced = dict(entry(1, 200.0, 200.0, 60.0, 3.0), delay=500.0)
    assert gen3.choose_gen3([failed, balanced]) == (balanced, "limit")


@pytest.mark.parametrize("order", [0, 1])
def test_least_current_within_the_limit_in_either_order(order):
    lesser = dict(entry(0, 200.0, 200.0, 80.0, 5.0), delay=600.0)
    greater = dict(entry(1, 200.0, 200.0, 99.0, 5.0), delay=300.0)
    entries = [lesser, greater] if order == 0 else [greater, lesser]
    assert gen3.choose_gen3(entries) == (lesser, "limit")


def test_a_current_just_past_the_limit_falls_to_the_fastest():
    past = dict(entry(0, 200.0, 200.0, 100.01, 5.0), delay=600.0)
    fast = dict(entry(1, 200.0, 200.0, 500.0, 5.0), delay=300.0)
    assert gen3.choose_gen3([past, fast]) == (fast, "fastest")
    at = dict(entry(2, 200.0, 200.0, 100.0, 5.0), delay=700.0)
    assert gen3.choose_gen3([past, fast, at]) == (at, "limit")


@pytest.mark.parametrize("order", [0, 1])
def test_fastest_over_the_limit_in_either_order(order):
    slow = dict(entry(0, 200.0, 200.0, 400.0, 5.0), delay=600.0)
    fast = dict(entry(1, 200.0, 200.0, 500.0, 5.0), delay=400.0)
    entries = [slow, fast] if order == 0 else [fast, slow]
    assert gen3.choose_gen3(entries) == (fast, "fastest")


def test_spread_in_either_order():
    assert gen3.spread({"a": 2.0, "b": 5.0}, ["a", "b"]) == pytest.approx(2.5)
    assert gen3.spread({"a": 5.0, "b": 2.0}, ["a", "b"]) == pytest.approx(2.5)


def test_spread_without_a_corner_fails():
    with pytest.raises(SizingError, match="no k at b"):
        gen3.spread({"a": 2.0}, ["a", "b"])


# grid

def test_each_comparator_meets_the_unit_and_its_own_output_lengths():
    items = [gen3.Comparator(420, 900, 220, 180, 3000), gen3.Comparator(420, 900, 150, 150, 3000)]
    found = gen3.outputs(items)
    lengths = {(output[2], output[3]) for output in found}
    assert lengths == {(150, 150), (220, 180)}
    pairs = list(gen3.pairs(items, found))
    assert {(found[o][2], found[o][3]) for c, o in pairs if c == 0} == {(150, 150), (220, 180)}
    assert {(found[o][2], found[o][3]) for c, o in pairs if c == 1} == {(150, 150)}


def test_point_keeps_the_output_pfet_length():
    point = gen3.point_of(gen3.Comparator(420, 900, 220, 180, 3000), (420, 900, 220, 180))
    sized = common.sizes("GEN3_X1", point)
    assert sized["MNO"][1] == 220
    assert sized["MPO"][1] == 180
    assert sized["MPP2"][0] == 2700
    assert sized["MNG2"][0] == 2100
    assert choice.point_from_sizes("GEN3_X1", sized) == point


def test_point_of_equal_output_lengths_has_no_own_pfet_length():
    point = gen3.point_of(gen3.Comparator(420, 900, 180, 180, 3000), (420, 900, 180, 180))
    assert point.lpo is None
    assert choice.point_from_sizes("GEN3_X1", common.sizes("GEN3_X1", point)) == point


# summary

def test_missing_gen3_summary_fails(tmp_path):
    with pytest.raises(SizingError, match="no such GEN3_X1 study summary"):
        report.read_gen3_record(tmp_path / "gen3.json")


@pytest.mark.parametrize("text, message", [("{", "not valid JSON"), ("{}", "has no points"),
                                           ('{"chosen": {"wn": 420}}', "has no points")])
def test_garbled_gen3_summary_fails(tmp_path, text, message):
    path = tmp_path / "gen3.json"
    path.write_text(text)
    with pytest.raises(SizingError, match=message):
        report.read_gen3_record(path)


def test_gen3_summary_case_reads():
    record = report.read_gen3_record(GEN3_CASE)
    assert record["chosen"]["wn"] == 420


@pytest.mark.parametrize("width", ['"wide"', "-Infinity"])
def test_gen3_summary_with_a_bad_held_width_fails(tmp_path, width):
    text = GEN3_CASE.read_text()
    path = tmp_path / "gen3.json"
    path.write_text(text.replace('"held_width": null', f'"held_width": {width}', 1))
    assert path.read_text() != text
    with pytest.raises(SizingError, match="held_width is not a number"):
        report.read_gen3_record(path)


# choice

def test_gen3_is_added_to_the_applied_choice_and_the_rest_kept(tmp_path):
    path = tmp_path / "study_choice.toml"
    text = common.APPLIED.read_text()
    path.write_text(text[:text.index("[GEN3_X1]")] if "[GEN3_X1]" in text else text)
    before = choice.read_choice(path)
    point = Point(420, 1200, 220, 2000, 650, 900, 220, 150)
    gen3.add_to_choice(point, path)
    after = choice.read_choice(path, common.APPLIED_CELLS)
    assert {cell: sized for cell, sized in after.items() if cell != "GEN3_X1"} == before
    assert choice.point_from_sizes("GEN3_X1", after["GEN3_X1"]) == point
    gen3.add_to_choice(Point(420, 1000, 300, 4000, 420, 900, 220, 150), path)
    assert choice.read_choice(path, common.APPLIED_CELLS)["GEN3_X1"]["MPP2"] == (3000, 220, 4)


# figures against a second simulation

def test_unit_k_against_the_table_of_the_architecture(tmp_path, monkeypatch):
    # W = 1 um, L = 0.15 um, tt at 25 C: In / Ip = 2.99 in the design's own table
    monkeypatch.setattr(gen3, "RUNS", tmp_path)
    found = gen3.unit_k(Point(1000, 1000, 150, 150, 420, 420), [common.SCREEN[1]])
    assert common.SCREEN[1].name == "tt_25"
    assert 1 / found["tt_25"] == pytest.approx(2.99, rel=0.02)


def test_kit_pair_against_one_a21o_1(tmp_path, monkeypatch):
    # with P2 at 0 the outer a21o_1 alone switches on G2, as a21o_1 does on B1 in GEN2_X1's arc of G1
    monkeypatch.setattr(gen3, "RUNS", tmp_path)
    monkeypatch.setattr(study, "RUNS", tmp_path)
    inverter = decks.load_netlist("INV_X1")
    inverter_size = common.sizes("INV_X1", choice.point_from_sizes("INV_X1", choice.netlist_sizes(inverter)))
    with ThreadPoolExecutor(max_workers=2) as pool:
        pair = pool.submit(gen3.kit_pair_delays, inverter, inverter_size)
        single = pool.submit(study.kit_delays, "GEN2_X1", inverter, inverter_size)
        pair, single = pair.result(), single.result()
    gen3_arcs = cells.arcs(cells.cell_spec("GEN3_X1"))
    gen2_arcs = cells.arcs(cells.cell_spec("GEN2_X1"))
    outer, = [n for n, arc in enumerate(gen3_arcs)
              if arc.pin == "G2" and dict(arc.side) == {"P2": 0, "G1": 0, "P1": 0, "G0": 0}]
    alone, = [n for n, arc in enumerate(gen2_arcs) if arc.pin == "G1" and dict(arc.side) == {"P1": 0, "G0": 0}]
    assert pair[outer][0] == pytest.approx(single[alone][0], rel=0.02)
    assert pair[outer][1] == pytest.approx(single[alone][1], rel=0.02)
    # through both cells the arc of G0 is slower than through one
    inner, = [n for n, arc in enumerate(gen3_arcs) if arc.pin == "G0"]
    assert pair[inner][0] > 1.5 * single[alone][0]


def test_kit_pair_netlist_wires_the_inner_cell_to_a2():
    inner = spice.Subcircuit("sky130_fd_sc_hd__a21o_1", ("A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "X"), ())
    text = gen3.KitPair(inner).text()
    assert "xinner P1 G0 G1 VGND VNB VPB VPWR inner sky130_fd_sc_hd__a21o_1" in text
    assert "xouter P2 inner G2 VGND VNB VPB VPWR X sky130_fd_sc_hd__a21o_1" in text
