# sar_logic: cosim_check passed while none of its comparisons ran

**Seen.** The first run of cosim_check
(`signoff sim build/work/logic.toml cosim_check --corner typ`, d_cosim, typ) printed
`cosim_checks = 3596` and `cosim_errors = 0`, and signoff held the row met. Its log held 3596
lines `PPerror: syntax error in line segment`: every bit comparison had failed to evaluate.

**Cause.** The bench compared two vectors named `ge` and `gg`. ngspice's control language
reads `ge` (and `gt`, `lt`, `le`, `eq`, `ne`) as relational operators, so `if ge <> gg` was a
syntax error; a failed `if` only prints `PPerror` and skips its body, and the error count was
raised inside that body. The run was not voided, since a `PPerror` line is not among the
errors that void a run.

**Fix.** (1) No vector is named as an operator. (2) A check now adds to `matches` only when
its comparison evaluates and holds, and the bench prints
`cosim_errors = (planned checks) - matches`: a comparison that can't run, or a check time
that is never reached, counts as an error. The same scheme is in logic_tran.

**Shown.** The fixed bench gives 0 errors on sar_cosim, and on copies of the deck with the
A-device's input vector written as `[cmpp cmpn rstn clk]` (cmp_p and cmp_n swapped) and with
dp and dn swapped in the output list, it gives 988 and 936 errors (typ, d_cosim; runs of
the deck outside the project, not kept).
