# logic_power: OpenSTA priced stopped clocks at the clock's rate

**Seen.** The first `make logic-power` on the gated logic (flow/logic_power.tcl with
`create_clock` on the CLK port, OpenSTA 3.1.0, typ library) gave 1.69 uW for VDDD. The two reset
synchroniser flops drew 84 nW each and two flops of another group 80 to 90 nW, though the record
(flow/logic_power.sv, one converting conversion) shows their clock pins standing still or moving
twice a conversion: `report_activity_annotation` had every pin annotated from the VCD.

**Cause.** With a clock defined on a port, OpenSTA prices every pin of that clock's network,
gated nets included, at the clock's own activity (two transitions a period) unless its activity
propagation reached the pin first; the gated nets behind the synchroniser's OR and some NANDs were
not reached, so their recorded activity was never used.

**Fix.** A virtual clock (`create_clock -name clk -period 769.23`, no pin): read_vcd still has
its clock, no pin is a clock pin, and every pin is priced at its recorded activity. The same
record then gave 1.30 uW, and the synchroniser's flops their leakage, 0.6 nW each.

**Left as it is.** OpenSTA adds an input pin's unconditioned internal_power group to its
state-dependent ones. The kit's sg13g2_dfrbpq_1 gives CLK and D state-dependent groups that cover
every reachable state and one more without a condition, so the estimate counts those pins'
energy about twice: 0.249 uW of the reworked logic's 1.268 uW, 1.176 uW of the previous logic's
2.977 uW (the sum of those groups in `sta::set_debug power 2` of the same runs; lgcp_1's CLK and
GATE included). The figures in doc/notes/sar_logic-clock-gating.md are the tool's, with this
share beside them.
