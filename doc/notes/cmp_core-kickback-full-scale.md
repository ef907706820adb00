# cmp_core: kickback over 0.5 mV at the first decision of a full-scale input

**Seen.** cmp_kickback, the front end as sar10 has it (sar10_afe: sample_boot on the plates, the
equaliser, the wire loads), cmp_core extracted, the first decision of a conversion at 0.5 V common
mode with every bottom plate on VREF, the peak over CMPCLK's high half:

| vid, V | typ | slow_cold | fast_hot |
|---|---|---|---|
| +0.999 | 0.507 | 0.356 | 0.653 |
| -0.999 | 0.548 | 0.393 | 0.698 |
| +0.1 | 0.327 | 0.296 | 0.298 |
| -0.1 | 0.367 | 0.339 | 0.336 |
| +0.001 | 0.016 | 0.007 | 0.019 |

kick_mv in mV; run `signoff sim signoff/sar10.toml cmp_kickback --corner typ,slow_cold,fast_hot
--at vid=0.999,-0.999,0.1,-0.1,0.001`. The row is 0.5 mV. The deck had run at 1 mV alone, where
the pair is balanced.

The deck's time step matters: at fast_hot and -0.999 V the same circuit read 0.546 mV with a 2 ns
largest step, 0.620 with 0.2 ns, 0.631 with 0.1 ns, 0.661 with 0.05 ns, 0.689 with 0.02 ns and 0.697
with 0.01 ns. The deck now holds its step under 10 ps for 5 ns from CMPCLK's rise and for 8 ns
about the decision, which a first run finds (0.698 mV).

**Cause.** Read on a probe of that run (fast_hot, -0.999 V: TOPP 0, TOPN 1.0 V, so M1 conducts and
M2 is cut off), the plates' difference against its value before the clock:

| ns after CMPCLK | SRC, V | DP, V | kick, mV |
|---|---|---|---|
| 3 | 0.42 | -0.01 | 0.17 |
| 15 | 0.47 | 0.41 | 0.20 |
| 23.0 | 0.59 | 0.57 | 0.43 |
| 23.17 (DONE rising) | 0.61 | 0.58 | 0.70 |
| 23.3 | 0.59 | 0.58 | 0.23 |

1. The conducting device's channel charge. Before the clock SRC sits at 0.15 V and the pair is
   off; once the tail pushes SRC up, M1 alone inverts (M2's gate is a volt higher), and the
   charge of its channel comes from TOPP: 0.17 mV by 3 ns. As DP nears SRC, M1 goes into triode,
   the tail lifts SRC to 0.59 V to pass its current, and the channel grows along the whole device:
   0.43 mV at the decision. At a small input both devices do the same and the plates move
   together; with the input steered, it is all on one plate. It grows with the gate's area.
2. The tail switch's gate edge. MS sat between the tail MT and SRC; DONE's 0.15 ns rise reached
   SRC through MS's gate capacitance, and M1, in triode, passed the step to TOPP: a spike of
   0.27 mV over 0.2 ns at the decision.

**Trials on the old layout's extraction.** Its netlist edited by hand, the wiring capacitance kept:
the pair's W and L scaled together (W/L 8 kept, so its weak inversion and gm/I stay), and MS and
MT's places swapped. cmp_kickback at +-0.999 / +-0.1 / 0.001 V, kick_mv in mV, 2026-12-22; the
single trials ran at fast_hot only, and their figure is the largest they printed:

| trial | typ | slow_cold | fast_hot |
|---|---|---|---|
| MS on the VDD side of MT, pair 4/0.5 um | - | - | 0.49 |
| pair 2.8/0.35 um (1 um2), MS as it was | - | - | 0.39 |
| both | 0.197 / 0.215 / 0.065 / 0.082 / 0.017 | 0.150 / 0.167 / 0.060 / 0.075 / 0.009 | 0.252 / 0.266 / 0.065 / 0.085 / 0.020 |
| both, pair 2/0.25 um (0.5 um2) | - | - | 0.15 |

The swap alone leaves the channel charge, 0.49 mV at fast_hot with no margin; halving the area
alone leaves the DONE spike. Both: 0.27 mV. A quarter of the area gains 0.1 mV more but the
offset grows as 1/sqrt(WL) and flicker noise with it; the calibration takes offset up to -31 to
+29 mV, so the pair's area is set by kickback and noise, not offset.

**Fix.** xschem/cmp_core.sch: M1/M2 2.8/0.35 um, ng 2 (1 um2 a side, was 4/0.5 um, 2 um2); the
tail stack VDD - MS (DONE) - TAILS - MT (CLKB) - SRC, so that DONE's edge lands on TAILS behind
MT's 3 um channel. layout/cmp_core.tcl redrawn to match: the pair's fingers at 1.4/0.35 um with its
dummies, MT's left strip on the axis at SRC, MS beside it on the VDD side, DONE in M4 over R4 to
MS's gate, CLKB in M5 to MT's gate (DRC and LVS clean, `signoff run signoff/cmp_core.toml --only
drc,lvs`; 498 um2 as before). benches/cmp_margin.sp's monitor copies follow the new terminals.

Drawn and extracted, 2026-12-22 (`signoff sim signoff/sar10.toml cmp_kickback --corner
typ,slow_cold,fast_hot --at vid=0.999,-0.999,0.1,-0.1,0.001`; cdac9's dummy still at 2.265 um,
below), kick_mv in mV:

| vid, V | typ | slow_cold | fast_hot |
|---|---|---|---|
| +0.999 | 0.211 | 0.161 | 0.267 |
| -0.999 | 0.211 | 0.160 | 0.266 |
| +0.1 | 0.073 | 0.066 | 0.073 |
| -0.1 | 0.073 | 0.066 | 0.073 |
| +0.001 | 0.012 | 0.009 | 0.012 |

Between those points, the same day (`--at vid=0.5,-0.5,0.3,-0.3,0.03,-0.03,0.01`), kick_mv rises
with the input's magnitude and is the same for either sign within 0.001 mV: at 0.01 / 0.03 / 0.3 /
0.5 V 0.012 / 0.027 / 0.103 / 0.116 mV at typ, 0.010 / 0.026 / 0.080 / 0.090 at slow_cold and
0.013 / 0.027 / 0.119 / 0.145 at fast_hot. Full scale is the largest.

The other comparator rows on the same extraction, the same day: noise at 0.5 / 0.05 / 0.003 V
0.320 / 0.318 / 0.321 mV rms at typ, 0.414 mV rms at most (fast_hot; was 0.386), from the pair's
larger 1/f and thermal share (cin_mid 5.9 fF, was 9.7); offset shift at most 0.171 mV over 30
samples, repeat 0; decision at 0.5 V, slow_cold 63.6 ns; tail Vds at 0.5 V, slow_cold 128 mV
(row 100 mV; was 135); pair margin at 0 V, fast_hot 81 mV; energy at typ 238.5 fJ. The offset of
the 30 samples spans -3.5 to +7.6 mV at either common mode, inside the correction's range.

The smaller pair takes about 2.8 fF off each plate's parasitic capacitance, which moved the
sampler's gain by -0.02 %; cdac9's dummy is retrimmed for it (cdac9-gain-dummy.md).
