"""meas.segments: the deck of a segment, its parameters, the log's verdict, and the run in segments
with restarts against a stand-in simulator (tests/fake_ngspice.py) whose answers are known."""

import sys

import numpy as np
import pytest

from conftest import ROOT
from meas.segments import (SegmentError, classify, data_rows, deck_params, fill_segment,
                           read_ic, run_segments, spice_value, undefined_subckts, write_ic)

FAKE = (sys.executable, str(ROOT / "tests" / "fake_ngspice.py"), "-b")
TEMPLATE = """title line
.include $ROOT/x.spice
.param tseg = 0   $ segment start
.param tclk = {1/1.3e6}   $ period
.param n0 = {ceil(1.5u/tclk - 0.5) + 3}
V1 a 0 PWL({0 - tseg} 0 {1u - tseg} 1)
.end
"""


def test_spice_values():
    assert spice_value("2n", {}) == pytest.approx(2e-9)
    assert spice_value("{1/1.3e6}", {}) == pytest.approx(7.6923e-7, rel=1e-4)
    assert spice_value("1.5u", {}) == pytest.approx(1.5e-6)
    assert spice_value("10meg", {}) == pytest.approx(1e7)
    assert spice_value("3m", {}) == pytest.approx(3e-3)
    assert spice_value("{ceil(x/2) + 1}", {"x": 3.0}) == 3
    for bad in ("{__import__('os')}", "{x; y}", "{open('f')}"):
        with pytest.raises(SegmentError):
            spice_value(bad, {"x": 1.0})


def test_deck_params_in_order():
    p = deck_params(TEMPLATE, {"vdd": 1.2})
    assert p["tclk"] == pytest.approx(1 / 1.3e6)
    assert p["n0"] == 5 and p["tseg"] == 0 and p["vdd"] == 1.2


def test_fill_segment():
    deck = fill_segment(TEMPLATE, "/h.spice", "/n.spice", "/root", 1e-6, 3e-6,
                        {"a": 0.5, "xadc.b": 1.0}, ["v(a)", "i(vvdd)"], "reltol=1e-3")
    lines = deck.splitlines()
    assert lines[:3] == ["title line", ".include /h.spice", ".include /n.spice"]
    assert ".include /root/x.spice" in lines
    assert lines.count(".param tseg = 1e-06   $ this segment's start") == 1
    assert ".ic v(a)=0.5 v(xadc.b)=1" in lines
    assert ".save v(a) i(vvdd)" in lines and ".options reltol=1e-3" in lines
    assert lines[-2:] == [".tran 5e-09 2e-06 0 2e-08", ".end"]
    for bad in (TEMPLATE.replace(".end", ".tran 1n 1u\n.end"),
                TEMPLATE.replace(".param tseg = 0   $ segment start\n", ""),
                TEMPLATE.replace(".end\n", "")):
        with pytest.raises(SegmentError):
            fill_segment(bad, "h", "n", "/r", 0, 1e-6)
    with pytest.raises(SegmentError, match="empty"):
        fill_segment(TEMPLATE, "h", "n", "/r", 2e-6, 1e-6)


STOP_LOG = """Circuit: power
binary raw file "seg001.raw"
Warning: singular matrix:  check node xadc.x
doAnalyses: TRAN:  Timestep too small; time = 2.5e-06, timestep = 2.5e-20: trouble with node "vref"
run simulation(s) aborted
No. of Data Rows : 714
"""


def test_classify():
    assert classify(STOP_LOG) == ([STOP_LOG.splitlines()[3]], [])
    assert data_rows(STOP_LOG) == 714
    stops, errors = classify("Error: unknown subckt: x1 a b foo\nNo. of Data Rows : 3\n")
    assert not stops and errors
    stops, errors = classify("run simulation(s) aborted\n")
    assert not stops and errors == ["run simulation(s) aborted"]
    assert data_rows("nothing\n") is None
    stops, errors = classify("Warning : IC on non-existent node - xadc.q, ignored\n")
    assert errors and not stops
    assert classify("vdd_uw = 1.0\nerror = 3\n") == ([], [])


def test_undefined_subckts(tmp_path):
    lib = tmp_path / "kit.lib"
    lib.write_text(".lib typ\n.subckt nmos d g s b\n.ends\n.endl\n.lib other\n"
                   ".subckt pmos d g s b\n.ends\n.endl\n")
    files = [("deck", f".lib {lib} typ\nX1 a b c d nmos w=1u\nX2 a b inv_1\n"
                      "X3 a b\n+ c d pmos\n", tmp_path),
             ("net", ".subckt inv_1 y a\nX1 y a 0 0 nmos\n.ends\n", tmp_path)]
    missing = undefined_subckts(files, tmp_path, {"deck", "net"})
    assert missing == [("deck", "X3", "pmos")]          # pmos is in a section not called
    files[0] = ("deck", files[0][1] + ".include missing.spice\n", tmp_path)
    with pytest.raises(SegmentError, match="does not exist"):
        undefined_subckts(files, tmp_path, {"deck"})


def make(tseg, tend, ic, saves):
    return fill_segment(TEMPLATE, "h", "n", "/r", tseg, tend, ic, saves)


def run(tmp_path, monkeypatch, mode="", stops="", cuts=(10e-9, 20e-9), **kw):
    monkeypatch.setenv("FAKE_MODE", mode)
    monkeypatch.setenv("FAKE_STOP", stops)
    kw.setdefault("report", lambda s: None)
    return run_segments(make, tmp_path, 0.0, 30e-9, list(cuts), ["v(a)", "v(b)", "i(vvdd)"],
                        simulator=FAKE, **kw)


def test_segments_carry_the_state(tmp_path, monkeypatch):
    r = run(tmp_path, monkeypatch)
    assert [x[1] for x in r.runs] == pytest.approx([0, 10e-9, 20e-9])
    assert r.restarts == []
    assert r.time[0] == 0 and r.time[-1] == pytest.approx(30e-9)
    assert len(r.time) == 31                       # each join's t = 0 dropped
    assert r.data["v(a)"] == pytest.approx(r.time * 1e6)    # sources shifted by tseg
    assert r.data["v(b)"] == pytest.approx(r.time * 1e6)    # .ic carried
    deck2 = (tmp_path / "seg001.sp").read_text()
    assert "v(x1.m1#gp)" not in deck2 and ".ic v(a)=" in deck2 and ".save v(a)" in deck2
    assert not list(tmp_path.glob("*.raw"))         # raw files read and deleted
    assert set(r.final) == {"a", "b"} and r.final["b"] == pytest.approx(30e-3)


def test_restart_from_the_last_accepted_point(tmp_path, monkeypatch):
    lines = []
    r = run(tmp_path, monkeypatch, stops="15.5e-9", report=lines.append)
    assert len(r.restarts) == 1
    assert r.restarts[0].time == pytest.approx(15e-9)
    assert "Timestep too small" in r.restarts[0].message and r.restarts[0].node == "a"
    # the report names the node but not ngspice's words, which read as a failed run
    assert len(lines) == 1 and "node a" in lines[0] and "imestep" not in lines[0]
    assert [x[1] for x in r.runs] == pytest.approx([0, 10e-9, 15e-9, 20e-9])
    assert r.data["v(b)"] == pytest.approx(r.time * 1e6)
    assert np.all(np.diff(r.time) > 0)


def test_restart_cap(tmp_path, monkeypatch):
    with pytest.raises(SegmentError, match="more than 3 restarts"):
        run(tmp_path, monkeypatch, mode="always", max_restarts=3)
    r = run(tmp_path / "b", monkeypatch, stops="5.5e-9,25.5e-9", max_restarts=2)
    assert len(r.restarts) == 2


@pytest.mark.parametrize("mode, what", [
    ("stuck", "no point accepted"),
    ("error", "ngspice error"),
    ("silent", "no convergence message"),
    ("torn", "torn"),
    ("rows", "the log says 12 accepted"),
])
def test_failures(tmp_path, monkeypatch, mode, what):
    with pytest.raises(SegmentError, match=what):
        run(tmp_path, monkeypatch, mode=mode)


def test_missing_measure_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "")
    with pytest.raises(SegmentError, match="no v.c."):
        run_segments(make, tmp_path, 0.0, 30e-9, [], ["v(a)", "v(c)"], simulator=FAKE,
                     report=lambda s: None)


def test_ic_file(tmp_path):
    p = tmp_path / "ic.txt"
    write_ic(p, {"xadc.a": 0.25, "b": 1.2}, 6.3e-6)
    assert read_ic(p) == (6.3e-6, {"xadc.a": 0.25, "b": 1.2})
    p.write_text("* node voltages at 1e-6 s\na 0.1\nb nan\n")
    with pytest.raises(SegmentError, match="not finite"):
        read_ic(p)
    p.write_text("a 0.1\n")
    with pytest.raises(SegmentError, match="header"):
        read_ic(p)
