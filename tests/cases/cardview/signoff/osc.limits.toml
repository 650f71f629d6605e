kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "temp_drift"
figure = "drift.temp_drift_pct"
min = -1.5
max = 1.5

[[spec]]
name = "vdd_drift"
figure = "drift.vdd_drift_pct"
min = -1
max = 1
