"""code_density: known DNL patterns in ramp and sine records, worst picks, short records."""

import numpy as np
import pytest

from meas import code_density

M = 1024                                      # codes
C = 300                                       # the code of the pattern (ramp)
CS = 700                                      # the code of the pattern (sine)


def transitions(moves=()):
    """T[1..M-1] in LSB about mid-scale (T[k] = k - 512), with (k, shift) moved."""
    t = np.arange(1, M, dtype=float) - M // 2
    for k, d in moves:
        t[k - 1] += d
    return t


def ramp(t, per_lsb=128):
    x = -M // 2 - 4 + (np.arange((M + 8) * per_lsb) + 0.5) / per_lsb
    return np.searchsorted(t, x, side="right")


def sine(t, n=1 << 18, amp=520.0, off=3.0, cycles=4099):
    x = off + amp * np.sin(2 * np.pi * cycles * np.arange(n) / n + 0.1)
    return np.searchsorted(t, x, side="right")


def from_hits(h):
    return np.repeat(np.arange(M), h)


def found_at(r, c, d, tol):
    """Code c wider by d, code c+1 narrower by d, nothing else beyond tol."""
    dnl, inl = r["dnl"], r["inl"]
    rest = np.delete(dnl[1:-1], [c - 1, c])
    return (abs(dnl[c] - d) < tol and abs(dnl[c + 1] + d) < tol and abs(inl[c] - d) < tol
            and abs(inl[c - 1]) < tol and abs(inl[c + 1]) < tol and np.all(np.abs(rest) < tol))


# --- ramp ---------------------------------------------------------------------------------------

def test_ramp_ideal():
    r = code_density(ramp(transitions()), "ramp")
    assert r["dnl_lsb"] < 1e-9 and r["inl_lsb"] < 1e-9
    assert np.isnan(r["dnl"][0]) and np.isnan(r["dnl"][-1]) and np.isnan(r["inl"][0])
    assert r["hits_min"] == 128


def test_ramp_wide_code_found_with_sign():
    r = code_density(ramp(transitions([(C + 1, 0.5)])), "ramp")
    assert found_at(r, C, 0.5, 1e-9)
    assert r["dnl_lsb"] == pytest.approx(0.5) and r["inl_lsb"] == pytest.approx(0.5)
    assert r["inl_code"] == C and r["inl_worst"] == pytest.approx(0.5)


def test_ramp_swapped_edge_caught():
    """The wide code one code off (C+1 wide, C+2 narrow) is not taken for the pattern at C."""
    r = code_density(ramp(transitions([(C + 2, 0.5)])), "ramp")
    assert not found_at(r, C, 0.5, 0.05)
    assert found_at(r, C + 1, 0.5, 1e-9)


def test_ramp_swapped_sign_caught():
    r = code_density(ramp(transitions([(C + 1, -0.5)])), "ramp")
    assert not found_at(r, C, 0.5, 0.05)
    assert found_at(r, C, -0.5, 1e-9)
    assert r["inl_worst"] == pytest.approx(-0.5)


def test_ramp_twice_wide_neighbour_missing():
    t = transitions([(C + 1, 1.0)])           # C two LSB wide, C+1 empty: a missing code
    r = code_density(ramp(t), "ramp")
    assert found_at(r, C, 1.0, 1e-9)
    assert r["dnl"][C + 1] == -1 and r["hits_min"] == 0 and r["hits_min_code"] == C + 1


def test_ramp_range_loss_at_the_ends_is_not_dnl():
    """Offset correction clips: the lowest three and highest two codes are never reached."""
    h = np.full(M, 100)
    h[:3] = 0
    h[3] = 700
    h[-2:] = 0
    h[-3] = 600
    r = code_density(from_hits(h), "ramp")
    assert (r["code_lo"], r["code_hi"]) == (3, M - 3)
    assert r["dnl_lsb"] == pytest.approx(0) and np.isnan(r["dnl"][3]) and np.isnan(r["dnl"][2])


# --- sine ---------------------------------------------------------------------------------------

def test_sine_ideal_amplitude_and_offset():
    r = code_density(sine(transitions()), "sine")
    assert r["dnl_lsb"] < 0.05 and r["inl_lsb"] < 0.05
    assert r["amplitude_lsb"] == pytest.approx(520.0, abs=0.5)
    assert r["offset_lsb"] == pytest.approx(3.0, abs=0.2)


def test_sine_wide_code_found_with_sign():
    r = code_density(sine(transitions([(CS + 1, 0.5)])), "sine")
    assert found_at(r, CS, 0.5, 0.05)
    assert r["dnl_code"] in (CS, CS + 1) and r["inl_code"] == CS


def test_sine_swapped_edge_and_sign_caught():
    r = code_density(sine(transitions([(CS + 2, 0.5)])), "sine")
    assert not found_at(r, CS, 0.5, 0.05) and found_at(r, CS + 1, 0.5, 0.05)
    r = code_density(sine(transitions([(CS + 1, -0.5)])), "sine")
    assert not found_at(r, CS, 0.5, 0.05) and found_at(r, CS, -0.5, 0.05)


def test_sine_is_not_read_as_a_ramp():
    """The arcsine density read as uniform gives a DNL of many LSB: the kinds differ."""
    r = code_density(sine(transitions(), n=1 << 16), "ramp", min_hits=0)
    assert r["dnl_lsb"] > 1


def test_sine_not_reaching_full_scale_fails():
    with pytest.raises(ValueError, match="no hits on the highest code 1023"):
        code_density(sine(transitions(), amp=505.0, off=-10.0), "sine")


# --- the worst pick, in both orders and signs -----------------------------------------------------

@pytest.mark.parametrize("d1, d2, dnl_code, dnl_worst, inl_code, inl_worst", [
    (+0.4, -0.3, 100, +0.4, 100, +0.4),       # worst DNL and INL first, positive
    (-0.3, +0.4, 900, +0.4, 500, -0.4),       # worst DNL last positive; INL last negative
    (-0.4, +0.3, 100, -0.4, 100, -0.4),       # worst first, negative
    (+0.3, -0.4, 900, -0.4, 500, +0.4),       # worst DNL last negative; INL last positive
])
def test_worst_pick(d1, d2, dnl_code, dnl_worst, inl_code, inl_worst):
    h = np.full(M, 100)
    h[0] = h[-1] = 500
    h[100] += round(100 * d1)
    h[900] += round(100 * d2)
    h[500] -= round(100 * (d1 + d2))          # the inner total, so the mean, unchanged
    r = code_density(from_hits(h), "ramp")
    assert r["dnl_code"] == dnl_code and r["dnl_worst"] == pytest.approx(dnl_worst)
    assert r["dnl_lsb"] == pytest.approx(abs(dnl_worst))
    assert r["inl_code"] == inl_code and r["inl_worst"] == pytest.approx(inl_worst)
    assert r["inl_lsb"] == pytest.approx(abs(inl_worst))


# --- short, missing or garbled --------------------------------------------------------------------

def test_short_record_fails():
    h = np.full(M, 31)
    h[0] = h[-1] = 500
    with pytest.raises(ValueError, match="31.0 hits a code on average .* fewer than 32"):
        code_density(from_hits(h), "ramp")
    assert code_density(from_hits(h), "ramp", min_hits=31)["dnl_lsb"] == pytest.approx(0)


def test_narrow_code_in_a_long_record_is_dnl_not_short():
    h = np.full(M, 40)
    h[0] = h[-1] = 500
    h[613] = 31
    h[614] = 49
    r = code_density(from_hits(h), "ramp")
    assert r["hits_min_code"] == 613 and r["dnl"][613] == pytest.approx(-9 / 40)


def test_end_not_overdriven_fails():
    h = np.full(M, 40)
    h[0] = 0
    with pytest.raises(ValueError, match="lowest code reached, 1, .* does not overdrive"):
        code_density(from_hits(h), "ramp")
    h = np.full(M, 40)
    h[0] = 500
    with pytest.raises(ValueError, match="highest code reached, 1023, .* does not overdrive"):
        code_density(from_hits(h), "ramp")


@pytest.mark.parametrize("codes, what", [
    ([0, 1024, 5], "outside"), ([-1, 5], "outside"), ([0.5, 3], "integers"), ([], "non-empty"),
])
def test_garbled_codes(codes, what):
    with pytest.raises(ValueError, match=what):
        code_density(np.array(codes), "ramp", min_hits=0)


def test_unknown_kind():
    with pytest.raises(ValueError, match="kind"):
        code_density(ramp(transitions()), "triangle")
