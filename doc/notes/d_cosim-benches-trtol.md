# adc_dc, adc_cal: XSPICE's trtol of 1 is what keeps their codes

**Seen.** With an XSPICE 'A' device in the circuit (the logic in d_cosim and its bridges) ngspice
lowers trtol from 7 to 1 for the whole transient ("Reducing trtol to 1 for xspice 'A' devices"),
and adc_dc, adc_cal and model_agree's transistor run are most of CI's CPU. `set xtrtol=7` before
the transient restores the default ("Override trtol to 7"). Tried on adc_cal (three
calibrations), typ, while looking for CI time: over the first 45 periods of sample 1, 11278
time points against 20450 and 49 thousand Newton iterations against 71 thousand, 28 % less
analysis time. Over whole runs (`signoff sim signoff/sar10.toml adc_cal --corner typ --samples 5`,
two samples finished) the codes moved: sample 1 read 958, 63 and 511 at +447.5, -447.5 and +0.5
LSB (960, 65 and 513 at trtol 1), sample 2 read 66 at -447.5 LSB (64), code_err_lsb 2.

**Cause, not traced further.** The likely one: CAL_B decides on the offset plus a fraction of an LSB left on the
plates; the looser truncation control moves the plates by enough to change those decisions.

**Kept.** trtol 1 in every d_cosim bench, as ngspice sets it. Not tried: xtrtol between 1 and 7.
