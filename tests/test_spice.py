"""read_figures and require on ngspice logs, good and garbled (tests/cases)."""

import pytest

from conftest import CASES
from meas import read_figures, require

NAMES = ["offset_mv", "shift_mv", "repeat_mv", "tdec_ns"]


@pytest.mark.parametrize("how", ["path", "str", "text"])
def test_good_log(how):
    p = CASES / "figures_ok.log"
    arg = {"path": p, "str": str(p), "text": p.read_text()}[how]
    figs = read_figures(arg)
    assert require(figs, NAMES) == {"offset_mv": -0.1234, "shift_mv": 0.061,
                                    "repeat_mv": 0.061, "tdec_ns": 35.32}


def test_meas_line_and_banner_are_no_figures():
    figs = read_figures(CASES / "figures_ok.log")
    assert "tdec" not in figs and "tdec" not in figs.garbled
    assert "TEMP" not in figs
    assert set(figs) == set(NAMES)


def test_garbled_figures_named():
    figs = read_figures(CASES / "figures_garbled.log")
    assert require(figs, ["tdec_ns"]) == {"tdec_ns": 35.32}
    with pytest.raises(ValueError) as e:
        require(figs, NAMES)
    msg = str(e.value)
    for name in ("offset_mv", "shift_mv", "repeat_mv"):
        assert f"{name} (garbled" in msg
    assert "tdec_ns" not in msg


def test_missing_figures_named_each():
    figs = read_figures(CASES / "figures_missing.log")
    with pytest.raises(ValueError, match=r"missing shift_mv, repeat_mv$"):
        require(figs, NAMES)


def test_two_values_fail():
    with pytest.raises(ValueError, match=r"figures_conflict.log:3: offset_mv"):
        read_figures(CASES / "figures_conflict.log")


def test_garbled_beside_a_value_fails():
    with pytest.raises(ValueError, match="garbled"):
        read_figures("a1 = 1.0e-03\na1 = nan\n")


@pytest.mark.parametrize("line", ["a1 = nan", "a1 = inf", "a1 = 1.0e-03 V", "a1 = 1.2.3",
                                  "a1 = ", "a1 = 1.0e-03 2.0e-03", "a1 = 1m"])
def test_values_that_are_no_number(line):
    figs = read_figures(f"Circuit: x\n{line}\n")
    assert "a1" not in figs
    with pytest.raises(ValueError, match="a1 .garbled"):
        require(figs, ["a1"])


def test_empty_and_missing_logs():
    with pytest.raises(ValueError, match="empty"):
        read_figures(CASES / "codes_empty.txt")
    with pytest.raises(ValueError, match="no_such.log"):
        read_figures(CASES / "no_such.log")
    with pytest.raises(ValueError, match="empty"):
        read_figures("\n\n")


@pytest.mark.parametrize("text, value", [("3", 3.0), (".5", 0.5), ("-1e+01", -10.0),
                                         ("+2.5E-3", 2.5e-3), ("4.", 4.0)])
def test_number_forms(text, value):
    assert read_figures(f"x_1 = {text}\n")["x_1"] == value
