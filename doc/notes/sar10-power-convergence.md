# power: the whole macro with its logic as transistors stops at a clock edge, and how it now ends

**Seen.** The power bench (spice/sar10.spice: sar10_afe, sar_logic as kit cells, pin buffers;
typ) stops with `Timestep too small ... timestep = 2.5e-20` at a clock edge, long before the
calibration and the measured conversion end, so power.total_uw has no figure. adc_dc, the same
front end with the logic in d_cosim, runs through at every corner.

**Cause, as far as the runs show.** With `set ngdebug` the stop shows its cause: in one Newton
iteration at the edge the solution vector turns to NaN (`Warning: non-convergence, node clk_r
is nan`), and since the retries start from that vector, no shorter step recovers. The NaN
comes from a device model, not from the step: ngspice's count of NaN warnings is global and
shows none before the stop. Which node ngspice names as the trouble is only the first NaN in
its numbering, so it moves from run to run (vref, clk_r, a buffer's inner node, an isolated
well's diode). In the logic alone (the former logic_tran deck, about 2500 PSP devices) the same
stop comes at the same edge whatever else changes in the netlist (no tie cell, no clock gates,
itl4 set to 50, which ngspice ran at 100: all at 8.077 us), and moves when the clock's timing moves by 0.1 ns (to 1.923 us): it
is set by the exact values at one edge, which is why each option tried before moved it.

The kit's PSP 103 with its gate-current model switched off (swigate = 0 in a copy of the model
card, outside the project, as a diagnostic) ran the reproducer past the edge where the kit's
card stops; so did switching it off on the NMOS only or on the PMOS only, so one edge alone does
not prove the gate-current model to be the source. Attempt 16 settles it for the committed
netlist: with swigate = 0 it stops at the very time point where the kit's card stops, after the
same steps, so the gate current is not what stops it; attempt 14 ending was the luck of that
netlist's step sequence.

**Mechanism** (ngspice 45's source, read at review: src/osdi/osdiload.c, src/spicelib/analysis/dctran.c,
src/maths/ni/niiter.c). ngspice evaluates every OSDI device, the kit's PSP 103 among them, at the
last Newton iterate (osdiload.c reads CKTrhsOld); there is no MODEINITPRED path for OSDI devices,
and the installed build has no predictor. After a step that does not converge, dctran.c divides
the step by 8 and retries from that failed iterate. Native SPICE devices predict their voltages
from their state vectors and recover; OSDI devices start every retry from the diverged or NaN
iterate, so one failed Newton attempt ends the run. That is why every option below only moved the
stop: each changes the step sequence, and the stop is a lottery over the number of steps.
NIiter raises itl4 below 100 to 100 (attempt 10's 'itl4 = 50' ran at 100).

**Attempts** (whole macro unless marked; typ, schematic leaves; logic 36 flops, 268 cells;
CPU time of the ngspice run; the bench needs 44.5 clock periods, 34.2 us):

| # | change | stopped at | CPU |
|---|---|---|---|
| 1 | gear, reltol 1e-4, trtol 1; clock PULSE through 1 kohm; kit cells as schematic | 8.077 us, rising edge 10 (c5 of CAL_A) | 958 s (91 s a period) |
| 2 | 1 with the kit cells extracted (parasitics = "c") | 11.923 us, rising edge 15 | 1527 s (98 s a period) |
| 3 | 2 with a tanh clock (no breakpoints), trtol default | 1.920 us, onset of edge 2 | 214 s |
| 4 | 3 with trtol 1 | 2.674 us | 311 s |
| 5 | 3 with KLU (ngspice alone, to 3 us) | 0.766 us, supply ramp | 81 s |
| 6 | 3 with gmin 1e-10 | 1.915 us | 197 s |
| 7 | 3 with abstol 1e-10, vntol 1e-5 | 2.297 us | 212 s |
| 8 | 3 with pivrel 1 | not at 3 us after 25 min of CPU; stopped by hand | - |
| 9 | logic alone, trtol 1 (as 1) | 8.077 us | 690 s (66 s a period) |
| 10 | 9 without the tie cell / with itl4 set to 50 (run at 100: NIiter raises itl4 below 100 to 100) / without clock gates | 8.077 us, each | 758, 762, about 700 s |
| 11 | 9 with the clock 0.1 ns later | 1.923 us, NaN at clk_r | 195 s |
| 12 | 11 with the clock driven by a kit buffer straight from the source (no resistor on a gate) | past 2.2 us; to 25 us: 8.077 us, NaN at the driver | 752 s |
| 13 | 2 with clock and reset from kit buffers on the bench's supply, trtol default | 2.693 us, NaN at vref | 212 s |
| 14 | 13 with the kit's PSP card at swigate = 0 (ngspice alone, outside the project) | ended: total_uw 2.344 (vdd 1.559, vref 0.786); 2688 checks matched, 8 extra edges on dn (sar_logic-dn-glitch.md) | 3462 s (78 s a period) |
| 15 | 13 with dn on its own flops again (45 flops, 287 cells): the bench as committed, under signoff | 7.693 us, falling edge 10 | 757 s |
| 16 | 15 with the kit's PSP card at swigate = 0 (ngspice alone, outside the project) | 7.693 us, the same time point and the same 2207 points as 15; trouble named at sample_boot's isolated-well diode | 635 s |
| - | 15 as committed, in `make check` on a clean clone (CI) | 8.077 us, trouble named at vref | 14.6 min with all 8 cores busy |

Earlier, with the first logic (47 flops, 319 cells) and its output buffers shorted
(sar10-output-buffers-shorted.md): gear and reltol 1e-4 alone 10.39 us; trtol 1, 20.00 us;
rshunt, trap, gmin, maxord 2, chgtol, reltol 1e-5, KLU, vntol 1e-7: 8.85 to 11.92 us; a 2 ns step
limit did not end in 60 min of CPU.

**What the gate current adds.** The same netlist (attempt 15) run to 7.2 us with the kit's card
and with swigate = 0 (both end there): over 5.4 to 7.0 us, in CAL_A's conversion, VDD draws
1.3911 and 1.3698 uA, VREF 2.6920 and 2.6910 uA; in reset (1.2 to 1.9 us) VDD 0.5883 and 0.5682
uA. The gate current is 0.021 uA from VDD, 0.026 uW: a figure with swigate = 0 reads about
0.03 uW low.

**Cost.** The logic's PSP devices set it: 85 % of the run is device evaluation (matrix load
245 s of 307 s in a 3.5 us run), about 2800 PSP devices of which 2500 are the logic's; 440 time
points and 3 to 7 Newton iterations a period. The front end alone with the logic in d_cosim
costs about 6 s a period (adc_dc). A whole run is about 70 CPU minutes at 91 to 98 s a period:
over the 45-minute aim, and 44.5 periods is the least that holds reset, CAL_A, CAL_B and one
measured conversion.

**Where it stood after attempt 16.** Options, the clock's drive, the netlist and the kit's card
with its gate current off each moved the stop or left it; the rows power, logic_tran,
trk_after_reset, trk_fall_edge and cmp_clk_first stood in signoff/pending as 'tool:' rows, with
attempt 14 (2.344 uW, the previous logic, the card at swigate = 0) standing in.

**Attempts that follow: a restart from the last accepted point.** A fresh step from the last
accepted solution converged where the retries from the failed iterate did not, so the transient
is continued there: every circuit node's voltage at the last accepted point as .ic (not uic, so
that the operating point settles the PSP devices' internal nodes, which .ic cannot name), every
source shifted by that time. benches/power.py runs the bench so, in segments (meas/segments.py),
with a cap of 20 restarts; a restart moves a window's charge by less than 0.01 % at reltol 1e-5
and the logic's crossings by about a ps (sar10-power-restart.md, which also gives the looser
options tried and why none was kept).

| # | change | stopped at | CPU |
|---|---|---|---|
| 17 | benches/power.py: the deck as a template run in segments from each last point's node voltages (.ic), restarted where a run stops; the previous logic (45 flops, 287 cells); ngspice alone, 0 to 8.25 T | stopped at 5.769 us and restarted, but the script took ngspice's closing 'simulation(s) aborted' for an error and failed | about 340 s |
| 18 | 17 with that line read as part of the stop, .ic and tseg to 15 digits | 0 to 8.25 T ended, no stop | 283 s |
| 19 | windows from 8.25 T, restarted at 9.25 T or at 9 T + 1.5 ns, reltol 1e-4, 1e-5 and 1e-6 (sar10-power-restart.md) | each ended | 87 to 261 s a window |
| 20 | looser options over 8.25 T to 12.25 T (sar10-power-restart.md): reltol 3e-4; trap; chgtol 1e-13; chgtol 1e-13 with abstol 1e-10 | each stopped, restarted and ended; the logic's outputs wrong | 239 to 290 s |
| 21 | the bench under signoff (`signoff sim signoff/sar10.toml power --corner typ`), gear, reltol 1e-4, the previous logic | ended, 8 restarts; figures printed, but signoff read the restart lines, which quoted ngspice's stop message, as a failed run | 2818 s (63.3 s a period) |
| 22 | 21 with the restarts reported in the bench's own words | ended, the same 8 restarts; total_uw 2.839 (VDD 0.354, VDDD 1.700, VREF 0.784); logic_errors 13: 11 where the check expects R6-2's D timing, which that logic lacked, and d0 high for one cycle in CAL_A's c11 with the latch standing still, which a rerun from 8.25 T at 1e-4 and at 1e-5 did not repeat: a state flipped by the integration, not by the circuit | 3527 s (79.3 s a period, 10 runs on 8 cores) |
| 23 | 22 at reltol 1e-5 (`power.py --options reltol=1e-5`, ngspice alone) | ended, 5 restarts; total_uw 2.840 (+0.04 %); logic_errors 11, all at R6-2's point | 4949 s (111 s a period, loaded) |
| 24 | 21 with the clock-gated logic (45 flops, 279 cells, 2798 devices; sar_logic-clock-gating.md), reltol 1e-4 | ended after 7 restarts (8.85, 11.96, 14.23, 22.84, 22.85, 24.62, 32.69 us); total_uw 2.039 (VDD 0.357, VDDD 0.898, VREF 0.784); logic_errors 0 of 2688 checks, no extra edge; codes CAL_A 812, CAL_B 813, offset 0, RUN 320 | 2547 s (57.2 s a period) |
| 25 | 24 in `make check` on a clean clone, 10 runs on 8 cores | ended after 12 restarts; total_uw 2.017 (VDD 0.355, VDDD 0.878, VREF 0.784); logic_errors 0; CAL_B 812 and offset -1, a decision near its threshold that the step sequence moved | 3183 s (71.5 s a period) |
| 26 | 25 with EQ closed from CAL_A's c11 falling edge (46 flops, 291 cells, 2850 devices), tmax 100 ns, one planned segment after the first, RST_N released at 1.1 us (43.5 periods); `make check` on a clean clone with the machine to itself | ended after 8 restarts (8.85, 8.87, 13.85, 20.77, 22.06, 23.46, 26.56, 32.69 us); total_uw 2.052 (VDD 0.361, VDDD 0.905, VREF 0.786); logic_errors 0 of 2624 checks, no extra edge; codes CAL_A 812, CAL_B 813, offset 0, RUN 320 | 2427 s (55.8 s a period), the run ending 50.0 minutes after signoff started |
| 27 | 26 with the calibration at +500.5 LSB (CAL_A 1012, bit 4 swapped to 980; the window unchanged), reltol 1e-4, `signoff sim` | ended after 7 restarts; logic_errors 188 of 2624: the P-side plate flops holding 1 fell in CAL_B's c11 high half with no clock edge (sar10-power-c11-flip.md); total_uw 1.940, carrying the flip | 1887 s (43.4 s a period) |
| 28 | 27 at reltol 1e-5 (`OPTIONS`), `signoff sim`, the machine shared with two or three other runs | ended after 4 restarts; logic_errors 0 of 2624, no extra edge; codes CAL_A 1012 (bit 5 flipped), CAL_B 980, offset -1, RUN 320; total_uw 2.020 (VDD 0.359, VDDD 0.873, VREF 0.787) | 3223 s (74 s a period), 53.8 minutes of wall time |
| 29 | 27 at reltol 1e-5 with trtol 70 (Newton ten times tighter, the truncation-error tolerance trtol x reltol as at 1e-4), `signoff sim`, the machine shared as in 28 | ended after 8 restarts, two of them where 27 flipped (22.057 and 22.079 us: the tighter Newton stopped where 1e-4 had accepted the flip); logic_errors 0 of 2624, no extra edge; codes CAL_A 1012 (bit 5 flipped), CAL_B 980, offset -1, RUN 320; total_uw 2.011 (VDD 0.353, VDDD 0.867, VREF 0.790) | 2243 s (51.3 s a period), 37.5 minutes of wall time |

**Options kept.** Gear with the configuration's reltol 1e-4 and, for this bench alone (power.py's
OPTIONS), reltol 1e-5 with trtol 70; a largest step of 100 ns (sar10-power-restart.md), one
planned segment after the first four periods, and RST_N released 0.1 us after the supply ramp
(43.5 periods). At 1e-4 Newton accepted, twice in three c11 high halves with the calibration at
the swap, a solution with plate flops in their other state (attempt 27, sar10-power-c11-flip.md),
as it had once for attempt 22's d0. Reltol 1e-5 removed each of those flips, but at trtol 7 it
also shrinks the steps: 1.4 to 1.9 times the CPU (attempts 23 and 28), more than CI's 60 minutes
hold beside the rest. The flips point to Newton, not to the truncation error: with trtol 70 the
truncation-error tolerance is 1e-4's and Newton's is 1e-5's, and attempt 29 held every state at
about 1e-4's cost, stopping and restarting where 1e-4 had flipped. The check is not eased for a
flip: a run that shows one fails logic_tran, and is to be rerun from the state before it (each
segment deck in the run folder holds its .ic lines) at reltol 1e-5, trtol 7, to tell the
integration from the circuit.

A segment's start costs about 25 s (netlist expansion and the first loads of the 3259 PSP
devices). The bench's budget is 90 minutes a run. The figures of `make check` are in the
datasheet's Power section.

