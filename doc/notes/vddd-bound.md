# VDDD apart from VDD: how far the two may differ

**Question.** VDDD supplies the logic, its CLK and RST_N input buffers and the output buffers; VDD
the front end. The logic's outputs reach the front end's kit buffers on VDD with no level shifter
(spice/sar10_afe.spice: sg13g2_buf_2 on TRK and CMPCLK, sg13g2_buf_1 on EQ and on the 18 driver
inputs), and the decision comes back from buffers on VDD into one logic gate on VDDD (CMPP and
CMPN into a sg13g2_nor2b_1, dec = cmp_p | ~cmp_n). With VDDD below VDD a high input leaves the
buffer's input PMOS partly on (crowbar from VDD); above, the logic's gate takes the crowbar from
VDDD. The datasheet lets a user keep VDDD apart from VDD (section Pins) and gives no bound.

**Run.** `make vddd`: `signoff sim sweeps/pins.toml vddd_levels --corner typ,slow_cold,fast_hot
--at vdd=1.08,1.2,1.32 --at dvd=-0.4,...,0.3 -j 2` (126 runs), 2026-12-22; the kit cells and
cmp_core extracted, bp_drv and cdac9 schematic, nominal devices. benches/vddd_levels.sp builds
three paths as sar10 and sar10_afe do, each crossing cell on a supply of its own: A, DP8 (a buf_1
standing for its flop, and nor2_1 on VDDD) into XBP8 (buf_1 on VDD) driving bit 8's driver and a
cdac9; B, CLK's buf_1 and cmp_clk's nor2b_1 on VDDD into XBCLK (buf_2 on VDD) clocking cmp_core;
C, cmp_core's NAND latch and its buf_1 pair on VDD into the logic's nor2b_1 on VDDD, the
decisions alternating. VDD as given, VDDD = VDD + dvd, both ramped from 0. Static currents are
averages over the last 100 ns of a state; delays from the buffer's input at VDDD/2 to its output
at VDD/2. Process and temperature are the corner's; VDD is swept at each.

XBP8 (buf_1) from VDD with its input high, nA (input low, dvd = 0: 0.074 / 0.094 / 0.124 at typ,
0.003 / 0.006 / 0.010 at slow_cold, 17.3 / 18.9 / 20.6 at fast_hot, at 1.08 / 1.2 / 1.32 V):

| VDDD - VDD, V | typ 1.08 | typ 1.2 | typ 1.32 | slow_cold 1.08 | slow_cold 1.2 | slow_cold 1.32 | fast_hot 1.08 | fast_hot 1.2 | fast_hot 1.32 |
|---|---|---|---|---|---|---|---|---|---|
| -0.40 | 839 | 930 | 1026 | 15.6 | 18.2 | 21.2 | 7094 | 7509 | 7919 |
| -0.30 | 75.9 | 85.0 | 95.3 | 0.495 | 0.579 | 0.681 | 2223 | 2382 | 2547 |
| -0.25 | 21.0 | 23.5 | 26.4 | 0.095 | 0.115 | 0.141 | 1060 | 1143 | 1232 |
| -0.20 | 5.83 | 6.55 | 7.38 | 0.023 | 0.032 | 0.045 | 459 | 497 | 539 |
| -0.15 | 1.66 | 1.88 | 2.15 | 0.010 | 0.017 | 0.028 | 188 | 204 | 222 |
| -0.10 | 0.505 | 0.594 | 0.715 | 0.008 | 0.014 | 0.025 | 76.7 | 83.5 | 90.9 |
| -0.05 | 0.185 | 0.236 | 0.315 | 0.008 | 0.014 | 0.024 | 32.8 | 35.8 | 39.1 |
| +0.00 | 0.095 | 0.136 | 0.204 | 0.008 | 0.014 | 0.024 | 15.8 | 17.2 | 19.0 |
| +0.05 | 0.070 | 0.108 | 0.172 | 0.008 | 0.014 | 0.024 | 9.12 | 10.0 | 11.1 |
| +0.10 | 0.063 | 0.100 | 0.164 | 0.008 | 0.014 | 0.024 | 6.51 | 7.21 | 8.07 |
| +0.15 | 0.061 | 0.098 | 0.162 | 0.008 | 0.014 | 0.024 | 5.49 | 6.09 | 6.86 |
| +0.20 | 0.060 | 0.098 | 0.162 | 0.008 | 0.014 | 0.025 | 5.08 | 5.65 | 6.39 |
| +0.25 | 0.060 | 0.098 | 0.163 | 0.008 | 0.014 | 0.025 | 4.91 | 5.48 | 6.20 |
| +0.30 | 0.060 | 0.099 | 0.165 | 0.008 | 0.014 | 0.025 | 4.85 | 5.41 | 6.14 |

XBCLK (buf_2) from VDD with its input high, nA (input low, dvd = 0: 0.133 / 0.169 / 0.225,
0.005 / 0.010 / 0.017, 32.0 / 34.9 / 38.0):

| VDDD - VDD, V | typ 1.08 | typ 1.2 | typ 1.32 | slow_cold 1.08 | slow_cold 1.2 | slow_cold 1.32 | fast_hot 1.08 | fast_hot 1.2 | fast_hot 1.32 |
|---|---|---|---|---|---|---|---|---|---|
| -0.40 | 1027 | 1138 | 1257 | 19.4 | 22.6 | 26.4 | 8497 | 8999 | 9493 |
| -0.30 | 91.9 | 103 | 116 | 0.608 | 0.718 | 0.854 | 2661 | 2853 | 3053 |
| -0.25 | 25.2 | 28.3 | 31.9 | 0.120 | 0.151 | 0.194 | 1266 | 1368 | 1476 |
| -0.20 | 6.98 | 7.88 | 8.95 | 0.034 | 0.051 | 0.078 | 547 | 595 | 645 |
| -0.15 | 2.01 | 2.31 | 2.71 | 0.019 | 0.033 | 0.057 | 225 | 245 | 267 |
| -0.10 | 0.644 | 0.789 | 0.999 | 0.016 | 0.030 | 0.053 | 93.6 | 102 | 112 |
| -0.05 | 0.269 | 0.369 | 0.529 | 0.016 | 0.029 | 0.053 | 42.1 | 46.1 | 50.7 |
| +0.00 | 0.165 | 0.253 | 0.400 | 0.015 | 0.029 | 0.053 | 22.2 | 24.4 | 27.1 |
| +0.05 | 0.136 | 0.221 | 0.364 | 0.015 | 0.029 | 0.053 | 14.5 | 16.1 | 18.0 |
| +0.10 | 0.128 | 0.212 | 0.354 | 0.015 | 0.029 | 0.053 | 11.5 | 12.8 | 14.5 |
| +0.15 | 0.126 | 0.209 | 0.352 | 0.015 | 0.029 | 0.053 | 10.3 | 11.5 | 13.1 |
| +0.20 | 0.125 | 0.209 | 0.352 | 0.015 | 0.029 | 0.053 | 9.86 | 11.0 | 12.6 |
| +0.25 | 0.125 | 0.209 | 0.353 | 0.015 | 0.029 | 0.053 | 9.67 | 10.8 | 12.4 |
| +0.30 | 0.126 | 0.210 | 0.355 | 0.016 | 0.029 | 0.054 | 9.60 | 10.8 | 12.3 |

The logic's nor2b_1 from VDDD with CMPN high (CMPP high draws at most 13.5 nA, fast_hot), nA:

| VDDD - VDD, V | typ 1.08 | typ 1.2 | typ 1.32 | slow_cold 1.08 | slow_cold 1.2 | slow_cold 1.32 | fast_hot 1.08 | fast_hot 1.2 | fast_hot 1.32 |
|---|---|---|---|---|---|---|---|---|---|
| -0.40 | 0.027 | 0.033 | 0.041 | 0.001 | 0.002 | 0.003 | 6.68 | 7.41 | 8.13 |
| -0.30 | 0.032 | 0.039 | 0.049 | 0.001 | 0.002 | 0.004 | 7.32 | 8.04 | 8.75 |
| -0.25 | 0.035 | 0.043 | 0.053 | 0.002 | 0.003 | 0.005 | 7.68 | 8.40 | 9.11 |
| -0.20 | 0.038 | 0.047 | 0.058 | 0.002 | 0.004 | 0.005 | 8.13 | 8.85 | 9.57 |
| -0.15 | 0.042 | 0.052 | 0.064 | 0.003 | 0.004 | 0.006 | 8.80 | 9.56 | 10.3 |
| -0.10 | 0.048 | 0.059 | 0.072 | 0.003 | 0.005 | 0.007 | 10.1 | 10.9 | 11.7 |
| -0.05 | 0.059 | 0.071 | 0.087 | 0.004 | 0.006 | 0.008 | 12.9 | 14.0 | 15.1 |
| +0.00 | 0.089 | 0.106 | 0.126 | 0.005 | 0.007 | 0.010 | 20.0 | 21.6 | 23.4 |
| +0.05 | 0.189 | 0.218 | 0.253 | 0.006 | 0.008 | 0.011 | 38.3 | 41.5 | 44.9 |
| +0.10 | 0.552 | 0.624 | 0.707 | 0.007 | 0.010 | 0.014 | 86.6 | 94.0 | 102 |
| +0.15 | 1.90 | 2.14 | 2.40 | 0.011 | 0.014 | 0.019 | 213 | 231 | 251 |
| +0.20 | 7.03 | 7.87 | 8.81 | 0.029 | 0.035 | 0.043 | 529 | 573 | 620 |
| +0.25 | 26.6 | 29.7 | 33.3 | 0.128 | 0.151 | 0.179 | 1244 | 1339 | 1439 |
| +0.30 | 101 | 113 | 126 | 0.720 | 0.838 | 0.977 | 2636 | 2812 | 2997 |

Delay of XBCLK (buf_2, CMPCLK), rising and falling, ps; XBP8's are shorter (buf_1 rising: 209 ps
at slow_cold, 1.08 V, dvd = 0; 248 ps at -0.1 V; 324 ps at -0.2 V):

| VDDD - VDD, V | typ 1.08 | typ 1.2 | typ 1.32 | slow_cold 1.08 | slow_cold 1.2 | slow_cold 1.32 | fast_hot 1.08 | fast_hot 1.2 | fast_hot 1.32 |
|---|---|---|---|---|---|---|---|---|---|
| -0.40 | 881 / 134 | 462 / 116 | 295 / 97 | 2157 / 212 | 800 / 166 | 427 / 126 | 464 / 91 | 293 / 84 | 211 / 76 |
| -0.30 | 487 / 166 | 305 / 126 | 217 / 101 | 915 / 262 | 467 / 171 | 296 / 129 | 290 / 112 | 208 / 94 | 162 / 82 |
| -0.20 | 327 / 165 | 228 / 125 | 171 / 102 | 523 / 234 | 320 / 163 | 226 / 126 | 211 / 118 | 163 / 98 | 133 / 85 |
| -0.10 | 247 / 158 | 181 / 124 | 144 / 102 | 356 / 215 | 245 / 156 | 182 / 124 | 168 / 120 | 135 / 100 | 113 / 86 |
| +0.00 | 197 / 154 | 154 / 122 | 125 / 102 | 272 / 202 | 198 / 152 | 155 / 122 | 142 / 120 | 118 / 101 | 101 / 87 |
| +0.10 | 167 / 151 | 134 / 121 | 112 / 102 | 222 / 195 | 169 / 148 | 136 / 120 | 124 / 120 | 105 / 101 | 91 / 88 |
| +0.20 | 148 / 149 | 120 / 120 | 102 / 101 | 192 / 190 | 149 / 146 | 122 / 119 | 112 / 119 | 96 / 101 | 84 / 88 |
| +0.30 | 134 / 147 | 110 / 119 | 95 / 101 | 171 / 186 | 135 / 144 | 112 / 118 | 103 / 119 | 89 / 101 | 79 / 88 |

**What it costs in a conversion.** In a conversion each bit's DP or DN goes high after its decision
and stays high to the next c0: 4.5 of the 18 buf_1 inputs are high on average (9 at most), TRK 1.5
and CMPCLK 5 of 13 periods (0.5 buf_2 on average), EQ only in the calibration; one of CMPP and CMPN
is high at any time. Added to the supply power against VDDD = VDD (4.5 buf_1 and 0.5 buf_2 at their
input-high current, half of each logic state):

| VDDD - VDD, V | typ, 1.2 V, nW | fast_hot, 1.32 V, uW |
|---|---|---|
| -0.20 | +39.1 | +3.49 |
| -0.15 | +10.6 | +1.36 |
| -0.10 | +2.74 | +0.474 |
| -0.05 | +0.58 | +0.129 |
| +0.05 | -0.09 | -0.037 |
| +0.10 | +0.14 | -0.016 |
| +0.15 | +1.17 | +0.088 |
| +0.20 | +5.24 | +0.372 |

At slow_cold every entry is below 0.1 nW. At fast_hot a VDDD above VDD also turns the front-end
buffers further off, which pays for the logic gate up to about +0.12 V. From -0.05 V down, the
crowbar grows 2.6 to 3.6 times every 50 mV at fast_hot.

**Answer.** |VDDD - VDD| <= 0.1 V, each supply within 1.08 to 1.32 V. At 0.1 V the macro draws 2.7
nW more at typ, 1.2 V (0.13 % of its 2.05 uW; 3.4 nW at 1.32 V) and at most 0.47 uW more at
fast_hot, where the 21 front-end buffers already leak about 0.45 uA by themselves (the crowbar less
than doubles it); at 0.2 V it would be 3.5 uW at fast_hot. The buffers' delays move by less than 0.1
ns (XBCLK rising at slow_cold, 1.08 V: 272 ps, 356 ps at -0.1 V), against CMPCLK's 385 ns half
period and the 35 ns of margin in row first_decision_delay, and every decision alternated as its
input did at every point run. Each supply within 1.08 to 1.32 V keeps every lv gate at or below 1.32
V (VDDD on the front-end buffers' inputs, VDD on the logic's gate) and the logic within the
libraries its flow times (slow 1.08 V, fast 1.32 V).

**Not run.** Mismatch (one nominal cell of each kind; 4.5 and 9 buffers high are counted, not
simulated); the whole macro with two supplies (the power bench ties VDDD to VDD); the pins' own
crossings: CLK and RST_N at the user's levels into buffers on VDDD, D and EOC out at VDDD.
