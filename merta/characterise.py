import argparse
import itertools
import json
import math
import os
import re
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from merta import lef, liberty, rules, threshold
from merta import cells as cell_table
from merta.cells import SUPPLIES, CellError, arcs, cell_spec, tie_levels, tie_ports, unate
from merta.spice import (Corner, SpiceError, control, delay_measure, echo, full_ramp, parse, pulse, run_all,
                         slew_measure, subcircuits)

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "extracted" / "hd"
RUNS = ROOT / "build" / "characterise"
OUT = ROOT / "build" / "lib"
LEF = ROOT / "lef" / "merta_hd.lef"
LIBRARY = "merta_hd"
COMMAND = "make lib"

CORNERS = (Corner("tt", "tt", 25), Corner("ss", "ss", 100))
LOGIC_CELLS = ("INV_X1", "BUF_X2", "MAJ3_X1", "GEN2_X1", "GEN3_X1", "AND4_X1")
TIE_CELLS = tuple(cell_table.TIES)
PHYSICAL_CELLS = ("TAP", "FILL")
VDD = 1.8

# The kit's cells from signoff's extraction, for the corners that the kit has no Liberty of. Their netlists keep
# the port order of the kit's CDL, and the kit's LEF gives their areas.
KIT = "sky130_fd_sc_hd_extracted"
KIT_NETLISTS = ROOT / "build" / "extracted" / "hd" / "kit"
KIT_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.ref" / \
    "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
# GEN3_X1 has no single kit equivalent
KIT_LOGIC_CELLS = tuple(cell_table.kit_twin(cell) for cell in LOGIC_CELLS if cell in cell_table.KIT_TWINS)
KIT_TIES = cell_table.KIT_TIES
TIES = {**cell_table.TIES, **KIT_TIES}

# The grid spans the kit's slews and X1 loads and holds 0.1 ns and four INV_X1 inputs. Its points lie
# closest where delays are small and curved (slow ramps, light loads) and widest where they are linear.
SLEWS = (0.01, 0.03, 0.1, 0.3, 0.55, 0.9, 1.5)
LOADS = (0.0005, 0.002, 0.006, 0.0125, 0.02, 0.04, 0.18)
SCREEN = ((0, 0), (0, 6), (6, 0), (6, 6), (3, 3))
# the balance bench's ramp and load
SAMPLE = (2, 3)

# A grid run steps at a quarter of the output slew that the screen gives at its point, from 2 to 10 ps.
# BUF_X2's output rises in under 20 ps at the fastest ramp and lightest load, where a fixed 10 ps step made
# its slew 2.6 ps too slow, and a fixed finer step would cost the slow runs of every cell as much.
MAX_STEP_PS = 10
MIN_STEP_PS = 2
STEPS_PER_SLEW = 4
START_NS = 0.02
# The second edge of every stimulus lies past the end of the run, so each run makes one edge from DC.
FAR_NS = 1000.0
CAPACITANCE_SLEW = 0.05
# Screening and capacitance runs come before any delay is known, so their window fits the slowest arc at ss
# with room to spare. MAJ3_X1's output rise from 001 to 101 at ss and 0.18 pF settles to 2 % in about 20 ns
# on its extracted netlist, because its comparator node stays near the output inverter's switching point there.
SETTLE_NS = 2.0
SETTLE_NS_PER_PF = 240.0
# grid windows from the screened delay plus three slews
WINDOW_FACTOR = 1.3
WINDOW_FLOOR_NS = 0.3
SETTLED_SHARE = 0.02
MAX_TRANSITION = 1.5
SHORTFALL_FLOOR_NS = 0.002
# a state this much slower than the pick at a screened point has its own grid
RIVAL_SHARE = 0.01

# ngspice's default absolute current tolerance at VDD; a tie's static power under it is not stated
RESOLVED_W = 1e-12 * VDD

PG_PINS = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
SOURCES = {"VGND": 0.0, "VNB": 0.0, "VPB": VDD, "VPWR": VDD}
EDGES = ("rise", "fall")


class CharacteriseError(RuntimeError):
    pass


# libraries

@dataclass(frozen=True)
class Target:
    library: str
    netlists: Path
    lef: Path
    runs: Path
    command: str
    invocation: str
    cells: tuple = LOGIC_CELLS + TIE_CELLS
    physical: tuple = PHYSICAL_CELLS


def target(library=LIBRARY):
    """Folders, LEF and command of a library of the rule table; merta_hd keeps the bare names."""
    if library == KIT:
        return Target(KIT, KIT_NETLISTS, KIT_LEF, RUNS / "kit", "make kit-lib",
                      f"python3 -m merta.characterise --library {KIT} --corner ss", KIT_LOGIC_CELLS + tuple(KIT_TIES),
                      ())
    try:
        template = rules.library(library)
    except rules.RuleError as error:
        raise CharacteriseError(str(error)) from None
    if library == LIBRARY:
        return Target(library, NETLISTS, LEF, RUNS, COMMAND, "python3 -m merta.characterise")
    name = template.name
    return Target(library, ROOT / "build" / "extracted" / name, ROOT / "lef" / f"{library}.lef", RUNS / name,
                  f"{COMMAND}-{name}", f"python3 -m merta.characterise --library {library}")


# picks

def shortfall(delay, slowest):
    """How far a delay falls short of the slowest one, as a share of it.

    The share is taken of 2 ps at least, because delays near zero and below it
    occur at slow input ramps.
    """
    return (slowest - delay) / max(abs(slowest), SHORTFALL_FLOOR_NS)


def pick_slowest(screen):
    """{edge: (state, its worst shortfall)} from {state: {point: {edge: delay}}}.

    Each output edge takes the state whose worst shortfall over the screened
    points is least, the first state on a tie.
    """
    if not screen:
        raise CharacteriseError("no side states to pick from")
    states = list(screen)
    points = list(screen[states[0]])
    if not points or any(set(screen[state]) != set(points) for state in states):
        raise CharacteriseError("the side states were not screened at the same points")
    picks = {}
    for edge in EDGES:
        slowest = {point: max(screen[state][point][edge] for state in states) for point in points}
        worst = {state: max(shortfall(screen[state][point][edge], slowest[point]) for point in points)
                 for state in states}
        best = min(states, key=lambda state: (worst[state], states.index(state)))
        picks[edge] = (best, worst[best])
    return picks


def rivals(screen, edge, pick):
    """The other states that are slower than the pick at one of the screened points."""
    return [state for state in screen if state != pick and any(
        shortfall(screen[pick][point][edge], screen[state][point][edge]) > RIVAL_SHARE for point in screen[pick])]


# cells

def function_text(spec):
    """Liberty function: the sum of the minimal true vectors, or !A for the inverter."""
    if spec.table == (1, 0):
        return f"(!{spec.inputs[0]})"
    if spec.table == (0, 1):
        return f"({spec.inputs[0]})"
    true = threshold.bearing_sets(spec.table).true
    terms = []
    for vector in true:
        ones = [pin for pin, value in spec.pins(vector).items() if value]
        terms.append(ones[0] if len(ones) == 1 else "(" + "&".join(ones) + ")")
    return " | ".join(terms)


def when_text(spec, vector):
    return "&".join(pin if value else f"!{pin}" for pin, value in spec.pins(vector).items())


def load_netlist(cell, folder=NETLISTS):
    path = Path(folder) / f"{cell}.spice"
    try:
        text = path.read_text()
    except OSError:
        raise CharacteriseError(f"{path}: no extracted netlist (run make extracted)") from None
    found = subcircuits(text, str(path))
    if cell not in found:
        raise CharacteriseError(f"{path} has no .subckt {cell}")
    netlist = found[cell]
    ports = tie_ports(cell) if cell in TIES else cell_spec(cell).ports
    # a kit cell keeps the port order of the kit's CDL, which the decks take, as they connect by name
    if cell.startswith(cell_table.KIT_PREFIX) and sorted(netlist.ports) == sorted(ports):
        ports = netlist.ports
    if netlist.ports != ports:
        raise CharacteriseError(f"{path}: ports {' '.join(netlist.ports)}, expected {' '.join(ports)}")
    return netlist


# runs

@dataclass(frozen=True)
class Run:
    """One input edge from the DC state before, with the other inputs held."""

    pin: str
    before: int
    rising: bool
    slew: float
    load: float
    switching: bool
    window: float
    point: tuple = ()
    step: int = MAX_STEP_PS

    def after(self, spec):
        return self.before ^ (1 << spec.inputs.index(self.pin))

    @property
    def stop(self):
        """The end of the run, on a whole number of steps.

        A stop between two steps can leave ngspice a last step of 1e-23 s, which it refuses as too small:
        AND4_X1's D falling at 1.5 ns into 0.18 pF in merta_12t at tt stopped so at 11.595 ns with 10 ps steps."""
        steps = math.ceil(round(1000.0 * (START_NS + full_ramp(self.slew) + self.window) / self.step, 6))
        return steps * self.step / 1000.0


def screening_window(load):
    return SETTLE_NS + SETTLE_NS_PER_PF * load


def node(pin):
    return pin.lower()


def constant(value):
    return f"0 {value:g} {FAR_NS:g}n {value:g}"


def ramp_points(pin, rising, slew):
    # alter takes a source's points alone, so they are read back from the shared ramp
    line = pulse(f"v{node(pin)}", node(pin), VDD, slew, START_NS, FAR_NS, falling_first=not rising)
    return re.search(r"pwl\((.*)\)", line).group(1)


def output_edge(spec, run):
    return "rise" if spec.table[run.after(spec)] else "fall"


def deck(cell, netlist, corner, runs, title, max_step_ps=None):
    """One ngspice session: the operating point of every input vector, then every run, each at its own
    step unless max_step_ps is given."""
    spec = cell_spec(cell)
    output = node(spec.output)
    lines = [f"* {cell} {title} at {corner.name}", *corner.lines(), netlist.text(),
             f"xdut {' '.join(node(port) for port in netlist.ports)} {cell}"]
    lines += [f"v{node(supply)} {node(supply)} 0 {SOURCES[supply]:g}" for supply in SUPPLIES]
    lines += [f"v{node(pin)} {node(pin)} 0 pwl({constant(0)})" for pin in spec.inputs]
    lines.append(f"cload {output} 0 1f")
    body = []
    names = []

    # static power and output level of each vector
    for vector in spec.vectors():
        body += [f"alter @v{node(pin)}[pwl] = [ {constant(VDD * value)} ]" for pin, value in spec.pins(vector).items()]
        body += ["op", f"let s{vector} = -{VDD:g} * (i(vvpwr) + i(vvpb))", echo(f"static{vector}", f"s{vector}"),
                 f"let o{vector} = v({output})", echo(f"level{vector}", f"o{vector}"), "destroy all"]
        names += [f"static{vector}", f"level{vector}"]

    # edges
    for index, run in enumerate(runs):
        moving = node(run.pin)
        body += [f"alter @v{node(pin)}[pwl] = [ {constant(VDD * value)} ]"
                 for pin, value in spec.pins(run.before).items() if pin != run.pin]
        body += [f"alter @v{moving}[pwl] = [ {ramp_points(run.pin, run.rising, run.slew)} ]",
                 f"alter cload = {run.load:g}p", f"tran 1p {run.stop:.6f}n 0 {max_step_ps or run.step:g}p"]
        window = f"from={START_NS:g}n to={run.stop:.6f}n"
        measures = {"qpwr": f"integ i(vvpwr) {window}", "qpb": f"integ i(vvpb) {window}",
                    "qin": f"integ i(v{moving}) {window}"}
        for key, text in measures.items():
            body += [f"meas tran m{index}_{key} {text}", echo(f"r{index}_{key}", f"m{index}_{key}")]
        body += [f"let m{index}_end = v({output})[length(v({output})) - 1]", echo(f"r{index}_end", f"m{index}_end")]
        names += [f"r{index}_{key}" for key in (*measures, "end")]
        if run.switching:
            edge = output_edge(spec, run)
            given = "rise" if run.rising else "fall"
            body += [delay_measure(f"m{index}_delay", moving, output, VDD, given, edge),
                     echo(f"r{index}_delay", f"m{index}_delay"),
                     slew_measure(f"m{index}_slew", output, VDD, edge),
                     echo(f"r{index}_slew", f"m{index}_slew")]
            names += [f"r{index}_delay", f"r{index}_slew"]
        body.append("destroy all")
    return "\n".join(lines + control(body) + [".end", ""]), names


@dataclass
class Result:
    run: Run
    energy: float
    charge: float
    edge: str = None
    delay: float = None
    slew: float = None


def read_results(cell, runs, values):
    """(static power per vector in W, [Result]) with delays and slews in ns, energy in pJ, charge in C.

    The energy is what VPWR and VPB give from the start of the edge to the end of
    the run, less the static power of the state after it, and less C V^2 where the
    output rises and charges the load.
    """
    spec = cell_spec(cell)
    static = {vector: values[f"static{vector}"] for vector in spec.vectors()}
    levels = {vector: values[f"level{vector}"] for vector in spec.vectors()}
    for vector, level in levels.items():
        wanted = VDD * spec.table[vector]
        if abs(level - wanted) > 0.1 * VDD:
            raise CharacteriseError(f"{cell}: the output is at {level:.3f} V for inputs {spec.label(vector)}, "
                                    f"and the function gives {wanted:g} V")
    results = []
    for index, run in enumerate(runs):
        after = run.after(spec)
        end = values[f"r{index}_end"]
        if abs(end - levels[after]) > SETTLED_SHARE * VDD:
            raise CharacteriseError(f"{cell}: {run.pin} {'rising' if run.rising else 'falling'} from "
                                    f"{spec.label(run.before)} at slew {run.slew:g} ns, load {run.load:g} pF: "
                                    f"the output is at {end:.3f} V at {run.stop:.3f} ns and settles at "
                                    f"{levels[after]:.3f} V; the window is too short")
        span = (run.stop - START_NS) * 1e-9
        drawn = -VDD * (values[f"r{index}_qpwr"] + values[f"r{index}_qpb"])
        energy = drawn - static[after] * span
        if run.switching and spec.table[after]:
            energy -= run.load * 1e-12 * VDD ** 2
        result = Result(run, energy * 1e12, abs(values[f"r{index}_qin"]))
        if run.switching:
            result.edge = output_edge(spec, run)
            result.delay = values[f"r{index}_delay"] * 1e9
            result.slew = values[f"r{index}_slew"] * 1e9
            if result.slew <= 0:
                raise CharacteriseError(f"{cell}: run {index} gave a slew of {result.slew:g} ns")
        results.append(result)
    return static, results


def tie_deck(cell, netlist, corner):
    """One operating point: the static power and the level of every output."""
    lines = [f"* {cell} static state at {corner.name}", *corner.lines(), netlist.text(),
             f"xdut {' '.join(node(port) for port in netlist.ports)} {cell}"]
    lines += [f"v{node(supply)} {node(supply)} 0 {SOURCES[supply]:g}" for supply in SUPPLIES]
    body = ["op", f"let static = -{VDD:g} * (i(vvpwr) + i(vvpb))", echo("static", "static")]
    names = ["static"]
    for pin in tie_levels(cell):
        body += [f"let level_{node(pin)} = v({node(pin)})", echo(f"level_{pin}", f"level_{node(pin)}")]
        names.append(f"level_{pin}")
    return "\n".join(lines + control(body) + [".end", ""]), names


def read_tie(cell, values):
    """The static power in W once every output is within 10 % of the supply of its level, or None where
    ngspice does not resolve it."""
    for pin, level in tie_levels(cell).items():
        found = values[f"level_{pin}"]
        if abs(found - VDD * level) > 0.1 * VDD:
            raise CharacteriseError(f"{cell}: {pin} is at {found:.3f} V, and the cell ties it to {VDD * level:g} V")
    static = values["static"]
    if static <= -RESOLVED_W:
        raise CharacteriseError(f"{cell}: the supplies take in {-static:.3g} W")
    return static if static >= RESOLVED_W else None


def screening_runs(spec):
    runs = []
    for arc in arcs(spec):
        base = arc.side_vector(spec)
        bit = 1 << spec.inputs.index(arc.pin)
        for point in SCREEN:
            slew, load = SLEWS[point[0]], LOADS[point[1]]
            window = screening_window(load)
            runs.append(Run(arc.pin, base, True, slew, load, True, window, point))
            runs.append(Run(arc.pin, base | bit, False, slew, load, True, window, point))
    return runs


def capacitance_runs(spec):
    runs = []
    load = LOADS[0]
    window = screening_window(load)
    for position, pin in enumerate(spec.inputs):
        bit = 1 << position
        for vector in spec.vectors():
            if vector & bit:
                continue
            switching = spec.table[vector] != spec.table[vector | bit]
            runs.append(Run(pin, vector, True, CAPACITANCE_SLEW, load, switching, window))
            runs.append(Run(pin, vector | bit, False, CAPACITANCE_SLEW, load, switching, window))
    return runs


def side_label(levels):
    return " ".join(f"{pin}={value}" for pin, value in levels) or "-"


def side_of(spec, run):
    """The run's side state: the other inputs' levels, as a label."""
    return side_label((pin, value) for pin, value in spec.pins(run.before).items() if pin != run.pin)


def screened(spec, results):
    """{pin: {side: {point: {edge: (delay, slew)}}}} from the screening runs."""
    found = {}
    for result in results:
        run = result.run
        if not run.point:
            continue
        edge = output_edge(spec, run)
        entry = found.setdefault(run.pin, {}).setdefault(side_of(spec, run), {}).setdefault(run.point, {})
        entry[edge] = (result.delay, result.slew)
    return found


def bilinear(values, slew, load):
    """A figure at a grid point from its values at the grid's four corners."""
    x = (slew - SLEWS[0]) / (SLEWS[-1] - SLEWS[0])
    y = (load - LOADS[0]) / (LOADS[-1] - LOADS[0])
    return (values[(SLEWS[0], LOADS[0])] * (1 - x) * (1 - y) + values[(SLEWS[-1], LOADS[0])] * x * (1 - y)
            + values[(SLEWS[0], LOADS[-1])] * (1 - x) * y + values[(SLEWS[-1], LOADS[-1])] * x * y)


def corner_values(entries, figure):
    corners = [(s, l) for s, l in SCREEN if (s, l) != (3, 3)]
    return {(SLEWS[s], LOADS[l]): figure(*entries[(s, l)]) for s, l in corners}


def settle_estimate(entries, slew, load):
    """Delay plus three slews at a grid point, bilinear between the screened grid corners."""
    return bilinear(corner_values(entries, lambda delay, output_slew: delay + 3 * output_slew), slew, load)


def slew_estimate(entries, slew, load):
    """Output slew at a grid point, bilinear between the screened grid corners."""
    return bilinear(corner_values(entries, lambda delay, output_slew: output_slew), slew, load)


def gridded(screen):
    """({pin: {state: [edges]}}, {pin: picks}): the pick of each edge, and the states that beat it somewhere."""
    plan = {}
    chosen = {}
    for pin, states in screen.items():
        delays = {side: {point: {edge: values[edge][0] for edge in EDGES} for point, values in points.items()}
                  for side, points in states.items()}
        picks = chosen[pin] = pick_slowest(delays)
        plan[pin] = {}
        for edge, (pick, _) in picks.items():
            for state in [pick] + rivals(delays, edge, pick):
                plan[pin].setdefault(state, []).append(edge)
    return plan, chosen


def step_for(slew_ns):
    """Largest whole-picosecond step of the run whose output slew is slew_ns."""
    if not slew_ns > 0:
        raise CharacteriseError(f"an output slew of {slew_ns!r} ns gives no step")
    return max(MIN_STEP_PS, min(MAX_STEP_PS, math.floor(1000.0 * slew_ns / STEPS_PER_SLEW)))


def grid_runs(spec, screen, plan):
    """The 7 x 7 grid of each planned side state and output edge."""
    runs = []
    for pin, states in plan.items():
        bit = 1 << spec.inputs.index(pin)
        for side, edges in states.items():
            arc = next(arc for arc in arcs(spec) if arc.pin == pin and side_label(arc.side) == side)
            base = arc.side_vector(spec)
            for edge in edges:
                rising = (edge == "rise") == arc.positive
                entries = {point: values[edge] for point, values in screen[pin][side].items()}
                for s, l in itertools.product(range(len(SLEWS)), range(len(LOADS))):
                    slew, load = SLEWS[s], LOADS[l]
                    window = WINDOW_FACTOR * settle_estimate(entries, slew, load) + WINDOW_FLOOR_NS
                    runs.append(Run(pin, base if rising else base | bit, rising, slew, load, True, window, (s, l),
                                    step_for(slew_estimate(entries, slew, load))))
    return runs


# sessions

def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


def session(cell, netlist, corner, runs, stage, folder, max_step_ps=None):
    text, names = deck(cell, netlist, corner, runs, stage, max_step_ps)
    return (text, Path(folder) / corner.name / cell, stage), names


def sessions(jobs, processes=None):
    """Run the decks, at most four ngspice at a time or as many as given, and read every named value."""
    decks = [job for job, _ in jobs]
    outputs = run_all(decks) if processes is None else run_all(decks, processes)
    return [parse(output, names) for output, (_, names) in zip(outputs, jobs)]


def grid_tables(spec, results):
    """{(pin, edge): {"delay", "slew", "energy": rows by slew, "side": rows}}, each entry from the slowest state."""
    tables = {}
    for result in results:
        run = result.run
        entry = tables.setdefault((run.pin, result.edge), {
            kind: [[None] * len(LOADS) for _ in SLEWS] for kind in ("delay", "slew", "energy", "side")})
        s, l = run.point
        if entry["delay"][s][l] is None or result.delay > entry["delay"][s][l]:
            entry["delay"][s][l] = result.delay
            entry["slew"][s][l] = result.slew
            entry["energy"][s][l] = result.energy
            entry["side"][s][l] = side_of(spec, run)
    for pin in spec.inputs:
        for edge in EDGES:
            if (pin, edge) not in tables or any(value is None for row in tables[pin, edge]["delay"] for value in row):
                raise CharacteriseError(f"{spec.name}: the grid of {pin} to {spec.output} {edge} is incomplete")
    return tables


def cell_model(cell, area, static, capacitance_results, tables):
    spec = cell_spec(cell)
    model = liberty.Cell(cell, area)
    model.pg_pins = {name: liberty.PgPin(name, kind, name) for name, kind in PG_PINS.items()}
    model.leakage = [liberty.Leakage(when_text(spec, vector), static[vector] * 1e9) for vector in spec.vectors()]
    model.cell_leakage_power = statistics.fmean(static[vector] * 1e9 for vector in spec.vectors())
    for pin in spec.inputs:
        rises = [result.charge / VDD * 1e12 for result in capacitance_results if result.run.pin == pin and result.run.rising]
        falls = [result.charge / VDD * 1e12 for result in capacitance_results
                 if result.run.pin == pin and not result.run.rising]
        if not rises or not falls:
            raise CharacteriseError(f"{cell}: no capacitance runs for {pin}")
        rise, fall = statistics.fmean(rises), statistics.fmean(falls)
        model.pins[pin] = liberty.Pin(pin, "input", capacitance=(rise + fall) / 2, rise_capacitance=rise,
                                      fall_capacitance=fall, max_transition=MAX_TRANSITION)
    output = liberty.Pin(spec.output, "output", function_text(spec), max_capacitance=LOADS[-1])
    for pin in spec.inputs:
        rise, fall = tables[(pin, "rise")], tables[(pin, "fall")]

        def table(rows):
            return liberty.Table(SLEWS, LOADS, rows)

        output.timings.append(liberty.Timing(pin, unate(spec, pin), {
            "cell_rise": table(rise["delay"]), "cell_fall": table(fall["delay"]),
            "rise_transition": table(rise["slew"]), "fall_transition": table(fall["slew"])}))
        output.internal_power.append(liberty.InternalPower(pin, {
            "rise_power": table(rise["energy"]), "fall_power": table(fall["energy"])}))
    model.pins[spec.output] = output
    return model


def tie_model(cell, area, static):
    """Outputs with a constant function and no arc. The one state's leakage is the cell's, as in the kit's
    conb_1, and is left out where it was not resolved."""
    model = liberty.Cell(cell, area)
    model.pg_pins = {name: liberty.PgPin(name, kind, name) for name, kind in PG_PINS.items()}
    if static is not None:
        model.cell_leakage_power = static * 1e9
    for pin, level in tie_levels(cell).items():
        model.pins[pin] = liberty.Pin(pin, "output", str(level), max_capacitance=LOADS[-1])
    return model


def physical_model(cell, area):
    model = liberty.Cell(cell, area)
    model.pg_pins = {name: liberty.PgPin(name, kind, name) for name, kind in PG_PINS.items()}
    return model


def library_name(corner, library=LIBRARY):
    return f"{library}__{corner.name}"


def output_path(out, corner, library=LIBRARY):
    return Path(out) / f"{library_name(corner, library)}.lib"


def characterise(cells=None, corners=CORNERS, netlists=None, out=OUT, folder=None, lef_path=None,
                 library=LIBRARY, processes=None):
    """Write one Liberty per corner and return a summary of the picks and figures."""
    started, spent = time.monotonic(), cpu_seconds()
    where = target(library)
    cells = where.cells if cells is None else cells
    ties = tuple(cell for cell in cells if cell in TIES)
    cells = tuple(cell for cell in cells if cell not in TIES)
    netlists = where.netlists if netlists is None else netlists
    folder = where.runs if folder is None else folder
    lef_path = where.lef if lef_path is None else lef_path
    for corner in corners:
        output_path(out, corner, library).unlink(missing_ok=True)
    areas = lef.areas(lef_path)
    for cell in (*cells, *ties, *where.physical):
        if cell not in areas:
            raise CharacteriseError(f"{lef_path} has no MACRO {cell}")
    loaded = {cell: load_netlist(cell, netlists) for cell in (*cells, *ties)}
    pairs = [(cell, corner) for corner in corners for cell in cells]
    tie_pairs = [(cell, corner) for corner in corners for cell in ties]

    # screening: every side state at the grid corners and middle, and the pin capacitances; the ties'
    # operating points go along
    plans = {}
    jobs = []
    for cell, corner in pairs:
        spec = cell_spec(cell)
        plans[cell, corner.name] = (screening_runs(spec), capacitance_runs(spec))
        jobs.append(session(cell, loaded[cell], corner, sum(plans[cell, corner.name], []), "screen", folder))
    for cell, corner in tie_pairs:
        text, names = tie_deck(cell, loaded[cell], corner)
        jobs.append(((text, Path(folder) / corner.name / cell, "static"), names))
    outputs = sessions(jobs, processes)
    tie_statics = {(cell, corner.name): read_tie(cell, values)
                   for (cell, corner), values in zip(tie_pairs, outputs[len(pairs):])}
    screens = {}
    for (cell, corner), values in zip(pairs, outputs[:len(pairs)]):
        screen_plan, capacitance_plan = plans[cell, corner.name]
        static, results = read_results(cell, screen_plan + capacitance_plan, values)
        screens[cell, corner.name] = (static, results[:len(screen_plan)], results[len(screen_plan):])

    # the full grid of the slowest side state of each output edge
    summary = {"cells": {}, "grid": {"slews_ns": SLEWS, "loads_pf": LOADS},
               "sample": {"slew_ns": SLEWS[SAMPLE[0]], "load_pf": LOADS[SAMPLE[1]]}}
    grids = {}
    jobs = []
    for cell, corner in pairs:
        spec = cell_spec(cell)
        screen = screened(spec, screens[cell, corner.name][1])
        plan, picks = gridded(screen)
        grids[cell, corner.name] = grid_runs(spec, screen, plan)
        jobs.append(session(cell, loaded[cell], corner, grids[cell, corner.name], "grid", folder))
        summary["cells"].setdefault(cell, {})[corner.name] = {
            "gridded": plan,
            "picks": {pin: {edge: {"side": side, "shortfall": shortfall} for edge, (side, shortfall) in chosen.items()}
                      for pin, chosen in picks.items()},
            "screen": {pin: {side: {f"{SLEWS[s]:g} ns {LOADS[l]:g} pF": values for (s, l), values in points.items()}
                             for side, points in states.items()} for pin, states in screen.items()}}
    libraries = {corner.name: liberty.Library(library_name(corner, library), VDD, float(corner.temp),
                                              corner.process, comments=generated_lines(corner, where))
                 for corner in corners}
    for (cell, corner), values in zip(pairs, sessions(jobs, processes)):
        spec = cell_spec(cell)
        static, results = read_results(cell, grids[cell, corner.name], values)
        tables = grid_tables(spec, results)
        libraries[corner.name].cells[cell] = cell_model(cell, areas[cell], static, screens[cell, corner.name][2],
                                                        tables)
        record = summary["cells"][cell][corner.name]
        record["runs"] = sum(map(len, plans[cell, corner.name])) + len(results)
        record["sides"] = {f"{pin} {edge}": sorted(set(side for row in entry["side"] for side in row))
                           for (pin, edge), entry in tables.items()}
        record["static_uw"] = {spec.label(vector): power * 1e6 for vector, power in static.items()}
        record["sample_ps"] = {f"{pin} {edge}": 1e3 * entry["delay"][SAMPLE[0]][SAMPLE[1]]
                               for (pin, edge), entry in tables.items()}

    for cell, corner in tie_pairs:
        static = tie_statics[cell, corner.name]
        libraries[corner.name].cells[cell] = tie_model(cell, areas[cell], static)
        summary["cells"].setdefault(cell, {})[corner.name] = (
            {"static_uw": static * 1e6} if static is not None else {"static": f"under {RESOLVED_W:g} W, not resolved"})
    for corner in corners:
        for cell in where.physical:
            libraries[corner.name].cells[cell] = physical_model(cell, areas[cell])
    written = [liberty.write(libraries[corner.name], output_path(out, corner, library)) for corner in corners]
    summary["cpu_seconds"] = cpu_seconds() - spent
    summary["wall_seconds"] = time.monotonic() - started
    summary["written"] = [str(path) for path in written]
    return summary


def generated_lines(corner, where=None):
    where = where or target()
    return (f"Generated by `{where.command}` ({where.invocation}); do not edit.",
            f"{where.library} at {corner.name}: ngspice on {where.netlists.relative_to(ROOT)}, sky130 models of "
            f"libs.tech/combined, process {corner.process}, {VDD:g} V, {corner.temp:g} C.")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m merta.characterise")
    parser.add_argument("--library", default=LIBRARY, help=f"library of the rule table, or {KIT} for the kit's cells")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--summary", help="default: summary.json in the library's run folder")
    parser.add_argument("--corner", action="append", choices=[corner.name for corner in CORNERS],
                        help="a corner to characterise, again for more (default: every corner)")
    parser.add_argument("--jobs", type=int, help="ngspice processes at once (default: four)")
    options = parser.parse_args(arguments)
    corners = tuple(corner for corner in CORNERS if not options.corner or corner.name in options.corner)
    try:
        where = target(options.library)
        summary = characterise(corners=corners, out=options.out, library=options.library, processes=options.jobs)
    except (CharacteriseError, CellError, SpiceError, liberty.LibertyError, lef.LefError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    summary_path = Path(options.summary or where.runs / "summary.json")
    summary_path.parent.mkdir(parents=True, exist_ok=True)
    summary_path.write_text(json.dumps(summary, indent=1))
    for path in summary["written"]:
        print(f"wrote {path}")
    print(f"ngspice CPU {summary['cpu_seconds']:.0f} s, wall {summary['wall_seconds']:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
