[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hh"
process = "ss"
vdd = 1.8
temp = 27
res = "typical"
cap = "high"

[[corner]]
name = "ff_ll"
process = "ff"
vdd = 1.62
temp = -40
res = "low"
cap = "typ"
