# cmp_margin: device probes lost on the extracted core

**Seen.** With cmp_core's layout key in signoff/sar10.toml, `signoff sim signoff/sar10.toml
cmp_margin --corner typ` gave no figure: "Error: no such vector as mt." and five more. Every row
of the bench (decision time, pair margin, tail Vds, energy) was unmeasured on the extracted core.

**Cause.** The bench read Vds and Vdsat of MT, M1 and M2 as @n.xcmp.xmt..., by their schematic
names. The extracted netlist names its devices anew (X0, X1, ...) and splits each pair device into
its two fingers, so no such instance exists.

**Fix.** The margins are read on monitor copies of MT, M1 and M2 in the bench (same model and
size), whose terminals follow the core's nodes TAILS, CLKB, DP, DN, SRC, INP, INN and VDD through
voltage-controlled sources: they sense and load nothing. On the same schematic netlist at typ the
old bench and the new one print the same figures: tail margin -367.46 / -35.728 mV, pair margin
580.3 / 135.8 mV at 0.5 / 0 V (`signoff sim ... cmp_margin --corner typ --schematic`, each bench).
On the extracted core: pair margin 583.1 / 134.0 mV, tail Vds 295.7 / 712.9 mV.
