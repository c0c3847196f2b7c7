import pytest

from merta import spice
from merta.spice import SpiceError


def test_a_failed_run_shows_the_error_lines_of_ngspice():
    stderr = ("Error: Could not find include file /nokit/models.spice\n    While reading deck.sp\n\n"
              "ERROR: fatal error in ngspice, exit(1)\n")
    with pytest.raises(SpiceError) as caught:
        spice.check_output("", stderr, 1, "deck.sp")
    assert str(caught.value).splitlines() == ["ngspice exited with 1 on deck.sp",
                                              "  Error: Could not find include file /nokit/models.spice",
                                              "  ERROR: fatal error in ngspice, exit(1)"]


def test_a_failed_run_with_no_error_line_shows_the_end_of_stderr():
    stderr = "".join(f"line {index}\n" for index in range(20))
    with pytest.raises(SpiceError) as caught:
        spice.check_output("", stderr, 139, "deck.sp")
    lines = str(caught.value).splitlines()
    assert lines[0] == "ngspice exited with 139 on deck.sp"
    assert lines[1:] == [f"  line {index}" for index in range(20 - spice.FAULT_LINES, 20)]


def test_every_error_line_of_a_run_that_exits_0_is_shown():
    stdout = f"{spice.COMPATIBILITY}\nError: no such vector q\nwarning: singular matrix\n{spice.END_MARK} = 1\n"
    with pytest.raises(SpiceError) as caught:
        spice.check_output(stdout, "", 0, "deck.sp")
    assert str(caught.value).splitlines() == ["ngspice on deck.sp:", "  Error: no such vector q",
                                              "  warning: singular matrix"]


def test_a_missing_model_library_names_the_library(tmp_path, monkeypatch):
    missing = tmp_path / "nokit.lib.spice"
    monkeypatch.setattr(spice, "MODEL_LIBRARY", missing)
    deck = "\n".join(["* missing models", *spice.Corner("tt", "tt", 25).lines(), "V1 a 0 1", "R1 a 0 1k",
                      *spice.control(["op"]), ".end", ""])
    with pytest.raises(SpiceError) as caught:
        spice.run(deck, tmp_path, "missing")
    assert f"Could not find library file {missing}" in str(caught.value)
