include = "signoff/vco_core.limits.toml"

[library]
cells = ["vco_core"]

[[bench]]
name = "core"
deck = "benches/core.sp"
