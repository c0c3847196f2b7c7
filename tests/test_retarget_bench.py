import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from merta import cells, spice
from merta.benches import common, dv, retarget
from merta.benches.common import Setup
from merta.cells import CellError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "retarget_bench"
STAND_INS = ROOT / "tests" / "cases" / "benches"
EXTRACTED = ROOT / "build" / "extracted" / "hd"
RATIO_CELLS = ("MAJ3_X1", "GEN2_X1")
VDD = 1.8
FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=")


def write_header(folder, models):
    lines = ["* tt for the retarget bench tests"]
    if models:
        lines.append(f".lib {spice.MODEL_LIBRARY} tt")
    lines += [".temp 25", f".param vdd={VDD:g}"]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_bench(folder, netlist, source, models=False, **changes):
    """The bench as signoff starts it, in a process of its own."""
    variables = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(write_header(folder, models)),
                     SIGNOFF_DIR=str(Path(folder) / "run"), SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt",
                     SIGNOFF_TEMP="25", SIGNOFF_VDD=f"{VDD:g}", SIGNOFF_SEED="")
    variables[retarget.HD_VARIABLE] = str(source)
    variables.update(changes)
    return subprocess.run([sys.executable, "-m", "merta.benches.retarget"], cwd=ROOT, env=variables,
                          capture_output=True, text=True)


def figures(text):
    found = {}
    for line in text.splitlines():
        if FIGURE.match(line):
            name, value = (part.strip() for part in line.split("=", 1))
            found[name] = float(value)
    return found


def source_with(folder, maj3):
    """A merta_hd folder with the ideal GEN2_X1 and the given MAJ3_X1 file, or none."""
    folder = Path(folder) / "hd"
    folder.mkdir()
    shutil.copy(CASES / "hd" / "GEN2_X1.spice", folder)
    if maj3:
        shutil.copy(maj3, folder / "MAJ3_X1.spice")
    return folder


# the change from two least Delta V values

def levels_of(spec, tag, least_mv, switching_point=0.85):
    """dv's values for one copy of a cell: every bearing vector far off but the first of T0."""
    values = {f"{tag}_vm": switching_point}
    for vector in dv.bearing_vectors(spec):
        values[f"{tag}_v{vector}"] = 0.0 if vector in spec.true else VDD
    values[f"{tag}_v{spec.true[0]}"] = switching_point - least_mv / 1000
    return values


def printed_change(retargeted_mv, source_mv):
    spec = cells.cell_spec("MAJ3_X1")
    cell = common.Cell(spec, None)
    source = retarget.SourceCell(spec, None, Path("hd/MAJ3_X1.spice"))
    values = {**levels_of(spec, cell.tag, retargeted_mv), **levels_of(spec, source.tag, source_mv)}
    change = retarget.compare(cell, source, values, VDD)
    report = common.Report()
    library = common.Library({"MAJ3_X1": cell}, [])
    retarget.write(Setup(Path("cells.spice"), None, None, "tt", VDD), library, {"MAJ3_X1": change}, report)
    return report.lines


@pytest.mark.parametrize("retargeted", [250.0, 150.0])
def test_change_against_hand(retargeted):
    """50 mV either way from 200 mV is 25 %; over the merta_12t value it would read 20 % or 33 %."""
    lines = printed_change(retargeted, 200.0)
    assert figures("\n".join(lines)) == {"MAJ3_X1_dv_change_pct": 25.0, "MAJ3_X1_least_dv_hd_mv": 200.0,
                                         "MAJ3_X1_least_dv_12t_mv": retargeted}
    assert "# MAJ3_X1 merta_12t netlist cells.spice, merta_hd netlist hd/MAJ3_X1.spice" in lines


@pytest.mark.parametrize("retargeted, text", [(220.02, "10.01"), (179.98, "10.01"), (219.98, "9.99"),
                                              (180.02, "9.99")])
def test_change_next_to_10_pct_is_printed_as_measured(retargeted, text):
    assert f"MAJ3_X1_dv_change_pct = {text}" in printed_change(retargeted, 200.0)


@pytest.mark.parametrize("source", [0.0, -0.001, -150.0])
def test_change_against_a_source_that_is_not_positive_fails(source):
    with pytest.raises(CellError, match="merta_hd least Delta V"):
        retarget.change_pct(250.0, source)
    with pytest.raises(CellError, match="merta_hd least Delta V"):
        printed_change(250.0, source)


def test_source_folder():
    assert retarget.source_folder({}) == Path.cwd() / "build" / "extracted" / "hd"
    assert retarget.source_folder({retarget.HD_VARIABLE: "elsewhere"}) == Path.cwd() / "elsewhere"


# ideal cells, simulated without device models

def test_ideal_cells_against_hand(tmp_path):
    """From tests/cases/retarget_bench: 300 mV against 240 mV is 25 % and 300 mV against 360 mV is 16.67 %.

    Netlists swapped in the deck would read 20 % for both cells.
    """
    result = run_bench(tmp_path, CASES / "cells_12t.spice", CASES / "hd")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["MAJ3_X1_least_dv_12t_mv"] == pytest.approx(300.0, abs=1e-3)
    assert printed["MAJ3_X1_least_dv_hd_mv"] == pytest.approx(240.0, abs=1e-3)
    assert printed["MAJ3_X1_dv_change_pct"] == pytest.approx(25.0, abs=1e-3)
    assert printed["GEN2_X1_least_dv_12t_mv"] == pytest.approx(300.0, abs=1e-3)
    assert printed["GEN2_X1_least_dv_hd_mv"] == pytest.approx(360.0, abs=1e-3)
    assert printed["GEN2_X1_dv_change_pct"] == pytest.approx(100.0 / 6, abs=1e-3)


@pytest.mark.parametrize("maj3, message", [
    (None, "No such file or directory"),
    ("directory", "Is a directory"),
    (CASES / "garbled" / "MAJ3_X1.spice", "has no .ends"),
    (CASES / "misnamed" / "MAJ3_X1.spice", "holds no MAJ3_X1"),
    (CASES / "wrong" / "MAJ3_X1.spice", "merta_hd least Delta V is -150 mV"),
    (STAND_INS / "maj3_no_cmp.spice", "merta_hd netlist: MAJ3_X1 has no node cmp"),
])
def test_bad_source_fails_that_cell(tmp_path, maj3, message):
    source = source_with(tmp_path, None if maj3 == "directory" else maj3)
    if maj3 == "directory":
        (source / "MAJ3_X1.spice").mkdir()
    result = run_bench(tmp_path, CASES / "cells_12t.spice", source)
    assert result.returncode != 0
    printed = figures(result.stdout)
    assert not [name for name in printed if name.startswith("MAJ3_X1")]
    assert printed["GEN2_X1_dv_change_pct"] == pytest.approx(100.0 / 6, abs=1e-3)
    assert message in result.stdout
    assert "not measured: MAJ3_X1" in result.stderr


@pytest.mark.parametrize("script, message", [("silent_ngspice.py", "did not run in hsa compatibility mode"),
                                             ("garbled_ngspice.py", "is not a number")])
def test_bad_ngspice_output_fails(tmp_path, script, message):
    fake = tmp_path / script
    shutil.copy(STAND_INS / script, fake)
    fake.chmod(0o755)
    result = run_bench(tmp_path, CASES / "cells_12t.spice", CASES / "hd", NGSPICE=str(fake))
    assert result.returncode != 0
    assert not [line for line in result.stdout.splitlines() if FIGURE.match(line)]
    assert message in result.stderr


def test_retargeted_cell_without_cmp_fails(tmp_path):
    result = run_bench(tmp_path, STAND_INS / "maj3_no_cmp.spice", CASES / "hd")
    assert result.returncode != 0
    assert not [line for line in result.stdout.splitlines() if FIGURE.match(line)]
    assert "MAJ3_X1 has no node cmp" in result.stdout


def test_netlist_without_a_ratio_cell_fails(tmp_path):
    result = run_bench(tmp_path, STAND_INS / "switched_inverter.spice", CASES / "hd")
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert "holds no ratio cell" in result.stderr


# the merta_hd extraction on both sides, at tt

def test_same_netlist_on_both_sides_reads_no_change(tmp_path):
    """A second simulation of the same Delta V, which must also equal the dv bench's own figure."""
    files = [EXTRACTED / f"{name}.spice" for name in RATIO_CELLS]
    missing = [str(path) for path in files if not path.is_file()]
    assert not missing, f"run make extracted first: {', '.join(missing)} missing"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in files))

    result = run_bench(tmp_path, netlist, EXTRACTED, models=True)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)

    setup = Setup(netlist, tmp_path / "header.spice", tmp_path / "dv", "tt", VDD)
    levels, _ = common.run(dv.measure, dv.write, setup)
    for name in RATIO_CELLS:
        assert printed[f"{name}_dv_change_pct"] == 0.0
        assert printed[f"{name}_least_dv_hd_mv"] == printed[f"{name}_least_dv_12t_mv"]
        assert printed[f"{name}_least_dv_hd_mv"] == pytest.approx(levels[name].least, abs=2e-3)
        assert printed[f"{name}_least_dv_hd_mv"] > 100
    assert f"# MAJ3_X1 merta_12t netlist {netlist}, merta_hd netlist {EXTRACTED / 'MAJ3_X1.spice'}" in \
        result.stdout.splitlines()
