import json
import math
import statistics
import time
from dataclasses import dataclass, replace

from merta import layout, rules, spice
from merta.cells import CellError, cell_spec
from merta.sizing.choice import point_from_sizes, read_choice, write_choice
from merta.sizing.common import (APPLIED, APPLIED_CELLS, CORNERS, DELTA_W, DV_FLOOR_MV, LAYOUT, NETLISTS, RUNS, Point,
                                 TEMPLATE, SizingError, meets_floor, sizes)
from merta.sizing.decks import cpu_seconds, full_figures, load_netlist
from merta.sizing.study import IMBALANCE_BOUND_PCT
from merta.spice import MODEL_LIBRARY, control, echo, parse, run_all

MISMATCH_NAME = "mismatch.json"
RATIO_CELLS = tuple(LAYOUT)
# least mean over sigma of Delta V at every bearing vector, at tt and at ss
SIGMA_TARGET = 4.0
BASE_SAMPLES = 200
CHECK_SAMPLES = 100
# a deck of more devices solves its operating point far more slowly than two decks of half as many
# (GEN3_X1 at eight times its widths: 42 s for 5 samples, 267 s for 10)
DECK_DEVICES = 2000
LARGEST_SCALE = 8
ATTEMPTS = 4
# seeds of a draw: its own base, plus 1000 at ss, plus the deck's number
BASE_SEED = 1
CHECK_SEED = 10000
OUTPUT_DEVICES = ("MNO", "MPO")
TAP_SITES = 1


@dataclass(frozen=True)
class Scale:
    comparator: int
    output: int

    def point(self, point):
        if point.wd != DELTA_W:
            raise SizingError(f"the delta device is {rules.um(point.wd):g} um wide, so the point is scaled already "
                              "(run python3 -m merta.sizing study and gen3 first)")
        m, mo = self.comparator, self.output
        return replace(point, wn=point.wn * m, wp=point.wp * m, wd=point.wd * m, won=point.won * mo,
                       wop=point.wop * mo)


def drawn_width(cell, point):
    """Total drawn device width in um, the measure by which scales are ranked."""
    return sum(rules.um(width) for width, _, _ in sizes(cell, point).values())


def cell_sites(netlist, point):
    """Width in sites of the merta_hd layout that merta.layout draws at the point's sizes."""
    sized = sizes(netlist.cell, point)
    devices = tuple(replace(device, w=sized[device.instance][0], l=sized[device.instance][1],
                            nf=sized[device.instance][2]) for device in netlist.devices)
    try:
        drawn = layout.draw_netlist(replace(netlist, devices=devices))
    except layout.LayoutError as error:
        raise SizingError(f"{netlist.cell}: {error}") from None
    return drawn.width // TEMPLATE.site_width


def largest_sites():
    """A cell must fit between two taps of a row, which tapcell lays twice the rule's tap distance apart."""
    return (2 * TEMPLATE.tap_distance) // TEMPLATE.site_width - TAP_SITES


# decks

def fingered(netlist, sized, nets=None, only=None):
    """Device lines with every finger its own instance, as Magic extracts it, so that each draws its own mismatch."""
    nets = nets or {}
    lines = []
    for device in netlist.devices:
        if only and device.instance not in only:
            continue
        width, length, count = sized[device.instance]
        if width % count:
            raise SizingError(f"{device.instance}: W = {width} nm does not split into {count} equal fingers")
        terminals = " ".join(nets.get(net, net) for net in device.terminals)
        for finger in range(count):
            lines.append(f"X{device.instance}_{finger} {terminals} {device.model} "
                         f"L={rules.um(length):g} W={rules.um(width // count):g} nf=1 m=1")
    return lines


def mismatch_deck(spec, netlist, sized, corner, samples, seed, section=None):
    """One instance a bearing vector and one self-biased output inverter a sample, each drawing its own mismatch."""
    output = spec.output
    lines = [f"{spec.name} mismatch at {corner.name}", f".lib {MODEL_LIBRARY} {section or corner.process + '_mm'}",
             f".temp {corner.temp:g}", f".option seed={seed}"]
    lines += [f".subckt dut {' '.join(netlist.ports)} cmp", *fingered(netlist, sized), ".ends"]
    lines += [".subckt selfbias vm VGND VNB VPB VPWR",
              *fingered(netlist, sized, {output: "vm", "cmp": "vm"}, OUTPUT_DEVICES), ".ends"]
    lines += ["vdd vdd 0 1.8", "vhi vhi 0 1.8"]
    commands, names = ["op"], []
    vectors = tuple(spec.true) + tuple(spec.false)
    for sample in range(samples):
        for vector in vectors:
            tag = f"s{sample}_v{vector}"
            nets = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", output: f"{tag}_x",
                    **{pin: "vhi" if value else "0" for pin, value in spec.pins(vector).items()}}
            lines.append(f"x{tag} {' '.join(nets[port] for port in netlist.ports)} {tag}_c dut")
            commands += [echo(f"{tag}_c", f"v({tag}_c)"), echo(f"{tag}_x", f"v({tag}_x)")]
            names += [f"{tag}_c", f"{tag}_x"]
        lines.append(f"xs{sample} s{sample}_vm 0 0 vdd vdd selfbias")
        commands.append(echo(f"s{sample}_vm", f"v(s{sample}_vm)"))
        names.append(f"s{sample}_vm")
    return "\n".join(lines + control(commands) + [".end", ""]), names


def read_samples(spec, values, samples, vdd=1.8):
    """Per sample: V_M and, per bearing vector, the comparator node and the output."""
    found = []
    for sample in range(samples):
        switching_point = values[f"s{sample}_vm"]
        if not 0 < switching_point < vdd:
            raise SizingError(f"{spec.name}: sample {sample} has its switching point at {switching_point} V")
        levels = {vector: (values[f"s{sample}_v{vector}_c"], values[f"s{sample}_v{vector}_x"])
                  for vector in tuple(spec.true) + tuple(spec.false)}
        found.append((switching_point, levels))
    return found


# figures

def vector_figures(spec, drawn, vdd=1.8):
    """Per bearing vector: Delta V mean, sigma and least, the sigmas of the node and of V_M, and wrong outputs."""
    if len(drawn) < 2:
        raise SizingError(f"{spec.name}: a sigma needs two samples or more, not {len(drawn)}")
    switching = [switching_point for switching_point, _ in drawn]
    figures = {}
    for vector in tuple(spec.true) + tuple(spec.false):
        due = vector in spec.true
        nodes = [levels[vector][0] for _, levels in drawn]
        deltas = [1000.0 * ((vm - node) if due else (node - vm)) for vm, node in zip(switching, nodes)]
        wrong = sum(1 for _, levels in drawn if (levels[vector][1] > vdd / 2) != due)
        mean, sigma = statistics.fmean(deltas), statistics.stdev(deltas)
        figures[spec.label(vector)] = {
            "mean": mean, "sigma": sigma, "ratio": mean / sigma if sigma > 0 else math.inf,
            "least": min(deltas), "wrong": wrong,
            "sigma_node": 1000.0 * statistics.stdev(nodes), "sigma_vm": 1000.0 * statistics.stdev(switching)}
    return figures


def worst_ratio(corners):
    """(ratio, corner, vector) of the least mean over sigma, the first listed winning a tie."""
    found = None
    for corner, figures in corners.items():
        for vector, entry in figures.items():
            if found is None or entry["ratio"] < found[0]:
                found = (entry["ratio"], corner, vector)
    if found is None:
        raise SizingError("no figures to pick the worst of")
    return found


def holds(corners, target=SIGMA_TARGET):
    """Every vector at every corner keeps the target ratio, with no wrong output and no Delta V below 0."""
    entries = [entry for figures in corners.values() for entry in figures.values()]
    if not entries:
        raise SizingError("no figures to judge")
    return all(entry["ratio"] >= target and entry["wrong"] == 0 and entry["least"] > 0 for entry in entries)


def predicted_ratio(corners, measured, scale):
    """Least ratio at another scale, the node's and V_M's variances falling with the widths of their devices."""
    worst = math.inf
    for figures in corners.values():
        for entry in figures.values():
            node = entry["sigma_node"] ** 2 * measured.comparator / scale.comparator
            switching = entry["sigma_vm"] ** 2 * measured.output / scale.output
            worst = min(worst, entry["mean"] / math.sqrt(node + switching))
    return worst


def candidates(cell, point, largest=LARGEST_SCALE):
    """Every scale with the output inverter no more scaled than the comparator, least drawn width first."""
    scales = [Scale(m, mo) for m in range(1, largest + 1) for mo in range(1, m + 1)]
    return sorted(scales, key=lambda scale: (drawn_width(cell, scale.point(point)), scale.comparator, scale.output))


def next_scale(cell, point, corners, measured, tried, target=SIGMA_TARGET, largest_output=LARGEST_SCALE,
               fits=None, best=0.0):
    """The narrowest untried scale that fits and whose predicted ratio reaches the target; where none does, the
    one predicted best if that beats the best ratio drawn so far; else None."""
    admissible = [scale for scale in candidates(cell, point)
                  if scale not in tried and scale.output <= largest_output and (fits is None or fits(scale))]
    for scale in admissible:
        if predicted_ratio(corners, measured, scale) >= target:
            return scale
    if not admissible:
        return None
    ranked = max(admissible, key=lambda scale: (predicted_ratio(corners, measured, scale), -admissible.index(scale)))
    return ranked if predicted_ratio(corners, measured, ranked) > best else None


# runs

def draw(cell, netlist, point, samples, seed, corners=CORNERS, folder=None):
    """Mismatch figures of a point at each corner, from decks of a fixed seed each."""
    spec = cell_spec(cell)
    sized = sizes(cell, point)
    per_sample = (len(spec.true) + len(spec.false)) * sum(count for _, _, count in sized.values())
    per_deck = max(1, DECK_DEVICES // per_sample)
    jobs, counts = [], []
    for index, corner in enumerate(corners):
        for number in range(-(-samples // per_deck)):
            count = min(per_deck, samples - number * per_deck)
            deck_seed = seed + 1000 * index + number
            deck, names = mismatch_deck(spec, netlist, sized, corner, count, deck_seed)
            jobs.append((deck, folder or RUNS / "mismatch" / cell, f"mm_{corner.name}_{deck_seed}"))
            counts.append((corner.name, names, count))
    outputs = run_all(jobs)
    drawn = {corner.name: [] for corner in corners}
    for (corner, names, count), output in zip(counts, outputs):
        drawn[corner] += read_samples(spec, parse(output, names), count)
    return {corner: vector_figures(spec, found) for corner, found in drawn.items()}


def attempt_record(scale, point, cell, corners, samples, seed):
    ratio, corner, vector = worst_ratio(corners)
    return {"scale": vars(scale).copy(), "point": vars(point).copy(), "width_um": drawn_width(cell, point),
            "samples": samples, "seed": seed, "corners": corners, "worst": {"ratio": ratio, "corner": corner,
                                                                           "vector": vector},
            "holds": holds(corners)}


def judged(cell, netlist, inverter, inverter_size, point, bound_pct=IMBALANCE_BOUND_PCT):
    """Nominal figures of a point, and why it can't be drawn, or None.

    A wider output inverter into the same four loads can switch before the input's midpoint, and the balance
    bench refuses a delay below 0, so such a scale is refused here too. The schematic netlists put some cells
    over 15 % that are balanced once extracted (AND4_X1), so a scaled cell is held to the larger of the bound
    and its own imbalance at the study's sizes.
    """
    try:
        final, = full_figures(cell, netlist, inverter, inverter_size, [point], CORNERS)
    except CellError as error:
        return None, str(error)
    if final["cell_pct"] > bound_pct:
        return final, f"cell imbalance {final['cell_pct']:.1f} % at tt, over {bound_pct:.1f} %"
    short = [name for name, figures in final["corners"].items() if not meets_floor(figures["least_dv"])]
    if short:
        return final, f"least Delta V below {DV_FLOOR_MV:g} mV at {', '.join(short)}"
    return final, None


def size_cell(cell, netlist, point, judge, fits=None):
    """Base draw at the study's sizes, then up to ATTEMPTS scaled draws, each at the narrowest predicted scale.

    judge(point, bound) gives (nominal figures, reason), with no imbalance bound at the study's sizes. A reason
    refuses a point, and because a stronger output inverter into the same loads is what tips a cell's balance
    and delays, a refused scale caps the output inverter below its own.
    """
    base = Scale(1, 1)
    corners = draw(cell, netlist, point, BASE_SAMPLES, BASE_SEED)
    attempts = [attempt_record(base, point, cell, corners, BASE_SAMPLES, BASE_SEED)]
    final, reason = judge(point, None)
    attempts[0].update(final=final, refused=reason)
    if attempts[0]["holds"] and reason is None:
        return attempts
    bound = max(IMBALANCE_BOUND_PCT, final["cell_pct"]) if final else IMBALANCE_BOUND_PCT
    measured, tried, largest_output = base, {base}, LARGEST_SCALE
    for number in range(ATTEMPTS):
        best = max(attempt["worst"]["ratio"] for attempt in attempts if attempt["refused"] is None)
        scale = next_scale(cell, point, corners, measured, tried, largest_output=largest_output, fits=fits,
                           best=best)
        if scale is None:
            break
        tried.add(scale)
        scaled = scale.point(point)
        seed = CHECK_SEED * (number + 1) + 1
        corners = draw(cell, netlist, scaled, CHECK_SAMPLES, seed)
        attempts.append(attempt_record(scale, scaled, cell, corners, CHECK_SAMPLES, seed))
        measured = scale
        final, reason = judge(scaled, bound)
        attempts[-1].update(final=final, refused=reason)
        if reason is not None:
            largest_output = min(largest_output, scale.output - 1)
        elif attempts[-1]["holds"]:
            return attempts
    return attempts


def chosen_scale(attempts):
    """The attempt that holds and is not refused, else the unrefused one of the best worst ratio; (attempt, met)."""
    usable = [entry for entry in attempts if entry["refused"] is None]
    if not usable:
        raise SizingError("every attempt was refused")
    for entry in usable:
        if entry["holds"]:
            return entry, True
    return max(usable, key=lambda entry: (entry["worst"]["ratio"], -usable.index(entry))), False


def mismatch_study(netlists=NETLISTS, cells=RATIO_CELLS):
    started = time.monotonic()
    spent = cpu_seconds()
    chosen = read_choice(APPLIED, APPLIED_CELLS)
    points = {cell: point_from_sizes(cell, sized) for cell, sized in chosen.items()}
    inverter = load_netlist("INV_X1", netlists)
    record = {"target": SIGMA_TARGET, "largest_sites": largest_sites(), "cells": {}}
    for cell in cells:
        netlist = load_netlist(cell, netlists)
        base = points[cell]

        def judge(point, bound_pct=IMBALANCE_BOUND_PCT):
            return judged(cell, netlist, inverter, chosen["INV_X1"], point,
                          math.inf if bound_pct is None else bound_pct)

        widths = {}

        def fits(scale):
            if scale not in widths:
                widths[scale] = cell_sites(netlist, scale.point(base))
            return widths[scale] <= largest_sites()

        attempts = size_cell(cell, netlist, base, judge, fits)
        attempt, met = chosen_scale(attempts)
        points[cell] = Point(**attempt["point"])
        record["cells"][cell] = {"base": vars(base).copy(), "scale": attempt["scale"], "met": met,
                                 "attempts": attempts}
    record.update(cpu_seconds=cpu_seconds() - spent, wall_seconds=time.monotonic() - started,
                  processes=spice.PROCESS_LIMIT)
    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / MISMATCH_NAME).write_text(json.dumps(record, indent=1))
    write_choice(points, APPLIED, "python3 -m merta.sizing study, gen3 and mismatch")
    return record
