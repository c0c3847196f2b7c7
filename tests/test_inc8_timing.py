import dataclasses
import re
import statistics

import pytest

from merta import cells, characterise, lef, liberty, netlist, spice
from merta.characterise import CORNERS
from merta.timing import blocks, crosscheck, logic, power, sta
from merta.timing.blocks import TimingError
from merta.timing.report import (PREVIOUS, Result, changes_table, collect, compared, largest_fanout, previous_paths,
                                 render, signed, significant)

ROOT = blocks.ROOT
CASES = ROOT / "tests" / "cases" / "inc8_timing"
REPORT_CASE = CASES / "inc8_12t.tt.rpt"
TT, SS = CORNERS
BUILT = {(name, corner.name): blocks.report_path(blocks.FOLDER, name, corner.name)
         for name in blocks.BLOCKS for corner in CORNERS}

# ngspice against OpenSTA on the worst path; the opposite edge of that path lies further off than this
PATH_BOUND = 0.10
# the static bench leaves out VPB's current, which the Liberty's leakage holds
STATIC_BOUND = 0.05


def case_text():
    return REPORT_CASE.read_text()


def built(name, corner_name="tt"):
    path = BUILT[name, corner_name]
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make timing")
    return sta.read_report(path)


# reports of block/sta.tcl

def test_the_case_report_reads_whole():
    report = sta.parse_report(case_text(), "case")
    worst = report.worst()
    assert (worst.start, worst.end, worst.start_edge, worst.end_edge) == ("CI", "S[4]", "fall", "fall")
    assert worst.cells == ["buf_ci", "and_c3", "buf_c3", "gen_c4", "and_set4", "xor_s4"]
    assert worst.arrival == pytest.approx(1.6970)
    assert len(report.paths) == 9
    assert report.unannotated == ["tie/HI"]
    # 543 sites of 0.46 by 4.08 um
    assert report.area.cells["logic"] == (44, pytest.approx(543 * 0.46 * 4.08))
    # 9 inputs, 9 outputs and 35 wires; the tie's HI is open
    assert len(report.fanout) == 53 and report.fanout["lo"].loads == 16
    assert report.power.total == pytest.approx(report.power.internal + report.power.switching + report.power.leakage,
                                               rel=1e-3)
    assert len(report.instances) == 44


@pytest.mark.parametrize("section", ["setup", "area", "annotation", "fanout", "paths", "power", "end"])
def test_a_report_without_a_section_fails(section):
    text = re.sub(rf"^== {section}\n(?:(?!== ).*\n)*", "", case_text(), flags=re.M)
    assert f"== {section}" not in text
    with pytest.raises(TimingError, match=f"no section {section}"):
        sta.parse_report(text, "case")


def test_a_cut_off_report_fails():
    text = case_text()
    with pytest.raises(TimingError, match="no section"):
        sta.parse_report(text[:text.index("== power")], "case")


@pytest.mark.parametrize("old, new, complaint", [
    ("1.6970 v S[4] (out)", "1.6970 x S[4] (out)", "cannot read path line"),
    ("1.6970 v S[4] (out)", "1.69.70 v S[4] (out)", "is not a number"),
    ("Startpoint: CI (input port)", "Startpoint: CI (input port)\nstray words", "cannot read path line"),
    ("   1.6970   data arrival time", "   1.7970   data arrival time", "arrives at 1.797 and its last point at 1.697"),
    ("Total                ", "Totally               ", "cannot read power line"),
    ("Found 1 unannotated drivers.", "Found 2 unannotated drivers.", "2 unannotated drivers are counted and 1"),
    ("cells logic 44", "cells logic forty-four", "not a number"),
    ("rows 13 1521", "rows thirteen 1521", "not a number"),
    ("rows 13 1521", "rows 13", "cannot read area line"),
    ("\nc3 6 ", "\nc3 six ", "cannot read fanout line"),
])
def test_a_garbled_report_fails(old, new, complaint):
    text = case_text()
    assert old in text
    with pytest.raises(TimingError, match=re.escape(complaint)):
        sta.parse_report(text.replace(old, new, 1), "case")


def test_a_partly_annotated_net_fails():
    text = case_text().replace("Found 0 partially unannotated drivers.",
                               "Found 1 partially unannotated drivers.\n gen_c1/X")
    with pytest.raises(TimingError, match="partial parasitics at gen_c1/X"):
        sta.parse_report(text, "case")


def test_a_second_path_to_one_output_fails():
    text = case_text()
    first = text[text.index("Startpoint:"):text.index("Startpoint:", text.index("Startpoint:") + 1)]
    with pytest.raises(TimingError, match=re.escape("more than one path to S[4]")):
        sta.parse_report(text.replace(first, first + first, 1), "case")


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(TimingError, match="cannot read"):
        sta.read_report(tmp_path / "inc8_12t.tt.rpt")


def path(end, arrival):
    return sta.TimingPath("A[0]", end, arrival, [])


@pytest.mark.parametrize("arrivals, picked", [((1.0, 1.2), "S[1]"), ((1.2, 1.0), "S[0]"), ((1.1, 1.1), "S[0]")])
def test_the_worst_path_is_the_latest(arrivals, picked):
    assert sta.worst_path([path("S[0]", arrivals[0]), path("S[1]", arrivals[1])]).end == picked


def test_no_path_has_no_worst():
    with pytest.raises(TimingError):
        sta.worst_path([])


@pytest.mark.parametrize("delays, picked", [({3: 1.0, 5: 1.2}, 5), ({3: 1.2, 5: 1.0}, 3), ({3: 1.1, 5: 1.1}, 3)])
def test_the_slowest_vector_is_picked(delays, picked):
    assert crosscheck.slowest(delays)[0] == picked


def test_no_delay_has_no_slowest():
    with pytest.raises(TimingError):
        crosscheck.slowest({})


def test_every_output_needs_its_path():
    report = sta.parse_report(case_text(), "case")
    found = logic.structure(blocks.BLOCKS["12t"])
    report.paths = [entry for entry in report.paths if entry.end != "CO"]
    with pytest.raises(TimingError, match="no path to CO"):
        sta.check_coverage(report, found, "case")


def test_every_instance_needs_its_power():
    report = sta.parse_report(case_text(), "case")
    del report.instances["and_c7"]
    with pytest.raises(TimingError, match="the power report has no and_c7"):
        sta.check_coverage(report, logic.structure(blocks.BLOCKS["12t"]), "case")


def test_only_open_pins_may_lack_parasitics():
    report = sta.parse_report(case_text(), "case")
    found = logic.structure(blocks.BLOCKS["12t"])
    sta.check_coverage(report, found, "case")
    report.unannotated = ["tie/HI", "tie/LO"]
    with pytest.raises(TimingError, match="no parasitics on the nets of tie/LO"):
        sta.check_coverage(report, found, "case")


def test_every_net_needs_the_loads_of_the_netlist():
    # c3 feeds gen_c4, gen_c5, and_c6, and_c7, inv_c3 and and_set3
    report = sta.parse_report(case_text(), "case")
    found = logic.structure(blocks.BLOCKS["12t"])
    assert report.fanout["c3"].loads == 6
    report.fanout["c3"] = sta.Fanout(5, report.fanout["c3"].capacitance)
    with pytest.raises(TimingError, match="net c3 has 5 loads, and 6 in the netlist"):
        sta.check_coverage(report, found, "case")


def test_every_net_needs_its_fanout():
    report = sta.parse_report(case_text(), "case")
    del report.fanout["c3_and"]
    with pytest.raises(TimingError, match="the fanout has no net c3_and"):
        sta.check_coverage(report, logic.structure(blocks.BLOCKS["12t"]), "case")


def test_a_fanout_of_a_net_outside_the_netlist_fails():
    report = sta.parse_report(case_text(), "case")
    report.fanout["p_6_3"] = sta.Fanout(1, 0.002)
    with pytest.raises(TimingError, match="the fanout lists p_6_3, which the netlist lacks"):
        sta.check_coverage(report, logic.structure(blocks.BLOCKS["12t"]), "case")


def test_largest_fanout_by_hand():
    # lo holds the 16 constant inputs and is left out. c3 has six loads (gen_c4, gen_c5, and_c6, and_c7, inv_c3,
    # and_set3) and so has A[3] (inv_a3, and_p_4_3, gen_c4, gen_c5, and_c6, xor_s3). ci_buf (gen_c1, gen_c2,
    # and_c3, inv_ci, and_set0), A[0] (inv_a0, gen_c1, gen_c2, and_c3, xor_s0) and A[4] (inv_a4, and_p_4_3,
    # gen_c5, and_c6, xor_s4) have five, and A[1] and A[5] four each, of which the table keeps the one of the
    # larger capacitance
    report = sta.parse_report(case_text(), "case")
    results = {name: {corner.name: Result(report, None, None) for corner in CORNERS} for name in blocks.BLOCKS}
    constants, rows = largest_fanout(results)
    assert constants == ["lo"] and report.fanout["lo"].loads == 16
    assert len(rows) == 6
    assert set(rows[:2]) == {("c3", 6, "buf_c3 (BUF_X2)"), ("A[3]", 6, "input port")}
    assert set(rows[2:5]) == {("ci_buf", 5, "buf_ci (BUF_X2)"), ("A[0]", 5, "input port"), ("A[4]", 5, "input port")}
    assert rows[5][1] == 4
    for group in (rows[:2], rows[2:5]):
        kept = [report.fanout[net].capacitance for net, _, _ in group]
        assert kept == sorted(kept, reverse=True)
    capacitance = {net: report.fanout[net].capacitance for net in ("A[1]", "A[5]")}
    dropped, = set(capacitance) - {rows[5][0]}
    assert capacitance[dropped] <= capacitance[rows[5][0]]


def test_fanout_lines_must_read():
    lines = [(1, "c3 6 0.01735"), (2, "ci 4 0.0103")]
    assert sta.read_fanout(lines, "case") == {"c3": sta.Fanout(6, pytest.approx(0.01735)),
                                              "ci": sta.Fanout(4, pytest.approx(0.0103))}
    for garbled, complaint in [((3, "c4 six 0.01"), "cannot read fanout line"), ((3, "c4 2"), "cannot read fanout line"),
                               ((3, "c4 2 lots"), "is not a number"), ((3, "ci 4 0.01"), "net ci is given twice")]:
        with pytest.raises(TimingError, match=complaint):
            sta.read_fanout(lines + [garbled], "case")
    with pytest.raises(TimingError, match="lists no net"):
        sta.read_fanout([], "case")


# OpenSTA runs

def test_a_missing_spef_fails_before_openroad(tmp_path, monkeypatch):
    chosen = dataclasses.replace(blocks.BLOCKS["hd"], spef=tmp_path / "inc8.spef")
    monkeypatch.setitem(blocks.BLOCKS, "hd", chosen)
    with pytest.raises(TimingError, match="no file .*inc8.spef"):
        sta.run_sta("hd", "tt", tmp_path, openroad=str(tmp_path / "no-openroad"))


def test_a_missing_openroad_fails(tmp_path):
    with pytest.raises(TimingError, match="is not installed"):
        sta.run_sta("hd", "tt", tmp_path, openroad=str(tmp_path / "no-openroad"))
    assert not list(tmp_path.glob("*.rpt"))


def test_a_block_of_another_name_fails_in_sta(tmp_path, monkeypatch):
    monkeypatch.setitem(blocks.BLOCKS, "hd", dataclasses.replace(blocks.BLOCKS["hd"], design="inc9"))
    with pytest.raises(TimingError, match="openroad exited with 1"):
        sta.run_sta("hd", "tt", tmp_path)
    assert "holds inc8, not inc9" in (tmp_path / "inc8_hd.tt.log").read_text()
    assert not (tmp_path / "inc8_hd.tt.rpt").exists()


def spef_without(text, net):
    key = re.search(rf"^(\*\d+) {re.escape(net)}$", text, re.M).group(1)
    cut = re.sub(rf"^\*D_NET \{key} .*?^\*END\n", "", text, flags=re.M | re.S)
    assert cut != text
    return cut


def test_a_net_without_parasitics_fails(tmp_path, monkeypatch):
    chosen = blocks.BLOCKS["12t"]
    (tmp_path / "cut.spef").write_text(spef_without(chosen.spef.read_text(), "c3"))
    monkeypatch.setitem(blocks.BLOCKS, "12t", dataclasses.replace(chosen, spef=tmp_path / "cut.spef"))
    with pytest.raises(TimingError, match="no parasitics on the nets of buf_c3/X"):
        sta.run_sta("12t", "tt", tmp_path)
    assert not (tmp_path / "inc8_12t.tt.rpt").exists()


def test_a_spef_of_other_pins_fails(tmp_path, monkeypatch):
    chosen = blocks.BLOCKS["12t"]
    text = chosen.spef.read_text()
    renamed = re.sub(r"^(\*I \*\d+:)G0 ", r"\1Q ", text, count=1, flags=re.M)
    assert renamed != text
    (tmp_path / "other.spef").write_text(renamed)
    monkeypatch.setitem(blocks.BLOCKS, "12t", dataclasses.replace(chosen, spef=tmp_path / "other.spef"))
    with pytest.raises(TimingError, match=r"\[WARNING STA-\d+\].*Q not found"):
        sta.run_sta("12t", "tt", tmp_path)


def test_an_unknown_block_or_corner_fails():
    with pytest.raises(TimingError, match="no block 'nokit'"):
        blocks.find_block("nokit")
    with pytest.raises(TimingError, match="no corner 'ff'"):
        blocks.find_corner("ff")


# constraints and area, by hand

@pytest.mark.parametrize("name", ["hd", "12t", "kit"])
def test_output_load_is_four_inverter_inputs(name):
    chosen = blocks.BLOCKS[name]
    for corner in CORNERS:
        report = built(name, corner.name)
        text = chosen.liberty_path(corner.name).read_text()
        cell = text[text.index(f'cell ("{chosen.inverter}")'):]
        pin = cell[cell.index('pin ("A")'):]
        capacitance = float(re.search(r"^\s*capacitance : ([\d.]+);", pin, re.M).group(1))
        assert float(report.setup["load_pf"]) == pytest.approx(4 * capacitance, rel=1e-6)
        assert report.setup["input_slew_ns"] == "0.1"


@pytest.mark.parametrize("name", ["hd", "12t", "kit"])
def test_cell_area_is_the_sum_of_the_lef_sizes(name):
    chosen = blocks.BLOCKS[name]
    report = built(name)
    areas = lef.areas(chosen.lef)
    found = logic.structure(chosen)
    by_hand = sum(areas[instance.cell] for instance in found.instances.values())
    assert report.area.cells["logic"] == (len(found.instances), pytest.approx(by_hand, abs=1e-3))
    area = report.area
    assert area.core_um2 == pytest.approx(area.sites * area.site_width * area.site_height, rel=1e-4)
    # after filler placement every site holds a cell
    assert sum(placed for _, placed in area.cells.values()) == pytest.approx(area.core_um2, rel=1e-4)


def test_switching_power_of_one_inverter_by_hand():
    # inv_a0 follows A[0], so its output toggles at the input's density; a transition costs C V^2 / 2 in the
    # nets and the table's energy inside the cell
    chosen = blocks.BLOCKS["12t"]
    report = built("12t")
    library = liberty.read(chosen.liberty["tt"])
    found = logic.structure(chosen)
    capacitance = crosscheck.spef_capacitances(chosen.spef)["a0_n"]
    for name, instance in found.instances.items():
        for pin, net in instance.pins:
            if net == "a0_n" and pin in found.cells[instance.cell].inputs:
                capacitance += library.cells[instance.cell].pins[pin].capacitance
    density = blocks.DENSITY_PER_NS * 1e9
    switching = 0.5 * capacitance * 1e-12 * blocks.VDD ** 2 * density
    measured = report.instances["inv_a0"]
    assert measured.switching == pytest.approx(switching, rel=0.02)

    power, = library.cells["INV_X1"].pins["Y"].internal_power
    energy = statistics.fmean(power.tables[kind].lookup(blocks.INPUT_SLEW_NS, capacitance)
                              for kind in ("rise_power", "fall_power"))
    assert measured.internal == pytest.approx(energy * 1e-12 * density, rel=0.03)


# static power

def test_leakage_states_are_read_as_conjunctions():
    assert power.holds("!A&B", ("A", "B"), (0, 1))
    assert not power.holds("!A&B", ("A", "B"), (1, 1))
    assert power.holds("", ("A",), (0,))
    for when in ("!A&C", "!!A", "A|B"):
        with pytest.raises(TimingError, match="cannot read the leakage state"):
            power.holds(when, ("A", "B"), (0, 1))


def one_cell_library(leakage, cell_leakage=None):
    cell = liberty.Cell("INV_X1", 1.0, leakage=[liberty.Leakage(when, value) for when, value in leakage],
                        cell_leakage_power=cell_leakage)
    return power.CellLibrary(liberty.Library("case", 1.8, 25.0, cells={"INV_X1": cell}), 1.0)


def test_leakage_takes_the_one_state_that_holds():
    library = one_cell_library([("!A", 3.0), ("A", 5.0)])
    assert library.leakage_nw("INV_X1", ("A",), (0,)) == 3.0
    assert library.leakage_nw("INV_X1", ("A",), (1,)) == 5.0


@pytest.mark.parametrize("leakage, count", [([("!A", 3.0)], 0), ([("!A", 3.0), ("", 5.0)], 2)])
def test_leakage_with_no_or_two_states_fails(leakage, count):
    with pytest.raises(TimingError, match=f"{count} leakage states"):
        one_cell_library(leakage).leakage_nw("INV_X1", ("A",), (1 - count // 2,))


def test_a_cell_without_leakage_is_listed_not_zero():
    assert one_cell_library([]).leakage_nw("INV_X1", ("A",), (0,)) is None
    assert one_cell_library([], 7.0).leakage_nw("INV_X1", ("A",), (0,)) == 7.0


def test_leakage_units_are_read():
    text = (ROOT / "lib" / "merta_12t__tt.lib").read_text()
    assert 'leakage_power_unit : "1nW";' in text
    assert power.read_library(ROOT / "lib" / "merta_12t__tt.lib").leakage_scale == 1.0


@pytest.mark.parametrize("unit", ['"1kW"', ""])
def test_a_library_without_a_known_leakage_unit_fails(tmp_path, unit):
    text = (ROOT / "lib" / "merta_12t__tt.lib").read_text().replace('"1nW"', unit, 1)
    (tmp_path / "case.lib").write_text(text)
    with pytest.raises(TimingError, match="leakage_power_unit"):
        power.read_library(tmp_path / "case.lib")


def test_static_power_of_one_state_by_hand():
    chosen = blocks.BLOCKS["12t"]
    library = power.read_library(chosen.liberty["tt"])
    found, results = logic.block_states(chosen)
    levels, states = results[0]
    by_hand = sum(library.leakage_nw(found.instances[name].cell, cells.cell_spec(found.instances[name].cell).inputs,
                                     state) for name, state in states.items()) * 1e-9
    single = power.static_power(chosen, library, (found, [results[0]]))
    assert single.mean_w == pytest.approx(by_hand)
    assert single.unstated == ("TIE",)
    # with every input at 0 the AND2 of p_4_3 sees A = B = C = 0
    maj3 = library.library.cells["MAJ3_X1"].leakage
    assert states["and_p_4_3"] == (0, 0, 0)
    assert [entry.value for entry in maj3 if entry.when == "!A&!B&!C"] == [pytest.approx(
        library.leakage_nw("MAJ3_X1", ("A", "B", "C"), (0, 0, 0)))]


def test_a_netlist_that_does_not_add_fails():
    swapped = ROOT / "tests" / "cases" / "inc8" / "inc8_swapped_carry.v"
    chosen = dataclasses.replace(blocks.BLOCKS["hd"], netlist=swapped)
    with pytest.raises(TimingError, match="A \\+ CI"):
        logic.block_states(chosen)


# parasitics

def test_spef_capacitance_by_name():
    found = crosscheck.spef_capacitances(CASES / "tiny.spef.txt")
    assert found == {"A[0]": pytest.approx(0.002), "n1": pytest.approx(0.0005)}


@pytest.mark.parametrize("old, new, complaint", [
    ("*C_UNIT 1 PF", "*C_UNIT 1 KF", "C_UNIT"),
    ("*D_NET *1 0.002", "*D_NET *1 lots", "capacitance 'lots'"),
    ("*D_NET *2 0.0005", "*D_NET *4 0.0005", "not in the name map"),
    ("*2 n1", "*2 n1 extra", "name map line"),
])
def test_a_garbled_spef_fails(tmp_path, old, new, complaint):
    text = (CASES / "tiny.spef.txt").read_text()
    assert old in text
    (tmp_path / "case.spef").write_text(text.replace(old, new))
    with pytest.raises(TimingError, match=re.escape(complaint)):
        crosscheck.spef_capacitances(tmp_path / "case.spef")


def test_a_missing_spef_fails(tmp_path):
    with pytest.raises(TimingError, match="cannot read"):
        crosscheck.spef_capacitances(tmp_path / "inc8.spef")


# the kit's cells in the characteriser

def test_kit_target_names_its_folders():
    kit = characterise.target(characterise.KIT)
    assert kit.netlists == ROOT / "build" / "extracted" / "hd" / "kit"
    assert kit.physical == ()
    assert kit.cells == ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__maj3_1",
                         "sky130_fd_sc_hd__a21o_1", "sky130_fd_sc_hd__and4_1", "sky130_fd_sc_hd__conb_1")
    assert characterise.output_path("out", SS, characterise.KIT).name == "sky130_fd_sc_hd_extracted__ss.lib"


def test_kit_netlist_keeps_its_port_order():
    netlist = characterise.load_netlist("sky130_fd_sc_hd__a21o_1", characterise.KIT_NETLISTS)
    assert netlist.ports == ("A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "X")
    tie = characterise.load_netlist("sky130_fd_sc_hd__conb_1", characterise.KIT_NETLISTS)
    assert tie.ports == ("VGND", "VNB", "VPB", "VPWR", "HI", "LO")


def test_kit_netlist_without_a_port_fails(tmp_path):
    text = (characterise.KIT_NETLISTS / "sky130_fd_sc_hd__a21o_1.spice").read_text()
    (tmp_path / "sky130_fd_sc_hd__a21o_1.spice").write_text(text.replace(" B1 VGND", " VGND", 1))
    with pytest.raises(characterise.CharacteriseError, match="expected"):
        characterise.load_netlist("sky130_fd_sc_hd__a21o_1", tmp_path)


def test_kit_liberty_at_ss_against_ngspice(tmp_path):
    # one grid point of maj3_1's A arc, at the balance bench's ramp and load
    library = liberty.read(blocks.BLOCKS["kit"].liberty["ss"])
    assert library.cells["sky130_fd_sc_hd__maj3_1"].area == pytest.approx(10.0096)
    netlist = characterise.load_netlist("sky130_fd_sc_hd__maj3_1", characterise.KIT_NETLISTS)
    spec = cells.cell_spec("sky130_fd_sc_hd__maj3_1")
    slew, load = characterise.SLEWS[characterise.SAMPLE[0]], characterise.LOADS[characterise.SAMPLE[1]]
    timing_table, = [entry for entry in library.cells[spec.name].pins["X"].timings if entry.related_pin == "A"]
    # A rises with B = 1, C = 0 and with B = 0, C = 1; the table holds the state that the screening picked,
    # which may be up to 1 % faster than the other at this point
    runs = [characterise.Run("A", side, True, slew, load, True, 2.0) for side in (0b010, 0b100)]
    text, names = characterise.deck(spec.name, netlist, SS, runs, "point")
    _, results = characterise.read_results(spec.name, runs, spice.parse(spice.run(text, tmp_path, "point"), names))
    simulated = max(result.delay for result in results)
    table = timing_table.tables["cell_rise"].lookup(slew, load)
    assert table == pytest.approx(simulated, rel=0.05, abs=0.002)


# cross-checks on the routed merta_12t block at tt

@pytest.fixture(scope="module")
def twelve_states():
    return logic.block_states(blocks.BLOCKS["12t"])


def test_worst_path_against_ngspice(tmp_path, twelve_states):
    chosen = blocks.BLOCKS["12t"]
    worst = built("12t").worst()
    delays = crosscheck.simulated_delays(chosen, TT, worst, tmp_path, states=twelve_states)
    _, simulated = crosscheck.slowest(delays)
    assert abs(worst.arrival - simulated) <= PATH_BOUND * simulated, \
        f"OpenSTA {worst.arrival:.4f} ns, ngspice {simulated:.4f} ns on {worst.start} to {worst.end}"


def test_the_opposite_edge_lies_past_the_bound(tmp_path, twelve_states):
    chosen = blocks.BLOCKS["12t"]
    worst = built("12t").worst()
    flip = {"rise": "fall", "fall": "rise"}
    opposite = dataclasses.replace(worst, points=[dataclasses.replace(point, edge=flip[point.edge])
                                                  for point in worst.points])
    delays = crosscheck.simulated_delays(chosen, TT, opposite, tmp_path, states=twelve_states)
    _, simulated = crosscheck.slowest(delays)
    assert abs(worst.arrival - simulated) > PATH_BOUND * simulated, \
        f"OpenSTA {worst.arrival:.4f} ns, opposite edge in ngspice {simulated:.4f} ns"


def test_a_net_without_capacitance_fails_the_simulation(tmp_path, twelve_states):
    chosen = blocks.BLOCKS["12t"]
    (tmp_path / "cut.spef").write_text(spef_without(chosen.spef.read_text(), "set7"))
    capacitances = crosscheck.spef_capacitances(tmp_path / "cut.spef")
    # the path into S[7] is moved by a single vector, so the deck is written and finds the cut net
    path, = [found for found in built("12t").paths if found.end == "S[7]"]
    with pytest.raises(TimingError, match="no capacitance of set7"):
        crosscheck.simulated_delays(chosen, TT, path, tmp_path, capacitances, twelve_states)


def test_a_path_that_no_vector_moves_fails(tmp_path, twelve_states):
    worst = built("12t").worst()
    stuck = dataclasses.replace(worst, points=worst.points[:-1] + [dataclasses.replace(worst.points[-1], edge="rise")])
    with pytest.raises(TimingError, match="no vector moves"):
        crosscheck.simulated_delays(blocks.BLOCKS["12t"], TT, stuck, tmp_path, states=twelve_states)


def test_static_power_against_the_static_bench(tmp_path, twelve_states):
    chosen = blocks.BLOCKS["12t"]
    from_liberty = power.static_power(chosen, power.read_library(chosen.liberty["tt"]), twelve_states).mean_w
    from_bench = power.bench_static_power(chosen, TT, tmp_path, twelve_states)
    assert abs(from_liberty - from_bench) <= STATIC_BOUND * from_bench, \
        f"Liberty {from_liberty * 1e6:.1f} uW, static bench {from_bench * 1e6:.1f} uW"


# the committed report

@pytest.mark.parametrize("new, old, words, sign", [
    (1.2, 1.0, "20 % above", "+20 %"), (1.0, 1.25, "20 % below", "-20 %"), (1.0, 1.0, "0 % above", "+0 %")])
def test_comparisons_name_their_sense(new, old, words, sign):
    assert (compared(new, old), signed(new, old)) == (words, sign)


@pytest.mark.parametrize("value, text", [(3502.487, "3502"), (4.6149, "4.61"), (0.00023769, "0.000238"), (0, "0")])
def test_powers_keep_three_digits(value, text):
    assert significant(value) == text


def table_rows(text):
    return [line for line in text.splitlines() if line.startswith("|")]


def test_committed_report_agrees_with_the_build():
    committed = (ROOT / "reports" / "inc8.md").read_text()
    assert committed.startswith("<!-- generated by make inc8-report (python3 -m merta.timing report)")
    rebuilt = render(collect(), "this tree")
    assert table_rows(committed) == table_rows(rebuilt)


# vectors that the path cannot tell apart

def carry_path(edge="rise"):
    points = [sta.Point("CI", "", edge, 0, 0)]
    points += [sta.Point(f"{name}/X", "", edge, 0, 0) for name in ("buf_ci", "gen_c2", "xor_s2")]
    return sta.TimingPath("CI", "S[2]", 1.0, points + [sta.Point("S[2]", "", edge, 0, 0)])


def test_cone_of_the_carry_path_into_s2(twelve_states):
    # the path's cells and the cells on ci_buf and c2 (gen_c1, and_c3, inv_ci, and_set0, inv_c2 and and_set2)
    # read CI and A[2:0] only
    found, _ = twelve_states
    assert crosscheck.cone_inputs(found, carry_path()) == ["A[2]", "A[1]", "A[0]", "CI"]


def test_vectors_outside_the_cone_are_one_class(twelve_states):
    found, results = twelve_states
    path = carry_path()
    vectors = logic.sensitising_vectors(found, blocks.BLOCKS["12t"], path, results)
    # A[2:0] must be 0, 1 and 1 for c2 to follow CI and S[2] to rise, and A[7:3] are free
    assert len(vectors) == 2 ** 5
    assert crosscheck.distinct_vectors(found, path, vectors) == [min(vectors)]


@pytest.mark.parametrize("order", [[96, 32, 128, 64], [64, 128, 32, 96]])
def test_each_class_keeps_its_lowest_vector_in_either_order(twelve_states, order):
    # bit 0 of a vector is A[7], outside the cone, and bits 5 to 7 are A[2], A[1] and A[0], inside it, so
    # the four vectors are four classes and each one with A[7] set falls into the class of the one without
    found, _ = twelve_states
    assert crosscheck.distinct_vectors(found, carry_path(), order) == [32, 64, 96, 128]
    paired = [vector | 1 for vector in order] + order
    assert crosscheck.distinct_vectors(found, carry_path(), paired) == [32, 64, 96, 128]


def test_a_path_through_an_unknown_instance_fails_the_cone(twelve_states):
    found, _ = twelve_states
    path = carry_path()
    path.points[2] = sta.Point("gen_c9/X", "", "rise", 0, 0)
    with pytest.raises(TimingError, match="gen_c9"):
        crosscheck.cone_inputs(found, path)


def test_nets_that_differ_only_in_case_fail_the_deck(twelve_states):
    # ngspice reads CI and ci as one node, which would short the carry input to the buffer's output
    found, _ = twelve_states
    text = blocks.BLOCKS["12t"].netlist.read_text().replace("ci_buf", "ci")
    renamed = netlist.Structure(netlist.parse(text, "inc8_case.v"), logic.cell_pins(blocks.BLOCKS["12t"]))
    with pytest.raises(TimingError, match="nets CI, ci take the same node name"):
        crosscheck.path_deck(renamed, blocks.BLOCKS["12t"], TT, carry_path(), 0, {}, {})


# the earlier report that the changed paths are read from

def test_previous_report_gives_every_worst_path():
    commit, found = previous_paths()
    assert commit == "commit 21abcdf"
    assert found["merta_hd", "tt"] == (1.849, "CI → buf_ci → gen_c1 → gen_c2 → and_set2 → xor_s2 → S[2]")
    assert len(found) == 6


def previous_with(tmp_path, old, new):
    text = PREVIOUS.read_text()
    assert text.count(old) == 1
    path = tmp_path / "inc8_previous.md"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("| merta_hd | ss | 2.866 |", "| merta_hd | ss | fast |", "delay 'fast' of merta_hd at ss is not a number"),
    ("| kit twin | ss | 1.566 |", "| kit twin | ss 1.566 |", "cannot read worst-path row"),
    ("| merta_12t | tt | 1.865 |", "| merta_12t | ff | 1.865 |", "no worst path of merta_12t at tt"),
    ("## Worst paths", "## Paths", "no worst-paths table"),
    ("on commit 21abcdf; do not edit", "; do not edit", "no line naming the commit"),
])
def test_garbled_previous_report_fails(tmp_path, old, new, message):
    with pytest.raises(TimingError, match=re.escape(message)):
        previous_paths(previous_with(tmp_path, old, new))


def test_missing_previous_report_fails(tmp_path):
    with pytest.raises(TimingError, match="cannot read"):
        previous_paths(tmp_path / "inc8_previous.md")


def test_changed_path_is_named_and_an_unchanged_one_is_not():
    results = collect()
    _, found = previous_paths()
    worst = results["hd"]["tt"].report.worst()
    now = " → ".join([worst.start, *worst.cells, worst.end])
    found["merta_hd", "tt"] = (worst.arrival * 2, now)
    rows = {tuple(cells[:2]): cells for cells in
            ([cell.strip() for cell in line.strip("|").split("|")] for line in changes_table(results, found)[2:])}
    assert rows["merta_hd", "tt"][4:] == ["-50 %", "same"]
    assert rows["merta_hd", "ss"][5] == found["merta_hd", "ss"][1]
