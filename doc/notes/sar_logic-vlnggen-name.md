# sar_logic: vlnggen named the d_cosim library ".so"

**Seen.** `ngspice vlnggen -- --top-module sar_cosim sar_cosim.sv sar_logic.sv` built the
library, but as a hidden file `.so` in a folder `_obj_dir`, and still exited 0.

**Cause.** vlnggen takes the library's name from the first argument that ends in `.v`; with
SystemVerilog sources (`.sv`) it finds none and the name is empty. ngspice's exit status does
not report a script that stopped on an error either.

**Fix.** rtl/logic.mk copies the wrapper into build/cosim as `sar_cosim.v`, passes `-sv` so
that Verilator reads every file as SystemVerilog, and builds `build/cosim/sar_cosim.so`; the
rule then fails unless that file exists.
