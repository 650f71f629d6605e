include = "signoff/unit.limits.toml"

[[bench]]
name = "probe"
deck = "probe.sp"
