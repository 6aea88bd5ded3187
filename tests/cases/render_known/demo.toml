# Demo channel for the results tables
include = "demo.limits.toml"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "idle"
deck = "benches/idle.sp"

[[bench]]
name = "mismatch"
deck = "benches/mismatch.sp"

[[bench]]
name = "model"
command = "python -m model.bench"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

[[bench]]
name = "channel_startup"
deck = "benches/channel_startup.sp"

[[bench]]
name = "mode_change"
deck = "benches/mode_change.sp"

# A goal of the project's own
[[spec]]
name = "ripple_goal"
figure = "psrr.psrr_in_worst_ua_per_v"
max = 60.0
unit = "uA/V"
about = "supply ripple referred to the input"
