# Binary MIM array

The `caparray` proc draws the frequency trim of the oscillator: equal cap_mim_m3_1 units, a base group that is always connected and b bit groups of 2^k units. The top plates share one sheet of fourth metal, TOP, which is the ramp node. Each group's bottom plates have their own port, and in the oscillator an NMOS switch ties them to VSS. A ring of dummy units tied to VSS surrounds the active units.

## Placement

- The active units fill a grid of odd rows and columns. We take five rows where the count allows, else the fewest odd rows of three or more. A count of three or less takes one row. A base and bit count that fill no such grid stop the proc, which names the nearest bases that do.
- The units are numbered along a serpentine that runs up the even columns and down the odd ones. Point reflection about the centre maps index i to N - 1 - i.
- Bit 0 takes the centre index. Each higher group takes the two runs just outside the groups below it, and the base takes the outermost runs. Every group is then point-symmetric about the centre, and each half of a group is a chain of neighbouring units.

## Why the bottom-plate wiring sets the steps

A group that is switched off floats. With C_j from its bottom plates to TOP and Cp_j to ground, it still adds C_j Cp_j / (C_j + Cp_j) to TOP, so switching it on adds about C_j - Cp_j. Its wiring adds w_j to C_j and a_j to Cp_j. Let e_j be the part of w_j - a_j that does not grow with the group's units. At the transition from 2^k - 1 to 2^k, group k is switched on and the k groups below it are switched off, so the step is off by about e_k less the sum of e_j over the lower groups.

- The first layout ran a bus for every group in every column gap. Each group then had about the same wiring whatever its size, the e_j added up over the lower groups, and the steps missed by up to 6.8 LSB (finding 15 of doc/design_review.rst).
- A grounded shield between the buses and the top plate does not cure this. It turns the wiring's coupling to TOP into coupling to ground, and a_j moves the step as much as w_j does.
- Bringing every unit out on its own stub of equal length would make all wiring scale with the units, but in a grid of 195 units the stubs must be as long as the way out of the centre, about seven pitches, and they need their own joins outside the array.

We route each group only to its own units instead. The router works on the grid of column gaps and row gaps, second metal upright and first metal across with via1 at the turns, and takes the groups from bit 0 up so that the small groups get the shortest ways out. Each group's tree joins neighbouring units, so its wiring is about one pitch a unit, and it reaches a channel below the bottom dummy row that holds the ports. Only a group's way out and the join of its two halves do not scale with it. With five rows no unit is more than two rows from an edge, so those parts stay within a few pitches. The test `cap-route-excess` holds the first-order error of the 7-bit base-68 array within eight pitches, counted in wire and not in capacitance.

The wiring runs under the top plate's sheet. Its coupling to TOP then scales with the group as its coupling to VSS does (the table below), so we keep the sheet whole.

Unrelated third metal must keep 1.34 um from a capacitor (capm.11). The pitch is therefore the unit plus 1.48 um across and plus 1.94 um upright, where each unit has its via2 tab below it. Each gap holds three tracks at 0.48 um.

## Results

From `signoff run signoff/prims.toml` of this change, and for the first layout from the same run of Primitives V. The worst DNL is the largest magnitude over all major transitions.

| Array | Grid | Area before, um² | Area after, um² | Worst DNL before, LSB (tt, ss_hh, ff_ll) | Worst DNL after, LSB (tt, ss_hh, ff_ll) |
|---|---|---|---|---|---|
| gt_cap_b3_base2_u4 | 3 by 3 | 1,150 | 789 | 0.53, 0.49, 0.58 | 0.067, 0.058, 0.077 |
| gt_cap_b5_base4_u3 | 5 by 7 | 2,769 | 1,370 | 2.44, 2.22, 2.69 | 0.22, 0.19, 0.25 |
| gt_cap_b7_base16_u4 | 11 by 13 | 14,191 | 6,290 | 6.13, 5.53, 6.80 | 0.24, 0.21, 0.28 |
| gt_cap_b7_base68_u315 | 5 by 39 | | 6,802 | | 0.23, 0.20, 0.27 |
| gt_cap_b8_base10_u25 | 5 by 53 | | 6,860 | | 0.30, 0.26, 0.35 |
| gt_cap_b8_base10_u27 | 5 by 53 | | 7,527 | | 0.29, 0.25, 0.34 |

gt_cap_b7_base68_u315 is the point of the plan's first estimate: 7 bits, a base of 68 and units of 3.15 um, which are 21.8 fF at the nominal card. Each array is 188.6 um by 36.1 um.

gt_cap_b8_base10_u27 is the array that the hand analysis chose for the oscillator once its codes had to hold on the schematic as well as on the extracted netlist (doc/rosc_design.md): 8 bits, a base of 10 and units of 2.7 um, which are 16.25 fF at the nominal card. The oscillator's two arrays take 15,053 um² of its 50,000 um² area row. Its row of the table comes from the CI run of Oscillator III. It replaced gt_cap_b8_base0_u26, the choice of Oscillator II, whose worst DNL was 0.39 LSB at ff_ll. gt_cap_b8_base10_u25 is the first analysis's choice, from the run of Oscillator I, and stays in the sweep.

gt_cap_b7_base16_u4 has the least margin among the 7-bit points. Its 143 units fill no five-row grid, so its small groups sit in the centre column of an 11 by 13 grid and their ways out are about five rows long.

## Wiring of the 7-bit array

Each group's wiring capacitance in gt_cap_b7_base68_u315, from the netlist of `signoff extract signoff/prims.toml gt_cap_b7_base68_u315`, printed by `tclsh benches/cap_wiring.tcl build/extracted/gt_cap_b7_base68_u315.spice 21.78`. VSS includes the substrate. One unit is 21.78 fF.

| Group | Units | To TOP, fF | To VSS, fF | To other groups, fF | To TOP, units | To VSS, units |
|---|---|---|---|---|---|---|
| B0 | 1 | 1.71 | 1.22 | 3.26 | 0.078 | 0.056 |
| B1 | 2 | 3.39 | 1.82 | 4.35 | 0.156 | 0.083 |
| B2 | 4 | 6.26 | 4.53 | 6.01 | 0.287 | 0.208 |
| B3 | 8 | 13.09 | 6.17 | 10.36 | 0.601 | 0.283 |
| B4 | 16 | 26.01 | 14.76 | 12.49 | 1.194 | 0.677 |
| B5 | 32 | 52.01 | 27.78 | 15.85 | 2.388 | 1.276 |
| B6 | 64 | 103.09 | 54.63 | 17.69 | 4.733 | 2.508 |
| BASE | 68 | 109.57 | 65.59 | 14.32 | 5.031 | 3.012 |

The coupling to TOP is 1.56 to 1.71 fF a unit in every group. The coupling to VSS is 0.8 to 1.2 fF a unit, highest for bit 0, whose way out is the longest for its size. The coupling between groups does not scale, but it is small and falls mostly between neighbouring bits, which moves only the step of the lower of the two.

## Hand calculation

`tests/cap_hand.test` checks the bench in two ways.

- At full code, the hand calculation puts TOP of gt_cap_b3_base2_u4 at 334.0 fF, nine units from the card's area and perimeter terms, ca w l + ca dw (w + l) + ca dw², plus the extracted wiring on TOP. The AC run agrees within 0.5%.
- Every step of gt_cap_b7_base68_u315 at tt, from the extracted capacitance matrix with the floating groups solved by charge balance, against the AC run of the bench deck. The test allows 0.01 LSB. The two agree to 1e-4 LSB: 0.1234, 0.0583, 0.0275, 0.1313, 0.1981, 0.2310 and -0.0841 LSB for bits 0 to 6.

## What the bench leaves out

- The off groups float behind a leak of 1e12 ohm. In the oscillator the open switches add their drain junctions to each group's coupling to ground. The switches must scale with their groups, or their junctions move the steps as uneven wiring does.
- The bench runs one corner of the capacitor card at a time and no mismatch of the units.
