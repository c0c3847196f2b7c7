import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from merta import cells, liberty, spice
from merta.benches import balance, common, dv, mismatch, static
from merta.benches.common import BenchError, Setup
from merta.cells import CellError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches"
EXTRACTED = ROOT / "build" / "extracted" / "hd"
OWN = ("INV_X1", "MAJ3_X1", "GEN2_X1")
KIT = tuple(cells.kit_twin(cell) for cell in OWN)
BENCHES = {"dv": dv, "balance": balance, "static": static}
# every command bench that signoff starts
COMMANDS = (*BENCHES, "mismatch")
VDD = 1.8
# a stdout line that signoff would read as a figure
FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=")


def write_header(folder, models=True):
    lines = ["* tt for the bench tests"]
    if models:
        lines.append(f".lib {spice.MODEL_LIBRARY} tt")
    lines += [".temp 25", f".param vdd={VDD:g}"]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_netlist(folder, paths):
    path = Path(folder) / "cells.spice"
    path.write_text("\n".join(Path(item).read_text() for item in paths))
    return path


def extracted_files():
    files = [EXTRACTED / f"{cell}.spice" for cell in OWN] + [EXTRACTED / "kit" / f"{cell}.spice" for cell in KIT]
    missing = [str(path) for path in files if not path.is_file()]
    assert not missing, f"run make extracted first: {', '.join(missing)} missing"
    return files


def setup_in(folder, netlist, models=True):
    return Setup(Path(netlist), write_header(folder, models), Path(folder) / "run", "tt", VDD)


def environment(setup, **changes):
    values = {"SIGNOFF_NETLIST": str(setup.netlist), "SIGNOFF_HEADER": str(setup.header),
              "SIGNOFF_DIR": str(setup.folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
              "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": f"{VDD:g}", "SIGNOFF_SEED": ""}
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


def run_main(bench, setup, **changes):
    """The bench as signoff starts it, in a process of its own."""
    variables = dict(os.environ, **environment(setup, **changes))
    for key in [key for key, value in changes.items() if value is None]:
        variables.pop(key, None)
    return subprocess.run([sys.executable, "-m", f"merta.benches.{bench}"], cwd=ROOT, env=variables,
                          capture_output=True, text=True)


def figures(lines):
    found = {}
    for line in lines:
        if FIGURE.match(line):
            name, value = (part.strip() for part in line.split("=", 1))
            found[name] = float(value)
    return found


def cell(name):
    return common.Cell(cells.cell_spec(name), None)


# benches on the extracted netlists at tt, each run once

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    return setup_in(folder, write_netlist(folder, extracted_files()))


@pytest.fixture(scope="module")
def runs(extracted):
    found = {}
    for name, module in BENCHES.items():
        setup = Setup.from_environment(environment(extracted, SIGNOFF_DIR=str(extracted.folder / name)))
        found[name] = common.run(module.measure, module.write, setup)
    return found


@pytest.mark.parametrize("bench", BENCHES)
def test_every_cell_is_measured(runs, bench):
    results, report = runs[bench]
    assert report.failed == []
    printed = figures(report.lines)
    kinds = {"dv": ("least_dv_mv", "vm_mv"),
             "balance": ("tplh_ps", "tphl_ps", "imbalance_pct", "arc_imbalance_pct", "energy_fj"),
             "static": ("static_max_ua", "static_mean_ua")}[bench]
    measured = ("MAJ3_X1", "GEN2_X1") if bench == "dv" else OWN + KIT
    for name in measured:
        for kind in kinds:
            assert math.isfinite(printed[f"{name}_{kind}"])
    if bench == "dv":
        for name in ("INV_X1",) + KIT:
            assert not any(key.startswith(name) for key in printed)
            assert f"# {name} has no comparator node, so it has no Delta V" in report.lines


def test_balanced_share_waits_for_every_logic_cell(runs):
    _, report = runs["balance"]
    assert "balanced_share_pct" not in figures(report.lines)
    note, = [line for line in report.lines if "balanced_share_pct" in line]
    assert note.startswith("#") and "BUF_X2, GEN3_X1, AND4_X1" in note


def test_arc_delays_can_be_read(runs):
    results, _ = runs["balance"]
    delays = results["MAJ3_X1"].delays()
    assert [label for label, _, _ in delays] == [arc.label for arc in cells.arcs(cells.cell_spec("MAJ3_X1"))]
    assert results["MAJ3_X1"].figures.tplh == max(rise for _, rise, _ in delays)
    assert results["MAJ3_X1"].figures.tphl == max(fall for _, _, fall in delays)
    assert all(0 < value < 1000 for _, rise, fall in delays for value in (rise, fall))


# cross-checks at one point

def test_least_dv_against_a_forced_sweep(runs, extracted, tmp_path):
    """One DC sweep forcing cmp at the least vector: zero current gives V_node, v(x) = v(cmp) gives V_M.

    The sweep's 1 mV step, read by linear interpolation, is good to well under 1 mV. Against a
    least Delta V of some 250 mV, a factor of 2 or a swapped sense would miss by 100 mV or more.
    """
    levels = runs["dv"][0]["MAJ3_X1"]
    spec = cells.cell_spec("MAJ3_X1")
    circuit = spice.subcircuits(extracted.netlist.read_text())["MAJ3_X1"]
    connections = dict(common.supplies("vdd"), **common.rails(spec, levels.vector), X="x")
    deck = "\n".join([
        "forced comparator node", f'.include "{extracted.header}"', circuit.probe("cmp", "probed"),
        f"vdd vdd 0 {VDD}", f"vpb vpb 0 {VDD}", f"vhi vhi 0 {VDD}", "vforce forced 0 0",
        common.instance("cell", circuit, connections, "probed", ("forced",)),
        *spice.control(["dc vforce 0 1.8 0.001", "meas dc found_node when i(vforce)=0",
                        "let difference = v(x) - v(forced)", "meas dc found_switch when difference=0",
                        spice.echo("v_node", "found_node"), spice.echo("v_m", "found_switch")]),
        ".end", ""])
    values = spice.parse(spice.run(deck, tmp_path, "forced"), ["v_node", "v_m"])
    distance = values["v_m"] - values["v_node"]
    expected = 1000 * (distance if levels.vector in spec.true else -distance)
    assert levels.least == pytest.approx(expected, abs=1.0)
    assert abs(expected) > 50


def test_static_of_maj3_against_its_delta_device(runs, extracted, tmp_path):
    """At A = B = C = 0 both pFETs feed cmp and only the delta device takes the current to VGND.

    The delta device's fingers are simulated alone with their drains at the comparator node's level. The
    output inverter's input then sits near VPWR, so the inverter draws a few nA of some 240 uA.
    A tolerance of 0.5 % lies far inside the factor of 2 or the change of sign of a wrong reading.
    """
    currents = runs["static"][0]["MAJ3_X1"]
    circuit = spice.subcircuits(extracted.netlist.read_text())["MAJ3_X1"]
    gated = [line.split() for line in circuit.body if line.startswith("X") and line.split()[2] == "VPWR"]
    deltas = [words for words in gated if "nfet" in words[5]]
    assert deltas
    fingers = []
    for number, delta in enumerate(deltas):
        drain, source = ("dx", "0") if delta[1] == "cmp" else ("0", "dx")
        fingers.append(" ".join([f"xdelta{number}", drain, "vdd", source, "0"] + delta[5:]))
    deck = "\n".join([
        "delta device alone", f'.include "{extracted.header}"', circuit.probe("cmp", "probed"),
        f"vdd vdd 0 {VDD}", f"vpb vpb 0 {VDD}",
        common.instance("cell", circuit, dict(common.supplies("vdd"), A="0", B="0", C="0", X="x"), "probed",
                        ("level",)),
        "ecopy copy 0 level 0 1", "vsense copy dx 0",
        *fingers,
        *spice.control(["op", "let current = abs(i(vsense))", spice.echo("delta_current", "current")]),
        ".end", ""])
    alone = spice.parse(spice.run(deck, tmp_path, "delta"), ["delta_current"])["delta_current"]
    assert currents[0] == pytest.approx(1e6 * alone, rel=0.005)
    assert currents[0] > 10


def test_arc_delays_against_the_liberty_table(runs):
    """MAJ3_X1 pin A at the bench's point, against lib/merta_hd__tt.lib at the same slew and load.

    The Liberty carries the slowest side state of each edge, so it is set against the largest rise
    and the largest fall over A's arcs. Its load is a capacitor of four INV_X1 pin capacitances where
    the bench has four inverters, whose gate charge moves with their own switching, so 10 % is
    allowed. Pin A makes the output rise in about 240 ps and fall in about 390 ps, so a swapped edge
    misses by about 40 % and a factor of 2 by 50 %.
    """
    library = liberty.read(ROOT / "lib" / "merta_hd__tt.lib")
    load = 4 * library.cells["INV_X1"].pins["A"].capacitance
    timing, = [timing for timing in library.cells["MAJ3_X1"].pins["X"].timings
               if timing.related_pin == "A" and not timing.when]
    table_rise = 1000 * timing.tables["cell_rise"].lookup(balance.SLEW_NS, load)
    table_fall = 1000 * timing.tables["cell_fall"].lookup(balance.SLEW_NS, load)

    delays = [(rise, fall) for label, rise, fall in runs["balance"][0]["MAJ3_X1"].delays() if label.startswith("A ")]
    assert len(delays) == 2
    bench_rise = max(rise for rise, _ in delays)
    bench_fall = max(fall for _, fall in delays)

    assert bench_rise == pytest.approx(table_rise, rel=0.10)
    assert bench_fall == pytest.approx(table_fall, rel=0.10)
    assert abs(table_rise - table_fall) > 0.3 * table_fall


@pytest.fixture(scope="module")
def switched(tmp_path_factory):
    """The switched inverter of tests/cases/benches, measured by balance and static without device models."""
    folder = tmp_path_factory.mktemp("switched")
    setup = setup_in(folder, write_netlist(folder, [CASES / "switched_inverter.spice"]), models=False)
    found = {}
    for name in ("balance", "static"):
        module = BENCHES[name]
        part = Setup(setup.netlist, setup.header, setup.folder / name, "tt", VDD)
        found[name] = common.run(module.measure, module.write, part)
    return found


def test_static_against_resistors(switched):
    """VDD over 36 kOhm with A low and over 18 kOhm with A high; a swapped sense reads negative."""
    currents = switched["static"][0]["INV_X1"]
    assert currents[0] == pytest.approx(1e6 * VDD / 36e3, rel=1e-4)
    assert currents[1] == pytest.approx(1e6 * VDD / 18e3, rel=1e-4)
    printed = figures(switched["static"][1].lines)
    assert printed["INV_X1_static_max_ua"] == pytest.approx(100.0, rel=1e-4)
    assert printed["INV_X1_static_mean_ua"] == pytest.approx(75.0, rel=1e-4)


def test_delays_and_energy_against_hand(switched):
    """Delays of RC ln 2 with R x 18 fF, and an energy of 18 fF x VDD^2 over two transitions.

    The pull-down starts as A rises through 1.2 V and the pull-up as it falls through 0.6 V,
    each 0.3 V from the 50 % point, which the 0.1 ns (20 to 80 %) ramp crosses in 27.8 ps.
    The static 100 uA and 50 uA change at 0.9 V and must drop out of the energy. The cycle
    spends 3.0 ns high and 2.6 ns low, so exchanging the two states' currents would add 36 fJ
    to the 58 fJ of a cycle. 1 % is far tighter than that, or than the factor of 2 between
    rise and fall.
    """
    result = switched["balance"][0]["INV_X1"]
    lag = 1e3 * 0.3 / VDD * spice.full_ramp(balance.SLEW_NS)
    load = 10e-15 + common.LOADS * 2e-15
    assert result.figures.tplh == pytest.approx(lag + 1e12 * math.log(2) * 10e3 * load, rel=0.01)
    assert result.figures.tphl == pytest.approx(lag + 1e12 * math.log(2) * 5e3 * load, rel=0.01)
    assert result.energy_fj == pytest.approx(1e15 * load * VDD ** 2 / 2, rel=0.01)
    printed = figures(switched["balance"][1].lines)
    assert printed["INV_X1_energy_fj"] == pytest.approx(result.energy_fj, rel=1e-9)


# picks

def dv_values(levels, switching_point=0.85):
    values = {"maj3_x1_vm": switching_point}
    values.update({f"maj3_x1_v{vector}": level for vector, level in levels.items()})
    return values


def quiet_levels(spec):
    return {vector: 0.0 if vector in spec.true else VDD for vector in dv.bearing_vectors(spec)}


@pytest.mark.parametrize("low, high", [(3, 5), (5, 3)])
def test_least_dv_in_either_order(low, high):
    spec = cells.cell_spec("MAJ3_X1")
    levels = quiet_levels(spec)
    levels[low] = 0.85 - 0.120
    levels[high] = 0.85 - 0.150
    found = dv.read(cell("MAJ3_X1"), dv_values(levels), VDD)
    assert found.vector == low
    assert found.least == pytest.approx(120.0)


def test_least_dv_across_the_sets():
    spec = cells.cell_spec("MAJ3_X1")
    levels = quiet_levels(spec)
    levels[spec.true[0]] = 0.85 - 0.3
    levels[spec.false[0]] = 0.85 + 0.2
    found = dv.read(cell("MAJ3_X1"), dv_values(levels), VDD)
    assert (found.vector, found.least) == (spec.false[0], pytest.approx(200.0))


def balance_values(pairs, name="maj3_x1"):
    values = {}
    for number, (rise, fall) in enumerate(pairs):
        node = f"{name}_a{number}"
        values.update({f"{node}_rise": rise * 1e-12, f"{node}_fall": fall * 1e-12, f"{node}_q": 2e-14})
        values.update({f"{node}_{sample}": 0.0 for sample in balance.SAMPLES})
    return values


@pytest.mark.parametrize("slow", [0, 1])
def test_largest_delays_and_worst_arc_in_either_order(slow):
    pairs = [(100.0, 100.0)] * 6
    pairs[slow] = (240.0, 80.0)
    pairs[1 - slow] = (120.0, 200.0)
    found = balance.read(cell("MAJ3_X1"), balance_values(pairs), VDD)
    assert found.figures.tplh == 240.0
    assert found.figures.tphl == 200.0
    assert found.figures.worst_arc == slow
    assert found.figures.arc_pct == pytest.approx(100.0)


def test_delay_outside_the_half_period_fails():
    pairs = [(100.0, 100.0)] * 6
    pairs[2] = (100.0, -5.0)
    with pytest.raises(CellError, match="outside"):
        balance.read(cell("MAJ3_X1"), balance_values(pairs), VDD)


def test_unsettled_state_fails():
    values = balance_values([(100.0, 100.0)] * 6)
    values["maj3_x1_a3_high_early"] = 120e-6
    values["maj3_x1_a3_high"] = 100e-6
    with pytest.raises(CellError, match="settled"):
        balance.read(cell("MAJ3_X1"), values, VDD)


def test_energy_takes_out_each_state():
    """3.0 ns from crossing to crossing in the high state and 2.6 ns in the low one."""
    currents = {"low": 1e-6, "high_early": 200e-6, "high": 200e-6, "end": 1e-6}
    charge = 30e-15 / VDD + 1e-6 * 2.6e-9 + 200e-6 * 3.0e-9
    assert balance.cycle_energy(VDD, charge, currents) == pytest.approx(30e-15, rel=1e-6)
    swapped = dict(currents, low=200e-6, high=1e-6, high_early=1e-6, end=200e-6)
    assert balance.cycle_energy(VDD, charge, swapped) == pytest.approx(30e-15 + VDD * 199e-6 * 0.4e-9, rel=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_static_largest_in_either_order(order):
    currents = dict(zip(order, (5.0, 245.0)))
    assert static.largest_vector(currents) == order[1]
    report = common.Report()
    library = common.Library({"INV_X1": cell("INV_X1")}, [])
    static.write(None, library, {"INV_X1": currents}, report)
    printed = figures(report.lines)
    assert printed == {"INV_X1_static_max_ua": 245.0, "INV_X1_static_mean_ua": 125.0}
    assert f"# INV_X1 draws the most at A = {order[1]}, VPWR only" in report.lines


def cell_result(cell_pct):
    arc = balance.ArcResult(cells.arcs(cells.cell_spec("INV_X1"))[0], 100.0, 100.0, 20.0)
    return balance.CellResult((arc,), cells.Balance(100.0, 100.0, cell_pct, cell_pct, 0), 20.0)


def share_of(imbalances):
    report = common.Report()
    balance.write(None, common.Library({}, []), {name: cell_result(value) for name, value in imbalances.items()},
                  report)
    return figures(report.lines).get("balanced_share_pct"), report


@pytest.mark.parametrize("first, second", [(15.0, 15.01), (15.01, 15.0)])
def test_balanced_share_counts_15_and_refuses_15_01(first, second):
    imbalances = dict.fromkeys(cells.LOGIC_CELLS, 40.0)
    imbalances["INV_X1"] = first
    imbalances["MAJ3_X1"] = second
    share, report = share_of(imbalances)
    assert share == pytest.approx(100.0 / 6)
    assert "balanced_share_pct = 16.66666667" in report.lines


def test_balanced_share_is_not_printed_while_a_cell_is_missing():
    imbalances = dict.fromkeys(cells.LOGIC_CELLS, 5.0)
    del imbalances["GEN3_X1"]
    share, report = share_of(imbalances)
    assert share is None
    assert "# balanced_share_pct is not printed: GEN3_X1 not measured" in report.lines


# printing

@pytest.mark.parametrize("value, text", [(99.96, "99.96"), (100.0004, "100.0004"), (15.004, "15.004"),
                                         (14.9996, "14.9996"), (-0.04, "-0.04"), (100.00000000000009, "100"),
                                         (3.816e-4, "0.0003816"), (2.5e-6, "2.5e-06")])
def test_figure_text(value, text):
    assert common.figure_text(value) == text
    assert float(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_figure_text_refuses_what_is_not_finite(value):
    with pytest.raises(CellError):
        common.figure_text(value)


@pytest.mark.parametrize("distance, text", [(0.09996, "99.96"), (-0.00004, "-0.04")])
def test_dv_just_past_100_mv_and_its_sign(distance, text):
    spec = cells.cell_spec("MAJ3_X1")
    levels = quiet_levels(spec)
    levels[spec.true[1]] = 0.85 - distance
    library = common.Library({"MAJ3_X1": cell("MAJ3_X1")}, [])
    report = common.Report()
    dv.write(None, library, {"MAJ3_X1": dv.read(cell("MAJ3_X1"), dv_values(levels), VDD)}, report)
    assert f"MAJ3_X1_least_dv_mv = {text}" in report.lines
    assert f"MAJ3_X1_dv_{spec.label(spec.true[1])}_mv = {text}" in report.lines


# mismatch bench

def mismatch_values(levels, outputs):
    values = dv_values(levels)
    values.update({f"maj3_x1_v{vector}_out": level for vector, level in outputs.items()})
    return values


def due_outputs(spec):
    return {vector: VDD * spec.table[vector] for vector in dv.bearing_vectors(spec)}


def mismatch_report(sample, setup=None):
    report = common.Report()
    library = common.Library({"MAJ3_X1": cell("MAJ3_X1")}, [])
    setup = setup or Setup(Path("cells.spice"), Path("header.spice"), Path("run"), "tt", VDD)
    mismatch.write(setup, library, {"MAJ3_X1": sample}, report)
    return report


@pytest.mark.parametrize("due, level, wrong", [(1, 0.9001, 0), (1, 0.8999, 1), (1, 0.9, 1),
                                               (0, 0.8999, 0), (0, 0.9001, 1), (0, 0.9, 1)])
def test_wrong_outputs_on_each_side_of_half_vdd(due, level, wrong):
    spec = cells.cell_spec("MAJ3_X1")
    vector = spec.true[1] if due else spec.false[2]
    outputs = due_outputs(spec)
    outputs[vector] = level
    sample = mismatch.read(cell("MAJ3_X1"), mismatch_values(quiet_levels(spec), outputs), VDD)
    assert sample.wrong == (vector,) * wrong
    report = mismatch_report(sample)
    assert f"MAJ3_X1_wrong_outputs = {wrong}" in report.lines
    assert any(line.startswith("# MAJ3_X1 output X = ") for line in report.lines) == bool(wrong)


def test_wrong_outputs_counts_every_vector():
    spec = cells.cell_spec("MAJ3_X1")
    outputs = {vector: VDD - level for vector, level in due_outputs(spec).items()}
    sample = mismatch.read(cell("MAJ3_X1"), mismatch_values(quiet_levels(spec), outputs), VDD)
    assert len(sample.wrong) == 6
    assert "MAJ3_X1_wrong_outputs = 6" in mismatch_report(sample).lines


@pytest.mark.parametrize("low, high", [(3, 5), (5, 3)])
def test_mismatch_least_dv_in_either_order(low, high):
    spec = cells.cell_spec("MAJ3_X1")
    levels = quiet_levels(spec)
    levels[low] = 0.85 - 0.120
    levels[high] = 0.85 - 0.150
    sample = mismatch.read(cell("MAJ3_X1"), mismatch_values(levels, due_outputs(spec)), VDD)
    assert sample.levels.vector == low
    printed = figures(mismatch_report(sample).lines)
    assert printed["MAJ3_X1_least_dv_mv"] == pytest.approx(120.0)
    assert printed[f"MAJ3_X1_dv_{spec.label(high)}_mv"] == pytest.approx(150.0)
    assert printed["MAJ3_X1_wrong_outputs"] == 0


def test_mismatch_missing_output_fails(fake_setup, tmp_path):
    fake = tmp_path / "partial_ngspice.py"
    shutil.copy(CASES / "partial_ngspice.py", fake)
    fake.chmod(0o755)
    result = run_main("mismatch", fake_setup, NGSPICE=str(fake))
    assert result.returncode != 0
    assert not [line for line in result.stdout.splitlines() if FIGURE.match(line)]
    assert "1 values missing from the ngspice output: maj3_x1_v" in result.stderr


def sample_header(folder, seed):
    """A sample's header as signoff writes it: the tt_mm section and the seed; no seed gives plain tt."""
    section = "tt" if seed is None else "tt_mm"
    lines = [f"* {section}", f".lib {spice.MODEL_LIBRARY} {section}", f".option seed={seed or 1}", ".temp 25",
             f".param vdd={VDD:g}"]
    path = Path(folder) / f"header_{seed}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def maj3_samples(tmp_path_factory):
    """The mismatch bench on extracted MAJ3_X1 at seeds 1 and 2 and without mismatch, and dv without it."""
    folder = tmp_path_factory.mktemp("samples")
    netlist = EXTRACTED / "MAJ3_X1.spice"
    assert netlist.is_file(), f"run make extracted first: {netlist} missing"
    found = {}
    for key, module, seed in (("seed 1", mismatch, 1), ("seed 2", mismatch, 2), ("nominal", mismatch, None),
                              ("dv", dv, None)):
        setup = Setup(netlist, sample_header(folder, seed), folder / key.replace(" ", "_"), "tt", VDD)
        results, report = common.run(module.measure, module.write, setup)
        assert report.failed == []
        found[key] = results["MAJ3_X1"]
    return found


def test_mismatch_samples_differ(maj3_samples):
    first, second = maj3_samples["seed 1"].levels, maj3_samples["seed 2"].levels
    changes = [abs(first.delta[vector] - second.delta[vector]) for vector in first.delta]
    assert max(changes) > 1.0
    assert first.switching_point != second.switching_point


def test_mismatch_without_a_sample_is_the_dv_figure(maj3_samples):
    """The mismatch bench finds the switching point by a coarse sweep and a fine one around its crossing."""
    nominal, levels = maj3_samples["nominal"], maj3_samples["dv"]
    assert nominal.levels.least == pytest.approx(levels.least, abs=1.0)
    assert nominal.levels.switching_point == pytest.approx(levels.switching_point, abs=1e-3)
    assert nominal.levels.vector == levels.vector
    assert nominal.wrong == ()


# bad input

@pytest.fixture
def fake_setup(tmp_path):
    return setup_in(tmp_path, write_netlist(tmp_path, [CASES / "maj3.spice", CASES / "switched_inverter.spice"]),
                    models=False)


@pytest.mark.parametrize("script, message", [("silent_ngspice.py", "did not run in hsa compatibility mode"),
                                             ("garbage_ngspice.py", "did not run in hsa compatibility mode"),
                                             ("garbled_ngspice.py", "is not a number")])
@pytest.mark.parametrize("bench", COMMANDS)
def test_bad_ngspice_output_fails(fake_setup, tmp_path, bench, script, message):
    fake = tmp_path / script
    shutil.copy(CASES / script, fake)
    fake.chmod(0o755)
    result = run_main(bench, fake_setup, NGSPICE=str(fake))
    assert result.returncode != 0
    assert not [line for line in result.stdout.splitlines() if FIGURE.match(line)]
    assert message in result.stderr


@pytest.mark.parametrize("bench", COMMANDS)
def test_missing_netlist_fails(fake_setup, tmp_path, bench):
    for changes in ({"SIGNOFF_NETLIST": None}, {"SIGNOFF_NETLIST": str(tmp_path / "absent.spice")}):
        result = run_main(bench, fake_setup, **changes)
        assert result.returncode != 0
        assert result.stdout.strip() == ""
        assert "SIGNOFF_NETLIST" in result.stderr


@pytest.mark.parametrize("bench", ["dv", "mismatch"])
def test_netlist_without_cmp_fails(tmp_path, bench):
    setup = setup_in(tmp_path, write_netlist(tmp_path, [CASES / "maj3_no_cmp.spice"]), models=False)
    result = run_main(bench, setup)
    assert result.returncode != 0
    assert not [line for line in result.stdout.splitlines() if FIGURE.match(line)]
    assert "MAJ3_X1 has no node cmp" in result.stdout + result.stderr


@pytest.mark.parametrize("text, message", [
    (".subckt INV_X1 A VGND VNB VPB VPWR Y\nR1 A Y 1k\n", "no .ends"),
    (".subckt INV_X1 A VGND VNB VPB VPWR Y\n.subckt MAJ3_X1 A B C VGND VNB VPB VPWR X\n.ends\n.ends\n", "inside"),
    ("* nothing here\n", "no .subckt"),
    (".subckt TAP VGND VNB VPB VPWR\n.ends\n", "no cell that the benches measure"),
])
def test_garbled_or_empty_netlist_fails(tmp_path, text, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(BenchError, match=message):
        common.read_library(netlist)
    result = run_main("static", setup_in(tmp_path, netlist, models=False))
    assert result.returncode != 0 and result.stdout.strip() == ""


def test_wrong_ports_fail_that_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt INV_X1 A VGND VPB VPWR Y\nR1 A Y 1k\n.ends\n")
    library = common.read_library(netlist)
    assert library.cells == {}
    assert "INV_X1 has ports" in library.faults["INV_X1"]


def test_loads_need_the_library_inverter():
    library = common.Library({"MAJ3_X1": cell("MAJ3_X1")}, [])
    with pytest.raises(CellError, match="INV_X1"):
        library.inverter_for("MAJ3_X1")
    with pytest.raises(CellError, match=cells.KIT_INVERTER):
        library.inverter_for(cells.kit_twin("MAJ3_X1"))


@pytest.mark.parametrize("changes, message", [({"SIGNOFF_VDD": "1.8V"}, "not a number"),
                                              ({"SIGNOFF_VDD": "0"}, "SIGNOFF_VDD"),
                                              ({"SIGNOFF_HEADER": None}, "SIGNOFF_HEADER"),
                                              ({"SIGNOFF_DIR": ""}, "SIGNOFF_DIR")])
def test_setup_refuses_a_bad_environment(fake_setup, changes, message):
    with pytest.raises(BenchError, match=message):
        Setup.from_environment(environment(fake_setup, **changes))
