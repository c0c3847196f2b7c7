import re

import pytest

from merta import cells, schematic, spice
from merta.cells import CellError
from merta.spice import SpiceError

VDD = 1.8


# cell specs

def test_own_cells():
    inverter = cells.cell_spec("INV_X1")
    assert inverter.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert inverter.table == (1, 0)
    assert not inverter.comparator
    majority = cells.cell_spec("MAJ3_X1")
    assert majority.comparator
    assert [majority.label(vector) for vector in majority.true] == ["110", "101", "011"]
    assert [majority.label(vector) for vector in majority.false] == ["100", "010", "001"]


def test_vector_bits_follow_the_input_order():
    spec = cells.cell_spec("GEN2_X1")
    assert spec.pins(4) == {"G1": 0, "P1": 0, "G0": 1}
    assert spec.label(4) == "001"
    assert spec.label(1) == "100"


def test_kit_twins_take_the_kit_pins():
    twin = cells.cell_spec("sky130_fd_sc_hd__a21o_1")
    own = cells.cell_spec("GEN2_X1")
    assert twin.inputs == ("B1", "A1", "A2")
    assert twin.output == "X"
    assert twin.table == own.table
    assert not twin.comparator
    assert cells.kit_twin("MAJ3_X1") == "sky130_fd_sc_hd__maj3_1"


@pytest.mark.parametrize("name", ["nokit__inv_1", "TAP", "FILL", "sky130_fd_sc_hd__nand2_1"])
def test_unknown_cells_fail(name):
    with pytest.raises(CellError):
        cells.cell_spec(name)


def test_tie_levels_and_ports():
    assert cells.tie_levels("TIE") == {"HI": 1, "LO": 0}
    assert cells.tie_ports("TIE") == schematic.PORTS["TIE"]
    # a tie has no input, so the measurements of the logic cells do not take it
    with pytest.raises(CellError):
        cells.cell_spec("TIE")


@pytest.mark.parametrize("name", ["INV_X1", "nokit_TIE"])
def test_a_cell_that_is_no_tie_has_no_levels(name):
    with pytest.raises(CellError, match="not a tie cell"):
        cells.tie_levels(name)


def test_a_cell_without_twin_fails():
    with pytest.raises(CellError):
        cells.kit_twin("GEN3_X1")


# arcs

def test_every_arc_toggles_the_output():
    for name in ("INV_X1", "MAJ3_X1", "GEN2_X1", "GEN3_X1", "AND4_X1", "sky130_fd_sc_hd__a21o_1"):
        spec = cells.cell_spec(name)
        for arc in cells.arcs(spec):
            low = arc.side_vector(spec)
            high = low | 1 << spec.inputs.index(arc.pin)
            assert low & 1 << spec.inputs.index(arc.pin) == 0
            assert spec.table[high] != spec.table[low]
            assert arc.positive == (spec.table[high] > spec.table[low])


def test_arc_counts_and_labels():
    majority = cells.arcs(cells.cell_spec("MAJ3_X1"))
    assert [arc.label for arc in majority] == ["A (B=0 C=1)", "A (B=1 C=0)", "B (A=0 C=1)", "B (A=1 C=0)",
                                               "C (A=0 B=1)", "C (A=1 B=0)"]
    assert majority[5].side_vector(cells.cell_spec("MAJ3_X1")) == 1
    assert len(cells.arcs(cells.cell_spec("GEN2_X1"))) == 5
    inverter, = cells.arcs(cells.cell_spec("INV_X1"))
    assert inverter.label == "A" and not inverter.positive


# figures

def test_imbalance():
    assert cells.imbalance(100.0, 80.0) == pytest.approx(100.0 * 20.0 / 90.0)
    assert cells.imbalance(80.0, 100.0) == pytest.approx(100.0 * 20.0 / 90.0)
    for rise, fall in ((0.0, 80.0), (80.0, -1.0)):
        with pytest.raises(CellError):
            cells.imbalance(rise, fall)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_balance_picks_in_either_order(order):
    pairs = [(200.0, 50.0), (90.0, 120.0)]
    delays = [pairs[index] for index in order]
    found = cells.balance(delays)
    assert (found.tplh, found.tphl) == (200.0, 120.0)
    assert found.worst_arc == order.index(0)
    assert found.arc_pct == pytest.approx(100.0 * 150.0 / 125.0)
    assert found.cell_pct == pytest.approx(100.0 * 80.0 / 160.0)


def test_balance_tie_goes_to_the_first_arc():
    assert cells.balance([(100.0, 50.0), (50.0, 100.0)]).worst_arc == 0
    with pytest.raises(CellError):
        cells.balance([])


@pytest.mark.parametrize("first, second", [(15.0, 15.01), (15.01, 15.0)])
def test_balanced_share_counts_15_and_refuses_15_01(first, second):
    imbalances = dict.fromkeys(cells.LOGIC_CELLS, 3.0)
    imbalances["INV_X1"] = first
    imbalances["AND4_X1"] = second
    assert cells.balanced_share(imbalances) == pytest.approx(100.0 * 5 / 6)


def test_balanced_share_needs_every_cell():
    imbalances = dict.fromkeys(cells.LOGIC_CELLS[:-1], 3.0)
    assert cells.balanced_share(imbalances) is None
    imbalances["sky130_fd_sc_hd__inv_1"] = 3.0
    assert cells.balanced_share(imbalances) is None


def test_delta_v_signs():
    spec = cells.cell_spec("MAJ3_X1")
    levels = {vector: 0.5 for vector in spec.vectors()}
    figures = cells.delta_v(spec, 0.8, levels)
    assert set(figures) == set(spec.true) | set(spec.false)
    assert all(figures[vector] == pytest.approx(300.0) for vector in spec.true)
    assert all(figures[vector] == pytest.approx(-300.0) for vector in spec.false)
    with pytest.raises(CellError):
        cells.delta_v(cells.cell_spec("sky130_fd_sc_hd__maj3_1"), 0.8, levels)


@pytest.mark.parametrize("figures, expected", [({3: 120.0, 5: 80.0}, (80.0, 5)), ({5: 80.0, 3: 120.0}, (80.0, 5)),
                                               ({3: -5.0, 5: 80.0}, (-5.0, 3)), ({6: 7.0, 2: 7.0}, (7.0, 6))])
def test_least(figures, expected):
    assert cells.least(figures) == expected


def test_least_of_nothing_fails():
    with pytest.raises(CellError):
        cells.least({})


@pytest.mark.parametrize("currents", [{0: 5.0, 1: 245.0, 2: 10.0}, {2: 10.0, 1: 245.0, 0: 5.0}])
def test_static_figures_in_either_order(currents):
    assert cells.static_figures(currents) == {"static_max": 245.0, "static_mean": pytest.approx(260.0 / 3)}


def test_static_figures_of_nothing_fail():
    with pytest.raises(CellError):
        cells.static_figures({})


# stimuli and measure lines

def pwl_points(line):
    body = re.search(r"pwl\((.*)\)", line).group(1).split()
    times = [float(word.rstrip("n")) for word in body[0::2]]
    return list(zip(times, (float(word) for word in body[1::2])))


def test_full_ramp():
    assert spice.full_ramp(0.1) == pytest.approx(0.1 / 0.6)
    for slew in (0.0, -0.1):
        with pytest.raises(SpiceError):
            spice.full_ramp(slew)


def test_pulse_shape():
    points = pwl_points(spice.pulse("va", "a", VDD, 0.1, 0.2, 1.2))
    ramp = 0.1 / 0.6
    expected = [(0, 0), (0.2, 0), (0.2 + ramp, VDD), (1.2, VDD), (1.2 + ramp, 0)]
    assert points == [pytest.approx(point, abs=1e-6) for point in expected]
    # the ramp is straight, so its 20 to 80 % part takes 60 % of it
    assert 0.6 * (points[2][0] - points[1][0]) == pytest.approx(0.1, abs=1e-6)


def test_pulse_falling_first():
    points = pwl_points(spice.pulse("va", "a", VDD, 0.1, 0.2, 1.2, falling_first=True))
    assert [level for _, level in points] == [VDD, VDD, 0, 0, VDD]


def test_pulse_edges_must_not_overlap():
    with pytest.raises(SpiceError):
        spice.pulse("va", "a", VDD, 0.1, 0.2, 0.3)


def test_delay_measure_line():
    line = spice.delay_measure("d", "a", "y", VDD, "rise", "fall", 2)
    assert line == "meas tran d trig v(a) val=0.9 rise=2 targ v(y) val=0.9 fall=2"
    with pytest.raises(SpiceError):
        spice.delay_measure("d", "a", "y", VDD, "up", "fall")


def test_slew_measure_lines():
    assert spice.slew_measure("s", "y", VDD, "rise") == "meas tran s trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1"
    assert spice.slew_measure("s", "y", VDD, "fall") == "meas tran s trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1"
    with pytest.raises(SpiceError):
        spice.slew_measure("s", "y", VDD, "both")


def test_measures_on_a_simulated_pulse(tmp_path):
    """ngspice reads back the pulse's own slew and a known delay between two pulses."""
    lines = ["pulse and measures", spice.pulse("va", "a", VDD, 0.1, 0.2, 1.2),
             spice.pulse("vb", "b", VDD, 0.1, 0.25, 1.25, falling_first=True), "ra a 0 1k", "rb b 0 1k"]
    control = ["tran 1p 2n 0 1p", spice.slew_measure("mrise", "a", VDD, "rise"),
               spice.slew_measure("mfall", "a", VDD, "fall"), spice.delay_measure("mdelay", "a", "b", VDD, "rise", "fall"),
               spice.echo("rise", "mrise"), spice.echo("fall", "mfall"), spice.echo("delay", "mdelay")]
    deck = "\n".join(lines + spice.control(control) + [".end", ""])
    values = spice.parse(spice.run(deck, tmp_path, "pulse"), ["rise", "fall", "delay"])
    assert values["rise"] == pytest.approx(0.1e-9, rel=1e-3)
    assert values["fall"] == pytest.approx(0.1e-9, rel=1e-3)
    assert values["delay"] == pytest.approx(0.05e-9, rel=1e-3)


def test_switching_point_lines():
    lines = spice.switching_point("vm", "vforce", "x", "c", VDD)
    assert lines == ["dc vforce 0 1.8 0.001", "let vm_difference = v(x) - v(c)", "meas dc vm when vm_difference=0"]
    assert spice.echo("vm_out", "vm") == 'echo "vm_out = $&vm"'


# netlists written by signoff extract

NETLIST = """* extracted
.subckt MAJ3_X1 A B C VGND VNB VPB VPWR
+ X
X0 X cmp VPWR VPB sky130_fd_pr__pfet_01v8 w=0.8
+ l=0.15
Cw0 A cmp 1e-17
.ends MAJ3_X1
.subckt INV_X1 A VGND VNB VPB VPWR Y
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ends INV_X1
"""


def test_subcircuits_join_continuations():
    found = spice.subcircuits(NETLIST)
    assert list(found) == ["MAJ3_X1", "INV_X1"]
    assert found["MAJ3_X1"].ports == ("A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X")
    assert found["MAJ3_X1"].body[0].endswith("w=0.8 l=0.15")


def test_probe_brings_cmp_out():
    text = spice.subcircuits(NETLIST)["MAJ3_X1"].probe("cmp")
    assert text.splitlines()[0] == ".subckt MAJ3_X1_cmp A B C VGND VNB VPB VPWR X cmp"
    assert text.splitlines()[-1] == ".ends MAJ3_X1_cmp"
    inverter = spice.subcircuits(NETLIST)["INV_X1"]
    with pytest.raises(SpiceError, match="no node cmp"):
        inverter.probe("cmp")
    with pytest.raises(SpiceError, match="port"):
        inverter.probe("Y")


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace(".ends INV_X1\n", ""), "no .ends"),
    (NETLIST[:NETLIST.index("Cw0")], "no .ends"),
    (NETLIST.replace(".ends MAJ3_X1\n", ""), "inside"),
    (".ends\n" + NETLIST, "without .subckt"),
    (NETLIST + NETLIST, "twice"),
])
def test_garbled_or_truncated_netlist_fails(text, message):
    with pytest.raises(SpiceError, match=message):
        spice.subcircuits(text)


def test_timing_sense_of_each_pin():
    assert cells.unate(cells.cell_spec("INV_X1"), "A") == "negative_unate"
    assert {cells.unate(cells.cell_spec("GEN2_X1"), pin) for pin in ("G1", "P1", "G0")} == {"positive_unate"}


def test_timing_sense_refuses_a_binate_pin():
    exclusive_or = cells.CellSpec("XOR", ("A", "B"), "X", (0, 1, 1, 0))
    with pytest.raises(cells.CellError, match="binate"):
        cells.unate(exclusive_or, "A")
