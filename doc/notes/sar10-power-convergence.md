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
| 17 | the bench as a command bench in segments, restarted where ngspice stops; the previous logic (45 flops, 291 cells), typ; windows of 1.5 to 4 periods from CAL_A's c3, whole and restarted (sar10-power-restart.md) | every window ended, each stop restarted | 52.3 s a period over 4 periods at the bench's options |
| 18 | 17 with the clock-gated logic (45 flops, 279 cells, 2798 devices; sar_logic-clock-gating.md), `signoff sim signoff/sar10.toml power --corner typ` | ended after 7 restarts (8.85, 11.96, 14.23, 22.84, 22.85, 24.62, 32.69 us; the trouble named at vref four times, at a logic net, at a sampler's well diode and at the clock input); total_uw 2.039 (VDD 0.357, VDDD 0.898, VREF 0.784), logic_errors 0 of 2688 checks, no extra edge | 2547 s, 57.2 s a period |

Planned segment starts cost about 25 s each (netlist expansion and the operating point of the
3259 PSP devices), so the bench now starts a segment every 16 periods. Its budget is 90 minutes
a run. The figures of `make check` are in the datasheet's Power section.
