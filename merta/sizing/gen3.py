import itertools
import json
import math
import time
from dataclasses import dataclass

from merta import spice, threshold
from merta.cells import arcs, balance, cell_spec, delta_v, least, static_figures
from merta.sizing.choice import GEN3_NAME, point_from_sizes, read_choice, write_choice
from merta.sizing.common import (APPLIED, APPLIED_CELLS, CORNERS, DV_FLOOR_MV, NETLISTS, NFET, PFET, RUNS, SCREEN,
                                 STATIC_LIMIT_UA, UNIT_L, VDD, Point, SizingError, meets_floor, subset_of)
from merta.sizing.corners import screen_figures
from merta.sizing.decks import (Batch, bearing_levels_deck, cpu_seconds, full_figures, levels_deck, load_netlist,
                                measure_delta_weights, read_bearing_levels, read_delays, read_levels, read_switching,
                                run_batches, switching_deck)
from merta.sizing.study import (IMBALANCE_BOUND_PCT, SPEC_SCREEN, isolated_delays, kit_delay_deck, kit_subcircuit)
from merta.spice import Subcircuit, control, parse, run_all

CELL = "GEN3_X1"
# inc8 ties G2 and G1 to TIE LO, because every bit generate of an incrementer is 0
HELD_LOW = ("G2", "G1")

COMPARATOR_GRID = {
    "wn": (420,),
    "wp": (850, 900, 950, 1000, 1050, 1100, 1150, 1200, 1250),
    "ln": (150, 180, 220, 300),
    "lp": (150, 180, 220),
    "ld": (2000, 3000, 4000),
}
OUTPUT_WIDTHS = {
    "won": (420, 650),
    "wop": (600, 900, 1200),
}
# the most points, least static current first, that get a transient
TRANSIENT_LIMIT = 64
# the corners whose k spread bounds the skewed screen
SKEWED = ("sf_m40", "sf_100", "fs_m40", "fs_100")
KIT_PAIR = "sky130_fd_sc_hd__a21o_1"


# window study

def held_low_window(form, held):
    """Window of a ratio form over the function left when the held inputs are 0."""
    function = form.function
    mask = sum(1 << function.position(name) for name in held)
    free = [p for p in range(function.size) if not mask >> p & 1]
    vectors = []
    for index in range(1 << len(free)):
        vectors.append(sum(1 << p for bit, p in enumerate(free) if index >> bit & 1))
    table = tuple(function.value(vector) for vector in vectors)
    sets = threshold.bearing_sets(table)
    return threshold.window_of([form.ratio(vectors[v]) for v in sets.false],
                               [form.ratio(vectors[v]) for v in sets.true])


def choose_form(function, deltas, held=HELD_LOW):
    """The S and delta of the widest window; forms that tie go to the wider window with the held inputs at 0,
    then to the S listed first."""
    deltas = [threshold.exact(delta, "delta") for delta in deltas]
    if not deltas:
        raise SizingError("no candidate delta")
    candidates = []
    for rank, subset in enumerate(function.ratio_subsets()):
        for delta in deltas:
            form = function.ratio_form(subset, delta)
            candidates.append((-form.window().width, delta, -held_low_window(form, held).width, rank, form))
    if not candidates:
        raise SizingError(f"no subset of inputs of {function} has weights summing to the threshold")
    return min(candidates, key=lambda c: c[:4])[4]


def window_rows(function, lengths, weights, held=HELD_LOW):
    rows = []
    for subset in function.ratio_subsets():
        for length, weight in zip(lengths, weights):
            form = function.ratio_form(subset, threshold.exact(round(weight, 3)))
            window, low = form.window(), held_low_window(form, held)
            rows.append({"subset": list(subset), "ld": length, "delta": round(weight, 3),
                         "low": float(window.low), "high": float(window.high), "width": float(window.width),
                         "held_width": None if low.width == math.inf else float(low.width)})
    return rows


# k at the screen corners

def k_deck(point, corners):
    """p over n on-current of the unit devices, gates on and drains at half the supply, one deck a corner."""
    decks = []
    for corner in corners:
        lines = [f"unit k at {corner.name}"] + corner.lines()
        lines += [f"vd d 0 {VDD / 2:g}", f"vg g 0 {VDD}", f"vs s 0 {VDD}",
                  "vn d nd 0", f"xn nd g 0 0 {NFET} W={point.wn / 1000:g} L={point.ln / 1000:g} nf=1",
                  "vp pd d 0", f"xp pd 0 s s {PFET} W={point.wp / 1000:g} L={point.lp / 1000:g} nf=1"]
        body = ["op", "let q = i(vp) / i(vn)", 'echo "k = $&q"']
        decks.append("\n".join(lines + control(body) + [".end", ""]))
    return decks


def unit_k(point, corners=SCREEN):
    outputs = run_all([(deck, RUNS / CELL, f"k_{corner.name}") for deck, corner in zip(k_deck(point, corners),
                                                                                          corners)])
    found = {}
    for corner, output in zip(corners, outputs):
        value = parse(output, ["k"])["k"]
        if not value > 0:
            raise SizingError(f"unit k at {corner.name} is {value:g}, not above 0")
        found[corner.name] = value
    return found


def spread(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise SizingError(f"no k at {', '.join(missing)}")
    chosen = [values[name] for name in names]
    return max(chosen) / min(chosen)


# grid

@dataclass(frozen=True)
class Comparator:
    wn: int
    wp: int
    ln: int
    lp: int
    ld: int


def comparators():
    return [Comparator(*values) for values in itertools.product(*COMPARATOR_GRID.values())]


def output_lengths(items):
    """The unit length for both output devices, and each comparator's own lengths."""
    return sorted({(UNIT_L, UNIT_L)} | {(item.ln, item.lp) for item in items})


def outputs(items):
    return [(won, wop, lon, lop) for lon, lop in output_lengths(items)
            for won, wop in itertools.product(*OUTPUT_WIDTHS.values())]


def point_of(comparator, output):
    won, wop, lon, lop = output
    return Point(comparator.wn, comparator.wp, comparator.ln, comparator.ld, won, wop, comparator.lp, lon,
                 None if lop == lon else lop)


def pairs(items, found):
    """Each comparator with the output inverters of the unit length and of its own lengths."""
    for c_index, item in enumerate(items):
        for o_index, output in enumerate(found):
            if (output[2], output[3]) in ((UNIT_L, UNIT_L), (item.ln, item.lp)):
                yield c_index, o_index


# selection

def best_output(entries):
    """Per comparator the entry with the greatest least Delta V at the specification corners, the first on a tie."""
    best = {}
    for entry in entries:
        key = entry["comparator"]
        value = min(entry["least_dv"][corner.name] for corner in CORNERS)
        if key not in best or value > best[key][0]:
            best[key] = (value, entry)
    return [entry for _, entry in best.values()]


def static_order(entries):
    """Entries by largest static current at tt and ss, least first, then by the order given."""
    return [entry for _, _, entry in sorted(((max(entry["static_max"].values()), number, entry)
                                             for number, entry in enumerate(entries)), key=lambda item: item[:2])]


def balanced(entry):
    return "cell_pct" in entry and entry["cell_pct"] <= IMBALANCE_BOUND_PCT


def choose_gen3(entries, limit_ua=STATIC_LIMIT_UA):
    """The balanced point of least static current within the limit, else the fastest balanced point.

    Static current is the larger of tt and ss. Ties go to the lesser current or the faster point, then
    to the first.
    """
    kept = [(max(entry["static_max"].values()), entry["delay"], number, entry)
            for number, entry in enumerate(entries) if balanced(entry)]
    within = [item for item in kept if item[0] <= limit_ua]
    if within:
        return min(within, key=lambda item: item[:3])[3], "limit"
    if kept:
        return min(kept, key=lambda item: (item[1], item[0], item[2]))[3], "fastest"
    return None, None


# kit equivalent: two a21o_1, the inner one giving G1 + P1 G0

class KitPair:
    name = "kit_gen3"
    ports = cell_spec(CELL).ports

    def __init__(self, inner):
        self.inner = inner

    def text(self):
        body = (f"xinner {self.port_nodes('P1', 'G0', 'G1', 'inner')} {KIT_PAIR}",
                f"xouter {self.port_nodes('P2', 'inner', 'G2', 'X')} {KIT_PAIR}")
        return "\n".join([self.inner.text(), Subcircuit(self.name, self.ports, body).text()])

    def port_nodes(self, a1, a2, b1, x):
        nodes = {"A1": a1, "A2": a2, "B1": b1, "X": x, "VGND": "VGND", "VNB": "VNB", "VPB": "VPB",
                 "VPWR": "VPWR"}
        return " ".join(nodes[port] for port in self.inner.ports)


def kit_pair_delays(inverter, inverter_size, path=None):
    """Arc delays of two a21o_1 in series at tt, in the order of GEN3_X1's arcs."""
    spec = cell_spec(CELL)
    deck, wanted = kit_delay_deck(spec, KitPair(kit_subcircuit(KIT_PAIR, path)), inverter, inverter_size, [None],
                                  CORNERS[0])
    values = parse(run_all([(deck, RUNS / "kit", f"kit_gen3_{CORNERS[0].name}")])[0], wanted)
    return read_delays(spec, values, 1)[0]


# study

def gen3_study(netlists=NETLISTS):
    started = time.monotonic()
    spent = cpu_seconds()
    spec = cell_spec(CELL)
    netlist = load_netlist(CELL, netlists)
    inverter = load_netlist("INV_X1", netlists)
    chosen = read_choice()
    inverter_size = chosen["INV_X1"]
    function = threshold.CELLS[CELL].function

    items = comparators()
    found = outputs(items)
    base = found[0]

    # window study over every S at every delta of the grid; the schematic must hold its choice
    lengths = list(COMPARATOR_GRID["ld"])
    units = sorted({(item.wn, item.ln) for item in items})
    cases = [(wn, ln, length) for wn, ln in units for length in lengths]
    deltas = dict(zip(cases, measure_delta_weights(cases)))
    form = choose_form(function, [round(weight, 3) for weight in deltas.values()])
    drawn = subset_of(CELL)
    if tuple(form.subset) != drawn:
        raise SizingError(f"{CELL}: the widest window is at S = {{{', '.join(form.subset)}}}, not at the "
                          f"schematic's {{{', '.join(drawn)}}}")

    # dc screen at every screen corner on separate grids of comparator levels and V_M
    batches = []
    for corner in SCREEN:
        batches.append(Batch(bearing_levels_deck, read_bearing_levels, spec, netlist, inverter, inverter_size,
                             [point_of(item, base) for item in items], corner, "gen3_levels",
                             -(-len(items) // 40)))
        batches.append(Batch(switching_deck, read_switching, spec, netlist, inverter, inverter_size,
                             [point_of(items[0], output) for output in found], corner, "gen3_switching",
                             -(-len(found) // 10)))
    results = run_batches(batches)
    levels = {corner.name: results[2 * n] for n, corner in enumerate(SCREEN)}
    switching = {corner.name: results[2 * n + 1] for n, corner in enumerate(SCREEN)}

    screened = []
    best_anywhere = None
    count = 0
    for c_index, o_index in pairs(items, found):
        count += 1
        leasts = {}
        for corner in SCREEN:
            value, vector = least(delta_v(spec, switching[corner.name][o_index],
                                          levels[corner.name][c_index]["cmp"]))
            leasts[corner.name] = (value, spec.label(vector))
        worst = min(value for value, _ in leasts.values())
        point = point_of(items[c_index], found[o_index])
        if best_anywhere is None or worst > best_anywhere["worst"]:
            best_anywhere = {"point": vars(point).copy(), "worst": worst,
                             "least_dv": {name: value for name, (value, _) in leasts.items()}}
        spec_leasts = {corner.name: leasts[SPEC_SCREEN[corner.name]][0] for corner in CORNERS}
        if all(meets_floor(value) for value in spec_leasts.values()):
            screened.append({"comparator": c_index, "point": point, "least_dv": spec_leasts,
                             "screen": {name: value for name, (value, _) in leasts.items()},
                             "vectors": {name: vector for name, (_, vector) in leasts.items()}})
    if not screened:
        raise SizingError(f"{CELL}: no point of the grid keeps least Delta V at {DV_FLOOR_MV:g} mV at tt and ss")

    # static current of each comparator with its best output inverter
    kept = best_output(screened)
    statics = run_batches([Batch(levels_deck, read_levels, spec, netlist, inverter, inverter_size,
                                 [entry["point"] for entry in kept], corner, "gen3_static",
                                 -(-len(kept) // 12)) for corner in CORNERS])
    for number, entry in enumerate(kept):
        entry["static_max"] = {corner.name: static_figures(statics[n][number]["static"])["static_max"]
                               for n, corner in enumerate(CORNERS)}

    # transients in order of static current, up to the limit
    ordered = static_order(kept)
    tried = ordered[:TRANSIENT_LIMIT]
    delays = isolated_delays(spec, netlist, inverter, inverter_size, [entry["point"] for entry in tried],
                             CORNERS[0], "gen3_delay")
    faults = []
    for entry, result in zip(tried, delays):
        if isinstance(result, str):
            faults.append({"point": vars(entry["point"]).copy(), "fault": result})
            continue
        figures = balance(result)
        entry.update(cell_pct=figures.cell_pct, arc_pct=figures.arc_pct, tplh=figures.tplh, tphl=figures.tphl,
                     worst_arc=arcs(spec)[figures.worst_arc].label, delay=max(figures.tplh, figures.tphl),
                     delays=[list(pair) for pair in result])
    pick, rule = choose_gen3(tried)
    if pick is None:
        raise SizingError(f"{CELL}: none of the {len(tried)} points of least static current is balanced within "
                          f"{IMBALANCE_BOUND_PCT:g} % at tt")
    point = pick["point"]
    weights = [deltas[(point.wn, point.ln, length)] for length in lengths]

    final, = full_figures(CELL, netlist, inverter, inverter_size, [point], CORNERS)
    screen = screen_figures(CELL, netlist, inverter, inverter_size, point)
    k = unit_k(point)
    kit = kit_pair_delays(inverter, inverter_size)
    kit_figures = balance(kit)
    record = {
        "points": count, "comparators": len(items), "outputs": len(found), "screened": len(screened),
        "static_checked": len(kept), "transients": len(tried), "faults": faults,
        "grid": {key: list(values) for key, values in {**COMPARATOR_GRID, **OUTPUT_WIDTHS}.items()},
        "tried": [entry_record(entry) for entry in tried],
        "chosen": vars(point).copy(), "rule": rule, "final": final, "screen": screen,
        "best_anywhere": best_anywhere,
        "windows": window_rows(function, lengths, weights),
        "widest": {"subset": list(form.subset), "delta": float(form.delta)},
        "delta_weight": weights[lengths.index(point.ld)],
        "k": k, "skewed_spread": spread(k, SKEWED), "spec_spread": spread(k, list(SPEC_SCREEN.values())),
        "kit": {"name": f"two {KIT_PAIR}", "delays": [list(pair) for pair in kit], "tplh": kit_figures.tplh,
                "tphl": kit_figures.tphl, "delay": max(kit_figures.tplh, kit_figures.tphl)},
        "static_limit": STATIC_LIMIT_UA,
        "cpu_seconds": cpu_seconds() - spent, "wall_seconds": time.monotonic() - started,
        "processes": spice.PROCESS_LIMIT,
    }
    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / GEN3_NAME).write_text(json.dumps(record, indent=1))
    add_to_choice(point)
    return record


def add_to_choice(point, path=None):
    """Write GEN3_X1's sizes into the applied choice and keep the other cells' tables as they stand."""
    path = path or APPLIED
    chosen = read_choice(path, APPLIED_CELLS, optional=(CELL,))
    picks = {cell: point_from_sizes(cell, sized) for cell, sized in chosen.items() if cell != CELL}
    picks[CELL] = point
    write_choice(picks, path, "python3 -m merta.sizing study and python3 -m merta.sizing gen3")




def entry_record(entry):
    record = {key: value for key, value in entry.items() if key not in ("point", "comparator")}
    record["point"] = vars(entry["point"]).copy()
    return record
