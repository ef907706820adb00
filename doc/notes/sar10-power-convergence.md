# power: the whole macro with its logic as transistors stops at a clock edge

**Seen.** The power bench (spice/sar10.spice: sar10_afe, sar_logic as 157 kit cells, pin
buffers; typ) stops with `Timestep too small ... timestep = 2.5e-20` at a clock edge, before
the three measured conversions end, so power.total_uw has no figure. adc_dc, the same front
end with the logic in d_cosim, runs through at every corner.

**Cause, as far as the runs show.** Newton fails at a time point where many of the kit's
flops switch, and no shorter step recovers. Four sg13g2_dfrbpq_1 with their clock buffers,
in ngspice alone (tt, gear, reltol 1e-4, no signoff), stop the same way at a clock edge
(11.15 us); raising the iteration limit (itl4 = 100) stops at the same time point, so it is a
point with no converged solution near the last one, not a slow one. The node that ngspice
names moves from run to run (vref, vip, a buffer's inner node, an isolated well's diode),
as it does in the logic's own bench (sar_logic-tran-convergence.md).

**Attempts** (each `signoff sim` of a copy of benches/power.sp at typ, schematic; the time is
where the transient stopped; the whole run ends at 45.8 us):

| attempt | stopped at |
|---|---|
| the deck as first written (gear, reltol 1e-4) | 10.39 us |
| 2.4 pF of VREF decoupling in sar10_afe (kept: a design change in its own right) | 9.64 us |
| rshunt 1e12 / trap / gmin 1e-15 with abstol 1e-13 | 11.92 / 11.92 / 11.54 us |
| maxord 2, trtol 1, chgtol 1e-16 | 11.92 us |
| trtol 1 (the logic bench's fix) | 20.00 us |
| trtol 1 with reltol 1e-5 / with KLU | 8.85 / 11.92 us |
| reltol 1e-5 alone / trtol 1 with vntol 1e-7 | 11.92 / 11.92 us |
| step limit 2 ns | not ended after 60 min of CPU; stopped by hand |

On the four-flop reproducer (120 us): trtol 1, reltol 1e-5, chgtol 1e-16 and vntol 1e-7 each
ran through; maxord 1, abstol 1e-15, gmin 1e-15, itl4 100, and trap with trtol 1 stopped.
Which options pass depends on the sequence of steps, not on one setting.

Two more were still running when this was written (trtol 1 with chgtol 1e-16 and vntol 1e-7;
trtol 1 with a 1 ns step limit). trtol 1, reltol 1e-5, chgtol 1e-16 and vntol 1e-7 each passed
the reproducer alone, and the whole macro stopped with them anyway.

**Where it stands.** The row power is open in signoff/pending. Its figure is estimated from two
runs that do end, both typ, schematic: the front end with its glue draws 0.366 uW from VDD and
0.721 uW from VREF over adc_dc's eight conversions (afe_vdd_uw, afe_vref_uw; the logic there is
in d_cosim and draws nothing), and the synthesised logic with its clock buffer draws 1.874 uW
(logic_tran's logic_uw, two conversions): about 2.96 uW, against the row's 10 uW and the
stretch's 6 uW. The next step is at the cause: a reproducer small enough to bisect the kit
flop's devices, then a change of the logic's cells or of the netlist's drive (the synthesised
netlist has unbuffered nets of fanout 38, rst_sync, and 22, the inverted clock) that lets the
power bench end.
