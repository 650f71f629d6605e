kind = "analog"
kit = "sky130"

[[corner]]
name = "hot"
process = "tt"
vdd = 1.8
temp = 85

# The card view gives 27,187 ohm at 85 C, the ngspice view 31,530
[[spec]]
name = "xpo_hot"
figure = "probe.r_ohm"
min = 27000
max = 27400
