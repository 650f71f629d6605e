res_xhigh_po_0p69 of l 10 um at 25 and 85 C
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt

vtop top 0 0.1
x1 top 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=10

.control
foreach temperature 25 85
  option temp=$temperature
  op
  let resistance = 0.1 / (-i(vtop))
  echo "xhigh_po at $temperature C $&resistance ohm"
end
.endc
.end
