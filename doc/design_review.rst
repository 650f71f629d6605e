Design review table
===================

This is our table of the three rounds of the design review of the plan, and of the cases of a second review that came later. For each finding it gives the failing case, the fix, and the test or run that shows it. A step that is not built yet is named, and the finding stays open until that step runs its test.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 30 22 18

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - 1
     - Resistors computed as sheet resistance times squares
     - high
     - An xhigh_po unit of 0.35 um is 29% above rsh times squares and one of 0.69 um 9% above. The p+ width moves R_P by 4.5% with the MOS corner. formula_match reads about -6% at ff_ll and the TC pairs are unequal.
     - Every resistor comes from the kit's full model at the run's corners and temperature. R_N uses xhigh_po of 0.69 um or wider.
     - analysis/resmodel.tcl reads the full expressions from the cards. tests/resmodel.test compares it with ngspice operating points of xhigh_po at 0.69 and 0.35 um and res_generic_pd at ss and ff. The card view misses by 0.49% and 0.38%, which findings 13 and 14 explain, and the ngspice view lands within 0.1%. The string rows are open on findings 13 and 14.
   * - 2
     - Calibration temperatures and the resistor bow
     - high
     - With the TC code from 27 and 85 C, f at -40 C ends 1.96% low against 1.5%.
     - The calibration measures at -40 and 85 C, which leaves about -0.92% at both ends. The analysis budgets the rest within 0.5%.
     - Drift bench at tt and ss_hh with both calibration pairs, and a calibration tcltest on a bow of 2.37e-6 /K². tests/calibration.test runs the calibration's control code on a behavioural block with that bow and finds TC code 27 from -40 and 85 C and 23 from 27 and 85 C, the hand calculation's 27.07 and 22.88. make pairs reruns the drift bench in the card view at tt and ss_hh with the calibration at 27 and 85 C beside the one at -40 and 85 C (doc/rosc_calibration.md).
   * - 3
     - CTRIM range badly centred
     - high
     - ss_hh at code 0 with a base of 100 units of 24 fF lands 1.2 to 2.6% low, and about 35 top codes are never used.
     - The base is sized from the ss_hh target less the code-0 ramp capacitance. Every corner's code lies 12 codes inside both ends.
     - Trim bench prints ctrim_code at every corner, and an analysis tcltest fails within 12 codes of an end. The hand analysis sizes the base from all seven locked corners and picks only bases that the array generator accepts, and tests/rosc.test fails a code 11 from either end and passes one 12 inside. The analysis now holds every corner's code inside the range on the schematic as well as on the extracted netlist. The trim bench's calibration prints ctrim_code at every corner, 112 to 232 on the schematic, and trims every corner within 0.2 %.
   * - 4
     - string_ratio against the drawn ratio
     - high
     - A tap between equal p+ and xhigh_po segments sits at 0.556 at ss_hh and 0.454 at ff_ll against 0.500.
     - The row compares each tap with the ratio from the kit's full model at the run's corner and temperature.
     - The resstring bench compares every tap with the cards at the run's corner and temperature. Its mixed points miss by 6.8 to 9.1% at ss_hh and ff_ll, from finding 14. Open.
   * - 5
     - Geometry check grouping by drain net
     - high
     - Magic names a finger's diffusions in the order it meets them, so grouping by drain mixes the units of a clean ABBA pair.
     - Units are classified by the unordered pair of their diffusion nets, A and B by the net not common to all units.
     - tests/geometry.test passes a clean shared ABBA case and a clean separate-unit case and fails their centroid faults. The pair_off_centroid fault through signoff fails all six pair points. Done in Primitives II.
   * - 6
     - PMOS headroom at ss, -40 C, 1.62 V
     - high
     - A pfet_01v8 of W/L 20/2 at 100 nA needs 1.05 V of V_SG at ss and -40 C, which leaves MN2 no drain voltage at 1.62 V.
     - The mirrors use pfet_01v8_lvt with wide-swing cascodes, and the analysis writes a headroom table. Second review case 1 shows that the wide-swing stack itself is not enough.
     - The mirror bench at ss_hh prints the input V_SG of each PMOS point, 1.109 V for pfet_01v8 of W/L 4/2 against 0.618 V for pfet_01v8_lvt of W/L 10/2 at 100 nA. The hand analysis's headroom table (doc/rosc_analysis.md) gives V_DS - V_DSAT of MN2 and every mirror and cascode at ss, -40 C, 1.62 V, all saturated. The drift bench runs the schematic at 1.62 V at every corner, and the startup bench's long form starts it at 1.62 V at -40 and 85 C. The crossing run and the supply sweep for the lowest working supply are not built, oscillator crossings.
   * - 7
     - converter_widened not caught at the boundary factor
     - high
     - A widening of 1.8 saturates the TC code and the drift improves to 0.66%. A calibration that stops on an out-of-range code voids the run.
     - The analysis picks the factor where the drift after a clamped calibration exceeds 1.5% by 30%. The calibration clamps the code with a note.
     - The converter_widened fault through signoff, and a calibration tcltest just past each end of the TC range. The hand analysis picks the factor in the ngspice view and checks its frequency shift against the CTRIM range, tests/rosc.test checks the factor against a closed form and the analysis's TC code clamp just past each end. tests/calibration.test runs the calibration just past each end of the TC range, where it clamps with a note and ends with a measured frequency. The fault is not built, oscillator faults.
   * - 8
     - formula_match sums the wrong R and misses device capacitance
     - medium
     - Summing every resistor counts both halves of the TC pairs (+17%). Leaving out MN3's gate costs 2.4%.
     - R along the path that TCTRIM selects, C with MN3, the reset switch and the mirror drain from their extracted sizes.
     - tcltest on a small extracted fixture at TCTRIM 0 and 63, and the trim bench at tt. benches/rosc_formula.tcl runs at the end of the trim and drift benches. tests/rosc_formula.test holds a small schematic fixture at TCTRIM 0 and 63 against a hand calculation, and R and C at one code against an ngspice operating point and measure within 0.1 %. formula_err_pct reads -2.10 to +0.76 % at the seven corners on the schematic. The extracted fixture waits for the layout.
   * - 9
     - Odd unit counts have no exact common centroid
     - medium
     - 1 or 3 units per device in one row, or an odd count per row in two rows, leave the centroids half a pitch apart.
     - The pair proc accepts only even counts in one or two rows, and 4 units a device on a 3 by 3 grid with a centre dummy. Other counts stop it with an error.
     - tests/pattern.test accepts 2 and 4 and refuses 1 and 3 units in one and two rows, and tests/pair.test checks the gate centroids of five arrangements. Done in Primitives I. The geometry check passes every sweep point, built from source in CI, since Primitives II.
   * - 10
     - CI budget short in the fault line, run times unmeasured
     - medium
     - converter_widened alone needs 17 to 20 CPU minutes, which takes the total over 100.
     - Each fault is budgeted at what it reruns, and a benchmark of one trim and one drift run fixes the table.
     - The benchmark script on the extracted netlist, and a timed faults-only run. Not built, oscillator benchmark. The extraction of the 7-bit array is timed in doc/benchmarks.md.
   * - 11
     - Jitter row limited to tt without a reason
     - medium
     - The specification names no corner for jitter, so a tt-only row eases it.
     - The locked jitter row has no corner restriction.
     - A whole signoff run with the jitter row at five corners. Not built, oscillator jitter bench.
   * - 12
     - Cascode bias does not track the lvt PMOS
     - high
     - At fs and 85 C the reference cascode sits in triode and f rises 5.7% from 27 C with ideal R and C.
     - The cascode bias must keep every mirror device and cascode saturated at every corner and temperature.
     - Drift bench at fs_lh and crossing runs at ff and fs, 85 C. The hand analysis's headroom table covers fs and ff at 85 C and 1.62 V with a cascode bias from a replica stacked on the reference diode (doc/rosc_design.md), all saturated. The drift bench at fs_lh on the schematic reads +0.20 % at -40 C and -0.12 % at 85 C against 27 C in signoff's view. The crossing runs are not built, oscillator crossings.

Found while building the primitives
-----------------------------------

Findings 13 and 14 come from ngspice itself, with the kit's models as signoff loads them, and finding 15 from our array layout. The runs are ``make review`` and the resstring and caparray benches of ``signoff run signoff/prims.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 36 30

   * - #
     - Finding
     - Severity
     - What we found
     - What follows
   * - 13
     - res_generic_pd loses precision in ngspice
     - high
     - The kit's pd2nw diode at each end of the p+ resistor has a series resistance of 900e-12. Its internal node carries a conductance so large that its elimination leaves a noise conductance on the resistor's terminal. Two equal units of 1 by 80 um tap 4.4% off their midpoint, and two of 1 by 5 um 0.02% off. The solver choice moves the error, KLU to 2.9%, and a 0 V source in series with the diode removes it. In the string bench the p+ taps miss by 0.2 to 0.4% and the p+ TC by up to 3,900 ppm/K.
     - Every simulation of R_P is affected, and the error grows with junction area, so the oscillator's long R_P string is worse. It may be what kept the schematic sketch with kit resistors from oscillating. A p+ body current is read inside the model, @r.x1.r0[i], where an exact value is needed. R_P moves to res_high_po, which has no junction. The model adjunct's p+ unit puts each diode behind a 0 V source, and two of its units of 1 by 80 um tap their midpoint 1.6e-8 V off at 1 V (tests/adjunct.test), where the kit's are 21.9 mV off. The card-view own check uses it, and string_ratio stays pending with a 'tool:' reason.
   * - 14
     - ngspice drops the res_xhigh_po body TC and the rpdiff tref
     - high
     - The xhigh_po body is written with v(t1,t2) in its value, so ngspice makes it a behavioural resistor and drops the model's tc1 and tc2. A unit of 0.69 by 10 um reads 31,543 ohm at 25 C and 31,530 ohm at 85 C, where the cards give 27,187 ohm at 85 C. ngspice also takes tnom and not tref, so rpdiff is referred to 27 C instead of the card's 30 C.
     - Signoff's simulations of the oscillator see a R_N with almost no TC, so a TC trim sized from the cards is wrong in every drift run, and one sized from ngspice is wrong in silicon. We design to the cards, and the model reader gives both views from the same cards. The model adjunct's xhigh_po carries its body's tc1, tc2 and tnom in its value and equals the card view within 0.001% at -40 and 85 C (tests/adjunct.test). The card-view own check, ``make cardview``, meets string_ratio and string_tc at every string point and corner, worst -0.050% and 2.6 ppm/K. signoff's runs cannot meet them, and both rows stay pending with 'tool:' reasons.
   * - 15
     - The MIM array's bottom-plate routing breaks its steps
     - high
     - Every group has a bus in every column gap under the top plate's sheet, so its wiring is about the same whatever its size. In the 7-bit array that wiring couples 9 fF (bit 0) to 160 fF (bit 6) to TOP, and neighbouring buses couple about 16 fF to each other. A floating group still adds about its own wiring, and at transition k the k - 1 lower groups all float, so the caparray bench reads 0.1 to 6.8 LSB against 0.5.
     - A shield to ground does not help, because a floating group's step falls by its wiring's coupling to ground as it rises by that to TOP. Primitives VI redraws the routing: each group is routed only to its own units, about one pitch a unit, and the grid takes five rows where it can so that the ways out stay short (doc/caparray.md). The caparray bench of ``signoff run signoff/prims.toml`` meets cap_dnl at every array point and corner, worst 0.28 LSB (gt_cap_b7_base16_u4 at ff_ll), and tests/cap_hand.test reproduces every step of the 7-bit base-68 array from its extraction within 0.01 LSB. Done.

Second review
-------------

We ran the shortest simulation for each case that the present tree can run. Both runs are ``make review``, with the decks in ``benches/review``.

.. list-table::
   :header-rows: 1
   :widths: 4 20 38 20 18

   * - #
     - Case
     - What we found
     - Rule
     - Status
   * - S1
     - No cascode bias saturates the reference stack at fs, 85 C
     - Holds for the plan. A diode-connected pfet_01v8_lvt of W/L 10/2 at 100 nA has a V_SG of 0.137 V at fs and 85 C, against 0.393 V at tt and 27 C and 0.672 V at sf and -40 C. The reference device and its cascode share that 0.137 V, while each needs about 4kT/q, or 0.12 V, in weak inversion.
     - The PMOS reference branch needs more drop than one V_SG, for example a level shift between the cascode drain and the gate line. The headroom table covers fs at 85 C and ss and sf at -40 C and 1.62 V.
     - The hand analysis puts the cascode replica MPCB under a second reference diode, so the reference branch drops two V_SG, and its headroom table shows MP0 and MPCB saturated at fs, 85 C and 1.62 V and MNC at ss and sf, -40 C and 1.62 V (doc/rosc_analysis.md). The schematic's crossing runs are not built and the rule stands in its pending row.
   * - S2
     - The start-up test can pass with a start-up circuit that does not work
     - Holds for the plan by calculation, not simulated because the oscillator is not built. A 10 us ramp drives about 18 nA through 0.1 pF of gate line, which can start the loop alone. A 10 ms ramp gives 18 pA, and a dip to 0.3 V is not tested at all.
     - The startup bench also runs a 10 ms ramp and a dip to 0.3 V with recovery, at -40 and 85 C and 1.62 V, and a run whose CLK never reaches its final period fails.
     - The startup bench's long form runs a 10 ms ramp and a dip to 0.3 V at -40 and 85 C and 1.62 V, and stops when CLK never settles. make startup-long runs it at sf_hl and ff_ll on the schematic. Until Oscillator III the slow ramp ran at reltol 1e-3, where sf_hl at -40 C later took X far above the supply and stalled CLK, so the slow ramp now takes the bench's fine solver and passes at both corners in CI. The lock-up of the plain latch below was seen before that change and has not been rerun on the fine solver. The latch first held both ramps at the rail after a 10 ms ramp at four of those points, and now a tripped ramp 1 wins over ramp 2 (doc/rosc_design.md). The rows wait for the layout.
   * - S3
     - A brown-out threshold from a bare V_BE moves by about 0.5 V over temperature
     - Holds for the plan. A pnp_05v5 of 3.4 by 3.4 um at 1 uA has a V_BE of 0.804, 0.680 and 0.566 V at -40, 27 and 85 C. A trip point set to 1.5 V at 27 C moves to 1.77 V at -40 C, above the 1.62 V minimum supply, and to 1.25 V at 85 C.
     - The threshold is temperature compensated, for example V_BE plus a PTAT term or a divider of unlike resistors, with a trip window below 1.62 V that holds from -40 to 85 C.
     - Not built. The rule stands in the pending row of the monitor.

Second round: the resistors under ngspice
-----------------------------------------

A second round of the plan's review took the change of R_P to res_high_po and the section on simulator fidelity. Findings 13 and 14 stand as they do now, and findings 16 to 20 are new.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 28 22 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - 13
     - res_generic_pd loses precision in ngspice
     - high
     - Two units of 1 by 80 um in series across 1 V tap their midpoint 21.9 mV off. With a 0 V source between each diode and the body the error is 28 nV, the real leakage.
     - R_P is res_high_po, which has no junction and whose tc1 and tc2 ngspice applies. The model adjunct puts each p+ diode behind a 0 V source.
     - tests/adjunct.test taps two adjunct p+ units of 1 by 80 um at their midpoint within 1e-6 of the supply. The hand analysis builds R from res_high_po and res_xhigh_po alone. The string rows stand in signoff/pending with 'tool:' reasons, and the card-view check meets them. Done for the primitives and the analysis.
   * - 14
     - ngspice drops the res_xhigh_po body TC
     - high
     - A 0.35 by 20 um unit reads 147.30, 147.31 and 147.29 kohm at -40, 30 and 90 C, where the card gives about -2.47e-3 /K.
     - We design to the cards, and the analysis gives both views from the same cards.
     - The hand analysis gives the TC step, the codes and the drift in the card view and the ngspice view (doc/rosc_analysis.md). tests/adjunct.test holds the adjunct to the card view. The drift bench runs in signoff's view and its card-view rerun in make check, each with the analysis's codes for that view.
   * - 16
     - A model replacement cannot go through signoff
     - high
     - A redefinition of res_generic_pd in signoff's spice.include lands after the kit's models, and ngspice prints "redefinition of .subckt sky130_fd_pr__res_generic_pd, ignored".
     - The card view is an own check outside signoff, on a copy of signoff's run folder.
     - tools/cardview.tcl runs in make check on the string bench. It also reruns the oscillator's drift bench in the card view.
   * - 17
     - A replacement under the kit's name stops ngspice
     - high
     - A copy of the kit's res_xhigh_po with the TC in its body, included ahead of the kit's library, stops ngspice with "Mismatch: 17 formal but 3 actual params" and "Undefined parameter [rbody0]".
     - The adjunct's subcircuits have names of their own, and the own check renames the kit's resistor instances in its copy of the netlist.
     - tests/adjunct.test loads the adjunct beside the kit's library. Done in Primitives VII.
   * - 18
     - The drift row fails in signoff and the converter fault escapes it
     - high
     - R of 4.99 Mohm at tt with res_high_po at 83% of R has a frequency TC near -400 ppm/K in the ngspice view. A TC trim sized for the cards clamps there and drifts +2.03% and -2.28%. A converter 4.5 times as wide as MN1 drifts only -1.04% and +1.20% in that view.
     - The TC pairs move res_high_po's share from 0.30 to 0.90, the calibration measures the TC per code at two codes, the fault is sized in the ngspice view, and the CTRIM range covers the pair halves' shift at other corners.
     - The hand analysis calibrates every locked corner in both views and predicts a drift inside the row in both. It sizes the fault in the ngspice view, wider than the plan's 5.5 to 6, and tests/rosc.test checks that factor against a closed form. The calibration measures the TC per code from its four readings at every corner and finds code 0 in signoff's ngspice view, from exact codes of -8.4 to -0.2, where the analysis predicts -7.7 to -2.4. The drift bench follows the analysis within its stated error at every corner in both views (make gap). The fault through signoff is not built, oscillator faults.
   * - 19
     - With res_high_po the R times C extremes are ff_hh and ss_ll
     - medium
     - The mid-code R reads 4.993 Mohm at tt, 5.854 at ff_hh and 4.143 at ss_ll. With a 22 fF unit and a base of 68, ss_ll needs code 122 and ff_hh an LSB of 0.996%.
     - ff_hh and ss_ll join the oscillator's corners, and CTRIM is sized from them.
     - The hand analysis sizes CTRIM over all seven locked corners in both views, with the 12-code margin, 3 sigma of mismatch, the pair halves' shift and an error of the fixed ramp capacitance, and takes 8 bits of 2.6 um units with no base. tests/rosc.test fails a code 11 from either end and passes one 12 inside. Its codes must now hold on the schematic too, which takes 8 bits of 2.7 um units with a base of 10. The array point gt_cap_b8_base10_u27 is clean in DRC and LVS and meets cap_dnl, worst 0.34 LSB, in ``signoff run signoff/prims.toml``. The calibration reads ctrim_code at all seven corners, 112 at ss_hh to 232 at ff_ll.
   * - 20
     - The CI budget leaves out the card-view runs
     - medium
     - The card-view drift runs add about 12.5 CPU minutes, which takes the table to about 118 CPU minutes and 59 minutes on two cores.
     - The table holds the own checks, the fault is judged in one view per run, calibration steps start from the previous state, and short forms shrink before a corner or a row does.
     - benches/benchmark.sh times one trim, one drift and one startup run at tt on the schematic into doc/benchmarks.md, each within the plan's budget for a run. The xhigh_po halves take long units, which more than halved every run (doc/rosc_design.md). Each change of temperature, supply or TC code now starts from an operating point with the ramps discharged, and every reading stops on the edges of CLK (doc/rosc_calibration.md). On one core at tt a trim run took 24.9 s, a drift run 34.1 s and a startup run 10.8 s in the run of benches/benchmark.sh in doc/benchmarks.md, where a clean clone ran .ci/run on two cores in 32 min 49 s. The trim run misses its limit of 24 s by 0.9 s. A run of the tree before commit 0582c1e, whose start state was taken at 27 C, took 22.4 s. The second calibration pair runs outside CI (make characterise). The own checks run in two lanes after sign-off (make own-checks).

Third round: the layout and the CI budget
-----------------------------------------

In a third round one reviewer took the changed plan, with its section on the layout and a CI budget from measured runs. Findings 21 to 24 are new.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 28 22 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - 21
     - formula_match misses after extraction
     - high
     - A switched-off group still loads the ramp node through its MIM in series with its floating bottom plate. After extraction that is about 1.0 fF a unit, and 1.7 fF with a VSS shield under the array. With 154 and 160 units off at ss_hh and ff_hh the formula reads -6.1% and -6.7%, and up to -11.8% with a shield, against ±5%. On the schematic the term is about 0.35 fF a unit, so the row holds there.
     - The formula's C counts each switched-off group as its MIM in series with the capacitance of its bottom-plate net. The arrays have no shield, since a floating plate injects only about 6 pA into the string under it.
     - A formula fixture with one group off, and formula_match after extraction at every corner. Open until the layouts of the capacitor cell and of the top cell run them.
   * - 22
     - PMOS dummies in the VG and VB wells forward-bias
     - high
     - A dummy at the end of a cascode row sits in a well at VG, and the plan tied its terminals to a supply. A pfet_01v8_lvt 40/16 dummy at VDD, one V_SG above its well, draws 1.95 nA at tt and 27 C, 9.2 nA at 85 C and 87 nA at sf and 27 C, and the copies lose that current. Two dummies leave -5.8% at both temperature ends after the best card-view trim. LVS drops a dummy whose drain, gate and source share a net, so it cannot see this.
     - A dummy's drain, gate and source are tied to its own well's net. The geometry check fails a p+ dummy whose diffusion net is not its well's net.
     - The geometry check on the cascode rows, with a deliberate test patch that ties one cascode-row dummy to VDD. The row generator ties every dummy to B, the geometry check fails a p+ dummy whose diffusion is not on its well's net in every MOS cell, and the cascode_dummy_vdd fault of signoff/prims.toml and tests/geometry_faults.test plant the patch. Met.
   * - 23
     - The NMOS groups and the converter fault do not fit a generator of one unit count
     - high
     - Four devices of one 2/4 unit each cannot share a centroid, so MN1, MN3, MN4 and MNC need two units or more each. The fault's 5.55 times MN1 is then 11.1 units of 1/4, neither a whole nor an even count. The patched build then stops, which signoff counts as no catch, or widens MN1 with MN3. MN7 and MN8 are single units at the minimum width, so a group of MN7, MN8, MNI1 and MNI2 has no common centroid.
     - The group generator takes an even unit count per device or one unit at the centre. MN1, MN3, MN4 and MNC are four 0.5/4 units each, and MN7 with MNI1 and MN8 with MNI2 form two groups of the form I I 7 I I. The fault widens MN3 and MN4 to the least even unit count whose drift after a clamped calibration reaches 1.95 %, and the analysis rechecks the drift and the CTRIM range there. The plan took 24 units. With every matched device simulated as its units the analysis needs 6.38 times MN1 and draws 26 units, since 24 drift only 1.75 % (doc/rosc_analysis.md).
     - parameters.tcl gives each matched part its unit and count, the schematic writes every unit as an instance of its own, and the analysis simulates the units and stops when the drawn fault misses the margin or the CTRIM range (tests/netlist.test, tests/rosc.test). The group's sweep points, the geometry check on them, and the converter_widened fault in signoff at 26 units of 0.5/4, 6.5 times MN1, are open until the matched groups and the oscillator's faults are built.
   * - 24
     - The CI table counts the fault line as if both cores were busy
     - medium
     - The faults run last in signoff and share the cores. On two cores converter_widened has one core for its rebuild, extraction and seven drift runs, about 9 minutes, while the other is idle after cap_bits_swapped. The table also left out the card-view check of the fault, and with it the total is 89 CPU minutes and about 52 minutes of wall time.
     - The fault line counts as wall time on one core, and the card-view check of the fault runs at tt only. The table then totals 83 CPU minutes, about 52 minutes on two cores.
     - doc/benchmarks.md gives the CI table by stage in CPU minutes, with the converter_widened line as wall time on one core and the card-view check of the converter fault at tt only. benches/benchmark.sh writes it, and the timed two-core run of .ci/run is in the same file. The table is written, and the fault line stays a projection until the oscillator's faults are built.
