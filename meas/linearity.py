"""Code-density (histogram) test: DNL and INL in LSB of the inner codes 1..2^nbits-2.

ramp: uniform input over more than full scale; each inner code's width is its hits over the
mean hits of the inner codes. Its ends are the lowest and highest codes reached, each of which
must collect more hits than an inner code's mean (the ramp overdrives that end): a converter whose
offset correction clips gives up a few end codes (code_lo, code_hi), a range loss, not DNL.
sine: arcsine density. Transition levels from the cumulative histogram,
T[k] = C - A cos(pi CH[k-1] / S), with the amplitude A and offset C estimated from the counts
of the two end codes, so that T[1] and T[2^nbits-1] fall on their ideal places (IEEE Std
1241-2010, IEEE Standard for Terminology and Test Methods for Analog-to-Digital Converters,
the section on code transition levels by the histogram method with a sine-wave input).

Both give end-point figures: DNL[k] = W[k] - 1; INL[k] = the error of the upper transition of
code k, T[k+1], against the line through T[1] and T[2^nbits-1], which is the sum of DNL[1..k].
The end codes hold NaN in both arrays, as do codes beyond them. The record needs min_hits hits
a code on average over the inner codes; an inner code with no hits is missing (DNL -1).
"""

import numpy as np


def _histogram(codes, nbits):
    c = np.asarray(codes)
    if c.ndim != 1 or len(c) == 0:
        raise ValueError("codes must be one non-empty record")
    if not np.issubdtype(c.dtype, np.integer):
        if not np.all(np.isfinite(c)) or np.any(c != np.round(c)):
            raise ValueError("codes must be integers")
        c = c.astype(np.int64)
    top = (1 << nbits) - 1
    if c.min() < 0 or c.max() > top:
        raise ValueError(f"code outside 0..{top}: {c.min() if c.min() < 0 else c.max()}")
    return np.bincount(c, minlength=top + 1)


def _widths_ramp(h):
    inner = h[1:-1]
    return inner / inner.mean()


def _widths_sine(h, nbits):
    m = len(h)
    s = h.sum()
    ch = np.cumsum(h)[:-1]                       # CH[k-1] for transitions k = 1..m-1
    t_ = -np.cos(np.pi * ch / s)                 # T[k] = C + A t_[k]
    span = (m - 2) / (t_[-1] - t_[0])            # A: T[m-1] - T[1] = m - 2 LSB
    t = span * (t_ - t_[0])                      # T[k] - T[1], LSB
    w = np.diff(t)                               # widths of inner codes 1..m-2
    amp = span
    off = (1 - span * t_[0]) - m / 2             # C, LSB from mid-scale (T[1] ideal at 1 - m/2)
    return w, amp, off


def code_density(codes, kind, nbits=10, min_hits=32):
    """DNL and INL (LSB) by code density. kind is "ramp" or "sine"."""
    if kind not in ("ramp", "sine"):
        raise ValueError(f"kind {kind!r}: must be 'ramp' or 'sine'")
    h = _histogram(codes, nbits)
    m = len(h)
    if kind == "ramp":
        hit = np.flatnonzero(h)
        lo, hi = int(hit[0]), int(hit[-1])
        if hi - lo < 2:
            raise ValueError(f"codes {lo}..{hi} only: no inner code")
    else:
        lo, hi = 0, m - 1
        for end, name in ((lo, "lowest"), (hi, "highest")):
            if h[end] == 0:
                raise ValueError(f"no hits on the {name} code {end}: the sine does not "
                                 "overdrive full scale")
    inner = h[lo + 1:hi]
    mean = inner.mean()
    if mean < min_hits:
        raise ValueError(f"{mean:.1f} hits a code on average over codes {lo + 1}..{hi - 1}, "
                         f"fewer than {min_hits}: short record")
    if kind == "ramp":
        for end, name in ((lo, "lowest"), (hi, "highest")):
            if h[end] <= mean:
                raise ValueError(f"the {name} code reached, {end}, has {h[end]} hits, no more than "
                                 f"an inner code's mean ({mean:.1f}): the ramp does not overdrive "
                                 "that end")
    low = int(np.argmin(inner))
    out = {"kind": kind, "code_lo": lo, "code_hi": hi}
    if kind == "ramp":
        w = _widths_ramp(h[lo:hi + 1])
    else:
        w, amp, off = _widths_sine(h, nbits)
        out["amplitude_lsb"] = float(amp)
        out["offset_lsb"] = float(off)
    dnl = np.full(m, np.nan)
    inl = np.full(m, np.nan)
    dnl[lo + 1:hi] = w - 1
    inl[lo + 1:hi] = np.cumsum(w - 1)
    kd = lo + 1 + int(np.argmax(np.abs(dnl[lo + 1:hi])))
    ki = lo + 1 + int(np.argmax(np.abs(inl[lo + 1:hi])))
    out.update({
        "dnl": dnl,
        "inl": inl,
        "dnl_lsb": float(abs(dnl[kd])),
        "inl_lsb": float(abs(inl[ki])),
        "dnl_code": kd,
        "inl_code": ki,
        "dnl_worst": float(dnl[kd]),
        "inl_worst": float(inl[ki]),
        "hits_min": int(inner[low]),
        "hits_min_code": lo + 1 + low,
        "samples": int(h.sum()),
    })
    return out
