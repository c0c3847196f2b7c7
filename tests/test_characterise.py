import dataclasses
import shutil

import pytest

from merta import cells, characterise, lef, liberty, rules, spice
from merta.characterise import CharacteriseError, Result, Run
from merta.spice import SpiceError

TT = characterise.CORNERS[0]
CORNERS = ((0, 0), (6, 6), (3, 3))


def screen(**states):
    """{state: {point: {"rise": r, "fall": f}}} from state=[(r, f) at each point of CORNERS]."""
    return {state: {point: {"rise": rise, "fall": fall} for point, (rise, fall) in zip(CORNERS, values)}
            for state, values in states.items()}


# the slowest side state

def test_pick_takes_the_slower_state_in_either_order():
    first = screen(quick=[(0.05, 0.05), (1.0, 1.0), (0.2, 0.2)], slow=[(0.08, 0.07), (1.5, 1.2), (0.3, 0.25)])
    second = dict(reversed(list(first.items())))
    for case in (first, second):
        picks = characterise.pick_slowest(case)
        assert picks["rise"] == ("slow", 0.0)
        assert picks["fall"] == ("slow", 0.0)


def test_pick_chooses_each_edge_apart():
    # the state that slows the rise speeds the fall
    case = screen(high=[(0.09, 0.04), (1.6, 0.9), (0.3, 0.1)], low=[(0.05, 0.07), (1.1, 1.3), (0.2, 0.3)])
    for order in (case, dict(reversed(list(case.items())))):
        picks = characterise.pick_slowest(order)
        assert picks["rise"][0] == "high"
        assert picks["fall"][0] == "low"


def test_pick_weighs_every_screened_point():
    # faster at the light corner by 10 %, slower at the heavy one by 40 %
    case = screen(light=[(0.10, 0.1), (1.0, 1.0), (0.2, 0.2)], heavy=[(0.09, 0.1), (1.4, 1.0), (0.2, 0.2)])
    picks = characterise.pick_slowest(case)
    assert picks["rise"] == ("heavy", pytest.approx(0.1))
    assert characterise.rivals(case, "rise", "heavy") == ["light"]
    assert characterise.rivals(case, "fall", "light") == []


def test_a_rival_must_be_slower_by_more_than_one_percent():
    # of its own delay: 1.0100 is 0.99 % over 1.0, and 1.0103 is 1.02 %
    assert characterise.RIVAL_SHARE == 0.01
    near = screen(pick=[(1.0, 1.0)] * 3, other=[(1.0100, 1.0)] * 3)
    past = screen(pick=[(1.0, 1.0)] * 3, other=[(1.0103, 1.0)] * 3)
    assert characterise.rivals(near, "rise", "pick") == []
    assert characterise.rivals(past, "rise", "pick") == ["other"]


def test_pick_handles_delays_below_zero():
    case = screen(early=[(-0.30, 0.1), (0.5, 0.5), (0.1, 0.1)], late=[(-0.10, 0.1), (0.5, 0.5), (0.1, 0.1)])
    assert characterise.pick_slowest(case)["rise"] == ("late", 0.0)


def test_pick_keeps_the_first_of_equal_states():
    case = screen(one=[(0.1, 0.1)] * 3, two=[(0.1, 0.1)] * 3)
    assert characterise.pick_slowest(case)["rise"] == ("one", 0.0)
    assert characterise.pick_slowest(dict(reversed(list(case.items()))))["fall"] == ("two", 0.0)
    assert characterise.rivals(case, "rise", "one") == []


def test_pick_refuses_nothing_and_uneven_screens():
    with pytest.raises(CharacteriseError):
        characterise.pick_slowest({})
    uneven = screen(one=[(0.1, 0.1)] * 3, two=[(0.1, 0.1)] * 3)
    del uneven["two"][(3, 3)]
    with pytest.raises(CharacteriseError):
        characterise.pick_slowest(uneven)


def grid_result(spec, side, point, delay):
    run = Run("A", cells.arcs(spec)[0].side_vector(spec) | side, True, 0.1, 0.01, True, 1.0, point)
    return Result(run, energy=delay / 10, charge=1e-15, edge="rise", delay=delay, slew=delay / 2)


def test_tables_take_the_slower_state_at_each_point_in_either_order():
    spec = cells.cell_spec("INV_X1")
    points = [(s, l) for s in range(7) for l in range(7)]
    first = [grid_result(spec, 0, point, 0.2 if point == (2, 3) else 0.1) for point in points]
    second = [grid_result(spec, 0, point, 0.1 if point == (2, 3) else 0.2) for point in points]
    falls = [Result(result.run, result.energy, result.charge, "fall", 0.05, 0.05) for result in first]
    for results in (first + second + falls, second + first + falls):
        tables = characterise.grid_tables(spec, results)
        assert tables["A", "rise"]["delay"][2][3] == 0.2
        assert tables["A", "rise"]["slew"][2][3] == 0.1
        assert tables["A", "rise"]["delay"][0][0] == 0.2


def test_tables_refuse_a_missing_point():
    spec = cells.cell_spec("INV_X1")
    results = [grid_result(spec, 0, (s, l), 0.1) for s in range(7) for l in range(7) if (s, l) != (6, 6)]
    with pytest.raises(CharacteriseError, match="incomplete"):
        characterise.grid_tables(spec, results)


# cell facts

def test_functions_of_the_cells():
    assert characterise.function_text(cells.cell_spec("INV_X1")) == "(!A)"
    assert characterise.function_text(cells.cell_spec("MAJ3_X1")) == "(A&B) | (A&C) | (B&C)"
    assert characterise.function_text(cells.cell_spec("GEN2_X1")) == "G1 | (P1&G0)"
    assert characterise.when_text(cells.cell_spec("MAJ3_X1"), 0b101) == "A&!B&C"


def test_areas_come_from_the_lef():
    areas = lef.areas(characterise.LEF)
    assert areas["INV_X1"] == pytest.approx(3 * 0.46 * 2.72)
    assert areas["TAP"] == pytest.approx(0.46 * 2.72)
    assert areas["FILL"] == pytest.approx(0.46 * 2.72)


# failures leave no Liberty

def fake_inverter(folder):
    folder.mkdir()
    (folder / "INV_X1.spice").write_text("* a stand-in\n.subckt INV_X1 A VGND VNB VPB VPWR Y\n"
                                         "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
                                         "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n.ends\n")
    return folder


def stale_liberty(folder):
    folder.mkdir()
    path = folder / "merta_hd__tt.lib"
    path.write_text("an old library\n")
    return path


def test_a_missing_netlist_fails_with_no_liberty(tmp_path):
    stale = stale_liberty(tmp_path / "lib")
    (tmp_path / "extracted").mkdir()
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        characterise.characterise(("INV_X1",), (TT,), tmp_path / "extracted", tmp_path / "lib", tmp_path / "runs")
    assert not stale.exists()
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("output", ["", "static0 = 1e-9\nlevel0 = 1.8\n", "static0 = nan\nlevel0 = 1.8\n",
                                    "static0 = 1e-9\nstatic0 = 1e-9\n"])
def test_garbled_ngspice_output_fails_with_no_liberty(tmp_path, monkeypatch, output):
    stale = stale_liberty(tmp_path / "lib")
    monkeypatch.setattr(characterise, "run_all", lambda jobs: [output for _ in jobs])
    with pytest.raises(SpiceError):
        characterise.characterise(("INV_X1",), (TT,), fake_inverter(tmp_path / "extracted"), tmp_path / "lib",
                                  tmp_path / "runs")
    assert not stale.exists()
    assert not list((tmp_path / "lib").iterdir())


def test_a_failed_ngspice_run_prints_its_own_error_lines(tmp_path, monkeypatch, capsys):
    missing = tmp_path / "nokit.lib.spice"
    monkeypatch.setattr(spice, "MODEL_LIBRARY", missing)
    monkeypatch.setattr(characterise, "RUNS", tmp_path / "runs")
    assert characterise.main(["--corner", "tt", "--out", str(tmp_path / "lib")]) == 1
    printed = capsys.readouterr().err
    assert printed.startswith("characterise: ngspice exited with 1 on ")
    assert f"  Error: Could not find library file {missing}\n" in printed


def inverter_values(end):
    return {"static0": 1e-12, "static1": 1e-9, "level0": 1.8, "level1": 0.001, "r0_qpwr": -2e-15, "r0_qpb": 0.0,
            "r0_qin": -3.6e-15, "r0_end": end, "r0_delay": 5e-11, "r0_slew": 4e-11}


def test_an_output_more_than_two_percent_from_its_level_has_not_settled():
    # the output must end within 36 mV of the level that the operating point gives
    run = Run("A", 0, True, 0.1, 0.01, True, 0.5)
    with pytest.raises(CharacteriseError, match="window is too short"):
        characterise.read_results("INV_X1", [run], inverter_values(0.0375))
    _, (result,) = characterise.read_results("INV_X1", [run], inverter_values(0.0355))
    assert result.edge == "fall"
    assert result.delay == pytest.approx(0.05)
    assert result.charge == pytest.approx(3.6e-15)


def test_energy_is_from_the_supplies_less_the_static_power_and_the_load():
    # a rising output: 1.8 V x 20 fC drawn, less 1 nW over the run, less 10 fF x 1.8 V squared
    run = Run("A", 1, False, 0.1, 0.01, True, 0.5)
    values = inverter_values(1.8)
    values["r0_qpwr"] = -20e-15
    _, (result,) = characterise.read_results("INV_X1", [run], values)
    span = (run.stop - characterise.START_NS) * 1e-9
    assert result.edge == "rise"
    assert result.energy == pytest.approx((1.8 * 20e-15 - 1e-12 * span - 0.01e-12 * 1.8 ** 2) * 1e12)


# ngspice: one grid point at two steps, and one leakage state against a second simulation

STEP_POINT = (0.1, 0.0125)
LEAKAGE_VECTOR = 0b100
STEP_TOLERANCE_PS = 1.0
STEP_TOLERANCE_SHARE = 0.01


def independent_leakage_deck(netlist, spec, vector):
    """Inputs on DC sources and the current read where it returns to ground."""
    lines = ["* static current of one vector", *TT.lines(), netlist.text(),
             f"xdut {' '.join(port.lower() for port in netlist.ports)} {spec.name}",
             "vvgnd vgnd 0 0", "vvnb vnb 0 0", f"vvpb vpb 0 {characterise.VDD}", f"vvpwr vpwr 0 {characterise.VDD}"]
    lines += [f"vin_{pin.lower()} {pin.lower()} 0 {characterise.VDD * value}" for pin, value in spec.pins(vector).items()]
    body = ["op", "let returned = i(vvgnd) + i(vvnb)", spice.echo("returned", "returned")]
    return "\n".join(lines + spice.control(body) + [".end", ""])


# the reference step is well below the fastest edge of any cell
REFERENCE_STEP_PS = 1
# BUF_X2's output rises in under 20 ps at the grid's fastest ramp and lightest load, where a 10 ps step gave a
# slew 2.6 ps too slow in merta_12t
FAST_POINT = (0.03, 0.0005)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("characterise")
    spec = cells.cell_spec("MAJ3_X1")
    netlist = characterise.load_netlist("MAJ3_X1")
    arc = next(arc for arc in cells.arcs(spec) if arc.pin == "A" and dict(arc.side) == {"B": 0, "C": 1})
    slew, load = STEP_POINT
    cases = {"MAJ3_X1": (netlist, Run("A", arc.side_vector(spec), True, slew, load, True,
                                      characterise.screening_window(load)))}
    slew, load = FAST_POINT
    cases["BUF_X2"] = (characterise.load_netlist("BUF_X2"),
                       Run("A", 0, True, slew, load, True, characterise.screening_window(load)))

    # as in the characteriser, the screen's run at the largest step gives the output slew that sets the step
    jobs = [characterise.session(cell, loaded, TT, [run], "screen", folder) for cell, (loaded, run) in cases.items()]
    screened = [characterise.read_results(cell, [run], found)[1][0]
                for (cell, (_, run)), found in zip(cases.items(), characterise.sessions(jobs))]
    steps = {cell: characterise.step_for(result.slew) for cell, result in zip(cases, screened)}
    jobs = []
    for cell, (loaded, run) in cases.items():
        jobs.append(characterise.session(cell, loaded, TT, [dataclasses.replace(run, step=steps[cell])], "step", folder))
        jobs.append(characterise.session(cell, loaded, TT, [run], "reference", folder, REFERENCE_STEP_PS))
    jobs.append(characterise.session("MAJ3_X1", netlist, TT, [], "leakage", folder))
    independent = (independent_leakage_deck(netlist, spec, LEAKAGE_VECTOR), folder / "independent", "op")
    *outputs, returned = spice.run_all([job for job, _ in jobs] + [independent])
    values = [spice.parse(output, names) for output, (_, names) in zip(outputs, jobs)]
    found = {}
    for number, (cell, (_, run)) in enumerate(cases.items()):
        found[cell] = [characterise.read_results(cell, [run], values[2 * number + offset])[1][0] for offset in (0, 1)]
    return {"steps": found, "step_ps": steps,
            "static": characterise.read_results("MAJ3_X1", [], values[4])[0],
            "returned": spice.parse(returned, ["returned"])["returned"]}


@pytest.mark.parametrize("cell", ["MAJ3_X1", "BUF_X2"])
def test_one_grid_point_at_its_step_and_a_finer_one(simulated, cell):
    coarse, fine = simulated["steps"][cell]
    step = simulated["step_ps"][cell]
    assert coarse.edge == fine.edge == "rise"
    for kind in ("delay", "slew"):
        value, reference = getattr(coarse, kind), getattr(fine, kind)
        allowed = max(STEP_TOLERANCE_SHARE * abs(reference), STEP_TOLERANCE_PS / 1000)
        assert abs(value - reference) <= allowed, \
            f"{cell} {kind}: {value} ns at {step} ps, {reference} ns at {REFERENCE_STEP_PS} ps"


def test_fast_edge_gets_a_finer_step(simulated):
    # MAJ3_X1's output takes about 50 ps from 20 to 80 % at its point, BUF_X2's under 20 ps at its own
    assert simulated["step_ps"]["MAJ3_X1"] == characterise.MAX_STEP_PS
    assert simulated["step_ps"]["BUF_X2"] < 5


@pytest.mark.parametrize("slew, step", [
    (0.0439, 10), (0.04, 10), (0.0399, 9), (0.012, 3), (0.0119, 2), (0.008, 2), (0.001, 2), (1.5, 10)])
def test_step_is_a_quarter_of_the_slew_within_its_limits(slew, step):
    assert characterise.step_for(slew) == step


@pytest.mark.parametrize("slew", [0.0, -0.01, float("nan")])
def test_slew_that_gives_no_step_fails(slew):
    with pytest.raises(characterise.CharacteriseError, match="gives no step"):
        characterise.step_for(slew)


def test_leakage_agrees_with_an_operating_point(simulated):
    static = simulated["static"]
    current = static[LEAKAGE_VECTOR] / characterise.VDD
    assert current == pytest.approx(simulated["returned"], rel=0.01)
    # a swapped vector or a factor of 2 would show: the state's neighbours differ by more than 10 %
    others = [value for vector, value in static.items() if vector != LEAKAGE_VECTOR]
    assert all(abs(value / static[LEAKAGE_VECTOR] - 1) > 0.1 for value in others)
    # a fighting state, far above the leakage of any state without a fight
    assert current > 10e-6


# between grid points

@pytest.mark.xfail(reason="listed miss: with MAJ3_X1 at three times its comparator widths the table lies 6.5 % "
                          "from ngspice here; it stands on signoff/pending as release:case:liberty_between_points")
def test_table_between_points_against_ngspice(tmp_path):
    """The committed tt table at the centre of a grid cell against the slower of the two rise states.

    The table takes the slower state at each grid point and interpolates in between, as STA does,
    so the reference is the slower of the two side states simulated at the centre itself.
    """
    spec = cells.cell_spec("MAJ3_X1")
    netlist = characterise.load_netlist("MAJ3_X1")
    slew = (characterise.SLEWS[5] * characterise.SLEWS[6]) ** 0.5
    load = (characterise.LOADS[4] * characterise.LOADS[5]) ** 0.5
    states = [arc for arc in cells.arcs(spec) if arc.pin == "A"]
    runs = [Run("A", arc.side_vector(spec), True, slew, load, True, characterise.screening_window(load))
            for arc in states]
    job, names = characterise.session("MAJ3_X1", netlist, TT, runs, "between", tmp_path)
    results = characterise.read_results("MAJ3_X1", runs, spice.parse(spice.run(*job), names))[1]
    simulated = max(result.delay for result in results)

    library = liberty.read(characterise.ROOT / "lib" / "merta_hd__tt.lib")
    timing, = [timing for timing in library.cells["MAJ3_X1"].pins["X"].timings
               if timing.related_pin == "A" and not timing.when]
    table = timing.tables["cell_rise"].lookup(slew, load)
    assert abs(table - simulated) <= max(0.05 * abs(simulated), 0.002), f"table {table} ns, ngspice {simulated} ns"


# library parameter

TWELVE_LEF = characterise.ROOT / "lef" / "merta_12t.lef"


def test_merta_hd_keeps_its_folders_and_header():
    hd = characterise.target()
    assert (hd.netlists, hd.lef, hd.runs, hd.command) == (characterise.NETLISTS, characterise.LEF, characterise.RUNS,
                                                          "make lib")
    committed = (characterise.ROOT / "lib" / "merta_hd__tt.lib").read_text().splitlines()[:2]
    assert [f"/* {line} */" for line in characterise.generated_lines(TT)] == committed


def test_merta_12t_derives_its_folders_and_names():
    twelve = characterise.target("merta_12t")
    assert twelve.netlists == characterise.ROOT / "build" / "extracted" / "12t"
    assert twelve.lef == TWELVE_LEF
    assert twelve.runs == characterise.RUNS / "12t"
    assert characterise.output_path("out", TT, "merta_12t").name == "merta_12t__tt.lib"
    first, second = characterise.generated_lines(TT, twelve)
    assert first.startswith("Generated by `make lib-12t` (python3 -m merta.characterise --library merta_12t)")
    assert second.startswith("merta_12t at tt: ngspice on build/extracted/12t,")


def test_a_library_not_in_the_table_fails_before_anything_is_removed(tmp_path):
    stale = stale_liberty(tmp_path / "lib")
    with pytest.raises(CharacteriseError, match="'nokit' is not in the rule table"):
        characterise.characterise(("INV_X1",), (TT,), fake_inverter(tmp_path / "extracted"), tmp_path / "lib",
                                  tmp_path / "runs", library="nokit")
    assert characterise.main(["--library", "nokit", "--out", str(tmp_path / "lib"),
                              "--summary", str(tmp_path / "summary.json")]) == 1
    assert stale.exists()
    assert not (tmp_path / "runs").exists() and not (tmp_path / "summary.json").exists()


def test_a_failed_12t_run_removes_its_own_liberty_only(tmp_path):
    folder = tmp_path / "lib"
    folder.mkdir()
    hd, twelve = folder / "merta_hd__tt.lib", folder / "merta_12t__tt.lib"
    for path in (hd, twelve):
        path.write_text("an old library\n")
    (tmp_path / "extracted").mkdir()
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        characterise.characterise(("INV_X1",), (TT,), tmp_path / "extracted", folder, tmp_path / "runs",
                                  library="merta_12t")
    assert hd.exists() and not twelve.exists()


def test_merta_12t_areas_are_the_12t_sites():
    # INV_X1 is three sites wide on both templates, so only the height differs
    areas = lef.areas(TWELVE_LEF)
    assert areas["INV_X1"] == pytest.approx(3 * 0.46 * 4.08)
    assert areas["TAP"] == pytest.approx(0.46 * 4.08)
    assert lef.areas(characterise.LEF)["INV_X1"] == pytest.approx(3 * 0.46 * 2.72)


@pytest.mark.parametrize("corner", characterise.CORNERS, ids=lambda corner: corner.name)
def test_committed_12t_liberty_names_its_library_and_areas(corner):
    path = characterise.ROOT / "lib" / f"merta_12t__{corner.name}.lib"
    assert path.read_text().startswith("/* Generated by `make lib-12t`")
    library = liberty.read(path)
    assert library.name == f"merta_12t__{corner.name}"
    areas = lef.areas(TWELVE_LEF)
    assert set(library.cells) == set(areas)
    for name, cell in library.cells.items():
        assert cell.area == pytest.approx(areas[name]), name


# tie

TIE_VALUES = {"static": 1e-17, "level_HI": 1.8, "level_LO": 0.0}


@pytest.mark.parametrize("pin, level", [("HI", 1.621), ("LO", 0.179)])
def test_tie_output_within_ten_percent_of_its_supply_is_taken(pin, level):
    assert characterise.read_tie("TIE", dict(TIE_VALUES, **{f"level_{pin}": level})) is None


@pytest.mark.parametrize("pin, level", [("HI", 1.619), ("LO", 0.181), ("HI", 0.0), ("LO", 1.8)])
def test_tie_output_past_ten_percent_of_its_supply_fails(pin, level):
    with pytest.raises(CharacteriseError, match=f"{pin} is at"):
        characterise.read_tie("TIE", dict(TIE_VALUES, **{f"level_{pin}": level}))


@pytest.mark.parametrize("static, stated", [(1.8e-12, 1.8e-12), (1.79e-12, None), (-1.79e-12, None)])
def test_tie_static_power_is_stated_only_where_ngspice_resolves_it(static, stated):
    assert characterise.read_tie("TIE", dict(TIE_VALUES, static=static)) == stated


def test_tie_taking_in_power_fails():
    with pytest.raises(CharacteriseError, match="take in"):
        characterise.read_tie("TIE", dict(TIE_VALUES, static=-1.8e-12))


@pytest.mark.parametrize("output", ["", "static = 1e-17\nlevel_HI = 1.8\n", "static = 1e-17\nlevel_HI = 1.8\nlevel_LO = x\n"])
def test_garbled_tie_output_fails_with_no_liberty(tmp_path, monkeypatch, output):
    stale = stale_liberty(tmp_path / "lib")
    extracted = fake_inverter(tmp_path / "extracted")
    shutil.copy(characterise.NETLISTS / "TIE.spice", extracted)
    monkeypatch.setattr(characterise, "run_all", lambda jobs: [output for _ in jobs])
    with pytest.raises(SpiceError):
        characterise.characterise(("TIE",), (TT,), extracted, tmp_path / "lib", tmp_path / "runs")
    assert not stale.exists()


def test_tie_with_other_ports_is_refused(tmp_path):
    folder = tmp_path / "extracted"
    folder.mkdir()
    text = (characterise.NETLISTS / "TIE.spice").read_text().replace("VPWR HI LO", "VPWR LO HI", 1)
    (folder / "TIE.spice").write_text(text)
    with pytest.raises(CharacteriseError, match="expected VGND VNB VPB VPWR HI LO"):
        characterise.load_netlist("TIE", folder)


@pytest.mark.parametrize("corner", characterise.CORNERS, ids=lambda corner: corner.name)
@pytest.mark.parametrize("library", ["merta_hd", "merta_12t"])
def test_committed_tie_cell(library, corner):
    found = liberty.read(characterise.ROOT / "lib" / f"{library}__{corner.name}.lib").cells["TIE"]
    assert {name: (pin.direction, pin.function) for name, pin in found.pins.items()} == {
        "HI": ("output", "1"), "LO": ("output", "0")}
    assert all(not pin.timings and not pin.internal_power for pin in found.pins.values())
    assert found.area == pytest.approx(3 * 0.46 * rules.template(library).height / 1000)
    # both devices conduct with no voltage across them, so nothing leaks that ngspice resolves
    assert found.cell_leakage_power is None and found.leakage == []


def power_up_deck(netlist):
    """The supplies ramp from 0 in 1 ns with every node at 0, as at power-up."""
    lines = ["* TIE from power-up", *TT.lines(), netlist.text(), "xdut vgnd vnb vpb vpwr hi lo TIE",
             "vvgnd vgnd 0 0", "vvnb vnb 0 0", "vvpb vpb 0 pwl(0 0 1n 1.8)", "vvpwr vpwr 0 pwl(0 0 1n 1.8)"]
    body = ["tran 10p 5n uic", "let high = v(hi)[length(v(hi)) - 1]", "let low = v(lo)[length(v(lo)) - 1]",
            spice.echo("high", "high"), spice.echo("low", "low")]
    return "\n".join(lines + spice.control(body) + [".end", ""])


def test_tie_levels_agree_with_a_power_up_transient(tmp_path):
    netlist = characterise.load_netlist("TIE")
    text, names = characterise.tie_deck("TIE", netlist, TT)
    operating = spice.parse(spice.run(text, tmp_path / "op", "static"), names)
    assert characterise.read_tie("TIE", operating) is None
    ramped = spice.parse(spice.run(power_up_deck(netlist), tmp_path / "tran", "tran"), ["high", "low"])
    assert ramped["high"] == pytest.approx(operating["level_HI"], abs=0.01)
    assert ramped["low"] == pytest.approx(operating["level_LO"], abs=0.01)
    assert (operating["level_HI"], operating["level_LO"]) == (pytest.approx(1.8, abs=0.01), pytest.approx(0, abs=0.01))


# screening window

def test_screening_window_holds_the_slowest_output_rise_at_ss(tmp_path):
    """MAJ3_X1's output rise from 001 to 101 at ss and the largest load settles last of its arcs."""
    spec = cells.cell_spec("MAJ3_X1")
    netlist = characterise.load_netlist("MAJ3_X1")
    corner = characterise.CORNERS[1]
    load = characterise.LOADS[-1]
    arc, = [arc for arc in cells.arcs(spec) if arc.pin == "A" and spec.label(arc.side_vector(spec)) == "001"]
    run = Run("A", arc.side_vector(spec), True, characterise.SLEWS[0], load, True,
              characterise.screening_window(load))
    job, names = characterise.session("MAJ3_X1", netlist, corner, [run], "window", tmp_path)
    results = characterise.read_results("MAJ3_X1", [run], spice.parse(spice.run(*job), names))[1]
    assert results[0].edge == "rise"
    # 10 ns takes the output past 80 % (about 9 ns) but ends before it settles (1.61 V of 1.78 V at 10 ns)
    short = Run(run.pin, run.before, True, run.slew, load, True, 10.0)
    job, names = characterise.session("MAJ3_X1", netlist, corner, [short], "short", tmp_path)
    with pytest.raises(CharacteriseError, match="the window is too short"):
        characterise.read_results("MAJ3_X1", [short], spice.parse(spice.run(*job), names))


@pytest.mark.parametrize("window, step, stop", [
    (9.075, 10, 11.6), (9.08, 10, 11.6), (9.0801, 10, 11.61), (9.075, 4, 11.596), (9.075, 5, 11.595)])
def test_run_stops_on_a_whole_number_of_steps(window, step, stop):
    # a 1.5 ns ramp takes 2.5 ns from rail to rail, and every run starts at 0.02 ns
    run = Run("D", 15, False, 1.5, 0.18, True, window, (6, 6), step)
    assert run.stop == pytest.approx(stop, abs=1e-9)


def test_run_that_stopped_between_steps_now_finishes(tmp_path):
    # AND4_X1's D falling into 0.18 pF in merta_12t at tt once stopped at 11.595 ns, where ngspice was left a
    # last step of 1e-23 s and gave up
    netlist = characterise.load_netlist("AND4_X1", characterise.target("merta_12t").netlists)
    run = Run("D", 15, False, 1.5, 0.18, True, 9.075, (6, 6))
    job, names = characterise.session("AND4_X1", netlist, TT, [run], "stop", tmp_path)
    _, (result,) = characterise.read_results("AND4_X1", [run], characterise.sessions([(job, names)])[0])
    assert result.edge == "fall" and result.delay > 0
