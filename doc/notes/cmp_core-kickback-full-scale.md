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
