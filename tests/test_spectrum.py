"""sndr and spectrum_dbfs on synthetic coherent records with known answers."""

import numpy as np
import pytest

from meas import sndr, spectrum_dbfs

N, BIN, NBITS = 4096, 2039, 10
THEORY_DB = 6.02 * NBITS + 1.76 - 0.5            # ideal quantiser, -0.5 dBFS sine
THEORY_ENOB = (THEORY_DB - 1.76) / 6.02


def quantise(x):
    """Ideal 10-bit mid-riser quantiser, input in LSB about mid-scale."""
    return np.clip(np.floor(x) + 512, 0, 1023).astype(int)


def sine(dbfs=-0.5, cycles=BIN, n=N, phase=0.3, harmonics=()):
    a = 512 * 10 ** (dbfs / 20)
    th = 2 * np.pi * cycles * np.arange(n) / n + phase
    x = a * np.sin(th)
    for h, dbc in harmonics:
        x += a * 10 ** (dbc / 20) * np.sin(h * th)
    return quantise(x)


def test_ideal_sine_meets_theory():
    r = sndr(sine(), BIN)
    assert abs(r["sndr_db"] - THEORY_DB) < 0.2
    assert abs(r["enob"] - THEORY_ENOB) < 0.2 / 6.02
    assert abs(r["signal_dbfs"] + 0.5) < 0.02
    assert r["thd_db"] < -80 and r["sfdr_db"] > 75
    assert r["snr_db"] >= r["sndr_db"]


def test_halved_amplitude_differs_by_6db():
    full, half = sndr(sine(), BIN), sndr(sine(-0.5 - 6.02), BIN)
    assert abs(half["signal_dbfs"] - (-0.5 - 6.02)) < 0.02
    assert abs((full["sndr_db"] - half["sndr_db"]) - 6.02) < 0.3
    assert abs(half["sndr_db"] - THEORY_DB) > 5


def test_halved_codes_found_as_such():
    """A factor of 2 in the codes themselves (one bit lost) is not mistaken for the theory."""
    r = sndr(sine() // 2 + 256, BIN)
    assert r["sndr_db"] < THEORY_DB - 5


@pytest.mark.parametrize("bad_bin", [2037, 2041, 1])
def test_wrong_odd_bin_fails(bad_bin):
    with pytest.raises(ValueError, match="not the largest non-DC bin"):
        sndr(sine(), bad_bin)


@pytest.mark.parametrize("bad_bin", [2038, 0, 2048, 4095, -2039])
def test_bin_not_odd_or_out_of_range_fails(bad_bin):
    with pytest.raises(ValueError, match="must be odd"):
        sndr(sine(), bad_bin)


@pytest.mark.parametrize("n", [4095, 4000, 8])
def test_length_not_a_power_of_two_fails(n):
    with pytest.raises(ValueError, match="power of two"):
        sndr(sine()[:n], BIN if n > 4096 // 2 else 1)


def test_non_coherent_record_differs():
    """2039.37 cycles in the record: without a window the signal leaks over every bin."""
    r = sndr(sine(cycles=BIN + 0.37), BIN)
    assert r["sndr_db"] < 30


def test_non_coherent_record_off_by_a_bin_fails():
    """The sine of bin 2040.5 put into the record, bin 2039 asked for."""
    with pytest.raises(ValueError, match="not the largest"):
        sndr(sine(cycles=2040.5), BIN)


def test_known_harmonics_aliased():
    # 2 x 2039 = 4078 -> bin 18; 3 x 2039 = 6117 -> bin 2021
    r = sndr(sine(harmonics=[(2, -75.0), (3, -70.0)]), BIN)
    assert r["harmonic_bins"] == [18, 36, 2003, 2021]
    assert abs(r["thd_db"] - 10 * np.log10(10 ** -7.5 + 10 ** -7.0)) < 0.3
    assert abs(r["sfdr_db"] - 70.0) < 0.3
    assert abs(r["snr_db"] - THEORY_DB) < 0.2
    both = -10 * np.log10(10 ** (-THEORY_DB / 10) + 10 ** (r["thd_db"] / 10))
    assert abs(r["sndr_db"] - both) < 0.2


@pytest.mark.parametrize("h2, h3, sfdr", [(-66.0, -72.0, 66.0), (-72.0, -66.0, 66.0),
                                          (-72.0, -68.0, 68.0), (-68.0, -72.0, 68.0)])
def test_sfdr_picks_the_worst_spur_in_either_order(h2, h3, sfdr):
    r = sndr(sine(harmonics=[(2, h2), (3, h3)]), BIN)
    assert abs(r["sfdr_db"] - sfdr) < 0.3


def test_spectrum_dbfs_peak():
    bins, dbfs = spectrum_dbfs(sine())
    assert bins[0] == 1 and bins[-1] == N // 2 and len(dbfs) == N // 2
    assert bins[np.argmax(dbfs)] == BIN
    assert abs(dbfs.max() + 0.5) < 0.02


def test_not_finite_or_not_one_record_fails():
    x = sine().astype(float)
    x[5] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        sndr(x, BIN)
    with pytest.raises(ValueError, match="one record"):
        sndr(np.vstack([sine(), sine()]), BIN)


def test_constant_record_fails():
    with pytest.raises(ValueError):
        sndr(np.full(N, 512), BIN)
