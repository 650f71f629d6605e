* Hand-written. Each @PART@ stands for the kit device and size that
* parameters.tcl gives that part, and @ctrim_bus@ for the CTRIM bits from the
* highest. blocks/gt_rosc/netlist.tcl fills them in.
.subckt gt_rosc VDD VSS CLK @ctrim_bus@
+ TCTRIM[5] TCTRIM[4] TCTRIM[3] TCTRIM[2] TCTRIM[1] TCTRIM[0]

* BIAS CORE
* MN1 holds V_GS1 across R from X, MN2 follows from D1
XMN1 D1 X VSS VSS @converter@
XMN2 VG D1 X VSS @follower@
XMP1 D1 VG VDD VDD @mirror@
XMP0 VG VG VDD VDD @mirror@
XR X VSS TCTRIM[5] TCTRIM[4] TCTRIM[3] TCTRIM[2] TCTRIM[1] TCTRIM[0]
+ TCTRIM_N[5] TCTRIM_N[4] TCTRIM_N[3] TCTRIM_N[2] TCTRIM_N[1] TCTRIM_N[0] gt_rosc_resistor

* CASCODE BIAS
* A diode of its own and the cascode replica stacked under it, both carrying
* MNC's copy of I_B. Tying MPB to VG would let MNC's error into the reference.
* Every cascode sits in an n-well at its source's level, VG or VB, so that it
* sees no body effect.
XMPB VB VB VDD VDD @mirror@
XMPCB VC VC VB VB @mirror@
XMNC VC X VSS VSS @converter@

* START-UP
* The leak holds SU high until MNSS sees current in the core, and MNSI pulls
* VG down meanwhile. The leak's gates sit on X, so it weakens once X is up.
XMSL1 SU1 X VDD VDD @startup_leak@
XMSL2 SU2 X SU1 VDD @startup_leak@
XMSL3 SU3 X SU2 VDD @startup_leak@
XMSL4 SU X SU3 VDD @startup_leak@
XMNSS SU X VSS VSS @startup_sense@
XMNSI VG SU VSS VSS @startup_inject@

* RAMPS
XMPR1 R1 VG VDD VDD @mirror@
XMPRC1 INT1 VC R1 VG @mirror@
XMPR2 R2 VG VDD VDD @mirror@
XMPRC2 INT2 VC R2 VG @mirror@
XC1 INT1 VSS @ctrim_bus@ gt_rosc_capacitor
XC2 INT2 VSS @ctrim_bus@ gt_rosc_capacitor
XMRST1 INT1 RST1 VSS VSS @reset@
XMRST2 INT2 RST2 VSS VSS @reset@

* CONVERTERS AND CURRENT COMPARATORS
XMN3 CMP1 INT1 VSS VSS @converter@
XMN4 CMP2 INT2 VSS VSS @converter@
XMPC1 P1 VG VDD VDD @mirror@
XMPCC1 CMP1 VC P1 VG @mirror@
XMPC2 P2 VG VDD VDD @mirror@
XMPCC2 CMP2 VC P2 VG @mirror@
XMN7 CMP1 CMP1 VSS VSS @clamp@
XMN8 CMP2 CMP2 VSS VSS @clamp@

* LATCH
* The inputs have the clamps' length, so they trip at a fixed ratio of the
* clamp current whatever the corner
XMNI1 A1 CMP1 VSS VSS @latch_input@
XMPL1 A1 VG VDD VDD @latch_load@
XMNI2 A2 CMP2 VSS VSS @latch_input@
XMPL2 A2 VG VDD VDD @latch_load@

* Q is NOR(QB, A1, SU), so SU holds Q low during start-up. The wide QB input
* and the wide pull-up of QB make Q low the state that a slow supply ramp finds.
XNQ1 Q QB VSS VSS @latch_strong_n@
XNQ2 Q A1 VSS VSS @logic_n@
XNQ3 Q SU VSS VSS @logic_n@
XPQ1 Q1 QB VDD VDD @logic_p@
XPQ2 Q2 A1 Q1 VDD @logic_p@
XPQ3 Q SU Q2 VDD @logic_p@

* QB is NOR(Q, A2G), where A2G is A2 and not A1. When both ramps have
* tripped, as after a slow supply ramp, A1 wins and ramp 1 is reset first.
* A plain NOR latch would hold both outputs low and both ramps at the rail.
XNG1 A2N A2 VSS VSS @logic_n@
XPG1 A2N A2 VDD VDD @logic_p@
XNG2 A2G A2N VSS VSS @logic_n@
XNG3 A2G A1 VSS VSS @logic_n@
XPG2 G1 A2N VDD VDD @logic_p@
XPG3 A2G A1 G1 VDD @logic_p@
XNB1 QB Q VSS VSS @logic_n@
XNB2 QB A2G VSS VSS @logic_n@
XPB1 B1 Q VDD VDD @latch_strong_p@
XPB2 QB A2G B1 VDD @latch_strong_p@

* Gate capacitance from Q to VSS and from QB to VDD tips the latch to Q low
* as the supply rises. Without it a slow ramp can leave the latch balanced,
* with both reset switches half on.
XCQ VSS Q VSS VSS @latch_tip_n@
XCQB VDD QB VDD VDD @latch_tip_p@

* RESET DRIVERS
* Each reset switch waits for its latch output to pass a threshold well above
* the latch's balance point. A reset that started earlier would end the ramp's
* trip, and with it the set pulse, before the latch had turned.
XNR1 QBN QB VSS VSS @reset_sense_n@
XPR1 QBN QB VDD VDD @reset_sense_p@
XNR2 RST1 QBN VSS VSS @logic_n@
XPR2 RST1 QBN VDD VDD @logic_p@
XNR3 QN2 Q VSS VSS @reset_sense_n@
XPR3 QN2 Q VDD VDD @reset_sense_p@
XNR4 RST2 QN2 VSS VSS @logic_n@
XPR4 RST2 QN2 VDD VDD @logic_p@

* OUTPUT BUFFER
XNO1 QN Q VSS VSS @logic_n@
XPO1 QN Q VDD VDD @logic_p@
XNO2 CLK QN VSS VSS @buffer_n@
XPO2 CLK QN VDD VDD @buffer_p@

* TRIM INVERTERS
XNT0 TCTRIM_N[0] TCTRIM[0] VSS VSS @logic_n@
XPT0 TCTRIM_N[0] TCTRIM[0] VDD VDD @logic_p@
XNT1 TCTRIM_N[1] TCTRIM[1] VSS VSS @logic_n@
XPT1 TCTRIM_N[1] TCTRIM[1] VDD VDD @logic_p@
XNT2 TCTRIM_N[2] TCTRIM[2] VSS VSS @logic_n@
XPT2 TCTRIM_N[2] TCTRIM[2] VDD VDD @logic_p@
XNT3 TCTRIM_N[3] TCTRIM[3] VSS VSS @logic_n@
XPT3 TCTRIM_N[3] TCTRIM[3] VDD VDD @logic_p@
XNT4 TCTRIM_N[4] TCTRIM[4] VSS VSS @logic_n@
XPT4 TCTRIM_N[4] TCTRIM[4] VDD VDD @logic_p@
XNT5 TCTRIM_N[5] TCTRIM[5] VSS VSS @logic_n@
XPT5 TCTRIM_N[5] TCTRIM[5] VDD VDD @logic_p@
.ends gt_rosc
