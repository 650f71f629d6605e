# gt_rosc circuit

This note describes the oscillator's schematic, blocks/gt_rosc/gt_rosc.spice. `tclsh blocks/gt_rosc/netlist.tcl` writes it from the hand-written core, blocks/gt_rosc/core.spice, and the sizes in blocks/gt_rosc/parameters.tcl, which `tclsh analysis/rosc.tcl` writes together with its report, doc/rosc_analysis.md. The figures below are from those files and name their run otherwise. A figure about a first draft comes from a scratch run of that draft, which the tree does not keep.

## Operation

We follow the current-comparison relaxation oscillator of the plan. A threshold-referenced bias core forces V_GS1 across the resistor R = R_P + R_N, so that I_B = V_GS1 / R. Cascoded PMOS copies of I_B charge two ramps in turn. A converter on each ramp, MN3 or MN4, has MN1's size and sinks a current that rises with the ramp. Its current comparator sets a node, CMP1 or CMP2, against a copy of I_B, and a clamp holds that node at one diode voltage while the ramp is reset. A latch input of the clamps' length turns when the clamp's share of I_B falls to a fixed fraction, the latch toggles, and the halves swap. A half period is r R C_RAMP, where r is the ramp voltage at the turn against V_GS1, so

    f = 1 / (2 r (R_P + R_N) C_RAMP)

The ideal comparator has r = 1. Ours turns a little early and a little late, and the analysis takes r from an ngspice run of one half's ramp, converter, comparator and latch input at each MOS corner and temperature.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | ground | substrate and ground |
| CLK | output | full-swing clock, Q buffered by two inverters |
| CTRIM[b-1:0] | input | capacitor trim, b from parameters.tcl, a high bit connects its group |
| TCTRIM[5:0] | input | TC trim, a high bit keeps the high_po half of its pair in the path |

## Devices

The analog devices and their sizes in parameters.tcl, W/L in um. Each matched device is the row or group of equal units that the layout draws. A part gives the unit's w and l and its count, units, which is 1 where the part gives none.

| Device | Part | Size | Role |
|---|---|---|---|
| MN1 | converter | nfet_01v8, four 0.5/4 units | sets I_B, its V_GS across R from X |
| MN2 | follower | nfet_01v8, four 0.5/4 units | drives R from D1, drain on VG |
| MP0 | mirror | pfet_01v8_lvt, two 20/16 units | reference diode on VG, carries MN2's current |
| MP1 | mirror | pfet_01v8_lvt, two 20/16 units | feeds I_B into MN1's drain D1 |
| MPB, MPCB | mirror | pfet_01v8_lvt, two 20/16 units | a diode on VB and the cascode replica under it, which sets VC |
| MNC | converter | nfet_01v8, four 0.5/4 units | sinks the cascode leg, a copy of MN1 |
| MPR1, MPRC1 and the same in half 2 | mirror | pfet_01v8_lvt, two 20/16 units | ramp source and its cascode |
| MPC1, MPCC1 and the same in half 2 | mirror | pfet_01v8_lvt, two 20/16 units | comparator source and its cascode |
| MN3, MN4 | converter | nfet_01v8, four 0.5/4 units | converters, MN1's size |
| MN7, MN8 | clamp | nfet_01v8, one 0.42/4 unit | clamp diodes on CMP1 and CMP2 |
| MNI1, MNI2 | latch_input | nfet_01v8, four 0.42/4 units | latch inputs, four units of the clamp |
| MPL1, MPL2 | latch_load | pfet_01v8_lvt, two 20/16 units | copies of I_B that load the latch inputs |
| MNSS | startup_sense | nfet_01v8, sixteen 0.5/4 units | ends the start-up once the core carries current |
| MRST1, MRST2 | reset | nfet_01v8 0.42/0.15 | hold the idle ramp at VSS |

A device of several units is simulated as those units. netlist.tcl writes each unit as an instance of its own on the device's nodes, XMN1_1 to XMN1_4 for MN1, and never uses m=. The analysis's replicas repeat the units in the same way. Figures that it reads per device stand for the whole device: gm and the gate capacitance are sums over the units, and V_DSAT is the first unit's, since every unit sits at the same bias.

R is a string of res_high_po (hpo) at 0.35 um and res_xhigh_po (xpo) at 0.69 um from X to VSS with a 10/0.15 bypass switch across each pair half. C_RAMP is a binary array of cap_mim_m3_1 units on each ramp, base units on VSS and group k of 2^k units on its own bottom plate, tied to VSS by a switch of 2^k times 0.42/0.15. Every cascode sits in an n-well at the level of its source, VG or VB, so it sees no body effect.

## Bias and cascodes

The cascode line comes from a replica stacked on a diode of its own. MPB carries MNC's copy of I_B from VDD to VB, and MPCB, diode-connected, carries it on to VC. An output cascode carries I_B at the same V_SG as MPCB, so its source settles near VG and each output source sees the V_SD of the reference diode at every corner and temperature.

This answers case S1 of the second review. At fs and 85 C one lvt V_SG is small, 0.185 V for a mirror device at I_B (doc/rosc_analysis.md, Operating points), and a reference device and a cascode that share one V_SG cannot both saturate. Here the reference branch has MP0 alone, and the cascode leg drops two V_SG, one across MPB and one across MPCB. The cost is headroom for MNC at sf and -40 C, where the two add to 1.41 V and leave 0.21 V at 1.62 V.

A first draft tied MPB's drain to VG, so that MP0 and MPB shared MN2's and MNC's currents. MNC's copy of I_B, at a V_DS that falls at -40 C, then leaked into the reference, and the ramps ran 7 % under V_X / R at -40 C. MPB has its own node since.

A mirror device is two 20/16 units, 40/16 in all. The kit puts both in one model bin (W of 7 to 100 um, L of 8 to 20 um). In a scratch operating point at I_B the two units' V_SG came within 0.5 mV of the single device's at every MOS corner from -40 to 85 C. The long channel keeps the copy's output resistance high, and the W/L of 2.5 balances the two ends of the headroom table. The kit's mismatch term falls as 1 / sqrt(w l), so two units in parallel have the sigma of one device of their area. The analysis reads 1.22 % for a copy from its 40 samples (doc/rosc_analysis.md), where the analysis at commit b5ae080 read 0.84 % for the single device. A scratch run of 200 samples read 0.97 % for the single device and 0.93 % for the two units, so the change is the draw of the 40 samples.

MP1 has no cascode. Its V_SD differs from the reference's, so it feeds MN1 0.76 % more than I_B at tt and 27 C, but that error reaches the frequency only through V_GS1's slope against its current, I_B / (gm1 V_GS1), which is 0.089 (doc/rosc_analysis.md).

## Comparator and latch

The clamp carries what of I_B the converter does not take. MNI1 is four units of the clamp's 0.42/4, and MPL1 loads it with I_B, so A1 rises when the clamp current falls below a quarter of I_B. The fraction is the same at every corner and temperature because the latch input and the clamp are drawn from one unit. The ramp is then a little under V_GS1, and it goes on rising while A1 slews to the NOR gate's threshold. The analysis's trip ratio r holds both effects. At tt it falls from 1.0087 at -40 C to 1.0064 at 85 C (doc/rosc_analysis.md, Operating points), which adds about +18 ppm/K to the frequency. In the analysis at commit b5ae080 the latch input was one 1.68/4 device, whose narrow-width term differs from the clamp's, and r fell from 1.005 to 1.000, about +40 ppm/K.

MPL1 is a copy of I_B of two 20/16 units. A first draft took a 5/2 device, which drew 1.8 times I_B at a V_SD near VDD, tripped the latch at 0.97 of V_GS1 and moved the frequency by +0.36 % from 1.8 to 1.98 V at tt.

The latch is a pair of NOR gates. Q is NOR(QB, A1, SU), and QB is NOR(Q, A2G) with A2G = A2 and not A1.

- When both ramps have tripped, as after a slow supply ramp, A1 wins and ramp 1 is reset first. A plain NOR latch held both outputs low and both ramps at the rail after a 10 ms ramp to 1.62 V at ss and sf at -40 C and at ff and fs at 85 C.
- Each reset switch is driven through an inverter whose threshold sits well above the latch's balance point. When the switches took Q and QB directly, a reset began before the latch had turned, ended the trip and with it the set pulse, and left the latch balanced with both switches half on for more than 10 us at tt.
- The start-up node SU holds Q low while the core starts. A wide QB input on Q's gate, a wide pull-up on QB and gate capacitance from Q to VSS and from QB to VDD make Q low the state that a supply ramp finds.

## Start-up

Four pfet_01v8 0.55/20 in series pull SU towards VDD, with their gates on X, and MNSS, sixteen units of MN1's 0.5/4 and so four times MN1, pulls it down once the core carries current. While SU is high, MNSI pulls VG down and turns every PMOS copy on, including MP1, which starts MN2 and the loop. With X up, the leak's gates rise and its current falls to 24.2 nA at tt and 27 C (doc/rosc_analysis.md, Supply current), which the supply current counts. The gates of the leak sit on X because a pfet_01v8 of 0.42/20 has a bin whose pclm is negative at ss, which stops ngspice.

## Resistor and TC trim

From X the string runs through the hpo base, the hpo halves of the six TC pairs with the largest first, the xpo halves with the smallest first, and the xpo base. Bit i of TCTRIM keeps the hpo half of pair i in the path and bypasses its xpo half, and clearing it does the reverse. Pair i holds 2^i units of resistance in each half, and the halves are equal at 27 C and tt on the cards.

An xpo half of eight units or more is drawn in long units of eight, each sized by the model to eight units' resistance, 175.035 um at 0.69 um. A smaller half is one unit of its whole resistance, and the xpo base is one unit too, so the string holds 11 xpo instances. ngspice makes every res_xhigh_po instance a behavioural resistor, whose body it evaluates at every iteration.

- With 66 equal units they took 14 of the 22 s of one transient.
- With 21 instances, in long units of four, they still took half of the solver's work. A 20 us transient of the block at tt under valgrind's callgrind took 3.78e9 instructions past the model load, and 1.73e9 with plain resistors in their place.
- Going from 21 to 11 instances took the trim bench at tt from 25.0 to 17.9 s on one idle core, with the same codes and a trimmed frequency within 0.001 % (`signoff sim signoff/rosc.toml trim --corner tt --schematic --samples 0 -j 1`, calibration of commit 65cfdae).

The pairs move hpo's share of R from 0.15 at code 0 to 0.95 at code 63, where the plan had 0.30 to 0.90. With the first draft's latch load, which tripped early, the card view's best code on the narrower range was 60 of 63 and the ngspice view's below 0. The wider range puts the card view at codes 53 to 56 and the ngspice view at code 0, clamped from 8 to 9 codes below, at every corner, for a TC step of 37.75 ppm/K a code in the card view (doc/rosc_analysis.md).

## Capacitor trim

The analysis picks the smallest array among the bit counts, unit sides and bases that the array generator accepts, that holds every corner's code 12 codes inside both ends with the fixed ramp capacitance 50 fF off either way and 3 sigma of mismatch, with an LSB of at most 1 % of C. The codes must hold twice, on the extracted netlist and on the schematic.

- On the extracted netlist each active unit adds its wiring to TOP (1.6 fF), each switched-off unit still adds about 1 fF, and the node holds 15 fF of other wiring. These are estimates until extraction gives them.
- The schematic has none of that wiring, so it needs about 13 % more array capacitance for the same frequency. The first array, 8 bits of 2.6 um units with no base, ran the schematic 12 to 16 % fast at the analysis's codes, and at its top code it still ran 1.7 % fast at ss_ll and 2.1 % fast at ff_ll, so the calibration could not trim the schematic there.

The analysis now takes 8 bits of 2.7 um units (16.25 fF at the nominal card) with a base of 10, on a grid of 5 by 53. Its predicted codes on the schematic run from 112.2 at ff_hh to 238.1 at ss_ll, and on the extracted netlist from 94.5 to 207.7 (doc/rosc_analysis.md). The calibration (doc/rosc_calibration.md) measures the code on whichever netlist it runs.

## Converter fault

The converter_widened fault widens MN3 and MN4 against MN1 in whole units of 0.5/4, an even count about the group's centre. The analysis finds the least widening at which the drift after a clamped calibration at tt reaches 1.95 %, 30 % past the row, in each view. The ngspice view needs 6.38 times MN1 and the card view 5.18, so the fault takes the least even count above the stricter, 26 units or 6.5 times MN1. The analysis then trims the drawn fault again at tt in both views. Its worst drift is 2.01 % in the ngspice view and 2.68 % in the card view, and its CTRIM code, 168 on the extracted netlist and 192 on the schematic, lies inside the range (doc/rosc_analysis.md).

The plan and finding 23 took 24 units from the 5.55 times of the analysis at commit b5ae080. At 24 units the drift reaches 1.75 %, past the row but short of the margin. Two changes of the units moved the factor.

- The widened converter is now simulated as units. The analysis's replicas at tt give the drop of V_GS from 4 to 24 units a slope of 0.208 mV/K, and a scratch operating point gives 0.218 mV/K from one 2/4 device to one 12/4 device, whose narrow-width term differs.
- The latch input drawn from the clamp's unit makes the trip ratio fall less with temperature (Comparator and latch), so the clean part's ngspice-view drift at tt and 85 C is -0.375 % where it was -0.245 %, and the fault has that much more to overcome.

## Estimates

These enter the analysis as numbers of its own until the extraction replaces them.

| Quantity | Value |
|---|---|
| ramp node capacitance besides the array and MN3's gate | 15 fF |
| error of the fixed ramp capacitance that every code must stand | 50 fF |
| wiring of an active unit to TOP | 1.6 fF |
| what a switched-off unit still adds | 1.0 fF |
| error of the drift prediction, which the drift bench holds | 0.3 % |
