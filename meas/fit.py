"""Small least-squares fits: trip point, odd polynomial, rate, the sampler's lag; piecewise-linear interpolation."""

import numpy as np


def _points(x, y, least, what):
    x = np.asarray(x, dtype=float).ravel()
    y = np.asarray(y, dtype=float).ravel()
    if len(x) != len(y):
        raise ValueError(f"{what}: {len(x)} x values but {len(y)} y values")
    if len(x) < least:
        raise ValueError(f"{what}: {len(x)} points, at least {least} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{what}: a value that is not finite")
    if len(np.unique(x)) != len(x):
        raise ValueError(f"{what}: equal x values {np.sort(x).tolist()}")
    return x, y


def _line(x, y):
    """(intercept, slope) of the least-squares line, centred for conditioning."""
    xm, ym = x.mean(), y.mean()
    dx = x - xm
    slope = float(np.dot(dx, y - ym) / np.dot(dx, dx))
    return ym - slope * xm, slope


def trip_point(vids, outs):
    """Zero crossing of the least-squares line out = a + b vid (linearised comparator trip).

    `out` is the first stage's output difference at handover, linear in vid near the trip.
    ValueError on fewer than 2 points, equal vids, a zero slope, or a crossing more than 10 times
    the points' span outside them.
    """
    v, o = _points(vids, outs, 2, "trip_point")
    a, b = _line(v, o)
    if b == 0 or not np.isfinite(b):
        raise ValueError(f"trip_point: slope {b} through {list(zip(v.tolist(), o.tolist()))}")
    vt = -a / b
    span = v.max() - v.min()
    if vt < v.min() - 10 * span or vt > v.max() + 10 * span:
        raise ValueError(f"trip_point: crossing {vt:.6g} more than 10 x the span {span:.6g} "
                         f"outside {v.min():.6g}..{v.max():.6g}")
    return float(vt)


def odd_poly(x, y):
    """(off, g1, g3) of the least-squares y = off + g1 x + g3 x^3; at least 4 points."""
    x, y = _points(x, y, 4, "odd_poly")
    s = np.abs(x).max()
    u = x / s
    a = np.column_stack([np.ones_like(u), u, u**3])
    coef, _, rank, _ = np.linalg.lstsq(a, y, rcond=None)
    if rank < 3:
        raise ValueError(f"odd_poly: points {x.tolist()} do not fix three coefficients")
    return float(coef[0]), float(coef[1] / s), float(coef[2] / s**3)


def rate(t, v):
    """Slope of the least-squares line through (t, v)."""
    t, v = _points(t, v, 2, "rate")
    return _line(t, v)[1]


def pwl(x, xs, ys):
    """Piecewise-linear y at x over (xs, ys) in any order, clamped at the ends."""
    xs, ys = _points(xs, ys, 2, "pwl")
    x = np.asarray(x, dtype=float)
    if not np.all(np.isfinite(x)):
        raise ValueError(f"pwl: x {x} not finite")
    i = np.argsort(xs)
    y = np.interp(x, xs[i], ys[i])
    return float(y) if y.ndim == 0 else y



def sampler_lag(t, held, source, off, g1, g3, tau_max):
    """The sampler's lag from a tone's held samples against its known source, least squares.

    held = off + g1 w + g3 w^3 + c0 + c1 w - g1 (tau2 w^2 + tau11 w s) s, with w and s the source
    and its slope (V, V/s) at t - tau0: `source(times)` gives both. off, g1 and g3 are the static
    terms (from DC samples) and are held; tau0, the constant delay (s), and c0 and c1, the record's
    own offset and gain against the static terms, are fitted with tau2 (s/V^2) and tau11 (s^2/V^2).
    On a coherent record of one tone, tau2 takes the third harmonic's part in quadrature with a
    static cubic's on the record's own fundamental (held_hd3's lag_v), tau11 the part in phase with
    it beyond g3 (its cubic_v). Returns a dict of the five and rms, the residual's (V). At least 6
    points; ValueError where the slopes do not fix the five, the delay does not converge or comes
    out longer than tau_max (s; a tone turned over fits with half its period more), or the record's
    gain is not within 10 % of g1.
    """
    t, h = _points(t, held, 6, "sampler_lag")
    if not (np.isfinite(off) and np.isfinite(g1) and np.isfinite(g3)) or g1 == 0:
        raise ValueError(f"sampler_lag: static terms {off}, {g1}, {g3}")
    tau0 = 0.0
    for _ in range(20):
        v, s = (np.asarray(a, dtype=float).ravel() for a in source(t - tau0))
        if len(v) != len(t) or len(s) != len(t) or not np.all(np.isfinite(v) & np.isfinite(s)):
            raise ValueError("sampler_lag: the source gave no finite value for each time")
        r = h - (off + g1 * v + g3 * v**3)
        cols = np.column_stack([np.ones_like(v), v, -g1 * s, -g1 * v**2 * s, -g1 * v * s**2])
        scale = np.sqrt((cols**2).sum(axis=0))
        if not np.all(scale > 0):
            raise ValueError("sampler_lag: a column of zeros (no slope in the record)")
        coef, _, rank, sv = np.linalg.lstsq(cols / scale, r, rcond=None)
        if rank < 5 or sv[-1] < 1e-9 * sv[0]:
            raise ValueError("sampler_lag: the record does not fix c0, c1, tau0, tau2 and tau11")
        coef = coef / scale
        # the third column is what is left of the delay: move the instants by it and fit again
        tau0 += coef[2]
        if abs(coef[2]) <= 1e-9 * abs(tau0) + 1e-18:
            if not abs(tau0) <= tau_max:
                raise ValueError(f"sampler_lag: delay {tau0:.6g} s, longer than {tau_max:.6g} s")
            # a delay of half the tone's period also fits, with the record's gain turned over
            if not abs(coef[1]) < 0.1 * abs(g1):
                raise ValueError(f"sampler_lag: the record's gain differs from g1 = {g1:.6g} by "
                                 f"{coef[1]:.6g}: not the source's tone, or its slope's sign")
            res = r - cols @ coef
            return {"tau0": float(tau0), "c0": float(coef[0]), "c1": float(coef[1]),
                    "tau2": float(coef[3]), "tau11": float(coef[4]),
                    "rms": float(np.sqrt(np.mean(res**2)))}
    raise ValueError(f"sampler_lag: the delay did not converge (last {tau0:.6g} s)")
