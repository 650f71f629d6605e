include = "signoff/osc.limits.toml"

[[bench]]
name = "drift"
command = "tclsh benches/drift.tcl drift"
cell = "gt_osc"

[[spec]]
name = "follows_analysis"
figure = "drift.analysis_gap"
max = 1
