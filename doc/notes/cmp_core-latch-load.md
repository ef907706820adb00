# cmp_core: the SR latch's load decided small inputs

**Seen.** With OUTP/OUTN taken straight from the latch nodes of stage 2, a 0.49 mV input (0.25 LSB)
was decided the wrong way at tt, 0.05 V common mode, and at ff 125 C, 0.5 V (transient of cmp_core with
ideal 0.5 V sources and the SR latch of two sg13g2_nand2_1 as load, second decision after power-up).
The outputs started the evaluation 1.5 mV apart: the NAND inputs load OUTP and OUTN unequally, by the
latch's state (Miller capacitance of the input whose gate pair is conducting), and the CLK edge coupled
through the precharge devices onto two unequal loads. With a first-stage gain of 3 to 4 that is
0.4 mV at the input.

**Cause.** The regeneration nodes carried a load that depends on the previous decision.

**Fix.** Two inverters buffer each latch node (MB1..MB4): LP and LN now see two equal inverter inputs,
and OUTP/OUTN keep their polarity (both high in reset). After the fix the same transients decide
correctly at tt, ss -40 C and ff 125 C, at 0.5 V and 0.05 V, and the nominal trip point at tt is
-0.004 mV (0.5 V) and +0.004 mV (0.05 V) (cmp_offset, typ, no mismatch: the search's resolution).
