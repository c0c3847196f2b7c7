import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from merta import magfile, retarget

ROOT = Path(__file__).resolve().parent.parent
MAG = ROOT / "mag" / "hd"
CASES = ROOT / "tests" / "cases" / "retarget"
CELLS = ["AND4_X1", "BUF_X2", "FILL", "GEN2_X1", "GEN3_X1", "INV_X1", "MAJ3_X1", "TAP", "TIE"]


def run(folder, *arguments, out="out"):
    return subprocess.run([sys.executable, "-m", "merta", "retarget", "--to", "12t", "--out", out,
                           *(str(argument) for argument in arguments)],
                          cwd=folder, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})


def files(folder):
    return {path: path.read_bytes() for path in folder.rglob("*") if path.is_file()}


def refused(folder, *arguments, out="out"):
    """The one line on stderr of a run that must stop, after checking that it wrote nothing."""
    before = sorted(folder.rglob("*")), files(folder)
    result = run(folder, *arguments, out=out)
    assert result.returncode != 0
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert (sorted(folder.rglob("*")), files(folder)) == before
    return lines[0]


def changed(folder, old, new, cell="INV_X1"):
    """A committed layout with one line changed, and the number of that line."""
    lines = (MAG / f"{cell}.mag").read_text().splitlines(keepends=True)
    assert lines.count(old + "\n") == 1
    number = lines.index(old + "\n") + 1
    lines[number - 1] = new + "\n"
    (folder / f"{cell}.mag").write_text("".join(lines))
    return f"{cell}.mag", number


# refused inputs

def test_mag_without_labels(tmp_path):
    path = CASES / "FILL.mag"
    assert "<< labels >>" not in path.read_text()
    assert refused(tmp_path, path) == f"merta retarget: {path}: no << labels >> section, so the cell has no ports"


def test_mag_with_a_byte_that_is_not_utf8(tmp_path):
    lines = (MAG / "INV_X1.mag").read_bytes().splitlines(keepends=True)
    number = next(index for index, line in enumerate(lines, start=1) if line.startswith(b"string generator"))
    lines[number - 1] = lines[number - 1].replace(b"layout)", b"layout) \xb5m")
    (tmp_path / "INV_X1.mag").write_bytes(b"".join(lines))
    assert refused(tmp_path, "INV_X1.mag") == f"merta retarget: INV_X1.mag:{number}: byte 0xb5 is not UTF-8"


def test_folder_given_as_the_mag(tmp_path):
    (tmp_path / "INV_X1.mag").mkdir()
    assert refused(tmp_path, "INV_X1.mag") == "merta retarget: INV_X1.mag: is a folder, not a .mag file"


def test_out_naming_an_existing_file(tmp_path):
    (tmp_path / "out.txt").write_text("kept\n")
    line = refused(tmp_path, MAG / "INV_X1.mag", out="out.txt")
    assert line == "merta retarget: out.txt: --out names a file, not a folder"


def test_two_sources_of_one_cell(tmp_path):
    (tmp_path / "other").mkdir()
    shutil.copy(MAG / "INV_X1.mag", tmp_path / "other")
    line = refused(tmp_path, MAG / "INV_X1.mag", "other/INV_X1.mag")
    assert line == f"merta retarget: other/INV_X1.mag: cell INV_X1 again, already read from {MAG / 'INV_X1.mag'}"


@pytest.mark.parametrize("rect", ["rect 110 47 80 157", "rect 80 47 110 47"])
def test_empty_or_inverted_rectangle(tmp_path, rect):
    name, number = changed(tmp_path, "rect 80 47 110 157", rect)
    assert refused(tmp_path, name) == f"merta retarget: {name}:{number}: empty or inverted scnmos rectangle {rect!r}"


def test_unreadable_fixed_bbox(tmp_path):
    name, number = changed(tmp_path, "string FIXED_BBOX 0 0 276 544", "string FIXED_BBOX 0 0 276 x544")
    assert refused(tmp_path, name) == f"merta retarget: {name}:{number}: cannot read FIXED_BBOX '0 0 276 x544'"


def test_out_under_a_file(tmp_path):
    (tmp_path / "out.txt").write_text("kept\n")
    line = refused(tmp_path, MAG / "INV_X1.mag", out="out.txt/12t")
    assert line == "merta retarget: out.txt/12t: cannot make the folder (Not a directory)"


def test_mag_that_cannot_be_opened(tmp_path, capsys, monkeypatch):
    def denied(path):
        raise PermissionError(13, "Permission denied", str(path))

    monkeypatch.setattr(Path, "read_bytes", denied)
    assert retarget.main([str(MAG / "INV_X1.mag"), "--out", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().err.splitlines() == [
        f"merta retarget: {MAG / 'INV_X1.mag'}: cannot read the file (Permission denied)"]
    assert not (tmp_path / "out").exists()


# a good run

def test_every_cell_is_written(tmp_path):
    result = run(tmp_path, *(MAG / f"{cell}.mag" for cell in CELLS))
    assert result.returncode == 0 and result.stderr == ""
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == [f"{cell}.mag" for cell in CELLS]
    for cell in CELLS:
        wanted = magfile.write(retarget.retarget(magfile.read(MAG / f"{cell}.mag"), "12t"))
        assert (tmp_path / "out" / f"{cell}.mag").read_text() == wanted
