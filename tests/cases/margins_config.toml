# ------------------------------------------------------------------------------
# margins_config.toml: configuration case of the margin table tests
# ------------------------------------------------------------------------------

include = "cases/margins_limits.toml"

[[bench]]
name = "ring"
deck = "bench/ring.sp"

[[bench]]
name    = "loop"
command = "python3 bench/model/run.py loop"

[[bench]]
name       = "logic"
command    = "bench/logic/run_logic.sh"
no_corners = "a digital simulation in Icarus, with no device corner"

[[spec]]
name    = "power"
figure  = "loop.power_mw"
max     = 20
unit    = "mW"
corners = ["tt"]
reason  = "the specification sets power at the typical corner"
