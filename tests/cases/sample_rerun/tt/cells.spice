* The cells of bench trim
.subckt unit A B
X0 A B B sky130_fd_pr__res_xhigh_po_0p69 l=10
.ends unit
