include = "signoff/osc.limits.toml"

[[bench]]
name = "trim"
command = "tclsh benches/seed.tcl"
cell = "gt_osc"

[[bench]]
name = "broken"
command = "tclsh benches/seed.tcl fail"
cell = "gt_osc"

[[bench]]
name = "mirror"
deck = "benches/mirror.sp"

