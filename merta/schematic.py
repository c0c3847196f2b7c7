"""Ports and transistors of the cell netlists that xschem writes.

`make netlists` writes build/xschem/CELL.spice, one `.subckt CELL ports` with
one X line per transistor (the kit's lvs_format: drain gate source bulk,
model, L, W, nf, m). Lengths come back in integer nanometres.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from merta import rules

ROOT = Path(__file__).resolve().parent.parent
NETLIST_FOLDER = Path("build") / "xschem"

PORTS = {
    "INV_X1": ("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
    "MAJ3_X1": ("A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X"),
    "GEN2_X1": ("G1", "P1", "G0", "VGND", "VNB", "VPB", "VPWR", "X"),
    "GEN3_X1": ("G2", "P2", "G1", "P1", "G0", "VGND", "VNB", "VPB", "VPWR", "X"),
    "AND4_X1": ("A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "X"),
    "BUF_X2": ("A", "VGND", "VNB", "VPB", "VPWR", "X"),
    "TIE": ("VGND", "VNB", "VPB", "VPWR", "HI", "LO"),
    "TAP": ("VGND", "VNB", "VPB", "VPWR"),
    "FILL": ("VGND", "VNB", "VPB", "VPWR"),
}
CELLS = tuple(PORTS)

PARAMETERS = ("l", "w", "nf", "m")


class SchematicError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One transistor; w is the total width over all nf fingers, in nm."""

    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: int
    l: int
    nf: int = 1

    @property
    def instance(self):
        """Instance name in the schematic (XMNC in the netlist is MNC)."""
        return self.name[1:] if self.name[:1] in "xX" else self.name

    @property
    def terminals(self):
        return (self.drain, self.gate, self.source, self.bulk)

    @property
    def finger_w(self):
        """Width of one finger in nm, the width that the model bins and drawing rules see."""
        if self.w % self.nf:
            raise SchematicError(f"{self.name}: W = {self.w} nm does not split into {self.nf} "
                                 f"whole-nanometre fingers")
        return self.w // self.nf


@dataclass(frozen=True)
class Netlist:
    cell: str
    ports: tuple
    devices: tuple
    source: str = "netlist"

    def device(self, name):
        """Device by netlist name (XMNC) or schematic instance name (MNC)."""
        for device in self.devices:
            if name in (device.name, device.instance):
                return device
        raise SchematicError(f"{self.source}: {self.cell} has no device {name}")


def netlist_path(cell, root=ROOT):
    return Path(root) / NETLIST_FOLDER / f"{cell}.spice"


def read(cell, root=ROOT, check=True):
    """Read build/xschem/CELL.spice under root.

    With check, the ports must be exactly PORTS[cell] in order.
    """
    netlist = read_netlist(netlist_path(cell, root), cell)
    if check:
        check_ports(netlist)
    return netlist


def read_netlist(path, cell=None):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SchematicError(f"{path}: no such netlist (run `make netlists`)") from None
    return parse(text, cell, source=str(path))


def check_ports(netlist, expected=None):
    """Refuse a netlist whose ports differ from expected (default PORTS[cell]) in name or order."""
    if expected is None:
        if netlist.cell not in PORTS:
            raise SchematicError(f"{netlist.source}: {netlist.cell} has no entry in the port table")
        expected = PORTS[netlist.cell]
    expected = tuple(expected)
    if netlist.ports != expected:
        raise SchematicError(f"{netlist.source}: {netlist.cell} ports are {' '.join(netlist.ports)}, "
                             f"expected {' '.join(expected)}")
    return True


def logical_lines(text, source="netlist"):
    """(line number, text) pairs with continuation lines joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines:
                raise SchematicError(f"{source}:{number}: continuation line with nothing to continue")
            first, joined = lines[-1]
            lines[-1] = (first, joined + " " + stripped[1:].strip())
        else:
            lines.append((number, stripped))
    return lines


def parse(text, cell=None, source="netlist"):
    """Parse the text of one cell netlist; cell, if given, must be the subckt's name."""
    name = None
    ports = None
    closed = False
    devices = []
    for number, line in logical_lines(text, source):
        where = f"{source}:{number}"
        if not line:
            continue
        if line.startswith("*"):
            # xschem keeps going when a symbol is not found and leaves only this comment
            if "IS MISSING" in line:
                raise SchematicError(f"{where}: xschem dropped a device: {line}")
            continue
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise SchematicError(f"{where}: second .subckt")
            fields = line.split()[1:]
            if not fields or any("=" in field for field in fields):
                raise SchematicError(f"{where}: cannot read subckt line {line!r}")
            name, ports = fields[0], tuple(fields[1:])
        elif keyword == ".ends":
            if name is None or closed:
                raise SchematicError(f"{where}: .ends without .subckt")
            closed = True
        elif keyword == ".end" and (name is None or closed):
            continue
        elif name is not None and not closed and keyword[0] == "x":
            devices.append(parse_device(line, where))
        else:
            raise SchematicError(f"{where}: cannot read line {line!r}")

    if name is None:
        raise SchematicError(f"{source}: no .subckt line")
    if not closed:
        raise SchematicError(f"{source}: .subckt {name} has no .ends")
    if cell is not None and name != cell:
        raise SchematicError(f"{source}: subckt is {name}, expected {cell}")
    names = [device.name for device in devices]
    repeated = sorted({device for device in names if names.count(device) > 1})
    if repeated:
        raise SchematicError(f"{source}: device {', '.join(repeated)} appears more than once")
    return Netlist(name, ports, tuple(devices), source)


def parse_device(line, where="netlist"):
    """One transistor line: Xname drain gate source bulk model L= W= [nf=] [m=]."""
    fields = line.split()
    if len(fields) < 6 or any("=" in field for field in fields[:6]):
        raise SchematicError(f"{where}: cannot read device line {line!r}")
    name, drain, gate, source, bulk, model = fields[:6]
    values = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        key = key.lower()
        if not equals or not value or key not in PARAMETERS:
            raise SchematicError(f"{where}: cannot read {field!r} in device line {line!r}")
        if key in values:
            raise SchematicError(f"{where}: {name} gives {key} twice")
        values[key] = value
    for key in ("w", "l"):
        if key not in values:
            raise SchematicError(f"{where}: {name} has no {key.upper()}")
    nf = whole(values.get("nf", "1"), f"{where}: {name} nf")
    multiplier = whole(values.get("m", "1"), f"{where}: {name} m")
    if nf < 1:
        raise SchematicError(f"{where}: {name} has nf = {nf}")
    if multiplier != 1:
        raise SchematicError(f"{where}: {name} has m = {multiplier}; draw the fingers with nf instead")
    return Device(name=name, model=model, drain=drain, gate=gate, source=source, bulk=bulk,
                  w=nanometres(values["w"], f"{where}: {name} W"),
                  l=nanometres(values["l"], f"{where}: {name} L"), nf=nf)


def nanometres(text, what):
    """A length written in micrometres as a plain number (0.42), in nm."""
    try:
        value = float(text)
    except ValueError:
        raise SchematicError(f"{what} = {text!r} is not a plain number of micrometres") from None
    if not math.isfinite(value) or value <= 0:
        raise SchematicError(f"{what} = {text!r} is not a positive length")
    try:
        return rules.nm(value)
    except rules.RuleError as error:
        raise SchematicError(f"{what}: {error}") from None


def whole(text, what):
    if not re.fullmatch(r"[0-9]+", text):
        raise SchematicError(f"{what} = {text!r} is not a whole number")
    return int(text)
