import itertools
import json
import time
from pathlib import Path

from merta import rules, spice, threshold
from merta.cells import arcs, balance, cell_spec, delta_v, least, static_figures
from merta.sizing.choice import write_choice
from merta.sizing.common import (CORNERS, DELTA_W, DV_FLOOR_MV, NETLISTS, RANK_STEP_PCT, RUNS, SCREEN,
                                 STATIC_LIMIT_UA, STUDIED, UNIT_L, Point, SizingError, buffer_point, delta_case,
                                 extracted_correction,
                                 meets_floor, sizes)
from merta.sizing.corners import (keeps_floor_everywhere, open_windows, screen_figures, screens, windows,
                                  within_bounds)
from merta.sizing.decks import (Batch, bearing_levels_deck, cpu_seconds, delay_deck, full_figures, levels_deck,
                                load_netlist, measure_delta_weights, read_bearing_levels, read_delays, read_levels,
                                read_switching, run_batches, switching_deck)
from merta.sizing.study import isolated_delays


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
# first stage of BUF_X2; its output stage is twice INV_X1
BUFFER_GRID = {
    "wn": (420, 500, 650, 840),
    "wp": (420, 600, 840, 1000, 1200, 1400, 1700),
}
# AND4_X1 has no n input. Its p inputs stay within one finger and its output pFET within three.
AND4_COMPARATOR_GRID = {
    "wp": (420, 550, 700, 850),
    "lp": (150, 300),
    "ld": (300, 500, 800, 1000, 1500, 2000, 3000),
}
AND4_OUTPUT_GRID = {
    "won": (420, 500, 650),
    "wop": (600, 800, 1000, 1200, 1400, 1800),
}
# whole cells whose static current is simulated at a time, in decks of twelve
STATIC_GROUP = 24
STATIC_PARTS = 2


def inverter_points():
    return [Point(0, 0, 0, 0, won, wop) for won, wop in itertools.product(*INVERTER_GRID.values())]


def comparator_points():
    return list(itertools.product(*COMPARATOR_GRID.values()))


def output_points():
    return list(itertools.product(*OUTPUT_GRID.values()))


def buffer_points(inverter):
    return [buffer_point(wn, wp, inverter) for wn, wp in itertools.product(*BUFFER_GRID.values())]


def and4_point(comparator, output):
    wp, lp, ld = comparator
    won, wop = output
    return Point(0, wp, 0, ld, won, wop, lp, UNIT_L)


def and4_points():
    return [and4_point(comparator, output)
            for comparator in itertools.product(*AND4_COMPARATOR_GRID.values())
            for output in itertools.product(*AND4_OUTPUT_GRID.values())]


def total_width(sized):
    return sum(width for width, _, _ in sized.values())


def width_ranked(cell, points, delays):
    """Balance of every point at tt, the least cell imbalance in whole percent first, ties to the smaller width."""
    entries = []
    for index, (point, pairs) in enumerate(zip(points, delays)):
        figures = balance(pairs)
        entries.append({"index": index, "point": point, "cell_pct": figures.cell_pct,
                        "arc_pct": figures.arc_pct, "tplh": figures.tplh, "tphl": figures.tphl,
                        "width": total_width(sizes(cell, point))})
    entries.sort(key=lambda e: (round(e["cell_pct"] / RANK_STEP_PCT), e["width"], e["cell_pct"], e["index"]))
    return entries


def size_inverter(netlist):
    spec = cell_spec("INV_X1")
    points = inverter_points()
    delays, = run_batches([Batch(delay_deck, read_delays, spec, netlist, netlist, None, points, CORNERS[0],
                                 "delay", 4)])
    return width_ranked("INV_X1", points, delays), len(points)


def size_buffer(netlist, inverter, inverter_size, inverter_point):
    spec = cell_spec("BUF_X2")
    points = buffer_points(inverter_point)
    delays, = run_batches([Batch(delay_deck, read_delays, spec, netlist, inverter, inverter_size, points,
                                 CORNERS[0], "delay")])
    return width_ranked("BUF_X2", points, delays), len(points)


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


def least_of(leasts):
    """The screen corner with the least Delta V, its value and vector."""
    value, name = least({key: item[0] for key, item in leasts.items()})
    return name, value, leasts[name][1]


def keeps_and4_bounds(final, screen):
    """A whole AND4_X1 cell at the floor at tt, ss and every screen corner, and within the static limit."""
    return (all(meets_floor(final["corners"][c.name]["least_dv"]) for c in CORNERS)
            and within_bounds({name: data["least_dv"] for name, data in screen.items()},
                              {c.name: final["corners"][c.name]["static_max"] for c in CORNERS}))


def size_and4(netlist, inverter, inverter_size, top=5):
    """AND4_X1 points that keep the floor at every screen corner, ranked as rank_key, and the leading ones that
    keep the static limit at tt and ss."""
    cell = netlist.cell
    spec = cell_spec(cell)
    comparators = list(itertools.product(*AND4_COMPARATOR_GRID.values()))
    outputs = list(itertools.product(*AND4_OUTPUT_GRID.values()))

    # dc screen at every screen corner
    batches = []
    for corner in SCREEN:
        batches.append(Batch(bearing_levels_deck, read_bearing_levels, spec, netlist, inverter, inverter_size,
                             [and4_point(c, outputs[0]) for c in comparators], corner, "and4_levels"))
        batches.append(Batch(switching_deck, read_switching, spec, netlist, inverter, inverter_size,
                             [and4_point(comparators[0], o) for o in outputs], corner, "and4_switching"))
    results = run_batches(batches)
    screened = []
    best = None
    for c_index, comparator in enumerate(comparators):
        for o_index, output in enumerate(outputs):
            leasts = {}
            for n, corner in enumerate(SCREEN):
                leasts[corner.name] = least(delta_v(spec, results[2 * n + 1][o_index],
                                                    results[2 * n][c_index]["cmp"]))
            point = and4_point(comparator, output)
            name, value, vector = least_of(leasts)
            if best is None or value > best["least_dv"]:
                best = {"point": vars(point).copy(), "corner": name, "least_dv": value,
                        "least_vector": spec.label(vector)}
            if keeps_floor_everywhere({key: item[0] for key, item in leasts.items()}):
                screened.append((point, leasts))
    if not screened:
        raise SizingError(f"{cell}: no point of the grid keeps least Delta V at {DV_FLOOR_MV:g} mV at every screen "
                          f"corner; the best reaches {best['least_dv']:.0f} mV at {best['corner']}")

    # transients at tt
    delays = isolated_delays(spec, netlist, inverter, inverter_size, [point for point, _ in screened], CORNERS[0],
                             "and4_delay")
    entries = []
    faults = []
    for (point, leasts), pairs in zip(screened, delays):
        if isinstance(pairs, str):
            faults.append({"point": vars(point).copy(), "fault": pairs})
            continue
        figures = balance(pairs)
        name, value, vector = least_of(leasts)
        entries.append({"index": len(entries), "point": point, "cell_pct": figures.cell_pct,
                        "arc_pct": figures.arc_pct, "tplh": figures.tplh, "tphl": figures.tphl,
                        "worst_arc": arcs(spec)[figures.worst_arc].label, "delays": pairs,
                        "least_dv": {key: item[0] for key, item in leasts.items()},
                        "least_corner": name, "least_vector": spec.label(vector)})
    if not entries:
        raise SizingError(f"{cell}: every transient failed, the first with {faults[0]['fault']}")
    entries.sort(key=rank_key)

    # Static current needs every vector of whole cells, so it is simulated in rank order until enough points
    # keep the limit. The points within the limit keep their rank order, as if filtered first.
    within = []
    checked = 0
    while len(within) < top and checked < len(entries):
        group = entries[checked:checked + STATIC_GROUP]
        statics = run_batches([Batch(levels_deck, read_levels, spec, netlist, inverter, inverter_size,
                                     [entry["point"] for entry in group], corner, f"and4_static_{checked}",
                                     STATIC_PARTS) for corner in CORNERS])
        for number, entry in enumerate(group):
            entry["static_max"] = {corner.name: static_figures(statics[n][number]["static"])["static_max"]
                                   for n, corner in enumerate(CORNERS)}
            if within_bounds(entry["least_dv"], entry["static_max"]):
                within.append(entry)
        checked += len(group)
    if not within:
        raise SizingError(f"{cell}: no point that keeps the floor draws at most {STATIC_LIMIT_UA:g} uA at tt and ss")
    counts = {"points": len(comparators) * len(outputs), "screened": len(screened), "transients": len(screened),
              "faults": faults, "static_checked": checked, "static": len(within), "best": best}
    return within[:top], entries, counts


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

    for cell in STUDIED:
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

    cell_spent = cpu_seconds()
    buffer = load_netlist("BUF_X2", netlists)
    buffer_entries, buffer_count = size_buffer(buffer, inverter, inverter_size, inverter_point)
    chosen["BUF_X2"] = buffer_entries[0]["point"]
    finals = full_figures("BUF_X2", buffer, inverter, inverter_size, [chosen["BUF_X2"]], CORNERS)
    summary["cells"]["BUF_X2"] = {
        "points": buffer_count, "screened": buffer_count, "transients": buffer_count,
        "grid": {key: list(values) for key, values in BUFFER_GRID.items()},
        "candidates": [entry_record(e) for e in buffer_entries[:top]],
        "chosen": vars(chosen["BUF_X2"]).copy(), "final": finals[0],
        "cpu_seconds": cpu_seconds() - cell_spent,
    }

    cell_spent = cpu_seconds()
    and4 = load_netlist("AND4_X1", netlists)
    leading, entries, counts = size_and4(and4, inverter, inverter_size, top)
    points = [e["point"] for e in leading]
    finals = full_figures("AND4_X1", and4, inverter, inverter_size, points, CORNERS)
    leading_screens = screens("AND4_X1", and4, inverter, inverter_size, points)
    passing = [n for n, (f, screen) in enumerate(zip(finals, leading_screens)) if keeps_and4_bounds(f, screen)]
    if not passing:
        raise SizingError("AND4_X1: no leading candidate keeps the floor at every screen corner and the static "
                          "limit on the whole cell")
    picked = leading[passing[0]]["point"]
    chosen["AND4_X1"] = extracted_correction("AND4_X1", picked)
    final, = full_figures("AND4_X1", and4, inverter, inverter_size, [chosen["AND4_X1"]], CORNERS)
    screen, = screens("AND4_X1", and4, inverter, inverter_size, [chosen["AND4_X1"]])
    if not keeps_and4_bounds(final, screen):
        raise SizingError("AND4_X1: the widened output pFET leaves the floor or the static limit")
    summary["cells"]["AND4_X1"] = dict(
        counts,
        grid={key: list(values) for key, values in {**AND4_COMPARATOR_GRID, **AND4_OUTPUT_GRID}.items()},
        candidates=[dict(entry_record(e), final=f, screen=s) for e, f, s in zip(leading, finals, leading_screens)],
        picked=vars(picked).copy(), chosen=vars(chosen["AND4_X1"]).copy(), final=final, screen=screen,
        least_arc=entry_record(min(entries, key=lambda e: (e["arc_pct"], e["index"]))),
        cpu_seconds=cpu_seconds() - cell_spent,
    )
    if first_choice:
        Path(first_choice).write_text(first_choice_table(chosen))

    lengths = list(COMPARATOR_GRID["ld"])
    and4_lengths = list(AND4_COMPARATOR_GRID["ld"])
    cases = [(DELTA_W, UNIT_L, length) for length in lengths]
    cases += [delta_case(cell, chosen[cell]) for cell in STUDIED]
    cases += [(DELTA_W, UNIT_L, length) for length in and4_lengths]
    weights = measure_delta_weights(cases)
    for offset, cell in enumerate(STUDIED):
        summary["cells"][cell]["delta_weight"] = weights[len(lengths) + offset]
        rows, subset, delta = windows(cell, lengths, weights[:len(lengths)])
        if tuple(subset) != threshold.CELLS[cell].subset:
            raise SizingError(f"{cell}: the widest window is at S = {subset}, not the schematic's "
                              f"{list(threshold.CELLS[cell].subset)}")
        summary["cells"][cell]["windows"] = rows
        summary["cells"][cell]["widest"] = {"subset": subset, "delta": delta}
    and4_weights = weights[len(lengths) + len(STUDIED):]
    summary["cells"]["AND4_X1"]["windows"] = open_windows("AND4_X1", and4_lengths, and4_weights)
    summary["cells"]["AND4_X1"]["delta_weight"] = and4_weights[and4_lengths.index(chosen["AND4_X1"].ld)]
    summary["delta_lengths"] = lengths
    summary["delta_weights"] = weights[:len(lengths)]
    summary["cpu_seconds"] = cpu_seconds() - spent
    summary["wall_seconds"] = time.monotonic() - started
    summary["processes"] = spice.PROCESS_LIMIT

    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / "sweep.json").write_text(json.dumps(summary, indent=1))
    write_choice(chosen)
    return summary, chosen
