# sample_boot: switch length and width against droop (DR5)

The plan asked for a long-L switch to cut the off-current. On SG13G2's sg13_lv_nmos the opposite
holds: the off-current at VGS = 0 grows with L (reverse short-channel effect; VT is 0.46 V at
L = 0.13 um and 0.25 V at L = 1 um at typ). Off-current at VDS = 1.0 V, VGS = 0, W = 1 um, from a
DC sweep run through `signoff sim build/work/samp.toml leak` (a scratch deck):

| L (um) | fast_hot (nA) | typ (pA) |
|---|---|---|
| 0.13 | 5.9 | 23 |
| 0.2 | 17.7 | 66 |
| 0.3 | 31.7 | 138 |
| 0.5 | 40.5 | 220 |
| 1 | 35.7 | 254 |
| 2 | 24.5 | 219 |

A stack of two minimum-L devices leaks 1.49 nA (W = 1 um each) against 2.95 nA for one device of
the same on-resistance (W = 0.5 um), so the switch and its dummy are two-device stacks at
L = 0.13 um. Narrow devices leak more per um (W = 0.15 um: 12.9 nA/um).

Failure met: with W = 1 um stacks, hold_droop at fast_hot, vid = 0.998, gave 0.91 mV against the
1 mV row (schematic, with a scratch stand-in for cmp_core that was not yet built). Cause: early in a
full-scale conversion TOPP is high while VIN is near 0, and the cross-coupled dummies leak at their
full VGS = 0 current (P dummy from TOPP to VIN, N dummy from VIP into TOPN); at mid-scale the P
dummy adds to the P switch once TOPP has stepped to 0. Fix: W = 0.6 um; hold_droop at fast_hot
(sar10_afe with cmp_core) reads 0.40, 0.47 and 0.40 mV at vid = -0.998, 0 and 0.998. The cost is
on-resistance (about 3 kohm at typ): settling still leaves 0.006 LSB at slow_cold and HD3 is
below -88 dBc.
