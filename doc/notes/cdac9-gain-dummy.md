# cdac9: top-plate parasitic gain error, cancelled by a reduced dummy

**Seen.** Both end levels of adc_dc (+-447.5 LSB) read one code outward at every corner, and
samp_gain printed cp_gain_pct = 0.116 / 0.107 / 0.154 % at typ / slow_cold / fast_hot with a
whole dummy unit (schematic, first circuit).

**Cause.** The top plate's parasitic Cp (sampler switch and dummy-switch junctions, equaliser
junction, comparator input, wiring) takes its share of each DAC step and none of the sample:
a step of 2^k Cu becomes 2^k Cu / (512 Cu + Cp), a gain error of Cp / (512 Cu + Cp).

**Bench fault found on the way.** samp_gain measured the MSB step on the leaf cells: it missed
sar10_afe's own loads on the top plates (2 fF of wiring and the equaliser, +0.016 %), and it
averaged a Cp that varies with voltage over 0.44 to 0.94 V only, where an end code's plates
walk 0.06 to 0.94 V (+0.003 %). samp_gain now instantiates sar10_afe and, after each end sample,
sets the ideal code's whole DAC pattern (959 for +447.5 LSB, 64 for -447.5 LSB) at the falling
edge of c2: gain = 1 - 512 dVdiff / (447 dVb), with the leakage drift on each side of the edge
carried to it. It prints the side with the larger magnitude, signed: positive reads the end
codes outward.

**Fix.** The dummy unit (CBD, bottom plate on VREF) is reduced so that dummy plus Cp make one
unit: Cd = Cu - Cp. Since Cp differs between corners, the side s of the square dummy centres
the gain over the three corners:

    g(corner) = (Cd + Cp - Cu) / (511 Cu + Cd + Cp)
    Cu = 1.5 fF/um2 x k x 4.2^2 + 0.04 fF/um x 16.8 um    (k = cap_carea: 1, 1.1 wcs, 0.9 bcs)
    Cd = 1.5 fF/um2 x k x s^2   + 0.04 fF/um x 4 s
    Cp = 512 Cu g0 / (1 - g0),  g0 = cp_gain_pct / 100 with a whole dummy (s = 4.2 um)

| corner | g0, whole dummy | Cu | Cp |
|---|---|---|---|
| typ | 0.1360 % | 27.13 fF | 18.9 fF |
| slow_cold (cap wcs) | 0.1312 % | 29.78 fF | 20.0 fF |
| fast_hot (cap bcs) | 0.1429 % | 24.49 fF | 17.9 fF |

The smallest largest |g| is at s = 2.265 um (Cd = 8.06 fF at typ): g = -0.001 / -0.006 /
+0.006 % predicted. Measured with it (samp_gain, schematic, at each corner): cp_gain_pct =
-0.0012 / -0.0060 / +0.0060 % at typ / slow_cold / fast_hot, against the row's +-0.045 %.
The dummy is 5.1 um2, above the kit's smallest MIM (1.14 um wide, 1.3 um2).

**The trim after layout.** The schematic's cmp_core carries 2 fF of estimated wiring on each of
INP and INN (CWIP, CWIN). When the extracted comparator replaces it, let dCp be the extracted
load on INP less those 2 fF, at typ. The corners' Cp move together with it, so the dummy's new
value is one number: Cd(typ) = 8.06 fF - dCp, and s from 1.5 s^2 + 0.16 s = Cd (fF, um); near
s = 2.265 um that is ds = -dCp / 6.96 fF per um. Then samp_gain at the three corners checks it.
An extracted input of more than about 6 fF over the estimate leaves no room: the kit's smallest
MIM (1.3 um2, 1.14 um wide) is 2.1 fF. Then Cp must shrink, or Cu grow.

**After the layout.** With cmp_core extracted (its 2 fF estimates gone, Magic's wiring in),
samp_gain prints cp_gain_pct = -0.0029 / -0.0088 / +0.0069 % at typ / slow_cold / fast_hot
(`signoff sim signoff/sar10.toml samp_gain --corner C`, extracted core): dCp is about -0.3 fF,
and the dummy stays at 2.265 um.

**After the comparator's smaller pair.** cmp_core's input pair went from 4/0.5 to 2.8/0.35 um
(doc/notes/cmp_core-kickback-full-scale.md), which took about 2.8 fF off each plate's Cp: with
the dummy at 2.265 um samp_gain printed -0.0224 / -0.0267 / -0.0160 % (extracted core, 2026-12-22).
The dummy is retrimmed by the rule above to Cd(typ) = 10.84 fF, s = 2.635 um (Cp now 16.0 / 16.9 /
15.3 fF): cp_gain_pct = -0.0024 / -0.0067 / +0.0050 % at typ / slow_cold / fast_hot (`signoff sim
signoff/sar10.toml samp_gain --corner typ,slow_cold,fast_hot`, extracted core, 2026-12-22).
