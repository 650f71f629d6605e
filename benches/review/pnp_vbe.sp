Diode-connected pnp_05v5 of 3.4 by 3.4 um at 1 uA over temperature
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt

ie 0 e 1u
xq 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
foreach temperature -40 27 85
  option temp=$temperature
  op
  echo "vbe at $temperature C = $&v(e)"
end
.endc
.end
