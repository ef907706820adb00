# cmp_offset: the operating point by ngspice's transient fallback at slow_cold

**Seen.** `signoff sim signoff/sar10.toml cmp_offset --corner slow_cold --samples 10 -j 2` on the
committed deck: in 17 to 23 of each sample's 25 transients, dynamic and true gmin stepping and
source stepping failed, and ngspice took a transient operating point ("Note: Transient op
started" in run.log, 198 of 250). signoff's notes name slow_cold alone; the committed deck was
not run here at typ and fast_hot.

**Cause.** The operating point takes the supplies at their DC values with TRK and CMPCLK low (the
transient then starts them from 0: its first point has VDD at 0). In that state the top plates
float behind the open switches, and so do cmp_core's tails in reset (TAILS and SRC behind MT,
TAIL2 behind MT2), held by leakage alone, which at ss, -40 C is far below gmin; the NAND latch on
the core's outputs is bistable, both outputs high. With `set ngdebug`, dynamic gmin stepping
reached gmin = 1e-12 and failed only at the last step, without it. The latch alone was not the
cause: in trial decks of the operating point alone (at signoff's reltol of 1e-4), a .nodeset on it
left 9 of 18 falling back, as without it, and an .ic on the plates removed them all. At the
bench's reltol of 1e-5 the plates and the tails held, the rest given as .nodeset, still left 2 of
250 transients to the fallback (samples 7 and 8), until every named node was held.

**Fix.** benches/cmp_offset.sp, section START: .ic holds every node at its reset level (the plates
at their inputs, as tracking leaves them; TAILS and SRC at VDD, TAIL2 at 0; the latch with CMPP
high; TRK, CMPCLK and the driver inputs low; every bottom plate at VREF). Newton then converges at
once: no gmin or source stepping in any run. No option changed.

**Shown.** 2026-12-22, `signoff sim signoff/sar10.toml cmp_offset --corner C --samples 10 -j 2`,
cmp_core extracted, the DAC and drivers schematic, the kit cells extracted. The logs were searched
for "Transient op started", "gmin stepping" and "source stepping":

| corner | deck | transients | transient fallback | with gmin or source stepping | longest run, min |
|---|---|---|---|---|---|
| slow_cold | committed | 250 | 198 | 237 | 1.53 |
| slow_cold | with START | 250 | 0 | 0 | 1.00 |
| typ | with START | 250 | 0 | 0 | 1.06 |
| fast_hot | with START | 250 | 0 | 0 | 1.09 |

slow_cold, sample by sample, committed deck / deck with START (mV):

| sample | offset_mv | offset_low_mv | shift_mv | repeat_mv |
|---|---|---|---|---|
| 1 | -0.8082 / -0.8081 | -0.8412 / -0.8412 | 0.0330 / 0.0331 | 0 / 0 |
| 2 | -0.2611 / -0.2534 | -0.3250 / -0.3250 | 0.0638 / 0.0716 | 0 / 0 |
| 3 | 4.3730 / 4.3734 | 4.4201 / 4.4202 | 0.0471 / 0.0468 | 0 / 0 |
| 4 | -3.1202 / -3.1205 | -3.1545 / -3.1546 | 0.0343 / 0.0341 | 0 / 0 |
| 5 | -3.5037 / -3.5037 | -3.4995 / -3.4922 | 0.0042 / 0.0116 | 0 / 0 |
| 6 | -1.2940 / -1.2940 | -1.3931 / -1.4010 | 0.0992 / 0.1069 | 0 / 0 |
| 7 | 2.6058 / 2.6059 | 2.5445 / 2.5446 | 0.0612 / 0.0613 | 0 / 0 |
| 8 | 2.4883 / 2.4883 | 2.5185 / 2.5186 | 0.0303 / 0.0302 | 0 / 0 |
| 9 | -1.5518 / -1.5518 | -1.5527 / -1.5527 | 0.0009 / 0.0009 | 0 / 0 |
| 10 | -2.5515 / -2.5591 | -2.4960 / -2.4960 | 0.0555 / 0.0631 | 0 / 0 |

The search resolves 7.8 uV (32 mV / 2^12). 16 of the 20 trips land in the same bracket; four
(samples 2, 5, 6, 10) move by one step, and offset_shift's largest moves from 0.0992 to 0.1069
mV (sample 6; limit 1 mV). That step is the bench's own repeatability, not the start: the
committed deck with its largest step alone changed from 40 to 39 ns (still by the fallback) moved
four trips by one step too (samples 2, 5, 8, 10; shift 0.0638 to 0.0715, 0.0042 to 0.0120, 0.0303
to 0.0379, 0.0555 to 0.0632 mV). repeat_mv is 0 in every run. typ and fast_hot with START: largest
shift 0.0606 and 0.0691 mV, as in `make check` of 2026-12-21 (0.061 and 0.069).
