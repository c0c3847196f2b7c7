import dataclasses
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from merta import geometry, layout, magfile, retarget, rules, schematic

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
LIMITS = layout.Frame(rules.HD).finger_limits
PATCHES = {"gen2_swap": "GEN2_X1", "maj3_no_delta": "MAJ3_X1"}


def patch_path(name):
    return FAULTS / f"{name}.patch"


def patch(folder, name, *options):
    return subprocess.run(["patch", "-p1", "--batch", "--forward", *options, "-i", str(patch_path(name))],
                          cwd=folder, capture_output=True, text=True)


def sources(folder):
    shutil.copytree(ROOT / "xschem", folder / "xschem")
    shutil.copytree(ROOT / "mag", folder / "mag")
    (folder / "mk").mkdir()
    shutil.copy(ROOT / "mk" / "xschem.mk", folder / "mk")
    return folder


def netlist(folder, cell):
    result = subprocess.run(["make", "-f", "mk/xschem.mk", f"build/xschem/{cell}.spice"], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return schematic.read(cell, root=folder)


@dataclasses.dataclass
class Planted:
    clean: schematic.Netlist
    patched: schematic.Netlist
    clean_drawing: magfile.Cell
    patched_drawing: magfile.Cell


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    found = {}
    for name, cell in PATCHES.items():
        clean = sources(tmp_path_factory.mktemp(f"{name}_clean"))
        faulty = sources(tmp_path_factory.mktemp(name))
        result = patch(faulty, name)
        assert result.returncode == 0, result.stdout + result.stderr
        found[name] = Planted(netlist(clean, cell), netlist(faulty, cell),
                              magfile.read(clean / "mag" / "hd" / f"{cell}.mag"),
                              magfile.read(faulty / "mag" / "hd" / f"{cell}.mag"))
    return found


def place(label):
    return label.layer, label.x0, label.y0, label.x1, label.y1


def by_name(netlist):
    return {device.instance: device for device in netlist.devices}


# the patch files

@pytest.mark.parametrize("name", sorted(PATCHES))
def test_patch_says_it_is_a_deliberate_test_bug(name):
    assert patch_path(name).read_text().startswith("Deliberate test bug")


@pytest.mark.parametrize("name", sorted(PATCHES))
def test_patch_applies_cleanly_to_the_committed_files(name):
    result = patch(ROOT, name, "--dry-run")
    assert result.returncode == 0, result.stdout + result.stderr
    # an offset or fuzz would mean the committed files moved under the patch
    assert "Hunk" not in result.stdout, result.stdout


@pytest.mark.parametrize("name", sorted(PATCHES))
def test_patch_changes_the_cell_schematic_and_layout_only(name):
    cell = PATCHES[name]
    targets = re.findall(r"^\+\+\+ b/(\S+)", patch_path(name).read_text(), re.M)
    assert sorted(targets) == [f"mag/hd/{cell}.mag", f"xschem/{cell}.sch"]


# what the patches do

@pytest.mark.parametrize("name", sorted(PATCHES))
def test_patched_netlist_keeps_the_ports(planted, name):
    found = planted[name]
    assert found.patched.ports == found.clean.ports
    schematic.check_ports(found.patched)


def test_gen2_swap_exchanges_the_gates_of_g1_and_p1(planted):
    found = planted["gen2_swap"]
    clean, patched = by_name(found.clean), by_name(found.patched)
    assert set(patched) == set(clean)
    assert (clean["MPP1"].gate, clean["MNG1"].gate) == ("P1", "G1")
    assert patched["MPP1"] == dataclasses.replace(clean["MPP1"], gate="G1")
    assert patched["MNG1"] == dataclasses.replace(clean["MNG1"], gate="P1")
    assert {key: device for key, device in patched.items() if key not in ("MPP1", "MNG1")} == \
        {key: device for key, device in clean.items() if key not in ("MPP1", "MNG1")}


def test_gen2_swap_exchanges_the_pin_labels(planted):
    found = planted["gen2_swap"]
    clean = {label.text: label for label in found.clean_drawing.labels}
    patched = {label.text: label for label in found.patched_drawing.labels}
    assert place(patched["G1"]) == place(clean["P1"]) and place(patched["P1"]) == place(clean["G1"])
    assert (patched["G1"].port, patched["P1"].port) == (clean["G1"].port, clean["P1"].port) == (1, 2)
    assert {text: label for text, label in patched.items() if text not in ("G1", "P1")} == \
        {text: label for text, label in clean.items() if text not in ("G1", "P1")}
    assert found.patched_drawing.rects == found.clean_drawing.rects


def test_maj3_no_delta_deletes_mnd_only(planted):
    found = planted["maj3_no_delta"]
    clean, patched = by_name(found.clean), by_name(found.patched)
    delta = clean["MND"]
    assert (delta.model, delta.drain, delta.gate, delta.source) == ("sky130_fd_pr__nfet_01v8", "cmp", "VPWR", "VGND")
    assert patched == {key: device for key, device in clean.items() if key != "MND"}
    assert found.patched_drawing.labels == found.clean_drawing.labels


@pytest.mark.parametrize("name", sorted(PATCHES))
def test_patched_layout_draws_the_patched_schematic(planted, name):
    found = planted[name]
    geometry.check_devices(found.patched_drawing, found.patched, LIMITS)
    with pytest.raises(geometry.GeometryError):
        geometry.check_devices(found.patched_drawing, found.clean, LIMITS)


# faults of the retargeter and the 12t table

RETARGET_PATCHES = {"retarget_rounds_width": "merta/retarget.py", "rail_off_pitch": "merta/rules.py"}
# the merta_hd layouts that mk/twelve.mk retargets
CELLS = ["AND4_X1", "BUF_X2", "FILL", "GEN2_X1", "GEN3_X1", "INV_X1", "MAJ3_X1", "TAP", "TIE"]


def retargeted(folder, name=None):
    shutil.copytree(ROOT / "merta", folder / "merta", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "mag", folder / "mag")
    if name:
        result = patch(folder, name)
        assert result.returncode == 0, result.stdout + result.stderr
    result = subprocess.run(["python3", "-m", "merta", "retarget", "--out", "out",
                             *sorted(str(path) for path in (folder / "mag" / "hd").glob("*.mag"))],
                            cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return {path.stem: magfile.read(path) for path in (folder / "out").glob("*.mag")}


@pytest.fixture(scope="module")
def retargets(tmp_path_factory):
    return {name: retargeted(tmp_path_factory.mktemp(name or "clean"), name)
            for name in (None, *RETARGET_PATCHES)}


@pytest.mark.parametrize("name", sorted(RETARGET_PATCHES))
def test_retarget_patch_says_it_is_a_deliberate_test_bug(name):
    assert patch_path(name).read_text().startswith("Deliberate test bug")


@pytest.mark.parametrize("name", sorted(RETARGET_PATCHES))
def test_retarget_patch_applies_cleanly_and_touches_one_file(name):
    result = patch(ROOT, name, "--dry-run")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Hunk" not in result.stdout, result.stdout
    assert re.findall(r"^\+\+\+ b/(\S+)", patch_path(name).read_text(), re.M) == [RETARGET_PATCHES[name]]


def test_rounds_width_widens_the_b_pfet_of_maj3_only(retargets):
    # B has three fingers of 0.7 um, and each is widened
    clean, faulty = retargets[None], retargets["retarget_rounds_width"]
    before, after = Counter(geometry.devices(clean["MAJ3_X1"])), Counter(geometry.devices(faulty["MAJ3_X1"]))
    assert before - after == Counter({(rules.LIMITS.models[1], 700, 300, "B"): 3})
    assert after - before == Counter({(rules.LIMITS.models[1], 850, 300, "B"): 3})
    assert {cell: faulty[cell] for cell in faulty if cell != "MAJ3_X1"} == \
        {cell: clean[cell] for cell in clean if cell != "MAJ3_X1"}


# the patched writer widens B's fingers on its way out, so the retargeter exits 0 with a cell that its own
# guard refuses
def test_rounds_width_sits_after_the_guard(retargets):
    clean, faulty = retargets[None], retargets["retarget_rounds_width"]
    assert sorted(clean) == sorted(faulty) == CELLS
    source = magfile.read(ROOT / "mag" / "hd" / "MAJ3_X1.mag")
    _, lines = retarget.stretch(source, rules.HD, rules.TWELVE)
    retarget.guard(source, clean["MAJ3_X1"], rules.HD, rules.TWELVE, lines)
    with pytest.raises(retarget.RetargetError, match=r"MAJ3_X1: devices changed under the map: .*700, 300, 'B'"):
        retarget.guard(source, faulty["MAJ3_X1"], rules.HD, rules.TWELVE, lines)


def test_rail_off_pitch_moves_the_vpwr_rail_and_keeps_the_outline(retargets):
    clean, faulty = retargets[None], retargets["rail_off_pitch"]
    assert sorted(clean) == sorted(faulty) == CELLS
    for cell in clean:
        vpwr = [label for label in faulty[cell].labels if label.text == "VPWR"]
        assert [(label.y0 + label.y1) // 2 for label in vpwr] == [4000]
        assert faulty[cell].properties["FIXED_BBOX"] == clean[cell].properties["FIXED_BBOX"]
        assert Counter(geometry.devices(faulty[cell])) == Counter(geometry.devices(clean[cell]))


def junction_cuts(cell, height):
    """Lengths of the mcons where the cell meets its copy flipped about its top edge."""
    cuts = [(rect.x0, rect.x1, rect.y0, rect.y1) for rect in cell.layer("viali") if rect.y1 > height - 240]
    cuts += [(x0, x1, 2 * height - y1, 2 * height - y0) for x0, x1, y0, y1 in cuts]
    lengths = []
    for x0, x1 in sorted({(x0, x1) for x0, x1, _, _ in cuts}):
        spans = sorted((y0, y1) for a, b, y0, y1 in cuts if (a, b) == (x0, x1))
        merged = [list(spans[0])]
        for y0, y1 in spans[1:]:
            if y0 <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], y1)
            else:
                merged.append([y0, y1])
        lengths += [y1 - y0 for y0, y1 in merged]
    return lengths


# the flipped rows merge the VPWR mcons into cuts 0.33 um long, which the faults check of signoff did not count
# as a catch before GEN3_X1 was in the library
def test_rail_off_pitch_merges_the_mcons_of_flipped_rows(retargets):
    clean, faulty = retargets[None], retargets["rail_off_pitch"]
    assert sorted(clean) == sorted(faulty) == CELLS
    for cell in clean:
        height = rules.TWELVE.height
        assert set(junction_cuts(clean[cell], height)) == {170}, cell
        assert set(junction_cuts(faulty[cell], height)) == {330}, cell
