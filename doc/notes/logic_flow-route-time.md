# logic_flow: the detailed router spent four CPU minutes on one violation

**Seen.** The first whole run of `bash flow/run.sh`, with cells abutted, routed clean and timed
(route_violations = 0, setup_slow_ns = 233.28, hold_slow_ns = 0.470, setup_fast_ns = 234.06,
hold_fast_ns = 0.198), but took 9.9 CPU minutes and 7.4 minutes of wall time on two threads; the
detailed router took 7.2 CPU minutes of it. Its iterations left 176, 42, 40, 1 and 1 violations,
and the fifth ("stubborn tiles") spent 4.1 CPU minutes on the last one. A rerun of the first
iteration alone on the globally routed design reported 42, all on Metal2: 19 shorts and 23
spacing, between signal nets (one against VSS), in a core only 36 % full.

**Cause.** Congestion of pin access, not of the core: with the cells abutted, the Metal2 wires
down to neighbouring cells' Metal1 pins crowd the same few tracks. The fix below is what shows
it; the individual sites were not examined.

**Fix.** flow/config.mk sets CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and
CELL_PAD_IN_SITES_DETAIL_PLACEMENT to 1: a free site each side of every cell, which the core
has room for. A whole run with them (the flow otherwise the same) left 179, 23, 9 and 0
violations after four iterations, and took 4.7 CPU minutes and 4.2 minutes of wall time.
