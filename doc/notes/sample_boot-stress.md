# sample_boot: device stress (DR6), row sampler_stress

Row: the largest voltage between any two terminals (bulk included) of any lv MOS of sample_boot,
at most 1.32 V, at slow_cold and fast_hot. Bench benches/samp_stress.sp: both samplers on their
cdac9 plates, cmp_core in reset, three track/hold cycles with each input sampled at 1.1 V or 0 V
and jumping to the other end during the hold. All figures below are schematic, from
`signoff sim build/work/samp.toml samp_stress --corner CORNER`.

## Failures met and fixed

1. Gate against the top plate at the start of tracking: 2.02 V at typ (pair G-TOP of the switch).
   Cause: with CBB lifted to IN at once, G = IN + 0.85 VDD while the top plate still holds the
   previous sample; the source resistance and Ron put most of IN - TOP across the switch for tens
   of ns. Fix: MNI made slow (W/L = 0.15/10 um, about 0.3 Mohm) into CCBB (296 fF), so CBB and G
   lag the top plate; the p-well of the switch moved onto CBB, which also keeps its junctions
   reverse-biased while the plates move.
2. Cascode of the gate pull-down at turn-off: 1.55 V at typ (pair G-N1 of MNC). Cause: when TRK
   falls, N1 drops to VDD - VT at once while G still sits at VDD + VIN: the floating-source case of
   DR6 comes back for the length of G's fall. Fix: turn-off in two steps; MNCH first pulls CBB to
   VSS, so G follows to about 0.85 VDD and the switch opens, and MNOFF acts only once CBB is low.
3. Delay by a long-L inverter: 2.10 V at typ (TRKD swung -0.7 V and +0.9 V beyond the rails).
   Cause: the Cgd of an L = 4 um inverter against a sub-fF output node. With 152 fF on TRKD it
   still moved 27 mV (1.347 V at fast_hot). Fix: no delay line; HOLD is the NOR of TRK and CBB,
   so MNOFF waits for CBB itself.
4. CBT against G once HOLD fires: 1.30 V at typ. Cause: HOLD rose with CBB still at 0.46 V and a
   fast MNOFF took G to VSS before MPCH could bring CBT down to VDD. Fix: MNOFF weak (0.15/0.5 um,
   G falls in about 1.5 ns), MNCH stronger (0.5 um), so CBT follows G down.
5. Tried and reverted: a slow-falling TRKB (MIN L = 4 um) swung TRKB to -0.48 V and 1.57 V
   (1.71 V at typ); a weak L = 1 um NOR pull-up moved its inner node NX by 0.8 V (2.11 V at
   fast_hot); MIN L = 1 um with 20 fF on TRKB gave 1.345 V at fast_hot, no better.

## Where the row stands (final schematic)

| corner | vmax_v | worst pair |
|---|---|---|
| typ | 1.233 V | HOLDB-VDD (HOLDB 33 mV beyond its rail) |
| slow_cold | 1.308 V | IN-MID of MS1 (the stack's mid node coupled 0.09 V below VSS by G's fall) |
| fast_hot | 1.342 V, unmet | CBB-VDD of MRB, CBB-TRK of MNK, PG-VDD of MPPG |

Unmet at fast_hot, by 22 mV. There VDD = 1.32 V equals the limit, so every overshoot of a
supply-level node counts:
- the bench's TRK, from the kit's sg13g2_buf_1, overshoots to 1.3247 V (MIN's gate-source), which
  alone exceeds the limit;
- at the start of tracking CB shares its charge into G, and the drop of CBT couples through CB into
  CBB before MNI lifts it: CBB and PG dip 16 to 23 mV below VSS against gates and n-wells at VDD;
- the cell's own logic nodes (TRKB, HOLD, HOLDB, NX) overshoot their rails by 5 to 16 mV.
The bootstrapped nodes themselves stay within the limit: G - TOP, G - IN and CBT - VDD are at most
VDD x 0.85 in track, MNC's drain-source at most VIN.

Input range: 0 to 1.1 V. An input below VSS adds directly to the gate-source of MNK and MPPG's
drain (VDD + 0.1 V = 1.42 V at fast_hot with -0.1 V): the macro's input must stay at or above VSS.
Not covered: the n-well of MPT and MPCH sits on CBT, up to VDD + VIN above the substrate; that
junction is no MOS terminal and is rated far above it.
