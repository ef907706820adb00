# sar_logic: dn derived from dp_q glitched onto the N-side drivers

**Seen.** The whole-macro run of the power bench that ended (schematic leaves, extracted kit
cells, typ, the kit's PSP card at swigate = 0 in ngspice outside the project:
sar10-power-convergence.md, attempt 14) matched all 2688 output checks but counted more rising
edges than intended on three N-side controls: dn8 5 of 1, dn4 4 of 1, dn7 1 of 0
(logic_edge_errors = 8). Between two checks these lines pulsed high and low again: each pulse
moves a bottom plate of the N array towards VSS and back, and charges it from VREF.

**Cause.** To save nine flops, dn[k] had been taken as ~dp_q[k] under a mask decoded from the
step register (bit k decided from the falling edge of c(10-k) to that of the next c0). Both move
on the same falling edge twice a conversion: at bit k's decision (dp_q[k] rises with the mask
when the decision is 1) and at c0 (dp_q clears as the mask falls). Wherever the mask won the
race, dn[k] pulsed: at each decision of a 1 on bits whose mask decodes in one gate, and in
CAL_B's c0, where no trk covers the outputs, on every bit that CAL_A had set in dp. The extra
edges match that count. No ordering of delays in the netlist makes the race safe.

**Fix.** dn has its own flop again, loaded with ~dec on the same edge as dp_q and cleared with it
at c0, so each control comes from one flop through one gate with trk, and only trk moves those
gates on the other edges. Flops 36 to 45 (the original had 47); cells 268 to 287. The count
of edges stays in the power bench, so a glitch of any control is an error there.

**Shown.** The power bench's whole run with the fixed logic (45 flops, 287 cells; typ, schematic
leaves, cmp_core and kit cells extracted; `signoff sim signoff/sar10.toml power --corner typ`,
sar10-power-convergence.md attempt 22) counted every control's rising edges as intended:
logic_edge_errors = 0, dn included, over reset, CAL_A, CAL_B and the measured conversion. Before
it, cosim_check passed with the fix (0 of 7552 output bits wrong, the RTL in d_cosim), but it
samples the outputs at 0.4 and 0.9 of a period and would not see a glitch between two samples.
