import itertools
import json
import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from merta import spice
from merta.cells import KIT_TWINS, arcs, balance, cell_spec, delta_v, kit_twin, least, static_figures
from merta.sizing.choice import netlist_sizes, point_from_sizes, read_choice, write_choice
from merta.sizing.common import (APPLIED, CORNERS, DV_FLOOR_MV, NETLISTS, RUNS, SCREEN, SIZED_CELLS, STATIC_LIMIT_UA,
                                 STEP_PS, STOP_NS, STUDIED, UNIT_L, VDD, Point, SizingError, meets_floor, read_input)
from merta.sizing.corners import screen_figures, wrong_corners
from merta.sizing.decks import (DECK_POINTS, Batch, chunks, cpu_seconds, delay_deck, full_figures, header,
                                levels_deck, load_lines, load_netlist, read_delays, read_levels, read_switching,
                                run_batches, stimulus, supply_map, switching_deck)
from merta.spice import SpiceError, control, delay_measure, echo, parse, run_all


LONG_COMPARATOR_GRID = {
    "wn": (420,),
    "wp": (420, 700),
    "lp": (150, 300, 500),
    "ln": (150, 300, 500, 1000, 2000),
    "ld": (500, 1000, 2000, 3000, 4000),
}
LONG_OUTPUT_GRID = {
    "won": (420, 650),
    "wop": (600, 1000, 1200, 1400),
}
# output inverter lengths tried on the chosen comparator for the corner study
INVERTER_LENGTHS = (150, 300, 500)
IMBALANCE_BOUND_PCT = 15.0
KIT_NETLIST = spice.PDK_ROOT / spice.PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
STUDY_NAME = "study.json"
# the screen's names of the specification corners
SPEC_SCREEN = {"tt": "tt_25", "ss": "ss_100"}


def long_comparator_points():
    keys = tuple(LONG_COMPARATOR_GRID)
    return [dict(zip(keys, values)) for values in itertools.product(*LONG_COMPARATOR_GRID.values())]


def long_output_points():
    keys = tuple(LONG_OUTPUT_GRID)
    return [dict(zip(keys, values)) for values in itertools.product(*LONG_OUTPUT_GRID.values())]


def study_point(comparator, output):
    return Point(comparator["wn"], comparator["wp"], comparator["ln"], comparator["ld"], output["won"],
                 output["wop"], comparator["lp"], output.get("lo", UNIT_L))


def admissible(entry, delay_bound_ps=None):
    """A point that keeps the floor at tt and ss, is balanced at tt and, given a bound, no slower."""
    if not all(meets_floor(entry["least_dv"][corner.name]) for corner in CORNERS):
        return False
    if entry["cell_pct"] > IMBALANCE_BOUND_PCT:
        return False
    return delay_bound_ps is None or entry["delay"] <= delay_bound_ps


def check_entries(entries, source="front"):
    """Refuse an empty or garbled list of study points."""
    if not isinstance(entries, list) or not entries:
        raise SizingError(f"{source}: no points")
    for number, entry in enumerate(entries):
        try:
            values = [entry["static_max"], entry["delay"], entry["cell_pct"]]
            values += [entry["least_dv"][corner.name] for corner in CORNERS]
        except (KeyError, TypeError):
            raise SizingError(f"{source}: point {number} lacks a figure") from None
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"{source}: point {number} has {value!r} where a number belongs")
        if entry["static_max"] < 0 or entry["delay"] <= 0:
            raise SizingError(f"{source}: point {number} has a negative current or a delay not above 0")
    return entries


def choose_least_current(entries, delay_bound_ps):
    """The admissible point of least maximum static current at tt, ties to the faster, then the first."""
    check_entries(entries, "candidates")
    if isinstance(delay_bound_ps, bool) or not isinstance(delay_bound_ps, (int, float)) \
            or not math.isfinite(delay_bound_ps) or delay_bound_ps <= 0:
        raise SizingError(f"delay bound {delay_bound_ps!r} is not a positive number")
    eligible = [(entry["static_max"], entry["delay"], number, entry) for number, entry in enumerate(entries)
                if admissible(entry, delay_bound_ps)]
    if not eligible:
        return None
    return min(eligible, key=lambda item: item[:3])[3]


def choose(entries, delay_bound_ps, limit_ua=STATIC_LIMIT_UA):
    """The study's pick and the rule that made it.

    The least-current point no slower than the kit twin ("kit") stands when it keeps the static limit.
    Otherwise the fastest admissible point within the limit is taken, ties to the lesser current, then
    the first ("limit"). Where no admissible point keeps the limit, the kit rule's pick stands, if any.
    """
    if isinstance(limit_ua, bool) or not isinstance(limit_ua, (int, float)) or not math.isfinite(limit_ua) \
            or limit_ua <= 0:
        raise SizingError(f"static limit {limit_ua!r} is not a positive number")
    pick = choose_least_current(entries, delay_bound_ps)
    if pick is not None and pick["static_max"] <= limit_ua:
        return pick, "kit"
    within = [(entry["delay"], entry["static_max"], number, entry) for number, entry in enumerate(entries)
              if admissible(entry) and entry["static_max"] <= limit_ua]
    if within:
        return min(within, key=lambda item: item[:3])[3], "limit"
    return (pick, "kit") if pick is not None else (None, None)


def pareto_front(entries):
    """Points that keep the floor and balance and that no other such point beats in both current and delay."""
    check_entries(entries)
    kept = [entry for entry in entries if admissible(entry)]
    if not kept:
        raise SizingError("front: no point keeps the Delta V floor and the imbalance bound")
    kept.sort(key=lambda entry: (entry["delay"], entry["static_max"]))
    front = []
    for entry in kept:
        if not front or entry["static_max"] < front[-1]["static_max"]:
            front.append(entry)
    return front


def kit_subcircuit(name, path=None):
    path = Path(path or KIT_NETLIST)
    text = read_input(path, "kit netlist", "set PDK_ROOT to the kit's folder")
    try:
        found = spice.subcircuits(text, str(path))
    except SpiceError as error:
        raise SizingError(str(error)) from None
    if name not in found:
        raise SizingError(f"{path}: no .subckt {name}")
    circuit = found[name]
    spec = cell_spec(name)
    if sorted(circuit.ports) != sorted(spec.ports):
        raise SizingError(f"{path}: {name} has ports {' '.join(circuit.ports)}, not {' '.join(spec.ports)}")
    return circuit


def kit_delay_deck(spec, circuit, inverter, inverter_size, points, corner):
    """The arc delays of a kit cell in the bench of delay_deck, with the same INV_X1 loads."""
    lines = header(f"{circuit.name} arc delays at {corner.name}", corner,
                   [(inverter, inverter_size, inverter.cell, ())])
    lines.append(circuit.text())
    lines += [f"vpb vpb 0 {VDD}", f"vhi vhi 0 {VDD}", f"vdd vdd 0 {VDD}"]
    cell_arcs = arcs(spec)
    for number, arc in enumerate(cell_arcs):
        connections = dict(supply_map(), **{spec.output: f"o{number}", arc.pin: f"i{number}"})
        for pin, value in arc.side:
            connections[pin] = "vhi" if value else "0"
        nodes = [connections[port] for port in circuit.ports]
        lines.append(f"xa{number} {' '.join(nodes)} {circuit.name}")
        lines.append(stimulus(f"vi{number}", f"i{number}"))
        lines += load_lines(inverter, f"o{number}", f"a{number}")
    body = [f"tran 1p {STOP_NS}n 0 {STEP_PS}p"]
    names = []
    for number, arc in enumerate(cell_arcs):
        edges = (("r", "rise", "rise"), ("f", "fall", "fall")) if arc.positive else \
            (("r", "fall", "rise"), ("f", "rise", "fall"))
        for tag, given, taken in edges:
            name = f"p0_a{number}_{tag}"
            body.append(delay_measure(f"m0_{number}_{tag}", f"i{number}", f"o{number}", VDD, given, taken))
            body.append(echo(name, f"m0_{number}_{tag}"))
            names.append(name)
    return "\n".join(lines + control(body) + [".end", ""]), names


def kit_delays(cell, inverter, inverter_size, path=None):
    """Arc delays of the cell's kit twin at tt, in the order of the cell's own arcs."""
    name = kit_twin(cell)
    spec = cell_spec(name)
    own = [arc.pin for arc in arcs(cell_spec(cell))]
    pins = KIT_TWINS[cell][1]
    if [arc.pin for arc in arcs(spec)] != [pins[pin] for pin in own]:
        raise SizingError(f"{name}: its arcs do not follow those of {cell}")
    deck, wanted = kit_delay_deck(spec, kit_subcircuit(name, path), inverter, inverter_size, [None], CORNERS[0])
    values = parse(run_all([(deck, RUNS / "kit", f"{name}_{CORNERS[0].name}")])[0], wanted)
    return read_delays(spec, values, 1)[0]


def isolated_delays(spec, netlist, inverter, inverter_size, points, corner, tag):
    """Arc delays per point, or the ngspice fault of a point whose deck fails on its own.

    A deck that fails is split in halves and rerun, so one point too slow for the
    transient window costs only its own figures.
    """
    folder = RUNS / netlist.cell

    def attempt(group, name):
        deck, wanted = delay_deck(spec, netlist, inverter, inverter_size, [point for _, point in group], corner)
        try:
            values = parse(spice.run(deck, folder, name), wanted)
            return [(index, pairs) for (index, _), pairs in zip(group, read_delays(spec, values, len(group)))]
        except SpiceError as error:
            if len(group) == 1:
                return [(group[0][0], str(error))]
            half = len(group) // 2
            return attempt(group[:half], name + "a") + attempt(group[half:], name + "b")

    groups = chunks(list(enumerate(points)), max(1, -(-len(points) // DECK_POINTS)))
    with ThreadPoolExecutor(max_workers=spice.PROCESS_LIMIT) as pool:
        parts = pool.map(lambda item: attempt(item[1], f"{tag}_{corner.name}_{item[0]}"), enumerate(groups))
        found = dict(pair for part in parts for pair in part)
    return [found[index] for index in range(len(points))]


def study_cell(cell, netlist, inverter, inverter_size, today):
    spec = cell_spec(cell)
    comparators = long_comparator_points()
    outputs = long_output_points()
    base = outputs[0]

    # dc screen on separate grids of comparator levels and V_M
    batches = []
    for corner in SCREEN:
        batches.append(Batch(levels_deck, read_levels, spec, netlist, inverter, inverter_size,
                             [study_point(c, base) for c in comparators], corner, "long_levels", 4))
        batches.append(Batch(switching_deck, read_switching, spec, netlist, inverter, inverter_size,
                             [study_point(comparators[0], o) for o in outputs], corner, "long_switching"))
    results = run_batches(batches)
    levels = {corner.name: results[2 * n] for n, corner in enumerate(SCREEN)}
    switching = {corner.name: results[2 * n + 1] for n, corner in enumerate(SCREEN)}

    screen_names = [corner.name for corner in SCREEN]
    best_anywhere = {name: None for name in screen_names}
    survivors = []
    for c_index, comparator in enumerate(comparators):
        for o_index, output in enumerate(outputs):
            leasts = {}
            for name in screen_names:
                leasts[name] = least(delta_v(spec, switching[name][o_index], levels[name][c_index]["cmp"]))
                if best_anywhere[name] is None or leasts[name][0] > best_anywhere[name][0]:
                    best_anywhere[name] = (leasts[name][0], study_point(comparator, output))
            for corner in CORNERS:
                leasts[corner.name] = leasts[SPEC_SCREEN[corner.name]]
            if all(meets_floor(leasts[corner.name][0]) for corner in CORNERS):
                survivors.append((study_point(comparator, output), leasts))

    if not survivors:
        raise SizingError(f"{cell}: no point of the long grid keeps least Delta V at {DV_FLOOR_MV:g} mV at tt and ss")
    points = [point for point, _ in survivors]
    screened = len(points)

    # static current of the whole cell at each survivor
    statics = run_batches([Batch(levels_deck, read_levels, spec, netlist, inverter, inverter_size, points, corner,
                                 "long_static", 4) for corner in CORNERS])

    # only points that draw less than the sweep's sizes at tt are worth a transient
    ceiling = full_figures(cell, netlist, inverter, inverter_size, [today], CORNERS[:1])[0]["corners"]["tt"]["static_max"]
    kept = [index for index in range(len(points)) if static_figures(statics[0][index]["static"])["static_max"] < ceiling]
    survivors = [survivors[index] for index in kept]
    statics = [[rows[index] for index in kept] for rows in statics]
    points = [points[index] for index in kept]
    if not points:
        raise SizingError(f"{cell}: no survivor of the DC screen draws less than the sweep's sizes "
                          f"({ceiling:.0f} uA) at tt")

    # transients
    delays = isolated_delays(spec, netlist, inverter, inverter_size, points, CORNERS[0], "long_delay")

    entries = []
    faults = []
    for index, ((point, leasts), pairs) in enumerate(zip(survivors, delays)):
        if isinstance(pairs, str):
            faults.append({"point": vars(point).copy(), "fault": pairs})
            continue
        figures = balance(pairs)
        static = {corner.name: static_figures(statics[n][index]["static"]) for n, corner in enumerate(CORNERS)}
        entries.append({
            "point": vars(point).copy(), "cell_pct": figures.cell_pct, "arc_pct": figures.arc_pct,
            "worst_arc": arcs(spec)[figures.worst_arc].label, "tplh": figures.tplh, "tphl": figures.tphl,
            "delay": max(figures.tplh, figures.tphl), "delays": [list(pair) for pair in pairs],
            "static_max": static["tt"]["static_max"], "static_mean": static["tt"]["static_mean"],
            "static": static,
            "least_dv": {name: value for name, (value, _) in leasts.items()},
            "least_vector": {name: spec.label(vector) for name, (_, vector) in leasts.items()},
        })
    if not entries:
        raise SizingError(f"{cell}: every transient of the long grid failed, the first with {faults[0]['fault']}")

    kit = kit_delays(cell, inverter, inverter_size)
    kit_figures = balance(kit)
    kit_delay = max(kit_figures.tplh, kit_figures.tphl)
    pick, rule = choose(entries, kit_delay)
    record = {
        "points": len(comparators) * len(outputs), "screened": screened, "ceiling": ceiling,
        "transients": len(points), "faults": faults,
        "grid": {key: list(values) for key, values in {**LONG_COMPARATOR_GRID, **LONG_OUTPUT_GRID}.items()},
        "kit": {"name": kit_twin(cell), "delay": kit_delay, "tplh": kit_figures.tplh, "tphl": kit_figures.tphl,
                "delays": [list(pair) for pair in kit]},
        "front": pareto_front(entries),
        "admissible": sum(1 for entry in entries if admissible(entry)),
        "eligible": sum(1 for entry in entries if admissible(entry, kit_delay)),
        "best_anywhere": {name: {"least_dv": value, "point": vars(point).copy()}
                          for name, (value, point) in best_anywhere.items()},
        "best_transient": {name: max(entry["least_dv"][name] for entry in entries) for name in screen_names},
        "entries": entries,
    }
    chosen = [today]
    if pick is not None:
        record["chosen"] = pick["point"]
        record["rule"] = rule
        chosen.append(Point(**pick["point"]))
    finals = full_figures(cell, netlist, inverter, inverter_size, chosen, CORNERS)
    record["today"] = dict(finals[0], point=vars(today).copy(),
                           screen=screen_figures(cell, netlist, inverter, inverter_size, today))
    if pick is not None:
        record["final"] = dict(finals[1], screen=screen_figures(cell, netlist, inverter, inverter_size, chosen[1]))
        # the inverter variants are only of use where the chosen point decides wrongly
        if wrong_corners(record["final"]["screen"]):
            record["variants"] = inverter_variants(cell, netlist, inverter, inverter_size, chosen[1])
    return record


def inverter_variants(cell, netlist, inverter, inverter_size, point):
    """The chosen comparator under other output inverters, least Delta V at every screen corner."""
    spec = cell_spec(cell)
    options = []
    for won, wop in itertools.product(LONG_OUTPUT_GRID["won"], (420, 600, 1000, 1400)):
        for length in sorted({UNIT_L, point.lp, point.ln} | set(INVERTER_LENGTHS)):
            options.append(Point(point.wn, point.wp, point.ln, point.ld, won, wop, point.lp, length))
    batches = []
    for corner in SCREEN:
        batches.append(Batch(levels_deck, read_levels, spec, netlist, inverter, inverter_size, [point], corner,
                             "variant_levels"))
        batches.append(Batch(switching_deck, read_switching, spec, netlist, inverter, inverter_size, options,
                             corner, "variant_switching"))
    results = run_batches(batches)
    rows = []
    for number, option in enumerate(options):
        row = {"point": vars(option).copy(), "least_dv": {}, "vm": {}}
        for n, corner in enumerate(SCREEN):
            vm = results[2 * n + 1][number]
            row["vm"][corner.name] = vm
            row["least_dv"][corner.name] = least(delta_v(spec, vm, results[2 * n][0]["cmp"]))[0]
        rows.append(row)
    return rows


def study(netlists=NETLISTS, cells=None):
    started = time.monotonic()
    spent = cpu_seconds()
    # the sweep's sizes are the study's baseline; the decks set every size, so the netlists give only the
    # devices and their nodes, which must be of the sweep's form
    chosen = read_choice()
    netlist_of = {cell: load_netlist(cell, netlists) for cell in SIZED_CELLS}
    for cell, netlist in netlist_of.items():
        try:
            point_from_sizes(cell, netlist_sizes(netlist))
        except SizingError as error:
            raise SizingError(f"{netlist.source}: {error}") from None
    inverter = netlist_of["INV_X1"]
    inverter_size = chosen["INV_X1"]
    summary = {"cells": {}, "cpu_seconds": 0.0, "wall_seconds": 0.0}
    # a run of some cells adds them to the study of the others
    if cells and (RUNS / STUDY_NAME).exists():
        summary = json.loads(read_input(RUNS / STUDY_NAME, "study summary", "remove it and rerun the study"))
    for cell in cells or STUDIED:
        summary["cells"][cell] = study_cell(cell, netlist_of[cell], inverter, inverter_size,
                                            point_from_sizes(cell, chosen[cell]))
    summary["cpu_seconds"] += cpu_seconds() - spent
    summary["wall_seconds"] += time.monotonic() - started
    summary["processes"] = spice.PROCESS_LIMIT
    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / STUDY_NAME).write_text(json.dumps(summary, indent=1))
    # cells outside the study keep the sweep's sizes, and GEN3_X1 gets its own from python3 -m merta.sizing gen3
    picks = {}
    for cell in SIZED_CELLS:
        record = summary["cells"].get(cell, {})
        picks[cell] = Point(**record["chosen"]) if "chosen" in record else point_from_sizes(cell, chosen[cell])
    write_choice(picks, APPLIED, "python3 -m merta.sizing study")
    return summary
