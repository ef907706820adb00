# logic_tb: an undecided comparator was tested as a state the latch cannot produce

**Seen.** logic_tb's case tie_low forced CMPP = CMPN = 0 through a conversion and expected 1023,
as a stand-in for a comparator that has not decided. cmp_core's outputs are both high in reset and
the NAND SR latch holds its state while both its inputs are high, so an undecided comparator
leaves the previous decision in the latch; CMPP = CMPN = 0 cannot occur, and CMPP = CMPN = 1 only
when both of the core's outputs fall (a tie). The datasheet said that an undecided comparator reads
as 1, and the comments in rtl/sar_logic.sv and meas/logic_check.py called equal outputs a tie of
either kind.

**Fix.** tie_low is gone; tie_high stays. Two cases hold the latch's outputs at the previous
decision (a force of their present values from cmp_clk's rise to the falling edge where the logic
takes the decision): c2 alone at 200.5 LSB, after a conversion whose last decision was 0, and
c5..c7 at -200.5 LSB, holding c4's decision. Each code is checked against an ideal SAR with those
decisions replaced (held_code in benches/logic_tb.sv), and the conversion after each against its
ideal code. The comments and the datasheet's code line say what the latch does.

**Shown.** `bash benches/logic_tb.sh` and logic_tb in `make check` on a clean clone, 2026-12-22
(the RTL around the model in Icarus): hold_c2 reads 511 (ideal 712), hold_c5_c7 271 (ideal 311),
each as the held SAR predicts; failures 0 of 71 checks.
