# cmp_core layout: clock and DONE wiring beside one drain decided 1 mV the wrong way

**Seen.** The first extraction of layout/cmp_core.tcl matched the schematic in LVS, and its
wiring capacitance broke the comparator. `signoff run signoff/cmp_core.toml`, cmp_noise at typ,
0.5 V common mode, extracted: with 1 mV in, OUTN never fell (the measure tdec found nothing) and
the first stage's drains parted the wrong way, a1 = -6.29 where the schematic gives +4.69 (same
bench, `signoff sim signoff/sar10.toml cmp_noise --corner typ`, schematic with its estimated wire
loads). After the first fix the same run decided, but it read tint_ns = 0.15 (schematic 22.8): the
XP/XN common mode fell through 0.9 VDD at the clock edge itself, and the noise estimate (2.94 mV
rms at typ) followed that wrong window.

**Cause.** Magic's extraction of the first cut (coupling capacitance, fF):

| net | to CLKB | to DONE | total wiring |
|---|---|---|---|
| DP | 0.03 | below 0.02 | 7.10 |
| DN | 0.42 | 1.03 | 7.93 |
| XP | 0.22 | - | 2.67 |
| XN | 0.98 | 0.04 | 3.19 |

DONE and CLKB climbed the right-hand side to the tail devices, 0.6 um beside DN's line for about
11 um, and the CLKB track of the routing channel ran beside the XN segment for 4.7 um (XP: 1 um).
CLKB falls as the evaluation starts: 0.42 fF x 1.2 V on DN's 45 fF is about 11 mV, some 2 mV at
the input. On XP/XN, 0.85 fF of CLKB on about 8 fF took 0.12 V off the precharge at the edge.

**Fix.** No clock or DONE line runs beside one side's node only. The channel's tracks are ordered
CLKB, CLK, LP, LN, CLK, OUTP/OUTN, XP/XN with BP/BN, DP/DN: the clocks stay away from XP/XN and
DP/DN, and each latch node has one CLK track beside it. The clock inverter's CLK and CLKB links
(right end) have mirror-image stubs at the left end, the n-well and the R4 rail are symmetric, and
the tail devices moved under the pair (row R3), so DONE and CLKB no longer leave the lower half.
After the fix (same run, extracted): DP 7.36 fF and DN 7.39 fF of wiring, CLKB 0.258 and 0.266 fF;
XP and XN 2.82 and 2.83 fF, CLKB 0.424 and 0.425 fF; tint_ns = 24.6 and a1 = 4.38 at typ, 0.5 V.

**What is left.** The cmp_noise deck at typ, 0.5 V, run by hand on the same extracted netlist with
vid = +1 mV and -1 mV, gives a1 = 4.382 and 4.965: the extracted core has a systematic offset of
-0.06 mV (input-referred; the schematic's nominal trip point is within 0.004 mV). Not mirror-symmetric in the
drawing, and a candidate for it: the DP/DN cross-over in the gap of the pair, DP in M2 and DN in
M3; it was not traced further. The offset shift between 0.5 V and 0.05 V common mode
stays small (cmp_offset, two samples at typ, extracted: 0.014 and 0.022 mV).
