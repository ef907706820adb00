"""meas.logic_check on synthetic logic waveforms built edge by edge from the conversion timing.

The waveforms here are written as intervals from the timing's own words (edges, delays), not
from the check's expected table: a right sequence passes, and a flipped bit, a swapped edge or
a glitch between two check times is caught. The logic as it was before R6-1 and R6-2 (D at c12's
rising edge, no bit-5 flip) differs only at those two points.
"""

import numpy as np
import pytest

from meas.logic_check import (CONTROLS, OUTPUTS, Timing, calibration, check_logic,
                              sampling_timing)

T = 1 / 1.3e6
VDD = 1.2
NC0, NFIRST = 5, 2
NLAST = NC0 + 26 + 12            # the measured conversion's c12, as the power bench
DL = 1e-9                        # output delay after a clock edge
RISE = 0.2e-9                    # output edge
TIMING = Timing(tper=T, nc0=NC0, nfirst=NFIRST, nlast=NLAST, vth=VDD / 2)


def r(n):
    return (n + 0.5) * T


def f(n):
    return (n + 1) * T


def clip(x, lo, hi):
    return max(lo, min(hi, x))


def build(codes, new=True, tend=None, ties=()):
    """{'time', outputs, latch, clk, rst_sync} for conversions with these codes.

    new: the logic after R6-1 and R6-2; else D at c12's rising edge and no bit-5 flip.
    ties: (m, j) decisions where both latch outputs are high (both comparator outputs fell).
    """
    tend = tend or f(NLAST + 1)
    iv = {name: [] for name in OUTPUTS}          # high intervals
    latch = []                                   # (time, decision) from then on
    a = codes[0]
    flip = new and (a >> 5) in (0, 31)
    af = a ^ 32 if flip else a
    if new:
        ofs = clip(codes[1] - (af | 1), -16, 15)
        dval = [af] + [clip(c - ofs, 0, 1023) for c in codes[1:]]
    else:
        ofs = clip(codes[1] - (a | 1), -16, 15)
        dval = [a] + [clip(c - ofs, 0, 1023) for c in codes[1:]]
    d_changes = []                               # (time, value of D)
    for m, code in enumerate(codes):
        e0 = NC0 + 13 * m
        if m != 1:
            iv["trk"].append((r(e0) + DL, f(e0 + 1) + DL))
        for j in range(2, 12):
            iv["cmp_clk"].append((r(e0 + j) + DL, f(e0 + j) + DL))
        if m == 0:   # from c11's falling edge in the reworked logic, from c12 before it
            iv["eq"].append(((f(e0 + 11) if new else r(e0 + 12)) + DL, r(e0 + 13) + DL))
        if m >= 2:
            iv["eoc"].append((r(e0 + 12) + DL, r(e0 + 13) + DL))
        for j in range(10):
            latch.append((r(e0 + j + 2) + 50e-9, (code >> (9 - j)) & 1, (m, j) in ties))
        # plates: cleared at the next c0 (at its falling edge when that is CAL_B's)
        clear = f(e0 + 13) + DL if m == 0 else r(e0 + 13) + DL
        for k in range(9):
            on = f(e0 + 10 - k) + DL
            b = (code >> (k + 1)) & 1
            if m == 0 and flip and k == 4:
                swap = f(e0 + 11) + DL
                iv["dp4" if b else "dn4"].append((on, swap))
                iv["dn4" if b else "dp4"].append((swap, clear))
            else:
                iv[f"dp{k}" if b else f"dn{k}"].append((on, clear))
        d_changes.append((f(e0 + 11) + DL if new else r(e0 + 12) + DL, dval[m]))
    for k in range(10):
        level, start = 0, 0.0
        for t, v in d_changes:
            bit = (v >> k) & 1
            if bit and not level:
                start = t
            if level and not bit:
                iv[f"d{k}"].append((start, t))
            level = bit
        if level:
            iv[f"d{k}"].append((start, tend + T))
    # time grid: every 5 ns, and each edge's two corners
    edges = [x for name in OUTPUTS for a_, b_ in iv[name] for x in (a_, b_)]
    edges += [x for x, _, _ in latch]
    edges += [r(NC0 - 3) + 0.2e-9] + [x for k in range(int(tend / T) + 1) for x in (r(k), f(k))]
    t = np.union1d(np.arange(0, tend, 5e-9),
                   np.concatenate([[x - RISE / 2, x + RISE / 2] for x in edges]))
    t = t[(t >= 0) & (t <= tend)]

    def wave(intervals):
        v = np.zeros_like(t)
        for a_, b_ in intervals:
            v = np.maximum(v, np.clip((t - a_) / RISE + 0.5, 0, 1)
                           * np.clip((b_ - t) / RISE + 0.5, 0, 1))
        return VDD * v

    w = {"time": t}
    for name in OUTPUTS:
        w[name] = wave(iv[name])
    p = np.zeros_like(t)
    n = np.full_like(t, VDD)
    for x, d, tie in latch:
        sel = t >= x
        p[sel] = VDD if (d or tie) else 0.0
        n[sel] = VDD if (not d or tie) else 0.0
    w["cmpp"], w["cmpn"] = p, n
    w["clk"] = wave([(r(k), f(k)) for k in range(int(tend / T) + 1)])
    w["rst_sync"] = wave([(r(NC0 - 3) + 0.2e-9, tend + T)])
    return w


CODES = [620, 627, 320]           # CAL_A, CAL_B (offset 627 - 621 = 6), RUN


def test_right_sequence_passes():
    res = check_logic(build(CODES), TIMING)
    assert res.codes == CODES
    assert not res.flipped and res.offset == 6
    assert res.dout == [620, 621, 314]
    assert res.mismatches == []
    assert res.edge_errors == 0 and res.errors == 0
    assert res.checks == len(OUTPUTS) * 2 * (NLAST - NFIRST + 1)
    # intended edges: 2 trk, 30 cmp_clk, 1 eoc, 1 eq
    assert res.edges["trk"] == (2, 2) and res.edges["cmp_clk"] == (30, 30)
    assert res.edges["eoc"] == (1, 1) and res.edges["eq"] == (1, 1)


def test_flip_near_the_ends():
    for a, b in ((1000, 1000), (20, 25)):
        codes = [a, b, 700]
        flipped, ofs, dout = calibration(codes)
        assert flipped
        af = a ^ 32
        assert abs(af - 512) == abs(a - 512) - 32      # 32 LSB toward mid-scale
        assert ofs == clip(b - (af | 1), -16, 15)
        res = check_logic(build(codes), TIMING)
        assert res.flipped and res.errors == 0, res.mismatches
        assert res.dout[0] == af


def test_offset_held_and_code_clipped():
    assert calibration([600, 640, 5])[1:] == (15, [600, 625, 0])
    assert calibration([600, 560, 1020])[1:] == (-16, [600, 576, 1023])
    res = check_logic(build([600, 560, 1020]), TIMING)
    assert res.errors == 0 and res.dout[2] == 1023


def test_tie_reads_as_one():
    res = check_logic(build(CODES, ties={(2, 9)}), TIMING)
    # RUN's LSB read as 1 from a tie in the latch; the outputs were built from the code's 0
    assert res.codes[2] == CODES[2] | 1
    assert res.errors > 0


def test_flipped_output_bit_caught():
    w = build(CODES)
    k = np.searchsorted(w["time"], r(NC0 + 26 + 12) + 0.4 * T)
    w["d3"] = w["d3"].copy()
    w["d3"][k - 1:k + 2] = VDD - w["d3"][k - 1:k + 2]
    res = check_logic(w, TIMING)
    assert res.mismatches == [f"d3 after edge {NLAST}, 0.4 T: 0, expected 1"]   # 314 = 0b100111010


def test_swapped_plate_caught():
    # the RUN conversion's bit 6 decision driven onto DN instead of DP
    w = build(CODES)
    w["dp6"], w["dn6"] = w["dn6"].copy(), w["dp6"].copy()
    res = check_logic(w, TIMING)
    assert res.errors > 0
    assert any(m.startswith("dp6 after edge") for m in res.mismatches)
    assert any(m.startswith("dn6 after edge") for m in res.mismatches)


def test_late_edge_caught():
    # TRK falling one half period late (at c2's rising edge, not c1's falling)
    w = build(CODES)
    t = w["time"]
    e0 = NC0 + 26
    sel = (t > f(e0 + 1)) & (t < r(e0 + 2))
    w["trk"] = w["trk"].copy()
    w["trk"][sel] = VDD
    res = check_logic(w, TIMING)
    assert res.mismatches == [f"trk after edge {e0 + 1}, 0.9 T: 1, expected 0"]


def test_glitch_between_checks_caught():
    w = build(CODES)
    t = w["time"]
    # a 3 ns pulse on dn4 in RUN's c5, between the two checks of that cycle
    e = NC0 + 26 + 5
    sel = (t > r(e) + 0.6 * T) & (t < r(e) + 0.6 * T + 3e-9)
    assert sel.any()
    w["dn4"] = w["dn4"].copy()
    w["dn4"][sel] = VDD
    res = check_logic(w, TIMING)
    assert res.mismatches == []
    assert res.edges["dn4"][0] == res.edges["dn4"][1] + 1
    assert res.edge_errors == 1 and res.errors == 1


def test_previous_logic_differs_only_at_the_new_points():
    # no flip: D at c11's low-half check (it changed at c12 then), and EQ there in CAL_A (it
    # closed at c12 then)
    res = check_logic(build(CODES, new=False), TIMING)
    assert res.edge_errors == 0
    eqm = [m for m in res.mismatches if m.startswith("eq")]
    dm = [m for m in res.mismatches if not m.startswith("eq")]
    assert len(eqm) == 1 and f"edge {NC0 + 11}," in eqm[0] and "0.9 T" in eqm[0]
    assert dm and all(m.startswith("d") and not m.startswith("dp")
                      and not m.startswith("dn") for m in dm)
    c11 = {NC0 + 11, NC0 + 24, NC0 + 37}
    assert all(int(m.split("edge ")[1].split(",")[0]) in c11 and "0.9 T" in m for m in dm)
    # a flip: also bit 4's plates from CAL_A's c11 to CAL_B's c0, and D's values
    codes = [1000, 1003, 700]
    res = check_logic(build(codes, new=False), TIMING)
    plates = [m for m in res.mismatches if m.startswith(("dp", "dn"))]
    assert plates and all(m.startswith(("dp4", "dn4")) for m in plates)
    assert {int(m.split("edge ")[1].split(",")[0]) for m in plates} == {NC0 + 11, NC0 + 12,
                                                                        NC0 + 13}
    others = [m for m in res.mismatches if not m.startswith(("dp", "dn", "d"))]
    assert len(others) == 1 and others[0].startswith("eq") and f"edge {NC0 + 11}," in others[0]
    assert res.edge_errors == 1


def test_missing_or_garbled_input_fails():
    w = build(CODES)
    del w["eq"]
    with pytest.raises(ValueError, match="missing eq"):
        check_logic(w, TIMING)
    w = build(CODES)
    w["cmpn"] = w["cmpn"].copy()
    w["cmpn"][100] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        check_logic(w, TIMING)
    w = build(CODES)
    w["trk"] = w["trk"][:-1]
    with pytest.raises(ValueError, match="values against"):
        check_logic(w, TIMING)
    short = build(CODES, tend=r(NLAST))
    with pytest.raises(ValueError, match="waveforms run"):
        check_logic(short, TIMING)


def test_sampling_timing_known():
    w = build(CODES)
    st = sampling_timing(w, TIMING)
    # rst_sync at edge nc0 - 3 (+0.2 ns), trk at edge nc0 (+1 ns): three periods
    assert st["trk_wait_cycles"] == pytest.approx(3 + 0.8e-9 / T, rel=1e-6)
    assert st["trk_fall_ns"] == pytest.approx(1.0, abs=1e-3)
    assert st["cmp_first_ns"] == pytest.approx(T / 2 * 1e9, abs=1e-3)


def test_controls_are_all_counted():
    res = check_logic(build(CODES), TIMING)
    assert set(res.edges) == set(CONTROLS) and len(CONTROLS) == 22
