# sar_logic: vlnggen refused the per-bit clocked registers (MULTIDRIVEN)

**Seen.** The first `make cosim` after the clock gating (rtl/sar_logic.sv with one gated clock a
Gray step flop and one a dp/dn pair) made no build/cosim/sar_cosim.so; build/cosim/vlnggen.log
held three `%Warning-MULTIDRIVEN: Signal has multiple driving blocks with different clocking`, on
step_g, dp_q and dn_q, and `%Error: Exiting due to 3 warning(s)` (Verilator 5.046 under ngspice's
vlnggen). Icarus and Yosys took the same RTL.

**Cause.** Each bit of those vectors was written by its own always_ff in a generate loop, each
on another clock. Verilator schedules a variable from one clocking; a vector written from several
is a warning, and vlnggen does not pass -Wno-fatal.

**Fix.** Each generate block holds its own flop (`q`, or `p` and `n` for a dp/dn pair) and drives
its bit of the vector with a continuous assignment. The netlist is the same (279 cells); vlnggen
builds the library with no warning, and cosim_check passes on it (0 of 7552 bits wrong, typ).
