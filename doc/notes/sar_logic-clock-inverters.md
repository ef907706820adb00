# sar_logic: one clock inverter per falling-edge flop after synthesis

**Seen.** The first `make logic` (Yosys, sg13g2_stdcell typ 1.20 V) gave 31 sg13g2_inv_1, 22
of them on clk: each falling-edge flop (trk's fall, the cmp_clk enable, 9 dp, 9 dn, the LSB)
had its own inverter of clk (build/logic/sar_logic.stat of that run).

**Cause.** The kit has no falling-edge flop. Yosys folds `clk_n = ~clk` into 21 falling-edge
flops, and dfflibmap then maps each onto sg13g2_dfrbpq_1 with an inverter in front of its
clock; abc does not merge inverters that end at different flops.

**Fix.** `opt_merge -share_all` after abc merges cells of the same type with the same inputs:
one sg13g2_inv_1 now drives the 21 falling-edge clocks (16 inverters in all, 157 cells,
39 flops). The twenty extra inverters each switched twice a clock period, on a 2 uW budget
for logic and clock, and spread the falling-edge flops' clocks apart.
