# sar_logic: every register group clocked only on the edges where it loads

**Why.** The logic with its clock buffer was most of the macro's power: 45 sg13g2_dfrbpq_1 at
1.3 MHz, 25 of them clocked every cycle (the reset synchroniser's two, the four Gray step flops,
trk_fall, the 18 dp/dn flops), three sg13g2_lgcp_1 on the free-running clock. A flop's clock pin
costs tens of fJ a cycle whether it loads or not; most of these load twice a conversion.

**What loads when** (rtl/sar_logic.sv; a conversion is 13 cycles):

| register | flops | clock | loads at | clock edges a RUN conversion |
|---|---|---|---|---|
| rst_meta, rst_sync | 2 | OR(clk, rst_sync) | rising edges while rst_sync is low: two after each release | 0 |
| step, Gray | 4 | NAND(clk, the bit toggles) each | the falling edge where that bit toggles | 14 |
| phase | 2 | NAND(clk, step c11 and not RUN) | the falling edge in c12 of CAL_A and of CAL_B | 0 |
| dp_q[k], dn_q[k] | 9 x 2 | NAND(clk, c(10-k) or c0 next) a pair | falling edges of c(10-k) and c0; bit 4 also at CAL_A's c11 when it swaps | 36 |
| code_q | 10 | NAND(clk, step c10) | falling edge of c11 | 10 |
| ofs | 5 | NAND(clk, step c10 and CAL_B) | falling edge of CAL_B's c11 | 0 |
| trk_fall | 1 | NAND(clk, c0 or c1 next) | falling edges of c0 and c1 | 2 |
| eq_fall | 1 | NAND(clk, step c10 or c11, and CAL_A) | falling edges of CAL_A's c11 and c12 | 0 |
| trk_rise, eq_rise, eoc | 3 | AND(clk, step IDLE1, c11, c12 or c0) | rising edges of c12, c0, c1 | 9 |

71 flop clock edges a conversion, from about 350 (25 flops every cycle, 15 behind the lgcp_1 of
the ends, the code's 10). The step counts in Gray code, so one flop toggles a cycle (two from c12
to c0): each step flop has its own gate and is clocked only when it toggles, its D its own
inverse. The gates are wrapper modules (rtl/sar_cg.sv, behavioural for Icarus and Verilator;
rtl/sar_cg_kit.sv, the kit's nand2_1, and2_1 and or2_1, which both syntheses keep as instances, so
no gate is merged into its enable's logic). No flop was found redundant: trk needs a rising-edge
and a falling-edge flop, and so does eq since it closes at CAL_A's c11 falling edge and opens at c0's
rising edge (sar10_afe-equaliser-over-range.md), eoc its flop (phase changes inside c12), dn its own flops
(sar_logic-dn-glitch.md), code_q holds D while dp_q converts the next sample.

**Why no gate can glitch.** A NAND's output is held high while clk is low, whatever its enable;
every NAND's enable is decoded from falling-edge flops only (step, phase, dp_q), so it moves a
clock-to-Q after clk falls and stands still from there through the next high half. The latch's
decision, which moves during the high half, reaches no enable. The rising group's AND is held low
while clk is low, with its enable from the step, the same way. The synchroniser's OR has its own
output on the other input: rst_sync rises only through this gate's rising edge, a flop's delay
after it, while clk is high and the OR is high already; an assertion clears it at any time, while
every flop is held cleared. OpenSTA times each NAND's and the AND's enable as a clock-gating check
(setup to clk's rise, hold to its fall); the routed design's worst hold slack, these included, is
0.494 ns at the slow library and 0.199 ns at the fast (logic_flow below). Each control to the
front end still comes from one flop through at most one gate with a signal that cannot race it:
trk = trk_rise | trk_fall (never moving together), cmp_clk = clk & cmp_en (cmp_en moves only while
clk is low), dp[k] = dp_q[k] & ~trk and dn[k] likewise, eq = eq_rise | eq_fall (high together
through c12's high half), eoc straight from its flop. At
CAL_A's swap dp_q[4] and dn_q[4] change on one edge, one up and one down: for the difference of
their clock-to-Q both plates' bit 4 stand together, a common-mode step of 31 mV, on the edge where
EQ closes.

**R6-1 and R6-2 in the same rework.** In CAL_A, at the falling edge of c11, a code with bits 9..5
all 1 or all 0 swaps bit 4's plates, and code_q keeps the code with bit 5 flipped as CAL_A's
reference: CAL_B then converts a pattern 32 LSB inside the ends plus the offset, 16..1007 for
any offset of -16..15 LSB. code_q is taken at the falling edge of c11 in every conversion; D is
combinational on code_q and ofs, settled half a period before EOC rises and held to the next
conversion's c11.

**Counts** (build/logic/sar_logic.stat; the figures of this paragraph and the next are of the
rework before eq_fall was added, which brought 46 flops and 291 cells; devices: sg13_lv MOS of the kit's SPICE cells, `make
logic-power`): before, 45 flops, 287 cells, 2918 devices, 3 lgcp_1; after, 45 flops, 279 cells,
2798 devices, the clock gates 17 nand2_1, 1 and2_1, 1 or2_1. The device count, which sets the
whole-macro transient's CPU, falls by 4 % only: the flops (32 devices each) stay.

**Liberty estimate** of what sar10 draws from VDDD (`make logic-power`: the synthesised netlist
with sar10's VDDD buffers on the kit's Verilog models in Icarus, the second converting conversion
after reset with decisions 0x2A5, 0x2A2, 0x15A, 0x2A5; OpenSTA 3.1.0 with the typ library,
1.20 V, 25 C, pin capacitance and spice/sar10.spice's wire estimates; a Liberty estimate, not a
transistor run). Before: the RTL and spice/sar10.spice at d80c93b (buf_4 on CLK), synthesised by
the same Yosys script.

| | before | after |
|---|---|---|
| VDDD (vddd_uw) | 2.977 uW | 1.268 uW |
| logic alone (logic_uw) | 2.826 uW | 1.080 uW |
| clock, reset and output buffers (buffers_uw) | 0.151 uW | 0.187 uW |
| of VDDD, the flops' unconditioned internal_power groups counted twice (logic_power-gated-clock-activity.md) | 1.176 uW | 0.249 uW |

Without that double count the estimate is about 1.80 uW before and 1.02 uW after, against the
aim of 1.0 uW for VDDD at typ; the power bench's whole-macro run is the measure. The clock input
buffer is buf_1 now (spice/sar10.spice): the net reaches 20 gates and no flop, and buf_4 spent
0.036 uW more in itself. The clock net's charge (80 fF at 1.3 MHz, 0.16 uW) is the largest single
item left, then cmp_clk's load and the step flops.

**Met on the way.** One subtractor shared between the offset (in CAL_B) and D saved 26 cells, but
put CAL_B's running difference on D through the calibration and made D depend on the phase; it
was undone. logic_tb's R6-1 runs first checked the conversion at the calibration's own input
(+-512 LSB): with an offset of 15.5 LSB the correction costs that end its last codes, so the check
wanted a code the converter cannot give (1008 for 1023); those runs hold the input at or beyond
full scale through the calibration only and check the levels after it (`+cal_only=1`).

**Runs** (`signoff sim signoff/sar10.toml BENCH --corner typ`). logic_tb: failures = 0, checks =
69; benches/logic_tb.sh on the RTL at d80c93b, outside signoff, fails 15 (the R6-1 runs whose
offset makes the clip bite, and D against EOC). logic_reset: unknown_outputs = 0, trk_high = 0.
cosim_check: cosim_errors = 0 of 7552; with the d_cosim library built from the RTL at d80c93b, 65
(D half a period late, dp4 and dn4 unswapped, CAL_A's reference 1 for 33). logic_flow:
route_violations = 0, setup_slow_ns = 232.50, hold_slow_ns = 0.494, setup_fast_ns = 233.74,
hold_fast_ns = 0.199, d_eoc_setup_slow_ns = 381.94, d_eoc_setup_fast_ns = 383.49; flow/sta.tcl's
arithmetic on the previous RTL's synthesised netlist (ideal clocks, not routed) gives -2.10 and
-0.89 ns. adc_dc (the front end as transistors, the reworked logic in d_cosim, typ): code_first =
960, codes 65 193 321 449 576 704 832 960, code_err_lsb = 1, the same codes as before the rework;
afe_vdd_uw = 0.420, afe_vref_uw = 0.721.
