# cmp_offset: the comparator's offset against the supply, after a calibration at 1.2 V

**Question.** The calibration after each reset measures the comparator's offset at the supply of
that moment and the logic subtracts it from every later code. Does a change of VDD within the
range (1.08 to 1.32 V) move the offset enough to need a new calibration?

**Run.** `make supply-offset`: `signoff sim signoff/sar10.toml cmp_offset --corner typ --samples 5
--at vdd=1.08,1.2,1.32` (tt models, 27 C, VREF 1.0 V; the same five fixed-seed mismatch samples at
each supply; cmp_core extracted, the DAC and drivers schematic), 2026-12-21. cmp_offset finds the
trip point by its 12-step search with the real DAC as source, at 0.5 V and 0.05 V common mode.

| sample | offset at 1.2 V, 0.5 / 0.05 V cm, mV | change at 1.08 V, mV | change at 1.32 V, mV |
|---|---|---|---|
| 1 | -0.770 / -0.764 | -0.023 / -0.023 | +0.015 / +0.031 |
| 2 | -0.375 / -0.423 | +0.006 / +0.006 | -0.014 / -0.014 |
| 3 | +4.544 / +4.605 | -0.022 / -0.030 | +0.037 / +0.030 |
| 4 | -3.267 / -3.308 | +0.022 / +0.030 | -0.022 / -0.022 |
| 5 | -3.651 / -3.677 | +0.022 / +0.014 | -0.022 / -0.007 |

The search resolves 0.0078 mV (32 mV / 2^12); the changes are one to five of its steps.

**Answer.** Over the supply range the offset of each sample moves by at most 0.037 mV, 0.019 LSB,
in both directions and at both common modes: the pair's offset, which the supply hardly touches,
dominates, and the second stage's share over A1 moves little. The correction is a whole number of
LSB with 0 to 1 LSB left by its floor; 0.02 LSB more is within the budget's slack (the code
accuracy budget carries 1.0 LSB for the offset left after correction). A supply change within
1.08 to 1.32 V needs no new calibration. Temperature was run the same way
(sar_logic-offset-calibration.md: at most 0.49 mV, 0.25 LSB, over -40 to 125 C).

Not run: the offset against VDD at slow_cold and fast_hot, and with VDD and temperature moving
together; the sampler's and equaliser's injection against VDD, which adc_cal holds only at each
corner's own supply.

**Rerun** after the input pair went to 2.8/0.35 um (doc/notes/cmp_core-kickback-full-scale.md):
`make supply-offset`, 2026-12-22; the extracted netlist's devices changed, so the five samples are
other samples than above.

| sample | offset at 1.2 V, 0.5 / 0.05 V cm, mV | change at 1.08 V, mV | change at 1.32 V, mV |
|---|---|---|---|
| 1 | -0.848 / -0.841 | -0.031 / -0.031 | +0.039 / +0.039 |
| 2 | -1.328 / -1.352 | +0.006 / +0.014 | -0.014 / -0.014 |
| 3 | -3.365 / -3.333 | +0.001 / -0.014 | +0.006 / +0.014 |
| 4 | +1.267 / +1.224 | +0.006 / +0.014 | -0.006 / -0.022 |
| 5 | +7.003 / +7.098 | -0.072 / -0.072 | +0.071 / +0.079 |

At most 0.079 mV (0.041 LSB), in the sample of the largest offset; the answer stands: a supply
change within 1.08 to 1.32 V needs no new calibration.
