"""Codes file of the model: one decimal integer 0..2^nbits-1 a line, nothing else."""

import os
import re

import numpy as np

_INT = re.compile(r"[+-]?[0-9]+")


def read_codes(path, n=None, nbits=10):
    """Codes of `path` as an int array; ValueError naming the file and line on anything else."""
    path = os.fspath(path)
    try:
        with open(path, encoding="ascii", errors="strict") as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise ValueError(f"{path}: cannot read codes ({e})") from None
    lines = text.splitlines()
    if not lines:
        raise ValueError(f"{path}: empty, no codes")
    top = (1 << nbits) - 1
    codes = np.empty(len(lines), dtype=np.int64)
    for i, line in enumerate(lines):
        s = line.strip()
        if not _INT.fullmatch(s):
            raise ValueError(f"{path}:{i + 1}: not one integer: {line!r}")
        c = int(s)
        if not 0 <= c <= top:
            raise ValueError(f"{path}:{i + 1}: code {c} outside 0..{top}")
        codes[i] = c
    if n is not None and len(codes) != n:
        raise ValueError(f"{path}: {len(codes)} codes, {n} expected")
    return codes
