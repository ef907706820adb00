# power: a restart from the last accepted point, and the bench's options

**Seen.** The power bench (sar10 whole, the logic as kit cells in transistors) stops wherever one
Newton attempt fails (sar10-power-convergence.md). benches/power.py now runs it in segments and,
where a run stops, starts a new transient from the last accepted point: every circuit node's
voltage there as .ic (2662 nodes; not uic, so the operating point settles the 9777 internal nodes
of the 3259 PSP devices, #gp, #si and #noi, which .ic cannot name), every source shifted by that
time (the template's tseg). The question was whether a restart moves the figures.

**Cause of any difference.** A restart keeps the node voltages and loses the integrator's
history: it starts again at first order from a short step, so the step sequence after it is not
the whole run's. Whatever depends on the step sequence moves with it.

**Shown.** Runs of benches/power.py outside signoff, ngspice 45, with the header and cell netlist
that `signoff sim signoff/sar10.toml power --corner typ` writes (typ, 1.2 V, 27 C; sample_boot,
cdac9 and bp_drv schematic, cmp_core and the kit cells extracted, c only), the logic before its
clock gating (45 flops, 287 cells). The state at 8.25 T (6.346 us, CAL_A's c3, a quarter period after its falling edge)
came from `power.py --stop 6.3461538e-6 --write-ic ic.txt` (two segments, no stop, 283 s of CPU);
every window below starts from that file (`--start-ic ic.txt --segment-periods 100`, one more
boundary with `--cut`).

- quiet restart: 9.25 T (7.115 us), c3's low half, a quarter period after the decision edge;
- edge restart: 9 T + 1.5 ns (6.9246 us): the bench's clock falls from 9 T over 2 ns, the logic's
  clock input crosses 0.6 V at 9 T + 1.35 ns and DP7 at 9 T + 1.92 ns, so the restart falls in
  the middle of the logic's switching.

Window 8.25 T to 9.75 T (c3's decision edge, bit 7's set-down, c4's comparator decision), charge
from each supply, at reltol 1e-5 (`--options reltol=1e-5`) so that the integration error stays
below the effect sought:

| run (reltol 1e-5) | VDD | VDDD | VREF | total | 17 crossings of 0.6 V |
|---|---|---|---|---|---|
| whole | 407.94 fC | 1380.49 fC | 860.66 fC | 2649.09 fC | - |
| quiet restart | +0.0022 % | -0.0042 % | -0.0002 % | -0.0019 % | within 0.33 ps |
| edge restart | -0.0055 % | +0.0042 % | +0.0001 % | +0.0013 % | within 1.18 ps |

Both restarts move the charge by less than 0.01 %, against 0.1 % sought.

At the bench's own options (gear, reltol 1e-4), window 8.25 T to 10.25 T: the edge restart moved
the total by -0.016 % (VDD +0.0005 %, VDDD -0.038 %, VREF -0.0004 %; 12 crossings within 2.1 ps);
the quiet restart by +0.37 % (VDD +2.43 %), with CMPP falling 3.39 ns later than in the whole run
at c4's decision. The whole run is the one that is off there: in it the SR latch's output fell
3.4 ns before the comparator's output OUTP did, which the circuit cannot do (a NAND latch flips
only after its input falls). Against a run at reltol 1e-6 over 8.25 T to 9.75 T, the whole run at
1e-4 reads -0.48 % total (VDD -3.07 %, CMPP 3.46 ns early), the quiet-restarted one +0.057 %
(VDD -0.30 %), and the three runs at 1e-5 within -0.06 % total (VDD -0.03 %, VDDD -0.03 %, VREF
-0.12 %). So at reltol 1e-4 a run's charge over a short window depends on its step sequence by
up to half a percent of the total, and a few percent of VDD's share, restarted or not; over the
bench's whole-conversion window that is well inside the rows (10 uW, stretch 6 uW).

A stopped run's raw file holds every accepted point: in each stop met here, ngspice's 'No. of
Data Rows' equals the points in the file (power.py fails otherwise), and the file's last time is
the time in the stop message, from which the failed step started.

Cost of a restart, or of a planned segment boundary: about 25 s of CPU besides the steps (model
and netlist expansion 10 s, the first Newton loads of the 3259 PSP devices 12 s for the
operating point's 7 iterations, with `.options acct`), and the short first steps.

**Options.** Tried for the power bench alone, against the bench's options (gear, reltol 1e-4)
over 8.25 T to 12.25 T (CAL_A's c3 to c7: four decisions, bits 7 to 4 set down), with a run at
reltol 1e-5 as a second reference. Criterion: keep an option only where the total and VDDD
charges are within 1 % of the bench's options, every output's level at the seven check times
(0.4 and 0.9 T after each rising edge) and every control's count of rising edges are the same,
and it costs less CPU.

| options added | CPU a period | stops | VDD | VDDD | VREF | total | levels, edges |
|---|---|---|---|---|---|---|---|
| (bench: gear, reltol 1e-4) | 52.3 s | 0 | 1044.47 fC | 3813.68 fC | 3161.61 fC | 8019.75 fC | - |
| reltol 1e-5 | 83.0 s | 0 | +1.48 % | -0.46 % | +0.38 % | +0.12 % | same |
| reltol 1e-3 | 36.1 s | 0 | 5.7 A at 12.0 T | +5.8 % | -75 % | - | differ |
| reltol 3e-4 | 59.9 s | 1 | +6.2 % | +4.0 % | +59 % | +26 % | differ |
| method trap | 61.0 s | 1 | +7.1 % | +3.4 % | +50 % | +22 % | differ |
| chgtol 1e-13 | 72.5 s | 2 | -0.1 % | +2.9 % | +11 % | +5.6 % | differ |
| chgtol 1e-13, abstol 1e-10 | 72.5 s | 2 | +0.4 % | +2.5 % | +11 % | +5.4 % | differ |
| abstol 1e-10, vntol 1e-5 | 59.7 s | 0 | +1.4 % | +0.13 % | +0.002 % | +0.24 % | same |

CPU a period includes each run's fixed 25 s and, where it stopped, the restart. Every looser
step control changed the logic's outputs: the bit about to be decided showed up on DP[k] or DN[k]
at the comparator's decision, half a period before its falling edge (reltol 3e-4: DP6 and DN6
both high from 9.53 T; trap: DP6 from 9.53 T; chgtol 1e-13: DN4 from 11.53 T), a flop's output
moving while its clock did not, and the extra bottom-plate steps drew charge from VREF; at reltol
1e-3 one accepted point carried 5.7 A from VDD. The Newton tolerances alone (abstol, vntol) kept
the figures but saved nothing. Kept: none; the bench runs at the configuration's options.

**Largest time step.** The transient's largest step (the .tran's tmax) was 20 ns. Tried on the
clock-gated logic (45 flops, 279 cells; the state at 8.25 T from `power.py --stop`, the same window
8.25 T to 12.25 T, the bench's options, `--tmax`):

| tmax | accepted points | stops | VDD | VDDD | VREF | total | levels, edges |
|---|---|---|---|---|---|---|---|
| 20 ns (before) | 1083 | 1 | 1044.76 fC | 1727.41 fC | 3162.81 fC | 5934.98 fC | - |
| 100 ns | 996 | 0 | +0.03 % | +0.63 % | -0.02 % | +0.17 % | same |
| 1 us | 958 | 1 | -0.85 % | -1.72 % | -0.01 % | -0.53 % | same |

At 100 ns the charges move less than the step sequence itself moves them at reltol 1e-4 (above),
every level and edge is the same, and 8 % fewer points are computed; ngspice's smallest step
before it gives up is 1e-11 of tmax, so a stop is also found after fewer cuts. Kept: 100 ns.
At 1 us VDDD's charge moved by 1.7 %: not kept.
