import json
import shutil
from pathlib import Path

import pytest

from merta import report
from merta.report import ReportError

RUN = Path(__file__).parent / "cases" / "report" / "run"
# the case run is of the library before BUF_X2 and AND4_X1 were drawn
RUN_CELLS = ("INV_X1", "MAJ3_X1", "GEN2_X1")


@pytest.fixture
def run(tmp_path):
    # the bench outputs are kept as .out, because logs stay out of the repository
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    for output in folder.glob("spec/*/*/command.out"):
        output.rename(output.with_suffix(".log"))
    return folder


def rows(text):
    table = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| figure"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            table[cells[0]] = cells[1:]
    return table


# rendering

def test_table_sets_each_cell_beside_its_kit_twin(run):
    text = report.render(*report.read_run(run), "commit 0000000", RUN_CELLS)
    assert "| figure | INV_X1 | inv_1 | MAJ3_X1 | maj3_1 | GEN2_X1 | a21o_1 |" in text
    table = rows(text)
    assert table["least Delta V, tt (mV)"] == ["none", "none", "248", "none", "532", "none"]
    assert table["least Delta V, ss (mV)"][2] == "264"
    assert table["tpLH, tt (ps)"][2:4] == ["262", "220"]
    assert table["largest static current, tt (uA)"][2] == "224"
    assert "signoff 1.6c" in text and "commit 0000000" in text


def test_cell_without_a_kit_twin_stands_alone(run, monkeypatch):
    monkeypatch.delitem(report.KIT_TWINS, "GEN2_X1")
    text = report.render(*report.read_run(run), "commit 0000000", RUN_CELLS)
    assert "| figure | INV_X1 | inv_1 | MAJ3_X1 | maj3_1 | GEN2_X1 |" in text
    assert "GEN2_X1 has no single equivalent in the kit and stands alone." in text
    assert rows(text)["width (sites)"] == ["3", "3", "8", "8", "9"]


def test_kit_area_against_sites():
    # three and eight unithd sites of 0.46 um by 2.72 um
    assert report.kit_area("sky130_fd_sc_hd__inv_1") == pytest.approx(3 * 0.46 * 2.72)
    assert report.kit_area("sky130_fd_sc_hd__maj3_1") == pytest.approx(8 * 0.46 * 2.72)


def test_widths_in_sites(run):
    table = rows(report.render(*report.read_run(run), "commit 0000000", RUN_CELLS))
    assert table["width (sites)"] == ["3", "3", "8", "8", "9", "6"]


# broken runs

def test_garbled_log_line_fails(run):
    log = run / "spec" / "static" / "ss" / "command.log"
    log.write_text(log.read_text() + "MAJ3_X1_static_max_ua 223\n")
    with pytest.raises(ReportError, match="cannot read"):
        report.read_run(run)


def test_value_that_is_no_number_fails(run):
    log = run / "spec" / "dv" / "tt" / "command.log"
    log.write_text(log.read_text().replace("MAJ3_X1_least_dv_mv = 247.837", "MAJ3_X1_least_dv_mv = nan"))
    with pytest.raises(ReportError, match=r"dv/tt/command\.log:\d+: 'nan' is not finite$"):
        report.read_run(run)


def test_missing_log_fails(run):
    (run / "spec" / "balance" / "tt" / "command.log").unlink()
    with pytest.raises(ReportError, match="missing"):
        report.read_run(run)


def test_run_without_a_cell_of_the_library_fails(run):
    assert report.CELLS == ("INV_X1", "BUF_X2", "MAJ3_X1", "GEN2_X1", "GEN3_X1", "AND4_X1")
    with pytest.raises(ReportError, match="report.json has no BUF_X2.area_um2"):
        report.render(*report.read_run(run), "commit 0000000")


def test_missing_figure_fails(run):
    log = run / "spec" / "dv" / "ss" / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines()
                           if not line.startswith("GEN2_X1_least_dv_mv")))
    with pytest.raises(ReportError, match="GEN2_X1_least_dv_mv"):
        report.render(*report.read_run(run), "commit 0000000", RUN_CELLS)


def test_missing_or_garbled_report_fails(run):
    path = run / "report.json"
    path.write_text(path.read_text()[:200])
    with pytest.raises(ReportError):
        report.read_run(run)
    path.unlink()
    with pytest.raises(ReportError, match="missing"):
        report.read_run(run)


def test_run_without_spec_fails(run):
    path = run / "report.json"
    data = json.loads(path.read_text())
    data["not_run"] = ["spec"]
    path.write_text(json.dumps(data))
    with pytest.raises(ReportError, match="spec"):
        report.read_run(run)


def test_unknown_kit_cell_fails():
    with pytest.raises(ReportError, match="nokit_inv_1"):
        report.kit_area("nokit_inv_1")


def test_macro_without_size_fails(tmp_path):
    path = tmp_path / "cut.lef"
    path.write_text("MACRO sky130_fd_sc_hd__inv_1\n  CLASS CORE ;\nEND sky130_fd_sc_hd__inv_1\n")
    with pytest.raises(ReportError, match="no SIZE"):
        report.kit_area("sky130_fd_sc_hd__inv_1", path)
