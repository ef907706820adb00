"""read_codes: the model's codes files, good and garbled (tests/cases)."""

import numpy as np
import pytest

from conftest import CASES
from meas import read_codes


def test_good_file():
    c = read_codes(CASES / "codes_ok_15.txt", n=15)
    assert c.dtype.kind == "i"
    assert c.tolist() == [0, 1, 511, 512, 1023, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16]


def test_sine_case_reads_in_full():
    c = read_codes(str(CASES / "sine_4096.txt"), n=4096)
    assert len(c) == 4096 and c.min() >= 0 and c.max() <= 1023


def test_missing_file():
    with pytest.raises(ValueError, match="no_such_codes.txt"):
        read_codes(CASES / "no_such_codes.txt")


def test_empty_file():
    with pytest.raises(ValueError, match=r"codes_empty.txt: empty"):
        read_codes(CASES / "codes_empty.txt")


def test_not_an_integer_names_file_and_line():
    with pytest.raises(ValueError, match=r"codes_not_integer.txt:3: not one integer"):
        read_codes(CASES / "codes_not_integer.txt")


def test_code_1024():
    with pytest.raises(ValueError, match=r"codes_1024.txt:3: code 1024 outside 0..1023"):
        read_codes(CASES / "codes_1024.txt")


def test_1023_is_in_range_and_nbits_moves_the_top():
    assert read_codes(CASES / "codes_1024.txt", nbits=11).tolist() == [1022, 1023, 1024, 1023]


def test_count_short_by_one():
    with pytest.raises(ValueError, match=r"codes_short.txt: 15 codes, 16 expected"):
        read_codes(CASES / "codes_short.txt", n=16)
    assert np.all(read_codes(CASES / "codes_short.txt", n=15) == 512)


@pytest.mark.parametrize("text, what", [
    ("512\n-1\n", "outside"),
    ("512\n\n513\n", "not one integer"),
    ("512 513\n", "not one integer"),
    ("0x200\n", "not one integer"),
])
def test_garbled_lines(tmp_path, text, what):
    p = tmp_path / "codes.txt"
    p.write_text(text)
    with pytest.raises(ValueError, match=what):
        read_codes(p)
