import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from merta import schematic
from merta.schematic import SchematicError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "schematic"
TABLE = tomllib.loads((CASES / "cells.toml").read_text())
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
BAD_LINES = [line for line in (CASES / "bad_device_lines.txt").read_text().splitlines() if line]


def make_netlists(root=ROOT, jobs=1, environment=None):
    return subprocess.run(["make", f"-j{jobs}", "-f", "mk/xschem.mk", "netlists"], cwd=root,
                          capture_output=True, text=True, env=environment)


@pytest.fixture(scope="module")
def netlists():
    result = make_netlists()
    assert result.returncode == 0, result.stdout + result.stderr
    return {cell: schematic.read(cell) for cell in TABLE}


def schematic_sizes(cell):
    """W, L and nf of each device instance as written in xschem/CELL.sch."""
    text = (ROOT / "xschem" / f"{cell}.sch").read_text()
    sizes = {}
    for block in re.findall(r"^C \{sky130_fd_pr/[np]fet_01v8\.sym\} [^{]*\{(.*?)\}$", text,
                            re.MULTILINE | re.DOTALL):
        values = dict(re.findall(r"^(\w+)=(\S+)$", block, re.MULTILINE))
        sizes[values["name"]] = (values["W"], values["L"], values["nf"])
    return sizes


# cell netlists


def test_port_table_matches_cases():
    assert schematic.PORTS == {cell: tuple(entry["ports"]) for cell, entry in TABLE.items()}


@pytest.mark.parametrize("cell", list(TABLE))
def test_ports_in_order(netlists, cell):
    assert netlists[cell].ports == tuple(TABLE[cell]["ports"])
    assert schematic.check_ports(netlists[cell])


@pytest.mark.parametrize("cell", list(TABLE))
def test_devices_and_connections(netlists, cell):
    expected = TABLE[cell]["devices"]
    devices = netlists[cell].devices
    assert sorted(device.instance for device in devices) == sorted(expected)
    for device in devices:
        kind, *terminals = expected[device.instance]
        assert device.name == "X" + device.instance
        assert device.model == MODELS[kind]
        assert device.terminals == tuple(terminals), device.name


@pytest.mark.parametrize("cell", list(TABLE))
def test_netlist_follows_schematic_sizes(netlists, cell):
    sizes = schematic_sizes(cell)
    assert sorted(sizes) == sorted(TABLE[cell]["devices"])
    for instance, (w, l, nf) in sizes.items():
        device = netlists[cell].device(instance)
        assert (device.w, device.l, device.nf) == (schematic.nanometres(w, "W"),
                                                   schematic.nanometres(l, "L"), int(nf))


def test_empty_cells_keep_their_ports(netlists):
    for cell in ("TAP", "FILL"):
        assert netlists[cell].devices == ()
        assert netlists[cell].ports == ("VGND", "VNB", "VPB", "VPWR")


def test_fingered_device(netlists):
    device = netlists["GEN2_X1"].device("MNG1")
    assert device.nf == 2
    assert device.finger_w * device.nf == device.w


def test_finger_width_of_written_netlist():
    text = (".subckt GEN2_X1 G1 P1 G0 VGND VNB VPB VPWR X\n"
            "XMNG1 cmp G1 VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 m=1\n"
            ".ends\n")
    device = schematic.parse(text).device("MNG1")
    assert (device.w, device.nf, device.finger_w) == (840, 2, 420)


def test_make_is_incremental(netlists):
    result = subprocess.run(["make", "-q", "-f", "mk/xschem.mk", "netlists"], cwd=ROOT)
    assert result.returncode == 0


def copy_sources(folder):
    shutil.copytree(ROOT / "xschem", folder / "xschem")
    (folder / "mk").mkdir()
    shutil.copy(ROOT / "mk" / "xschem.mk", folder / "mk")


def test_parallel_build_without_home(tmp_path, netlists):
    copy_sources(tmp_path)
    environment = {key: os.environ[key] for key in ("PATH", "PDK_ROOT", "PDK") if key in os.environ}
    environment["HOME"] = str(tmp_path / "nohome")
    result = make_netlists(tmp_path, jobs=len(TABLE), environment=environment)
    assert result.returncode == 0, result.stdout + result.stderr
    for cell in TABLE:
        built = schematic.read(cell, root=tmp_path)
        assert (built.ports, built.devices) == (netlists[cell].ports, netlists[cell].devices)


def test_build_fails_on_missing_symbol(tmp_path):
    copy_sources(tmp_path)
    drawing = tmp_path / "xschem" / "INV_X1.sch"
    drawing.write_text(drawing.read_text().replace("sky130_fd_pr/nfet_01v8.sym", "sky130_fd_pr/nokit.sym"))
    result = subprocess.run(["make", "-f", "mk/xschem.mk", "build/xschem/INV_X1.spice"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "symbol not found" in result.stderr
    assert not (tmp_path / "build" / "xschem" / "INV_X1.spice").exists()


# reader


def test_reads_hand_written_netlist():
    netlist = schematic.read_netlist(CASES / "inverter.spice", "INV_X1")
    assert netlist.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert netlist.device("XMN") == schematic.Device("XMN", "sky130_fd_pr__nfet_01v8", "Y", "A", "VGND",
                                                     "VNB", w=840, l=150, nf=2)
    assert netlist.device("MP").w == 1000


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(SchematicError, match="no such netlist"):
        schematic.read_netlist(tmp_path / "INV_X1.spice")
    with pytest.raises(SchematicError, match="no such netlist"):
        schematic.read("INV_X1", root=tmp_path)


def test_garbled_device_line_raises():
    with pytest.raises(SchematicError, match="cannot read device line"):
        schematic.read_netlist(CASES / "garbled.spice")


@pytest.mark.parametrize("line", BAD_LINES)
def test_bad_device_line_raises(line):
    with pytest.raises(SchematicError):
        schematic.parse_device(line)


def test_missing_subckt_raises():
    with pytest.raises(SchematicError, match="cannot read line|no .subckt"):
        schematic.read_netlist(CASES / "no_subckt.spice")


def test_missing_ends_raises():
    with pytest.raises(SchematicError, match="has no .ends"):
        schematic.read_netlist(CASES / "no_ends.spice")


def test_dropped_symbol_raises():
    with pytest.raises(SchematicError, match="xschem dropped a device"):
        schematic.read_netlist(CASES / "missing_symbol.spice")


def test_wrong_cell_name_raises():
    with pytest.raises(SchematicError, match="expected MAJ3_X1"):
        schematic.read_netlist(CASES / "inverter.spice", "MAJ3_X1")


def test_swapped_ports_refused():
    netlist = schematic.read_netlist(CASES / "swapped_ports.spice", "INV_X1")
    with pytest.raises(SchematicError, match="expected A VGND VNB VPB VPWR Y"):
        schematic.check_ports(netlist)


def test_port_check_refuses_either_order():
    netlist = schematic.read_netlist(CASES / "inverter.spice", "INV_X1")
    assert schematic.check_ports(netlist)
    with pytest.raises(SchematicError):
        schematic.check_ports(netlist, ("Y", "A", "VGND", "VNB", "VPB", "VPWR"))
    with pytest.raises(SchematicError):
        schematic.check_ports(netlist, ("A", "VGND", "VNB", "VPB", "VPWR"))


def test_port_check_needs_a_table_entry():
    netlist = schematic.read_netlist(CASES / "narrow_nfet.spice", "NARROW")
    with pytest.raises(SchematicError, match="no entry in the port table"):
        schematic.check_ports(netlist)


def test_uneven_fingers_raise():
    device = schematic.parse_device("XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.845 nf=2 m=1")
    with pytest.raises(SchematicError, match="whole-nanometre fingers"):
        device.finger_w
