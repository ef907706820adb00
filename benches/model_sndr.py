"""model_sndr: SNDR and code-density DNL of the real-number model at this run's corner and sample.

Characterises the blocks (model/characterise.py), then runs model/sar10_model.sv in Icarus on a
coherent near-Nyquist sine at -0.5 dBFS and on a slow ramp over full scale, and on samp_settle's
tone (15/32 fs, 46.9 kHz, 0.944 V peak, noise off) for the held samples' third harmonic.
Prints sndr_db, enob, dnl_lsb, inl_lsb; model_hd3_dbc, samp_hd3_dbc (the same figure of the
characterisation's tone deck, char_samp, on transistors) and hd3_err_db (model less transistors).
Exits non-zero when a simulation fails. Longer records (make model-long): --points 16384 --hits 256.
"""

import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.codes import read_codes  # noqa: E402
from meas.linearity import code_density  # noqa: E402
from meas.spectrum import held_hd3, sndr  # noqa: E402
from model.characterise import SimulationError, characterise, write_params  # noqa: E402
from model.icarus import ModelError, compile_model, run_model  # noqa: E402

N_SINE = 4096          # points of the spectrum
FIN = 2039 / 4096      # fin / fs: 49.78 kHz, near Nyquist; the bin is made odd (coprime with N)
AMP = 10 ** (-0.5 / 20) * 1.0   # V peak differential: -0.5 dBFS of 2.0 Vpp
HITS = 40              # ramp conversions a code (code density needs >= 32)
RAMP = 1.02            # V: the ramp runs from -RAMP to +RAMP, past both ends of full scale
HD3_N, HD3_BIN = 32, 15   # samp_settle's tone record: 15/32 fs, HD3 folded to bin 13
HD3_AMP = 0.944        # V peak differential, samp_settle's -0.5 dBFS


def noise_seed():
    """Fixed noise seed for this mismatch sample (1 for the nominal run)."""
    s = os.environ.get("SIGNOFF_SEED", "").strip()
    return 1000 + (int(s) if s.isdigit() else 0)


def read_held(path, n):
    """The harness's held differences: n finite numbers, one a line."""
    try:
        lines = Path(path).read_text().split()
        held = [float(x) for x in lines]
    except (OSError, ValueError) as e:
        raise ValueError(f"{path}: not held samples ({e})") from None
    if len(held) != n or not all(math.isfinite(x) for x in held):
        raise ValueError(f"{path}: {len(held)} held samples, {n} finite expected")
    return held


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--points", type=int, default=N_SINE, help="points of the spectrum")
    ap.add_argument("--hits", type=int, default=HITS, help="ramp conversions a code")
    args = ap.parse_args()
    n_sine = args.points
    sig_bin = int(round(FIN * n_sine)) | 1
    n_ramp = int(args.hits * 1024 * RAMP)
    run = Path(os.environ["SIGNOFF_DIR"])
    params = run / "sar10_model.par"
    p = characterise(run)
    write_params(p, params)
    vvp = compile_model(run)
    seed = noise_seed()

    sine = run / "codes_sine.txt"
    run_model(vvp, run, params, sine, ["+mode=sine", f"+n={n_sine}", f"+bin={sig_bin}",
                                       f"+amp={AMP:.9g}", f"+seed={seed}", "+noise=1"])
    s = sndr(read_codes(sine, n=n_sine), sig_bin)

    ramp = run / "codes_ramp.txt"
    run_model(vvp, run, params, ramp, ["+mode=ramp", f"+n={n_ramp}", f"+lo={-RAMP}",
                                       f"+hi={RAMP}", f"+seed={seed + 1}", "+noise=1"])
    lin = code_density(read_codes(ramp, n=n_ramp), "ramp")

    held = run / "held_hd3.txt"
    run_model(vvp, run, params, run / "codes_hd3.txt",
              ["+mode=sine", f"+n={HD3_N}", f"+bin={HD3_BIN}", f"+amp={HD3_AMP}", "+noise=0",
               f"+held={held}"])
    model_hd3 = held_hd3(read_held(held, HD3_N), HD3_BIN)["hd3_dbc"]

    print(f"model: sar10_model.sv, parameters from this corner's and sample's block runs; "
          f"{n_sine}-point spectrum, bin {sig_bin}; ramp of {n_ramp} conversions")
    print(f"sndr_db = {s['sndr_db']:.3f}")
    print(f"enob = {s['enob']:.3f}")
    print(f"dnl_lsb = {lin['dnl_lsb']:.4f}")
    print(f"inl_lsb = {lin['inl_lsb']:.4f}")
    print(f"held samples' HD3 at samp_settle's tone (bin {HD3_BIN} of {HD3_N}, {HD3_AMP} V peak): model "
          f"(noise off) and transistors (char_samp; lag {p['samp_tau2'] * 1e9:.4g} ns/V^2, "
          f"{p['samp_tau11'] * 1e15:.4g} fs s/V^2)")
    print(f"model_hd3_dbc = {model_hd3:.3f}")
    print(f"samp_hd3_dbc = {p['samp_hd3_dbc']:.3f}")
    print(f"hd3_err_db = {model_hd3 - p['samp_hd3_dbc']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ModelError, ValueError, KeyError, OSError) as e:
        print(f"model_sndr: {e}", file=sys.stderr)
        sys.exit(1)
