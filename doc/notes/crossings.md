# Crossings of the ranges: each block's shortest benches, once, outside CI

Run: `make crossings` (sweeps/crossings.toml: the benches of signoff/sar10.toml at four corners
that the specification's ranges allow and its three corners leave out), cmp_core extracted, the
other leaves schematic, 2026-12-22 (input pair 2.8/0.35 um, cdac9's dummy 2.635 um). Corners:
ss_hv_cold = ss, 1.32 V, -40 C, res and cap wcs; ff_lv_hot = ff, 1.08 V, 125 C, res and cap bcs;
tt_rc_wcs and tt_rc_bcs = tt, 1.2 V, 27 C with the passives at their two ends. The limits are those of the rows in signoff/sar10.toml.

| bench: figure | limit | ss_hv_cold | ff_lv_hot | tt_rc_wcs | tt_rc_bcs |
|---|---|---|---|---|---|
| samp_stress: vmax_v | <= 1.32 V | **1.369** | 1.111 | 1.233 | 1.234 |
| samp_gain: cp_gain_pct | +-0.045 % | -0.0071 | +0.0058 | -0.0068 | +0.0042 |
| samp_gain: inj_lsb | <= 0.2 LSB | 0.018 | 0.028 | 0.017 | 0.019 |
| hold_droop: droop_mv, vid -0.998 / 0.998 | <= 1 mV | 0.018 / 0.019 | 0.657 / 0.656 | 0.005 / 0.005 | 0.009 / 0.009 |
| hold_droop: settle_lsb, vid 0.998 | <= 0.1 LSB | 0.0015 | 0.053 | 0.0002 | 0.0005 |
| cmp_kickback: kick_mv, 1 mV | <= 0.5 mV | 0.014 | 0.009 | 0.011 | 0.012 |
| cmp_kickback: kick_mv, vid +0.999 / -0.999 / +0.1 / -0.1 V | <= 0.5 mV | 0.249 / 0.248 / 0.115 / 0.118 | 0.191 / 0.191 / 0.052 / 0.053 | 0.198 / 0.197 / 0.068 / 0.068 | 0.226 / 0.226 / 0.079 / 0.080 |
| cmp_noise: noise_mv at 0.5 / 0.05 / 0.003 V (estimate) | <= 0.7 mV | 0.240 / 0.251 / 0.254 | 0.471 / 0.446 / 0.452 | 0.320 / 0.318 / 0.321 | 0.320 / 0.318 / 0.321 |
| cmp_margin: decision at 0.5 / 0 V | <= 100 ns | 31.1 / 23.2 | 50.6 / 39.9 | 40.9 / 30.7 | 40.9 / 30.7 |
| cmp_margin: pair margin at 0.5 / 0 V | >= 0 mV | 626 / 171 | 506 / 66 | 581 / 130 | 581 / 130 |
| cmp_margin: tail Vds at 0.5 / 0 V | >= 100 mV | 307 / 727 | 310 / 720 | 290 / 705 | 290 / 705 |
| cmp_margin: energy | <= 400 fJ (typ) | 259 | 333 | 239 | 239 |

cmp_noise is the same at both passive ends: its deck holds the core alone, whose extracted
wiring capacitance does not follow the cap corner. The logic is judged in d_cosim and by the
flow's slack at the slow and fast libraries, so no crossing was run for it.

**Missed: sampler stress at ss, 1.32 V, -40 C.** 1.369 V between two terminals of a sample_boot
device, against 1.32 V. The boosted gate reaches about VDD + VIN, and at 1.32 V the overshoots of
the cell's own logic nodes and of the kit buffer's TRK add to it as they do at fast_hot (1.342 V
there; doc/notes/sample_boot-stress.md, attempts 1 to 5). Not mended here: the row sampler_stress
stays open, and this crossing is listed in signoff/pending (crossings:samp_stress:ss_hv_cold).

**The narrowest margins elsewhere.** The input pair's margin at 0 V common mode falls to 66 mV at
ff, 1.08 V, 125 C (130 mV at typ), and the comparator's noise at 0.5 V is 0.471 mV there, the
largest of any corner run, inside the row's 0.7 mV and over the plan's 0.45 mV target.
