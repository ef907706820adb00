# cmp_core: energy a decision over the 400 fJ target

**Seen.** cmp_margin at typ printed energy_fj = 564.8 (charge from the cell's VDD pin over one clock
period, 0.25 LSB input); the budget (architecture, Budgets: Comparator) is 400 fJ.
Schematic, run `signoff sim build/work/cmp.toml cmp_margin --corner typ`.

**Cause.** After the decision the first stage went on integrating until DP and DN reached SRC (0.9 V
at 0.5 V in), charging the pair's drains and the 8 um2 gates of M3/M4 (about 100 fF a side) to SRC on
every decision, although the latch had already decided at about 0.35 V.

**Fix.** A tail shut-off: MS in series with the tail MT, its gate DONE = NAND(OUTP, OUTN) (MD1..MD4,
minimum lv devices). DONE is low in reset and while both outputs are high, and opens MS once one
output has fallen, so DP/DN stop near the hand-over level. The decision itself is unchanged (decision
35.3 -> 35.9 ns at 0.5 V, typ), and so is the first-stage gain.

After: energy_fj = 200.5 at typ (cmp_margin, typ). The series switch takes about 0.1 V of the tail's
voltage at 0 V in (tail_margin_low_mv 53.7 -> -35.7 at typ), which the tail, a current-setting
resistor, does not need.

**Open.** At fast_hot the same figure is 502.5 fJ, of which about 140 fC a period (185 fJ) is leakage
of the minimum-length precharge and buffer devices at 125 C (50 nA in reset, 130 nA after a
decision); at slow_cold it is 137.1 fJ (cmp_margin at each corner). The budget is stated at typ.
