* Hand-written gates for tests/truth_table.test, of the kit's 0.42/0.15 devices

.subckt good_inverter A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

* NOR2 with an inverter after it, so its output is inverted
.subckt inverted_nor2 A B Y VDD VSS
XNA N A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB N B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA M A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB N B M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNY Y N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPY Y N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

* AND-NOT with its inputs swapped, B and not A
.subckt swapped_andnot A B Y
+ VDD VSS
XNI BN B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI BN B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNA Y BN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA M BN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB Y A M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

* Output held at half the supply whatever the input
.subckt mid_rail A Y VDD VSS
R1 VDD Y 1e6
R2 Y VSS 1e6
XN A A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt extra_port A EN Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

.subckt no_ground A Y VDD
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
