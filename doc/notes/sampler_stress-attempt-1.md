# sampler_stress, attempt 1: a capacitor on the delay node

Row sampler_stress (samp_stress.vmax_v at most 1.32 V, slow_cold and fast_hot); schematic, from
`signoff sim build/work/samp.toml samp_stress --corner fast_hot` while sample_boot was designed
(sample_boot-stress.md, failure 3).

**Change.** The gate pull-down waited for a long-L delay inverter (L = 4 um) whose output TRKD swung
-0.7 V and +0.9 V beyond the rails (2.10 V at typ), coupled through its own Cgd into a node of
less than a fF. 152 fF was added on TRKD to hold it.

**Figure.** 1.347 V at fast_hot (TRKD still moved 27 mV beyond its rail).

**Cause of the miss.** At fast_hot the limit is the supply itself (1.32 V): a node that overshoots
its rail by a few mV misses it, and the inverter's Cgd still moved TRKD by 27 mV. The delay line
was then removed: HOLD became the NOR of TRK and CBB, so the pull-down waits for CBB itself.
