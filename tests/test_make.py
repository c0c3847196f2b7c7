import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHARACTERISE = "-m merta.characterise"


def make(*arguments):
    # the make that runs pytest passes its flags down, and a dry run must not join its job server
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(["make", *arguments], cwd=ROOT, env=environment, capture_output=True, text=True)


# a changed extracted netlist must bring back the Liberty that reads it
@pytest.mark.parametrize("target, netlist", [
    ("lib", "build/extracted/hd/MAJ3_X1.spice"),
    ("lib", "build/extracted/hd/TIE.spice"),
    ("lib-12t", "build/extracted/12t/GEN2_X1.spice"),
    ("kit-lib", "build/extracted/hd/kit/sky130_fd_sc_hd__a21o_1.spice"),
])
def test_lib_rebuilds_when_a_netlist_it_reads_changes(target, netlist):
    assert (ROOT / netlist).is_file(), f"{netlist} is missing: run make first"
    settled = make("-q", target)
    assert settled.returncode == 0, f"make {target} is not up to date: run make first\n{settled.stdout}{settled.stderr}"

    planned = make("-n", "-W", netlist, target)
    assert planned.returncode == 0, planned.stdout + planned.stderr
    assert CHARACTERISE in planned.stdout
    assert "signoff extract" not in planned.stdout
