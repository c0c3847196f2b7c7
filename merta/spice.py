import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
MODEL_LIBRARY = PDK_ROOT / PDK / "libs.tech" / "combined" / "sky130.lib.spice"
NGSPICE = os.environ.get("NGSPICE", "ngspice")
PROCESS_LIMIT = 4
END_MARK = "end_of_run"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
COMPATIBILITY = "Compatibility modes selected: hs a"

# ngspice reports most faults on stderr and still exits 0, so any of these fails the run
FAULT_PATTERN = re.compile(r"error|could not find|timestep too small|singular matrix|"
                           r"failed|no such vector|not available|aborted|fatal", re.IGNORECASE)
RESULT_PATTERN = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")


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


def check_output(stdout, stderr, returncode, deck_path):
    if returncode != 0:
        raise SpiceError(f"ngspice exited with {returncode} on {deck_path}")
    for line in (stderr + "\n" + stdout).splitlines():
        if FAULT_PATTERN.search(line):
            raise SpiceError(f"ngspice on {deck_path}: {line.strip()}")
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
    # the kit's ngspice setting: models are binned by the width of one finger
    (folder / ".spiceinit").write_text(SPICEINIT)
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


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    parameters: tuple

    def parameter(self, key):
        for name, value in self.parameters:
            if name.lower() == key.lower():
                return value
        raise SpiceError(f"{self.name} has no {key} parameter")

    def replaced(self, values):
        """Copy with parameters (W, L, nf ...) replaced, keys matched without case."""
        lowered = {k.lower(): v for k, v in values.items()}
        missing = set(lowered) - {name.lower() for name, _ in self.parameters}
        if missing:
            raise SpiceError(f"{self.name} has no {', '.join(sorted(missing))} parameter")
        parameters = tuple((name, lowered.get(name.lower(), value)) for name, value in self.parameters)
        return Device(self.name, self.nodes, self.model, parameters)

    def line(self, prefix="X"):
        parts = [prefix + self.name, *self.nodes, self.model]
        parts += [f"{name}={value}" for name, value in self.parameters]
        return " ".join(parts)


@dataclass(frozen=True)
class Netlist:
    name: str
    ports: tuple
    devices: tuple

    def subckt(self, name=None, values=None, extra_ports=()):
        values = values or {}
        unknown = set(values) - {d.name.upper() for d in self.devices}
        if unknown:
            raise SpiceError(f"{self.name} has no device {', '.join(sorted(unknown))}")
        lines = [f".subckt {name or self.name} {' '.join(self.ports + tuple(extra_ports))}"]
        for device in self.devices:
            changed = values.get(device.name.upper())
            lines.append((device.replaced(changed) if changed else device).line())
        lines.append(".ends")
        return "\n".join(lines)


DEVICE_PATTERN = re.compile(r"^[xX](\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*(.*)$")
PARAMETER_PATTERN = re.compile(r"([A-Za-z_]\w*)=('[^']*'|\"[^\"]*\"|\{[^}]*\}|\S+)")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise SpiceError("netlist starts with a continuation line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def read_netlist(text, source="netlist"):
    """Ports and transistors of one cell netlist as xschem writes it."""
    name = None
    ports = None
    devices = []
    for line in logical_lines(text):
        header = re.match(r"^\**\.subckt\s+(\S+)\s*(.*)$", line, re.IGNORECASE)
        if header:
            if name is not None:
                raise SpiceError(f"{source}: more than one subckt")
            name = header.group(1)
            ports = tuple(header.group(2).split())
            continue
        if not line or line.startswith("*") or line.startswith("."):
            continue
        match = DEVICE_PATTERN.match(line)
        if match:
            instance, drain, gate, source_node, bulk, model, rest = match.groups()
            parameters = tuple(PARAMETER_PATTERN.findall(rest))
            leftover = PARAMETER_PATTERN.sub("", rest).strip()
            if leftover or "=" in model:
                raise SpiceError(f"{source}: cannot read device line {line!r}")
            devices.append(Device(instance, (drain, gate, source_node, bulk), model, parameters))
            continue
        raise SpiceError(f"{source}: cannot read line {line!r}")
    if name is None:
        raise SpiceError(f"{source}: no subckt line")
    if not devices:
        raise SpiceError(f"{source}: no devices")
    return Netlist(name, ports, tuple(devices))

