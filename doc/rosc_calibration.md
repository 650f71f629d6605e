# gt_rosc calibration

This note describes how we trim gt_rosc as a tester would, how the trim and drift benches run that calibration, and how we check it. The calibration is ngspice control code, `benches/rosc_calibration.ctl`. `benches/rosc_bench.tcl` puts it into a deck of the block, runs ngspice once and reads the log.

## Procedure

The calibration reads the frequency of the running block, one period at a time, and sets the codes between readings.

1. At -40 C it starts the block with TCTRIM 16 and CTRIM 128 and reads a settled period, then starts it again with TCTRIM 48 and reads again.
2. It does the same at 85 C.
3. It takes the log ratio of the two temperatures' frequencies at each TC code, and the code at which that ratio is zero, rounded. A code below 0 or above 63 is clamped, and the log says so. A run always ends with a measured frequency.
4. At 27 C and 1.8 V it starts the block again with that TC code and CTRIM 128, and searches CTRIM for the code closest to 32.768 kHz. More capacitance slows the block, so each reading moves one end of the interval that holds the crossing. Codes above the target close it from below and codes below it from above, and the search ends when its two ends are neighbouring codes that it has read, or an end of the range.
5. Each step goes to the code where a line through the last two readings of the period against the code meets the target period, rounded and kept inside the interval, since the period grows in step with the capacitance. The first step has one reading, and takes the period in proportion to the units connected, the base included.
6. An estimate past an end that it has read, two readings that agree within the settling tolerance of 1e-4, or two steps in a row that were rounded onto an end make the next step bisect the interval. These keep a flat or kinked table from walking one code at a time.
7. Of the two neighbours it takes the one closer to 32.768 kHz. Its reading is the trimmed part, so the search reads no code twice.

The TC codes 16 and 48 come from `blocks/gt_rosc/parameters.tcl`, where the hand analysis writes the codes that its own calibration uses. The trim bench prints `tctrim_code`, `ctrim_code` and `calibration_runs`, the number of readings. At every locked corner the search reads 3 or 4 codes, so a calibration takes 7 or 8 readings.

The plan has the tester binary-search CTRIM, which read 8 codes and the chosen one again. The secant search lands on the same code at every locked corner and reads 4 or 5 fewer, which a trim run of at most 5.5 t_ref needs (doc/benchmarks.md). `make trim-long` still holds it within one code of an exhaustive sweep.

## Starts

The startup bench proves that the block starts from a supply ramp, so the calibration does not ramp the supply itself. It starts the running block from an operating point instead.

- Before the calibration the bench runs a short power-up of the block at the low calibration temperature, from 0 V with every node at zero and no operating point solved, on the coarse solver (reltol 1e-3) for 60 us. Voltage sources hold INT1, INT2 and Q at 0 V throughout, so the latch never turns and the block only settles its bias. Its last node voltages become node sets of the calibration deck. The bench stops when a node of that state lies more than 0.1 V outside the supply.
- Each change of temperature, supply or TC code starts a new transient at the point's supply. Its operating point holds INT1, INT2 and Q at 0 V by initial conditions and starts Newton from the node sets. The bias then sits at its DC value, CLK is low and ramp 2 rises from 0 V, so the first rising edge of CLK comes after half a period.
- Only CTRIM steps run on from the state that the reading before left.

The power-up used to run free. In sample 38 of the draw with seed 81437 it turned the latch on the coarse solver, X fell to -0.30 V within 8 us, and the block settled in a false state. X sat at 0.73 V against 0.60 V, the bias core carried 1.5 uA, CLK ran with a period of about 8 us, and the nodes of the xhigh_po units sat at up to 1.4e8 V. The kit's xhigh_po body is r0 (1.1228 - 0.1228 sqrt(1 + (k v)^2)), which falls through zero at large voltages, so a unit at megavolts carries a finite current and the false state is a solution of the cards. On the fine solver the same power-up finds the right state. Started from those node sets, every operating point of that sample needed gmin stepping, and two of them overflowed the body's power function on the way, `Error: 1.67398e+218, 2 out of range for ^`, which voided the sample.

The held power-up leaves every node within the supply. No operating point at tt needs gmin stepping, in the 48 samples of that draw or the nominal run. At ff_ll and ff_hh the operating points at -40 C still take dynamic gmin stepping, from these node sets and from those of a fine-solver power-up of 150 us alike, and complete it without an error.

## Readings

- A period runs from the first edge of CLK after the change to the next edge of the same sense. The run stops just after each edge, which a stop on the level of CLK finds, so no time is simulated past the edge that ends a reading.
- A fresh start reads periods until one agrees within 1e-4 with the period that started an edge before it. This holds the TC code to about a quarter of a code in the ngspice view and a twentieth in the card view.
- A CTRIM step changes the code 0.2 us after the edge at which the last reading stopped, once the ramp that tripped there has been reset. The ramp that runs takes the charge of the switches that turn off and ends at the first edge after the change, so the period starts there. A reading of a CTRIM step therefore takes one and a half periods, and it takes the first period, since a CTRIM change leaves the bias alone.
- A reading at the code that already runs, as the sweep's first can be, starts at the last edge and takes one period.
- A fresh start pauses its new transient after the first step and only then sets its stops. ngspice drops the breakpoint of a time stop that lies before the time of the paused run before it and prints "command 'stop' would set breakpoint in the past". The stop's condition stays, so the run still stops at the first timepoint past the guard, but not at the guard itself. The bench stops on that warning, since a stop without its breakpoint is no longer the bound that it was set as.

Every loop is bounded by a count.

| Bound | Value | On reaching it |
|---|---|---|
| periods in a settled reading | 8 | the run stops with an error |
| guard stops of a run that shows no edge, each half a period | 40 | the run stops with an error |
| readings of the CTRIM search | 16 | the run stops with an error |
| readings in one calibration | 20, more with points and the sweep | the run stops with an error |
| transient length | 40 ms | a run that reaches it shows no edge and stops |

ngspice then exits 1, and the bench stops and names the reading. Every measure runs after its edge has passed, so the bench also stops on any error line in the log.

## Benches

- The trim bench runs the calibration and prints the trimmed part's `freq_err_pct`, `idd_ua` and `duty_pct`, from the search's reading of the chosen code. Its `freq_untrimmed_khz` is the first reading of the CTRIM search, at CTRIM 128 and the calibrated TC code.
- The drift bench runs the same calibration and then reads the trimmed part at 1.62 and 1.98 V at 27 C and at -40, 0, 55 and 85 C at the corner's supply, each from a fresh start. Each figure is against the trimmed reading at 27 C and 1.8 V.
- The drift bench moves the analysis's prediction to the calibrated TC code with the drift's change for one code, which `parameters.tcl` also gives. One code moves the drift at -40 C by about 0.26 % in the card view.
- The trim bench's form 1 (`--at form=1`) reads every CTRIM code at the calibrated TC code after the calibration, from code 0 up, and prints the best code and the calibration's distance from it.
- The trim bench's form 2 (`--at form=2`) compares two readings of the calibration with a reference of the same codes, a plain transient on the same solver from a 10 us supply ramp read over its last two periods after 400 us. The readings are the first at 85 C, which starts furthest from its periodic state, and the trimmed part. It prints `reference_err_pct` for each, and `make accuracy` holds both within 0.02 % at tt, ss_ll and ff_hh.

## Control code hazards

ngspice's control language has a few traps that the code works round.

- A vector made after a `tran` belongs to that run's plot and is lost when the next run starts. The calibration makes its state before the first analysis, in the const plot.
- A vector with the name of a node reads the node's waveform. The code sources therefore drive nodes named `tctrim_level` and `ctrim_level`.
- ngspice will not index a vector of one element, so the bench gives the points at least two.
- `stop when time = T` once let a run go past T after some three hundred stops. The code uses `stop when time ge T` and clears the stops before each new one.
- `continue` inside an inner `dowhile` goes on with the outer loop, so the reading loop uses branches only.
- A `meas` whose `td` lies just before the crossing interpolates the crossing from the point at `td`, and moved an edge by 17 ns in a test. Each measure starts at the stop after the edge before, half a period away.
- An operating point that needed gmin stepping leaves ngspice's "Too many iterations without convergence" to be printed at the next stop. With the node sets no start at tt needs it.
- A time stop set while the run before is paused, for a time before its end, loses its breakpoint (Readings). A run paused by `stop after 1` solves its operating point again on `resume`, so each fresh start pauses with `stop after 2`, after its first step.

## Tests

tests/calibration.test runs the control code, through the bench's own deck writers, on a behavioural block, `tests/cases/calibration/stepped.spice`. Its CLK runs at a frequency from a table of CTRIM codes, with a TC that a TCTRIM code moves and an optional bow, and switches within about a hundredth of a period.

| Case | Table | Result |
|---|---|---|
| between two codes | f(100) 0.08 % high, f(101) 0.32 % low, and the reverse | 100, and 101 |
| past the top | every code 0.1 % fast or more | 255 |
| past the bottom | every code 0.1 % slow or more | 0, after reading code 0 |
| flat | every code 0.1 % slow, read alike | 0, after bisections from 127 down |
| kink | flat just below the target above code 100 | 100, after two steps onto the upper end and a bisection |
| search bound | a search of five readings | within a bound of 5, an error at 4 |
| non-monotonic step | a step of 2 LSB back up at code 96 | 97, the best code |
| non-monotonic dip | codes 40 to 47 dip to the target far from the crossing | 100, the crossing, since the search never reads the dip |
| no CLK | CLK stops from code 101 to 127 | error naming 27 C, TCTRIM 20, CTRIM 113 |
| no settling | the frequency drifts by 1 % every 37 us | error after 8 periods |
| TC code | zero TC at 20 with either sign of the step, at -0.4 and -0.6, at 63.4 and 63.6 | 20, 0, 0 clamped, 63, 63 clamped |
| bow of -2.37e-6 /K² | calibration at -40 and 85 C against 27 and 85 C | 27 against 23, the hand calculation of finding 2 |

Further cases check that only the four TC readings and the trim start afresh, the points after the trim at their own supply and temperature, the sweep, the bit decoders, the initial conditions and node sets of the deck, the holds of the start state's power-up, the reader of the start state on a whole, cut, garbled or missing raw file and on a node 0.09 V and 0.11 V outside the supply at either rail or at megavolts, and a garbled, cut or short log. A failed measure of an edge stops the reader like any other error, as does the warning of a dropped stop and a trimmed reading that is no search reading of the chosen codes.

The block's phase node holds a tenth of its cycles, and its codes and frequency are expressions rather than nodes, so that its start state lies inside the supply.

The startup bench's run on the same block ends at the fifth rise of a steady CLK, and at the fifth rise of one whose period moves by 0.91e-3 a period, and fails after 30 rises on one that moves by 1.07e-3, against the tolerance of 1e-3.

## Results

From `bash .ci/run` on a clean clone of commit ea8c89d held to two cores, on the schematic in signoff's ngspice view. Every corner clamps its TC code at 0 or rounds to it, as the hand analysis predicts for the ngspice view. The codes are those of the binary search before (commit 65cfdae), and each trimmed frequency lies within 0.01 % of that run's.

| Corner | TC code, exact | TCTRIM | CTRIM | Readings | freq_err_pct | formula_err_pct | idd_ua |
|---|---|---|---|---|---|---|---|
| tt | -5.13, clamped | 0 | 159 | 8 | -0.079 | -0.76 | 0.959 |
| ss_hh | -4.19, clamped | 0 | 112 | 7 | +0.176 | -2.09 | 0.844 |
| ff_ll | -5.57, clamped | 0 | 232 | 8 | -0.162 | +0.76 | 1.131 |
| ff_hh | -0.20 | 0 | 113 | 8 | -0.041 | -0.55 | 0.855 |
| ss_ll | -8.50, clamped | 0 | 231 | 8 | -0.152 | -0.63 | 1.150 |
| sf_hl | -3.59, clamped | 0 | 168 | 8 | +0.146 | +0.25 | 0.785 |
| fs_lh | -4.98, clamped | 0 | 156 | 8 | +0.209 | -1.21 | 1.200 |

- The 40 mismatch samples at tt trim to -0.28 % to +0.26 %, on CTRIM 154 to 162. 38 find TC code 0, one finds 1 and one 2. Their untrimmed spread is 0.89 % (sigma/mean). The draw differs from the earlier one, since the string now holds other instances.
- The draw with seed 81437 (`signoff sim signoff/rosc.toml trim --corner tt --schematic --samples 48 --seed 81437`, run on the same tree) trims all 48 samples within -0.27 % to +0.28 %, with 8 readings each. Its logs hold no gmin stepping, no error and no warning of a dropped stop, where the calibration before left 5 operating points with gmin stepping and 2 errors in sample 38 and 196 dropped stops, four in each of the 49 runs. Sample 38 finds TCTRIM 0 and CTRIM 159 and reads freq_err_pct +0.221 %, idd_ua 0.946, freq_untrimmed_khz 39.813 and formula_err_pct -0.46 %.
- `make cold-start` runs the first 14 samples of the draw with seed 60611 and sample 38 of the draw with seed 81437 alone, through `tools/sample_rerun.tcl`. Alone, sample 38 gives the same codes and figures to the last printed digit as in the whole draw.

After the calibration the drift bench reads, in % against 27 C and 1.8 V:

| Corner | 1.62 V | 1.98 V | -40 C | 0 C | 55 C | 85 C | analysis_gap |
|---|---|---|---|---|---|---|---|
| tt | -0.082 | +0.084 | +0.081 | +0.049 | -0.057 | -0.136 | 0.364 |
| ss_hh | -0.088 | +0.097 | +0.189 | +0.099 | -0.102 | -0.267 | 0.324 |
| ff_ll | -0.078 | +0.079 | -0.061 | -0.009 | +0.007 | +0.028 | 0.686 |
| ff_hh | -0.078 | +0.093 | +0.021 | +0.030 | -0.029 | -0.074 | 0.330 |
| ss_ll | -0.092 | +0.082 | +0.102 | +0.056 | -0.068 | -0.155 | 0.490 |
| sf_hl | -0.087 | +0.095 | -0.068 | -0.008 | -0.003 | -0.055 | 0.466 |
| fs_lh | -0.086 | +0.075 | +0.162 | +0.078 | -0.075 | -0.099 | 0.740 |

- At ff_ll and -40 C the block has two periodic states 0.08 % apart, from the charge held on the switched-off groups' bottom plates at -40 C. From the operating point it ran at 32,720.6 Hz and from a supply ramp at 32,694.6 Hz (TCTRIM 0, CTRIM 232, commit 65cfdae). Which one a start finds follows its first guess, and the drift at -40 C reads -0.061 % here, where the calibration before read +0.019 %.

## Readings against the reference

`make accuracy` in the same run compares readings of the calibration with a plain transient of the same codes from a supply ramp (the trim bench's form 2):

| Corner | 85 C, TCTRIM 16, CTRIM 128 | trimmed part at 27 C |
|---|---|---|
| tt | +0.0026 % | -0.0001 % |
| ss_ll | +0.0060 % | -0.0003 % |
| ff_hh | -0.0025 % | -0.0026 % |

## Exhaustive sweep

`make trim-long` in the same run read every CTRIM code at tt with TCTRIM 0. The best code is 159 at -0.083 %, where the calibration lands, so the distance is 0 codes.

## Second calibration pair

`make pairs`, run on its own after that `make check`, in the card view. It is part of `make characterise` and not of CI, since it shows finding 2 once and gates no row. Drift in % against 27 C and 1.8 V.

| Corner | Calibrated at | TCTRIM | -40 C | 0 C | 55 C | 85 C |
|---|---|---|---|---|---|---|
| tt | -40 and 85 C | 55 | -0.636 | -0.103 | -0.090 | -0.435 |
| tt | 27 and 85 C | 52 | -1.404 | -0.411 | +0.220 | +0.199 |
| ss_hh | -40 and 85 C | 56 | -0.516 | -0.052 | -0.139 | -0.556 |
| ss_hh | 27 and 85 C | 54 | -1.074 | -0.275 | +0.085 | -0.101 |

The pair on one side of 27 C tilts the code by 2 codes and doubles the drift at -40 C, as finding 2 says, though it stays inside the 1.5 % row here.

## Cost

The calibration before the fresh starts, the trim deck of commit 8cf17a5 at tt run once on one idle core of this machine with a time stamp after each reading, took 51.3 s. Its three starts from power-up took 56 % of it, with 20,215 timepoints, its two TC code changes 19 % with 6,988, its seven CTRIM readings after the first 20 % with 8,084, and the final reading 2 % with 1,067. Of all its timepoints 30 % more were rejected.

The binary search of commit 65cfdae took 25.0 s for the same run (`signoff sim signoff/rosc.toml trim --corner tt --schematic --samples 0 -j 1` on one idle core). Its 13 readings took 23 periods, of which the seven CTRIM readings after the first and the trimmed part took 11.5. The string of 11 xhigh_po instances took that to 17.9 s, and the secant search, with 8 readings in about 16 periods, to 11.5 s. doc/benchmarks.md gives the profile of the calibration as it is now, from benches/benchmark.sh.
