"""Datasheet plots (PNG, 600 x 400 px) from the files that the runs leave.

  plots.py spectrum   CODES BIN OUT.png --run RUN --source model      [--title T] [--fs HZ]
  plots.py linearity  CODES OUT.png     --run RUN --source model      [--kind ramp|sine] [--min-hits N]
  plots.py comparator CSV OUT.png       --run RUN --source schematic  [--title T]

CODES: one code 0..1023 a line (the model's codes file). CSV: columns vcm_v, ofs_mv, sig_mv,
corner. Each plot's footnote names its source (model, schematic or extracted) and its run.
"""

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from meas import code_density, read_codes, sndr, spectrum_dbfs  # noqa: E402

SOURCES = ("model", "schematic", "extracted")
SIZE, DPI = (6.0, 4.0), 100                      # 600 x 400 px


def figure(nrows=1):
    fig, axes = plt.subplots(nrows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return fig, axes[:, 0]


def save(fig, out, source, run):
    fig.text(0.01, 0.01, f"{source}; run: {run}", fontsize=7, color="0.3", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out, dpi=DPI, metadata={"Software": None}, pil_kwargs={"optimize": True})
    plt.close(fig)


def spectrum(a):
    codes = read_codes(a.codes)
    r = sndr(codes, a.bin)
    bins, dbfs = spectrum_dbfs(codes)
    n = len(codes)
    f, unit = (bins / n * a.fs / 1e3, "kHz") if a.fs else (bins / n, "f / fs")
    fig, (ax,) = figure()
    ax.plot(f, dbfs, lw=0.6, color="C0")
    h = np.array(r["harmonic_bins"])
    ax.plot(f[h - 1], dbfs[h - 1], "v", ms=4, color="C3", label="harmonics 2..5")
    ax.set_xlim(0, f[-1])
    ax.set_ylim(max(-160.0, dbfs.min() - 5), 5)
    ax.set_xlabel(unit)
    ax.set_ylabel("dBFS")
    ax.grid(lw=0.3)
    ax.legend(fontsize=7, loc="upper center")
    title = a.title or f"Spectrum, {n} points, bin {a.bin}"
    ax.set_title(f"{title}\nSNDR {r['sndr_db']:.1f} dB, SFDR {r['sfdr_db']:.1f} dB, "
                 f"ENOB {r['enob']:.2f} at {r['signal_dbfs']:.1f} dBFS ({a.source})", fontsize=9)
    save(fig, a.out, a.source, a.run)


def linearity(a):
    r = code_density(read_codes(a.codes), a.kind, min_hits=a.min_hits)
    code = np.arange(len(r["dnl"]))
    fig, (ax1, ax2) = figure(2)
    ax1.plot(code, r["dnl"], lw=0.6, color="C0")
    ax2.plot(code, r["inl"], lw=0.6, color="C1")
    ax1.set_ylabel("DNL, LSB")
    ax2.set_ylabel("INL, LSB")
    ax2.set_xlabel("code")
    ax2.set_xlim(0, code[-1])
    for ax in (ax1, ax2):
        ax.grid(lw=0.3)
    title = a.title or f"Code density ({a.kind}), {r['samples']} samples"
    ax1.set_title(f"{title}\n|DNL| {r['dnl_lsb']:.2f} LSB (code {r['dnl_code']}), "
                  f"|INL| {r['inl_lsb']:.2f} LSB (code {r['inl_code']}) ({a.source})", fontsize=9)
    save(fig, a.out, a.source, a.run)


def read_table(path):
    need = ("vcm_v", "ofs_mv", "sig_mv", "corner")
    try:
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
    except OSError as e:
        raise ValueError(f"{path}: cannot read ({e})") from None
    if not rows:
        raise ValueError(f"{path}: no rows")
    missing = [c for c in need if c not in rows[0]]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    table = {}
    for i, row in enumerate(rows, 2):
        try:
            v = [float(row[c]) for c in need[:3]]
        except (TypeError, ValueError):
            raise ValueError(f"{path}:{i}: not numbers: {row}") from None
        if not np.all(np.isfinite(v)) or not row["corner"]:
            raise ValueError(f"{path}:{i}: garbled row: {row}")
        table.setdefault(row["corner"], []).append(v)
    return {k: np.array(sorted(v)) for k, v in table.items()}


def comparator(a):
    table = read_table(a.csv)
    fig, (ax1, ax2) = figure(2)
    for i, (corner, t) in enumerate(table.items()):
        ax1.plot(t[:, 0], t[:, 1], "o-", ms=3, lw=0.8, color=f"C{i}", label=corner)
        ax2.plot(t[:, 0], t[:, 2], "o-", ms=3, lw=0.8, color=f"C{i}", label=corner)
    ax1.set_ylabel("offset, mV")
    ax2.set_ylabel("noise, mV rms\n(estimate)")
    ax2.set_xlabel("input common mode, V")
    for ax in (ax1, ax2):
        ax.grid(lw=0.3)
    ax1.legend(fontsize=7, ncol=len(table))
    title = a.title or "Comparator offset and input-referred noise against common mode"
    ax1.set_title(f"{title} ({a.source})", fontsize=9)
    save(fig, a.out, a.source, a.run)


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = p.add_subparsers(dest="what", required=True)

    def common(s):
        s.add_argument("out", help="PNG to write")
        s.add_argument("--run", required=True, help="the run that made the input")
        s.add_argument("--source", required=True, choices=SOURCES)
        s.add_argument("--title")

    s = sub.add_parser("spectrum")
    s.add_argument("codes")
    s.add_argument("bin", type=int)
    common(s)
    s.add_argument("--fs", type=float, help="sample rate, Hz (axis in kHz)")
    s.set_defaults(func=spectrum)

    s = sub.add_parser("linearity")
    s.add_argument("codes")
    common(s)
    s.add_argument("--kind", choices=("ramp", "sine"), default="ramp")
    s.add_argument("--min-hits", type=int, default=32)
    s.set_defaults(func=linearity)

    s = sub.add_parser("comparator")
    s.add_argument("csv")
    common(s)
    s.set_defaults(func=comparator)

    a = p.parse_args(argv)
    try:
        a.func(a)
    except ValueError as e:
        print(f"plots.py {a.what}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
