Tap of two equal res_generic_pd units of 1 by 80 um
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt

vwell well 0 1.8
vtop top 0 0.2
x1 top mid well sky130_fd_pr__res_generic_pd w=1 l=80
x2 mid 0 well sky130_fd_pr__res_generic_pd w=1 l=80

.control
op
let error = 100 * (v(mid) / 0.1 - 1)
echo "p+ tap error $&error %"
.endc
.end
