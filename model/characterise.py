"""characterise: the real-number model's parameters from this run's corner and mismatch sample.

Runs model/char_afe.sp (front end: DAC steps, settling residue, sampler, droop, equaliser),
model/char_samp.sp (the samplers on samp_settle's tone: their lag) and model/char_cmp.sp (comparator
at five common modes) through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in $SIGNOFF_DIR, and writes the
parameter file that model/sar10_model.sv reads.

    python model/characterise.py [OUT.par]
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.fit import odd_poly, sampler_lag  # noqa: E402
from meas.spectrum import held_hd3  # noqa: E402
from meas.spice import read_figures, require  # noqa: E402

LSB = 2.0 / 1024          # V, 2.0 Vpp differential full scale
VA = 447.5 * LSB          # char_afe's conversions A (+) and B (-)
VC = 149.5 * LSB          # char_afe's samples C (+) and D (-)
VCM = 0.5                 # char_afe's input common mode
CODE_A = 959              # the code of +447.5 LSB; B's (64) has every bit the other way
T_HOLD = 11.5 / 1.3e6     # s, from TRK's fall to the end of c12
KB = 1.380649e-23
CAREA = 1.5e-3            # F/m2, cap_cmim's area term (the kit's cap_carea at typ)
CPERIM = 40e-12           # F/m, its perimeter term (CJSW of cmim_core)
TONE_BIN = 15             # char_samp's tone: 15 periods in its 32 held samples
LAG_MAX = 1e-6            # s: the samplers' constant delay is some 60 ns; half the tone's period 10.7 us


class SimulationError(RuntimeError):
    pass


def _env(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run under signoff (command bench)")
    return value


def run_deck(template, run_dir, name):
    """Write TEMPLATE with the run's header and netlist into RUN_DIR, run ngspice, return its log.

    The header and netlist replace `.include HEADER` and `.include NETLIST`; a deck without them
    (a bench of benches/) gets them after its title line.
    """
    lines = Path(template).read_text().splitlines()
    head = ".include " + _env("SIGNOFF_HEADER")
    cells = ".include " + _env("SIGNOFF_NETLIST")
    if ".include HEADER" in lines:
        lines = [head if ln == ".include HEADER" else cells if ln == ".include NETLIST" else ln
                 for ln in lines]
    else:
        lines = lines[:1] + [head, cells] + lines[1:]
    deck = Path(run_dir) / f"{name}.sp"
    log = Path(run_dir) / f"{name}.log"
    deck.write_text("\n".join(lines).replace("$ROOT", str(ROOT)) + "\n")
    with open(log, "w") as out:
        rc = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=out,
                            stderr=subprocess.STDOUT).returncode
    body = log.read_text(errors="replace")
    bad = [ln for ln in body.splitlines()
           if re.match(r"\s*(error|Error|ERROR)\b", ln) or "timestep too small" in ln]
    if rc != 0 or bad:
        raise SimulationError(f"{deck}: ngspice exit {rc}; " + "; ".join(bad[:3]))
    return body


# the figures that the characterisation decks echo; ngspice's own meas lines are not read
FIGURE_LINE = re.compile(r"\s*(hold_|samp_|step_|lag_|droop_|eq_|cmp_)\w* = ")


def figures(log):
    """The decks' echoed figures of a log."""
    return read_figures("\n".join(ln for ln in log.splitlines() if FIGURE_LINE.match(ln)) + "\n")


def top_plate_capacitance(netlist):
    """Capacitance of one cdac9 (its top plate to all bottom plates and the dummy), F."""
    text = Path(netlist).read_text()
    m = re.search(r"^\.subckt cdac9 .*?^\.ends", text, re.S | re.M | re.I)
    if not m:
        raise SimulationError(f"{netlist}: no cdac9")
    c = 0.0
    for w, l in re.findall(r"cap_cmim\s+w=([0-9.eE+-]+)\s+l=([0-9.eE+-]+)", m.group(0)):
        w, l = float(w), float(l)
        c += CAREA * w * l + CPERIM * 2 * (w + l)
    if c <= 0:
        raise SimulationError(f"{netlist}: no cap_cmim in cdac9")
    return c


def afe_params(fig):
    """Sampler, DAC steps and residue, droop and equaliser from char_afe's figures."""
    names = ["hold_a", "hold_b", "hold_c", "hold_d", "samp_cm_v", "eq_v", "droop_0", "droop_1"]
    for k in range(9):
        for q in (0, 1):
            names += [f"step_p_{k}{q}", f"step_n_{k}{q}", f"lag_p_{k}{q}", f"lag_n_{k}{q}"]
    require(fig, names)
    p = {}
    off, g1, g3 = odd_poly([VA, -VA, VC, -VC],
                           [fig["hold_a"], fig["hold_b"], fig["hold_c"], fig["hold_d"]])
    p["samp_off"], p["samp_g1"], p["samp_g3"] = off, g1, g3
    p["samp_cm"] = fig["samp_cm_v"] - VCM
    # bit k is set down after decision 8 - k, whose outcome is bit k + 1 of the code: P in A
    # where that bit of 959 is 1, else in B; N the other way
    for k in range(9):
        qp = 0 if (CODE_A >> (k + 1)) & 1 else 1
        qn = 1 - qp
        # the step as the next decision sees it, plus what the driver still settles after it
        p[f"wp{k}"] = fig[f"step_p_{k}{qp}"] + fig[f"lag_p_{k}{qp}"]
        p[f"wn{k}"] = fig[f"step_n_{k}{qn}"] + fig[f"lag_n_{k}{qn}"]
        p[f"wres{k}"] = (fig[f"lag_p_{k}{qp}"] + fig[f"lag_n_{k}{qn}"]) / 2
    # the plates' net drift over a conversion's hold (11.5 cycles), against the held input:
    # A held +VA, B -VA
    ra, rb = fig["droop_0"] / T_HOLD, fig["droop_1"] / T_HOLD
    p["droop_r0"] = (ra + rb) / 2
    p["droop_r1"] = (ra - rb) / (2 * VA)
    p["eq_inj"] = fig["eq_v"]
    return p


def samp_params(fig, static):
    """The samplers' lag from char_samp's held samples of its tone, the static terms held.

    Returns samp_tau2 and samp_tau11 (the model's keys) and, for the record, samp_tau0 (the constant
    delay, which the model leaves out) and the held samples' third harmonic as samp_settle reads it:
    samp_hd3_dbc, with its parts in phase with a static cubic's and in quadrature (V).
    """
    require(fig, ["samp_fin", "samp_adiff", "samp_tone0", "samp_t1", "samp_tconv", "samp_nrec"])
    n = int(fig["samp_nrec"])
    if n != fig["samp_nrec"] or n < 8:
        raise SimulationError(f"char_samp: samp_nrec = {fig['samp_nrec']}")
    require(fig, [f"samp_h_{m}" for m in range(n)])
    held = [fig[f"samp_h_{m}"] for m in range(n)]
    t = [fig["samp_t1"] + m * fig["samp_tconv"] for m in range(n)]
    w, a, t0 = 2 * math.pi * fig["samp_fin"], fig["samp_adiff"], fig["samp_tone0"]

    def source(x):
        ph = w * (x - t0)
        return a * np.sin(ph), a * w * np.cos(ph)

    lag = sampler_lag(t, held, source, static["samp_off"], static["samp_g1"], static["samp_g3"],
                      LAG_MAX)
    hd3 = held_hd3(held, TONE_BIN)
    return {"samp_tau2": lag["tau2"], "samp_tau11": lag["tau11"], "samp_tau0": lag["tau0"],
            "samp_hd3_dbc": hd3["hd3_dbc"], "samp_hd3_cubic_v": hd3["cubic_v"],
            "samp_hd3_lag_v": hd3["lag_v"]}


def cmp_params(fig):
    """Comparator table: trip point (offset), noise and decision time at five common modes."""
    p = {"cmp_n": 5}
    tdec = 0.0
    for q in range(5):
        require(fig, [f"cmp_vcm_{q}", f"cmp_trip_{q}", f"cmp_sig_{q}", f"cmp_tdec_{q}",
                      f"cmp_a1_{q}"])
        if not fig[f"cmp_sig_{q}"] > 0 or not fig[f"cmp_tdec_{q}"] > 0:
            raise SimulationError(f"char_cmp: noise or decision time not positive at q = {q}")
        p[f"cmp_vcm{q}"] = fig[f"cmp_vcm_{q}"]
        p[f"cmp_ofs{q}"] = fig[f"cmp_trip_{q}"]
        p[f"cmp_sig{q}"] = fig[f"cmp_sig_{q}"]
        tdec = max(tdec, fig[f"cmp_tdec_{q}"])
    p["cmp_tdec"] = tdec
    return p


def characterise(run_dir, tone=True):
    """All of the model's parameters for this run's corner and sample; returns a dict.

    tone=False leaves char_samp out: samp_tau2 and samp_tau11 are 0, for inputs that do not move
    while TRK is high (DC levels), and samp_tone says so.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    temp = float(_env("SIGNOFF_TEMP"))
    p = {"vref": vref}
    p.update(afe_params(figures(run_deck(ROOT / "model/char_afe.sp", run_dir, "char_afe"))))
    if tone:
        p.update(samp_params(figures(run_deck(ROOT / "model/char_samp.sp", run_dir, "char_samp")), p))
    else:
        p["samp_tau2"] = p["samp_tau11"] = 0.0
        p["samp_tone"] = ("char_samp not run: samp_tau2 and samp_tau11 are 0, the sampler's lag "
                          "needs a slope and DC levels have none")
    p.update(cmp_params(figures(run_deck(ROOT / "model/char_cmp.sp", run_dir, "char_cmp"))))
    # kT/C of the sampled charge, both plates: 2 kT / C differential
    c_top = top_plate_capacitance(_env("SIGNOFF_NETLIST"))
    p["ktc_sigma"] = math.sqrt(2 * KB * (temp + 273.15) / c_top)
    return p


KEYS = (["vref", "samp_g1", "samp_g3", "samp_off", "samp_cm", "samp_tau2", "samp_tau11", "ktc_sigma"]
        + [f"wp{k}" for k in range(9)] + [f"wn{k}" for k in range(9)]
        + [f"wres{k}" for k in range(9)] + ["droop_r0", "droop_r1", "cmp_n"]
        + [f"cmp_{x}{q}" for x in ("vcm", "ofs", "sig") for q in range(5)]
        + ["cmp_tdec", "eq_inj"])


def write_params(p, path, note=""):
    """The parameter file: one `name value` a line, SI units."""
    missing = [k for k in KEYS if k not in p]
    if missing:
        raise SimulationError("parameters missing: " + ", ".join(missing))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED", "").strip() or "none (nominal devices)"
    lines = [f"# sar10_model parameters, written by model/characterise.py: corner {corner}, "
             f"mismatch sample {seed}{note}"]
    if "samp_tone" in p:
        lines.append(f"# {p['samp_tone']}")
    if "samp_hd3_dbc" in p:
        lines.append(f"# char_samp, transistors: held samples' HD3 {p['samp_hd3_dbc']:.2f} dBc "
                     f"(in phase with a cubic {p['samp_hd3_cubic_v'] * 1e6:+.2f} uV, in quadrature "
                     f"{p['samp_hd3_lag_v'] * 1e6:+.2f} uV); constant delay {p['samp_tau0'] * 1e9:.2f} ns")
    lines += [f"{k} {p[k]:.9g}" for k in KEYS]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    run_dir = Path(_env("SIGNOFF_DIR"))
    out = Path(argv[1]) if len(argv) > 1 else run_dir / "sar10_model.par"
    p = characterise(run_dir)
    write_params(p, out)
    for k in KEYS:
        print(f"{k} = {p[k]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (SimulationError, ValueError) as e:
        print(f"characterise: {e}", file=sys.stderr)
        sys.exit(1)
