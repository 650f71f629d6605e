Diode-connected pfet_01v8_lvt of W/L 10/2 at 100 nA
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @CORNER@
.option temp=@TEMP@

vdd vdd 0 1.62
iref g 0 100n
xp g g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2

.control
op
let vsg = v(vdd) - v(g)
print vsg
.endc
.end
