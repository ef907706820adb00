"""Agreement of two code records: the largest code difference."""

import numpy as np


def _codes(a, name):
    a = np.asarray(a)
    if a.ndim != 1:
        raise ValueError(f"{name}: one record expected, got shape {a.shape}")
    if not np.issubdtype(a.dtype, np.integer):
        if a.dtype.kind != "f" or not np.all(np.isfinite(a)) or np.any(a != np.round(a)):
            raise ValueError(f"{name}: codes must be integers")
    return a.astype(np.int64)


def largest_difference(a, b):
    """max |a - b| over two equal-length code records, as an int."""
    a, b = _codes(a, "a"), _codes(b, "b")
    if len(a) != len(b):
        raise ValueError(f"{len(a)} codes against {len(b)}")
    if len(a) == 0:
        raise ValueError("no codes")
    return int(np.abs(a - b).max())
