import json
import math
import os
from dataclasses import dataclass
from pathlib import Path

from merta import frontplot, rules, spice, threshold
from merta.cells import arcs, cell_spec, imbalance
from merta.report import table
from merta.sizing.choice import GEN3_NAME, netlist_sizes, point_from_sizes, read_choice
from merta.cells import kit_twin
from merta.sizing.common import (APPLIED, APPLIED_CELLS, BUFFER_DRIVE, CORNERS, DV_FLOOR_MV, KIT_COMPARED, LAYOUT, NETLISTS,
                                 PROCESSES, RANK_STEP_PCT, REPORT, RUNS, SCREEN, SCREEN_BOUND, SIZED_CELLS,
                                 STATIC_LIMIT_UA, STEP_PS, STUDIED, TEMPERATURES, UNIT_L, Point, SizingError,
                                 delta_case, read_input, sizes, subset_of)
from merta.sizing.corners import screen_figures, thin_corners, wrong_corners
from merta.sizing.decks import full_figures, load_netlist, measure_delta_weights
from merta.sizing.gen3 import SKEWED as SKEWED_NAMES
from merta.sizing.gen3 import TRANSIENT_LIMIT, kit_pair_delays
from merta.sizing.mismatch import ATTEMPTS, BASE_SAMPLES, CHECK_SAMPLES, MISMATCH_NAME, SIGMA_TARGET, Scale
from merta.sizing.study import IMBALANCE_BOUND_PCT, SPEC_SCREEN, STUDY_NAME, check_entries, kit_delays

GEN3_TRANSIENTS_TEXT = str(TRANSIENT_LIMIT)


def millivolts(value):
    return f"{value:.0f}"


def chosen_figures(netlists, choice=None):
    """Figures of the chosen sizes, run on the netlists as they stand."""
    choice = Path(choice or APPLIED)
    chosen = read_choice(choice, APPLIED_CELLS)
    netlist_of = {cell: load_netlist(cell, netlists) for cell in APPLIED_CELLS}
    found = {}
    for cell, netlist in netlist_of.items():
        drawn = netlist_sizes(netlist)
        if drawn != chosen[cell]:
            raise SizingError(f"{netlist.source}: sizes differ from {choice} "
                              "(run python3 -m merta.sizing apply and make netlists)")
        found[cell] = point_from_sizes(cell, drawn)
    inverter = netlist_of["INV_X1"]
    inverter_size = sizes("INV_X1", found["INV_X1"])
    figures = {}
    for cell, point in found.items():
        netlist = netlist_of[cell]
        entry = full_figures(cell, netlist, inverter, inverter_size, [point], CORNERS)[0]
        if cell in LAYOUT:
            entry["screen"] = screen_figures(cell, netlist, inverter, inverter_size, point)
        figures[cell] = entry
    weights = measure_delta_weights([delta_case(cell, found[cell]) for cell in LAYOUT])
    for cell, weight in zip(LAYOUT, weights):
        figures[cell]["delta_weight"] = weight
    for cell in KIT_COMPARED:
        if cell == "GEN3_X1":
            figures[cell]["kit"] = {"name": "two sky130_fd_sc_hd__a21o_1 in series",
                                    "delays": kit_pair_delays(inverter, inverter_size)}
        else:
            figures[cell]["kit"] = {"name": kit_twin(cell), "delays": kit_delays(cell, inverter, inverter_size)}
    return found, figures


def device_rows(cell, point):
    return [(device, f"{rules.um(w):g}", f"{rules.um(l):g}", count)
            for device, (w, l, count) in sizes(cell, point).items()]


def knob_text(cell, point):
    if cell == "INV_X1":
        return f"n {rules.um(point.won):g}, p {rules.um(point.wop):g}"
    if cell == "BUF_X2":
        return f"first n {rules.um(point.wn):g}, first p {rules.um(point.wp):g}"
    text = f"W_n {rules.um(point.wn):g}, " if LAYOUT[cell]["n"] else ""
    text += f"W_p {rules.um(point.wp):g}, "
    if point.lp != UNIT_L:
        text += f"L_p {rules.um(point.lp):g}, "
    if LAYOUT[cell]["n"]:
        text += f"L_n {rules.um(point.ln):g}, "
    text += f"L_d {rules.um(point.ld):g}, out n {rules.um(point.won):g}, out p {rules.um(point.wop):g}"
    if point.lpo is not None:
        text += f", out L_n {rules.um(point.lo):g}, out L_p {rules.um(point.lpo):g}"
    elif point.lo != UNIT_L:
        text += f", out L {rules.um(point.lo):g}"
    return text


# sweep summary as the report reads it: a dict needs its keys, a list at least one item
NUMBER = "number"
COUNT = "count"
TEXT = "text"


@dataclass(frozen=True)
class Entries:
    """An object with any keys, every value of one shape."""
    shape: object


# lp and lo came with the long-channel study, so older summaries may lack them
POINT = {key: COUNT for key in ("wn", "wp", "ln", "ld", "won", "wop")}
CANDIDATE = {"point": POINT, "cell_pct": NUMBER, "arc_pct": NUMBER}
RATIO_RECORD = {
    "points": COUNT, "transients": COUNT, "grid": Entries([COUNT]),
    "candidates": [dict(CANDIDATE, least_dv={corner.name: NUMBER for corner in CORNERS})],
    "least_arc": dict(CANDIDATE, worst_arc=TEXT),
    "windows": [{"subset": [TEXT], "ld": COUNT, "delta": NUMBER, "low": NUMBER, "high": NUMBER,
                 "width": NUMBER}],
    "widest": {"subset": [TEXT], "delta": NUMBER},
}
INVERTER_RECORD = {"points": COUNT, "grid": Entries([COUNT]), "candidates": [CANDIDATE]}
BUFFER_RECORD = dict(INVERTER_RECORD, candidates=[dict(CANDIDATE, tplh=NUMBER, tphl=NUMBER)], cpu_seconds=NUMBER)
SCREEN_CANDIDATE = dict(CANDIDATE, worst_arc=TEXT, least_dv={corner.name: NUMBER for corner in SCREEN},
                        least_corner=TEXT, static_max={corner.name: NUMBER for corner in CORNERS})
AND4_RECORD = {
    "points": COUNT, "screened": COUNT, "static_checked": COUNT, "static": COUNT, "transients": COUNT,
    "faults": [],
    "grid": Entries([COUNT]), "candidates": [SCREEN_CANDIDATE], "picked": POINT, "chosen": POINT,
    "least_arc": dict(CANDIDATE, worst_arc=TEXT),
    "best": {"point": POINT, "corner": TEXT, "least_dv": NUMBER, "least_vector": TEXT},
    "windows": [{"subset": [TEXT], "ld": COUNT, "delta": NUMBER, "low": NUMBER}],
    "cpu_seconds": NUMBER,
}
RECORDS = {"INV_X1": INVERTER_RECORD, "BUF_X2": BUFFER_RECORD, "AND4_X1": AND4_RECORD}
SUMMARY_REMEDY = "run python3 -m merta.sizing sweep"


def check_shape(value, shape, path, place, remedy=SUMMARY_REMEDY):
    def fail(what):
        raise SizingError(f"{path}: {place or 'the top level'} {what} ({remedy})")

    if shape == NUMBER:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            fail("is not a number")
    elif shape == COUNT:
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            fail("is not a whole number")
    elif shape == TEXT:
        if not isinstance(value, str):
            fail("is not text")
    elif shape == []:
        if not isinstance(value, list):
            fail("is not a list")
    elif isinstance(shape, list):
        if not isinstance(value, list) or not value:
            fail("is not a list with items")
        for index, item in enumerate(value):
            check_shape(item, shape[0], path, f"{place}[{index}]", remedy)
    elif isinstance(shape, Entries):
        if not isinstance(value, dict) or not value:
            fail("is not an object with entries")
        for key, item in value.items():
            check_shape(item, shape.shape, path, f"{place}.{key}", remedy)
    else:
        if not isinstance(value, dict):
            fail("is not an object")
        for key, item in shape.items():
            if key not in value:
                fail(f"has no {key}")
            check_shape(value[key], item, path, f"{place}.{key}" if place else key, remedy)


def read_summary(path=None):
    """The sweep's summary, refused unless it holds every figure that the report prints."""
    path = Path(path or RUNS / "sweep.json")
    text = read_input(path, "sweep summary", SUMMARY_REMEDY)
    try:
        summary = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not valid JSON, {error.msg} at line {error.lineno} column {error.colno} "
                          f"({SUMMARY_REMEDY})") from None
    records = {cell: RECORDS.get(cell, RATIO_RECORD) for cell in SIZED_CELLS}
    check_shape(summary, {"cells": records, "cpu_seconds": NUMBER, "wall_seconds": NUMBER}, path, "")
    if "processes" in summary:
        check_shape(summary["processes"], COUNT, path, "processes")
        if summary["processes"] < 1:
            raise SizingError(f"{path}: processes is under 1 ({SUMMARY_REMEDY})")
    extra = sorted(set(summary["cells"]) - set(SIZED_CELLS))
    if extra:
        raise SizingError(f"{path}: cells.{extra[0]} is not a cell that the sweep sizes ({SUMMARY_REMEDY})")
    for cell in STUDIED:
        record = summary["cells"][cell]
        if not any(row["delta"] == record["widest"]["delta"] for row in record["windows"]):
            raise SizingError(f"{path}: cells.{cell}.widest.delta is in no row of its windows "
                              f"({SUMMARY_REMEDY})")
    return summary


def write_report(netlists=None, path=None, summary=None, choice=None, study=None, gen3=None, mismatch=None):
    """Rerun the chosen sizes and write the report, only once every figure is in hand."""
    netlists = netlists or NETLISTS
    path = Path(path or REPORT)
    checked = read_summary(summary)
    studied = read_study(study)
    generate = read_gen3_record(gen3)
    matched = read_mismatch_record(mismatch)
    found, figures = chosen_figures(netlists, choice)
    scaled = Scale(**matched["cells"]["GEN3_X1"]["scale"]).point(Point(**generate["chosen"]))
    if found["GEN3_X1"] != scaled:
        raise SizingError(f"GEN3_X1: the applied sizes are not the GEN3_X1 study's choice at its mismatch scale "
                          f"({GEN3_REMEDY} and python3 -m merta.sizing mismatch)")
    for cell, entry in matched["cells"].items():
        if vars(found[cell]) != chosen_attempt(entry)["point"]:
            raise SizingError(f"{cell}: the applied sizes are not those of the mismatch study ({MISMATCH_REMEDY})")
    plots = {cell: write_front(cell, studied["cells"][cell], path.parent).name for cell in STUDIED}
    text = render_report(checked, found, figures,
                         render_study(studied, plots) + render_gen3(generate, figures["GEN3_X1"])
                         + render_mismatch(matched),
                         studied["cells"])
    # the old report stays whole until the new one is complete on disk
    partial = path.with_name(path.name + ".partial")
    try:
        partial.write_text(text)
        os.replace(partial, path)
    except OSError as error:
        partial.unlink(missing_ok=True)
        raise SizingError(f"{path}: cannot write the report ({error.strerror})") from None
    return text


def listing(items):
    items = list(items)
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else items[0]


def corner_text_short(name):
    corner, = [corner for corner in SCREEN if corner.name == name]
    return f"{corner.process} {corner.temp:g} C"


def corner_text(screen, names):
    named = {corner.name: corner for corner in SCREEN}
    return listing(f"{named[name].process} {named[name].temp:g} C ({millivolts(screen[name]['least_dv'])} mV)"
                   for name in names)


def screen_lines(cell, screen):
    spec = cell_spec(cell)
    rows = []
    for process in PROCESSES:
        row = [process]
        for corner in SCREEN:
            if corner.process == process:
                data = screen[corner.name]
                row.append(f"{millivolts(data['least_dv'])} ({data['least_vector']})")
        rows.append(row)
    role = f"each held to {DV_FLOOR_MV:g} mV by the sweep" if cell in SCREEN_BOUND else "information only"
    out = [f"Least Delta V in mV, with its vector {'/'.join(spec.inputs)}, at every process corner and "
           f"temperature ({role}):", ""]
    out += table(["process"] + [f"{temp:g} C" for temp in TEMPERATURES], rows) + [""]
    wrong = wrong_corners(screen)
    thin = thin_corners(screen)
    if wrong:
        out.append(f"A negative least Delta V means that the cell computes a wrong output, which the chosen sizes "
                   f"of {cell} do at {corner_text(screen, wrong)}.")
    if thin:
        out.append(f"The output is right but the least Delta V is under {DV_FLOOR_MV:g} mV at "
                   f"{corner_text(screen, thin)}.")
    if wrong or thin:
        out.append("")
    return out


def render_report(summary, found, figures, studied=(), studied_cells=None):
    studied_cells = studied_cells or {}
    cells = summary["cells"]
    out = [
        "<!-- generated by make sizing (python3 -m merta.sizing sweep, python3 -m merta.sizing study, "
        "python3 -m merta.sizing gen3, python3 -m merta.sizing mismatch, python3 -m merta.sizing apply, make netlists, "
        "python3 -m merta.sizing report) -->",
        "",
        f"# Sizing of {listing(APPLIED_CELLS)}",
        "",
        f"The device sizes of {listing(cell for cell in SIZED_CELLS if cell not in STUDIED)} come from a "
        f"fixed-grid ngspice sweep, and those of {listing(STUDIED)} from the long-channel study below, which "
        "starts from the sweep's sizes. Both run on the schematic "
        "netlists (build/xschem/CELL.spice) without parasitics, at tt 25 C and ss 100 C with VDD = 1.8 V and "
        "the kit's models from libs.tech/combined. GEN3_X1 is sized by its own study, further below. ngspice runs single-threaded in the kit's hsa "
        "compatibility mode, which bins a fingered device on the width of one finger. Each point is its own "
        "subcircuit with its sizes written out and a fingered device written as parallel single fingers, "
        "as Magic extracts it, because sizes given as parameters simulate differently in that mode. "
        "Every figure in the "
        "tables of chosen sizes was rerun by `python3 -m merta.sizing report` on the netlists written from "
        "the schematics after `python3 -m merta.sizing apply`. The sizes in the schematics are kept in "
        "merta/study_choice.toml, the sweep's own choice in merta/sizing_choice.toml.",
        "",
        "In the sweep, a point of the grid must keep the least Delta V at 100 mV or more at both corners. "
        "Among those, "
        "the smallest cell imbalance at tt is chosen first and the smallest worst-arc imbalance second, "
        f"both compared in steps of {RANK_STEP_PCT:g} %. The DC screen runs first. Because the "
        "comparator node draws no DC current into the output inverter, its levels and the switching point "
        "V_M are simulated on separate grids and combined, and only the points that pass the screen get "
        "transients. The leading candidates are then simulated again as whole cells.",
        "",
        f"BUF_X2 has an output stage of {BUFFER_DRIVE} times INV_X1's chosen widths at the same length, in as "
        "many fingers as the rows need, and the sweep sizes its first stage only. Its grid is ranked as "
        "INV_X1's, by cell imbalance at tt in whole percent with ties to the smaller total width.",
        "",
        f"AND4_X1 has no n input, and its window is open above delta, so the sweep holds it to a least Delta V "
        f"of {DV_FLOOR_MV:g} mV at every one of the fifteen screen corners below rather than at tt and ss "
        f"only. A point must also draw at most {STATIC_LIMIT_UA:g} uA of largest static current at tt and at "
        "ss. The points within both bounds are ranked as the other ratio cells, and the first of the leading "
        "candidates that keeps both bounds again on the whole cell, at tt, ss and the fifteen screen corners, "
        "is chosen. Only the vectors that Delta V needs are simulated in the DC screen, because a deck of "
        "many whole cells takes several gigabytes in ngspice, and the static current of every vector is "
        "simulated on the ranked points from the top down until enough of them keep the limit.",
        "",
        f"The sweep's pick for AND4_X1 has an output pFET of {rules.um(cells['AND4_X1']['picked']['wop']):g} um, "
        f"and the chosen sizes widen it to {rules.um(cells['AND4_X1']['chosen']['wop']):g} um. Delta alone pulls "
        "its comparator node down, so the drain junctions and wiring on that node, which the schematic netlists "
        "leave out, slow the output rise of the extracted cell far more than the sweep sees. With the sweep's "
        "pick, signoff's balance bench at tt measured a cell imbalance of 14.4 % on the extracted merta_hd cell "
        "and 15.0 % on the extracted merta_12t cell, and 1.0 % on the merta_12t cell with a 1.2 um output pFET. "
        "Every figure of AND4_X1's chosen sizes below is of the widened cell, and the bounds of the sweep were "
        "checked on it again.",
        "",
        "Delays are taken at 50 % with a straight input ramp of 0.1 ns from 20 % to 80 %, a load of four "
        f"INV_X1 inputs and a maximum time step of {STEP_PS} ps. Delta V is V_M minus the comparator node "
        "on the true bearing vectors and the comparator node minus V_M on the false ones. The delta weight "
        "is the on-current of the delta device over that of one unit n device, both with gate and drain at "
        "VDD, at tt.",
        "",
        f"The chosen sizes of every ratio cell are also screened at the process corners {listing(PROCESSES)}, "
        f"each at {listing(f'{temp:g}' for temp in TEMPERATURES)} C, with the same decks for the comparator "
        "levels and V_M. These corners are not corners of the specification, and except for "
        f"{listing(SCREEN_BOUND)} they are information only.",
        "",
    ]
    out += ["## Chosen sizes", ""]
    for cell, point in found.items():
        entry = figures[cell]
        out += [f"### {cell}", ""]
        out += table(("instance", "W (um)", "L (um)", "nf"), device_rows(cell, point)) + [""]
        rows = []
        if cell in LAYOUT:
            rows.append(("S", "{" + ", ".join(subset_of(cell)) + "}"))
            rows.append(("delta", f"L_d = {rules.um(point.ld):g} um, weight {entry['delta_weight']:.3f} at tt"))
            for corner in CORNERS:
                data = entry["corners"][corner.name]
                rows.append((f"least Delta V, {corner.name} (mV)",
                             f"{millivolts(data['least_dv'])} (vector {'/'.join(cell_spec(cell).inputs)} = "
                             f"{data['least_vector']}, V_M {data['vm']:.3f} V)"))
        rows.append(("tpLH, tt (ps)", f"{entry['tplh']:.1f}"))
        rows.append(("tpHL, tt (ps)", f"{entry['tphl']:.1f}"))
        rows.append(("cell imbalance, tt (%)", f"{entry['cell_pct']:.1f}"))
        rows.append(("worst-arc imbalance, tt (%)", f"{entry['arc_pct']:.1f} (arc {entry['worst_arc']})"))
        for corner in CORNERS:
            data = entry["corners"][corner.name]
            rows.append((f"static current, {corner.name}, max / mean (uA)",
                         f"{data['static_max']:.3g} / {data['static_mean']:.3g}"))
        out += table(("figure", "value"), rows) + [""]
        if cell in LAYOUT:
            out += screen_lines(cell, entry["screen"])
        arc_rows = [(arc.label, f"{rise:.1f}", f"{fall:.1f}", f"{imbalance(rise, fall):.1f}")
                    for arc, (rise, fall) in zip(arcs(cell_spec(cell)), entry["delays"])]
        head = ("arc", "output rise (ps)", "output fall (ps)", "imbalance (%)")
        if cell in KIT_COMPARED:
            kit = entry["kit"]
            if len(kit["delays"]) != len(arc_rows):
                raise SizingError(f"{cell}: {len(kit['delays'])} kit arcs for {len(arc_rows)} arcs")
            arc_rows = [row + (f"{rise:.1f}", f"{fall:.1f}") for row, (rise, fall) in zip(arc_rows, kit["delays"])]
            head += ("kit rise (ps)", "kit fall (ps)")
            out += [f"Arcs at tt, beside {kit['name']} from the kit's schematic-level netlist "
                    "(libs.ref/sky130_fd_sc_hd/spice) in the same delay bench with the same four INV_X1 loads:", ""]
        else:
            out += ["Arcs at tt:", ""]
        out += table(head, arc_rows) + [""]

    out += ["## Candidates", ""]
    for cell, data in cells.items():
        out += [f"### {cell}", ""]
        grid = ", ".join(f"{key} {'/'.join(f'{rules.um(v):g}' for v in values)}"
                         for key, values in data["grid"].items())
        if cell in SCREEN_BOUND:
            out.append(f"The grid ({grid}, in um) holds {data['points']} points. {data['screened']} of them keep "
                       f"a least Delta V of {DV_FLOOR_MV:g} mV at all fifteen screen corners in the DC screen and "
                       f"were run as transients, of which {len(data['faults'])} failed. The largest static "
                       f"current of whole cells was then simulated in rank order on {data['static_checked']} "
                       f"points, of which {data['static']} draw at most {STATIC_LIMIT_UA:g} uA at tt and ss. "
                       "The leading ones of those are below. L_p is the length of the p inputs, and the output "
                       "inverter keeps L = 0.15 um.")
        elif cell in LAYOUT:
            out.append(f"The grid ({grid}, in um) holds {data['points']} points. "
                       f"{data['transients']} of them passed the DC screen and were run as transients.")
        elif cell == "BUF_X2":
            chosen = Point(**data["chosen"])
            out.append(f"The grid of the first stage ({grid}, in um) holds {data['points']} points, each run as "
                       f"a transient with four INV_X1 loads and the output stage at n {rules.um(chosen.won):g} "
                       f"and p {rules.um(chosen.wop):g} um. Ties in whole percent go to the smaller total width.")
        else:
            out.append(f"The grid ({grid}, in um) holds {data['points']} points, each run as a transient "
                       "with four loads of its own sizes. Ties in whole percent go to the smaller total width.")
        out.append("")
        rows = []
        for rank, candidate in enumerate(data["candidates"], 1):
            point = Point(**candidate["point"])
            row = [rank, knob_text(cell, point), f"{candidate['cell_pct']:.1f}", f"{candidate['arc_pct']:.1f}"]
            if cell in SCREEN_BOUND:
                name = candidate["least_corner"]
                row += [f"{millivolts(candidate['least_dv'][name])} ({corner_text_short(name)})",
                        f"{candidate['static_max']['tt']:.1f}", f"{candidate['static_max']['ss']:.1f}"]
            elif cell in LAYOUT:
                row += [millivolts(candidate["least_dv"]["tt"]), millivolts(candidate["least_dv"]["ss"])]
            elif cell == "BUF_X2":
                row += [f"{candidate['tplh']:.1f}", f"{candidate['tphl']:.1f}"]
            rows.append(row)
        head = ["rank", "sizes (um)", "cell imbalance (%)", "worst arc (%)"]
        if cell in SCREEN_BOUND:
            head += ["least Delta V, screen (mV)", "static max, tt (uA)", "static max, ss (uA)"]
        elif cell in LAYOUT:
            head += ["least Delta V tt (mV)", "least Delta V ss (mV)"]
        elif cell == "BUF_X2":
            head += ["tpLH (ps)", "tpHL (ps)"]
        out += table(head, rows) + [""]
        if cell in SCREEN_BOUND:
            picked = [rank for rank, candidate in enumerate(data["candidates"], 1)
                      if candidate["point"] == data["picked"]]
            if len(picked) != 1:
                raise SizingError(f"{cell}: the sweep's pick is not exactly one of the candidates")
            if picked[0] != 1:
                out.append(f"Candidate {picked[0]} is chosen, because the whole cell of every candidate ranked "
                           "above it falls outside a bound.")
                out.append("")
            best = data["best"]
            out.append(f"The highest least Delta V over the fifteen screen corners that any point of the grid "
                       f"reaches is {millivolts(best['least_dv'])} mV, at {knob_text(cell, Point(**best['point']))} "
                       f"um, where it is least at {corner_text_short(best['corner'])} on vector "
                       f"{best['least_vector']}.")
            out.append("")
        if "least_arc" in data:
            best = data["least_arc"]
            out.append(f"The least worst-arc imbalance of all transients of the grid was {best['arc_pct']:.1f} % "
                       f"(arc {best['worst_arc']}), at {knob_text(cell, Point(**best['point']))} um, where the "
                       f"cell imbalance was {best['cell_pct']:.1f} %.")
            out.append("")

    out += ["## Windows", ""]
    out.append("The delta weights of the grid's delta lengths, against a 0.42/0.15 um unit n device at tt, "
               "give these windows of k = (p unit conductance)/(n unit conductance) for every S. The width is "
               "k_hi/k_lo.")
    out.append("")
    for cell in STUDIED:
        subsets = []
        for row in cells[cell]["windows"]:
            if row["subset"] not in subsets:
                subsets.append(row["subset"])
        shapes = {}
        for row in cells[cell]["windows"]:
            shapes.setdefault(tuple(row["subset"]), []).append((row["low"], row["high"]))
        shown = [subsets[0]] + [s for s in subsets[1:] if shapes[tuple(s)] != shapes[tuple(subsets[0])]]
        rows = [("{" + ", ".join(row["subset"]) + "}", f"{rules.um(row['ld']):g}", f"{row['delta']:.3f}",
                 f"{row['low']:.3f}", f"{row['high']:.3f}", f"{row['width']:.3f}")
                for row in cells[cell]["windows"] if row["subset"] in shown]
        out += [f"### {cell}", ""]
        out += table(("S", "L_d (um)", "delta", "k_lo", "k_hi", "width"), rows) + [""]
        hidden = [s for s in subsets if s not in shown]
        if hidden:
            out.append(f"S = {' and '.join('{' + ', '.join(s) + '}' for s in hidden)} give the same windows as "
                       f"{{{', '.join(shown[0])}}}.")
        widest = cells[cell]["widest"]
        length = next(row["ld"] for row in cells[cell]["windows"] if row["delta"] == widest["delta"])
        out.append(f"The widest window is at S = {{{', '.join(widest['subset'])}}} with delta "
                   f"{widest['delta']:.3f} (L_d = {rules.um(length):g} um). Equal widths go to the smaller "
                   f"delta. The schematic's S is {{{', '.join(threshold.CELLS[cell].subset)}}}.")
        out.append("")
    for cell in SCREEN_BOUND:
        subset = "{" + ", ".join(threshold.CELLS[cell].subset) + "}"
        rows = [(f"{rules.um(row['ld']):g}", f"{row['delta']:.3f}", f"{row['low']:.3f}", "infinite")
                for row in cells[cell]["windows"]]
        out += [f"### {cell}", ""]
        out.append(f"{cell} has S = {subset} and no n input, so its form is Rt(delta/(Abar + Bbar + Cbar + Dbar)). "
                   "The true vector 1111 turns every pull-up off, so k_hi is infinite and k_lo is the delta weight "
                   "of the false vectors with one input at 0. The window is k above delta, and the sweep's "
                   "delta lengths give:")
        out.append("")
        out += table(("S", "L_d (um)", "delta", "k_lo", "k_hi"), [(subset,) + row for row in rows]) + [""]
        point = found[cell]
        out.append(f"The chosen L_d = {rules.um(point.ld):g} um gives delta {figures[cell]['delta_weight']:.3f} "
                   "at tt, rerun on the applied sizes, so its window is k above that value.")
        out.append("")

    out += ["## Objectives not met", ""]
    misses = []
    for cell, entry in figures.items():
        if entry["cell_pct"] > 15:
            misses.append(f"{cell} has a cell imbalance of {entry['cell_pct']:.1f} % at tt, over 15 %.")
        if entry["arc_pct"] > 15:
            line = (f"{cell} has a worst-arc imbalance of {entry['arc_pct']:.1f} % at tt (arc "
                    f"{entry['worst_arc']}), over the 15 % stretch goal.")
            best = cells.get(cell, {}).get("least_arc")
            if best and best["arc_pct"] > 15:
                line += f" No point of the sweep's grid reaches it (the least there is {best['arc_pct']:.1f} %)"
                line += (", because inputs on pFETs are slow to make the output fall and inputs on nFETs are slow "
                         "to make it rise." if cell in STUDIED else ".")
            misses.append(line)
        over = [f"{entry['corners'][c.name]['static_max']:.0f} uA at {c.name}" for c in CORNERS
                if entry["corners"][c.name]["static_max"] > STATIC_LIMIT_UA]
        if over:
            misses.append(f"{cell} draws up to {' and '.join(over)}, over the {STATIC_LIMIT_UA:g} uA stretch "
                          "limit.")
        if cell == "GEN3_X1":
            below = [name for name in SKEWED_NAMES if entry["screen"][name]["least_dv"] < DV_FLOOR_MV]
            if below:
                misses.append(f"{cell} has a least Delta V under {DV_FLOOR_MV:g} mV at "
                              f"{corner_text(entry['screen'], below)}, the skewed corners of the second review.")
        if cell in SCREEN_BOUND:
            below = wrong_corners(entry["screen"]) + thin_corners(entry["screen"])
            if below:
                misses.append(f"{cell} has a least Delta V under {DV_FLOOR_MV:g} mV at "
                              f"{corner_text(entry['screen'], below)}.")
    for cell, record in studied_cells.items():
        if record.get("rule") == "limit":
            final, kit = record["final"], record["kit"]
            misses.append(f"{cell} has a worst delay of {max(final['tplh'], final['tphl']):.1f} ps at tt, slower "
                          f"than {kit['name']} ({kit['delay']:.1f} ps in the same bench); no admissible point "
                          f"within {STATIC_LIMIT_UA:g} uA is as fast.")
    out += ([f"- {line}" for line in misses] or ["Every objective was met."]) + [""]

    out += list(studied)

    out += ["## Run", ""]
    # a summary without a process count leaves the wall time without it rather than guess
    wall = f"{summary['wall_seconds'] / 60:.1f} minutes of wall time"
    if "processes" in summary:
        wall += f", at most {summary['processes']} single-threaded ngspice processes at a time"
    parts = [f"{cell} took {cells[cell]['cpu_seconds'] / 60:.1f} CPU-minutes" for cell in SIZED_CELLS
             if "cpu_seconds" in RECORDS.get(cell, {})]
    out.append(f"Of the sweep's ngspice time, {listing(parts)}.")
    out.append(f"The sweep took {summary['cpu_seconds'] / 60:.1f} CPU-minutes of ngspice ({wall}).")
    out.append("")
    return "\n".join(out)


# study report

FRONT_PLOT = "sizing_front_{cell}.svg"
STUDY_REMEDY = "run python3 -m merta.sizing study"
STUDY_ENTRY = {"point": POINT, "static_max": NUMBER, "static_mean": NUMBER, "delay": NUMBER, "cell_pct": NUMBER,
               "arc_pct": NUMBER, "worst_arc": TEXT,
               "least_dv": {corner.name: NUMBER for corner in SCREEN}}
FINAL_RECORD = {"corners": {corner.name: {"least_dv": NUMBER, "static_max": NUMBER, "static_mean": NUMBER}
                            for corner in CORNERS},
                "tplh": NUMBER, "tphl": NUMBER, "cell_pct": NUMBER, "arc_pct": NUMBER, "worst_arc": TEXT,
                "screen": {corner.name: {"least_dv": NUMBER, "least_vector": TEXT} for corner in SCREEN}}
STUDY_RECORD = {
    "points": COUNT, "screened": COUNT, "transients": COUNT, "ceiling": NUMBER, "grid": Entries([COUNT]),
    "kit": {"name": TEXT, "delay": NUMBER}, "front": [STUDY_ENTRY], "admissible": COUNT, "eligible": COUNT,
    "best_anywhere": {corner.name: {"least_dv": NUMBER, "point": POINT} for corner in SCREEN},
    "best_transient": {corner.name: NUMBER for corner in SCREEN},
    "entries": [STUDY_ENTRY], "today": FINAL_RECORD,
}


def load_summary(path, kind, remedy):
    text = read_input(path, kind, remedy)
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not valid JSON, {error.msg} at line {error.lineno} ({remedy})") from None


def read_study(path=None):
    """The study's summary, refused unless it holds every figure that the report prints."""
    path = Path(path or RUNS / STUDY_NAME)
    summary = load_summary(path, "study summary", STUDY_REMEDY)
    check_shape(summary, {"cells": {cell: STUDY_RECORD for cell in STUDIED}, "cpu_seconds": NUMBER,
                          "wall_seconds": NUMBER}, path, "")
    for cell in STUDIED:
        record = summary["cells"][cell]
        if "chosen" in record:
            check_shape(record, {"chosen": POINT, "final": FINAL_RECORD}, path, f"cells.{cell}")
        if "variants" in record:
            check_shape(record["variants"], [{"point": POINT, "least_dv": {corner.name: NUMBER for corner in SCREEN}}],
                        path, f"cells.{cell}.variants")
        try:
            check_entries(record["entries"], f"{path}: cells.{cell}.entries")
            check_entries(record["front"], f"{path}: cells.{cell}.front")
        except SizingError as error:
            raise SizingError(f"{error} ({STUDY_REMEDY})") from None
    return summary


def write_front(cell, record, folder):
    """The front of one cell as an SVG beside the report, with the sweep's and the chosen point marked."""
    front = [(entry["delay"], entry["static_max"]) for entry in record["front"]]
    today = record["today"]
    marks = [("sweep", max(today["tplh"], today["tphl"]), today["corners"]["tt"]["static_max"], "#b03030")]
    if "chosen" in record:
        final = record["final"]
        marks.append(("chosen", max(final["tplh"], final["tphl"]), final["corners"]["tt"]["static_max"], "#208040"))
    lines = [(record["kit"]["name"].replace(KIT_PREFIX_TEXT, ""), record["kit"]["delay"], "#666")]
    try:
        text = frontplot.front_svg(f"{cell}: static current against worst delay, tt 25 C", front, marks,
                                   "worst delay, four INV_X1 loads (ps)", "largest static current (uA)", lines)
    except frontplot.PlotError as error:
        raise SizingError(f"{cell}: {error}") from None
    path = Path(folder) / FRONT_PLOT.format(cell=cell)
    path.write_text(text)
    return path


KIT_PREFIX_TEXT = "sky130_fd_sc_hd__"


def screen_table(screen):
    rows = []
    for process in PROCESSES:
        row = [process]
        for corner in SCREEN:
            if corner.process == process:
                data = screen[corner.name]
                row.append(f"{millivolts(data['least_dv'])} ({data['least_vector']})" if isinstance(data, dict)
                           else millivolts(data))
        rows.append(row)
    return table(["process"] + [f"{temp:g} C" for temp in TEMPERATURES], rows)


def figure_rows(final, kit_delay, kit_name):
    rows = []
    for corner in CORNERS:
        rows.append((f"least Delta V, {corner.name} (mV)", millivolts(final["corners"][corner.name]["least_dv"])))
    rows.append(("cell imbalance, tt (%)", f"{final['cell_pct']:.1f}"))
    rows.append(("worst-arc imbalance, tt (%)", f"{final['arc_pct']:.1f} (arc {final['worst_arc']})"))
    rows.append(("worst delay, tt (ps)", f"{max(final['tplh'], final['tphl']):.1f} ({kit_name} {kit_delay:.1f})"))
    for corner in CORNERS:
        data = final["corners"][corner.name]
        rows.append((f"static current, {corner.name}, max / mean (uA)",
                     f"{data['static_max']:.3g} / {data['static_mean']:.3g}"))
    return rows


def render_study(study, plots):
    named = {corner.name: corner for corner in SCREEN}
    out = ["## Long-channel study", ""]
    out.append("The study looks for the least static current that keeps a ratio cell correct and no slower than "
               "its kit twin. It runs on the same schematic netlists and benches as the sweep, with the "
               "comparator's input devices and the delta device allowed long channels. Each point's static "
               "current is the current from VPWR at DC with the inputs at the rails, and its largest and mean "
               "values over all input vectors are taken as in the static bench of sign-off. The kit twin "
               "(sky130_fd_sc_hd__maj3_1 for MAJ3_X1, sky130_fd_sc_hd__a21o_1 for GEN2_X1) is read at run time "
               "from the kit's schematic-level netlist (libs.ref/sky130_fd_sc_hd/spice) and timed in the same "
               "delay bench with the same four INV_X1 loads.")
    out.append("")
    out.append(f"A point is admissible when its least Delta V is {DV_FLOOR_MV:g} mV or more at tt 25 C and ss "
               f"100 C and its cell imbalance at tt is {IMBALANCE_BOUND_PCT:g} % or less. Among the admissible "
               "points whose worst delay at tt does not exceed the kit twin's, the least largest static current "
               f"at tt is chosen. Where that current is over the specification's {STATIC_LIMIT_UA:g} uA, the "
               f"fastest admissible point within {STATIC_LIMIT_UA:g} uA is chosen instead, ties to the lesser "
               "current. The DC screen combines comparator levels and V_M as the sweep does, at all "
               "fifteen screen corners. Only survivors that draw less than the sweep's sizes at tt get a "
               "transient. A transient that fails on its own, mostly an output that does not reach 50 % inside "
               "the 1.3 ns window of the bench, is counted and leaves the point out.")
    out.append("")
    out += ["### Grid", ""]
    rows = []
    for cell, record in study["cells"].items():
        grid = ", ".join(f"{key} {'/'.join(f'{rules.um(v):g}' for v in values)}"
                         for key, values in record["grid"].items())
        rows.append((cell, grid, record["points"], record["screened"], record["transients"],
                     len(record.get("faults", [])), record["admissible"], record["eligible"]))
    out += table(("cell", "grid (um)", "points", "pass DC at tt and ss", "under the sweep's current",
                  "transient failed", "admissible", "no slower than kit"), rows) + [""]
    out.append("The p inputs have length L_p and the n inputs L_n. The delta device is one device 0.42 um wide "
               "and L_d long. The output inverter keeps L = 0.15 um in the grid.")
    out.append("")

    for cell, record in study["cells"].items():
        kit = record["kit"]
        out += [f"### {cell}", ""]
        out.append(f"![front of {cell}]({plots[cell]})")
        out.append("")
        out.append(f"The front holds the admissible points that no other admissible point beats in both largest "
                   f"static current and worst delay at tt. The kit twin {kit['name']} has a worst delay of "
                   f"{kit['delay']:.1f} ps in the same bench.")
        out.append("")
        rows = [(knob_text(cell, Point(**entry["point"])), f"{entry['static_max']:.1f}", f"{entry['static_mean']:.1f}",
                 f"{entry['delay']:.1f}", f"{entry['cell_pct']:.1f}", millivolts(entry["least_dv"]["tt"]),
                 millivolts(entry["least_dv"]["ss"])) for entry in record["front"]]
        out += table(("sizes (um)", "static max, tt (uA)", "static mean, tt (uA)", "worst delay, tt (ps)",
                      "cell imbalance (%)", "least Delta V tt (mV)", "least Delta V ss (mV)"), rows) + [""]
        today = record["today"]
        if "chosen" in record:
            point = Point(**record["chosen"])
            if record.get("rule") == "limit":
                out.append(f"No admissible point within {STATIC_LIMIT_UA:g} uA is as fast as {kit['name']}, so "
                           f"the fastest admissible point within {STATIC_LIMIT_UA:g} uA is chosen.")
                out.append("")
            out.append(f"The chosen point is {knob_text(cell, point)} um. Its device sizes are:")
            out.append("")
            out += table(("instance", "W (um)", "L (um)", "nf"), device_rows(cell, point)) + [""]
            out.append("Figures of the whole cell, rerun on the chosen point and the sweep's sizes:")
            out.append("")
            chosen_rows = figure_rows(record["final"], kit["delay"], kit["name"])
            today_rows = figure_rows(today, kit["delay"], kit["name"])
            out += table(("figure", "chosen", "sweep"),
                         [(a[0], a[1], b[1]) for a, b in zip(chosen_rows, today_rows)]) + [""]
        else:
            out.append(f"No admissible point of the grid is as fast as {kit['name']} or within "
                       f"{STATIC_LIMIT_UA:g} uA, so none is chosen and the sweep's sizes stay.")
            out.append("")
        for label, data in ([("the chosen point", record["final"])] if "chosen" in record else []) + \
                [("the sweep's sizes", today)]:
            out.append(f"Least Delta V in mV, with its vector {'/'.join(cell_spec(cell).inputs)}, of "
                       f"{label} at every screen corner:")
            out.append("")
            out += screen_table(data["screen"]) + [""]
            wrong = wrong_corners(data["screen"])
            if wrong:
                out.append(f"The output of {label} is wrong at {corner_text(data['screen'], wrong)}.")
                out.append("")

        best = record["best_anywhere"]
        missing = [name for name in best if best[name]["least_dv"] < 0]
        out.append("The best least Delta V that any point of the grid reaches at each corner, whatever it does "
                   "elsewhere, and the best among the points that reached a transient:")
        out.append("")
        rows = []
        for process in PROCESSES:
            row = [process]
            for corner in SCREEN:
                if corner.process == process:
                    row.append(f"{millivolts(best[corner.name]['least_dv'])} / "
                               f"{millivolts(record['best_transient'][corner.name])}")
            rows.append(row)
        out += table(["process"] + [f"{temp:g} C" for temp in TEMPERATURES], rows) + [""]
        if missing:
            out.append(f"No point of the grid decides {cell} correctly at "
                       f"{listing(f'{named[name].process} {named[name].temp:g} C' for name in missing)}.")
            out.append("")
        if "variants" in record:
            wrong = wrong_corners(record["final"]["screen"]) or thin_corners(record["final"]["screen"])
            shown = wrong or [SPEC_SCREEN[corner.name] for corner in CORNERS]
            out.append("The chosen comparator was tried with other output inverters, wider or narrower and with "
                       "channel lengths matched to its own devices, to see whether the inverter's V_M follows "
                       "the comparator's ratio over the corners. Least Delta V in mV:")
            out.append("")
            rows = []
            for variant in record["variants"]:
                point = Point(**variant["point"])
                rows.append([f"n {rules.um(point.won):g}, p {rules.um(point.wop):g}, L {rules.um(point.lo):g}"] +
                            [millivolts(variant["least_dv"][name]) for name in shown])
            out += table(["output inverter (um)"] +
                         [f"{named[name].process} {named[name].temp:g} C" for name in shown], rows) + [""]
            fixed = [name for name in shown
                     if any(variant["least_dv"][name] >= 0 for variant in record["variants"])]
            unfixed = [name for name in shown if name not in fixed]
            whole = sum(1 for variant in record["variants"]
                        if all(variant["least_dv"][name] >= 0 for name in shown))
            if wrong:
                if fixed:
                    out.append(f"At {listing(f'{named[n].process} {named[n].temp:g} C' for n in fixed)} some "
                               "variant gives the right output.")
                if unfixed:
                    out.append(f"At {listing(f'{named[n].process} {named[n].temp:g} C' for n in unfixed)} none "
                               "does.")
                out.append(f"{whole} of the {len(record['variants'])} variants give the right output at every "
                           "one of these corners.")
                out.append("")
    out += ["### Study run", ""]
    out.append(f"The study took {study['cpu_seconds'] / 60:.1f} CPU-minutes of ngspice "
               f"({study['wall_seconds'] / 60:.1f} minutes of wall time, at most {spice.PROCESS_LIMIT} "
               "single-threaded ngspice processes at a time).")
    out.append("")
    return out


# GEN3_X1 study report

GEN3_REMEDY = "run python3 -m merta.sizing gen3"
GEN3_TRIED = {"point": POINT, "least_dv": {corner.name: NUMBER for corner in CORNERS},
              "static_max": {corner.name: NUMBER for corner in CORNERS}}
GEN3_RECORD = {
    "points": COUNT, "comparators": COUNT, "outputs": COUNT, "screened": COUNT, "static_checked": COUNT,
    "transients": COUNT, "faults": [], "grid": Entries([COUNT]), "tried": [GEN3_TRIED], "chosen": POINT,
    "rule": TEXT,
    "best_anywhere": {"point": POINT, "worst": NUMBER, "least_dv": {corner.name: NUMBER for corner in SCREEN}},
    "windows": [{"subset": [TEXT], "ld": COUNT, "delta": NUMBER, "low": NUMBER, "high": NUMBER, "width": NUMBER}],
    "widest": {"subset": [TEXT], "delta": NUMBER}, "delta_weight": NUMBER,
    "k": {corner.name: NUMBER for corner in SCREEN}, "skewed_spread": NUMBER, "spec_spread": NUMBER,
    "kit": {"name": TEXT, "delay": NUMBER, "tplh": NUMBER, "tphl": NUMBER}, "cpu_seconds": NUMBER,
    "wall_seconds": NUMBER,
}


def read_gen3_record(path=None):
    """The GEN3_X1 study's summary, refused unless it holds every figure that the report prints."""
    path = Path(path or RUNS / GEN3_NAME)
    record = load_summary(path, "GEN3_X1 study summary", GEN3_REMEDY)
    check_shape(record, GEN3_RECORD, path, "", GEN3_REMEDY)
    for number, entry in enumerate(record["tried"]):
        if "cell_pct" in entry:
            check_shape(entry, {"cell_pct": NUMBER, "delay": NUMBER}, path, f"tried[{number}]", GEN3_REMEDY)
    # an open window has no width, and the summary holds null for it
    for number, row in enumerate(record["windows"]):
        width = row.get("held_width", "missing")
        if width is not None:
            check_shape(width, NUMBER, path, f"windows[{number}].held_width", GEN3_REMEDY)
    return record


def render_gen3(record, entry):
    named = {corner.name: corner for corner in SCREEN}
    point = Point(**record["chosen"])
    out = ["## GEN3_X1 study", ""]
    out.append("GEN3_X1 has the largest weights of the library, Sign(5 G2 + 3 P2 + 2 G1 + P1 + G0 - 5), and so "
               "the narrowest window. Its study starts from the window of every S whose weights sum to the "
               "threshold, then screens a grid of the chosen form at the fifteen screen corners. A point must keep "
               f"a least Delta V of {DV_FLOOR_MV:g} mV at tt 25 C and ss 100 C, the corners of the specification. "
               "For each comparator only the output inverter with the greatest least Delta V at those two corners "
               "is kept. Those points are ordered by the larger of their largest static currents at tt and ss, "
               f"least first, and at most {GEN3_TRANSIENTS_TEXT} of them get a transient at tt. A point is "
               f"balanced when its cell imbalance at tt is {IMBALANCE_BOUND_PCT:g} % or less. The balanced point "
               f"of least static current is chosen if it draws {STATIC_LIMIT_UA:g} uA or less, the stretch limit "
               "of the specification, and otherwise the fastest balanced point, ties to the lesser current. "
               "The output inverter is tried at L = 0.15 um and at the "
               "comparator's own lengths (L_n for the nFET, L_p for the pFET), so that its switching point "
               "could follow the comparator's ratio from corner to corner.")
    out.append("")

    out += ["### Window", ""]
    out.append(f"Windows of k against the delta weights of the grid's delta lengths, with the chosen unit n device "
               f"({rules.um(point.wn):g}/{rules.um(point.ln):g} um) at tt. The last column is the width of the "
               "same form with G2 and G1 held at 0, as inc8 uses the cell.")
    out.append("")
    rows = [("{" + ", ".join(row["subset"]) + "}", f"{rules.um(row['ld']):g}", f"{row['delta']:.3f}",
             f"{row['low']:.3f}", f"{row['high']:.3f}", f"{row['width']:.3f}",
             "infinite" if row["held_width"] is None else f"{row['held_width']:.3f}")
            for row in record["windows"]]
    out += table(("S", "L_d (um)", "delta", "k_lo", "k_hi", "width", "width, G2 = G1 = 0"), rows) + [""]
    widest = record["widest"]
    out.append(f"The widest window is at S = {{{', '.join(widest['subset'])}}} with delta {widest['delta']:.3f} "
               "over every delta of the grid. Equal widths go to the smaller delta, and S = {P2, G1} and "
               "S = {P2, P1, G0} tie at every delta. The tie goes to the form whose window stays open above with "
               "G2 and G1 held at 0, because every bit generate of an incrementer is 0 and inc8 ties both to "
               "TIE LO. The schematic's S is "
               f"{{{', '.join(subset_of('GEN3_X1'))}}}.")
    out.append("")
    k = record["k"]
    rows = []
    for process in PROCESSES:
        row = [process]
        for corner in SCREEN:
            if corner.process == process:
                row.append(f"{k[corner.name] / k['tt_25']:.3f}")
        rows.append(row)
    out.append(f"k of the chosen unit devices (p {rules.um(point.wp):g}/{rules.um(point.lp):g} um against n "
               f"{rules.um(point.wn):g}/{rules.um(point.ln):g} um, gates on, drains at 0.9 V) at every screen corner, "
               "relative to tt 25 C:")
    out.append("")
    out += table(["process"] + [f"{temp:g} C" for temp in TEMPERATURES], rows) + [""]
    chosen_width = next(row["width"] for row in record["windows"]
                        if row["subset"] == widest["subset"] and row["ld"] == point.ld)
    out.append(f"k spreads {record['spec_spread']:.2f}:1 between tt 25 C and ss 100 C and "
               f"{record['skewed_spread']:.2f}:1 over sf and fs at -40 and 100 C. The chosen form's window is "
               f"{chosen_width:.3f}:1 wide at L_d = {rules.um(point.ld):g} um, and no delta of the grid gives more "
               f"than {max(row['width'] for row in record['windows']):.3f}:1. A window narrower than the spread "
               "of k cannot hold every vector at all four skewed corners, whatever the unit widths, so no sizing "
               "of this form keeps the floor there.")
    out.append("")

    out += ["### Grid and choice", ""]
    grid = ", ".join(f"{key} {'/'.join(f'{rules.um(v):g}' for v in values)}"
                     for key, values in record["grid"].items())
    out.append(f"The grid ({grid}, in um) pairs {record['comparators']} comparators with {record['outputs']} output "
               f"inverters into {record['points']} points. {record['screened']} keep the floor at tt and ss, "
               f"{record['static_checked']} comparators are left with their best output inverter, and "
               f"{record['transients']} were run as transients, of which {len(record['faults'])} failed.")
    out.append("")
    rows = []
    for entry_tried in record["tried"]:
        tried = Point(**entry_tried["point"])
        rows.append((knob_text("GEN3_X1", tried), millivolts(entry_tried["least_dv"]["tt"]),
                     millivolts(entry_tried["least_dv"]["ss"]), f"{entry_tried['static_max']['tt']:.0f}",
                     f"{entry_tried['static_max']['ss']:.0f}",
                     f"{entry_tried['cell_pct']:.1f}" if "cell_pct" in entry_tried else "failed",
                     f"{entry_tried['delay']:.1f}" if "delay" in entry_tried else "failed"))
    out += table(("sizes (um)", "least Delta V tt (mV)", "least Delta V ss (mV)", "static max tt (uA)",
                  "static max ss (uA)", "cell imbalance (%)", "worst delay tt (ps)"), rows) + [""]
    reason = ("it is the balanced point of least static current, within the stretch limit"
              if record["rule"] == "limit" else
              f"no balanced point draws {STATIC_LIMIT_UA:g} uA or less, so the fastest balanced point is taken")
    out.append(f"The chosen point is {knob_text('GEN3_X1', point)} um, because {reason}.")
    out.append("")
    best = record["best_anywhere"]
    worst_name = min(best["least_dv"], key=lambda name: best["least_dv"][name])
    out.append(f"The highest least Delta V over the fifteen screen corners that any point of the grid reaches is "
               f"{millivolts(best['worst'])} mV, at {knob_text('GEN3_X1', Point(**best['point']))} um, where it "
               f"is least at {named[worst_name].process} {named[worst_name].temp:g} C. At the four skewed "
               f"corners that point gives {corner_text({n: {'least_dv': v} for n, v in best['least_dv'].items()}, list(SKEWED_NAMES))}.")
    out.append("")

    kit = record["kit"]
    delay = max(entry["tplh"], entry["tphl"])
    out.append(f"Beside {kit['name']} in series, timed in the same delay bench with the same four INV_X1 loads, "
               f"the chosen cell has a worst delay of {delay:.1f} ps against {kit['delay']:.1f} ps at tt "
               f"(tpLH {entry['tplh']:.1f} / {kit['tplh']:.1f} ps, tpHL {entry['tphl']:.1f} / "
               f"{kit['tphl']:.1f} ps). The arcs are in the chosen sizes above.")
    out.append("")
    out.append(f"The GEN3_X1 study took {record['cpu_seconds'] / 60:.1f} CPU-minutes of ngspice "
               f"({record['wall_seconds'] / 60:.1f} minutes of wall time, at most {spice.PROCESS_LIMIT} "
               "single-threaded ngspice processes at a time).")
    out.append("")
    return out


MISMATCH_REMEDY = "run python3 -m merta.sizing mismatch, apply and make netlists"
VECTOR_FIGURES = {key: NUMBER for key in ("mean", "sigma", "least", "sigma_node", "sigma_vm")}
MISMATCH_ATTEMPT = {"scale": {"comparator": COUNT, "output": COUNT}, "point": POINT, "width_um": NUMBER,
                    "samples": COUNT, "seed": COUNT,
                    "corners": {corner.name: Entries(dict(VECTOR_FIGURES, wrong=COUNT)) for corner in CORNERS},
                    "worst": {"corner": TEXT, "vector": TEXT}}
MISMATCH_RECORD = {"target": NUMBER, "largest_sites": COUNT, "cells": Entries({"scale": {"comparator": COUNT, "output": COUNT},
                                                        "attempts": [MISMATCH_ATTEMPT]}),
                   "cpu_seconds": NUMBER, "wall_seconds": NUMBER}


def read_mismatch_record(path=None):
    """The mismatch study's summary, refused unless it holds every figure that the report prints."""
    path = Path(path or RUNS / MISMATCH_NAME)
    record = load_summary(path, "mismatch study summary", MISMATCH_REMEDY)
    check_shape(record, MISMATCH_RECORD, path, "", MISMATCH_REMEDY)
    for cell, entry in record["cells"].items():
        if not isinstance(entry.get("met"), bool):
            raise SizingError(f"{path}: cells.{cell}.met is not true or false ({MISMATCH_REMEDY})")
        if cell not in LAYOUT:
            raise SizingError(f"{path}: {cell} is not a ratio cell ({MISMATCH_REMEDY})")
    return record


def chosen_attempt(entry):
    """The attempt whose scale the study chose."""
    for attempt in entry["attempts"]:
        if attempt["scale"] == entry["scale"]:
            return attempt
    raise SizingError(f"the chosen scale {entry['scale']} is none of the attempts' ({MISMATCH_REMEDY})")


def ratio_text(value):
    return f"{value:.2f}" if math.isfinite(value) else "no spread"


def render_mismatch(record):
    out = ["## Mismatch", ""]
    out.append("Every ratio cell is drawn again with the kit's local mismatch, at tt 25 C and ss 100 C with the "
               "tt_mm and ss_mm sections of libs.tech/combined (process variation off). Each sample of each "
               "bearing vector is its own instance with its inputs at the rails and its output unloaded, and "
               "every finger is its own device, as Magic extracts it, so that each draws its own mismatch. The "
               "switching point of a sample is that of its own output inverter with its input tied to its "
               "output, which is where the forced sweep of the dv bench finds V_M. Delta V is taken against it "
               "as in the rest of this report, and an output on the wrong side of VDD/2 is a wrong output.")
    out.append("")
    out.append(f"A cell holds when every bearing vector keeps a mean Delta V of {record['target']:g} sigma or more "
               "at both corners, with no wrong output and no Delta V below 0 in any sample. The study draws "
               f"{BASE_SAMPLES} samples at the chosen sizes. A cell that misses is widened by whole factors, "
               "every comparator device (inputs and delta) by one factor and the output inverter by another no "
               "larger, which keeps every length and every ratio of widths. The node's and V_M's variances are "
               "taken to fall as their devices widen, the narrowest scale whose predicted worst vector reaches "
               f"the target is drawn with {CHECK_SAMPLES} new samples, and a miss predicts again from that draw, "
               f"at most {ATTEMPTS} times. Where no scale is predicted to reach the target, the one predicted best "
               "is drawn if it beats the best draw so far.")
    out.append("")
    out.append(f"A scale must fit between two taps of a row ({record['largest_sites']} sites), keep every delay of "
               "the delay deck above 0, because the balance bench refuses a delay below 0, keep its cell imbalance at "
               f"tt within {IMBALANCE_BOUND_PCT:g} % or within the study's own figure where that is larger, and keep "
               f"{DV_FLOOR_MV:g} mV at tt and ss. A refused scale caps the output inverter below its own, because a "
               "stronger output inverter into the same loads is what tips the balance and the delays. A cell that "
               "never holds keeps the draw with the best worst vector that was not refused.")
    out.append("")
    for cell, entry in record["cells"].items():
        out += [f"### {cell} under mismatch", ""]
        rows = []
        for attempt in entry["attempts"]:
            scale = attempt["scale"]
            worst = attempt["worst"]
            wrong = sum(figures["wrong"] for corner in attempt["corners"].values() for figures in corner.values())
            least = min(figures["least"] for corner in attempt["corners"].values() for figures in corner.values())
            verdict = "yes" if attempt["holds"] else "no"
            if attempt.get("refused"):
                verdict += f", refused: {attempt['refused']}"
            rows.append((f"{scale['comparator']} x", f"{scale['output']} x", f"{attempt['width_um']:.2f}",
                         attempt["samples"], f"{ratio_text(worst['ratio'])} at {worst['corner']} {worst['vector']}",
                         wrong, millivolts(least), verdict))
        out += table(("comparator", "output inverter", "device width (um)", "samples", "worst mean/sigma",
                      "wrong outputs", "least Delta V (mV)", "holds"), rows) + [""]
        chosen = chosen_attempt(entry)
        scale = entry["scale"]
        if entry["met"]:
            out.append(f"{cell} is drawn at {scale['comparator']} times its comparator widths and "
                       f"{scale['output']} times its output inverter's.")
        elif scale == {"comparator": 1, "output": 1}:
            out.append(f"No scale tried holds {cell} without being refused. It keeps the study's sizes and stands on "
                       "signoff/pending.")
        else:
            out.append(f"No scale tried holds {cell} without being refused. It is drawn at the best draw's scale, "
                       f"{scale['comparator']} times its comparator widths and {scale['output']} times its output "
                       "inverter's, and stands on signoff/pending.")
        out.append("")
        rows = []
        for corner, figures in chosen["corners"].items():
            for vector, data in sorted(figures.items(), key=lambda item: item[1]["ratio"]):
                rows.append((corner, vector, millivolts(data["mean"]), f"{data['sigma']:.1f}",
                             ratio_text(data["ratio"]), millivolts(data["least"]), data["wrong"],
                             f"{data['sigma_node']:.1f}", f"{data['sigma_vm']:.1f}"))
        out += table(("corner", "vector", "mean Delta V (mV)", "sigma (mV)", "mean/sigma", "least (mV)",
                      "wrong", "node sigma (mV)", "V_M sigma (mV)"), rows) + [""]
    return out
