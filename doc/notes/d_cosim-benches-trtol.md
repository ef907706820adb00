# adc_dc, adc_cal: the codes at XSPICE's trtol of 1 are converged; trtol 7 is the inaccurate setting

**Seen.** With an XSPICE 'A' device in the circuit (the logic in d_cosim and its bridges) ngspice
lowers trtol from 7 to 1 for the whole transient ("Reducing trtol to 1 for xspice 'A' devices"),
and adc_dc, adc_cal and model_agree's transistor run are most of CI's CPU. `set xtrtol=7` before
the transient restores the default ("Override trtol to 7"). Tried on adc_cal (three
calibrations), typ, while looking for CI time: over the first 45 periods of sample 1, 11278
time points against 20450 and 49 thousand Newton iterations against 71 thousand, 28 % less
analysis time. Over whole runs (`signoff sim signoff/sar10.toml adc_cal --corner typ --samples 5`,
two samples finished) the codes moved: sample 1 read 958, 63 and 511 at +447.5, -447.5 and +0.5
LSB (960, 65 and 513 at trtol 1), sample 2 read 66 at -447.5 LSB (64), code_err_lsb 2.

**Convergence run.** `make converge` (sweeps/converge.toml) runs adc_cal at typ, mismatch samples 1
and 2, once at CI's settings (gear, reltol 1e-4, largest step 20 ns, trtol 1) and once at reltol
1e-5 with a 5 ns largest step (adc_cal's parameter tmax), and prints the codes side by side. Run
on 2026-12-22 (schematic, cmp_core and the kit cells extracted):

| sample | run | CAL_A | +447.5 | -447.5 | +0.5 | CAL_A, -512 | +0.5 | CAL_A, over range | +0.5 | wall, min |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | reltol 1e-4, 20 ns (CI) | 991 | 960 | 65 | 513 | 32 | 513 | 991 | 513 | 4.8 |
| 1 | reltol 1e-5, 5 ns | 991 | 960 | 65 | 513 | 32 | 513 | 991 | 513 | 9.7 |
| 2 | reltol 1e-4, 20 ns (CI) | 991 | 959 | 64 | 512 | 33 | 512 | 991 | 512 | 4.8 |
| 2 | reltol 1e-5, 5 ns | 991 | 959 | 64 | 512 | 33 | 512 | 991 | 512 | 9.7 |

Every code is the same at the tighter settings, and the same as in CI's table (doc/datasheet.md,
Codes after the calibration). The codes at trtol 1 are converged; trtol 7 (above) is the setting
that moves them. (The two samples of each setting ran side by side, with other benches on the
machine; the wall times compare the settings only roughly.)

**Cause of the move at trtol 7, not traced further.** The likely one: CAL_B decides on the offset
plus a fraction of an LSB left on the plates; the looser truncation control moves the plates by
enough to change those decisions.

**Kept.** trtol 1 in every d_cosim bench, as ngspice sets it, on the strength of the run above.
Not tried: xtrtol between 1 and 7.
