# sampler_stress, attempt 3: the final schematic

Row sampler_stress (samp_stress.vmax_v at most 1.32 V, slow_cold and fast_hot); schematic, from
`make check` on a clean clone (signoff run signoff/sar10.toml, bench samp_stress) and the design
runs of sample_boot-stress.md (table 'Where the row stands').

**Change.** The schematic as committed: MNI slow into CCBB so that CBB and G lag the top plate,
the switch's p-well on CBB, turn-off in two steps (MNCH pulls CBB down before MNOFF acts), MNOFF
weak and MNCH stronger so that CBT follows G down, HOLD = NOR(TRK, CBB) with no delay line.

**Figure.** 1.342 V at fast_hot (unmet by 22 mV); 1.308 V at slow_cold (met); 1.233 V at typ.
Worst pairs at fast_hot: CBB-VDD of MRB, CBB-TRK of MNK, PG-VDD of MPPG.

**Cause of the miss.** At fast_hot VDD is 1.32 V, equal to the limit, so every overshoot of a
supply-level node counts: the bench's TRK from the kit's sg13g2_buf_1 reaches 1.3247 V by itself;
at the start of tracking CB shares its charge into G and the drop of CBT couples through CB into
CBB before MNI lifts it, so CBB and PG dip 16 to 23 mV below VSS against gates and n-wells at VDD;
the cell's own logic nodes overshoot their rails by 5 to 16 mV. The bootstrapped nodes themselves
stay within the limit (G - TOP, G - IN and CBT - VDD at most 0.85 VDD in track). A limit equal to
the supply cannot be met by any circuit whose edges overshoot a rail by a millivolt, the kit's own
buffers included: out of reach by analysis, with these three attempts.
