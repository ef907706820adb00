"""Coherent FFT of a code record: SNDR, SNR, THD, SFDR, ENOB. No window.

Record length N a power of two, signal in an odd bin (so coprime with N) that is the largest
non-DC bin. Powers are one-sided mean squares in codes^2; full scale is a sine of amplitude
2^nbits / 2 codes. DC removed; noise and distortion are all bins but DC and the signal.
"""

import numpy as np

HARMONICS = (2, 3, 4, 5)


def _record(codes):
    x = np.asarray(codes, dtype=float)
    if x.ndim != 1:
        raise ValueError(f"codes must be one record, got shape {x.shape}")
    n = len(x)
    if n < 16 or n & (n - 1):
        raise ValueError(f"record length {n} is not a power of two of at least 16")
    if not np.all(np.isfinite(x)):
        raise ValueError("record holds a value that is not finite")
    return x, n


def _power(x, n):
    """One-sided power per bin 0..N/2, mean squares: a sine of amplitude A gives A^2/2."""
    p = np.abs(np.fft.rfft(x - x.mean())) ** 2 / n**2
    p[1:-1] *= 2
    p[0] = 0.0
    return p


def _full_scale(nbits):
    return (2.0 ** nbits / 2) ** 2 / 2


def _alias(k, n):
    k %= n
    return n - k if k > n // 2 else k


def spectrum_dbfs(codes, nbits=10):
    """(bins 1..N/2, power in dBFS) of a coherent record, DC removed, floored at -300 dBFS."""
    x, n = _record(codes)
    p = _power(x, n)[1:]
    return np.arange(1, n // 2 + 1), 10 * np.log10(np.maximum(p / _full_scale(nbits), 1e-30))


def sndr(codes, signal_bin, nbits=10):
    """SNDR, SNR, THD (harmonics 2..5, aliased), SFDR (dB), ENOB (bits), signal (dBFS)."""
    x, n = _record(codes)
    k = int(signal_bin)
    if k != signal_bin or not 0 < k < n // 2 or k % 2 == 0:
        raise ValueError(f"signal bin {signal_bin}: must be odd and in 1..{n // 2 - 1} for N = {n}")
    p = _power(x, n)
    ps = p[k]
    others = np.delete(p[1:], k - 1)
    if not ps > others.max():
        top = 1 + int(np.argmax(np.where(np.arange(1, n // 2 + 1) == k, -1.0, p[1:])))
        raise ValueError(f"bin {k} is not the largest non-DC bin (bin {top} is): "
                         "wrong bin, or the record is not coherent")
    pnd = others.sum()
    if not pnd > 0:
        raise ValueError("no noise or distortion in the record: not a quantised signal")
    harm = sorted({_alias(h * k, n) for h in HARMONICS})
    pharm = p[harm].sum()
    pn = pnd - pharm
    if not pn > 0:
        raise ValueError("no noise outside the harmonics: SNR undefined")
    sndr_db = 10 * np.log10(ps / pnd)
    return {
        "sndr_db": float(sndr_db),
        "snr_db": float(10 * np.log10(ps / pn)),
        "thd_db": float(10 * np.log10(pharm / ps)) if pharm > 0 else float("-inf"),
        "sfdr_db": float(10 * np.log10(ps / others.max())),
        "enob": float((sndr_db - 1.76) / 6.02),
        "signal_dbfs": float(10 * np.log10(ps / _full_scale(nbits))),
        "harmonic_bins": harm,
        "n": n,
    }


def held_hd3(held, signal_bin):
    """Third harmonic of a coherent record of held samples (V), no quantiser and no window.

    The record's DFT, as samp_settle's: the tone in `signal_bin`, its third harmonic folded (bin 13
    against bin 15 for 32 points). Returns a1 and a3 (V peak), hd3_dbc = 20 log10(a3/a1), and a3 split
    along two references made from the record's own fundamental x1: cubic_v, the part in phase with
    the third harmonic of x1^3 (a static cubic term g3 vid^3 gives +g3 A^3/4), and lag_v, the part in
    quadrature, along that of -x1^2 dx1/dt (a sampling delay tau2 vid^2 gives +tau2 A^3 w/4).
    """
    x = np.asarray(held, dtype=float)
    if x.ndim != 1:
        raise ValueError(f"held samples must be one record, got shape {x.shape}")
    n = len(x)
    if n < 8:
        raise ValueError(f"record of {n} held samples, at least 8 needed")
    if not np.all(np.isfinite(x)):
        raise ValueError("record holds a value that is not finite")
    k = int(signal_bin)
    if k != signal_bin or not 0 < k < n // 2:
        raise ValueError(f"signal bin {signal_bin}: must be in 1..{n // 2 - 1} for N = {n}")
    k3 = (3 * k) % n
    if _alias(k3, n) in (0, k, n // 2):
        raise ValueError(f"bin {k} of {n}: its third harmonic folds onto DC, Nyquist or the tone")
    spec = np.fft.fft(x - x.mean())
    mag = np.abs(spec[1:n // 2 + 1])
    if not mag[k - 1] > np.delete(mag, k - 1).max():
        top = 1 + int(np.argmax(np.where(np.arange(1, n // 2 + 1) == k, -1.0, mag)))
        raise ValueError(f"bin {k} is not the largest non-DC bin (bin {top} is): wrong bin, or "
                         "the record is not coherent")
    m = np.arange(n)
    rot = np.exp(2j * np.pi * k * m / n)
    x1 = 2 / n * np.real(spec[k] * rot)            # the fundamental
    dx1 = 2 / n * np.real(1j * spec[k] * rot)      # its slope, per radian
    u = np.fft.fft(x1**3)[k3]
    w = np.fft.fft(-x1**2 * dx1)[k3]
    a3 = spec[k3]
    return {
        "a1": float(2 / n * abs(spec[k])),
        "a3": float(2 / n * abs(a3)),
        "hd3_dbc": float(20 * np.log10(abs(a3) / abs(spec[k]))) if abs(a3) > 0 else float("-inf"),
        "cubic_v": float(2 / n * np.real(a3 * np.conj(u)) / abs(u)),
        "lag_v": float(2 / n * np.real(a3 * np.conj(w)) / abs(w)),
        "harmonic_bin": _alias(k3, n),
    }
