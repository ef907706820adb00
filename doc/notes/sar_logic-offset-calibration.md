# Comparator offset: corrected in the code domain after reset

**Seen.** cmp_offset, ten samples at typ (schematic): offset -4.0 to +3.8 mV, 2.38 mV sigma; over
30 samples at three corners -4.6 to +3.8 mV, up to 2.4 LSB. With the gain error at one end, a third
of samples could miss the 2 LSB code row (R2-1).

**Where the correction lives.** In the code domain (R3-2): nothing on the top plates but the
equaliser's two junctions, no trim that scales with absolute temperature (R3-3).

**The zero input (R3-1).** The first plan was a switch between the plates with the samplers open,
at the 0.5 V common mode of a fresh sample. It fails both ways at the corners (single op runs of
the kit's models, a transmission gate of 1 um NMOS and 2 um PMOS at L = 0.13 um):

| case | figure |
|---|---|
| on-resistance at 0.5 V, ss, 1.08 V, -40 C | 51 kohm (tau 0.36 us on 7 pF: no equalisation in half a cycle) |
| off-current with 1 V across, ff, 1.32 V, 125 C | 6.2 nA (the droop budget is about 2 nA a switch) |

**Fix.** The sequence needs no zero input. After the synchronised reset release, conversion CAL_A
tracks and converts the input as usual. At its end the SAR has converged, so the two plates are
within an LSB of each other and both sit near 0 V (the common mode has fallen by VREF/2). In its
c12 EQ closes an NMOS stack between the plates: with VGS = VDD it is strong at minimum size, and
the plates become equal. CAL_B keeps TRK low; its c0 returns the bottom plates to VREF, which puts
back on the plates exactly the difference that CAL_A's plate pattern stood for,
D1 = (2 floor(c1/2) - 511) LSB, at the 0.5 V common mode. CAL_B converts D1 plus the offset, so

    c2 - (c1 | 1) = floor(Vos / LSB)

which the logic saturates to -16..15 and subtracts from every later code. The DAC's own gain and
mismatch cancel: CAL_B's input is made by the same capacitors. The input stays live throughout.

**Residual.** The floor leaves a residual offset in [0, 1) LSB, +0.5 LSB on average, inside the
budget of 1 LSB for the comparator's offset after correction. A centred residual would need half an
LSB of DAC in CAL_B only, which the array does not have. The first transistor run showed it:
adc_dc at typ (schematic, before the gain cancellation) printed code_first 961 and codes one above
ideal: the nominal offset is a hair below zero, so ofs = -1, on top of the +0.7 LSB gain error at
447.5 LSB (code_err_lsb = 2).

**Range.** With |Vos| up to 16 LSB and CAL_A's code within 16 codes of either end, CAL_B's code
clipped and the estimate with it (R6-1: -5.0 mV with +512 LSB held through the calibration left
every later code 3 LSB high). Since the clock-gating rework (sar_logic-clock-gating.md), CAL_A
swaps bit 4's plates at the falling edge of c11 when its code's bits 9..5 are all 1 or all 0, and
keeps the code with bit 5 flipped as its reference: CAL_B converts a pattern 32 LSB inside the
ends, 16..1007 with any offset the correction covers. logic_tb holds +-512 and +-800 LSB through
the calibration with offsets of +-15.5 LSB and finds every later level within 1 LSB.

**Temperature.** The correction is a fixed number of LSB, and the LSB is VREF's. The comparator's
offset moves with temperature by what the pair's current factors do. cmp_offset at typ, five
samples, at -40 C and 125 C (`signoff sim signoff/sar10.toml cmp_offset --corner typ --samples 5
--at temp=-40,125`, extracted core), offset at 0.5 V common mode:

| sample | -40 C, mV | 125 C, mV | drift, mV |
|---|---|---|---|
| 1 | -0.418 | -0.911 | -0.492 |
| 2 | 2.200 | 2.340 | 0.140 |
| 3 | 2.372 | 2.310 | -0.062 |
| 4 | -1.032 | -1.016 | 0.016 |
| 5 | 1.280 | 1.164 | -0.116 |

At most 0.49 mV (0.25 LSB) over the whole range: a calibration at one end holds at the other within
the budget, so temperature alone needs no recalibration. A new calibration is started by RST_N. How
the offset moves with VDD across its range was not run.

Rerun after the input pair went to 2.8/0.35 um (doc/notes/cmp_core-kickback-full-scale.md), the same
command with `--at temp=-40,27,125`, 2026-12-22, offset at 0.5 V common mode, mV:

| sample | -40 C | 27 C | 125 C | drift, -40 to 125 C |
|---|---|---|---|---|
| 1 | -0.910 | -0.848 | -0.833 | +0.077 |
| 2 | -1.258 | -1.328 | -1.484 | -0.225 |
| 3 | -3.427 | -3.365 | -3.155 | +0.272 |
| 4 | 1.243 | 1.267 | 1.525 | +0.282 |
| 5 | 6.752 | 7.003 | 7.449 | +0.697 |

At most 0.70 mV (0.36 LSB), in the sample of the largest offset: the drift follows the current
factors' mismatch, which grows as the pair shrinks. The code-accuracy budget (2.5 LSB of analog
error at +-447.5 LSB) holds 2.1 LSB in its terms, so 0.36 LSB fits its slack of 0.4 LSB; temperature
alone still needs no recalibration, with less room than before. VDD: doc/notes/cmp_offset-supply.md.
