# adc_dc: no operating point at slow_cold with the input sources at their levels

**Seen.** `signoff sim build/work/lead.toml adc_dc --corner slow_cold` stopped before its first
time step: gmin and source stepping failed, then "Transient op failed, timestep too small".
The same deck had run at typ (code_err_lsb = 1).

**Cause.** The supplies and VREF ramp from 0, but VIP and VIN started at their first level
(0.94 and 0.06 V): at t = 0 the inputs drove the samplers' junctions and isolated wells with
every supply at 0 V, a state with no well-conditioned solution at ss, -40 C.

**Fix.** The input sources ramp from 0 with the supplies (1 us), in adc_dc and power, so the
operating point at t = 0 is all zero. After: adc_dc at slow_cold converts, code_err_lsb = 1.
