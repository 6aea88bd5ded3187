# Demo core for the README's results table
include = "demo_core.limits.toml"

[[bench]]
name = "core"
deck = "benches/core.sp"
