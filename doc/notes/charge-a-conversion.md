# The charge VIP and VIN deliver and the energy VREF delivers a conversion

**Question.** What a user sizing the input driver and the reference needs: the charge each input
pin and the reference deliver in one conversion, against the code. The first estimate was that
each conversion's monotonic set-down lowers the top plates' sum by about VREF and tracking
restores it from the inputs, about 7 pC a pin a conversion (0.7 uA at 100 kS/s), and that the
reference delivers the ideal monotonic energy: 4.63 to 8.08 pJ a conversion, 6.92 pJ averaged
over the codes, 7.60 pJ at code 320 (511 units of 27.1 fF a side, the plates' total 512 units,
the dummy on VREF; bottom-plate wiring, drivers and leakage left out).

**Run.** `make charge`: `signoff sim sweeps/pins.toml charge --corner typ --at vid=... -j 2` at
15 inputs, the middle of codes 0, 64, 192, 256, 320, 384, 448, 511, 512, 576, 640, 768, 896, 960
and 1023, and `--corner slow_cold,fast_hot --at vid=0.000977` (code 512), 2026-12-22; sample_boot,
cdac9 and bp_drv schematic, cmp_core and the kit cells extracted, nominal devices.
benches/charge.sp is sar10_afe with the logic played by the bench one bit a cycle through the
input's own code (as hold_droop), two conversions of the same steady input 0.5 V common mode
through 1 kohm and 2 pF a pin, the reference through 10 ohm; the bottom plates return to VREF
with TRK at the second c0 (dp = dp_q & ~trk). Window: a quarter period before the second c0 to
the same phase 13 periods later, as the power bench's. q_vip_pc and q_vin_pc: the charge each
input source delivers; i_in_ua: the larger over 10 us; e_vref_pj: the energy from the VREF
source, its 10 ohm included; e_ret_pj: its part up to 100 ns after c0; i_vref_na: the
reference's current after the last driver step, its leakage. Largest step 0.5 ns: at 2 ns
e_vref_pj read 0.5 % low (code 512: 8.310 pJ, against 8.354 and 8.358 pJ at 0.5 and 0.2 ns;
the input's charge moved 0.3 %). Longest run 3.2 minutes, two at once.

| corner | code | VIP / VIN, V | q_vip_pc | q_vin_pc | i_in_ua | e_vref_pj | ideal, pJ | less ideal, pJ | e_ret_pj | i_vref_na |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0 | 0.0005 / 0.9995 | 0.007 | 0.343 | 0.0343 | 4.891 | 4.625 | +0.266 | 0.284 | 0.143 |
| typ | 64 | 0.0630 / 0.9370 | 0.029 | 0.322 | 0.0322 | 5.704 | 5.436 | +0.268 | 0.273 | 0.148 |
| typ | 192 | 0.1880 / 0.8120 | 0.071 | 0.280 | 0.0280 | 7.005 | 6.734 | +0.271 | 0.260 | 0.154 |
| typ | 256 | 0.2505 / 0.7495 | 0.092 | 0.259 | 0.0259 | 7.492 | 7.220 | +0.272 | 0.258 | 0.159 |
| typ | 320 | 0.3130 / 0.6870 | 0.113 | 0.238 | 0.0238 | 7.870 | 7.598 | +0.273 | 0.257 | 0.162 |
| typ | 384 | 0.3755 / 0.6245 | 0.134 | 0.217 | 0.0217 | 8.140 | 7.867 | +0.273 | 0.257 | 0.164 |
| typ | 448 | 0.4380 / 0.5620 | 0.154 | 0.196 | 0.0196 | 8.302 | 8.028 | +0.274 | 0.258 | 0.165 |
| typ | 511 | 0.4995 / 0.5005 | 0.175 | 0.175 | 0.0175 | 8.354 | 8.080 | +0.274 | 0.258 | 0.168 |
| typ | 512 | 0.5005 / 0.4995 | 0.175 | 0.175 | 0.0175 | 8.354 | 8.080 | +0.274 | 0.258 | 0.167 |
| typ | 576 | 0.5630 / 0.4370 | 0.196 | 0.154 | 0.0196 | 8.298 | 8.024 | +0.274 | 0.259 | 0.167 |
| typ | 640 | 0.6255 / 0.3745 | 0.217 | 0.133 | 0.0217 | 8.134 | 7.860 | +0.274 | 0.261 | 0.167 |
| typ | 768 | 0.7505 / 0.2495 | 0.259 | 0.091 | 0.0259 | 7.478 | 7.206 | +0.272 | 0.265 | 0.166 |
| typ | 896 | 0.8755 / 0.1245 | 0.301 | 0.049 | 0.0301 | 6.389 | 6.119 | +0.270 | 0.274 | 0.161 |
| typ | 960 | 0.9380 / 0.0620 | 0.322 | 0.028 | 0.0322 | 5.681 | 5.413 | +0.268 | 0.282 | 0.158 |
| typ | 1023 | 0.9995 / 0.0005 | 0.343 | 0.007 | 0.0343 | 4.891 | 4.625 | +0.266 | 0.284 | 0.145 |
| fast_hot | 512 | 0.5005 / 0.4995 | 0.193 | 0.200 | 0.0200 | 7.993 | 8.080 | -0.087 | 0.267 | 31.8 |
| slow_cold | 512 | 0.5005 / 0.4995 | 0.189 | 0.188 | 0.0189 | 9.169 | 8.080 | +1.089 | 0.294 | 0.0287 |

**Input.** A steady input delivers 0.007 to 0.343 pC a pin a conversion, about 0.34 pC for each volt
on the pin (0.175 pC at 0.5 V), 17.5 nA on average at mid-scale and 34 nA at a pin at 1.0 V, not 7
pC and 0.7 uA. The plates' sum does fall by about VREF in each conversion (TOPP + TOPN at code 512:
0.0016 V before c0, 1.0000 V after tracking, in a copy of the deck that also wrote the plates and
the running integral of VIP's charge), but the set-down bottom plates return to VREF at the same c0
and lift the plates back by as much: the floating plates keep their charge from one conversion to
the next, and a steady input gives none to them. What the pin does deliver is the sampler's: each
track phase lifts the bootstrap capacitor's bottom plate and its isolated p-well (sample_boot's CBB:
a 14 x 14 um cap_cmim to VSS, the boost capacitor's bottom plate and the well's junction: 0.34 pF by
the slope) from VSS to the input, and hold returns it to VSS. The charge comes in over the track
phase with no spike (the same copy: 0.048 pC 10 ns after c0, 0.124 pC at 100 ns, 0.164 pC at 500 ns;
its largest value is the net). By the same balance, an input that moves between samples charges each
pin's 13.9 pF by its change since the last sample; that is not run here. slow_cold and fast_hot:
0.188 and 0.193 to 0.200 pC at 0.5 V (cap_cmim +10 % at wcs; junction leakage at 125 C).

**Reference.** 4.891 pJ (codes 0 and 1023) to 8.354 pJ (511 and 512), 7.870 pJ at code 320, at typ:
the ideal plus 0.266 to 0.274 pJ at every code run, so about 7.19 pJ averaged over the codes (6.924
pJ plus that; every code was not run). The power bench's whole-macro run read 0.786 uW at code 320,
7.86 pJ. Most of the difference from the ideal is the bottom-plate wiring: each conversion sets
every bit down on one side, and at the next c0 that plate's wiring (cdac9's estimated 248 fF over
the nine bits) is recharged from VREF, 0.248 pJ; e_ret_pj, 0.26 to 0.28 pJ against the ideal
return's 0.02 pJ, is where it is paid. The rest, 0.02 to 0.03 pJ, is the drivers' crossover and what
the ideal's lumped parasitics leave out, not separated; the drivers' leakage at typ is 0.15 nA
(0.002 pJ over 10 us). slow_cold, 9.169 pJ at code 512: cap_cmim and the wiring 10 % up (wcs) give
9.16 pJ. fast_hot, 7.993 pJ: 10 % down (bcs) gives 7.50 pJ, and the drivers' leakage from VREF at
125 C, 31.8 nA, adds 0.32 pJ; 0.17 pJ is left, not separated.
