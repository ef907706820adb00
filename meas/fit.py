"""Small least-squares fits: trip point, odd polynomial, rate; piecewise-linear interpolation."""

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
