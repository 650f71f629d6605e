# glacialtick

glacialtick is a Tcl library of Magic layout generators for matched SKY130 primitives, and the always-on blocks that we build from them. Every generator draws its cell and writes the cell's SPICE subcircuit from the same parameters, so that LVS compares two independent descriptions.

The first blocks are a 32.768 kHz current-comparison relaxation oscillator (gt_rosc), then a power-on reset and brown-out monitor, a reduced-supply oscillator and an always-on tile. The primitives are built. The oscillator has its hand analysis, its schematic and the trim, drift and startup benches on that schematic, and no layout yet.

## Primitives

| Proc | Draws | Status |
|---|---|---|
| `guardring` | closed p-tap ring, or n-tap ring in an n-well, contacted to local interconnect and first metal all round | built |
| `pair` | common-centroid pair of nfet_01v8, pfet_01v8 or pfet_01v8_lvt units A and B with a shared source, dummies at every row end, inside its own ring | built |
| `mirror` | interdigitated m:n mirror of nfet_01v8, pfet_01v8 or pfet_01v8_lvt units, a diode-connected input and its outputs on one gate line, dummies at both ends, inside its own ring | built |
| `row` | one row of k devices of one nfet_01v8, pfet_01v8 or pfet_01v8_lvt unit, each device's units in mirror pairs about the row's centre, gates and sources shared or numbered a device, dummies at both ends, inside its own ring | built |
| `group` | k devices of one unit on two or more rows with a common centroid in x and y, further devices beside them, dummies at every row end, inside its own ring | built |
| `mos_switch` | one nfet_01v8 or pfet_01v8 switch of total width w drawn as equal fingers on one diffusion island, its gates joined on a poly bar below it, inside its own ring | built |
| `moscap` | MOS capacitor, one nfet_01v8 or pfet_01v8 whose drain, source and body are one net, inside its own ring | built |
| `gate` | static CMOS inverter, NOR2, NOR3 or AND-NOT from the size of each transistor, its nfets in a p-tap ring VSS and its pfets in an n-well ring VDD above them, or a series stack of equal devices on one gate inside its own ring | built |
| `resstring` | series string of res_generic_pd units (pd) in an n-well, and res_xhigh_po (xpo) and res_high_po (hpo) units on the substrate, given as segments of kind, count, w and l, with a tap after each segment and a dummy at both ends of each kind's group | built, rows met in the card view only |
| `caparray` | binary array of equal cap_mim_m3_1 units, a base group and b bit groups of 2^k units each, placed point-symmetric about the centre inside a ring of dummy units | built |

The pair accepts only arrangements with an exact common centroid. These are an even number of units per device in one row (ABBA, ABBAABBA), an even number in two rows (the second row the mirror of the first), or 4 units per device on a 3 by 3 grid with a centre dummy. Any other count stops the proc with an error that names the reason.

The mirror places its m input units and n output units in one row that reads the same both ways, so that each device's centroid lies at the centre of the row. That needs at most one of m and n odd. For m and n both odd the proc says so, and puts an input and an output unit side by side at the centre.

A row numbers its devices from 1 and gives each unit its own diffusion island with the source on the left, so that every unit has one orientation. Each device's units come in pairs placed the same distance left and right of the centre, spread evenly along the half row, and one device of an odd count takes the centre slot. A clamp of one unit and a latch input of four therefore read 2 2 1 2 2. `gates` and `sources` give each device the number of its gate and source net, all 1 when left out. The oscillator's PMOS copies share G1 but for MPB on G2, and its cascodes each have a source of their own.

| Port | Net |
|---|---|
| D1 to Dk | the drain of each device, a group's beside devices included |
| G1, G2, ... | the gate nets that `gates` numbers |
| S1, S2, ... | the source nets that `sources` numbers |
| B | the bulk, which the ring ties |
| VSS | the p-tap ring outside the n-well of a pfet cell |

A group fills a grid of equal rows by point reflection. Slot i, counted along the rows from the bottom left, and slot N - 1 - i hold the same device, so every matched device has its centroid at the grid's centre in x and in y. Each device needs an even count, or one device an odd count whose odd unit takes the centre of an odd by odd grid. The devices that `beside` lists follow a dummy at the right of every row, spread over the rows, with no centroid of their own. Both procs stop with an error that names the reason when the counts admit no such placement.

A dummy's drain, gate and source lie on its bulk net B, the well or substrate it sits in, so that none of its junctions is biased (finding 22).

A switch gives each finger w over the finger count and writes each finger as an instance of its own, so that the subcircuit carries no m=. A 0.15 um gate leaves no room for a poly contact between two diffusion columns, so the fingers join on a poly bar below the island and are contacted there. The switch ports are D, G, S and B. A MOS capacitor has the ports G and B, its drain and source on B.

A logic gate draws one transistor a size, in this order.

| Kind | Y | nfets, to VSS | pfets, from VDD |
|---|---|---|---|
| inverter | not A | A | A |
| nor2 | not (A or B) | A and B in parallel | A, then B in series |
| nor3 | not (A or B or C) | A, B and C in parallel | A, B, then C in series |
| andnot | A and not B | the inverter from A to AN, then AN and B in parallel | the inverter, then AN and B in series |

Its ports are A, B and C as the kind needs, Y, VDD and VSS. Devices share diffusion where their nodes meet and their widths agree. A gate shorter than the 0.44 um that a strap on the gate needs is contacted on a poly pad above the diffusion straps, and the pads of neighbouring short gates alternate between two heights to keep the poly spacing. A stack has the ports D, G, S and B, and the start-up leak is a stack of four pfet_01v8 0.55/20.

A resistor string stands its units upright in a serpentine, the p+ units inside one n-well ring that is the well port NW, and a p-tap ring VSS around the whole string. Each kind's units must be contiguous in the segment list. Poly units come in the widths that the kit names, 0.69 to 5.73 um for xhigh_po and 0.35 to 5.73 um for high_po.

A capacitor array puts its units on a grid of odd rows and columns, five rows where the count allows. Bit 0 takes the centre, and every other group takes two runs of neighbouring units, one on either side of the groups below it along a serpentine through the columns, so each group's centroid is the centre. A base and bit count that fill no such grid stop the proc, which names the nearest bases that do. The top plates share one sheet of fourth metal, TOP. Each group is routed on its own from unit to unit through the gaps to its port, BASE or B0 to B(b-1), in a channel below the array, so that its wiring grows with its units. doc/caparray.md says why.

A pfet pair, mirror, row, group, switch or capacitor sits in an n-well ring that is its bulk B, with a p-tap ring outside the well as its substrate tie VSS. A standalone ring holds one MOS unit whose body is the ring, because LVS needs a device to compare.

The sweep points that are built are listed in `cells/sweep.tcl`. Each is one cell of `signoff/prims.toml`, and `signoff/pending` says which rows they do not meet yet and why.

## Benches

| Bench | Deck | Prints |
|---|---|---|
| mirror | `benches/mirror.sp`, typed out by `benches/mirror.tcl` from the sweep | `ratio_err_pct` for every mirror point, the output current against n/m times the input current at 100 nA a unit, with the output drain held at the input's drain voltage, and the same for every matched device of every row and group point against device 1, diode-connected, with all gates on its drain |
| caparray | `benches/caparray.sp`, typed out by `benches/caparray.tcl` | `dnl_lsb` at each major code transition of every array, the step against the mean unit less one, measured by an AC run of one copy of the array a code with the off groups floating |
| resstring | `benches/resstring.sp`, typed out by `benches/resstring.tcl`, with the post script `benches/resstring_post.tcl` | `tap_err_pct` for every inner tap against the cards' ratio at the run's corner and temperature, and `tc_err_ppm` for every string, its TC from the currents at 26, 27 and 28 C against the cards' |

The string post script reads the run's extracted netlist, takes each resistor's value from `analysis/resmodel.tcl`, and solves the network for the taps. The reader takes every coefficient from the kit's model cards and stops when one cannot be read. It gives the cards' value and, for diagnosis, what ngspice makes of the same cards, which differs as findings 13 and 14 of the design review table say.

## Card view

signoff simulates the kit's models in ngspice 45 as they are. ngspice drops the body TC of res_xhigh_po and loses precision on every res_generic_pd terminal (findings 13 and 14), so the string rows cannot be met in signoff's runs, and they stand in `signoff/pending` with reasons that start with 'tool:'. We design to the cards, and a check of our own stands in for those rows.

- `make` writes the model adjunct, `build/models/card_adjunct.spice`, from the kit's card text with `tclsh analysis/resmodel.tcl adjunct`. It holds `gt_card_res_xhigh_po`, whose body carries its model's tc1, tc2 and tnom in its value, with the kit's width wrappers, and `gt_card_res_generic_pd`, whose diodes sit behind 0 V sources and whose body is referred to the card's tref. The names are our own, because ngspice stops with "Mismatch: 17 formal but 3 actual params" when a kit subcircuit that holds .param lines is defined twice. The adjunct is never committed.
- `tclsh tools/cardview.tcl CONFIG BENCH` copies each corner's run folder that signoff left in `build/signoff/NAME/spec/BENCH`, renames every res_xhigh_po and res_generic_pd instance to the adjunct's subcircuit, includes the adjunct under the deck's title, and reruns ngspice with signoff's start-up file and the bench's post script. For a bench that signoff runs as a command, it keeps only the run folder's header and netlist, includes the adjunct in the header, and runs the command again with `--view card`. It judges each figure against the bench's rows and fails on a miss, on a missing run folder or figure, and on a run that fails. A miss of a row that `signoff/pending` lists as open is printed as OPEN, unless its reason starts with 'tool:', since the card view stands in for those rows. `make cardview` runs it on the string bench and on the oscillator's drift bench, and `make check` runs it after signoff.
- res_high_po needs no adjunct, because ngspice follows its model.

The mirror deck's parameter `form` selects the long form, which sweeps every output from 0.3 V to VDD - 0.3 V and writes the currents to `mirror_sweep` in the run folder, as in `signoff sim signoff/prims.toml mirror --at form=1`. The MOS cells are extracted with wire resistance, so the straps' resistance enters the mirror ratio. The strings and arrays, which hold no MOS device, are extracted with capacitance only.

## Hand analysis

`tclsh analysis/rosc.tcl` sizes gt_rosc from the kit's model cards and short ngspice operating points of its own, one thread a run in `build/analysis/rosc`. doc/rosc_design.md describes the circuit that it sizes.

- Every resistor value comes from `analysis/resmodel.tcl` in both views, the card view and what ngspice makes of the cards.
- The MOS runs give V_GS, V_DSAT, gm and node voltages of small replicas at I_B, at the five MOS corners and from -40 to 85 C, and a mismatch run at tt_mm with a fixed seed.
- It calibrates every locked corner of `signoff/rosc.limits.toml` in both views as the tester will, at -40 and 85 C, and sizes the capacitor trim, the converter fault, the headroom table and the drift budget from the results.

It writes `blocks/gt_rosc/parameters.tcl`, which the schematic and the layout will read, and `doc/rosc_analysis.md`, the table of every figure. Both are generated and committed. `make analysis` rewrites them, and `make check` runs the analysis again into `build/analysis/out` and fails when either committed file differs.

## Oscillator

The schematic, `blocks/gt_rosc/gt_rosc.spice`, is generated. `tclsh blocks/gt_rosc/netlist.tcl` fills the hand-written core, `blocks/gt_rosc/core.spice`, with the sizes of `blocks/gt_rosc/parameters.tcl` and types out the resistor string with its TC pair switches and the capacitor array with its group switches. doc/rosc_design.md describes the circuit.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, and ground |
| CLK | output | full-swing clock |
| CTRIM[b-1:0] | input | capacitor trim, b in parameters.tcl |
| TCTRIM[5:0] | input | TC trim |

`signoff/rosc.toml` holds the block to every locked row. Until the layout exists each row is judged on the schematic, and its pending line says so. The three benches are one command, `tclsh benches/rosc_bench.tcl trim|drift|startup`, which signoff runs at every corner and sample. It writes its decks into the run folder and prints the figures. One bench at one corner runs by hand as `signoff sim signoff/rosc.toml trim --corner tt --schematic`, with `--samples 0` to leave out the mismatch samples and `--at form=1` for a long form.

The trim and drift benches first trim the part as a tester would, with the calibration in `benches/rosc_calibration.ctl`. That is ngspice control code, which the bench puts into a deck of the block whose codes it sets through two sources. It reads the frequency at -40 and 85 C at TCTRIM 16 and 48, takes the TC code that makes the two equal, and searches CTRIM at 27 C and 1.8 V for the code closest to 32.768 kHz. The search steps to where a line through its last two readings of the period meets the target period, inside the interval that its readings have closed so far, and ends when that interval holds two neighbouring codes. Each change of temperature, supply or TC code starts the block from an operating point with its ramps discharged, whose first guess comes from a short power-up with the ramps and Q held, and only the CTRIM steps run on from the reading before. doc/rosc_calibration.md describes it. In signoff's ngspice view the TC code clamps at 0, or rounds to it, at every corner, because ngspice drops the res_xhigh_po body TC (finding 14). The card view's rerun calibrates to codes 53 to 56.

| Bench | Prints |
|---|---|
| trim | `tctrim_code`, `ctrim_code` and `calibration_runs`, the calibration's readings, `freq_err_pct`, `idd_ua` and `duty_pct` of the trimmed part, `freq_untrimmed_khz` at mid-scale CTRIM, and the formula comparison's `formula_err_pct`. With `--at form=1` also every CTRIM code at the calibrated TC code, `sweep_best_code` and `calibration_distance_lsb`. With `--at form=2` also `reference_err_pct` of the first reading at 85 C and of the trimmed part against a plain transient of the same codes from a supply ramp |
| drift | the calibration's codes and `formula_err_pct`, then `temp_drift_pct` at -40, 0, 55 and 85 C and `vdd_drift_pct` at 1.62 and 1.98 V against the trimmed part at 27 C and 1.8 V, each beside the analysis's prediction moved to the calibrated TC code, and `analysis_gap`, the largest difference in units of the error that the analysis states. `--calibration 27,85` calibrates at another pair of temperatures |
| startup | `settle_us`, the end of the first period within 2 % of the final one after a 10 us ramp, at the analysis's codes. The run ends once three periods in a row agree within 0.1 %, and fails when that takes more than 1 ms or 30 rises of CLK. With `--at form=1` also `slow_settle_ms` after a 10 ms ramp and `dip_settle_us` after a dip to 0.3 V, at -40 and 85 C and 1.62 V |

The formula comparison, `benches/rosc_formula.tcl`, runs at the end of the trim and drift benches, since signoff takes a post script only beside a deck. It sums R over the path that the TC code selects, from `analysis/resmodel.tcl` in the run's view, and C from the MIM units that the CTRIM code connects, any wiring on the ramp node and the converter, reset switch and mirror drain from a short ngspice run of their sizes.

A run in which CLK stops or never settles stops the bench. `make own-checks` runs the oscillator's own checks after sign-off, one at a time. `make check` runs them in two lanes with `-j2 -k`, so that every check runs even after one fails.

| Target | Checks |
|---|---|
| `make gap` | every corner's `analysis_gap` is at most 1, in signoff's runs and in the card view's rerun. A gap below 0 is an error of the run |
| `make formula-card` | `formula_err_pct` of every card-view drift run lies within the formula_match row |
| `make startup-long` | the startup bench's long form settles at sf_hl and ff_ll |
| `make trim-long` | the trim bench's long form at tt, where the calibration's CTRIM code must lie within one code of the sweep's best |
| `make accuracy` | the trim bench's form 2 at tt, ss_ll and ff_hh, where each reading must lie within 0.02 % of its reference (`tools/reading_accuracy.tcl`) |
| `make cold-start` | the first 14 samples of the draw with seed 60611, whose sample 14 an earlier calibration voided, must all trim, and so must sample 38 of the draw with seed 81437, which `tools/sample_rerun.tcl` reruns alone |

`make characterise` runs the studies that show a finding once and gate no row. Their figures are in doc/rosc_calibration.md with the run that made them.

| Target | Study |
|---|---|
| `make pairs` | reruns the drift bench in the card view at tt and ss_hh with the calibration at 27 and 85 C, and sets its drift beside that of the calibration at -40 and 85 C (finding 2) |

## Geometry check

`tools/geometry.tcl` proves the matching geometry from the layout as Magic writes it, never from the generator's tables. `tools/geometry_extract.tcl` flattens and extracts every sweep point into `build/geometry`, and the check then reads each flat `.mag` and `.ext`.

- A pair's units are classified by the unordered pair of their diffusion nets, because Magic's choice of drain is arbitrary. The source is the net common to all units, and A and B are named by the other net. A unit with every terminal on one net is a dummy.
- The A and B centroids of the gate rectangles must agree within one database unit, Magic's 5 nm internal unit, in x and in y. Each device must hold the units its parameters call for, and every row must end in a dummy at both sides, with a centre dummy on the 3 by 3 grid.
- A mirror's input is the device whose drain is its gate. Each device's centroid must lie at the centre of the units' span within one database unit, and both row ends must be dummies. Where m and n are both odd, each device may sit off the centre by half the row's pitch over its unit count, which the side-by-side units at the centre give, within one database unit.
- A row's or group's devices are found by their drain nets D1, D2 and on. Each must hold its unit count with its gate and source on the numbered nets, and every unit must be of the parameters' type, w and l. Each matched device's centroid must lie within one database unit of the centre of the matched units' span, in x for a row and in x and y for a group. Every row must read dummy, matched units, dummy from the left, with the units beside after a further dummy, and every dummy must lie on B.
- In every MOS cell, a p+ dummy whose diffusion is not on its well's net fails (finding 22). A pfet unit counts as a dummy when its diffusions share a net or its gate is on its well.
- A string's groups must each read dummy, units, dummy from the left, with the unit count its segments call for.
- An array's units must fill a grid whose outer ring is all dummies, with each group's unit count and its centroid at the centre of the active units within one database unit.
- Each tap ring must be one shape with exactly one hole, and that hole must hold every device of the cell, or for a string's n-well ring its p+ units. The local interconnect and the first metal on the ring must each be one shape that covers the whole tap and is closed the same way, so that a strap landing on a cut frame cannot close it.

The check prints one line for each miss with the cell and the measured values, and exits 1 on any. `-v` prints each passing measurement too. Five deliberate test bugs under `tests/faults` must make it fail. They are the `ring_open`, `pair_off_centroid`, `row_off_centroid`, `group_off_centroid` and `cascode_dummy_vdd` faults of `signoff/prims.toml`, and `tests/geometry_faults.test` applies the last three to a copy of the project and checks one small cell of each. Four more, the `layout_*` patches, plant faults outside the check's claims, and doc/layout_faults.md says which of them DRC and LVS catch. Ring contacts left out along 10 um of one side pass every check.

## Truth tables

`tools/truth_table.tcl` simulates one gate's netlist in ngspice at tt, 27 C and 1.8 V, with an operating point at every input combination, and compares Y with the kind's table. Y within a tenth of the supply of a rail reads as that rail's level, and anything between fails as no logic level. A missing or garbled netlist or log, a missing port and a port that the check cannot drive fail too.

`tests/truth_table.test` extracts every logic gate point of the sweep from its built layout with Magic and runs the check on it. Hand-written gates in `tests/cases/truth_table` show that it fails a NOR2 whose output is inverted, an AND-NOT whose inputs are swapped and an output held at half the supply.

## A cell of one's own

Each proc takes a cell name, a dict of parameters in um, and the folder that gets the cell's `.mag` and `.spice`. It runs inside Magic with the kit's start-up file.

| Proc | Keys, defaults in brackets |
|---|---|
| `guardring` | `kind` ptap or nwell, `box` {width height}, `width` [0.5], `well` fill or ring [fill], `unit` {type w l}, the MOS unit that the ring holds |
| `pair` | `type` [nfet_01v8], `w`, `l`, `units` per device [2], `rows` 1, 2 or 3 [1], `style` shared or separate [separate on three rows, else shared], `ring_width` [0.5] |
| `mirror` | `type` [nfet_01v8], `w`, `l`, `m` input units, `n` output units, `ring_width` [0.5] |
| `row` | `type` [nfet_01v8], `w`, `l`, `units` a list of unit counts one a device, `gates` and `sources` a list of net numbers one a device [all 1], `ring_width` [0.5] |
| `group` | the keys of `row`, `rows` 2 or more, and `beside` a list of unit counts of devices placed beside the group [none], which `gates` and `sources` number after the matched devices |
| `mos_switch` | `type` nfet_01v8 or pfet_01v8 [nfet_01v8], `w` the total width, `l`, `fingers` [the fewest of at most 2 um that divide w on the 5 nm grid], `ring_width` [0.5] |
| `moscap` | `type` nfet_01v8 or pfet_01v8 [nfet_01v8], `w`, `l`, `fingers` [1], `ring_width` [0.5] |
| `gate` | `kind` inverter, nor2, nor3 or andnot, `n` and `p` a list of {w l} a transistor in the order below, `ring_width` [0.5]; or `kind` stack with `type` nfet_01v8 or pfet_01v8, `w`, `l`, `count` and `ring_width` [0.5] |
| `resstring` | `segments`, a list of {kind count w l} with kind pd, xpo or hpo, `ring_width` [0.5] |
| `caparray` | `bits` 1 to 10, `base` 0 to 1024 and even, `unit` the side of a unit, 2 um or more |

A sweep file lists the cells as `cells/sweep.tcl` does, and environment variables point the build and the geometry extraction at it.

```
mkdir -p build/mine
cat > build/mine/sweep.tcl <<'END'
set sweep {
    my_pair  pair      {type nfet_01v8 w 2 l 1 units 2 rows 1}
    my_ring  guardring {kind ptap box {6 5} unit {type nfet_01v8 w 1 l 1}}
}
END
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
export GLACIALTICK_SWEEP=build/mine/sweep.tcl GLACIALTICK_CELLS=build/mine/cells GLACIALTICK_GEOMETRY=build/mine/geometry
$MAGIC cells/build.tcl < /dev/null
```

A configuration of six lines checks the cells in DRC and LVS, and the geometry check reads them after a flattening extraction.

```
cat > build/mine/mine.toml <<'END'
kind = "analog"
kit = "sky130"
[library]
cells = ["my_pair", "my_ring"]
layout = "build/mine/cells/{cell}.mag"
schematic = "build/mine/cells/{cell}.spice"
END
signoff run build/mine/mine.toml --only drc,lvs
$MAGIC tools/geometry_extract.tcl < /dev/null
tclsh tools/geometry.tcl --sweep build/mine/sweep.tcl build/mine/geometry
```

The last lines are `SIGNOFF PARTIAL` with drc and lvs passed, and `geometry: 2 cells clean`. A drawing that already stands in the folder is replaced, never merged.

## Commands

The project needs Magic 8.3, netgen, ngspice, KLayout, tclsh with tcllib, the sky130A kit under `$PDK_ROOT`, and `signoff`, the machine's sign-off command.

| Command | Does |
|---|---|
| `make` | builds every layout and netlist from source into `build/`, runs the geometry check, runs `signoff run` whole on every configuration, then the card-view check, the oscillator's own checks and the comparison of the hand analysis's outputs |
| `make check` | runs the tests, then the same build, geometry check, sign-off, card-view check, the oscillator's own checks and the comparison of the hand analysis's outputs with a fresh run. This is what `.ci/run` calls. On two cores `.ci/run` took 17 min 35 s (commit 3cc3aec), and `make` takes about as long, less the half minute of the tests. doc/benchmarks.md gives each stage |
| `make geometry` | builds the cells and runs the geometry check alone |
| `make test` | builds the cells that the tests read, then runs the tests, ending with a line "N passed, N failed" |
| `make cardview` | writes the model adjunct and reruns signoff's string runs and the oscillator's drift runs in the card view |
| `make cells` | builds the layouts and netlists alone |
| `make review` | runs the operating points behind the design review table |
| `make analysis` | runs the oscillator's hand analysis and rewrites its parameters and report |
| `tclsh blocks/gt_rosc/netlist.tcl` | rewrites the oscillator's schematic from its core and parameters |
| `make own-checks` | runs the oscillator's own checks after sign-off, two at a time (table above) |
| `make characterise` | runs the studies outside CI (table above) |
| `benches/benchmark.sh [--ci]` | writes doc/benchmarks.md: the reference load t_ref of `benches/reference.sp`, the extraction of three large arrays, one run of each oscillator bench on one core with the profile of the trim and drift runs, and the CPU time of each stage of make check, each in seconds and in t_ref. `--ci` also times .ci/run on a clean clone held to two cores |
| `tclsh tools/sample_rerun.tcl CONFIG BENCH CORNER SEED OUT` | reruns one mismatch sample of a command bench from signoff's nominal run folder, with the sample's seed in its header, and judges the rows that every sample must meet |
| `tclsh benches/cap_wiring.tcl NETLIST UNIT_FF` | prints each group's wiring capacitance to TOP, to VSS and to the other groups, from an array's extracted netlist, against one unit |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, the list of what is not met or not built yet, and `make` accepts it while work goes on.

## Repository

| Folder | Contents |
|---|---|
| `tcl/glacialtick` | the Tcl package: rule values, placement patterns, shapes, painting, SPICE writer, primitives |
| `cells` | sweep table and the Magic build script of the primitive cells |
| `tools` | geometry check and its Magic extraction script, the card-view check and its TOML reader, the rerun of one mismatch sample, the oscillator's own checks on the drift and trim runs |
| `analysis` | the resistor model reader, which also writes the model adjunct, and the oscillator's hand analysis |
| `blocks/gt_rosc` | the oscillator's hand-written core, its netlist generator, and the generated parameters and schematic |
| `signoff` | configurations, copies of the locked limits, pending list |
| `tests` | tcltest suites and their runner, cases we write in `tests/cases`, fault patches in `tests/faults` |
| `doc` | design notes and the design review table |
| `benches` | ngspice decks and control code, their generators, the oscillator's bench command and formula comparison, the benchmark script and its profile reader, and in `benches/review` the operating points behind the review table, run by `make review` |

The placement patterns, shapes and subcircuits are plain Tcl and run in tclsh, so the tests need no Magic. Painting needs Magic, started with the kit's `sky130A.magicrc`.
