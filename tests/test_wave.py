"""meas.wave on synthetic waveforms with known crossings, counts and averages."""

import numpy as np
import pytest

from meas.wave import count_rises, crossings, first_crossing, level_at, window_average


def square(period=1.0, n=4, high=1.0, points=400):
    """A square wave with straight 0.01-period edges, rising at (k + 0.25) period."""
    t = np.linspace(0, n * period, n * points + 1)
    ph = (t / period) % 1
    v = np.clip((ph - 0.25) / 0.01, 0, 1) * np.clip((0.76 - ph) / 0.01, 0, 1) * high
    return t, v


def test_crossings_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(t, v, 0.25) == pytest.approx([0.25])
    assert crossings(t, v, 0.25, rising=False) == pytest.approx([2.75])
    assert first_crossing(t, v, 0.5, after=0.6, rising=False) == pytest.approx(2.5)


def test_square_counts_and_edges():
    t, v = square()
    rises = crossings(t, v, 0.5)
    assert len(rises) == 4
    assert rises == pytest.approx(np.arange(4) + 0.255, abs=1e-9)
    falls = crossings(t, v, 0.5, rising=False)
    assert falls == pytest.approx(np.arange(4) + 0.755, abs=1e-9)
    assert count_rises(t, v, 0.5, 0.0, 4.0) == 4
    assert count_rises(t, v, 0.5, 0.5, 2.5) == 2      # rises at 1.255 and 2.255 only


def test_glitch_between_points_of_interest_counted():
    t, v = square()
    v = v.copy()
    k = np.searchsorted(t, 1.0)
    v[k] = 1.0                                         # one point high in the low half
    assert count_rises(t, v, 0.5, 0.0, 4.0) == 5


def test_no_crossing_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError, match="no rising crossing"):
        first_crossing(t, np.zeros(11), 0.5, name="trk")


def test_window_average_known():
    t = np.linspace(0, 2, 2001)
    assert window_average(t, 3 * np.ones_like(t), 0.1, 1.9) == pytest.approx(3)
    # a ramp: average over [a, b] is the value at the middle
    assert window_average(t, t, 0.3, 1.7) == pytest.approx(1.0)
    # a window between points is interpolated at its ends
    assert window_average(t, t ** 2, 0.3333, 0.6667) == pytest.approx(
        (0.6667 ** 3 - 0.3333 ** 3) / 3 / 0.3334, rel=1e-5)
    # a factor of 2 shows
    t2, v2 = square(high=2.0)
    _, v1 = square(high=1.0)
    assert window_average(t2, v2, 0, 4) == pytest.approx(2 * window_average(t2, v1, 0, 4))
    assert window_average(t2, v1, 0, 4) == pytest.approx(0.5, abs=1e-6)


def test_level_at():
    t = np.array([0.0, 1.0, 2.0])
    assert level_at(t, np.array([0.0, 2.0, 0.0]), [0.5, 1.5]) == pytest.approx([1.0, 1.0])
    with pytest.raises(ValueError, match="outside"):
        level_at(t, np.zeros(3), [2.5])


@pytest.mark.parametrize("t, v, what", [
    ([0.0, 1.0, 1.0], [0, 1, 2], "does not increase"),
    ([0.0, 1.0, 2.0], [0, np.nan, 2], "not finite"),
    ([0.0, 1.0, 2.0], [0, 1], "values against"),
    ([0.0], [0], "fewer than two"),
])
def test_garbled_waveforms_fail(t, v, what):
    with pytest.raises(ValueError, match=what):
        crossings(np.array(t), np.array(v, dtype=float), 0.5)
    with pytest.raises(ValueError, match=what):
        window_average(np.array(t), np.array(v, dtype=float), 0.1, 0.9)


def test_window_outside_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError, match="window"):
        window_average(t, t, 0.5, 1.5)
    with pytest.raises(ValueError, match="not over"):
        count_rises(t, t, 0.5, 0.0, 1.5)
