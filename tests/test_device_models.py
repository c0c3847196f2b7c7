import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from merta import rules, schematic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "schematic"
TABLE = tomllib.loads((CASES / "cells.toml").read_text())
DEVICES = [(cell, instance) for cell, entry in TABLE.items() for instance in entry["devices"]]
MODEL_LIBRARY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
                 / "libs.tech" / "combined" / "sky130.lib.spice")
NGSPICE = os.environ.get("NGSPICE", "ngspice")
PROCESSES = 4
VDD = 1.8

# hsa (from the kit's spinit) makes ngspice bin a fingered device on W/nf
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FAULT = re.compile(r"error|could not find|fatal|abort|singular|too small", re.IGNORECASE)
CURRENT = re.compile(r"^i\(vd\)\s*=\s*(\S+)\s*$", re.MULTILINE)


class ModelError(AssertionError):
    pass


@dataclass(frozen=True)
class Run:
    size: tuple
    returncode: int
    output: str

    def current(self):
        """Drain current of a clean run; raise on any ngspice fault."""
        faults = [line.strip() for line in self.output.splitlines() if FAULT.search(line)]
        if self.returncode != 0 or faults:
            raise ModelError(f"ngspice on {self.size} exited {self.returncode}: " + " | ".join(faults))
        values = CURRENT.findall(self.output)
        if len(values) != 1:
            raise ModelError(f"ngspice on {self.size} printed {len(values)} drain currents")
        return float(values[0])


def size(device):
    return (device.model, device.w, device.l, device.nf)


def deck(model, w, l, nf):
    n_type = model.endswith("nfet_01v8")
    drain, gate, source = (VDD, VDD, 0.0) if n_type else (0.0, 0.0, VDD)
    return "\n".join([
        f"{model} W={w} nm L={l} nm nf={nf}",
        f".lib {MODEL_LIBRARY} tt",
        f"VD d 0 {drain}",
        f"VG g 0 {gate}",
        f"VS s 0 {source}",
        f"VB b 0 {source}",
        f"XM d g s b {model} L={rules.um(l)} W={rules.um(w)} nf={nf} m=1",
        ".control",
        "op",
        "print i(vd)",
        ".endc",
        ".end",
        "",
    ])


def simulate(device_size, folder):
    """One single-threaded ngspice run of one device size at tt, gate on."""
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "device.spice").write_text(deck(*device_size))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([NGSPICE, "-b", "device.spice"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "device.log").write_text(output)
    return Run(device_size, result.returncode, output)


@pytest.fixture(scope="module")
def netlists():
    result = subprocess.run(["make", "-f", "mk/xschem.mk", "netlists"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return {cell: schematic.read(cell) for cell in TABLE}


@pytest.fixture(scope="module")
def narrow():
    return schematic.read_netlist(CASES / "narrow_nfet.spice", "NARROW")


@pytest.fixture(scope="module")
def runs(netlists, narrow, tmp_path_factory):
    assert MODEL_LIBRARY.is_file(), f"no model library at {MODEL_LIBRARY}"
    devices = [device for netlist in netlists.values() for device in netlist.devices]
    sizes = sorted({size(device) for device in devices + list(narrow.devices)})
    folder = tmp_path_factory.mktemp("device_models")
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        results = pool.map(lambda pair: simulate(pair[1], folder / f"run{pair[0]}"), enumerate(sizes))
        return {run.size: run for run in results}


def test_every_table_device_is_drawn(netlists):
    drawn = [(cell, device.instance) for cell, netlist in netlists.items() for device in netlist.devices]
    assert sorted(drawn) == sorted(DEVICES)


@pytest.mark.parametrize("cell, instance", DEVICES)
def test_device_passes_rules(netlists, cell, instance):
    device = netlists[cell].device(instance)
    assert rules.check_device(device.model, device.finger_w, device.l, name=f"{cell} {instance}")


@pytest.mark.parametrize("cell, instance", DEVICES)
def test_device_has_model_bin(netlists, runs, cell, instance):
    device = netlists[cell].device(instance)
    current = runs[size(device)].current()
    assert abs(current) > 1e-6, f"{cell} {instance} carries {current} A with the gate on"


def test_one_run_per_distinct_size(netlists, narrow, runs):
    devices = [device for netlist in netlists.values() for device in netlist.devices]
    assert len(devices) > len({size(device) for device in devices})
    assert set(runs) == {size(device) for device in devices + list(narrow.devices)}


@pytest.mark.parametrize("instance", ["MN360", "MN415"])
def test_narrow_nfet_has_no_model_bin(narrow, runs, instance):
    device = narrow.device(instance)
    with pytest.raises(ModelError, match="could not find a valid modelname"):
        runs[size(device)].current()


@pytest.mark.parametrize("instance", ["MN360", "MN415"])
def test_narrow_nfet_fails_rules(narrow, instance):
    device = narrow.device(instance)
    with pytest.raises(rules.RuleError, match="simulation floor"):
        rules.check_device(device.model, device.finger_w, device.l)
