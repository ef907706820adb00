# power: plate flops flipped by the integration in c11, with the calibration at the swap

**Seen.** The power bench with its calibration input at +500.5 LSB (benches/power.sp lcal:
CAL_A 1012, within 32 of the top, bit 4 swapped to 980; the measured conversion as before,
-191.5 LSB), `signoff sim signoff/sar10.toml power --corner typ` (typ; sample_boot, cdac9 and
bp_drv schematic, cmp_core and the kit cells extracted; gear, reltol 1e-4), ended after 7
restarts (8.85, 9.62, 12.69, 13.08, 13.85, 21.92, 31.92 us) in 1887 s of CPU, but missed
logic_tran: logic_errors 188 of 2624 checks (logic_edge_errors 0). Codes CAL_A 1012 (bit 5
flipped), CAL_B 980, offset -1, RUN 320. The swap itself ran as intended: at CAL_A's c11
falling edge (16 T, 12.31 us) DP4 fell, DN4 rose, D went from 0 to 980 and EQ closed. At
28.7086 T, in CAL_B's c11 high half 0.21 T after its rising edge, every P-side plate flop that
held a 1 (DP8, 7, 6, 5, 3, 1) fell to 0, the level at its D, within one accepted step of 0.4
ns, VDDD drawing 1.85 mA for that step; D moved from 980 to 965. The N-side flops, holding 0
against a D of 1, held. A rerun of that stretch with the logic's nets probed (below) shows every
plate flop's gated clock (_215_ to _239_ of build/logic/sar_logic.spice) at 1.2 V throughout,
their D inputs still and CMPP, CMPN and CLK still: no edge reached them. At c11's falling edge the logic took the code 0 and the offset -16 (clipped), so D
read 16 and then 336 for the measured conversion: the 188 failed checks are those. The
figures of that run (total 1.940 uW: VDD 0.351, VDDD 0.826, VREF 0.763) carry the flip and
stand for nothing.

**Cause: the integration, not the circuit.** From the node voltages at the restart at 28.5 T
(the .ic of the run's seg007.sp), `power.py --start-ic` to 29.75 T, with the run's header and
cell netlist: at the bench's options the same flip at the same time point, the same charges to
ten digits, with the probes or without; at reltol 1e-5 the
flops hold, CAL_B's code 980 stands, offset -1, and D reads 981 from CAL_B's c11 falling edge,
as meas/logic_check.py expects. A continuation at the bench's options from the reltol-1e-5 state
at 29.25 T flipped again at the same place of a later conversion: at 41.5354 T, 26 ns into the
measured conversion's c11 high half, DP7 and DP5 (code 320's ones) fell in one accepted step of
0.36 ns after one of 3.7 ns, clocks still, and D read 1 (14 checks wrong; the whole run had
held there). A run at the bench's options from 28.5 T to 28.8 T instead stopped at 28.67 T,
restarted, flipped nothing, and took CAL_B's LSB as 1 (981, offset 0) where reltol 1e-5 took it
as 0. So at reltol 1e-4 a step in c11's high half, while the comparator decides the LSB, can
land on a solution with the P-side plate flops in their other state, and which step sequence
does it is a lottery: the same class as attempt 22's d0 in CAL_A's c11
(sar10-power-convergence.md) and the looser options of sar10-power-restart.md ("a flop's output
moving while its clock did not"). Attempts 24 to 26 (CAL_A 812) flipped nothing.

**Shown at reltol 1e-5.** The signoff run's waves to 28.5 T, then reltol 1e-5 to the end
(`power.py --start-ic ... --options reltol=1e-5`, 28.5 to 29.25 T and 29.25 T to the end, no
stop; 1069 s of CPU, 69 to 120 s a period), checked with meas/logic_check.py as power.py checks
a whole run: logic_errors 0 of 2624, logic_edge_errors 0; D 980 from CAL_A's c11, 981 from
CAL_B's, 321 from the measured conversion's; EOC first at 42.5 T, 41.07 cycles after RST_N's
release. Power over the unchanged window: 2.020 uW (VDD 0.359, VDDD 0.873, VREF 0.787), 1.6 %
under attempt 26's 2.052, VDDD 0.032 uW lower. That is what the window's logic does after this
calibration, not an error: at the measured conversion's c0 the plate flops clear CAL_B's
pattern, and at its c11 code_q and D move from CAL_B's 980 and 981 (before: 813 and 813) with
the offset -1 in the correction's adder (before: 0). The Liberty estimate of the same windows
(flow/logic_power.sv with the latch's codes 812, 813, 320 and 1012, 980, 320, recorded over the
first conversion after the calibration, OpenSTA at typ) moves the same way: 1.2038 to 1.1680 uW
from VDDD, -0.036 uW, mostly in code_q's and the plate flops.

**Fix.** The bench's own options (benches/power.py, OPTIONS): reltol 1e-5 with trtol 70, so that
Newton's tolerance is ten times tighter and the truncation error's, trtol x reltol, stays at
1e-4's (7e-4). From the 28.5 T state (ngspice alone, as above) it held the flops, ngspice stopping
twice near 28.7 T and restarting where 1e-4 had accepted the flip; from the 29.25 T state to
34.2 us it held DP7 and DP5 through the measured conversion's c11 (D 321), at 40.0 s a period
against 45.3 for 1e-4 over the same stretch. A whole run, `signoff sim signoff/sar10.toml power
--corner typ` (typ; sample_boot, cdac9 and bp_drv schematic, cmp_core and the kit cells
extracted), ended after 8 restarts (5.77, 12.69, 13.46, 13.85, 15.77, 22.057, 22.079, 23.46 us)
in 2243 s of CPU (51.3 s a period): logic_errors 0 of 2624, logic_edge_errors 0; codes CAL_A 1012
(bit 5 flipped), CAL_B 980, offset -1, RUN 320; total_uw 2.011 (VDD 0.353, VDDD 0.867, VREF
0.790). reltol 1e-5 with trtol 7 held too (2.020 uW, 0 of 2624 wrong), in 3223 s: more than CI
can hold (sar10-power-convergence.md, attempts 27 to 29).
