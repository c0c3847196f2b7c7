import itertools
import json
import time
from pathlib import Path

from merta import rules, spice, threshold
from merta.cells import arcs, balance, cell_spec, delta_v, least
from merta.sizing.choice import write_choice
from merta.sizing.common import (CORNERS, DELTA_W, DV_FLOOR_MV, LAYOUT, NETLISTS, RANK_STEP_PCT, RUNS, UNIT_L,
                                 Point, SizingError, meets_floor, sizes)
from merta.sizing.corners import screen_figures, windows
from merta.sizing.decks import (Batch, cpu_seconds, delay_deck, full_figures, levels_deck, load_netlist,
                                measure_delta_weights, read_delays, read_levels, read_switching, run_batches,
                                switching_deck)


def rank_key(entry):
    step = RANK_STEP_PCT
    return (round(entry["cell_pct"] / step), round(entry["arc_pct"] / step),
            entry["cell_pct"], entry["arc_pct"], entry["index"])


# grids

INVERTER_GRID = {
    "won": (420, 460, 500, 550, 600, 650),
    "wop": (420, 500, 600, 700, 800, 900, 1000, 1200, 1400, 1600, 1800, 2000),
}
COMPARATOR_GRID = {
    "wn": (420, 500),
    "wp": (550, 700, 850, 1000),
    "ln": (150, 180, 220, 300),
    "ld": (300, 400, 500, 600, 800, 1000),
}
OUTPUT_GRID = {
    "won": (420, 650, 840),
    "wop": (600, 800, 1000, 1400),
}


def inverter_points():
    return [Point(0, 0, 0, 0, won, wop) for won, wop in itertools.product(*INVERTER_GRID.values())]


def comparator_points():
    return list(itertools.product(*COMPARATOR_GRID.values()))


def output_points():
    return list(itertools.product(*OUTPUT_GRID.values()))


def total_width(sized):
    return sum(width for width, _, _ in sized.values())


def size_inverter(netlist):
    spec = cell_spec("INV_X1")
    points = inverter_points()
    delays, = run_batches([Batch(delay_deck, read_delays, spec, netlist, netlist, None, points, CORNERS[0],
                                 "delay", 4)])
    entries = []
    for index, (point, pairs) in enumerate(zip(points, delays)):
        figures = balance(pairs)
        entries.append({"index": index, "point": point, "cell_pct": figures.cell_pct,
                        "arc_pct": figures.arc_pct, "tplh": figures.tplh, "tphl": figures.tphl,
                        "width": total_width(sizes("INV_X1", point))})
    entries.sort(key=lambda e: (round(e["cell_pct"] / RANK_STEP_PCT), e["width"], e["cell_pct"], e["index"]))
    return entries, len(points)


def size_cell(cell, netlist, inverter, inverter_size):
    spec = cell_spec(cell)
    comparators = comparator_points()
    outputs = output_points()
    base = Point(*comparators[0], *outputs[0])

    batches = []
    for corner in CORNERS:
        batches.append(Batch(levels_deck, read_levels, spec, netlist, inverter, inverter_size,
                             [Point(*c, base.won, base.wop) for c in comparators], corner, "levels", 3))
        batches.append(Batch(switching_deck, read_switching, spec, netlist, inverter, inverter_size,
                             [Point(*comparators[0], *o) for o in outputs], corner, "switching"))
    results = run_batches(batches)
    levels = {corner.name: results[2 * n] for n, corner in enumerate(CORNERS)}
    switching = {corner.name: results[2 * n + 1] for n, corner in enumerate(CORNERS)}

    survivors = []
    screened = 0
    for c_index, comparator in enumerate(comparators):
        for o_index, output in enumerate(outputs):
            screened += 1
            leasts = {}
            for corner in CORNERS:
                figures = delta_v(spec, switching[corner.name][o_index], levels[corner.name][c_index]["cmp"])
                leasts[corner.name] = least(figures)
            if all(meets_floor(value) for value, _ in leasts.values()):
                survivors.append((Point(*comparator, *output), leasts))

    entries = []
    if survivors:
        delays, = run_batches([Batch(delay_deck, read_delays, spec, netlist, inverter, inverter_size,
                                     [point for point, _ in survivors], CORNERS[0], "delay", 8)])
        for index, ((point, leasts), pairs) in enumerate(zip(survivors, delays)):
            figures = balance(pairs)
            entries.append({"index": index, "point": point, "cell_pct": figures.cell_pct,
                            "arc_pct": figures.arc_pct, "tplh": figures.tplh, "tphl": figures.tphl,
                            "worst_arc": arcs(spec)[figures.worst_arc].label,
                            "delays": pairs,
                            "least_dv": {name: value for name, (value, _) in leasts.items()}})
    entries.sort(key=rank_key)
    return entries, screened, len(survivors)


def entry_record(entry):
    record = {key: value for key, value in entry.items() if key not in ("point", "index", "delays")}
    record["point"] = vars(entry["point"]).copy()
    return record


def first_choice_table(chosen):
    lines = ["cell\tinstance\tW um\tL um\tnf"]
    for cell, point in chosen.items():
        for device, (width, length, count) in sizes(cell, point).items():
            lines.append(f"{cell}\t{device}\t{rules.um(width):g}\t{rules.um(length):g}\t{count}")
    return "\n".join(lines) + "\n"


def sweep(netlists=NETLISTS, first_choice=None, top=5):
    started = time.monotonic()
    spent = cpu_seconds()
    summary = {"cells": {}}

    inverter = load_netlist("INV_X1", netlists)
    inverter_entries, inverter_count = size_inverter(inverter)
    inverter_point = inverter_entries[0]["point"]
    inverter_size = sizes("INV_X1", inverter_point)
    chosen = {"INV_X1": inverter_point}
    finals = full_figures("INV_X1", inverter, inverter, inverter_size, [inverter_point], CORNERS)
    summary["cells"]["INV_X1"] = {
        "points": inverter_count, "screened": inverter_count, "transients": inverter_count,
        "grid": {key: list(values) for key, values in INVERTER_GRID.items()},
        "candidates": [entry_record(e) for e in inverter_entries[:top]],
        "chosen": vars(inverter_point).copy(), "final": finals[0],
    }

    for cell in LAYOUT:
        netlist = load_netlist(cell, netlists)
        entries, screened, survived = size_cell(cell, netlist, inverter, inverter_size)
        if not entries:
            raise SizingError(f"{cell}: no point of the grid keeps least Delta V at {DV_FLOOR_MV:g} mV at both corners")
        leading = entries[:top]
        finals = full_figures(cell, netlist, inverter, inverter_size, [e["point"] for e in leading], CORNERS)
        passing = [n for n, f in enumerate(finals)
                   if all(meets_floor(f["corners"][c.name]["least_dv"]) for c in CORNERS)]
        if not passing:
            raise SizingError(f"{cell}: no leading candidate keeps the floor on the whole cell")
        pick = leading[passing[0]]["point"]
        chosen[cell] = pick
        summary["cells"][cell] = {
            "points": len(comparator_points()) * len(output_points()), "screened": screened,
            "transients": survived,
            "grid": {key: list(values) for key, values in {**COMPARATOR_GRID, **OUTPUT_GRID}.items()},
            "candidates": [dict(entry_record(e), final=f) for e, f in zip(leading, finals)],
            "chosen": vars(pick).copy(), "final": finals[passing[0]],
            "least_arc": entry_record(min(entries, key=lambda e: (e["arc_pct"], e["index"]))),
            "screen": screen_figures(cell, netlist, inverter, inverter_size, pick),
        }
        if first_choice:
            Path(first_choice).write_text(first_choice_table(chosen))

    lengths = list(COMPARATOR_GRID["ld"])
    cases = [(DELTA_W, UNIT_L, length) for length in lengths]
    cases += [(chosen[cell].wn, chosen[cell].ln, chosen[cell].ld) for cell in LAYOUT]
    weights = measure_delta_weights(cases)
    for offset, cell in enumerate(LAYOUT):
        summary["cells"][cell]["delta_weight"] = weights[len(lengths) + offset]
        rows, subset, delta = windows(cell, lengths, weights[:len(lengths)])
        if tuple(subset) != threshold.CELLS[cell].subset:
            raise SizingError(f"{cell}: the widest window is at S = {subset}, not the schematic's "
                              f"{list(threshold.CELLS[cell].subset)}")
        summary["cells"][cell]["windows"] = rows
        summary["cells"][cell]["widest"] = {"subset": subset, "delta": delta}
    summary["delta_lengths"] = lengths
    summary["delta_weights"] = weights[:len(lengths)]
    summary["cpu_seconds"] = cpu_seconds() - spent
    summary["wall_seconds"] = time.monotonic() - started
    summary["processes"] = spice.PROCESS_LIMIT

    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / "sweep.json").write_text(json.dumps(summary, indent=1))
    write_choice(chosen)
    return summary, chosen
