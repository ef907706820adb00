"""trip_point, odd_poly, rate, pwl on points with known answers."""

import numpy as np
import pytest

from meas import odd_poly, pwl, rate, trip_point


@pytest.mark.parametrize("vt", [+0.37e-3, -0.52e-3])
@pytest.mark.parametrize("gain", [12.0, -7.5])
def test_trip_point_known_offset_either_sign(vt, gain):
    vids = [-1e-3, 0.0, 1e-3]
    outs = [gain * (v - vt) for v in vids]
    assert trip_point(vids, outs) == pytest.approx(vt, abs=1e-12)
    assert trip_point(vids[:2], outs[:2]) == pytest.approx(vt, abs=1e-12)


def test_trip_point_is_least_squares_not_end_points():
    # mean vid 0, mean out -1/30, slope (1.1 + 0.9) / 2 = 1: crossing +1/30
    # (the line through the two end points would cross at +0.1)
    assert trip_point([-1.0, 0.0, 1.0], [-1.1, 0.1, 0.9]) == pytest.approx(1 / 30, abs=1e-12)


def test_trip_point_unsorted_points():
    assert trip_point([1e-3, -1e-3, 0.0], [2.0, -2.0, 0.0]) == pytest.approx(0.0, abs=1e-15)


def test_trip_point_extrapolated_within_ten_spans():
    assert trip_point([0.0, 1e-3], [1.0, 2.0]) == pytest.approx(-1e-3)


@pytest.mark.parametrize("vids, outs, what", [
    ([0.0], [1.0], "at least 2"),
    ([], [], "at least 2"),
    ([1e-3, 1e-3], [1.0, 2.0], "equal x"),
    ([1e-3, 1e-3, 2e-3], [1.0, 2.0, 3.0], "equal x"),
    ([0.0, 1e-3], [1.0, 1.0], "slope"),
    ([0.0, 1e-3], [1.0, 1.0001], "more than 10 x the span"),
    ([0.0, 1e-3], [-1.0, -1.0001], "more than 10 x the span"),
    ([0.0, 1e-3], [1.0, float("nan")], "not finite"),
    ([0.0, 1e-3, 2e-3], [1.0, 2.0], "2 y values"),
])
def test_trip_point_fails(vids, outs, what):
    with pytest.raises(ValueError, match=what):
        trip_point(vids, outs)


@pytest.mark.parametrize("off, g1, g3", [(2e-3, 0.98, -0.015), (-1e-3, 1.02, 0.03)])
def test_odd_poly_known_coefficients(off, g1, g3):
    x = np.linspace(-1.0, 1.0, 9)
    y = off + g1 * x + g3 * x**3
    assert odd_poly(x, y) == pytest.approx((off, g1, g3), abs=1e-12)


def test_odd_poly_small_inputs_and_even_term_ignored():
    x = np.array([-0.9, -0.5, -0.1, 0.2, 0.6, 0.95])
    y = 0.01 + 0.97 * x - 0.02 * x**3 + 0.0 * x**2
    assert odd_poly(x * 1e-3, y) == pytest.approx((0.01, 970.0, -0.02e9), rel=1e-9)


@pytest.mark.parametrize("x", [[0.1, 0.2, 0.3], [0.1, 0.1, 0.2, 0.3]])
def test_odd_poly_fails(x):
    with pytest.raises(ValueError):
        odd_poly(x, np.ones(len(x)))


@pytest.mark.parametrize("slope", [2.5e6, -4e3])
def test_rate(slope):
    t = np.array([3e-9, 1e-9, 2e-9, 4e-9])
    assert rate(t, 0.3 + slope * t) == pytest.approx(slope, rel=1e-9)


def test_rate_least_squares():
    assert rate([0.0, 1.0, 2.0], [0.0, 2.0, 1.0]) == pytest.approx(0.5)


def test_rate_fails():
    with pytest.raises(ValueError):
        rate([1.0], [2.0])
    with pytest.raises(ValueError):
        rate([1.0, 1.0], [2.0, 3.0])


XS = [0.5, 0.003, 0.25, 0.1, 0.03]              # common modes as a model lists them, unsorted
YS = [0.30, 0.45, 0.33, 0.38, 0.42]


@pytest.mark.parametrize("x, y", [
    (0.175, (0.38 + 0.33) / 2),                 # between 0.1 and 0.25
    (0.0165, (0.45 + 0.42) / 2),                # between 0.003 and 0.03
    (0.25, 0.33),                               # on a point
    (0.0, 0.45), (-1.0, 0.45),                  # clamped below
    (0.6, 0.30), (5.0, 0.30),                   # clamped above
])
def test_pwl_unsorted(x, y):
    assert pwl(x, XS, YS) == pytest.approx(y, abs=1e-12)


def test_pwl_array_and_failures():
    assert np.allclose(pwl(np.array([0.25, 0.5]), XS, YS), [0.33, 0.30])
    with pytest.raises(ValueError, match="equal x"):
        pwl(0.1, [0.1, 0.1, 0.2], [1, 2, 3])
    with pytest.raises(ValueError, match="at least 2"):
        pwl(0.1, [0.1], [1])
    with pytest.raises(ValueError, match="not finite"):
        pwl(float("nan"), XS, YS)
