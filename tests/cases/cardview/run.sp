* one xhigh_po unit at 85 C, as a signoff run folder holds it; the test fills in the library
.lib "@LIBRARY@" tt
.temp 85
.include cells.spice
v1 a 0 0.1
x1 a 0 unit
.control
op
let r = 0.1 / -i(v1)
echo "r_ohm = $&r"
.endc
.end
