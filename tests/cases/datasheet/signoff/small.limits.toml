# =============================================================================
# small.limits.toml   Corners and rows of the datasheet test case
# =============================================================================

kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.71
temp    = 125
res     = "high"
cap     = "high"

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.89
temp    = -40
res     = "low"
cap     = "low"

[[spec]]
name   = "static_phase_error"
figure = "loop.phase_error_ps"
min    = -20
max    = 20
unit   = "ps"
about  = "mean phase error over the dither after lock, 533 MHz"

[[spec]]
name   = "lock_range_low"
figure = "unit.min_delay_ps"
max    = 440
unit   = "ps"
at     = {temp = [-40, 125]}

[[spec]]
name   = "relock"
figure = "model.relock_cycles"
max    = 1024
unit   = "input cycles"
at     = {temp = [-40, 125]}

[[spec]]
name    = "quarter_cycle_error"
figure  = "mismatch.quarter_error_ps"
min     = -30
max     = 30
unit    = "ps"
samples = 3
corners = ["ss"]
at      = {temp = [-40, 125]}

[[spec]]
name    = "random_jitter"
figure  = "budget.random_jitter_rms_ps"
max     = 1
unit    = "ps rms"
corners = ["ss"]
stretch = true
