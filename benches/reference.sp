* reference load
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
vdrain drain 0 1.8
vgate gate 0 0.9
xdevice drain gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.control
set num_threads=1
op
print i(vdrain)
.endc
.end
