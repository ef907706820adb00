"""meas.rawfile on binary raw files written here in ngspice's layout: whole, stopped, garbled."""

import numpy as np
import pytest

from meas.rawfile import read_raw

NAMES = ["time", "v(a)", "v(xadc.b)", "i(vvdd)"]
KINDS = ["time", "voltage", "voltage", "current"]


def write_raw(path, data, names=NAMES, kinds=KINDS, points=None, flags="real", tail=b""):
    """A raw file as `ngspice -b -r` writes it; points: the header's count (default: all)."""
    data = np.asarray(data, dtype="<f8")
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
            f"No. Variables: {len(names)}",
            f"No. Points: {len(data) if points is None else points}     ", "Variables:"]
    head += [f"\t{k}\t{n}\t{t}" for k, (n, t) in enumerate(zip(names, kinds))]
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data.tobytes() + tail)
    return path


def table(n=5):
    t = np.arange(n) * 1e-9
    return np.column_stack([t, 0.1 * np.arange(n), 1.2 - 0.1 * np.arange(n), -1e-6 * np.ones(n)])


def test_whole_file(tmp_path):
    raw = read_raw(write_raw(tmp_path / "a.raw", table()))
    assert len(raw) == 5 and raw.names == ["time", "v(a)", "v(xadc.b)", "i(vvdd)"]
    assert raw.kinds[1] == "voltage"
    assert raw.time == pytest.approx(np.arange(5) * 1e-9)
    assert raw.vector("V(XADC.B)") == pytest.approx(1.2 - 0.1 * np.arange(5))
    last = raw.last()
    assert last["v(a)"] == pytest.approx(0.4) and last["i(vvdd)"] == pytest.approx(-1e-6)
    with pytest.raises(ValueError, match="no variable v.c."):
        raw.vector("v(c)")


def test_stopped_run_keeps_every_point(tmp_path):
    # a run that stopped: the header's count was not rewritten; every whole point is read
    raw = read_raw(write_raw(tmp_path / "s.raw", table(7), points=0))
    assert len(raw) == 7 and raw.header_points == 0
    assert raw.last()["v(a)"] == pytest.approx(0.6)


@pytest.mark.parametrize("how, what", [
    ("torn", "torn last point"),
    ("more", "header says 9 points"),
    ("complex", "only real"),
    ("nan", "not finite"),
    ("time", "does not increase"),
    ("second", "more than one plot"),
    ("ascii", "ASCII"),
    ("empty", "no 'Binary:'"),
    ("count", "header says 5"),
    ("first", "not time"),
])
def test_garbled_files_fail(tmp_path, how, what):
    p = tmp_path / "g.raw"
    d = table()
    if how == "torn":
        write_raw(p, d, tail=b"\0" * 12)
    elif how == "more":
        write_raw(p, d, points=9)
    elif how == "complex":
        write_raw(p, d, flags="complex")
    elif how == "nan":
        d[3, 2] = np.nan
        write_raw(p, d)
    elif how == "time":
        d[3, 0] = d[2, 0]
        write_raw(p, d)
    elif how == "second":
        write_raw(p, d, tail=b"Title: x\nPlotname: Operating Point\n" + b"\0" * 27)
    elif how == "ascii":
        p.write_text("Title: x\nPlotname: y\nFlags: real\nNo. Variables: 1\nNo. Points: 1\n"
                     "Variables:\n\t0\ttime\ttime\nValues:\n0\t0.0\n")
    elif how == "empty":
        p.write_bytes(b"")
    elif how == "count":
        p.write_bytes(write_raw(p, d).read_bytes().replace(b"No. Variables: 4",
                                                           b"No. Variables: 5"))
    elif how == "first":
        write_raw(p, d, names=["v(a)", "time", "v(b)", "i(v)"])
    with pytest.raises(ValueError, match=what):
        read_raw(p)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_raw(tmp_path / "none.raw")
