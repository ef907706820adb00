"""Writes the synthetic inputs of tests/cases (fixed seed): run from the repository root.

codes_*.txt   codes files, good and garbled (read_codes)
sine_4096.txt 10-bit codes of a -0.5 dBFS sine in bin 2039 of 4096, ideal quantiser
ramp_48.txt   10-bit codes of a ramp over more than full scale, 48 hits a code, code 300
              1.25 LSB wide and code 301 0.75 LSB
cmp_vcm.csv   comparator offset and noise against common mode, three corners
figures_*.log ngspice logs, good and garbled (read_figures)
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


if __name__ == "__main__":
    main()
