import os
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

from merta import rules, schematic, views

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "build_inputs"
SOURCES = ("Makefile", "mk", "magic", "merta", "xschem", "mag/hd", "lef")
PDK = os.environ.get("PDK", "sky130A")
MAGIC_RC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PDK / "libs.tech" / "magic" / f"{PDK}.magicrc"


# a make run of the suite must not pass its own flags and variables to the makes in the copies
CLEAN_ENVIRONMENT = {key: value for key, value in os.environ.items()
                     if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


def make(folder, *targets):
    return subprocess.run(["make", f"PYTHON={sys.executable}", *targets], cwd=folder, capture_output=True,
                          text=True, env=CLEAN_ENVIRONMENT)


def copy_sources(folder, names=SOURCES):
    for name in names:
        source, target = ROOT / name, folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, target)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """A copy of the sources with the netlists and the merta_12t layouts built, and no LEF or GDS."""
    folder = tmp_path_factory.mktemp("built")
    copy_sources(folder)
    result = make(folder, "netlists", "mag-12t")
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.fixture
def project(built, tmp_path):
    shutil.copytree(built, tmp_path / "project")
    return tmp_path / "project"


def leftovers(project):
    return sorted(path.name for path in (project / "build").iterdir() if "." in path.name)


def damage(path, kind):
    text = path.read_text()
    if kind == "empty":
        text = ""
    elif kind == "cut":
        text = path.read_bytes()[:1500].decode()
    elif kind == "rect":
        text = text.replace("\nrect ", "\nrect x ", 1)
    else:
        old, new = kind
        assert old in text, old
        text = text.replace(old, new, 1)
    path.write_text(text)


# good inputs

def test_good_layouts_give_the_committed_lef_and_a_gds(project):
    result = make(project, "lef", "lef-12t", "build/gds/INV_X1.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    for name in ("merta_hd.lef", "merta_12t.lef", "merta_12t_site.lef"):
        assert (project / "build" / "lef" / name).read_bytes() == (ROOT / "lef" / name).read_bytes(), name
    assert views.check_gds(project / "build" / "gds" / "INV_X1.gds", "INV_X1") == []
    assert leftovers(project) == []


# layouts that Magic refuses

@pytest.mark.parametrize("kind", ["empty", "cut", "rect"])
def test_broken_layout_stops_lef_commit_and_gds(project, kind):
    committed = (project / "lef" / "merta_hd.lef").read_bytes()
    damage(project / "mag" / "hd" / "INV_X1.mag", kind)

    result = make(project, "lef-commit")
    assert result.returncode != 0
    assert "mag/hd/INV_X1.mag: Magic: File INV_X1 contained format error" in result.stderr
    assert "mag/hd/INV_X1.mag: Magic: Creating new cell" in result.stderr
    assert not (project / "build" / "lef").exists()
    assert (project / "lef" / "merta_hd.lef").read_bytes() == committed

    result = make(project, "build/gds/INV_X1.gds")
    assert result.returncode != 0
    assert "mag/hd/INV_X1.mag: Magic: File INV_X1 contained format error" in result.stderr
    assert not (project / "build" / "gds").exists()
    assert leftovers(project) == []


def test_failed_build_leaves_the_earlier_lef(project):
    assert make(project, "lef").returncode == 0
    earlier = (project / "build" / "lef" / "merta_hd.lef").read_bytes()
    damage(project / "mag" / "hd" / "MAJ3_X1.mag", "cut")
    result = make(project, "lef")
    assert result.returncode != 0
    assert "mag/hd/MAJ3_X1.mag: no '<< end >>' line" in result.stderr
    assert (project / "build" / "lef" / "merta_hd.lef").read_bytes() == earlier


# layouts that Magic reads without a word

SILENT = {
    "pfets deleted": (("<< scpmos >>\nrect 80 297 110 457\nrect 166 297 196 457\n", "<< scpmos >>\n"),
                      "pfet_01v8 gates on A with L = 150 nm are 0 nm wide in all, the schematic has 1600 nm"),
    "port deleted": (("port 1 nsew signal input\n", ""), "ports are 2:VGND 3:VNB 4:VPB 5:VPWR 6:Y"),
    "port renamed": ((" 0 0 0 Y\n", " 0 0 0 Q\n"), "pins are A Q VGND VNB VPB VPWR, the schematic has"),
    "direction": (("port 6 nsew signal output", "port 6 nsew signal input"),
                  "port Y is input, the schematic's output"),
    "one step narrow": (("FIXED_BBOX 0 0 276 544", "FIXED_BBOX 0 0 275 544"), "MACRO INV_X1 is 1.375 by 2.72 um"),
    "one step wide": (("FIXED_BBOX 0 0 276 544", "FIXED_BBOX 0 0 277 544"), "MACRO INV_X1 is 1.385 by 2.72 um"),
    "one step short": (("FIXED_BBOX 0 0 276 544", "FIXED_BBOX 0 0 276 543"), "MACRO INV_X1 is 1.38 by 2.715 um"),
    "one step tall": (("FIXED_BBOX 0 0 276 544", "FIXED_BBOX 0 0 276 545"), "MACRO INV_X1 is 1.38 by 2.725 um"),
    "no site": (("string LEFsite unithd\n", ""), "MACRO INV_X1 has no SITE"),
    "no class": (("string LEFclass CORE\n", ""), "is CLASS BLOCK, not a CORE cell"),
    "three hint numbers": (("MASKHINTS_NSDM 0 -38 276 203", "MASKHINTS_NSDM 0 -38 276"),
                           "MASKHINTS_NSDM is not whole rectangles of integers"),
}


@pytest.mark.parametrize("case", sorted(SILENT))
def test_layout_unlike_its_schematic_or_template_stops_the_lef(project, case):
    change, complaint = SILENT[case]
    damage(project / "mag" / "hd" / "INV_X1.mag", change)
    result = make(project, "lef")
    assert result.returncode != 0
    assert complaint in result.stderr
    assert "mag/hd/INV_X1.mag" in result.stderr or "INV_X1.lef" in result.stderr
    assert not (project / "build" / "lef").exists()


# the .mag check on its own

def checked_mag(built, tmp_path, old, new):
    path = tmp_path / "INV_X1.mag"
    text = (built / "mag" / "hd" / "INV_X1.mag").read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1))
    spice = built / "build" / "xschem" / "INV_X1.spice"
    netlist = schematic.read_netlist(spice, "INV_X1")
    return views.check_mag(path, netlist, rules.HD, views.pin_directions(spice, netlist))[1]


@pytest.mark.parametrize("values, good", [("0 -38 276", False), ("0 -38 276 203", True), ("0 -38 276 203 5", False),
                                          ("0 -38 276 203 0 0 10 10", True), ("0 -38 276 x", False)])
def test_mask_hints_must_be_whole_rectangles(built, tmp_path, values, good):
    problems = checked_mag(built, tmp_path, "MASKHINTS_NSDM 0 -38 276 203", f"MASKHINTS_NSDM {values}")
    assert problems == [] if good else len(problems) == 1 and "MASKHINTS_NSDM" in problems[0]


def test_one_port_number_on_two_names_is_refused(built, tmp_path):
    problems = checked_mag(built, tmp_path, "port 6 nsew signal output", "port 1 nsew signal output")
    assert any("port 1 is both A and Y" in problem for problem in problems)


@pytest.mark.parametrize("old, new", [(" 0 0 0 A\nport 1", " 0 0 0 Y\nport 1"), (" 0 0 0 Y\nport 6", " 0 0 0 A\nport 6")])
def test_swapped_ports_are_refused_in_either_order(built, tmp_path, old, new):
    problems = checked_mag(built, tmp_path, old, new)
    assert any("the schematic has 1:A 2:VGND 3:VNB 4:VPB 5:VPWR 6:Y" in problem for problem in problems)


def test_committed_layout_passes(built, tmp_path):
    assert checked_mag(built, tmp_path, "magic", "magic") == []


def test_netlist_without_pin_directions_is_refused(tmp_path):
    spice = tmp_path / "INV_X1.spice"
    spice.write_text(".subckt INV_X1 A VGND VNB VPB VPWR Y\n*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B\n.ends\n")
    with pytest.raises(schematic.SchematicError, match="PININFO"):
        views.pin_directions(spice, schematic.read_netlist(spice, "INV_X1"))


# merta_12t

@pytest.mark.parametrize("kind", ["cut", "rect"])
def test_broken_retargeted_layout_stops_the_12t_lef(project, kind):
    committed = (project / "lef" / "merta_12t.lef").read_bytes()
    damage(project / "build" / "mag" / "12t" / "INV_X1.mag", kind)
    result = make(project, "lef-12t-commit")
    assert result.returncode != 0
    assert "build/mag/12t/INV_X1.mag: Magic: File INV_X1 contained format error" in result.stderr
    assert not (project / "build" / "lef" / "merta_12t.lef").exists()
    assert (project / "lef" / "merta_12t.lef").read_bytes() == committed


def test_hd_layout_among_the_12t_ones_is_refused(project):
    shutil.copy(project / "mag" / "hd" / "TAP.mag", project / "build" / "mag" / "12t" / "TAP.mag")
    result = make(project, "build/lef/merta_12t.lef")
    assert result.returncode != 0
    assert "build/mag/12t/TAP.mag: FIXED_BBOX is 0 0 460 2720 nm" in result.stderr
    assert "LEFsite is unithd, merta_12t sits on merta12t" in result.stderr


# Magic's log

def case_log(name):
    return "".join(line for line in (CASES / name).read_text().splitlines(True) if not line.startswith("# "))


def test_clean_log_has_no_problems():
    problems = views.magic_log(case_log("lef_good.out"), ["INV_X1", "FILL"], "/project/mag/hd", ".lef")
    assert problems == {"": [], "INV_X1": [], "FILL": []}


def test_format_error_is_put_on_its_cell():
    problems = views.magic_log(case_log("lef_bad.out"), ["INV_X1", "FILL"], "/project/mag/hd", ".lef")
    assert problems["INV_X1"][:2] == ["Magic: File INV_X1 contained format error", "Magic: Creating new cell"]
    assert problems["FILL"] == [] and problems[""] == []


@pytest.mark.parametrize("line", ["Cell FILL has technology \"nokit\", but current technology is \"sky130A\"",
                                  "Skipping bad \"port\" line: port x nsew signal input",
                                  "Scaled magic input cell FILL geometry by factor of 2",
                                  "something Magic has never printed"])
def test_any_unknown_line_is_a_problem(line):
    text = case_log("lef_good.out").replace("Cell FILL read from path /project/mag/hd\n",
                                            f"Cell FILL read from path /project/mag/hd\n{line}\n")
    problems = views.magic_log(text, ["INV_X1", "FILL"], "/project/mag/hd", ".lef")
    assert problems["FILL"] == [f"Magic: {line}"]
    assert problems["INV_X1"] == []


def test_unread_cell_is_a_problem():
    text = case_log("lef_good.out").replace("Cell FILL read from path /project/mag/hd\n",
                                            "Cell FILL couldn't be read\nNo such file or directory\n")
    problems = views.magic_log(text, ["INV_X1", "FILL"], "/project/mag/hd", ".lef")
    assert problems["FILL"] == ["Magic: Cell FILL couldn't be read", "Magic: No such file or directory"]


def test_cell_read_from_another_folder_is_a_problem():
    text = case_log("lef_good.out").replace("Cell FILL read from path /project/mag/hd",
                                            "Cell FILL read from path /project/nokit")
    problems = views.magic_log(text, ["INV_X1", "FILL"], "/project/mag/hd", ".lef")
    assert problems["FILL"] == ["Magic read it from /project/nokit"]


def test_cell_missing_from_the_log_is_a_problem():
    problems = views.magic_log(case_log("lef_good.out"), ["INV_X1", "FILL", "TAP"], "/project/mag/hd", ".lef")
    assert problems["TAP"] == ["Magic did not read it", "Magic wrote no TAP.lef"]


def test_missing_wrote_line_is_a_problem():
    text = case_log("lef_good.out").replace("wrote FILL.lef\n", "")
    problems = views.magic_log(text, ["INV_X1", "FILL"], "/project/mag/hd", ".lef")
    assert problems["FILL"] == ["Magic wrote no FILL.lef"]


def test_magic_status_and_a_missing_log_are_problems(tmp_path):
    problems = views.check("lef", ["INV_X1"], "merta_hd", ROOT / "mag" / "hd", tmp_path, tmp_path, 1)
    assert f"{tmp_path}/magic.log: Magic exited 1" in problems
    assert f"{tmp_path}/magic.log: no such file" in problems


def test_script_error_ends_magic_with_status_1(tmp_path):
    environment = dict(os.environ, MAG_DIR=str(ROOT / "mag" / "hd"))
    environment.pop("CELLS", None)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC), str(ROOT / "magic" / "lef.tcl")],
                            cwd=tmp_path, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert result.returncode == 1
    assert 'magic/lef.tcl: can\'t read "::env(CELLS)"' in result.stdout + result.stderr


# GDS

def record(kind, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), kind, 0) + payload


def gds(name=b"INV_X1", shapes=1):
    body = record(0x00, b"\x02\x58") + record(0x01, bytes(24)) + record(0x02, b"merta\0") + record(0x03, bytes(16))
    body += record(0x05, bytes(24)) + record(0x06, name) + (record(0x08) + record(0x11)) * shapes + record(0x07)
    return body + record(0x04)


GDS_CASES = {
    "whole": (gds(), None),
    "padded": (gds() + bytes(6), None),
    "no shapes": (gds(shapes=0), "structure INV_X1 holds no shapes"),
    "other cell": (gds(name=b"FILL"), "structure INV_X1 holds no shapes"),
    "no ENDLIB": (gds()[:-4], "no ENDLIB"),
    "cut in a header": (gds()[:-2], "cut off in a record header"),
    "cut in a record": (gds()[:98], "record of 10 bytes at byte 92"),
    "junk after ENDLIB": (gds() + b"junk", "bytes after ENDLIB"),
}


@pytest.mark.parametrize("case", list(GDS_CASES))
def test_gds_reader(tmp_path, case):
    data, complaint = GDS_CASES[case]
    path = tmp_path / "INV_X1.gds"
    path.write_bytes(data)
    found = views.check_gds(path, "INV_X1")
    if complaint is None:
        assert found == []
    else:
        assert len(found) == 1 and complaint in found[0]


def test_missing_gds_is_a_problem(tmp_path):
    assert views.check_gds(tmp_path / "INV_X1.gds", "INV_X1") == [f"{tmp_path}/INV_X1.gds: no such file"]


# schematics

def netlist_project(folder):
    copy_sources(folder, ("xschem", "mk/xschem.mk"))
    return folder


@pytest.mark.parametrize("kind, complaint", [
    ("empty", "has 6 pins, its schematic has 0 pins"),
    ("cut", "malformed {...} string input"),
])
def test_broken_schematic_names_the_file_and_the_cause(tmp_path, kind, complaint):
    folder = netlist_project(tmp_path)
    drawing = folder / "xschem" / "INV_X1.sch"
    drawing.write_bytes(b"" if kind == "empty" else drawing.read_bytes()[:600])
    result = subprocess.run(["make", "-f", "mk/xschem.mk", "build/xschem/INV_X1.spice"], cwd=folder,
                            capture_output=True, text=True, env=CLEAN_ENVIRONMENT)
    assert result.returncode != 0
    assert "xschem/INV_X1.sch: xschem exited" in result.stderr
    assert complaint in result.stderr
    assert list((folder / "build" / "xschem").iterdir()) == []


def test_good_schematic_leaves_only_its_netlist(tmp_path):
    folder = netlist_project(tmp_path)
    result = subprocess.run(["make", "-f", "mk/xschem.mk", "build/xschem/INV_X1.spice"], cwd=folder,
                            capture_output=True, text=True, env=CLEAN_ENVIRONMENT)
    assert result.returncode == 0, result.stderr
    assert [path.name for path in (folder / "build" / "xschem").iterdir()] == ["INV_X1.spice"]
    assert ".subckt INV_X1 A VGND VNB VPB VPWR Y" in (folder / "build" / "xschem" / "INV_X1.spice").read_text()


@pytest.mark.parametrize("fault, complaint", [
    ("silent", "xschem wrote no INV_X1.spice"),
    ("warning", "xschem reported problems\n    Warning: open net: VPB"),
    ("twice", "xschem wrote a device name twice"),
    ("none", None),
])
def test_netlist_step_checks_what_xschem_left(tmp_path, fault, complaint):
    folder = netlist_project(tmp_path)
    result = subprocess.run(["make", "-f", "mk/xschem.mk", f"XSCHEM=sh {CASES / 'fake_xschem'}",
                             "build/xschem/INV_X1.spice"], cwd=folder, capture_output=True, text=True,
                            env=dict(CLEAN_ENVIRONMENT, FAKE_XSCHEM=fault))
    built = folder / "build" / "xschem" / "INV_X1.spice"
    if complaint is None:
        assert result.returncode == 0, result.stderr
        assert [path.name for path in built.parent.iterdir()] == ["INV_X1.spice"]
    else:
        assert result.returncode != 0
        assert f"xschem/INV_X1.sch: {complaint}" in result.stderr
        assert list(built.parent.iterdir()) == []
