# adc_dc: the codes were read in a plot where the bench's vectors did not exist

**Seen.** After moving the code read-out onto a uniform grid (`linearize`), adc_dc at slow_cold
finished its transient and then printed `RHS ... invalid` for every code: no code and no
code_err_lsb, so signoff voided the run (nothing was judged met).

**Cause.** `linearize` makes a new plot the current one; the vectors made before it (levels,
codes, counters) stayed in the transient's plot and were not seen in the new one.

**Fix.** Every vector of the read-out is made after `linearize`. The read-out was then run on a
deck with known digital waveforms (the nine codes of the typ run as PWL sources, outside the
project) and gave those nine codes and code_err_lsb = 1; the figure is printed only when EOC was
high at all nine reads and the run reached its end.
