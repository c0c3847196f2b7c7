from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from merta import cells, rules, sizing, spice
from merta.sizing import Point, SizingError
from merta.spice import SpiceError

CASES = Path(__file__).parent / "cases" / "sizing"


# picks

def test_least_picks_the_smaller_in_either_order():
    assert sizing.least({3: 120.0, 5: 80.0}) == (80.0, 5)
    assert sizing.least({5: 80.0, 3: 120.0}) == (80.0, 5)


def test_least_of_nothing_fails():
    with pytest.raises(cells.CellError):
        sizing.least({})


def test_largest_delays_in_either_order():
    first = sizing.balance([(100.0, 50.0), (60.0, 90.0)])
    second = sizing.balance([(60.0, 90.0), (100.0, 50.0)])
    for figures in (first, second):
        assert figures.tplh == 100.0
        assert figures.tphl == 90.0


def test_worst_arc_in_either_order():
    even = (100.0, 100.0)
    skewed = (150.0, 50.0)
    assert sizing.balance([even, skewed]).worst_arc == 1
    assert sizing.balance([skewed, even]).worst_arc == 0
    assert sizing.balance([even, skewed]).arc_pct == pytest.approx(100.0)


def test_imbalance_on_known_numbers():
    assert sizing.imbalance(100.0, 80.0) == pytest.approx(100.0 * 20.0 / 90.0)
    assert sizing.imbalance(80.0, 100.0) == pytest.approx(100.0 * 20.0 / 90.0)
    assert sizing.imbalance(42.0, 42.0) == 0.0
    cell = sizing.balance([(120.0, 60.0), (80.0, 100.0)])
    assert cell.cell_pct == pytest.approx(100.0 * 20.0 / 110.0)
    assert cell.arc_pct == pytest.approx(100.0 * 60.0 / 90.0)


def test_imbalance_refuses_a_missing_delay():
    with pytest.raises(cells.CellError):
        sizing.imbalance(0.0, 80.0)


def test_static_largest_and_mean_in_either_order():
    assert sizing.static_figures({0: 5.0, 1: 245.0}) == {"static_max": 245.0, "static_mean": 125.0}
    assert sizing.static_figures({1: 245.0, 0: 5.0}) == {"static_max": 245.0, "static_mean": 125.0}
    with pytest.raises(cells.CellError):
        sizing.static_figures({})


def test_rank_prefers_cell_then_worst_arc():
    first = {"cell_pct": 3.2, "arc_pct": 60.0, "index": 0}
    second = {"cell_pct": 3.4, "arc_pct": 40.0, "index": 1}
    third = {"cell_pct": 7.0, "arc_pct": 10.0, "index": 2}
    assert sorted([third, first, second], key=sizing.rank_key) == [second, first, third]
    assert sorted([second, third, first], key=sizing.rank_key) == [second, first, third]


# delta v

def test_delta_v_signs_and_least():
    spec = sizing.cell_spec("MAJ3_X1")
    levels = {vector: 0.9 for vector in spec.vectors()}
    levels[5] = 0.5
    levels[1] = 1.2
    figures = sizing.delta_v(spec, 0.8, levels)
    assert figures[5] == pytest.approx(300.0)
    assert figures[1] == pytest.approx(400.0)
    assert figures[3] == pytest.approx(-100.0)
    assert sizing.least(figures) == (pytest.approx(-100.0), 3)


@pytest.mark.parametrize("distance, passes", [(0.1001, True), (0.0999, False)])
def test_floor_just_either_side(distance, passes):
    spec = sizing.cell_spec("MAJ3_X1")
    levels = {vector: (0.0 if vector in spec.true else 1.8) for vector in spec.vectors()}
    levels[spec.true[0]] = 0.9 - distance
    value, vector = sizing.least(sizing.delta_v(spec, 0.9, levels))
    assert vector == spec.true[0]
    assert sizing.meets_floor(value) is passes


def test_delta_v_needs_bearing_sets():
    with pytest.raises(cells.CellError):
        sizing.delta_v(sizing.cell_spec("INV_X1"), 0.9, {0: 1.8, 1: 0.0})


# arcs and sizes

def test_arcs_of_the_cells():
    assert len(sizing.arcs(sizing.cell_spec("MAJ3_X1"))) == 6
    gen2 = sizing.arcs(sizing.cell_spec("GEN2_X1"))
    assert [arc.pin for arc in gen2] == ["G1", "G1", "G1", "P1", "G0"]
    assert all(arc.positive for arc in gen2)
    inverter, = sizing.arcs(sizing.cell_spec("INV_X1"))
    assert not inverter.positive


def test_weight_two_device_splits_into_fingers():
    sized = sizing.sizes("GEN2_X1", Point(420, 1000, 150, 600, 420, 1400))
    assert sized["MNG1"] == (840, 150, 2)
    assert sized["MPO"] == (1400, 150, 2)
    assert sized["MND"] == (420, 600, 1)


def test_pfet_splits_at_the_drawn_finger_limit():
    limit = sizing.FINGER_LIMITS[sizing.PFET]
    assert sizing.device_size(sizing.PFET, limit, 150, "MP") == (limit, 150, 1)
    assert sizing.device_size(sizing.PFET, limit + rules.GRID_NM, 150, "MP")[2] == 2


def test_off_grid_length_fails():
    with pytest.raises(rules.RuleError):
        sizing.sizes("MAJ3_X1", Point(420, 1000, 152, 600, 420, 1000))


def test_narrow_device_fails():
    with pytest.raises(rules.RuleError):
        sizing.sizes("MAJ3_X1", Point(360, 1000, 150, 600, 420, 1000))


def test_point_from_sizes_refuses_a_mismatch():
    sized = sizing.sizes("MAJ3_X1", Point(420, 1000, 150, 600, 420, 1000))
    assert sizing.point_from_sizes("MAJ3_X1", sized) == Point(420, 1000, 150, 600, 420, 1000)
    sized["MPB"] = (700, 150, 1)
    with pytest.raises(SizingError):
        sizing.point_from_sizes("MAJ3_X1", sized)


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
    netlist = sizing.load_netlist("MAJ3_X1", CASES)
    assert netlist.ports == ("A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X")
    assert [d.instance for d in netlist.devices] == ["MPA", "MPB", "MNC", "MND", "MNO", "MPO"]
    assert sizing.netlist_sizes(netlist)["MND"] == (420, 600, 1)


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(SizingError, match="no such netlist"):
        sizing.load_netlist("INV_X1", tmp_path)
    (tmp_path / "INV_X1.spice").write_text(
        ".subckt INV_X1 A VGND VNB VPB VPWR Y\nRX Y A 10\n.ends\n")
    with pytest.raises(SizingError, match="cannot read line"):
        sizing.load_netlist("INV_X1", tmp_path)


# subcircuit writer

def test_subcircuit_keeps_or_overrides_sizes():
    netlist = sizing.load_netlist("INV_X1", CASES)
    text = spice.subcircuit(netlist, "INV_X1_probe", {"mp": {"W": "{wp}", "nf": 2, "l": 0.18}}, ("cmp",))
    assert text.splitlines() == [
        ".subckt INV_X1_probe A VGND VNB VPB VPWR Y cmp",
        "XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1",
        "XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.18 W={wp} nf=2 m=1",
        ".ends",
    ]


@pytest.mark.parametrize("overrides, message", [
    ({"MNX": {"W": 0.5}}, "no device MNX"),
    ({"MN": {"AD": 0.1}}, "no AD parameter"),
])
def test_subcircuit_refuses_unknown_names(overrides, message):
    with pytest.raises(SpiceError, match=message):
        spice.subcircuit(sizing.load_netlist("INV_X1", CASES), overrides=overrides)


# choice file and schematics

def test_rewrite_changes_only_sizes():
    text = (CASES / "GEN2_X1.sch").read_text()
    changed = sizing.rewrite_schematic(text, {"MNG1": (1000, 180, 2), "MPP1": (850, 150, 1)})
    assert "name=MNG1\nW=1.00\nL=0.18\nnf=2\n" in changed
    assert "name=MPP1\nW=0.85\nL=0.15\nnf=1\n" in changed
    assert changed.replace("W=1.00\nL=0.18", "W=0.84\nL=0.15").replace("W=0.85", "W=1.0") == text


def test_rewrite_missing_instance_fails():
    with pytest.raises(SizingError, match="MPG0"):
        sizing.rewrite_schematic((CASES / "GEN2_X1.sch").read_text(), {"MPG0": (850, 150, 1)})


def test_choice_round_trip(tmp_path):
    path = tmp_path / "choice.toml"
    sizing.write_choice({"MAJ3_X1": Point(420, 850, 180, 600, 420, 1000)}, path)
    assert sizing.read_choice(path)["MAJ3_X1"]["MNC"] == (420, 180, 1)


def test_missing_or_garbled_choice_fails(tmp_path):
    with pytest.raises(SizingError):
        sizing.read_choice(tmp_path / "nothing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[MAJ3_X1]\nMNC = { W = 0.42, L = \n")
    with pytest.raises(SizingError):
        sizing.read_choice(garbled)


# ngspice runs

def cmp_balance_deck(netlist, point, vector):
    """The comparator node where the pull-up and pull-down currents cancel, from a DC sweep of cmp."""
    spec = sizing.cell_spec(netlist.cell)
    lines = sizing.header(f"{netlist.cell} comparator balance", sizing.CORNERS[0],
                          [(netlist, sizing.sizes(netlist.cell, point))], [(netlist, ("cmp",))])
    connections = dict(sizing.supply_map(), X="x")
    for pin, value in spec.pins(vector).items():
        connections[pin] = "vdd" if value else "0"
    lines += [f"vpb vpb 0 {sizing.VDD}", f"vdd vdd 0 {sizing.VDD}", "vc c 0 0",
              sizing.instance("probe", netlist, connections, f"{netlist.cell}_probe", ("c",))]
    body = ["dc vc 0 1.8 0.001", "let current = i(vc)", "meas dc balance when current=0",
            "echo \"cmp_balance = $&balance\""]
    return "\n".join(lines + spice.control(body) + [".end", ""])


def test_delta_v_against_current_balance(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "RUNS", tmp_path)
    netlist = sizing.load_netlist("MAJ3_X1", CASES)
    inverter = sizing.load_netlist("INV_X1", CASES)
    point = Point(420, 1000, 150, 600, 420, 1000)
    spec = sizing.cell_spec("MAJ3_X1")
    inverter_size = sizing.sizes("INV_X1", Point(0, 0, 0, 0, 420, 1000))
    corner = sizing.CORNERS[0]
    levels, switching = sizing.run_batches([
        sizing.Batch(sizing.levels_deck, sizing.read_levels, spec, netlist, inverter, inverter_size, [point],
                     corner, "levels"),
        sizing.Batch(sizing.switching_deck, sizing.read_switching, spec, netlist, inverter, inverter_size,
                     [point], corner, "switching"),
    ])
    smallest, vector = sizing.least(sizing.delta_v(spec, switching[0], levels[0]["cmp"]))

    output = spice.run(cmp_balance_deck(netlist, point, vector), tmp_path, "balance")
    level = spice.parse(output, ["cmp_balance"])["cmp_balance"]
    second = 1000.0 * (switching[0] - level if vector in spec.true else level - switching[0])
    assert abs(second) > 20.0
    assert smallest == pytest.approx(second, abs=3.0)


def test_device_without_model_bin_fails(tmp_path):
    deck = "\n".join(["narrow device"] + sizing.CORNERS[0].lines() + [
        "vd d 0 1.8",
        f"xm d d 0 0 {sizing.NFET} W=0.36 L=0.15 nf=1",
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
        f".include {sizing.NETLISTS / 'MAJ3_X1.spice'}",
        f".include {sizing.NETLISTS / 'INV_X1.spice'}",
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
    netlist = sizing.load_netlist("MAJ3_X1")
    inverter = sizing.load_netlist("INV_X1")
    assert netlist.ports == CROSS_PORTS
    point = sizing.point_from_sizes("MAJ3_X1", sizing.netlist_sizes(netlist))
    inverter_size = sizing.sizes("INV_X1", sizing.point_from_sizes("INV_X1", sizing.netlist_sizes(inverter)))
    spec = sizing.cell_spec("MAJ3_X1")
    corner = sizing.CORNERS[0]
    batches = [
        sizing.Batch(sizing.delay_deck, sizing.read_delays, spec, netlist, inverter, inverter_size, [point],
                     corner, "cross_delay"),
        sizing.Batch(sizing.levels_deck, sizing.read_levels, spec, netlist, inverter, inverter_size, [point],
                     corner, "cross_levels"),
    ]
    names = ["x_before", "output_rise", "output_fall"] + [f"{device}_id" for device in PULL_DOWN]
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(sizing, "RUNS", folder)
        with ThreadPoolExecutor(max_workers=2) as pool:
            ours = pool.submit(sizing.run_batches, batches)
            second = pool.submit(spice.run, second_deck(), folder / "second", "second")
            (delays,), (levels,) = ours.result()
            values = spice.parse(second.result(), names)
    return spec, delays, levels, values


def test_arc_delays_against_second_deck(maj3_runs):
    spec, delays, _, values = maj3_runs
    pin, side = CROSS_ARC
    number, = [n for n, arc in enumerate(sizing.arcs(spec)) if arc.pin == pin and dict(arc.side) == side]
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
