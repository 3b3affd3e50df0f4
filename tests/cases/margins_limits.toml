# ------------------------------------------------------------------------------
# margins_limits.toml: corners and rows of the margin table tests
# ------------------------------------------------------------------------------

kind = "models"
kit  = "asap7"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.70
temp    = 25

[[corner]]
name    = "ss"
process = "ss"
vdd     = 0.665
temp    = 125

[[corner]]
name    = "ff"
process = "ff"
vdd     = 0.735
temp    = -40

[[spec]]
name   = "range_low"
figure = "ring.fmin_ghz"
max    = 2.0
unit   = "GHz"

[[spec]]
name   = "range_high"
figure = "ring.fmax_ghz"
min    = 4.0
unit   = "GHz"

[[spec]]
name   = "lock_corners"
figure = "loop.lock_error_ps"
max    = 20
unit   = "ps"

[[spec]]
name    = "logic_bench"
figure  = "logic.unlisted_failures"
max     = 0
corners = ["tt"]
reason  = "a digital simulation, run once"
