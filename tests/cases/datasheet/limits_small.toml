# Test input of tests/test_datasheet.py: a small limits file in the form of signoff/ibrim.limits.toml.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.26
temp = -40

[[spec]]
name = "lock"
figure = "loop.lock_error_ps"
max = 30
unit = "ps"
about = "Lock (loop)"

[[spec]]
name = "overlap"
figure = "ring.overlap_pct"
min = 10
unit = "%"
at = {temp = [-40, 125]}
about = "Overlap (ring)"

[[spec]]
name = "bw"
figure = "model.bw_mhz"
min = 1
max = 8
unit = "MHz"
about = "Bandwidth (model)"

[[spec]]
name = "jit"
figure = "model.rj_ps"
max = 8
unit = "ps"
about = "Jitter (model estimate)"

[[spec]]
name = "spur_s"
figure = "loop.spur_dbc"
max = -35
unit = "dBc"
stretch = true
about = "Spur, stretch"

[[spec]]
name = "spe"
figure = "pfd.static_phase_error_ps"
max = 20
unit = "ps"
about = "Static phase error"

[[spec]]
name = "unrun"
figure = "model.relock_us"
max = 1
unit = "us"
about = "Never run"
