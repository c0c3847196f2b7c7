import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from merta import rules

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
MODEL_LIBRARY = PDK_ROOT / PDK / "libs.tech" / "combined" / "sky130.lib.spice"
NGSPICE = os.environ.get("NGSPICE", "ngspice")
PROCESS_LIMIT = 4
END_MARK = "end_of_run"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
COMPATIBILITY = "Compatibility modes selected: hs a"
# error lines of ngspice repeated in a failure's message
FAULT_LINES = 8

# ngspice reports most faults on stderr and still exits 0, so any of these fails the run
FAULT_PATTERN = re.compile(r"error|could not find|timestep too small|singular matrix|"
                           r"failed|no such vector|not available|aborted|fatal", re.IGNORECASE)
RESULT_PATTERN = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
SUBCKT_PATTERN = re.compile(r"^\.subckt\s+(\S+)(.*)$", re.IGNORECASE)

# thresholds of the kit's Liberty: delays at 50 %, slews from 20 % to 80 % of the swing
DELAY_SHARE = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float = 1.8

    def lines(self):
        return [f".lib {MODEL_LIBRARY} {self.process}", f".temp {self.temp:g}"]


def number(text, name="value"):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SpiceError(f"{name}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SpiceError(f"{name}: {text!r} is not finite")
    return value


def parse(text, names):
    """Pick the named `name = value` lines out of ngspice output.

    Every name must appear exactly once with a finite number.
    """
    wanted = set(names)
    found = {}
    for line in text.splitlines():
        match = RESULT_PATTERN.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name = match.group(1)
        if name in found:
            raise SpiceError(f"{name} is printed twice")
        found[name] = number(match.group(2), name)
    missing = sorted(wanted - set(found))
    if missing:
        shown = ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else "")
        raise SpiceError(f"{len(missing)} values missing from the ngspice output: {shown}")
    return found


def listed(lines):
    return "".join(f"\n  {line}" for line in lines)


def check_output(stdout, stderr, returncode, deck_path):
    errors = [line.strip() for line in (stderr + "\n" + stdout).splitlines() if FAULT_PATTERN.search(line)]
    if returncode != 0:
        # with no line that reads as an error, the end of stderr is the best account of the stop
        shown = errors or [line.strip() for line in stderr.splitlines() if line.strip()][-FAULT_LINES:]
        raise SpiceError(f"ngspice exited with {returncode} on {deck_path}" + listed(shown[:FAULT_LINES]))
    if errors:
        raise SpiceError(f"ngspice on {deck_path}:" + listed(errors[:FAULT_LINES]))
    if COMPATIBILITY not in stdout:
        raise SpiceError(f"ngspice on {deck_path} did not run in hsa compatibility mode")
    marks = [m for m in stdout.splitlines() if m.strip() == f"{END_MARK} = 1"]
    if len(marks) != 1:
        raise SpiceError(f"ngspice on {deck_path} stopped before the end of its control block")


def control(lines):
    """Wrap control lines with the thread setting and the end mark."""
    body = ["set num_threads=1"] + list(lines) + [f"echo \"{END_MARK} = 1\""]
    return [".control"] + body + [".endc"]


def run(deck, folder, name):
    """Run one deck in batch mode on one thread and return its stdout."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # the kit's ngspice setting: models are binned by the width of one finger. Jobs that share a folder
    # would otherwise let ngspice read the file half written, so it is renamed into place.
    init = folder / ".spiceinit"
    if not init.is_file() or init.read_text() != SPICEINIT:
        partial = folder / f".spiceinit.{os.getpid()}.{name}"
        partial.write_text(SPICEINIT)
        os.replace(partial, init)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([NGSPICE, "-b", deck_path.name], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError(f"{NGSPICE} is not installed") from None
    (folder / f"{name}.log").write_text(result.stdout + "\n--- stderr\n" + result.stderr)
    check_output(result.stdout, result.stderr, result.returncode, deck_path)
    return result.stdout


def run_all(jobs, processes=PROCESS_LIMIT):
    """Run (deck, folder, name) jobs, at most `processes` ngspice at a time, results in job order."""
    processes = max(1, min(processes, PROCESS_LIMIT))
    with ThreadPoolExecutor(max_workers=processes) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
        return [future.result() for future in futures]


def subcircuit(netlist, name=None, overrides=None, extra_ports=()):
    """The .subckt of a merta.schematic netlist, with W, L or nf of some instances overridden.

    overrides maps an instance (MNC) to {key: value} of W, L, nf or m, where a value is a number in
    the netlist's units (um) or a parameter expression such as {wn}.
    """
    overrides = {device.upper(): values for device, values in (overrides or {}).items()}
    unknown = set(overrides) - {device.instance.upper() for device in netlist.devices}
    if unknown:
        raise SpiceError(f"{netlist.cell} has no device {', '.join(sorted(unknown))}")
    lines = [f".subckt {name or netlist.cell} {' '.join(netlist.ports + tuple(extra_ports))}"]
    for device in netlist.devices:
        values = {"l": f"{rules.um(device.l):g}", "w": f"{rules.um(device.w):g}", "nf": str(device.nf), "m": "1"}
        for key, value in overrides.get(device.instance.upper(), {}).items():
            if key.lower() not in values:
                raise SpiceError(f"{device.name} has no {key} parameter")
            values[key.lower()] = value if isinstance(value, str) else f"{value:g}"
        # m=1 as xschem writes it, unless an override gives the multiplier
        lines.append(f"X{device.instance} {' '.join(device.terminals)} {device.model} "
                     f"L={values['l']} W={values['w']} nf={values['nf']} m={values['m']}")
    lines.append(".ends")
    return "\n".join(lines)


# stimuli and measurements

def full_ramp(slew):
    """Time from 0 to 100 % of a straight ramp whose 20 to 80 % slew is slew."""
    if slew <= 0:
        raise SpiceError(f"slew {slew} is not above 0")
    return slew / (SLEW_HIGH - SLEW_LOW)


def pulse(name, node, vdd, slew_ns, rise_ns, fall_ns, falling_first=False):
    """A straight-ramp pulse source: one edge starts at rise_ns, the other at fall_ns."""
    ramp = full_ramp(slew_ns)
    if fall_ns < rise_ns + ramp:
        raise SpiceError(f"{name}: the second edge at {fall_ns} ns starts before the first one ends")
    low, high = (vdd, 0) if falling_first else (0, vdd)
    return (f"{name} {node} 0 pwl(0 {low} {rise_ns:.6f}n {low} {rise_ns + ramp:.6f}n {high} "
            f"{fall_ns:.6f}n {high} {fall_ns + ramp:.6f}n {low})")


def delay_measure(name, trigger, target, vdd, trigger_edge, target_edge, occurrence=1):
    """meas line for the delay from trigger to target, both at 50 % of the swing."""
    level = vdd * DELAY_SHARE
    for edge in (trigger_edge, target_edge):
        if edge not in ("rise", "fall"):
            raise SpiceError(f"{name}: edge {edge!r} is neither rise nor fall")
    return (f"meas tran {name} trig v({trigger}) val={level:g} {trigger_edge}={occurrence} "
            f"targ v({target}) val={level:g} {target_edge}={occurrence}")


def slew_measure(name, node, vdd, edge, occurrence=1):
    """meas line for the 20 to 80 % transition time of one edge of node."""
    low, high = vdd * SLEW_LOW, vdd * SLEW_HIGH
    if edge == "rise":
        first, second = low, high
    elif edge == "fall":
        first, second = high, low
    else:
        raise SpiceError(f"{name}: edge {edge!r} is neither rise nor fall")
    return (f"meas tran {name} trig v({node}) val={first:g} {edge}={occurrence} "
            f"targ v({node}) val={second:g} {edge}={occurrence}")


def switching_point(name, source, output, node, vdd, step=0.001):
    """Control lines that force node from 0 to vdd with source and find where output equals it."""
    return [f"dc {source} 0 {vdd:g} {step:g}", f"let {name}_difference = v({output}) - v({node})",
            f"meas dc {name} when {name}_difference=0"]


def switching_window(name, width):
    """Control lines that keep the crossing `name` +- width as the shell variables {name}_low and {name}_high.

    They are copied out of the plot at once, because the next analysis opens a plot where `name` is unknown.
    """
    return [f"let {name}_low = {name} - {width:g}", f"let {name}_high = {name} + {width:g}",
            f"set {name}_low = $&{name}_low", f"set {name}_high = $&{name}_high"]


def switching_point_within(name, window, source, output, node, step=0.001):
    """switching_point() over the window that switching_window() kept under the name window."""
    return [f"dc {source} ${window}_low ${window}_high {step:g}", f"let {name}_difference = v({output}) - v({node})",
            f"meas dc {name} when {name}_difference=0"]


def echo(name, vector):
    """Print a control-block vector as a `name = value` line that parse() reads."""
    return f"echo \"{name} = $&{vector}\""


# netlists written by signoff extract

@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    body: tuple

    def text(self, name=None, extra_ports=()):
        ports = " ".join(self.ports + tuple(extra_ports))
        return "\n".join([f".subckt {name or self.name} {ports}", *self.body, f".ends {name or self.name}"])

    def probe(self, node, name=None):
        """The same subcircuit with an inner node brought out as a last port."""
        if node in self.ports:
            raise SpiceError(f"{self.name}: {node} is a port already")
        if not any(node in line.split() for line in self.body):
            raise SpiceError(f"{self.name} has no node {node}")
        return self.text(name or f"{self.name}_{node}", (node,))


def subcircuits(text, source="netlist"):
    """Every .subckt of a netlist, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    found = {}
    current = None
    for number, line in enumerate(joined, 1):
        match = SUBCKT_PATTERN.match(line.strip())
        if match:
            if current:
                raise SpiceError(f"{source}: .subckt {match.group(1)} inside .subckt {current[0]}")
            current = (match.group(1), tuple(match.group(2).split()), [])
        elif line.strip().lower().startswith(".ends"):
            if not current:
                raise SpiceError(f"{source}: .ends without .subckt on line {number}")
            name, ports, body = current
            if name in found:
                raise SpiceError(f"{source}: .subckt {name} is defined twice")
            found[name] = Subcircuit(name, ports, tuple(body))
            current = None
        elif current:
            current[2].append(line)
    if current:
        raise SpiceError(f"{source}: .subckt {current[0]} has no .ends")
    return found
