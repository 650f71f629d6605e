* gt_rosc for the formula's tests, hand-written. Each pair of the resistor
* has one unit a half, but pair 5 has two, and the capacitor has a base of
* two units and three bits of 10 x 8 um units. The latch, reset drivers and
* output buffer are left out.

.subckt gt_rosc_resistor X VSS TCTRIM[5] TCTRIM[4] TCTRIM[3] TCTRIM[2] TCTRIM[1]
+ TCTRIM[0] TCTRIM_N[5] TCTRIM_N[4] TCTRIM_N[3] TCTRIM_N[2] TCTRIM_N[1]
+ TCTRIM_N[0]
XR1 X N1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR2 N1 N2 VSS sky130_fd_pr__res_high_po_0p35 l=320
XR3 N2 N3 VSS sky130_fd_pr__res_high_po_0p35 l=320
XSHPO5 N1 TCTRIM_N[5] N3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
XR4 N3 N4 VSS sky130_fd_pr__res_high_po_0p35 l=320
XSHPO4 N3 TCTRIM_N[4] N4 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
XR5 N4 N5 VSS sky130_fd_pr__res_high_po_0p35 l=160
XSHPO3 N4 TCTRIM_N[3] N5 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
XR6 N5 N6 VSS sky130_fd_pr__res_high_po_0p35 l=80
XSHPO2 N5 TCTRIM_N[2] N6 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
XR7 N6 N7 VSS sky130_fd_pr__res_high_po_0p35 l=40
XSHPO1 N6 TCTRIM_N[1] N7 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
XR8 N7 N8 VSS sky130_fd_pr__res_high_po_0p35 l=20
XSHPO0 N7 TCTRIM_N[0] N8 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
XR9 N8 N9 VSS sky130_fd_pr__res_xhigh_po_0p69 l=5
XSXPO0 N8 TCTRIM[0] N9 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
XR10 N9 N10 VSS sky130_fd_pr__res_xhigh_po_0p69 l=10
XSXPO1 N9 TCTRIM[1] N10 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
XR11 N10 N11 VSS sky130_fd_pr__res_xhigh_po_0p69 l=20
XSXPO2 N10 TCTRIM[2] N11 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
XR12 N11 N12 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40
XSXPO3 N11 TCTRIM[3] N12 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
XR13 N12 N13 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80
XSXPO4 N12 TCTRIM[4] N13 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
XR14 N13 N14 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80
XR15 N14 N15 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80
XSXPO5 N13 TCTRIM[5] N15 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
XR16 N15 VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=30
XRD VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
.ends gt_rosc_resistor

.subckt gt_rosc_capacitor TOP VSS CTRIM[2] CTRIM[1] CTRIM[0]
XC1 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=8
XC2 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=8
XC3 TOP B0 sky130_fd_pr__cap_mim_m3_1 w=10 l=8
XS0 B0 CTRIM[0] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC4 TOP B1 sky130_fd_pr__cap_mim_m3_1 w=10 l=8
XC5 TOP B1 sky130_fd_pr__cap_mim_m3_1 w=10 l=8
XS1 B1 CTRIM[1] VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XC6 TOP B2 sky130_fd_pr__cap_mim_m3_1 w=10 l=8
XC7 TOP B2 sky130_fd_pr__cap_mim_m3_1 w=10 l=8
XC8 TOP B2 sky130_fd_pr__cap_mim_m3_1 w=10 l=8
XC9 TOP B2 sky130_fd_pr__cap_mim_m3_1 w=10 l=8
XS2 B2 CTRIM[2] VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
.ends gt_rosc_capacitor

.subckt gt_rosc VDD VSS CLK CTRIM[2] CTRIM[1] CTRIM[0]
+ TCTRIM[5] TCTRIM[4] TCTRIM[3] TCTRIM[2] TCTRIM[1] TCTRIM[0]

* BIAS CORE
XMN1 D1 X VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XMN2 VG D1 X VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XMP1 D1 VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=16
XMP0 VG VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=16
XR X VSS TCTRIM[5] TCTRIM[4] TCTRIM[3] TCTRIM[2] TCTRIM[1] TCTRIM[0]
+ TCTRIM_N[5] TCTRIM_N[4] TCTRIM_N[3] TCTRIM_N[2] TCTRIM_N[1] TCTRIM_N[0] gt_rosc_resistor

* CASCODE BIAS
XMPB VB VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=16
XMPCB VC VC VB VB sky130_fd_pr__pfet_01v8_lvt w=40 l=16
XMNC VC X VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4

* RAMPS
* The wiring of the two ramps differs, so that the ramp the formula takes shows
XMPR1 R1 VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=16
XMPRC1 INT1 VC R1 VG sky130_fd_pr__pfet_01v8_lvt w=40 l=16 nf=2
XC1 INT1 VSS CTRIM[2] CTRIM[1] CTRIM[0] gt_rosc_capacitor
XMRST1 INT1 RST1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
CW1 INT1 VSS 25f
XMPR2 R2 VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=16
XMPRC2 INT2 VC R2 VG sky130_fd_pr__pfet_01v8_lvt w=40 l=16
XC2 INT2 VSS CTRIM[2] CTRIM[1] CTRIM[0] gt_rosc_capacitor
XMRST2 INT2 RST2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
CW2 INT2 VSS 40f

* CONVERTERS AND CURRENT COMPARATORS
XMN3 CMP1 INT1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XMN4 CMP2 INT2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XMPC1 P1 VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=16
XMPCC1 CMP1 VC P1 VG sky130_fd_pr__pfet_01v8_lvt w=40 l=16
XMPC2 P2 VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=16
XMPCC2 CMP2 VC P2 VG sky130_fd_pr__pfet_01v8_lvt w=40 l=16
XMN7 CMP1 CMP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
XMN8 CMP2 CMP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4

* TRIM INVERTERS
XNT0 TCTRIM_N[0] TCTRIM[0] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT0 TCTRIM_N[0] TCTRIM[0] VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNT1 TCTRIM_N[1] TCTRIM[1] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT1 TCTRIM_N[1] TCTRIM[1] VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNT2 TCTRIM_N[2] TCTRIM[2] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT2 TCTRIM_N[2] TCTRIM[2] VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNT3 TCTRIM_N[3] TCTRIM[3] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT3 TCTRIM_N[3] TCTRIM[3] VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNT4 TCTRIM_N[4] TCTRIM[4] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT4 TCTRIM_N[4] TCTRIM[4] VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNT5 TCTRIM_N[5] TCTRIM[5] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT5 TCTRIM_N[5] TCTRIM[5] VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends gt_rosc
