# gt_rosc circuit

This note describes the oscillator circuit that the hand analysis sizes. The figures are those of `tclsh analysis/rosc.tcl`, which writes them to doc/rosc_analysis.md and the sizes to blocks/gt_rosc/parameters.tcl. The schematic and the layout read that file and take no size from this note.

## Operation

We follow the current-comparison relaxation oscillator of the plan. A threshold-referenced bias core forces V_GS1 across the resistor R = R_P + R_N, so that I_B = V_GS1 / R. PMOS copies of I_B charge two ramps, C_RAMP1 and C_RAMP2, in turn. A converter on each ramp, MN3 or MN4, sinks a current that reaches I_B when its gate reaches V_GS1, because it has MN1's size. The current comparator of that half then falls, the latch toggles, and the halves swap. A half period is R C_RAMP, so

    f = 1 / (2 (R_P + R_N) C_RAMP)

The comparator's delay adds to each half period. The analysis counts it from an estimate, below.

## Devices

Sizes are W/L in um. Every NMOS is nfet_01v8 and every PMOS pfet_01v8_lvt, as the plan asks for headroom.

| Device | Size | Gate | Drain | Source | Body | Role |
|---|---|---|---|---|---|---|
| MN1 | 2/4 | X | D1 | VSS | VSS | sets I_B, its V_GS across R |
| MN2 | 2/4 | D1 | VG | X | VSS | follower that drives R from D1 |
| MP1 | 40/16 | VG | D1 | VDD | VDD | feeds I_B into MN1's drain |
| MP0 | 40/16 | VG | VG | VDD | VDD | reference diode, carries MN2's current |
| MPB | 40/16 | VG | VG | VDD | VDD | second reference diode, carries the cascode leg |
| MPCB | 40/16 | VC | VC | VG | VG | cascode replica, sets the cascode gate line VC |
| MNC | 2/4 | X | VC | VSS | VSS | sinks the cascode leg, a copy of MN1 |
| MPR1, MPR2 | 40/16 | VG | ramp cascode source | VDD | VDD | ramp current sources |
| MPRC1, MPRC2 | 40/16 | VC | INT1, INT2 | ramp source | VG | ramp cascodes |
| MPC1, MPC2 | 40/16 | VG | comparator cascode source | VDD | VDD | comparator reference currents |
| MPCC1, MPCC2 | 40/16 | VC | CMP1, CMP2 | comparator source | VG | comparator cascodes |
| MN3, MN4 | 2/4 | INT1, INT2 | CMP1, CMP2 | VSS | VSS | converters, MN1's size |
| MN7, MN8 | 2/4 | CMP1, CMP2 | CMP1, CMP2 | VSS | VSS | clamps that hold each comparator node while its ramp is reset |
| reset switches | 0.42/0.15 | latch | INT1, INT2 | VSS | VSS | hold the idle ramp at VSS |

R runs from X to VSS. C_RAMP is the binary MIM array on each ramp node with its base, both arrays on the same CTRIM code. The latch, its input devices and the start-up circuit are sized in the schematic. The latch inputs are nfet_01v8 of the clamps' length, so that their threshold tracks the clamp voltage.

## Bias and cascodes

The cascode gate line comes from a replica stacked on a reference diode, not from a fixed diode ratio. MPB carries I_B from VDD to VG like MP0, and MPCB, diode-connected, carries it on from VG to VC, where MNC sinks it. Every cascode sits in an n-well tied to VG, so MPCB and each output cascode carry I_B at the same V_SG with no body effect. An output cascode's source then settles at VG, and each output source device sees the V_SD of the reference diode at every corner and temperature. The copy is exact to the cascode's own output resistance.

This structure answers case S1 of the second review. At fs and 85 C one lvt V_SG is small (0.185 V for the 40/16 unit at I_B), and a reference device and a cascode that share one V_SG cannot both saturate. Here the reference branch drops two V_SG, one across MP0 and one across MPCB, so each device keeps its own. The cost is headroom for MNC at sf and -40 C, where the two V_SG add to 1.41 V and leave 0.21 V at 1.62 V.

The mirror unit is 40/16 for two reasons.

- A long channel keeps the copy's output resistance high and its mismatch low, 0.84% in sigma in the analysis's run of 40 pairs at tt_mm.
- W/L of 2.5 balances the two ends. A wider unit lowers V_SG and relieves MNC at sf and -40 C, but takes the diodes' V_SG at fs and 85 C closer to 4 kT/q. At 40/16 the margins are 0.061 V for MP0 and MPCB at fs, 85 C and 1.62 V, and 0.129 V for MNC at sf, -40 C and 1.62 V.

MP1 has no cascode. Its V_SD differs from the reference's, so it feeds MN1 about 0.7% more than I_B at tt and 27 C. That error reaches the frequency only through V_GS1's slope against its current, I_B / (gm1 V_GS1), which is 0.08 at tt and 27 C, so the feed moves f by less than 0.1% over temperature (the drift budget gives 0.012% in the card view and 0.104% in the ngspice view).

MN2's source sits at V_GS1, so its threshold carries body effect. Its drain is VG, which leaves it 0.27 V over V_DSAT at ss and -40 C and 1.62 V.

## Resistor and TC trim

R is a string of res_high_po (hpo) at 0.35 um and res_xhigh_po (xpo) at 0.69 um. From X it runs through the hpo base, the hpo halves of the six TC pairs with the largest first, the xpo halves with the smallest first, and the xpo base. Bit i of TCTRIM keeps the hpo half of pair i in the path and bypasses its xpo half, and clearing it does the reverse. Pair i holds 2^i units in each half, and the two halves of a pair are equal at 27 C and tt on the cards. The pairs move hpo's share of R from 0.30 at code 0 to 0.90 at code 63, and the cards put zero TC at a share of 0.831.

The two views differ by a factor of about 6 in the TC step. In the card view the calibration lands near code 55 at every corner. In the ngspice view xhigh_po is flat and the calibration clamps at code 0, which still leaves the drift inside the row in the analysis.

## Capacitor trim

CTRIM has 8 bits where the plan estimated 7. The unit is 2.5 um (14.05 fF on the nominal card), the base is 10 units, and the array fills a grid of 5 by 53, which the generator's sweep point gt_cap_b8_base10_u25 draws.

A 7-bit array of 2.9 um units with a base of 78 also meets the rules with the estimated ramp parasitics as they stand. It keeps ff_hh only 2.2 codes above the 12-code margin and has an LSB of 0.97%, so about 40 fF more on the ramp node than estimated would break it. The analysis therefore asks every corner's code to hold its margin with the fixed ramp capacitance 50 fF off either way, until extraction gives that capacitance. The unit's own spread over the capacitor corners adds to R's spread, because ff_hh pairs the largest unit with the least capacitance needed and ss_ll the smallest unit with the most.

## Converter fault

The converter_widened fault widens MN3 and MN4 against MN1. The analysis sizes it where the drift after a clamped calibration at tt reaches 1.95% in the ngspice view, which is 6.98 times MN1's width, where the plan estimated 5.5 to 6. The card view needs 3.70. Before trimming, the widened part runs 20% fast at 27 C, and CTRIM brings it back at code 194, inside the range.

## Estimates

These enter the analysis as numbers of its own until the schematic and the extraction replace them.

| Quantity | Value | Replaced by |
|---|---|---|
| comparator node capacitance | 15 fF | the schematic's transient |
| comparator swing to the latch's trip | 0.2 V | the schematic's transient |
| converter drain at the trip point | 80 mV under the clamp | the crossing runs |
| ramp node capacitance besides the array and MN3's gate | 15 fF | the extraction |
| error of the fixed ramp capacitance that every code must stand | 50 fF | the extraction |
| wiring of an active unit to TOP | 1.6 fF | the extraction |
| what a switched-off unit still adds | 1.0 fF | the extraction |
| branches of I_B in the supply current | 8 | the schematic's operating point |
