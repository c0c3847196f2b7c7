import itertools
import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from merta import cells, frontplot, rules, spice
from merta.sizing import __main__ as cli
from merta.sizing import choice, common, corners, decks, report, study, sweep
from merta.sizing.common import Point, SizingError
from merta.spice import SpiceError

CASES = Path(__file__).parent / "cases" / "sizing"


# picks

def test_least_picks_the_smaller_in_either_order():
    assert cells.least({3: 120.0, 5: 80.0}) == (80.0, 5)
    assert cells.least({5: 80.0, 3: 120.0}) == (80.0, 5)


def test_least_of_nothing_fails():
    with pytest.raises(cells.CellError):
        cells.least({})


def test_largest_delays_in_either_order():
    first = cells.balance([(100.0, 50.0), (60.0, 90.0)])
    second = cells.balance([(60.0, 90.0), (100.0, 50.0)])
    for figures in (first, second):
        assert figures.tplh == 100.0
        assert figures.tphl == 90.0


def test_worst_arc_in_either_order():
    even = (100.0, 100.0)
    skewed = (150.0, 50.0)
    assert cells.balance([even, skewed]).worst_arc == 1
    assert cells.balance([skewed, even]).worst_arc == 0
    assert cells.balance([even, skewed]).arc_pct == pytest.approx(100.0)


def test_imbalance_on_known_numbers():
    assert cells.imbalance(100.0, 80.0) == pytest.approx(100.0 * 20.0 / 90.0)
    assert cells.imbalance(80.0, 100.0) == pytest.approx(100.0 * 20.0 / 90.0)
    assert cells.imbalance(42.0, 42.0) == 0.0
    cell = cells.balance([(120.0, 60.0), (80.0, 100.0)])
    assert cell.cell_pct == pytest.approx(100.0 * 20.0 / 110.0)
    assert cell.arc_pct == pytest.approx(100.0 * 60.0 / 90.0)


def test_imbalance_refuses_a_missing_delay():
    with pytest.raises(cells.CellError):
        cells.imbalance(0.0, 80.0)


def test_static_largest_and_mean_in_either_order():
    assert cells.static_figures({0: 5.0, 1: 245.0}) == {"static_max": 245.0, "static_mean": 125.0}
    assert cells.static_figures({1: 245.0, 0: 5.0}) == {"static_max": 245.0, "static_mean": 125.0}
    with pytest.raises(cells.CellError):
        cells.static_figures({})


def test_rank_prefers_cell_then_worst_arc():
    first = {"cell_pct": 3.2, "arc_pct": 60.0, "index": 0}
    second = {"cell_pct": 3.4, "arc_pct": 40.0, "index": 1}
    third = {"cell_pct": 7.0, "arc_pct": 10.0, "index": 2}
    assert sorted([third, first, second], key=sweep.rank_key) == [second, first, third]
    assert sorted([second, third, first], key=sweep.rank_key) == [second, first, third]


# delta v

def test_delta_v_signs_and_least():
    spec = cells.cell_spec("MAJ3_X1")
    levels = {vector: 0.9 for vector in spec.vectors()}
    levels[5] = 0.5
    levels[1] = 1.2
    figures = cells.delta_v(spec, 0.8, levels)
    assert figures[5] == pytest.approx(300.0)
    assert figures[1] == pytest.approx(400.0)
    assert figures[3] == pytest.approx(-100.0)
    assert cells.least(figures) == (pytest.approx(-100.0), 3)


@pytest.mark.parametrize("distance, passes", [(0.1001, True), (0.0999, False)])
def test_floor_just_either_side(distance, passes):
    spec = cells.cell_spec("MAJ3_X1")
    levels = {vector: (0.0 if vector in spec.true else 1.8) for vector in spec.vectors()}
    levels[spec.true[0]] = 0.9 - distance
    value, vector = cells.least(cells.delta_v(spec, 0.9, levels))
    assert vector == spec.true[0]
    assert common.meets_floor(value) is passes


def test_delta_v_needs_bearing_sets():
    with pytest.raises(cells.CellError):
        cells.delta_v(cells.cell_spec("INV_X1"), 0.9, {0: 1.8, 1: 0.0})


# arcs and sizes

def test_arcs_of_the_cells():
    assert len(cells.arcs(cells.cell_spec("MAJ3_X1"))) == 6
    gen2 = cells.arcs(cells.cell_spec("GEN2_X1"))
    assert [arc.pin for arc in gen2] == ["G1", "G1", "G1", "P1", "G0"]
    assert all(arc.positive for arc in gen2)
    inverter, = cells.arcs(cells.cell_spec("INV_X1"))
    assert not inverter.positive


def test_weight_two_device_splits_into_fingers():
    sized = common.sizes("GEN2_X1", Point(420, 1000, 150, 600, 420, 1400))
    assert sized["MNG1"] == (840, 150, 2)
    assert sized["MPO"] == (1400, 150, 2)
    assert sized["MND"] == (420, 600, 1)


def test_pfet_splits_at_the_drawn_finger_limit():
    limit = common.FINGER_LIMITS[common.PFET]
    assert common.device_size(common.PFET, limit, 150, "MP") == (limit, 150, 1)
    assert common.device_size(common.PFET, limit + rules.GRID_NM, 150, "MP")[2] == 2


def test_off_grid_length_fails():
    with pytest.raises(rules.RuleError):
        common.sizes("MAJ3_X1", Point(420, 1000, 152, 600, 420, 1000))


def test_narrow_device_fails():
    with pytest.raises(rules.RuleError):
        common.sizes("MAJ3_X1", Point(360, 1000, 150, 600, 420, 1000))


def test_point_from_sizes_refuses_a_mismatch():
    sized = common.sizes("MAJ3_X1", Point(420, 1000, 150, 600, 420, 1000))
    assert choice.point_from_sizes("MAJ3_X1", sized) == Point(420, 1000, 150, 600, 420, 1000)
    sized["MPB"] = (700, 150, 1)
    with pytest.raises(SizingError):
        choice.point_from_sizes("MAJ3_X1", sized)


@pytest.mark.parametrize("cell, point", [
    ("AND4_X1", Point(0, 850, 0, 1000, 420, 1200, 150, 150)),
    ("AND4_X1", Point(0, 420, 0, 3000, 650, 1800, 300, 150)),
    ("BUF_X2", Point(420, 840, 0, 0, 1100, 3200)),
    ("BUF_X2", Point(840, 1700, 0, 0, 1200, 2800)),
])
def test_point_from_sizes_round_trips_the_new_cells(cell, point):
    sized = common.sizes(cell, point)
    assert choice.point_from_sizes(cell, sized) == point
    assert common.sizes(cell, choice.point_from_sizes(cell, sized)) == sized


@pytest.mark.parametrize("cell, device, size", [
    ("AND4_X1", "MPD", (700, 150, 1)),
    ("AND4_X1", "MND", (420, 1000, 2)),
    ("AND4_X1", "MPO", (1200, 300, 2)),
    ("BUF_X2", "MPA", (840, 180, 1)),
    ("BUF_X2", "MNO", (1100, 150, 1)),
])
def test_point_from_sizes_refuses_the_new_cells_off_their_form(cell, device, size):
    point = {"AND4_X1": Point(0, 850, 0, 1000, 420, 1200, 150, 150), "BUF_X2": Point(420, 840, 0, 0, 1100, 3200)}
    sized = common.sizes(cell, point[cell])
    sized[device] = size
    with pytest.raises(SizingError):
        choice.point_from_sizes(cell, sized)


def test_and4_has_no_n_input():
    sized = common.sizes("AND4_X1", Point(0, 850, 0, 1000, 420, 1200, 150, 150))
    assert sorted(sized) == ["MND", "MNO", "MPA", "MPB", "MPC", "MPD", "MPO"]
    sized["MNA"] = (420, 150, 1)
    with pytest.raises(SizingError, match="devices"):
        choice.point_from_sizes("AND4_X1", sized)


def test_buffer_output_stage_is_twice_the_inverter():
    inverter = Point(0, 0, 0, 0, 550, 1600)
    assert common.BUFFER_DRIVE == 2
    for point in sweep.buffer_points(inverter):
        sized = common.sizes("BUF_X2", point)
        assert sized["MNO"][:2] == (2 * 550, 150)
        assert sized["MPO"][:2] == (2 * 1600, 150)
    assert {(point.wn, point.wp) for point in sweep.buffer_points(inverter)} == set(
        itertools.product(*sweep.BUFFER_GRID.values()))


@pytest.mark.parametrize("path, read", [(common.CHOICE, common.SIZED_CELLS), (common.APPLIED, common.APPLIED_CELLS)])
def test_buffer_output_stage_is_twice_the_inverter_in_the_choice(path, read):
    chosen = choice.read_choice(path, read)
    inverter = chosen["INV_X1"]
    buffer = chosen["BUF_X2"]
    assert buffer["MNO"][0] == 2 * inverter["MN"][0] and buffer["MNO"][1] == inverter["MN"][1]
    assert buffer["MPO"][0] == 2 * inverter["MP"][0] and buffer["MPO"][1] == inverter["MP"][1]


def test_grids_of_the_new_cells_stay_drawable():
    inverter = Point(0, 0, 0, 0, 550, 1600)
    for point in sweep.buffer_points(inverter):
        sized = common.sizes("BUF_X2", point)
        assert 420 <= sized["MNA"][0] <= 840 and 420 <= sized["MPA"][0] <= 1700
    for point in sweep.and4_points():
        sized = common.sizes("AND4_X1", point)
        for device in ("MPA", "MPB", "MPC", "MPD"):
            width, length, count = sized[device]
            assert 420 <= width <= 1000 and 150 <= length <= 500 and count == 1
        assert sized["MND"][0] == 420 and 150 <= sized["MND"][1] <= 3000
        assert 420 <= sized["MNO"][0] <= 650 and sized["MNO"][2] == 1
        assert 600 <= sized["MPO"][0] <= 2000 and sized["MPO"][2] <= 3


# AND4_X1 bounds and ranks

def and4_figures(**changes):
    least_dv = {corner.name: 300.0 for corner in common.SCREEN}
    static = {"tt": 60.0, "ss": 40.0}
    for name, value in changes.items():
        (static if name in static else least_dv)[name] = value
    return least_dv, static


@pytest.mark.parametrize("corner", ["sf_m40", "fs_100", "tt_25", "ss_100"])
def test_and4_floor_just_either_side_at_one_screen_corner(corner):
    assert not corners.within_bounds(*and4_figures(**{corner: 99.9}))
    assert corners.within_bounds(*and4_figures(**{corner: 100.0}))


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_and4_static_limit_just_either_side(corner):
    assert not corners.within_bounds(*and4_figures(**{corner: 101.0}))
    assert corners.within_bounds(*and4_figures(**{corner: 100.0}))


@pytest.mark.parametrize("drop, message", [("sf_m40", "no least Delta V at sf_m40"),
                                           ("ss", "no static current at ss")])
def test_and4_bounds_without_a_corner_fail(drop, message):
    least_dv, static = and4_figures()
    (static if drop in static else least_dv).pop(drop)
    with pytest.raises(SizingError, match=message):
        corners.within_bounds(least_dv, static)


def test_and4_rank_in_either_order():
    balanced = {"cell_pct": 0.3, "arc_pct": 2.2, "index": 0}
    worse_cell = {"cell_pct": 1.6, "arc_pct": 0.1, "index": 1}
    worse_arc = {"cell_pct": 0.1, "arc_pct": 4.9, "index": 2}
    expected = [balanced, worse_arc, worse_cell]
    assert sorted([worse_cell, worse_arc, balanced], key=sweep.rank_key) == expected
    assert sorted([balanced, worse_cell, worse_arc], key=sweep.rank_key) == expected


def test_buffer_rank_in_either_order():
    inverter = Point(0, 0, 0, 0, 550, 1600)
    narrow, wide, skewed = (common.buffer_point(420, 840, inverter), common.buffer_point(650, 1200, inverter),
                            common.buffer_point(420, 600, inverter))
    delays = {narrow: (100.0, 100.4), wide: (90.0, 90.0), skewed: (90.0, 110.0)}
    for order in ([narrow, wide, skewed], [skewed, wide, narrow]):
        ranked = sweep.width_ranked("BUF_X2", order, [[delays[point]] for point in order])
        # equal in whole percent, so the smaller width leads; the skewed point is 20 % off
        assert [entry["point"] for entry in ranked] == [narrow, wide, skewed]


# ngspice output

def test_parse_reads_values():
    text = "Circuit: x\np0_vm = 0.845213\nv(y) = 3.1e-01\np0_c1 = -1.2E-05\n"
    assert spice.parse(text, ["p0_vm", "p0_c1"]) == {"p0_vm": 0.845213, "p0_c1": -1.2e-05}


def test_parse_missing_value_fails():
    with pytest.raises(SpiceError, match="missing"):
        spice.parse("p0_vm = 0.845213\n", ["p0_vm", "p0_c1"])


@pytest.mark.parametrize("line", ["p0_vm = 0.84x5", "p0_vm = ", "p0_vm = nan", "p0_vm = 1.0 targ= 2"])
def test_parse_garbled_value_fails(line):
    with pytest.raises(SpiceError):
        spice.parse(line + "\n", ["p0_vm"])


def test_parse_repeated_value_fails():
    with pytest.raises(SpiceError, match="twice"):
        spice.parse("p0_vm = 0.8\np0_vm = 0.9\n", ["p0_vm"])


def test_error_on_stderr_fails():
    with pytest.raises(SpiceError):
        spice.check_output(f"{spice.COMPATIBILITY}\n{spice.END_MARK} = 1\n",
                           "Error: &q: no such variable.\n", 0, "deck.sp")


def test_missing_end_mark_fails():
    with pytest.raises(SpiceError, match="stopped"):
        spice.check_output(f"{spice.COMPATIBILITY}\np0_vm = 0.8\n", "", 0, "deck.sp")


def test_run_without_hsa_fails():
    with pytest.raises(SpiceError, match="hsa"):
        spice.check_output(f"Note: No compatibility mode selected!\n{spice.END_MARK} = 1\n", "", 0, "deck.sp")


def test_clean_output_passes():
    spice.check_output(f"Note: {spice.COMPATIBILITY}\np0_vm = 0.8\n{spice.END_MARK} = 1\n", "", 0, "deck.sp")


def test_netlist_reads_devices():
    netlist = decks.load_netlist("MAJ3_X1", CASES)
    assert netlist.ports == ("A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X")
    assert [d.instance for d in netlist.devices] == ["MPA", "MPB", "MNC", "MND", "MNO", "MPO"]
    assert choice.netlist_sizes(netlist)["MND"] == (420, 600, 1)


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(SizingError, match="no such netlist"):
        decks.load_netlist("INV_X1", tmp_path)
    (tmp_path / "INV_X1.spice").write_text(
        ".subckt INV_X1 A VGND VNB VPB VPWR Y\nRX Y A 10\n.ends\n")
    with pytest.raises(SizingError, match="cannot read line"):
        decks.load_netlist("INV_X1", tmp_path)


# subcircuit writer

def test_subcircuit_keeps_or_overrides_sizes():
    netlist = decks.load_netlist("INV_X1", CASES)
    text = spice.subcircuit(netlist, "INV_X1_probe", {"mp": {"W": "{wp}", "nf": 2, "l": 0.18}}, ("cmp",))
    assert text.splitlines() == [
        ".subckt INV_X1_probe A VGND VNB VPB VPWR Y cmp",
        "XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1",
        "XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.18 W={wp} nf=2 m=1",
        ".ends",
    ]


def test_fingered_device_is_written_as_parallel_fingers():
    assert decks.literal_values({"MPO": (1000, 150, 2), "MND": (420, 2000, 1)}) == {
        "MPO": {"W": "0.5", "L": "0.15", "nf": "1", "m": "2"},
        "MND": {"W": "0.42", "L": "2", "nf": "1", "m": "1"},
    }


def test_uneven_fingers_fail():
    with pytest.raises(SizingError, match="MPO: the width does not split"):
        decks.literal_values({"MPO": (1005, 150, 2)})


def test_each_point_has_its_own_subcircuit_with_sizes_written_out():
    netlist = decks.load_netlist("MAJ3_X1", CASES)
    inverter = decks.load_netlist("INV_X1", CASES)
    inverter_size = common.sizes("INV_X1", Point(0, 0, 0, 0, 550, 1600))
    points = [Point(420, 700, 1000, 2000, 420, 1000, 300), Point(420, 420, 500, 4000, 650, 600, 150)]
    for builder in (decks.levels_deck, decks.switching_deck, decks.delay_deck):
        deck, _ = builder(cells.cell_spec("MAJ3_X1"), netlist, inverter, inverter_size, points, common.CORNERS[0])
        assert "alterparam" not in deck and "{" not in deck
        mnd = [line for line in deck.splitlines() if line.startswith("XMND ")]
        assert [line.split()[6:8] for line in mnd] == [["L=2", "W=0.42"], ["L=4", "W=0.42"]]
        mpo = [line for line in deck.splitlines() if line.startswith("XMPO ")]
        assert [line.split()[6:] for line in mpo] == [["L=0.15", "W=0.5", "nf=1", "m=2"],
                                                    ["L=0.15", "W=0.6", "nf=1", "m=1"]]


@pytest.mark.parametrize("overrides, message", [
    ({"MNX": {"W": 0.5}}, "no device MNX"),
    ({"MN": {"AD": 0.1}}, "no AD parameter"),
])
def test_subcircuit_refuses_unknown_names(overrides, message):
    with pytest.raises(SpiceError, match=message):
        spice.subcircuit(decks.load_netlist("INV_X1", CASES), overrides=overrides)


# choice file and schematics

def test_rewrite_changes_only_sizes():
    text = (CASES / "GEN2_X1.sch").read_text()
    changed = choice.rewrite_schematic(text, {"MNG1": (1000, 180, 2), "MPP1": (850, 150, 1)})
    assert "name=MNG1\nW=1.00\nL=0.18\nnf=2\n" in changed
    assert "name=MPP1\nW=0.85\nL=0.15\nnf=1\n" in changed
    assert changed.replace("W=1.00\nL=0.18", "W=0.84\nL=0.15").replace("W=0.85", "W=1.0") == text


def test_rewrite_missing_instance_fails():
    with pytest.raises(SizingError, match="MPG0"):
        choice.rewrite_schematic((CASES / "GEN2_X1.sch").read_text(), {"MPG0": (850, 150, 1)})


def test_choice_round_trip(tmp_path):
    path = tmp_path / "choice.toml"
    chosen = {"INV_X1": Point(0, 0, 0, 0, 550, 1600), "MAJ3_X1": Point(420, 850, 180, 600, 420, 1000),
              "GEN2_X1": Point(500, 850, 180, 800, 420, 1000), "BUF_X2": Point(500, 1200, 0, 0, 1100, 3200),
              "AND4_X1": Point(0, 700, 0, 1500, 500, 1400, 200, 150)}
    choice.write_choice(chosen, path)
    read = choice.read_choice(path)
    assert read["MAJ3_X1"]["MNC"] == (420, 180, 1)
    assert read["BUF_X2"]["MPO"] == (3200, 150, 4)
    assert read["AND4_X1"]["MPC"] == (700, 200, 1)
    assert read["AND4_X1"]["MND"] == (420, 1500, 1)
    assert {cell: choice.point_from_sizes(cell, devices) for cell, devices in read.items()} == chosen


def test_missing_or_garbled_choice_fails(tmp_path):
    with pytest.raises(SizingError):
        choice.read_choice(tmp_path / "nothing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[MAJ3_X1]\nMNC = { W = 0.42, L = \n")
    with pytest.raises(SizingError):
        choice.read_choice(garbled)


# ngspice runs

def cmp_balance_deck(netlist, point, vector):
    """The comparator node where the pull-up and pull-down currents cancel, from a DC sweep of cmp."""
    spec = cells.cell_spec(netlist.cell)
    lines = decks.header(f"{netlist.cell} comparator balance", common.CORNERS[0],
                         [(netlist, common.sizes(netlist.cell, point), f"{netlist.cell}_probe", ("cmp",))])
    connections = dict(decks.supply_map(), X="x")
    for pin, value in spec.pins(vector).items():
        connections[pin] = "vdd" if value else "0"
    lines += [f"vpb vpb 0 {common.VDD}", f"vdd vdd 0 {common.VDD}", "vc c 0 0",
              decks.instance("probe", netlist, connections, f"{netlist.cell}_probe", ("c",))]
    body = ["dc vc 0 1.8 0.001", "let current = i(vc)", "meas dc balance when current=0",
            "echo \"cmp_balance = $&balance\""]
    return "\n".join(lines + spice.control(body) + [".end", ""])


def fingers_apart(netlist):
    """xschem's netlist with each fingered device written as single fingers in parallel, as it is drawn."""
    return re.sub(r"W=(\S+) nf=(\d+) m=1",
                  lambda found: f"W={float(found.group(1)) / int(found.group(2)):g} nf=1 m={found.group(2)}", netlist)


def literal_levels_deck(cell, corner):
    """The comparator node of every vector on the schematic netlist as xschem writes it, fingers split."""
    netlist = fingers_apart((common.NETLISTS / f"{cell}.spice").read_text())
    spec = cells.cell_spec(cell)
    lines = [f"{cell} levels from its own netlist", f".lib {spice.MODEL_LIBRARY} {corner.process}",
             f".temp {corner.temp:g}", netlist, "vdd vdd 0 1.8"]
    body = ["set num_threads=1", "op"]
    for vector in spec.vectors():
        nodes = {pin: "vdd" if value else "0" for pin, value in spec.pins(vector).items()}
        ports = [nodes.get(port, {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}.get(port, f"out{vector}"))
                 for port in decks.load_netlist(cell).ports]
        lines.append(f"x{vector} {' '.join(ports)} {cell}")
        body += [f"let q = v(x{vector}.cmp)", f"echo \"level{vector} = $&q\""]
    body.append(f"echo \"{spice.END_MARK} = 1\"")
    return "\n".join(lines + [".control"] + body + [".endc", ".end", ""]), spec


@pytest.mark.parametrize("cell", ["MAJ3_X1", "GEN2_X1"])
def test_levels_deck_matches_the_netlist_written_out_at_ss(tmp_path, monkeypatch, cell):
    monkeypatch.setattr(decks, "RUNS", tmp_path)
    corner = common.CORNERS[1]
    netlist = decks.load_netlist(cell)
    inverter = decks.load_netlist("INV_X1")
    point = choice.point_from_sizes(cell, choice.netlist_sizes(netlist))
    inverter_size = common.sizes("INV_X1", choice.point_from_sizes("INV_X1", choice.netlist_sizes(inverter)))
    spec = cells.cell_spec(cell)
    (levels,), = decks.run_batches([decks.Batch(decks.levels_deck, decks.read_levels, spec, netlist, inverter,
                                                inverter_size, [point], corner, "literal")])
    deck, spec = literal_levels_deck(cell, corner)
    values = spice.parse(spice.run(deck, tmp_path / "second", "second"), [f"level{v}" for v in spec.vectors()])
    for vector in spec.vectors():
        assert levels["cmp"][vector] == pytest.approx(values[f"level{vector}"], abs=1e-4)


def test_delta_v_against_current_balance(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "RUNS", tmp_path)
    netlist = decks.load_netlist("MAJ3_X1", CASES)
    inverter = decks.load_netlist("INV_X1", CASES)
    point = Point(420, 1000, 150, 600, 420, 1000)
    spec = cells.cell_spec("MAJ3_X1")
    inverter_size = common.sizes("INV_X1", Point(0, 0, 0, 0, 420, 1000))
    corner = common.CORNERS[0]
    levels, switching = decks.run_batches([
        decks.Batch(decks.levels_deck, decks.read_levels, spec, netlist, inverter, inverter_size, [point],
                    corner, "levels"),
        decks.Batch(decks.switching_deck, decks.read_switching, spec, netlist, inverter, inverter_size,
                    [point], corner, "switching"),
    ])
    smallest, vector = cells.least(cells.delta_v(spec, switching[0], levels[0]["cmp"]))

    output = spice.run(cmp_balance_deck(netlist, point, vector), tmp_path, "balance")
    level = spice.parse(output, ["cmp_balance"])["cmp_balance"]
    second = 1000.0 * (switching[0] - level if vector in spec.true else level - switching[0])
    assert abs(second) > 20.0
    assert smallest == pytest.approx(second, abs=3.0)


def test_device_without_model_bin_fails(tmp_path):
    deck = "\n".join(["narrow device"] + common.CORNERS[0].lines() + [
        "vd d 0 1.8",
        f"xm d d 0 0 {common.NFET} W=0.36 L=0.15 nf=1",
    ] + spice.control(["op", "let q = i(vd)", "echo \"q = $&q\""]) + [".end", ""])
    with pytest.raises(SpiceError):
        spice.run(deck, tmp_path, "narrow")


# cross-checks of the chosen sizes

CROSS_PORTS = ("A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X")
CROSS_ARC = ("C", {"A": 1, "B": 0})
FIGHT = {"A": 0, "B": 0, "C": 1}
PULL_DOWN = ("xmnc", "xmnd", "xmno")


def second_deck():
    """Arc C (A=1 B=0) into four INV_X1 loads, and a copy of the cell held at A=0 B=0 C=1."""
    ramp = 1e3 * 0.1 / 0.6
    lines = [
        "MAJ3_X1 arc C and static current, second deck",
        f".lib {spice.MODEL_LIBRARY} tt",
        ".temp 25",
        f".include {common.NETLISTS / 'MAJ3_X1.spice'}",
        f".include {common.NETLISTS / 'INV_X1.spice'}",
        "vdd vdd 0 1.8",
        f"vc c 0 pulse(0 1.8 0.2n {ramp:.3f}p {ramp:.3f}p 1.3n 4n)",
        "xarc vdd 0 c 0 0 vdd vdd x MAJ3_X1",
    ]
    lines += [f"xload{index} x 0 0 vdd vdd load{index} INV_X1" for index in range(4)]
    lines.append("xfight 0 0 vdd 0 0 vdd vdd xf MAJ3_X1")
    body = ["set num_threads=1", "op"]
    for device in PULL_DOWN:
        body += [f"let current = @m.xfight.{device}.msky130_fd_pr__nfet_01v8[id]",
                 f"echo \"{device}_id = $&current\""]
    body += ["tran 1p 3n 0 10p",
             "meas tran low find v(x) at=0.15n",
             "meas tran rise_delay trig v(c) val=0.9 rise=1 targ v(x) val=0.9 rise=1",
             "meas tran fall_delay trig v(c) val=0.9 fall=1 targ v(x) val=0.9 fall=1",
             "echo \"x_before = $&low\"",
             "echo \"output_rise = $&rise_delay\"",
             "echo \"output_fall = $&fall_delay\"",
             f"echo \"{spice.END_MARK} = 1\""]
    return "\n".join(lines + [".control"] + body + [".endc", ".end", ""])


@pytest.fixture(scope="module")
def maj3_runs(tmp_path_factory):
    """The report's delay and level decks for MAJ3_X1 at tt, and the second deck, run side by side."""
    folder = tmp_path_factory.mktemp("cross")
    netlist = decks.load_netlist("MAJ3_X1")
    inverter = decks.load_netlist("INV_X1")
    assert netlist.ports == CROSS_PORTS
    point = choice.point_from_sizes("MAJ3_X1", choice.netlist_sizes(netlist))
    inverter_size = common.sizes("INV_X1", choice.point_from_sizes("INV_X1", choice.netlist_sizes(inverter)))
    spec = cells.cell_spec("MAJ3_X1")
    corner = common.CORNERS[0]
    batches = [
        decks.Batch(decks.delay_deck, decks.read_delays, spec, netlist, inverter, inverter_size, [point],
                    corner, "cross_delay"),
        decks.Batch(decks.levels_deck, decks.read_levels, spec, netlist, inverter, inverter_size, [point],
                    corner, "cross_levels"),
    ]
    names = ["x_before", "output_rise", "output_fall"] + [f"{device}_id" for device in PULL_DOWN]
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(decks, "RUNS", folder)
        with ThreadPoolExecutor(max_workers=2) as pool:
            ours = pool.submit(decks.run_batches, batches)
            second = pool.submit(spice.run, second_deck(), folder / "second", "second")
            (delays,), (levels,) = ours.result()
            values = spice.parse(second.result(), names)
    return spec, delays, levels, values


def test_arc_delays_against_second_deck(maj3_runs):
    spec, delays, _, values = maj3_runs
    pin, side = CROSS_ARC
    number, = [n for n, arc in enumerate(cells.arcs(spec)) if arc.pin == pin and dict(arc.side) == side]
    rise, fall = delays[number]
    second_rise = 1e12 * values["output_rise"]
    second_fall = 1e12 * values["output_fall"]

    # a swap must be visible, so the two edges differ by far more than the tolerance
    assert values["x_before"] < 0.1
    assert abs(second_rise - second_fall) > 0.2 * second_fall
    assert rise == pytest.approx(second_rise, rel=0.03)
    assert fall == pytest.approx(second_fall, rel=0.03)
    assert rise != pytest.approx(second_fall, rel=0.03)


def test_static_current_against_device_currents(maj3_runs):
    spec, _, levels, values = maj3_runs
    vector, = [v for v in spec.vectors() if spec.pins(v) == FIGHT]
    currents = [values[f"{device}_id"] for device in PULL_DOWN]
    second = 1e6 * sum(currents)

    # a fight, not leakage
    assert all(current > 0 for current in currents)
    assert 20.0 < second < 2000.0
    assert levels["static"][vector] == pytest.approx(second, rel=0.03)


# screen corners

def test_screen_holds_the_fifteen_corners():
    expected = {(process, temp) for process in ("tt", "ff", "ss", "sf", "fs") for temp in (-40, 25, 100)}
    assert len(common.SCREEN) == 15
    assert {(corner.process, corner.temp) for corner in common.SCREEN} == expected
    assert len({corner.name for corner in common.SCREEN}) == 15
    assert all(corner.vdd == 1.8 for corner in common.SCREEN)
    assert [(c.process, c.temp) for c in common.CORNERS] == [("tt", 25), ("ss", 100)]


def screen_of(values):
    return {name: {"least_dv": value, "least_vector": "001"} for name, value in values}


@pytest.mark.parametrize("values, wrong", [
    ([("tt_25", 248.0), ("sf_m40", -292.0), ("ff_m40", -165.0)], ["sf_m40", "ff_m40"]),
    ([("ff_m40", -165.0), ("tt_25", 248.0), ("sf_m40", -292.0)], ["sf_m40", "ff_m40"]),
    ([("tt_25", 248.0), ("sf_m40", -100.0), ("ff_m40", -300.0)], ["ff_m40", "sf_m40"]),
    ([("ff_m40", -300.0), ("sf_m40", -100.0), ("tt_25", 248.0)], ["ff_m40", "sf_m40"]),
])
def test_wrong_corners_least_first_in_either_order(values, wrong):
    assert corners.wrong_corners(screen_of(values)) == wrong


def test_thin_corners_least_first_in_either_order():
    first = screen_of([("fs_100", 60.0), ("sf_m40", -5.0), ("tt_m40", 20.0), ("ss_25", 300.0)])
    second = screen_of([("tt_m40", 20.0), ("ss_25", 300.0), ("sf_m40", -5.0), ("fs_100", 60.0)])
    for screen in (first, second):
        assert corners.thin_corners(screen) == ["tt_m40", "fs_100"]


def test_equal_values_keep_the_screen_order():
    assert corners.wrong_corners(screen_of([("sf_100", -10.0), ("ff_m40", -10.0)])) == ["ff_m40", "sf_100"]


@pytest.mark.parametrize("value, wrong, thin", [
    (-0.001, True, False),
    (0.0, False, True),
    (99.999, False, True),
    (100.0, False, False),
])
def test_corner_limits_just_either_side(value, wrong, thin):
    screen = screen_of([("ff_m40", value), ("tt_25", 500.0)])
    assert corners.wrong_corners(screen) == (["ff_m40"] if wrong else [])
    assert corners.thin_corners(screen) == (["ff_m40"] if thin else [])


def test_unknown_screen_corner_fails():
    with pytest.raises(SizingError, match="ff_m55"):
        corners.wrong_corners(screen_of([("ff_m55", -10.0)]))


# broken inputs of report and apply

SUMMARY = CASES / "sweep.json"
STUDY = CASES / "study.json"
GEN3_STUDY = CASES / "gen3.json"
MISMATCH_STUDY = CASES / "mismatch.json"
ORIGINAL_REPORT = "# Sizing\n\nthe report as it stood\n"


@pytest.fixture
def inputs(tmp_path, monkeypatch):
    """Copies of every input of report and apply, and a report that must survive a failure."""
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / "sweep.json").write_text(SUMMARY.read_text())
    (runs / "study.json").write_text(STUDY.read_text())
    (runs / "gen3.json").write_text(GEN3_STUDY.read_text())
    (runs / "mismatch.json").write_text(MISMATCH_STUDY.read_text())
    choice_path = tmp_path / "study_choice.toml"
    choice_path.write_text(common.APPLIED.read_text())
    schematics = tmp_path / "xschem"
    schematics.mkdir()
    for cell in common.APPLIED_CELLS:
        (schematics / f"{cell}.sch").write_text((common.SCHEMATICS / f"{cell}.sch").read_text())
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    for cell in common.APPLIED_CELLS:
        (netlists / f"{cell}.spice").write_text((common.NETLISTS / f"{cell}.spice").read_text())
    report_path = tmp_path / "sizing.md"
    report_path.write_text(ORIGINAL_REPORT)
    monkeypatch.setattr(report, "RUNS", runs)
    for module in (choice, report):
        monkeypatch.setattr(module, "APPLIED", choice_path)
    monkeypatch.setattr(choice, "SCHEMATICS", schematics)
    for module in (report, cli):
        monkeypatch.setattr(module, "REPORT", report_path)

    # a run that got past the input checks would start ngspice, which these tests must never reach
    def no_simulation(*arguments, **options):
        raise AssertionError("a broken input reached the simulation")
    monkeypatch.setattr(decks, "run_batches", no_simulation)
    monkeypatch.setattr(report, "measure_delta_weights", no_simulation)
    return {"summary": runs / "sweep.json", "study": runs / "study.json", "gen3": runs / "gen3.json",
            "mismatch": runs / "mismatch.json", "choice": choice_path,
            "schematics": schematics, "netlists": netlists, "report": report_path}


def report_fails(inputs, capsys, *messages):
    status = cli.main(["report", "--netlists", str(inputs["netlists"])])
    error = capsys.readouterr().err
    assert status == 1
    assert error.startswith("sizing: ")
    assert "Traceback" not in error
    for message in messages:
        assert message in error
    assert inputs["report"].read_text() == ORIGINAL_REPORT
    return error


def test_empty_sweep_summary_fails(inputs, capsys):
    inputs["summary"].write_text("")
    report_fails(inputs, capsys, str(inputs["summary"]), "empty")


@pytest.mark.parametrize("share", [0.5, 0.97])
def test_cut_sweep_summary_fails(inputs, capsys, share):
    text = SUMMARY.read_text()
    inputs["summary"].write_text(text[:int(share * len(text))])
    report_fails(inputs, capsys, str(inputs["summary"]), "not valid JSON")


def test_sweep_summary_that_is_not_text_fails(inputs, capsys):
    inputs["summary"].write_bytes(b"{\"cells\": \xff\xfe}")
    report_fails(inputs, capsys, str(inputs["summary"]), "not UTF-8")


def test_missing_sweep_summary_fails(inputs, capsys):
    inputs["summary"].unlink()
    report_fails(inputs, capsys, str(inputs["summary"]), "no such sweep summary")


def drop(data, place):
    *path, last = place
    for key in path:
        data = data[key]
    del data[last]


@pytest.mark.parametrize("place, message", [
    (("cpu_seconds",), "the top level has no cpu_seconds"),
    (("cells", "GEN2_X1"), "cells has no GEN2_X1"),
    (("cells", "MAJ3_X1", "widest"), "cells.MAJ3_X1 has no widest"),
    (("cells", "MAJ3_X1", "least_arc", "worst_arc"), "cells.MAJ3_X1.least_arc has no worst_arc"),
    (("cells", "INV_X1", "candidates", 1, "point", "wop"), "cells.INV_X1.candidates[1].point has no wop"),
    (("cells", "GEN2_X1", "candidates", 0, "least_dv", "ss"),
     "cells.GEN2_X1.candidates[0].least_dv has no ss"),
    (("cells", "BUF_X2"), "cells has no BUF_X2"),
    (("cells", "BUF_X2", "cpu_seconds"), "cells.BUF_X2 has no cpu_seconds"),
    (("cells", "AND4_X1", "best"), "cells.AND4_X1 has no best"),
    (("cells", "AND4_X1", "candidates", 0, "least_dv", "sf_m40"),
     "cells.AND4_X1.candidates[0].least_dv has no sf_m40"),
    (("cells", "AND4_X1", "candidates", 1, "static_max", "ss"),
     "cells.AND4_X1.candidates[1].static_max has no ss"),
])
def test_sweep_summary_with_a_missing_key_fails(inputs, capsys, place, message):
    data = json.loads(SUMMARY.read_text())
    drop(data, place)
    inputs["summary"].write_text(json.dumps(data))
    report_fails(inputs, capsys, str(inputs["summary"]), message)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["cells"]["MAJ3_X1"].update(points="many"), "cells.MAJ3_X1.points is not a whole number"),
    (lambda data: data.update(wall_seconds=float("nan")), "wall_seconds is not a number"),
    (lambda data: data["cells"]["GEN2_X1"].update(windows=[]), "cells.GEN2_X1.windows is not a list with items"),
    (lambda data: data["cells"]["GEN2_X1"]["widest"].update(delta=0.5), "widest.delta is in no row"),
    (lambda data: data["cells"].update(FOO_X1={}), "cells.FOO_X1 is not a cell that the sweep sizes"),
    (lambda data: data.clear() or data.update(cells=[]), "cells is not an object"),
])
def test_garbled_sweep_summary_fails(inputs, capsys, change, message):
    data = json.loads(SUMMARY.read_text())
    change(data)
    inputs["summary"].write_text(json.dumps(data))
    report_fails(inputs, capsys, str(inputs["summary"]), message)


@pytest.mark.parametrize("text, message", [
    ("", "choice file is empty"),
    ("[MAJ3_X1]\nMNC = { W = 0.42, L = \n", "Invalid"),
    ("[INV_X1]\nMN = { W = 0.55, L = 0.15, nf = 1 }\n", "no table for MAJ3_X1, GEN2_X1"),
])
def test_garbled_choice_fails_the_report(inputs, capsys, text, message):
    inputs["choice"].write_text(text)
    report_fails(inputs, capsys, str(inputs["choice"]), message)


def test_cut_choice_fails_the_report(inputs, capsys):
    text = inputs["choice"].read_text()
    inputs["choice"].write_text(text[:text.index("MNO = ", text.index("[GEN2_X1]"))])
    report_fails(inputs, capsys, str(inputs["choice"]), "GEN2_X1: devices")


@pytest.mark.parametrize("old, new, message", [
    ("W = 0.55,", "W = inf,", "MN W = inf is not a positive length"),
    ("W = 0.55,", "W = \"wide\",", "MN W = 'wide' is not a positive length"),
    ("W = 0.55,", "W = 0.5505,", "not a whole number of nanometres"),
    ("nf = 1 }", "nf = 0 }", "has nf = 0"),
    ("MN = { W = 0.55, L = 0.15, nf = 1 }", "MN = 0.55", "MN must give exactly W, L and nf"),
    ("[GEN2_X1]", "[GEN2_X1]\nMPX = { W = 0.85, L = 0.15, nf = 1 }", "GEN2_X1: devices"),
    ("[GEN2_X1]", "[GEN4_X1]\n\n[GEN2_X1]", "GEN4_X1 is not a cell that merta.sizing sizes"),
])
def test_choice_with_a_bad_value_fails(inputs, old, new, message):
    text = inputs["choice"].read_text()
    assert old in text
    inputs["choice"].write_text(text.replace(old, new, 1))
    with pytest.raises(SizingError, match=re.escape(message)):
        choice.read_choice(inputs["choice"], common.APPLIED_CELLS)


def test_sweep_choice_refuses_gen3(inputs):
    with pytest.raises(SizingError, match="GEN3_X1 is not a cell that the sweep sizes"):
        choice.read_choice(inputs["choice"])


def without_table(text, cell):
    start = text.index(f"[{cell}]")
    end = text.find("\n[", start)
    return text[:start] + (text[end + 1:] if end >= 0 else "")


def with_device(text, cell, device, line):
    """The choice with one device line of one cell's table replaced, or dropped when line is empty."""
    start = text.index(f"[{cell}]")
    end = text.find("\n[", start)
    end = len(text) if end < 0 else end
    table_text, count = re.subn(rf"^{device} = .*$\n?", line + "\n" if line else "", text[start:end], flags=re.M)
    assert count == 1
    return text[:start] + table_text + text[end:]


@pytest.mark.parametrize("cell", ["BUF_X2", "AND4_X1", "GEN3_X1"])
def test_choice_without_a_new_cell_fails(inputs, capsys, cell):
    inputs["choice"].write_text(without_table(inputs["choice"].read_text(), cell))
    with pytest.raises(SizingError, match=f"no table for {cell}"):
        choice.read_choice(inputs["choice"], common.APPLIED_CELLS)
    report_fails(inputs, capsys, str(inputs["choice"]), f"no table for {cell}")


@pytest.mark.parametrize("cell, device, line, message", [
    ("BUF_X2", "MNA", "", "BUF_X2: devices"),
    ("BUF_X2", "MNA", "MNA = { W = 0.5, L = }", "Invalid"),
    ("BUF_X2", "MPA", "MPA = { W = 0.84, L = 0.18, nf = 1 }", "not a point of the sweep's form"),
    ("BUF_X2", "MPO", "MPO = { W = 3, L = 0.15, nf = 4 }", "not 2 times INV_X1's MN and MP"),
    ("BUF_X2", "MNO", "MNO = { W = 1.2, L = 0.15, nf = 2 }", "not 2 times INV_X1's MN and MP"),
    ("AND4_X1", "MPB", "MPB = { W = 0.55, L = 0.15, nf = 1 }", "not a point of the sweep's form"),
    ("AND4_X1", "MND", "MND = { W = 0.42, L = 1, nf = 0 }", "has nf = 0"),
    ("AND4_X1", "MND", "MND = { W = \"wide\", L = 1, nf = 1 }", "MND W = 'wide' is not a positive length"),
    ("AND4_X1", "MND", "MND = { W = 0.42, L = 1, nf = 1 }\nMNA = { W = 0.42, L = 0.15, nf = 1 }",
     "AND4_X1: devices"),
    ("AND4_X1", "MPO", "", "AND4_X1: devices"),
])
def test_garbled_new_cell_in_the_choice_fails(inputs, cell, device, line, message):
    inputs["choice"].write_text(with_device(inputs["choice"].read_text(), cell, device, line))
    with pytest.raises(SizingError, match=re.escape(message)):
        choice.read_choice(inputs["choice"], common.APPLIED_CELLS)


@pytest.mark.parametrize("content, message", [
    (b"", "netlist is empty"),
    (None, "has no .ends"),
    (b".subckt MAJ3_X1 A B C VGND VNB VPB VPWR X\n\xff\xfe\n", "not UTF-8"),
])
def test_broken_netlist_fails_the_report(inputs, capsys, content, message):
    path = inputs["netlists"] / "MAJ3_X1.spice"
    if content is None:
        content = ("\n".join(path.read_text().splitlines()[:5]) + "\n").encode()
    path.write_bytes(content)
    report_fails(inputs, capsys, str(path), message)


def test_netlist_of_other_sizes_fails_the_report(inputs, capsys):
    (inputs["netlists"] / "MAJ3_X1.spice").write_text((CASES / "MAJ3_X1.spice").read_text())
    report_fails(inputs, capsys, "MAJ3_X1.spice: sizes differ")


def changed_choice(inputs):
    """The choice with MAJ3_X1's pFETs at a width that no choice has held, so that apply has a schematic to rewrite."""
    text = inputs["choice"].read_text()
    start = text.index("[MAJ3_X1]")
    end = text.index("\n[", start)
    table_text, count = re.subn(r"^(MP[AB] = \{ W = )[0-9.]+(, L = [0-9.]+, nf = )[0-9]+", r"\g<1>0.55\g<2>1",
                                text[start:end], flags=re.M)
    assert count == 2
    inputs["choice"].write_text(text[:start] + table_text + text[end:])


def apply_fails(inputs, capsys, *messages):
    before = {path.name: path.read_bytes() for path in inputs["schematics"].iterdir()}
    status = cli.main(["apply"])
    error = capsys.readouterr().err
    assert status == 1
    assert "Traceback" not in error
    for message in messages:
        assert message in error
    assert {path.name: path.read_bytes() for path in inputs["schematics"].iterdir()} == before


def test_apply_rewrites_the_copies(inputs, capsys):
    changed_choice(inputs)
    assert cli.main(["apply"]) == 0
    assert "rewrote" in capsys.readouterr().out
    assert "name=MPA\nW=0.55\n" in (inputs["schematics"] / "MAJ3_X1.sch").read_text()


def test_garbled_choice_fails_apply(inputs, capsys):
    inputs["choice"].write_text("[MAJ3_X1]\nMNC = { W = 0.42, L = \n")
    apply_fails(inputs, capsys, str(inputs["choice"]))


@pytest.mark.parametrize("cut", ["empty", "half", "missing"])
def test_broken_schematic_fails_apply_and_writes_nothing(inputs, capsys, cut):
    changed_choice(inputs)
    path = inputs["schematics"] / "GEN2_X1.sch"
    text = path.read_text()
    if cut == "missing":
        path.unlink()
    else:
        path.write_text("" if cut == "empty" else text[:text.index("name=MND") + 20])
    message = {"empty": "schematic is empty", "half": "unterminated attribute block",
               "missing": "no such schematic"}[cut]
    apply_fails(inputs, capsys, str(path), message)


def fake_figures(screen):
    """Figures as chosen_figures gives them, for rendering without ngspice."""
    found = {}
    figures = {}
    for cell in common.APPLIED_CELLS:
        netlist = decks.load_netlist(cell)
        found[cell] = choice.point_from_sizes(cell, choice.netlist_sizes(netlist))
        spec = cells.cell_spec(cell)
        entry = {"tplh": 100.0, "tphl": 90.0, "cell_pct": 10.5, "arc_pct": 20.0, "worst_arc": "A",
                 "delays": [[100.0, 90.0] for _ in cells.arcs(spec)], "delta_weight": 0.5,
                 "corners": {corner.name: {"static_max": 1.0, "static_mean": 0.5, "least_dv": 300.0,
                                           "least_vector": "001", "vm": 0.9} for corner in common.CORNERS}}
        if spec.comparator:
            entry["screen"] = screen
        if cell in common.KIT_COMPARED:
            name = "two sky130_fd_sc_hd__a21o_1 in series" if cell == "GEN3_X1" else cells.kit_twin(cell)
            entry["kit"] = {"name": name, "delays": [[80.0, 70.0] for _ in cells.arcs(spec)]}
        figures[cell] = entry
    return found, figures


@pytest.mark.parametrize("rule, said", [("limit", True), ("kit", False)])
def test_a_choice_slower_than_the_kit_is_reported(tmp_path, rule, said):
    studied = report.read_study(STUDY)
    record = studied["cells"]["GEN2_X1"]
    record["rule"] = rule
    plots = {cell: report.write_front(cell, studied["cells"][cell], tmp_path).name for cell in common.STUDIED}
    text = "\n".join(report.render_study(studied, plots))
    assert ("No admissible point within 100 uA is as fast as sky130_fd_sc_hd__a21o_1" in text) == said
    screen = {corner.name: {"least_dv": 250.0, "least_vector": "011"} for corner in common.SCREEN}
    rendered = report.render_report(report.read_summary(SUMMARY), *fake_figures(screen), (), studied["cells"])
    slower = f"- GEN2_X1 has a worst delay of {max(record['final']['tplh'], record['final']['tphl']):.1f} ps at tt, " \
             f"slower than sky130_fd_sc_hd__a21o_1 ({record['kit']['delay']:.1f} ps in the same bench)"
    assert (slower in rendered) == said


def test_checked_summary_renders_with_the_screen_table():
    screen = {corner.name: {"least_dv": 250.0, "least_vector": "011"} for corner in common.SCREEN}
    screen["sf_m40"] = {"least_dv": -292.4, "least_vector": "001"}
    screen["ff_m40"] = {"least_dv": -164.5, "least_vector": "001"}
    screen["fs_100"] = {"least_dv": 60.2, "least_vector": "101"}
    text = report.render_report(report.read_summary(SUMMARY), *fake_figures(screen))
    assert text.startswith("<!-- generated by make sizing")
    assert text.count("| process | -40 C | 25 C | 100 C |") == len(common.LAYOUT)
    assert "| sf | -292 (001) | 250 (011) | 250 (011) |" in text
    assert "| ff | -164 (001) | 250 (011) | 250 (011) |" in text
    assert "do at sf -40 C (-292 mV) and ff -40 C (-164 mV)." in text
    assert "under 100 mV at fs 100 C (60 mV)." in text


# screen figure against a second deck

SCREEN_CORNER = "tt_m40"
# bearing vectors of MAJ3_X1 as A/B/C, with the node level that decides each one rightly
MAJ3_TRUE = ("011", "101", "110")
MAJ3_FALSE = ("001", "010", "100")


def open_cell_deck(corner, cell="MAJ3_X1", labels=MAJ3_TRUE + MAJ3_FALSE):
    """Every bearing vector of a ratio cell with its comparator node forced and swept, written out by hand.

    The node settles where the forcing source carries no current, and V_M is where the
    output equals the forced node. The sweep starts below 0 V because a node with every
    pull-up off settles within millivolts of ground.
    """
    netlist = fingers_apart((common.NETLISTS / f"{cell}.spice").read_text())
    ports = " ".join(netlist_ports(netlist, cell))
    opened = netlist.replace(f".subckt {cell} {ports}", f".subckt {cell}_open {ports} cmp")
    assert opened != netlist
    lines = [f"{cell} comparator node by current balance, second deck",
             f".lib {spice.MODEL_LIBRARY} {corner.process}", f".temp {corner.temp:g}",
             opened, "vdd vdd 0 1.8"]
    body = ["set num_threads=1"]
    for label in labels:
        inputs = " ".join("vdd" if bit == "1" else "0" for bit in label)
        lines += [f"x{label} {inputs} 0 0 vdd vdd out{label} node{label} {cell}_open",
                  f"vn{label} node{label} 0 0"]
        body += [f"dc vn{label} -0.1 1.9 0.001",
                 f"let current = i(vn{label})",
                 f"let gap = v(out{label}) - v(node{label})",
                 "meas dc level when current=0",
                 "meas dc middle when gap=0",
                 f"echo \"level{label} = $&level\"",
                 f"echo \"middle{label} = $&middle\""]
    body.append(f"echo \"{spice.END_MARK} = 1\"")
    return "\n".join(lines + [".control"] + body + [".endc", ".end", ""])


def netlist_ports(netlist, cell):
    line, = [line for line in netlist.splitlines() if line.startswith(f".subckt {cell} ")]
    return line.split()[2:]


def product_screen(cell, corner):
    """The product's least Delta V screen of the cell's netlist at one corner."""
    netlist = decks.load_netlist(cell)
    inverter = decks.load_netlist("INV_X1")
    point = choice.point_from_sizes(cell, choice.netlist_sizes(netlist))
    inverter_size = common.sizes("INV_X1", choice.point_from_sizes("INV_X1", choice.netlist_sizes(inverter)))
    return corners.screen_figures(cell, netlist, inverter, inverter_size, point, [corner])


def test_screen_least_delta_v_against_second_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "RUNS", tmp_path)
    corner, = [c for c in common.SCREEN if c.name == SCREEN_CORNER]
    screen = product_screen("MAJ3_X1", corner)

    labels = MAJ3_TRUE + MAJ3_FALSE
    names = [f"{kind}{label}" for label in labels for kind in ("level", "middle")]
    values = spice.parse(spice.run(open_cell_deck(corner), tmp_path / "second", "second"), names)
    middles = [values[f"middle{label}"] for label in labels]
    assert max(middles) - min(middles) < 0.002
    switching = sum(middles) / len(middles)
    second = {label: 1000.0 * (switching - values[f"level{label}"]) for label in MAJ3_TRUE}
    second.update({label: 1000.0 * (values[f"level{label}"] - switching) for label in MAJ3_FALSE})
    vector = min(second, key=second.get)

    # far enough from zero that a swapped sense or a factor of 2 lies well outside the tolerance
    assert abs(second[vector]) > 50.0
    assert screen[SCREEN_CORNER]["least_vector"] == vector
    assert screen[SCREEN_CORNER]["least_dv"] == pytest.approx(second[vector], abs=3.0)


# AND4_X1 screen figure against a second deck

AND4_CORNER = "sf_m40"
# bearing vectors of AND4_X1 as A/B/C/D
AND4_TRUE = ("1111",)
AND4_FALSE = ("0111", "1011", "1101", "1110")


def reported_and4_screen(corner):
    """Least Delta V and vector of AND4_X1 at one screen corner, as reports/sizing.md gives them."""
    text = common.REPORT.read_text()
    section = text[text.index("## Chosen sizes"):text.index("## Candidates")]
    section = section[section.index("### AND4_X1"):]
    row = next(line for line in section.splitlines() if line.startswith(f"| {corner.process} |"))
    column = 1 + common.TEMPERATURES.index(corner.temp)
    found = re.fullmatch(r"(-?\d+) \((\d{4})\)", row.strip("|").split("|")[column].strip())
    assert found, row
    return float(found.group(1)), found.group(2)


def test_and4_screen_least_delta_v_against_second_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "RUNS", tmp_path)
    corner, = [c for c in common.SCREEN if c.name == AND4_CORNER]
    screen = product_screen("AND4_X1", corner)[AND4_CORNER]

    labels = AND4_TRUE + AND4_FALSE
    names = [f"{kind}{label}" for label in labels for kind in ("level", "middle")]
    deck = open_cell_deck(corner, "AND4_X1", AND4_TRUE + AND4_FALSE)
    values = spice.parse(spice.run(deck, tmp_path / "second", "second"), names)
    middles = [values[f"middle{label}"] for label in labels]
    assert max(middles) - min(middles) < 0.002
    switching = sum(middles) / len(middles)
    second = {label: 1000.0 * (switching - values[f"level{label}"]) for label in AND4_TRUE}
    second.update({label: 1000.0 * (values[f"level{label}"] - switching) for label in AND4_FALSE})

    # the four false vectors are alike, so any of them may be the least
    assert min(second.values()) > 50.0
    assert screen["least_vector"] in labels
    assert screen["least_dv"] == pytest.approx(second[screen["least_vector"]], abs=3.0)
    assert screen["least_dv"] == pytest.approx(min(second.values()), abs=3.0)
    reported, vector = reported_and4_screen(corner)
    assert vector in labels
    assert reported == pytest.approx(min(second.values()), abs=3.0)


@pytest.mark.parametrize("processes, line", [
    (None, "The sweep took 2.0 CPU-minutes of ngspice (1.0 minutes of wall time)."),
    (3, "The sweep took 2.0 CPU-minutes of ngspice (1.0 minutes of wall time, at most 3 single-threaded "
        "ngspice processes at a time)."),
])
def test_run_line_names_the_process_count_only_when_known(tmp_path, processes, line):
    data = json.loads(SUMMARY.read_text())
    if processes is not None:
        data["processes"] = processes
    path = tmp_path / "sweep.json"
    path.write_text(json.dumps(data))
    screen = {corner.name: {"least_dv": 250.0, "least_vector": "011"} for corner in common.SCREEN}
    text = report.render_report(report.read_summary(path), *fake_figures(screen))
    assert text.endswith(line + "\n")


@pytest.mark.parametrize("processes", [0, "four", 2.5])
def test_bad_process_count_fails(tmp_path, processes):
    data = json.loads(SUMMARY.read_text())
    data["processes"] = processes
    path = tmp_path / "sweep.json"
    path.write_text(json.dumps(data))
    with pytest.raises(SizingError, match="processes"):
        report.read_summary(path)


def test_report_is_replaced_whole_or_not_at_all(inputs, monkeypatch):
    screen = {corner.name: {"least_dv": 250.0, "least_vector": "011"} for corner in common.SCREEN}
    monkeypatch.setattr(report, "chosen_figures", lambda netlists, choice=None: fake_figures(screen))
    report_path = inputs["report"]

    def refuse(source, target):
        raise OSError(28, "No space left on device")
    with monkeypatch.context() as patch:
        patch.setattr(report.os, "replace", refuse)
        with pytest.raises(SizingError, match="No space left"):
            report.write_report(inputs["netlists"])
    assert report_path.read_text() == ORIGINAL_REPORT
    assert sorted(path.name for path in report_path.parent.glob("sizing.md*")) == ["sizing.md"]

    text = report.write_report(inputs["netlists"])
    assert report_path.read_text() == text
    assert "| tt | 250 (011) | 250 (011) | 250 (011) |" in text
    assert sorted(path.name for path in report_path.parent.glob("sizing.md*")) == ["sizing.md"]


# long-channel study: choice and front

def study_entry(static_max, delay, cell_pct=5.0, dv_tt=200.0, dv_ss=200.0, **point):
    return {"point": dict({"wn": 420, "wp": 420, "ln": 1000, "ld": 2000, "won": 420, "wop": 600}, **point),
            "static_max": static_max, "static_mean": 20.0, "delay": delay, "cell_pct": cell_pct,
            "arc_pct": 50.0, "worst_arc": "A", "least_dv": {"tt": dv_tt, "ss": dv_ss}}


def test_choice_picks_the_least_current_in_either_order():
    low = study_entry(40.0, 300.0)
    high = study_entry(90.0, 200.0)
    assert study.choose_least_current([low, high], 320.0) is low
    assert study.choose_least_current([high, low], 320.0) is low


def test_equal_currents_go_to_the_faster_in_either_order():
    slow = study_entry(40.0, 300.0)
    fast = study_entry(40.0, 250.0)
    assert study.choose_least_current([slow, fast], 320.0) is fast
    assert study.choose_least_current([fast, slow], 320.0) is fast


@pytest.mark.parametrize("change", [
    {"delay": 320.1}, {"dv_tt": 99.9}, {"dv_ss": 99.9}, {"cell_pct": 15.01},
])
def test_a_point_just_past_a_bound_is_refused(change):
    figures = dict({"delay": 320.0, "dv_tt": 100.0, "dv_ss": 100.0, "cell_pct": 15.0})
    on_bound = study_entry(10.0, **figures)
    figures.update(change)
    past = study_entry(5.0, **figures)
    fallback = study_entry(80.0, 100.0)
    assert study.choose_least_current([past, on_bound, fallback], 320.0) is on_bound
    assert study.choose_least_current([past], 320.0) is None


def test_front_keeps_only_points_that_nothing_beats():
    entries = [study_entry(50.0, 300.0), study_entry(80.0, 200.0), study_entry(90.0, 250.0),
               study_entry(30.0, 400.0), study_entry(10.0, 100.0, cell_pct=20.0)]
    front = study.pareto_front(entries)
    assert [(entry["delay"], entry["static_max"]) for entry in front] == [(200.0, 80.0), (300.0, 50.0),
                                                                           (400.0, 30.0)]
    assert study.pareto_front(list(reversed(entries))) == front


@pytest.mark.parametrize("entries, message", [
    ([], "no points"),
    ("front", "no points"),
    ([{"static_max": 4.0}], "lacks a figure"),
    ([study_entry(float("nan"), 200.0)], "where a number belongs"),
    ([study_entry("40", 200.0)], "where a number belongs"),
    ([study_entry(40.0, 0.0)], "not above 0"),
    ([study_entry(40.0, 200.0, cell_pct=30.0)], "no point keeps"),
])
def test_empty_or_garbled_front_fails(entries, message):
    with pytest.raises(SizingError, match=message):
        study.pareto_front(entries)


@pytest.mark.parametrize("bound", [0.0, float("inf"), None, "320"])
def test_bad_delay_bound_fails(bound):
    with pytest.raises(SizingError, match="delay bound"):
        study.choose_least_current([study_entry(40.0, 200.0)], bound)


def test_kit_rule_stands_within_the_static_limit():
    slow = study_entry(30.0, 400.0)
    kit_pick = study_entry(90.0, 300.0)
    assert study.choose([slow, kit_pick], 320.0) == (kit_pick, "kit")
    assert study.choose([kit_pick, slow], 320.0) == (kit_pick, "kit")


def test_fastest_within_the_limit_when_the_kit_pick_is_over_it_in_either_order():
    over = study_entry(245.0, 180.0)
    slow = study_entry(70.0, 390.0)
    faster = study_entry(95.0, 290.0)
    assert study.choose([over, slow, faster], 190.0) == (faster, "limit")
    assert study.choose([faster, slow, over], 190.0) == (faster, "limit")


def test_equal_delays_within_the_limit_go_to_the_lesser_current_in_either_order():
    high = study_entry(72.7, 388.0)
    low = study_entry(70.9, 388.0)
    assert study.choose([high, low], 190.0) == (low, "limit")
    assert study.choose([low, high], 190.0) == (low, "limit")


def test_a_point_just_past_the_static_limit_is_not_taken_by_the_limit_rule():
    on_limit = study_entry(100.0, 400.0)
    past = study_entry(100.01, 300.0)
    assert study.choose([past, on_limit], 190.0) == (on_limit, "limit")
    assert study.choose([on_limit, past], 190.0) == (on_limit, "limit")
    assert study.choose([past], 320.0) == (past, "kit")
    assert study.choose([past], 190.0) == (None, None)


def test_limit_rule_keeps_the_admissible_bounds():
    unbalanced = study_entry(50.0, 250.0, cell_pct=15.01)
    thin = study_entry(50.0, 250.0, dv_ss=99.9)
    kept = study_entry(60.0, 380.0)
    assert study.choose([unbalanced, thin, kept], 190.0) == (kept, "limit")


@pytest.mark.parametrize("limit", [0.0, -1.0, float("nan"), None, "100", True])
def test_bad_static_limit_fails(limit):
    with pytest.raises(SizingError, match="static limit"):
        study.choose([study_entry(40.0, 200.0)], 320.0, limit)


def test_study_point_lengths_reach_the_devices():
    point = Point(420, 700, 1000, 4000, 650, 1000, 300, 500)
    sized = common.sizes("MAJ3_X1", point)
    assert sized["MPA"] == (700, 300, 1) and sized["MPB"] == (700, 300, 1)
    assert sized["MNC"] == (420, 1000, 1)
    assert sized["MND"] == (420, 4000, 1)
    assert sized["MNO"] == (650, 500, 1) and sized["MPO"] == (1000, 500, 2)
    assert choice.point_from_sizes("MAJ3_X1", sized) == point
    assert report.knob_text("MAJ3_X1", point) == ("W_n 0.42, W_p 0.7, L_p 0.3, L_n 1, L_d 4, out n 0.65, "
                                                  "out p 1, out L 0.5")
    assert "L_p" not in report.knob_text("MAJ3_X1", Point(420, 700, 1000, 4000, 650, 1000))


# front plot

def test_front_plot_marks_the_points():
    text = frontplot.front_svg("MAJ3_X1", [(300.0, 50.0), (200.0, 80.0)], [("chosen", 300.0, 50.0, "green"),
                               ("today", 221.0, 224.0, "red")], "delay (ps)", "current (uA)",
                               [("maj3_1", 321.0, "grey")])
    assert text.startswith(f"<!-- {frontplot.GENERATED} -->\n<svg ") and text.rstrip().endswith("</svg>")
    assert text.count("<circle") == 2
    assert ">chosen</text>" in text and ">today</text>" in text and ">maj3_1</text>" in text


@pytest.mark.parametrize("front, message", [
    ([], "no points"),
    ([(300.0,)], "not an"),
    ([(300.0, float("inf"))], "where a number belongs"),
    ([(True, 40.0)], "where a number belongs"),
])
def test_empty_or_garbled_plot_fails(front, message):
    with pytest.raises(frontplot.PlotError, match=message):
        frontplot.front_svg("MAJ3_X1", front, [], "x", "y")


def test_ticks_cover_the_range():
    values = frontplot.ticks(0.0, 235.2)
    assert values[0] <= 0.0 and values[-1] >= 235.2
    assert len(values) <= 8


# long-channel study: runs

def test_delay_decks_hold_few_points(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "RUNS", tmp_path)
    spec = cells.cell_spec("MAJ3_X1")
    netlist = decks.load_netlist("MAJ3_X1")
    inverter = decks.load_netlist("INV_X1")
    inverter_size = common.sizes("INV_X1", Point(0, 0, 0, 0, 550, 1600))
    points = [Point(420, 420, 150 + 5 * index, 500, 420, 600) for index in range(2 * decks.DECK_POINTS + 1)]
    counts = []

    def fake_run_all(jobs):
        outputs = []
        for deck, _, _ in jobs:
            counts.append(deck.count("\n.subckt MAJ3_X1_p"))
            names = [line.split('"')[1].split(" = ")[0] for line in deck.splitlines() if line.startswith("echo \"p")]
            outputs.append("\n".join(f"{name} = 1e-10" for name in names))
        return outputs

    monkeypatch.setattr(decks, "run_all", fake_run_all)
    delays, levels = decks.run_batches([
        decks.Batch(decks.delay_deck, decks.read_delays, spec, netlist, inverter, inverter_size, points,
                    common.CORNERS[0], "few"),
        decks.Batch(decks.levels_deck, decks.read_levels, spec, netlist, inverter, inverter_size, points,
                    common.CORNERS[0], "many"),
    ])
    # three transient decks of at most DECK_POINTS points, and one DC deck of them all
    assert len(counts) == 4 and max(counts[:3]) <= decks.DECK_POINTS and counts[3] == len(points)
    assert sum(counts[:3]) == len(points) and len(delays) == len(levels) == len(points)


def test_a_failing_point_costs_only_its_own_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "RUNS", tmp_path)
    spec = cells.cell_spec("MAJ3_X1")
    netlist = decks.load_netlist("MAJ3_X1")
    inverter = decks.load_netlist("INV_X1")
    points = [Point(420, 420, 150 + 10 * index, 500, 420, 600) for index in range(7)]
    slow = points[4]
    delays = [(100.0 + index, 110.0 + index) for index in range(len(spec.inputs) * 2)]
    runs = []

    def fake_run(deck, folder, name):
        marker = f"XMNC cmp C VGND VNB {common.NFET} L={rules.um(slow.ln):g} W="
        runs.append(name)
        if marker in deck:
            raise SpiceError("measure m0_0_r trig(TARG) : out of interval")
        names = [line.split('"')[1].split(" = ")[0] for line in deck.splitlines() if line.startswith("echo \"p")]
        return "\n".join(f"{name} = {1e-12 * (100 + int(name.split('_')[1][1:]))}" for name in names)

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(study, "DECK_POINTS", 4)
    inverter_size = common.sizes("INV_X1", Point(0, 0, 0, 0, 550, 1600))
    found = study.isolated_delays(spec, netlist, inverter, inverter_size, points, common.CORNERS[0], "probe")
    assert len(found) == len(points)
    assert isinstance(found[4], str) and "out of interval" in found[4]
    assert all(not isinstance(item, str) for number, item in enumerate(found) if number != 4)
    assert len(found[0]) == len(cells.arcs(spec))


def kit_second_deck(inverter_netlist):
    """Arc C (A=1 B=0) of the kit's maj3_1 into four INV_X1 loads, from the kit's netlist as included."""
    ramp = 1e3 * 0.1 / 0.6
    lines = [
        "maj3_1 arc C, second deck",
        f".lib {spice.MODEL_LIBRARY} tt",
        ".temp 25",
        f".include {study.KIT_NETLIST}",
        f".include {inverter_netlist}",
        "vdd vdd 0 1.8",
        f"vc c 0 pwl(0 0 0.1n 0 {0.1 + ramp / 1e3:.6f}n 1.8 1.4n 1.8 {1.4 + ramp / 1e3:.6f}n 0)",
        "xarc vdd 0 c 0 0 vdd vdd x sky130_fd_sc_hd__maj3_1",
    ]
    lines += [f"xload{index} x 0 0 vdd vdd load{index} INV_X1" for index in range(4)]
    body = ["set num_threads=1", "tran 1p 2.8n 0 10p",
            "meas tran rise_delay trig v(c) val=0.9 rise=1 targ v(x) val=0.9 rise=1",
            "meas tran fall_delay trig v(c) val=0.9 fall=1 targ v(x) val=0.9 fall=1",
            "echo \"output_rise = $&rise_delay\"", "echo \"output_fall = $&fall_delay\"",
            f"echo \"{spice.END_MARK} = 1\""]
    return "\n".join(lines + [".control"] + body + [".endc", ".end", ""])


def test_kit_delays_against_second_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "RUNS", tmp_path)
    inverter = decks.load_netlist("INV_X1")
    inverter_size = common.sizes("INV_X1", choice.point_from_sizes("INV_X1", choice.netlist_sizes(inverter)))
    with ThreadPoolExecutor(max_workers=2) as pool:
        ours = pool.submit(study.kit_delays, "MAJ3_X1", inverter, inverter_size)
        second = pool.submit(spice.run, kit_second_deck(common.NETLISTS / "INV_X1.spice"), tmp_path / "second",
                             "second")
        delays = ours.result()
        values = spice.parse(second.result(), ["output_rise", "output_fall"])
    spec = cells.cell_spec("MAJ3_X1")
    pin, side = CROSS_ARC
    number, = [n for n, arc in enumerate(cells.arcs(spec)) if arc.pin == pin and dict(arc.side) == side]
    rise, fall = delays[number]
    second_rise, second_fall = 1e12 * values["output_rise"], 1e12 * values["output_fall"]
    assert abs(second_rise - second_fall) > 0.2 * second_rise
    assert rise == pytest.approx(second_rise, rel=0.03)
    assert fall == pytest.approx(second_fall, rel=0.03)


@pytest.mark.parametrize("text, message", [
    (None, "no such kit netlist"),
    ("", "kit netlist is empty"),
    (".subckt sky130_fd_sc_hd__maj3_1 A B C VGND VNB VPB VPWR X\nX0 a b c d e\n", "has no .ends"),
    (".subckt sky130_fd_sc_hd__maj3_1 A B VGND VNB VPB VPWR X\n.ends\n", "has ports"),
    (".subckt sky130_fd_sc_hd__nokit A\n.ends\n", "no .subckt sky130_fd_sc_hd__maj3_1"),
])
def test_missing_or_garbled_kit_netlist_fails(tmp_path, text, message):
    path = tmp_path / "nokit.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SizingError, match=message):
        study.kit_subcircuit("sky130_fd_sc_hd__maj3_1", path)


# study summary as the report reads it

def test_missing_study_fails_the_report(inputs, capsys):
    inputs["study"].unlink()
    report_fails(inputs, capsys, "no such study summary")


def test_empty_study_fails_the_report(inputs, capsys):
    inputs["study"].write_text("")
    report_fails(inputs, capsys, "study summary is empty")


@pytest.mark.parametrize("change, message", [
    (lambda data: data["cells"].pop("GEN2_X1"), "has no GEN2_X1"),
    (lambda data: data["cells"]["MAJ3_X1"]["kit"].update(delay="fast"), "kit.delay is not a number"),
    (lambda data: data["cells"]["MAJ3_X1"].update(front=[]), "front is not a list with items"),
    (lambda data: data["cells"]["MAJ3_X1"]["front"][0].update(delay=-1.0), "not above 0"),
    (lambda data: data["cells"]["MAJ3_X1"]["entries"][0]["least_dv"].pop("sf_m40"), "has no sf_m40"),
])
def test_garbled_study_fails_the_report(inputs, capsys, change, message):
    data = json.loads(STUDY.read_text())
    change(data)
    inputs["study"].write_text(json.dumps(data))
    report_fails(inputs, capsys, message)


def test_cut_study_fails_the_report(inputs, capsys):
    text = STUDY.read_text()
    inputs["study"].write_text(text[:len(text) // 2])
    report_fails(inputs, capsys, "not valid JSON")


def test_study_renders_front_choice_and_corners(tmp_path):
    studied = report.read_study(STUDY)
    plots = {cell: report.write_front(cell, studied["cells"][cell], tmp_path).name for cell in common.STUDIED}
    text = "\n".join(report.render_study(studied, plots))
    for cell in common.STUDIED:
        assert f"![front of {cell}](sizing_front_{cell}.svg)" in text
        assert (tmp_path / f"sizing_front_{cell}.svg").read_text().startswith(f"<!-- {frontplot.GENERATED} -->\n<svg ")
    assert text.count("| process | -40 C | 25 C | 100 C |") >= 4
    assert "The study took" in text


def test_extracted_correction_widens_only_the_output_pfet_of_and4():
    from merta.sizing.common import EXTRACTED_OUTPUT_P, Point, extracted_correction
    point = Point(0, 700, 0, 1500, 420, 800, 150, 150)
    widened = extracted_correction("AND4_X1", point)
    assert widened == Point(0, 700, 0, 1500, 420, EXTRACTED_OUTPUT_P["AND4_X1"], 150, 150)
    assert widened.wop > point.wop
    other = Point(420, 700, 300, 1000, 420, 800, 300, 150)
    assert extracted_correction("MAJ3_X1", other) is other


@pytest.mark.parametrize("order", [("tt_25", "sf_m40"), ("sf_m40", "tt_25")])
def test_least_screen_corner_in_either_order(order):
    from merta.sizing.sweep import least_of
    figures = {"tt_25": (703.0, 14), "sf_m40": (635.0, 7)}
    assert least_of({name: figures[name] for name in order}) == ("sf_m40", 635.0, 7)
