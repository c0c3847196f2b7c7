import math
from pathlib import Path

import pytest

from merta import cells, spice
from merta.sizing import common, decks, mismatch
from merta.sizing.common import CORNERS, Point, SizingError
from merta.sizing.mismatch import Scale

CASES = Path(__file__).parent / "cases" / "sizing"
MAJ3 = cells.cell_spec("MAJ3_X1")
MAJ3_POINT = Point(wn=420, wp=700, ln=1000, ld=2000, won=420, wop=1200, lp=300)


def sample(switching_point, levels):
    return (switching_point, {vector: levels.get(vector, (0.0, 1.8) if vector in MAJ3.true else (1.8, 0.0))
                              for vector in tuple(MAJ3.true) + tuple(MAJ3.false)})


# figures

def test_vector_figures_against_hand():
    true = MAJ3.true[0]
    drawn = [sample(0.9, {true: (0.8, 1.8)}), sample(0.9, {true: (0.7, 1.8)}), sample(1.0, {true: (0.7, 1.8)})]
    figure = mismatch.vector_figures(MAJ3, drawn)[MAJ3.label(true)]
    # Delta V of 100, 200 and 300 mV
    assert figure["mean"] == pytest.approx(200.0)
    assert figure["sigma"] == pytest.approx(100.0)
    assert figure["ratio"] == pytest.approx(2.0)
    assert figure["least"] == pytest.approx(100.0)
    assert figure["sigma_vm"] == pytest.approx(1000.0 * math.sqrt(1 / 300))


@pytest.mark.parametrize("output, wrong", [(0.9001, 0), (0.8999, 1)])
def test_wrong_output_of_a_true_vector_at_half_the_supply(output, wrong):
    true = MAJ3.true[0]
    drawn = [sample(0.9, {true: (0.8, output)}), sample(0.9, {true: (0.7, 1.8)})]
    assert mismatch.vector_figures(MAJ3, drawn)[MAJ3.label(true)]["wrong"] == wrong


@pytest.mark.parametrize("output, wrong", [(0.8999, 0), (0.9001, 1)])
def test_wrong_output_of_a_false_vector_at_half_the_supply(output, wrong):
    false = MAJ3.false[0]
    drawn = [sample(0.9, {false: (1.0, output)}), sample(0.9, {false: (1.1, 0.0)})]
    figure = mismatch.vector_figures(MAJ3, drawn)[MAJ3.label(false)]
    assert figure["wrong"] == wrong
    assert figure["mean"] == pytest.approx(150.0)


def test_one_sample_has_no_sigma():
    with pytest.raises(SizingError, match="two samples"):
        mismatch.vector_figures(MAJ3, [sample(0.9, {})])


def entry(ratio, wrong=0, least=1.0):
    return {"ratio": ratio, "wrong": wrong, "least": least, "mean": ratio, "sigma": 1.0}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_ratio_in_either_order(order):
    figures = {"a": entry(2.5), "b": entry(1.5)}
    corners = {"tt": {key: figures[key] for key in order}, "ss": {"c": entry(3.0)}}
    assert mismatch.worst_ratio(corners) == (1.5, "tt", "b")


def test_worst_ratio_of_nothing_fails():
    with pytest.raises(SizingError):
        mismatch.worst_ratio({"tt": {}})


@pytest.mark.parametrize("figure, held", [(entry(4.0), True), (entry(3.999), False), (entry(9.0, wrong=1), False),
                                          (entry(9.0, least=0.0), False), (entry(9.0, least=-0.1), False)])
def test_holds_just_past_each_bound(figure, held):
    assert mismatch.holds({"tt": {"a": entry(5.0)}, "ss": {"b": figure}}) is held


def test_holds_on_nothing_fails():
    with pytest.raises(SizingError):
        mismatch.holds({"tt": {}})


def test_predicted_ratio_against_hand():
    figures = {"tt": {"a": {"mean": 100.0, "sigma_node": 40.0, "sigma_vm": 30.0}}}
    # 1600/4 + 900/1 = 1300
    assert mismatch.predicted_ratio(figures, Scale(1, 1), Scale(4, 1)) == pytest.approx(100 / math.sqrt(1300))
    # measured at 4 and 2, predicted back at 1 and 1: 1600*4 + 900*2
    assert mismatch.predicted_ratio(figures, Scale(4, 2), Scale(1, 1)) == pytest.approx(100 / math.sqrt(8200))


# scales

def test_scale_keeps_lengths_and_ratios():
    scaled = Scale(3, 2).point(MAJ3_POINT)
    assert (scaled.wn, scaled.wp, scaled.wd, scaled.won, scaled.wop) == (1260, 2100, 1260, 840, 2400)
    assert (scaled.ln, scaled.lp, scaled.ld, scaled.lo) == (MAJ3_POINT.ln, MAJ3_POINT.lp, MAJ3_POINT.ld,
                                                            MAJ3_POINT.lo)
    assert common.delta_case("MAJ3_X1", scaled) == common.delta_case("MAJ3_X1", MAJ3_POINT)


def test_a_scaled_point_is_not_scaled_again():
    with pytest.raises(SizingError, match="scaled already"):
        Scale(2, 1).point(Scale(2, 1).point(MAJ3_POINT))


def test_candidates_are_narrowest_first_and_never_widen_the_output_past_the_comparator():
    found = mismatch.candidates("MAJ3_X1", MAJ3_POINT, largest=3)
    widths = [mismatch.drawn_width("MAJ3_X1", scale.point(MAJ3_POINT)) for scale in found]
    assert widths == sorted(widths)
    assert found[0] == Scale(1, 1)
    assert len(found) == 6
    assert all(scale.output <= scale.comparator for scale in found)


def test_next_scale_skips_what_was_tried():
    figures = {"ss": {"a": {"mean": 100.0, "sigma_node": 40.0, "sigma_vm": 10.0}}}
    first = mismatch.next_scale("MAJ3_X1", MAJ3_POINT, figures, Scale(1, 1), {Scale(1, 1)}, target=4.0)
    assert mismatch.predicted_ratio(figures, Scale(1, 1), first) >= 4.0
    second = mismatch.next_scale("MAJ3_X1", MAJ3_POINT, figures, Scale(1, 1), {Scale(1, 1), first}, target=4.0)
    assert second != first
    assert mismatch.next_scale("MAJ3_X1", MAJ3_POINT, figures, Scale(1, 1), set(), target=1000.0,
                               best=1000.0) is None


def test_chosen_scale_takes_the_first_that_holds_else_the_best():
    attempts = [{"scale": {"comparator": 1, "output": 1}, "holds": False, "worst": {"ratio": 2.0}, "refused": None},
                {"scale": {"comparator": 3, "output": 2}, "holds": False, "worst": {"ratio": 3.5}, "refused": None},
                {"scale": {"comparator": 4, "output": 2}, "holds": False, "worst": {"ratio": 3.1}, "refused": None}]
    assert mismatch.chosen_scale(attempts) == (attempts[1], False)
    attempts[2].update(holds=True)
    assert mismatch.chosen_scale(attempts) == (attempts[2], True)


def test_a_refused_scale_is_never_chosen():
    attempts = [{"scale": {"comparator": 1, "output": 1}, "holds": False, "worst": {"ratio": 2.0}, "refused": None},
                {"scale": {"comparator": 4, "output": 3}, "holds": True, "worst": {"ratio": 4.2},
                 "refused": "delays"}]
    assert mismatch.chosen_scale(attempts) == (attempts[0], False)
    attempts[0]["refused"] = "imbalance"
    with pytest.raises(SizingError, match="refused"):
        mismatch.chosen_scale(attempts)


def test_refused_delays_cap_the_output_inverter(monkeypatch):
    def held(scale):
        return {"ss": {"a": {"mean": 100.0 * scale, "sigma": 10.0, "ratio": 10.0 * scale, "least": 50.0,
                             "wrong": 0, "sigma_node": 40.0, "sigma_vm": 30.0}}}

    drawn = []

    def fake_draw(cell, netlist, point, samples, seed):
        drawn.append(point)
        return held(0.3 if point == MAJ3_POINT else 1.0)

    def judge(point, bound_pct):
        if point.won > 2 * MAJ3_POINT.won:
            return None, "delays not both positive"
        return {"cell_pct": 5.0}, None

    monkeypatch.setattr(mismatch, "draw", fake_draw)
    monkeypatch.setattr(mismatch, "next_scale", lambda *args, largest_output, **kwargs: (
        Scale(4, 3) if largest_output >= 3 else Scale(5, 2)))
    attempts = mismatch.size_cell("MAJ3_X1", None, MAJ3_POINT, judge)
    assert [attempt["scale"] for attempt in attempts] == [{"comparator": 1, "output": 1},
                                                          {"comparator": 4, "output": 3},
                                                          {"comparator": 5, "output": 2}]
    assert attempts[1]["refused"] and attempts[2]["refused"] is None
    assert mismatch.chosen_scale(attempts) == (attempts[2], True)


# decks

def test_every_finger_is_its_own_device():
    netlist = decks.load_netlist("MAJ3_X1", CASES)
    sized = common.sizes("MAJ3_X1", Scale(4, 2).point(MAJ3_POINT))
    lines = mismatch.fingered(netlist, sized)
    assert sum(1 for line in lines if line.startswith("XMND_")) == sized["MND"][2]
    assert all(" nf=1 m=1" in line for line in lines)
    assert len(lines) == sum(count for _, _, count in sized.values())


def test_uneven_fingers_fail():
    netlist = decks.load_netlist("MAJ3_X1", CASES)
    sized = dict(common.sizes("MAJ3_X1", MAJ3_POINT), MND=(425, 2000, 2))
    with pytest.raises(SizingError, match="equal fingers"):
        mismatch.fingered(netlist, sized)


def test_switching_point_outside_the_rails_fails():
    values = {"s0_vm": 1.9}
    with pytest.raises(SizingError, match="switching point"):
        mismatch.read_samples(MAJ3, values, 1)


def test_missing_value_fails():
    deck, names = mismatch.mismatch_deck(MAJ3, decks.load_netlist("MAJ3_X1", CASES),
                                         common.sizes("MAJ3_X1", MAJ3_POINT), CORNERS[0], 2, 1)
    output = "\n".join(f"{name} = 0.5" for name in names[1:])
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.parse(output, names)


def test_nominal_levels_against_the_sizing_decks(tmp_path):
    # without mismatch the self-biased inverter and the instances give what the sweep's decks give
    netlist = decks.load_netlist("MAJ3_X1", CASES)
    inverter = decks.load_netlist("INV_X1", CASES)
    inverter_size = common.sizes("INV_X1", Point(0, 0, 0, 0, 550, 1600))
    corner = CORNERS[1]
    deck, names = mismatch.mismatch_deck(MAJ3, netlist, common.sizes("MAJ3_X1", MAJ3_POINT), corner, 2, 1,
                                         section=corner.process)
    drawn = mismatch.read_samples(MAJ3, spice.parse(spice.run(deck, tmp_path, "nominal"), names), 2)
    figures = mismatch.vector_figures(MAJ3, drawn)
    levels = decks.read_levels(MAJ3, spice.parse(*[spice.run(text, tmp_path, "levels") if index == 0 else text
                                                   for index, text in enumerate(decks.levels_deck(
                                                       MAJ3, netlist, inverter, inverter_size, [MAJ3_POINT],
                                                       corner))]), 1)[0]
    switching = decks.read_switching(MAJ3, spice.parse(*[spice.run(text, tmp_path, "switching") if index == 0
                                                         else text for index, text in enumerate(
                                                             decks.switching_deck(MAJ3, netlist, inverter,
                                                                                  inverter_size, [MAJ3_POINT],
                                                                                  corner))]), 1)[0]
    assert drawn[0][0] == pytest.approx(switching, abs=0.001)
    for vector in MAJ3.true:
        assert figures[MAJ3.label(vector)]["mean"] == pytest.approx(1000 * (switching - levels["cmp"][vector]),
                                                                    abs=1.0)
        assert figures[MAJ3.label(vector)]["sigma"] == pytest.approx(0.0, abs=1e-6)


def test_sigmas_halve_at_four_times_the_widths(tmp_path):
    # the study predicts from variances that fall as the widths grow, a sigma half as large at four times; the
    # fingers are split anew at four times, and 30 samples drew 0.36 of the sigma for V_M, so the bounds hold a
    # factor of two either way off and leave the prediction on the safe side
    netlist = decks.load_netlist("MAJ3_X1", CASES)
    found = {scale: mismatch.draw("MAJ3_X1", netlist, scale.point(MAJ3_POINT), 30, 7, (CORNERS[0],),
                                  tmp_path / str(scale.comparator))["tt"]["001"]
             for scale in (Scale(1, 1), Scale(4, 4))}
    for key in ("sigma_vm", "sigma_node"):
        assert 0.25 < found[Scale(4, 4)][key] / found[Scale(1, 1)][key] < 0.62


def test_next_scale_takes_the_best_that_fits_when_none_reaches_the_target():
    figures = {"ss": {"a": {"mean": 100.0, "sigma_node": 40.0, "sigma_vm": 10.0}}}

    def small(scale):
        return scale.comparator <= 2

    found = mismatch.next_scale("MAJ3_X1", MAJ3_POINT, figures, Scale(1, 1), {Scale(1, 1)}, target=4.0,
                                fits=small)
    assert found == Scale(2, 2)
    assert mismatch.next_scale("MAJ3_X1", MAJ3_POINT, figures, Scale(1, 1), {Scale(1, 1)}, target=4.0,
                               fits=small, best=100 / math.sqrt(800 + 50) + 0.01) is None


def test_largest_cell_fits_between_two_taps():
    # taps 28 um apart, one site each, on 0.46 um sites
    assert mismatch.largest_sites() == 59


def test_cell_sites_of_the_case_cell_against_its_lef():
    netlist = decks.load_netlist("MAJ3_X1", CASES)
    sized = common.sizes("MAJ3_X1", MAJ3_POINT)
    assert mismatch.cell_sites(netlist, MAJ3_POINT) == 11
    assert mismatch.cell_sites(netlist, Scale(3, 1).point(MAJ3_POINT)) > 2 * 11
    assert sized == common.sizes("MAJ3_X1", MAJ3_POINT)
