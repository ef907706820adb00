"""make_plots: the datasheet's model and comparator plots from a `make check` run's folders.

    make_plots.py SPEC_DIR OUT_DIR [--run LABEL]

SPEC_DIR is signoff's spec folder (build/signoff/sar10/spec). From values.csv it takes the
model_sndr run with the lowest sndr_db (its sine codes: fft_model.png) and the one with the largest
dnl_lsb (its ramp codes: dnl_inl_model.png); from the nominal model_agree runs at the three corners,
the comparator's characterisation (char_cmp.log: trip and noise at five common modes:
cmp_vs_cm.png, cmp_core extracted). Fails when a file or figure is missing.
"""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from meas.spice import read_figures, require  # noqa: E402

BIN = 2039          # model_sndr's signal bin at 4096 points
FS = 100e3          # Hz


def folder(where):
    """values.csv's `where` ('fast_hot sample 3', 'typ') as a run folder name."""
    return where.replace(" sample ", "_sample_")


def worst(values, row, pick):
    rows = [r for r in values if r["row"] == row]
    if not rows:
        raise SystemExit(f"make_plots: no figure of row {row} in values.csv")
    return pick(rows, key=lambda r: float(r["value"]))


def plot(*args):
    r = subprocess.run([sys.executable, str(HERE / "plots.py"), *args])
    if r.returncode != 0:
        raise SystemExit(f"make_plots: plots.py {args[0]} failed")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("spec")
    ap.add_argument("out")
    ap.add_argument("--run", default="make check")
    a = ap.parse_args()
    spec, out = Path(a.spec), Path(a.out)
    with open(spec / "values.csv", newline="") as f:
        values = list(csv.DictReader(f))

    s = worst(values, "sndr", min)
    run = spec / "model_sndr" / folder(s["where"])
    plot("spectrum", str(run / "codes_sine.txt"), str(BIN), str(out / "fft_model.png"),
         "--fs", str(FS), "--source", "model",
         "--run", f"{a.run}, model_sndr {s['where']} (lowest SNDR)")

    d = worst(values, "dnl_stretch", max)
    run = spec / "model_sndr" / folder(d["where"])
    plot("linearity", str(run / "codes_ramp.txt"), str(out / "dnl_inl_model.png"),
         "--source", "model", "--run", f"{a.run}, model_sndr {d['where']} (largest |DNL|)")

    table = out / "cmp_vs_cm.csv"
    with open(table, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["vcm_v", "ofs_mv", "sig_mv", "corner"])
        for corner in ("typ", "slow_cold", "fast_hot"):
            log = spec / "model_agree" / corner / "char_cmp.log"
            text = "\n".join(ln for ln in log.read_text().splitlines()
                             if re.match(r"cmp_\w+ = ", ln))
            fig = read_figures(text + "\n")
            for q in range(5):
                v = require(fig, [f"cmp_vcm_{q}", f"cmp_trip_{q}", f"cmp_sig_{q}"])
                w.writerow([v[f"cmp_vcm_{q}"], 1e3 * v[f"cmp_trip_{q}"],
                            1e3 * v[f"cmp_sig_{q}"], corner])
    plot("comparator", str(table), str(out / "cmp_vs_cm.png"), "--source", "extracted",
         "--run", f"{a.run}, model_agree's characterisation (char_cmp), nominal devices")
    table.unlink()


if __name__ == "__main__":
    main()
