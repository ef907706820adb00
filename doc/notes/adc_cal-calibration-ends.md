# adc_cal: the calibration with the input at an end of the range (R6-1), on transistors

**Seen.** adc_cal with three calibrations, the input held through each at +512 LSB (from
power-up), at -512 LSB and over range (VIP 1.1 V, VIN 0 V), each followed by a conversion at
+0.5 LSB (benches/adc_cal.sp), run on the previous logic, which took CAL_A's code as it came:
`signoff sim signoff/sar10.toml adc_cal --corner typ --samples 5`, schematic leaves with cmp_core
extracted, the logic in d_cosim. Sample 5 (comparator offset -3.65 mV, -1.87 LSB) read 514 at
+0.5 LSB after the +512 LSB and the over-range calibrations (2 LSB, rows cal_residual and
cal_ends at most 1), and 66 at -447.5 LSB: its CAL_A code was 1023, CAL_B's clipped at 1023, and
the estimate came out one LSB short. The other four samples read 512 or 513 (their CAL_A codes
1022 or 1023 with offsets that did not push CAL_B past an end).

**Cause.** A 10-bit SAR returns no more than 1023 and no less than 0: CAL_B converts CAL_A's DAC
pattern plus the offset, so with CAL_A's code within the offset of an end the estimate clips
toward zero (doc/design_review.rst, R6-1).

**Fix.** The logic's (rtl/sar_logic.sv, doc/notes/sar_logic-clock-gating.md): in CAL_A, a code
with bits 9..5 all 1 or all 0 swaps bit 4's plates at c11's falling edge and stands as that code
with bit 5 flipped, 32 LSB toward mid-scale; the equaliser, closed half a period later, nulls the
step.

**Shown.** The same run on the reworked logic: CAL_A's codes 990 or 991 after +512 LSB and after
the over-range input, 32 or 33 after -512 LSB (each flipped from 1022/1023 and 0/1); every code
at +0.5 LSB 512 or 513 (ends_err_lsb 0 or 1), codes at +-447.5 LSB within 1 LSB. The equaliser
closes on 33 LSB (the swap and CAL_A's residue) and on 84 LSB over range, and leaves at most
0.0038 LSB (row eq_residual, 0.05); its opening step at most 0.0083 LSB (row eq_injection). At
every corner and five samples: the rows cal_codes, cal_residual, cal_ends, eq_residual and
eq_injection in `make check`.
