"""Waveforms on a simulator's own time points: crossings, levels at given times, window averages.

Every function takes the time vector and one waveform of the same length, both finite, time
strictly increasing; anything else raises ValueError.
"""

import numpy as np


def check_wave(t, v, name="waveform"):
    """t and v as float arrays, checked."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError(f"{name}: {v.shape} values against {t.shape} time points")
    if len(t) < 2:
        raise ValueError(f"{name}: fewer than two time points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"{name}: not finite")
    if not np.all(np.diff(t) > 0):
        raise ValueError(f"{name}: time does not increase")
    return t, v


def crossings(t, v, level, rising=True, name="waveform"):
    """Times where v crosses `level` upward (rising) or downward, linearly interpolated."""
    t, v = check_wave(t, v, name)
    up = v > level
    if rising:
        idx = np.nonzero(up[1:] & ~up[:-1])[0]
    else:
        idx = np.nonzero(~up[1:] & up[:-1])[0]
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (level - v0) / (v1 - v0) * (t[idx + 1] - t[idx])


def first_crossing(t, v, level, rising=True, after=None, name="waveform"):
    """The first crossing after `after` (or the first of all); ValueError when there is none."""
    c = crossings(t, v, level, rising, name)
    if after is not None:
        c = c[c > after]
    if not len(c):
        where = "" if after is None else f" after {after:.6g} s"
        raise ValueError(f"{name}: no {'rising' if rising else 'falling'} crossing of "
                         f"{level:g}{where}")
    return float(c[0])


def count_rises(t, v, level, t1, t2, name="waveform"):
    """Upward crossings of `level` between time points in [t1, t2], on the points as they are."""
    t, v = check_wave(t, v, name)
    if t[0] > t1 or t[-1] < t2:
        raise ValueError(f"{name}: runs {t[0]:.6g} to {t[-1]:.6g} s, not over "
                         f"{t1:.6g} to {t2:.6g} s")
    sel = (t >= t1) & (t <= t2)
    up = v[sel] > level
    return int(np.count_nonzero(up[1:] & ~up[:-1]))


def level_at(t, v, times, name="waveform"):
    """v linearly interpolated at `times`, each within the waveform's span."""
    t, v = check_wave(t, v, name)
    times = np.asarray(times, dtype=float)
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise ValueError(f"{name}: a time outside {t[0]:.6g} to {t[-1]:.6g} s")
    return np.interp(times, t, v)


def window_average(t, v, t1, t2, name="waveform"):
    """Average of v over [t1, t2], trapezoidal on the points, interpolated at both ends."""
    t, v = check_wave(t, v, name)
    if not t1 < t2:
        raise ValueError(f"{name}: empty window {t1:.6g} to {t2:.6g} s")
    if t1 < t[0] or t2 > t[-1]:
        raise ValueError(f"{name}: runs {t[0]:.6g} to {t[-1]:.6g} s, window "
                         f"{t1:.6g} to {t2:.6g} s")
    inner = (t > t1) & (t < t2)
    tt = np.concatenate(([t1], t[inner], [t2]))
    vv = np.concatenate(([np.interp(t1, t, v)], v[inner], [np.interp(t2, t, v)]))
    return float(np.sum((vv[1:] + vv[:-1]) * np.diff(tt)) / 2 / (t2 - t1))
