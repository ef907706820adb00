"""held_hd3 (spectrum) and sampler_lag (fit) on synthetic held-sample records with known answers."""

import numpy as np
import pytest

from meas.fit import sampler_lag
from meas.spectrum import held_hd3

N, BIN = 32, 15                      # samp_settle's record: 15/32 fs, HD3 folded to bin 13
FS = 100e3
W = 2 * np.pi * BIN / N * FS         # rad/s
A = 0.944                            # V peak differential
T0 = 3.7e-6                          # s, the tone's start against the record's first instant


def source(t):
    """The tone and its slope at times t."""
    return A * np.sin(W * (t + T0)), A * W * np.cos(W * (t + T0))


def times(n=N, phase=0.0):
    return np.arange(n) / FS + phase / W


def held_of(t, off=0.0, g1=1.0, g3=0.0, tau0=0.0, tau2=0.0, tau11=0.0, c0=0.0, c1=0.0, h5=0.0):
    """The lag model's held samples at instants t, with a fifth harmonic of the tone (h5, V)."""
    w, s = source(t - tau0)
    return (off + c0 + (g1 + c1) * w + g3 * w**3 - g1 * (tau2 * w**2 + tau11 * w * s) * s
            + h5 * np.sin(5 * W * (t - tau0 + T0)))


@pytest.mark.parametrize("g3", [2e-4, -5e-4])
def test_hd3_of_a_cubic_is_in_phase(g3):
    r = held_hd3(held_of(times(), off=1e-3, g1=0.9995, g3=g3, tau0=60e-9), BIN)
    a3 = abs(g3) * A**3 / 4                       # static cubic: g3 A^3/4 at 3 fin
    assert r["harmonic_bin"] == 13
    assert r["a1"] == pytest.approx(0.9995 * A + 0.75 * g3 * A**3, rel=1e-9)
    assert r["a3"] == pytest.approx(a3, rel=1e-6)
    assert r["cubic_v"] == pytest.approx(g3 * A**3 / 4, rel=1e-6)
    assert abs(r["lag_v"]) < 1e-6 * a3
    assert r["hd3_dbc"] == pytest.approx(20 * np.log10(a3 / r["a1"]), abs=1e-6)


@pytest.mark.parametrize("tau2", [3e-9, -2e-9])
@pytest.mark.parametrize("phase", [0.0, 1.3])
def test_hd3_of_a_delay_is_in_quadrature(tau2, phase):
    r = held_hd3(held_of(times(phase=phase), tau0=60e-9, tau2=tau2), BIN)
    assert r["lag_v"] == pytest.approx(tau2 * A**3 * W / 4, rel=1e-6)
    assert abs(r["cubic_v"]) < 2e-3 * abs(r["lag_v"])
    # about -74 dBc for 3 ns/V^2 at 46.9 kHz
    assert r["hd3_dbc"] == pytest.approx(20 * np.log10(abs(tau2) * A**2 * W / 4), abs=1e-4)


def test_hd3_other_harmonics_and_dc_ignored():
    a = held_hd3(held_of(times(), g3=1e-4), BIN)
    b = held_hd3(held_of(times(), g3=1e-4, off=0.2, h5=1e-3), BIN)
    assert b["a3"] == pytest.approx(a["a3"], rel=1e-9)


def test_hd3_bin_that_is_not_the_tone_fails():
    with pytest.raises(ValueError, match="not the largest"):
        held_hd3(held_of(times(), g3=1e-4), 13)


@pytest.mark.parametrize("n, k, what", [
    (32, 8, "folds"), (32, 16, "must be in"), (32, 0, "must be in"), (32, 15.5, "must be in"),
    (4, 1, "at least 8"), (24, 6, "folds")])
def test_hd3_bad_record_or_bin_fails(n, k, what):
    with pytest.raises(ValueError, match=what):
        held_hd3(np.sin(2 * np.pi * 3 * np.arange(n) / n), k)


def test_hd3_garbled_record_fails():
    h = held_of(times())
    h[4] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        held_hd3(h, BIN)
    with pytest.raises(ValueError, match="one record"):
        held_hd3(np.ones((2, 16)), BIN)


STATIC = dict(off=-0.4e-3, g1=0.99995, g3=2.5e-5)


@pytest.mark.parametrize("tau2, tau11", [(-2.7e-9, -3e-15), (0.5e-9, 4e-15), (0.0, 0.0)])
def test_lag_known_terms_recovered(tau2, tau11):
    t = times()
    h = held_of(t, tau0=59e-9, tau2=tau2, tau11=tau11, c0=2e-6, c1=-4e-4, h5=30e-6, **STATIC)
    f = sampler_lag(t, h, source, **STATIC, tau_max=1e-6)
    assert f["tau0"] == pytest.approx(59e-9, rel=1e-6)
    assert f["tau2"] == pytest.approx(tau2, abs=1e-6 * 3e-9)
    assert f["tau11"] == pytest.approx(tau11, abs=1e-6 * 4e-15)
    assert f["c0"] == pytest.approx(2e-6, abs=1e-10)
    assert f["c1"] == pytest.approx(-4e-4, abs=1e-9)
    # the fifth harmonic is left in the residual: 30 uV peak, 21 uV rms
    assert f["rms"] == pytest.approx(30e-6 / np.sqrt(2), rel=1e-3)


def test_lag_slope_of_the_wrong_sign_fails():
    t = times()
    h = held_of(t, tau0=59e-9, tau2=-2.7e-9, **STATIC)
    with pytest.raises(ValueError, match="longer than"):
        sampler_lag(t, h, lambda x: (source(x)[0], -source(x)[1]), **STATIC, tau_max=1e-6)
    with pytest.raises(ValueError, match="gain"):
        sampler_lag(t, h, lambda x: (source(x)[0], -source(x)[1]), **STATIC, tau_max=1.0)


def test_lag_source_turned_over_fails():
    t = times()
    h = held_of(t, tau0=59e-9, tau2=-2.7e-9, **STATIC)
    with pytest.raises(ValueError, match="longer than"):
        sampler_lag(t, h, lambda x: (-source(x)[0], -source(x)[1]), **STATIC, tau_max=1e-6)
    # turned over, the tone is itself half a period later
    f = sampler_lag(t, h, lambda x: (-source(x)[0], -source(x)[1]), **STATIC, tau_max=20e-6)
    assert f["tau0"] == pytest.approx(59e-9 - np.pi / W, rel=1e-6)
    assert f["tau2"] == pytest.approx(-2.7e-9, rel=1e-3)


def test_lag_agrees_with_held_hd3():
    """tau2 and tau11 as the harmonic's parts in quadrature and in phase say them."""
    t = times()
    h = held_of(t, tau0=59e-9, tau2=-2.7e-9, tau11=-3e-15, **STATIC)
    r = held_hd3(h, BIN)
    f = sampler_lag(t, h, source, **STATIC, tau_max=1e-6)
    # tau11 w s^2 = tau11 W^2 (A^2 w - w^3): a cubic of g1 tau11 W^2 at the tone, beside g3
    a1 = r["a1"]
    assert r["cubic_v"] == pytest.approx((STATIC["g3"] + STATIC["g1"] * f["tau11"] * W**2) * a1**3 / 4,
                                         rel=5e-3)
    assert r["lag_v"] == pytest.approx(STATIC["g1"] * f["tau2"] * a1**3 * W / 4, rel=1e-3)


def test_lag_of_a_dc_record_or_garbled_input_fails():
    t = times()
    h = held_of(t, **STATIC)
    with pytest.raises(ValueError, match="column of zeros"):
        sampler_lag(t, h, lambda x: (source(x)[0], 0 * x), **STATIC, tau_max=1e-6)
    with pytest.raises(ValueError, match="y values"):
        sampler_lag(t, h[:-1], source, **STATIC, tau_max=1e-6)
    with pytest.raises(ValueError, match="at least 6"):
        sampler_lag(t[:5], h[:5], source, **STATIC, tau_max=1e-6)
    bad = h.copy()
    bad[3] = np.inf
    with pytest.raises(ValueError, match="not finite"):
        sampler_lag(t, bad, source, **STATIC, tau_max=1e-6)
    with pytest.raises(ValueError, match="no finite value"):
        sampler_lag(t, h, lambda x: (source(x)[0][:-1], source(x)[1][:-1]), **STATIC, tau_max=1e-6)
    with pytest.raises(ValueError, match="static terms"):
        sampler_lag(t, h, source, off=0.0, g1=0.0, g3=0.0, tau_max=1e-6)
