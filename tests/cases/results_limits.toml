# doc/results.py's test: the locked part. Included as cases/results_limits.toml (relative to
# tests/, the folder above the configuration's own).
kind = "models"

[[corner]]
name = "typ"

[[corner]]
name = "slow_cold"

[[corner]]
name = "fast_hot"

[[spec]]
name = "codes"
figure = "dc.err_lsb"
max = 2
unit = "LSB"
about = "largest code error"

[[spec]]
name = "noise"
figure = "nz.noise_mv"
max = 0.7
unit = "mV rms"
cell = "core"
at = {vcm = [0.5, 0.05]}
about = "noise | an estimate"

[[spec]]
name = "sndr"
figure = "model_sndr.sndr_db"
min = 56
unit = "dB"
about = "SNDR, model"
