"""Code-density (histogram) test: DNL and INL in LSB of the inner codes 1..2^nbits-2.

ramp: uniform input over more than full scale; each inner code's width is its hits over the
mean hits of the inner codes.
sine: arcsine density. Transition levels from the cumulative histogram,
T[k] = C - A cos(pi CH[k-1] / S), with the amplitude A and offset C estimated from the counts
of the two end codes, so that T[1] and T[2^nbits-1] fall on their ideal places (IEEE Std
1241-2010, IEEE Standard for Terminology and Test Methods for Analog-to-Digital Converters,
the section on code transition levels by the histogram method with a sine-wave input).

Both give end-point figures: DNL[k] = W[k] - 1; INL[k] = the error of the upper transition of
code k, T[k+1], against the line through T[1] and T[2^nbits-1], which is the sum of DNL[1..k].
The end codes (0 and 2^nbits-1) hold NaN in both arrays. Every inner code needs min_hits hits.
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
    for end, name in ((0, "lowest"), (m - 1, "highest")):
        if h[end] == 0:
            raise ValueError(f"no hits on the {name} code {end}: the {kind} does not overdrive "
                             "full scale")
    inner = h[1:-1]
    low = int(np.argmin(inner))
    if inner[low] < min_hits:
        short = 1 + np.flatnonzero(inner < min_hits)
        raise ValueError(f"code {low + 1} has {inner[low]} hits, fewer than {min_hits} "
                         f"(missing code or short record; {len(short)} codes short: "
                         f"{', '.join(str(c) for c in short[:8])}{' ...' if len(short) > 8 else ''})")
    out = {"kind": kind}
    if kind == "ramp":
        w = _widths_ramp(h)
    else:
        w, amp, off = _widths_sine(h, nbits)
        out["amplitude_lsb"] = float(amp)
        out["offset_lsb"] = float(off)
    dnl = np.full(m, np.nan)
    inl = np.full(m, np.nan)
    dnl[1:-1] = w - 1
    inl[1:-1] = np.cumsum(w - 1)
    kd = 1 + int(np.argmax(np.abs(dnl[1:-1])))
    ki = 1 + int(np.argmax(np.abs(inl[1:-1])))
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
        "hits_min_code": low + 1,
        "samples": int(h.sum()),
    })
    return out
