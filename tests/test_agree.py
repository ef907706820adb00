"""largest_difference: the worst code difference, wherever it lies and whatever its sign."""

import numpy as np
import pytest

from meas import largest_difference

BASE = np.array([512, 100, 900, 1023, 0])


@pytest.mark.parametrize("delta", [
    [3, 0, 1, -1, 0],     # worst first, a above b
    [-3, 0, 1, -1, 0],    # worst first, a below b
    [0, 1, -1, 0, 3],     # worst last, a above b
    [0, 1, -1, 0, -3],    # worst last, a below b
])
def test_worst_in_both_orders_and_signs(delta):
    a = BASE + np.array(delta)
    assert largest_difference(a, BASE) == 3
    assert largest_difference(BASE, a) == 3
    assert isinstance(largest_difference(a, BASE), int)


def test_equal_records():
    assert largest_difference(BASE, BASE.copy()) == 0


def test_unequal_lengths():
    with pytest.raises(ValueError, match="5 codes against 4"):
        largest_difference(BASE, BASE[:4])


def test_empty():
    with pytest.raises(ValueError, match="no codes"):
        largest_difference([], [])


def test_not_codes():
    with pytest.raises(ValueError, match="integers"):
        largest_difference([1.5, 2.0], [1, 2])
