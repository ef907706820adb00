"""Writes the synthetic inputs of tests/cases (fixed seed): run from the repository root.

codes_*.txt   codes files, good and garbled (read_codes)
sine_4096.txt 10-bit codes of a -0.5 dBFS sine in bin 2039 of 4096, ideal quantiser
ramp_48.txt   10-bit codes of a ramp over more than full scale, 48 hits a code, code 300
              1.25 LSB wide and code 301 0.75 LSB
cmp_vcm.csv   comparator offset and noise against common mode, three corners
figures_*.log ngspice logs, good and garbled (read_figures)
results*.toml a configuration and its included limits, three corners (doc/results.py)
results_*.csv values.csv files: known min/typ/max, a row with samples, a missing row; garbled
"""

import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent


def write_codes(name, codes):
    (HERE / name).write_text("".join(f"{int(c)}\n" for c in codes))


def main():
    rng = np.random.default_rng(1241)
    n = np.arange(4096)
    a = 512 * 10 ** (-0.5 / 20)
    sine = np.floor(a * np.sin(2 * np.pi * 2039 * n / 4096 + 0.3) + rng.normal(0, 0.3, 4096)) + 512
    write_codes("sine_4096.txt", np.clip(sine, 0, 1023))

    t = np.arange(1, 1024, dtype=float) - 512          # ideal transitions T[1..1023], LSB
    t[300] += 0.25                                      # T[301]: code 300 wider, 301 narrower
    x = -515 + (np.arange(1030 * 48) + 0.5) / 48        # over full scale at both ends
    write_codes("ramp_48.txt", np.searchsorted(t, x, side="right"))

    write_codes("codes_ok_15.txt", [0, 1, 511, 512, 1023, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16])
    (HERE / "codes_empty.txt").write_text("")
    (HERE / "codes_not_integer.txt").write_text("511\n512\n51.5\n513\n")
    (HERE / "codes_1024.txt").write_text("1022\n1023\n1024\n1023\n")
    write_codes("codes_short.txt", [512] * 15)          # read with n=16

    rows = ["vcm_v,ofs_mv,sig_mv,corner"]
    for corner, o0, s0 in (("typ", 0.20, 0.29), ("slow_cold", 0.25, 0.23), ("fast_hot", 0.15, 0.38)):
        for vcm in (0.5, 0.25, 0.1, 0.05, 0.03, 0.003):
            rows.append(f"{vcm},{o0 + 0.12 * (0.5 - vcm):.4f},{s0 + 0.02 * (0.5 - vcm):.4f},{corner}")
    (HERE / "cmp_vcm.csv").write_text("\n".join(rows) + "\n")

    write_results()


RESULTS_LIMITS = """\
# doc/results.py's test: the locked part. Included as cases/results_limits.toml (relative to
# tests/, the folder above the configuration's own).
kind = "models"

[[corner]]
name = "typ"

[[corner]]
name = "slow_cold"

[[corner]]
name = "fast_hot"

[[spec]]
name = "codes"
figure = "dc.err_lsb"
max = 2
unit = "LSB"
about = "largest code error"

[[spec]]
name = "noise"
figure = "nz.noise_mv"
max = 0.7
unit = "mV rms"
cell = "core"
at = {vcm = [0.5, 0.05]}
about = "noise | an estimate"

[[spec]]
name = "sndr"
figure = "model_sndr.sndr_db"
min = 56
unit = "dB"
about = "SNDR, model"
"""

RESULTS_CONFIG = """\
# doc/results.py's test: the project's part.
include = "cases/results_limits.toml"

[[cell]]
name = "core"
layout = "core.gds"
parasitics = "c"

[[bench]]
name = "dc"
deck = "dc.sp"

[[bench]]
name = "nz"
deck = "nz.sp"

[[bench]]
name = "ofs"
deck = "ofs.sp"

[[bench]]
name = "mg"
deck = "mg.sp"

[[bench]]
name = "model_sndr"
command = "true"

[[spec]]
name = "offset"
figure = "ofs.shift_mv"
max = 1
unit = "mV"
cell = "core"
samples = 3
about = "offset shift"

[[spec]]
name = "margin"
figure = "mg.margin_mv"
min = 100
unit = "mV"
corners = ["slow_cold"]
reason = "least headroom there"
about = "tail margin"
"""

# codes: typ 1.5, slow_cold 0.5, fast_hot 1.9 (min 0.5, typ 1.5, max 1.9, met), in no sorted order.
# noise: worst at typ is vcm=0.05 (0.31). offset: typ samples 0.2 0.6 0.4 (median 0.4), fast_hot
# sample 2 at 1.2 misses 1. margin: slow_cold only. sndr: no figure.
RESULTS_VALUES = """\
row,where,value,unit,netlist
codes,fast_hot,1.9,LSB,schematic
codes,typ,1.5,LSB,schematic
codes,slow_cold,0.5,LSB,schematic
noise,typ vcm=0.5,0.29,mV rms,configured
noise,typ vcm=0.05,0.31,mV rms,configured
noise,slow_cold vcm=0.5,0.22,mV rms,configured
noise,slow_cold vcm=0.05,0.23,mV rms,configured
noise,fast_hot vcm=0.5,0.38,mV rms,configured
noise,fast_hot vcm=0.05,0.37,mV rms,configured
offset,typ sample 1,0.2,mV,schematic
offset,typ sample 2,0.6,mV,schematic
offset,typ sample 3,0.4,mV,schematic
offset,slow_cold sample 1,0.3,mV,schematic
offset,slow_cold sample 2,0.1,mV,schematic
offset,slow_cold sample 3,0.2,mV,schematic
offset,fast_hot sample 1,0.9,mV,schematic
offset,fast_hot sample 2,1.2,mV,schematic
offset,fast_hot sample 3,0.5,mV,schematic
margin,slow_cold,135,mV,schematic
"""


def write_results():
    (HERE / "results_limits.toml").write_text(RESULTS_LIMITS)
    (HERE / "results.toml").write_text(RESULTS_CONFIG)
    (HERE / "results_values.csv").write_text(RESULTS_VALUES)
    # a line cut short in the middle of the file
    lines = RESULTS_VALUES.splitlines()
    lines[5] = "noise,typ vcm=0.05,0.3"
    (HERE / "results_garbled.csv").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
