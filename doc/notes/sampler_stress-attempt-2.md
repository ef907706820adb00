# sampler_stress, attempt 2: a slow-falling TRKB

Row sampler_stress (samp_stress.vmax_v at most 1.32 V, slow_cold and fast_hot); schematic, from
`signoff sim build/work/samp.toml samp_stress --corner fast_hot` (and typ) while sample_boot was
designed (sample_boot-stress.md, failure 5).

**Change.** With HOLD = NOR(TRK, CBB) (attempt 1), the worst pairs were the cell's logic nodes
overshooting their rails. TRKB's inverter was slowed: first MIN at L = 4 um, then L = 1 um with
20 fF on TRKB; a weak L = 1 um NOR pull-up was tried on the way.

**Figure.** MIN at L = 4 um: TRKB swung to -0.48 V and 1.57 V (1.71 V at typ). The weak NOR
pull-up moved its inner node NX by 0.8 V (2.11 V at fast_hot). MIN at L = 1 um with 20 fF on TRKB:
1.345 V at fast_hot. Reverted.

**Cause of the miss.** A slower edge on a logic node of the cell only trades its own overshoot for
the Cgd coupling of a longer device; the nodes that reach past 1.32 V at fast_hot include ones the
cell does not drive (the bench's TRK from a kit buffer, 1.3247 V).
