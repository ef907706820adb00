"""The model's sampler lag: sar10_model in Icarus on samp_settle's tone and on a ramp, and the
characterisation's fit of char_samp's figures, on synthetic inputs with known answers."""

import math

import numpy as np
import pytest

from conftest import CASES
from meas.codes import read_codes
from meas.spectrum import held_hd3
from model.characterise import KEYS, samp_params, write_params
from model.icarus import compile_model, run_model

A, W = 0.944, 2 * math.pi * 15 / 32 * 100e3        # samp_settle's tone: V peak, rad/s
TAU2, TAU11 = -2.7e-9, 3e-15                        # s/V^2, s^2/V^2


def par_with(tmp_path, tau2, tau11):
    text = (CASES / "ideal.par").read_text()
    text = text.replace("samp_tau2 0.0", f"samp_tau2 {tau2:.6e}").replace("samp_tau11 0.0",
                                                                           f"samp_tau11 {tau11:.6e}")
    p = tmp_path / f"lag_{tau2:g}_{tau11:g}.par"
    p.write_text(text)
    return p


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("model"))


def held(vvp, tmp_path, par):
    out = tmp_path / "held.txt"
    run_model(vvp, tmp_path, par, tmp_path / "codes.txt",
              ["+mode=sine", "+n=32", "+bin=15", f"+amp={A}", "+noise=0", f"+held={out}"])
    return np.loadtxt(out)


def test_model_lag_gives_its_harmonic(vvp, tmp_path):
    r = held_hd3(held(vvp, tmp_path, par_with(tmp_path, TAU2, TAU11)), 15)
    # tau2 vid^2 s: in quadrature, tau2 A^3 w/4; tau11 vid s^2: in phase, as a cubic of tau11 w^2
    assert r["lag_v"] == pytest.approx(TAU2 * A**3 * W / 4, rel=0.01)
    assert r["cubic_v"] == pytest.approx(TAU11 * W**2 * A**3 / 4, rel=0.01)


def test_model_without_lag_holds_the_source(vvp, tmp_path):
    r = held_hd3(held(vvp, tmp_path, CASES / "ideal.par"), 15)
    assert r["a1"] == pytest.approx(A, rel=1e-9)
    assert r["a3"] < 1e-12


def test_model_ramp_is_exact_with_the_lag(vvp, tmp_path):
    """A ramp moves only at TRK's fall: no slope at the sample, the same codes with and without."""
    codes = []
    for par in (CASES / "ideal.par", par_with(tmp_path, 50 * TAU2, 50 * TAU11)):
        out = tmp_path / f"ramp_{par.stem}.txt"
        run_model(vvp, tmp_path, par, out, ["+mode=ramp", "+n=2100", "+lo=-1.02", "+hi=1.02",
                                            "+noise=0"])
        codes.append(read_codes(out, n=2100))
    assert np.array_equal(codes[0], codes[1])
    assert codes[0].min() == 0 and codes[0].max() == 1023


def char_samp_figures(tau2, tau11, g1=0.99995, g3=2.5e-5, off=-2e-4, tau0=62e-9):
    """char_samp's figures for a sampler that lags as the model says, samp_settle's tone."""
    fin, adiff, tone0 = 15 / (32 * 13 * 769e-9), 0.944, 9 * 769e-9 + 10e-9
    t1, tconv = 17.5 * 769e-9, 13 * 769e-9
    w = 2 * math.pi * fin
    fig = {"samp_fin": fin, "samp_adiff": adiff, "samp_tone0": tone0, "samp_t1": t1,
           "samp_tconv": tconv, "samp_nrec": 32.0}
    for m in range(32):
        ph = w * (t1 + m * tconv - tau0 - tone0)
        v, s = adiff * math.sin(ph), adiff * w * math.cos(ph)
        fig[f"samp_h_{m}"] = off + g1 * v + g3 * v**3 - g1 * (tau2 * v**2 + tau11 * v * s) * s
    return fig, {"samp_off": off, "samp_g1": g1, "samp_g3": g3}


@pytest.mark.parametrize("tau2, tau11", [(TAU2, TAU11), (0.3e-9, -0.5e-15)])
def test_samp_params_recovers_the_lag(tau2, tau11):
    fig, static = char_samp_figures(tau2, tau11)
    p = samp_params(fig, static)
    assert p["samp_tau2"] == pytest.approx(tau2, rel=1e-6)
    assert p["samp_tau11"] == pytest.approx(tau11, rel=1e-6)
    assert p["samp_tau0"] == pytest.approx(62e-9, rel=1e-6)
    a3 = math.hypot(p["samp_hd3_cubic_v"], p["samp_hd3_lag_v"])
    assert p["samp_hd3_dbc"] == pytest.approx(20 * math.log10(a3 / 0.944), abs=0.01)


def test_samp_params_missing_sample_fails():
    fig, static = char_samp_figures(TAU2, TAU11)
    del fig["samp_h_7"]
    with pytest.raises(ValueError, match="samp_h_7"):
        samp_params(fig, static)


def test_write_params_has_the_lag_and_the_record(tmp_path):
    fig, static = char_samp_figures(TAU2, TAU11)
    p = dict.fromkeys(KEYS, 0.0)
    p.update(samp_params(fig, static))
    out = tmp_path / "m.par"
    write_params(p, out)
    text = out.read_text()
    assert f"samp_tau2 {TAU2:.9g}\n" in text and f"samp_tau11 {TAU11:.9g}\n" in text
    assert "# char_samp, transistors: held samples' HD3" in text
    del p["samp_tau11"]
    with pytest.raises(RuntimeError, match="samp_tau11"):
        write_params(p, out)
