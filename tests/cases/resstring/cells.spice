* Two equal p+ units and a dummy, in the form Magic writes a string
.subckt two_units T0 T1 T2 NW VSS
X0 T0 T1 NW sky130_fd_pr__res_generic_pd w=1 l=5
X1 T2 T1 NW sky130_fd_pr__res_generic_pd w=1
+ l=5
X2 NW NW NW sky130_fd_pr__res_generic_pd w=1 l=5
Cw0 T1 VSS 1e-16
.ends
