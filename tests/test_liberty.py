import os
from pathlib import Path

import pytest

from merta import liberty
from merta.liberty import LibertyError

CASES = Path(__file__).parent / "cases" / "characterise"
SMALL = CASES / "small.lib"
KIT_LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
               / "sky130_fd_sc_hd__tt_025C_1v80.lib")


def grid(offset=0.0):
    return liberty.Table((0.01, 0.1, 1.0), (0.001, 0.01, 0.1),
                         [[0.02 + offset, 0.06, 0.46], [0.04, 0.08, 0.48], [0.2, 0.24, 0.64]])


def sample_library():
    library = liberty.Library("sample__ss", 1.8, 100.0, "ss", comments=("generated for a test",))
    cell = liberty.Cell("INV_X1", 3.7536)
    cell.pg_pins = {name: liberty.PgPin(name, kind, name) for name, kind in
                    (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power"))}
    cell.leakage = [liberty.Leakage("!A", 11.59), liberty.Leakage("A", 6089.84)]
    cell.cell_leakage_power = 3050.715
    cell.pins["A"] = liberty.Pin("A", "input", capacitance=0.0031835, rise_capacitance=0.0031769,
                                 fall_capacitance=0.0031901, max_transition=1.5)
    tables = {"cell_rise": grid(), "cell_fall": grid(0.001), "rise_transition": grid(0.002),
              "fall_transition": grid(0.003)}
    energy = {"rise_power": grid(0.004), "fall_power": grid(-0.5)}
    cell.pins["Y"] = liberty.Pin("Y", "output", "(!A)", max_capacitance=0.1,
                                 timings=[liberty.Timing("A", "negative_unate", tables)],
                                 internal_power=[liberty.InternalPower("A", energy)])
    library.cells["INV_X1"] = cell
    library.cells["TAP"] = liberty.Cell("TAP", 1.2512, pg_pins=dict(cell.pg_pins))
    return library


# writing and reading

def test_round_trip(tmp_path):
    library = sample_library()
    path = liberty.write(library, tmp_path / "sample.lib")
    back = liberty.read(path)
    assert back.name == "sample__ss"
    assert (back.voltage, back.temperature, back.process) == (1.8, 100.0, "ss")
    assert back.cells == library.cells


def test_written_file_names_its_origin(tmp_path):
    path = liberty.write(sample_library(), tmp_path / "sample.lib")
    assert path.read_text().splitlines()[0] == "/* generated for a test */"


def test_reads_a_hand_written_library():
    library = liberty.read(SMALL)
    cell = library.cells["NOT1"]
    assert cell.area == 3.7536
    assert [(leakage.when, leakage.value) for leakage in cell.leakage] == [("A", 12.5), ("!A", 0.5)]
    assert cell.pins["A"].direction == "input"
    assert cell.pins["A"].capacitance == 0.003
    timing, = cell.pins["Y"].timings
    assert (timing.related_pin, timing.sense) == ("A", "negative_unate")
    assert cell.pins["Y"].function == "(!A)"
    assert library.cells["SPACER"].pins == {}


def test_reads_the_kit_library():
    cell = liberty.read(KIT_LIBERTY).cells["sky130_fd_sc_hd__inv_1"]
    rise = next(timing for timing in cell.pins["Y"].timings if timing.related_pin == "A").tables["cell_rise"]
    assert rise.lookup(0.01, 0.0005) == pytest.approx(0.0203433)
    assert cell.pins["A"].capacitance == pytest.approx(0.002302)


# lookup

def test_lookup_at_a_grid_point():
    table = liberty.read(SMALL).cells["NOT1"].pins["Y"].timings[0].tables["cell_rise"]
    assert table.lookup(0.1, 0.01) == pytest.approx(0.08)
    assert table.lookup(1.0, 0.1) == pytest.approx(0.64)
    assert table.lookup(0.01, 0.001) == pytest.approx(0.02)


def test_lookup_between_points_is_bilinear():
    table = liberty.read(SMALL).cells["NOT1"].pins["Y"].timings[0].tables["cell_rise"]
    assert table.lookup(0.055, 0.0055) == pytest.approx((0.02 + 0.06 + 0.04 + 0.08) / 4)
    assert table.lookup(0.1, 0.055) == pytest.approx((0.08 + 0.48) / 2)
    assert table.lookup(0.325, 0.001) == pytest.approx(0.04 + 0.25 * (0.2 - 0.04))


@pytest.mark.parametrize("slew, load", [(0.009, 0.01), (1.01, 0.01), (0.1, 0.0009), (0.1, 0.11)])
def test_lookup_outside_the_grid_is_refused(slew, load):
    table = liberty.read(SMALL).cells["NOT1"].pins["Y"].timings[0].tables["cell_rise"]
    with pytest.raises(LibertyError, match="outside the grid"):
        table.lookup(slew, load)


def test_a_table_that_does_not_rise_is_refused():
    with pytest.raises(LibertyError, match="does not rise"):
        liberty.Table((0.1, 0.01), (0.001, 0.01), [[1, 2], [3, 4]])


# garbled files

def garbled(tmp_path, lines):
    path = tmp_path / "garbled.lib"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_a_truncated_file_names_its_last_line(tmp_path):
    lines = SMALL.read_text().splitlines()[:40]
    with pytest.raises(LibertyError, match=r"line 40: the file ends .*opened on line"):
        liberty.read(garbled(tmp_path, lines))


def test_a_stray_brace_names_its_line(tmp_path):
    lines = SMALL.read_text().splitlines()
    lines.append("}")
    with pytest.raises(LibertyError, match=rf"line {len(lines)}: one }} too many"):
        liberty.read(garbled(tmp_path, lines))


def test_a_word_in_a_table_names_its_line(tmp_path):
    lines = SMALL.read_text().splitlines()
    at = next(number for number, line in enumerate(lines) if "0.040, 0.080" in line)
    lines[at] = lines[at].replace("0.080", "fast")
    with pytest.raises(LibertyError, match=rf"line {at + 1}: values is not a list of numbers"):
        liberty.read(garbled(tmp_path, lines))


def test_a_short_row_names_its_table(tmp_path):
    lines = SMALL.read_text().splitlines()
    at = next(number for number, line in enumerate(lines) if "0.040, 0.080" in line)
    lines[at] = lines[at].replace("0.040, ", "")
    opened = next(number for number in range(at, 0, -1) if "cell_rise" in lines[number]) + 1
    with pytest.raises(LibertyError, match=rf"line {opened}: cell_rise: values of rows 3 x 2 x 3"):
        liberty.read(garbled(tmp_path, lines))


def test_an_attribute_without_a_value_names_its_line(tmp_path):
    lines = SMALL.read_text().splitlines()
    at = next(number for number, line in enumerate(lines) if "area : 3.7536" in line)
    lines[at] = "        area : ;"
    with pytest.raises(LibertyError, match=rf"line {at + 1}: area has no readable value"):
        liberty.read(garbled(tmp_path, lines))


def test_an_unclosed_comment_names_its_line(tmp_path):
    lines = SMALL.read_text().splitlines()
    lines.insert(5, "    /* never closed")
    with pytest.raises(LibertyError, match="line 6: an unclosed comment"):
        liberty.read(garbled(tmp_path, lines))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="nothing.lib"):
        liberty.read(tmp_path / "nothing.lib")
