# sar10_afe: the equaliser left 0.11 LSB after an over-range calibration at slow_cold

**Seen.** adc_cal with three calibrations (the input held through them at +512 LSB, -512 LSB and
over range, VIP 1.1 V with VIN 0 V), `make check` on a clean clone, 2026-12-21, schematic leaves
with cmp_core extracted: row eq_residual (at most 0.05 LSB) missed at slow_cold in all five
samples, 0.072 to 0.133 LSB; typ and fast_hot at most 0.0038 LSB. Printed per calibration
(`signoff sim signoff/sar10.toml adc_cal --corner slow_cold --samples 2`): 0.0137 / 0.0136 /
0.110 LSB after the +512, -512 and over-range calibrations, against 0.0002 to 0.0008 LSB before
them (one calibration at +447.5 LSB).

**Cause.** The equaliser was closed for c12 alone, one period (769 ns). CAL_A now leaves it more
to null: bit 4's swap near an end adds 32 LSB to CAL_A's residue (33 LSB in all), and an
over-range input another 51 LSB beyond full scale (84 LSB, 164 mV). At slow_cold the four series
NMOS of 0.3/0.13 um null it with an effective time constant of 99 ns from 33 LSB and 116 ns from
84 LSB (the common mode of the plates is higher at the start, so the devices conduct less): one
period leaves 84 LSB x e^(-769/116), about 0.11 LSB.

**Fix.** In the logic: the equaliser closes at CAL_A's c11 falling edge, as soon as the LSB is in
the comparator's latch and on the same edge as bit 4's swap, and opens at c0's rising edge as
before, half a period before CAL_B's bottom plates return: a period and a half, 1154 ns. eq =
eq_fall | eq_rise, a falling-edge flop set at c11's falling edge and cleared at c12's, and the
rising-edge flop that was eq; they are high together through c12's high half, so eq does not
glitch (one more flop and its gate: 46 flops, 291 cells). A wider equaliser was not taken: its
leakage adds to the hold droop at fast_hot and its junctions to the top plates' parasitic.

**Shown.** `signoff sim signoff/sar10.toml adc_cal --corner slow_cold --samples 2` on the fixed
logic: 0.0003 / 0.0003 / 0.0040 LSB and 0.0003 / 0.0003 / 0.0042 LSB; codes within 1 LSB. logic_tb
(69 checks: EQ from CAL_A's c11 falling edge to the end of its c12), cosim_check (0 of 7552 bits)
and logic_flow (no violation; setup 232.5 / 233.7 ns, hold 0.490 / 0.204 ns at slow / fast) pass.
Every corner and sample: `make check`.
