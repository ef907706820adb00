# cmp_offset: a transient stopped with 'timestep too small' as the latch regenerated

**Seen.** `make check` on a clean clone, 2026-12-22, after the input pair went to 2.8/0.35 um:
cmp_offset at slow_cold, mismatch sample 3, 0.05 V common mode, search step 9 (vid -3.46875 mV,
about 0.02 mV from the trip): ngspice stopped at 2.41724 us, 32 ns after CMPCLK, with 'Timestep
too small ... trouble with node "vref"'. The search then repeated that step, which stopped the same
way each time, and the run gave no figure; signoff voided it and the rows offset_shift and
offset_repeat had 29 of 30 figures. The other 749 transients of the bench ran through, and the same
30 samples had run through in a `signoff sim` the same day, before cdac9's dummy was retrimmed.

**Cause.** The lottery that tool-notes describes for SG13G2's PSP devices under OSDI: one step whose
Newton iteration does not converge is retried from its failed iterate and never recovers. The step
that failed was an ordinary one, 0.6 ns, while XP and XN fell through 0.2 V near the metastable
point. The same transient alone, with any small change to the step sequence (largest step 41 ns
instead of 40 ns, or trtol 2), ran through; 96 transients within 0.02 mV of that trip and 48 more
across 0.12 mV, at the bench's own settings, all ran through. The rate is about one transient in a
thousand, and the bench makes 750 a run.

**Fix.** benches/cmp_offset.sp: trtol 1 (default 7). The truncation-error step is then about half
as long where the latch regenerates, so each Newton solve there starts nearer its answer; the
quiet tracking stays at the largest step (40 ns). The search's figures moved by less than its
resolution. Cost: 46.3 CPU minutes for the bench's 30 runs in `make check` on a clean clone,
2026-12-22, against 29.8 at trtol 7, the longest run 2.1 minutes (budget 6); a first timing on the
one failing transient, 3.45 s against 3.3 s, had compared it with a run that stopped early. With
trtol 1, `signoff sim` at the three corners, 10 samples each (750 transients), and that `make
check` (750 more) stopped nowhere. This makes a stop less likely; it does not rule one out.
