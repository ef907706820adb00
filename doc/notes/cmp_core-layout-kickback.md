# cmp_core layout: unequal coupling of the inputs to CLKB and DONE raised the kickback sevenfold

**Seen.** `signoff sim signoff/sar10.toml cmp_kickback --corner typ` gave kick_mv = 0.080 on the
extracted core, against 0.0117 on the schematic (same bench, before the layout). The difference
Vdiff on the top plates jumped +80 uV 0.9 ns after the clock edge and -50 uV as DONE rose at the
decision, each falling back within about 0.5 ns.

**Cause.** INN took more capacitance to CLKB and to DONE than INP did (0.079 against 0.049 fF to
each, extraction of that cut). The same deck, run by hand on the extracted netlist with chosen
coupling capacitors removed: without INP/INN to CLKB the edge spike falls to +5.5 uV; without
INP/INN to DONE the decision spike goes; without any coupling capacitance at INP/INN the kick is
9.1 uV, close to the schematic. DONE and CLKB went up the axis in M4 and M5 to the tail devices over the
pair, and crossed the INP and INN tracks under row B at two heights; the lower track, nearer the
DONE via stack, took more. The spike is a fast edge on the top-plate node itself (the kick of a few
hundredths of a femtofarad settles to a few microvolts on the 13.9 pF plate).

**Fix.** MS and MT moved into row R3, under the input wiring, so DONE and CLKB now end below it;
an M1 plate on VDD covers R3 between it and the INP/INN tracks; the input that takes the lower
track under row B is INP, which balances what is left. Extraction after the fix: INP and INN to
CLKB 0.017 fF each, to DONE 0.012 and below 0.01 fF. cmp_kickback at typ, extracted:
kick_mv = 0.0118 (schematic 0.0117).
