# cmp_core benches: top plates not settled, and a decision order set by the integration error

Two bench faults, met while the offset search was first run; neither was in cmp_core.

## 1. The top plates had not settled when they were sampled

**Seen.** cmp_kickback at slow_cold printed vdiff0_mv = 0.564 for a 1 mV input (plates tracked for
1 us through 1u/2u lv transmission gates), and cmp_offset at typ with `--samples 2` printed
shift_mv = 0.586 and 0.703 with only 0.3 us of tracking, where the same two samples fed straight from
the 1 kohm / 2 pF sources gave 0.000 (the comparator alone).

**Cause.** The supply ramp lifts VREF, and with it the floating bottom plates, by 1 V; the top plates
follow to about 1 V and must come back to 0.5 V through switches whose NMOS then has 0.5 V of
gate drive (0.58 V at 1.08 V) and whose PMOS is barely on at -40 C. The plates were still moving when
the switch opened, each side by its own switch's mismatch.

**Fix.** Transmission gates of 8u (NMOS, ng 4) and 16u (PMOS, ng 8), and the trip point stated as
the plate difference that the comparator sees (the search bracket's centre plus the last step's
sampled error, printed as samp_err_uv). After: vdiff0_mv = 1.0094 at slow_cold (cmp_kickback);
shift_mv 0.004 and 0.028 on the two samples at typ (cmp_offset, `--samples 2`). With 1 us of tracking
one sample at slow_cold still showed samp_err_uv = 186 (the gates at 0.5 V and -40 C are weak, each
side settles with its own switch); the trip, stated on the plates, was not affected (shift_mv 0.018
and 0.058), but the benches now track for 2 us.

## 2. Decisions out of order near the trip point

**Seen.** With reltol 1e-4 (the project's spice options), five decisions of one sample at 0, +0.05,
+0.1, +0.2 and -0.1 mV came out P, N, N, P, P: not monotonic in the input, so a binary search would
land on the integration error, not on the comparator's trip point.

**Cause.** The latch resolves a difference of a few mV on nodes that swing 1.2 V; a relative
tolerance of 1e-4 lets each time step carry about 0.1 mV of error on those nodes.

**Fix.** cmp_offset sets reltol 1e-5 for itself (the same decisions come out N, P, P, P, N, monotonic,
trip between -0.1 and 0 mV); a step costs about 6 s instead of 3.5 s. The nominal trip at typ is then
-0.004 / +0.004 mV at 0.5 / 0.05 V, the search's resolution.

## 3. The first decision after power-up was measured

**Seen.** The first cut of the benches measured the only decision, 200 ns after the supply ramp:
cmp_noise at typ, 0.5 V printed a1 = 2.80, against 2.97 for a decision that follows another by one
clock period (the design of then, before the changes in cmp_core-fast-handover.md).

**Cause.** At power-up SRC starts at 0 V and the tail must first charge it; in a conversion SRC
starts from where the previous reset left it.

**Fix.** Every bench clocks one decision a period before the measured one (while the plates track,
in the benches with the DAC), as in a conversion.
