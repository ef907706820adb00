# sar_logic: logic_tran stopped at a clock edge with "timestep too small"

**Seen.** logic_tran (the synthesised netlist, 157 kit cells, about 1900 sg13_lv devices, typ)
stopped with `Timestep too small ... timestep = 2.5e-20` at a clock edge, each time at
another one: 8.46 us with the first deck (`signoff sim build/work/logic.toml logic_tran
--corner typ`), and in copies of the deck run outside signoff at 6.54 us (clock drive of
100 ohm), 11.92 us (10 fF on each drive node), 5.77 us (reltol 1e-3), 8.85 us (gear order
1, step limit 100 ns), 2.69 us (clock edges of 10 ns). The "trouble" node named was a
drive node (clk_r, cmpp_r) or the clock buffer's inner node, and moved as the drive changed.

**Cause, as far as the runs show.** The logic alone fails the same way: with the clock,
reset and comparator drives fed straight into the netlist through 0.001 ohm, it stopped at
2.695 us, the edge that releases the synchroniser's reset to 37 flops; with the drives and
buffers but no logic, the deck runs through. Once a Newton step fails, ngspice cuts the step
and no step, however short, converges again (1313 Newton iterations at the last time point
of one run). With a 100 ns step limit the same stop came during the supply ramp (0.28 us,
at about 0.34 V); there, neither KLU, rshunt (1e12, 1e8), gmin 1e-10, vntol up to 1e-4,
itl4 = 100, trap, nor capacitance on the drive nodes moved it; gear of order 1 did, and
then stopped at a later clock edge instead. What helps is a step at the edge short enough
that Newton does not fail in the first place.

**Fix.** The deck sets `.option trtol=1` (truncation-error tolerance 1 instead of 7, with the
project's gear and reltol 1e-4): a copy of the deck with three conversions, run outside
signoff at typ, went through with 0 errors in 2666 checks (18042 time points, about 40
minutes). A tighter reltol (1e-5) instead also went through, in 20248 points. Cost: about a
minute of simulation a clock cycle, so logic_tran now checks two conversions (0x2A5 and
0x15A) and leaves the undecided comparator to cosim_check. Its run at typ
(`signoff sim build/work/logic.toml logic_tran --corner typ`, schematic) gave 0 errors in
1860 checks and took 33 minutes.

**Later.** trtol = 1 only moved the stop. With the revised logic (36 flops, 268 cells) the same
deck stops at 8.077 us whatever the netlist's details, with a NaN in the solution at a clock
edge; the deck is gone, its checks and rows are in the power bench, and the cause is followed
in sar10-power-convergence.md.
