[[corner]]
name = "ss_hh"
process = "ss"
vdd = 1.8
temp = 27
