* Two strings, the second of three equal p+ units
.subckt two_units T0 T1 T2 NW VSS
X0 T0 T1 NW sky130_fd_pr__res_generic_pd w=1 l=5
X1 T2 T1 NW sky130_fd_pr__res_generic_pd w=1
+ l=5
X2 NW NW NW sky130_fd_pr__res_generic_pd w=1 l=5
.ends
.subckt three_units T0 T1 T2 NW VSS
X0 T0 n1 NW sky130_fd_pr__res_generic_pd w=1 l=5
X1 n1 T1 NW sky130_fd_pr__res_generic_pd w=1 l=5
X2 T1 T2 NW sky130_fd_pr__res_generic_pd w=1 l=fiv
.ends
