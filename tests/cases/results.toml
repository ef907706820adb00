# doc/results.py's test: the project's part.
include = "cases/results_limits.toml"

[[cell]]
name = "core"
layout = "core.gds"
parasitics = "c"

[[bench]]
name = "dc"
deck = "dc.sp"

[[bench]]
name = "nz"
deck = "nz.sp"

[[bench]]
name = "ofs"
deck = "ofs.sp"

[[bench]]
name = "mg"
deck = "mg.sp"

[[bench]]
name = "model_sndr"
command = "true"

[[spec]]
name = "offset"
figure = "ofs.shift_mv"
max = 1
unit = "mV"
cell = "core"
samples = 3
about = "offset shift"

[[spec]]
name = "margin"
figure = "mg.margin_mv"
min = 100
unit = "mV"
corners = ["slow_cold"]
reason = "least headroom there"
about = "tail margin"
