# cmp_core: stage 2 took over too early at fast_hot (noise over the locked row)

**Seen.** cmp_noise at fast_hot (ff, 1.32 V, 125 C) printed noise_mv = 0.707 (0.5 V) and 0.718
(0.05 V), over the locked 0.7 mV and the 0.45 mV target; a1 = 1.57 and 1.54. At typ a1 was 2.97.
Schematic, runs `signoff sim build/work/cmp.toml cmp_noise --corner fast_hot --at vcm=0.5,0.05`.

**Cause.** Stage 2's inputs M3/M4 (then 4u/2u, W/L 2) conduct at 125 C with their gates below 0.1 V,
so XP/XN fell to 0.9 VDD while DP/DN were at 0.08 V: the first stage had integrated for 6 ns and built
a gain of only (gm/I) x 0.08 V. At a low input common mode the first stage also cannot go much
higher: with the pair's n-well on its source, SRC sat at 0.31 V (0.05 V in, ff 125 C), and DP/DN must
stay a few UT below SRC for the pair to keep its gain.

**Fix.** Two changes, each measured in transients of cmp_core at ff/tt/ss and 0.5/0.05 V:
1. M3/M4 1u/8u (W/L 1/8, same 8 um2 of gate, same mismatch): the hand-over moves from 0.08 V to
   0.28 V at ff 125 C, 0.36 V at tt and 0.41 V at ss -40 C (0.05 V in).
2. The pair's n-well on VDD instead of on SRC: the body effect raises SRC at a low common mode,
   0.31 -> 0.45 V at ff 125 C and 0.43 -> 0.53 V at tt (0.05 V in), which is the headroom that the
   later hand-over needs. At 0.5 V in SRC rises by 0.02 V at ss -40 C, which the tail tolerates
   (decision 52 ns for 0.25 LSB, cmp_margin at slow_cold).

After: a1 = 3.75 (ff), 4.69 (tt), 5.81 (ss) at 0.5 V; noise_mv = 0.402 / 0.394 (ff, 0.5 / 0.05 V),
0.306 / 0.301 (typ), 0.242 / 0.241 (slow_cold); cmp_noise at each corner, with the tail shut-off of
cmp_core-energy.md in place.
