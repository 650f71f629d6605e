* Two groups of a small array, values set for the test
.subckt small TOP BASE B0 B1 VSS
X0 TOP B0 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X1 TOP B1 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X2 TOP B1 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X3 TOP BASE sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X4 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=4 w=4
Cw0 B0 B1 1e-15
Cw1 B0 TOP 2e-15
Cw2 B0 VSS 0.5e-15
Cw3 B0 untied_substrate 1.5e-15
Cw4 B1 TOP 6e-15
Cw5 B1 BASE 0.25e-15
.ends small
