# sar10_afe: the equaliser's off-current doubled the hold droop

**Seen.** With the calibration's first-cut equaliser (two minimum NMOS of 0.15/0.13 um in series
between TOPP and TOPN, gates on EQ), hold_droop at fast_hot, vid = 0.998, printed
droop_mv = 0.918 against 0.40 without it (schematic, `signoff sim signoff/sar10.toml hold_droop
--corner fast_hot --at vid=0.998`). The row's limit is 1 mV.

**Cause.** Early in a full-scale conversion TOPP sits at 1.0, 0.5, 0.25 V while TOPN stays near
0 V, so the open equaliser has up to VREF across it, and its current moves the difference of the
plates directly (nothing cancels it, unlike the samplers' cross-coupled dummies). Off-current
at 1 V, VGS = 0, ff 125 C, from an operating point of stacks of lv NMOS, L = 0.13 um
(`signoff sim build/work/eq.toml eq_dc --corner fast_hot`, schematic):

| stack | 0.15 um | 0.3 um | 0.6 um |
|---|---|---|---|
| 1 device | 1.94 nA | 1.75 nA | 3.35 nA |
| 2 in series | 0.66 nA | 0.51 nA | 0.88 nA |
| 3 in series | 0.40 nA | 0.30 nA | 0.51 nA |
| 4 in series | 0.29 nA | 0.21 nA | 0.36 nA |

Each inner node of a stack lifts in hold and gives the device above it a negative VGS; 0.3 um
leaks less than 0.15 um (narrow-width effect) and conducts more. On-resistance with both ends
near 0 V and VGS = VDD at slow_cold: 7.1 kohm for the first cut, 12.5 kohm for four of 0.3 um.

**Fix.** Four lv NMOS of 0.3/0.13 um in series (XMEQ1..XMEQ4). Closed, the four give a time
constant of about 90 ns on the plates' 7 pF in series at slow_cold, so the 769 ns of CAL_A's c12
leave nothing to see: adc_cal at slow_cold printed eq_res_lsb = 0.00018 from a starting
difference of 0.45 LSB.

**Its share of Cp.** The MSB step of samp_gain read 0.1333 % on sar10_afe and 0.1171 % on the leaf
cells alone at typ, a difference of 2.25 fF; sar10_afe adds 2 fF of estimated wiring on each
top plate, which leaves about 0.25 fF for the equaliser's end device (drain junction and gate
overlap to EQ at 0 V), 0.002 % of the DAC. cdac9's reduced dummy absorbs it with the rest.

**After.** hold_droop at fast_hot: droop_mv = 0.662, 0.562 and 0.662 at vid = -0.998, 0 and
0.998 (schematic, with the reduced dummy of cdac9-gain-dummy.md, `signoff sim
signoff/sar10.toml hold_droop --corner fast_hot`), against 0.40, 0.47 and 0.40 before the
equaliser; drv_settle's settle_lsb = 0.054 there.
