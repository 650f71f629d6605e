# gt_rosc calibration

This note describes how we trim gt_rosc as a tester would, how the trim and drift benches run that calibration, and how we check it. The calibration is ngspice control code, `benches/rosc_calibration.ctl`. `benches/rosc_bench.tcl` puts it into a deck of the block, runs ngspice once and reads the log.

## Procedure

The calibration reads the frequency of the running block, one period at a time, and sets the codes between readings.

1. At -40 C it starts the block from a 10 us supply ramp with TCTRIM 16 and CTRIM 128, and reads a settled period. It then sets TCTRIM 48 and reads again.
2. It does the same at 85 C.
3. It takes the log ratio of the two temperatures' frequencies at each TC code, and the code at which that ratio is zero, rounded. A code below 0 or above 63 is clamped, and the log says so. A run always ends with a measured frequency.
4. At 27 C and 1.8 V it starts the block again with that TC code and CTRIM 128, and searches CTRIM from the highest bit down. A bit stays set while the frequency is still above 32.768 kHz, since more capacitance slows the block.
5. When the search ends at code 0 without having read it, it reads code 0.
6. Of every code that it read it takes the one closest to 32.768 kHz, sets it and reads once more. That last reading is the trimmed part.

The TC codes 16 and 48 come from `blocks/gt_rosc/parameters.tcl`, where the hand analysis writes the codes that its own calibration uses. The trim bench prints `tctrim_code`, `ctrim_code` and `calibration_runs`, the number of readings. A calibration that clamps nothing takes 13 readings, and 14 when it reads code 0.

## Readings

- A period runs from the first edge of CLK of either sense after the code change to the third edge. Both ramps then start after the change, and the reading needs 1 to 1.5 periods.
- After a start from power-up the calibration waits 100 us. There, and after a TC code change, it reads periods until two in a row agree within 1e-4. This holds the TC code to about a quarter of a code in the ngspice view and a twentieth in the card view. The CTRIM steps take the first period, since a CTRIM change leaves the bias alone.
- Every step after a start runs on from the state that the step before left. ngspice stops the transient, the control code alters the code sources and resumes. Only the three temperatures start from power-up.

Every loop is bounded by a count.

| Bound | Value | On reaching it |
|---|---|---|
| periods in a settled reading | 8 | the run stops with an error |
| extensions of a run that shows no period, each a quarter period | 40 | the run stops with an error |
| readings in one calibration | 16, more with points and the sweep | the run stops with an error |
| transient length | 40 ms | a run that reaches it shows no period and stops |

ngspice then exits 1, and the bench stops and names the reading.

## Benches

- The trim bench runs the calibration and prints the trimmed part's `freq_err_pct`, `idd_ua` and `duty_pct`. Its `freq_untrimmed_khz` is the first reading of the CTRIM search, at CTRIM 128 and the calibrated TC code.
- The drift bench runs the same calibration and then reads the trimmed part at 1.62 and 1.98 V, stepping the supply from the running state at 27 C, and at -40, 0, 55 and 85 C, each from power-up. Each figure is against the trimmed reading at 27 C and 1.8 V.
- The drift bench moves the analysis's prediction to the calibrated TC code with the drift's change for one code, which `parameters.tcl` also gives. One code moves the drift at -40 C by about 0.26 % in the card view.
- The trim bench's long form (`--at form=1`) reads every CTRIM code at the calibrated TC code after the calibration, from code 0 up, and prints the best code and the calibration's distance from it.

## Control code hazards

ngspice's control language has a few traps that the code works round.

- A vector made after a `tran` belongs to that run's plot and is lost when the next run starts. The calibration makes its state before the first analysis, in the const plot.
- A vector with the name of a node reads the node's waveform. The code sources therefore drive nodes named `tctrim_level` and `ctrim_level`.
- ngspice will not index a vector of one element, so the bench gives the points at least two.
- `stop when time = T` once let a run go past T after some three hundred stops. The code uses `stop when time ge T` and clears the stops before each new one.
- A `meas` that finds no edge yet prints an error and leaves its vector alone. The bench accepts those errors for the two edge measures only, and stops on any other error that ngspice prints.

## Tests

tests/calibration.test runs the control code, through the bench's own deck writer, on a behavioural block, `tests/cases/calibration/stepped.spice`. Its CLK runs at a frequency from a table of CTRIM codes, with a TC that a TCTRIM code moves and an optional bow.

| Case | Table | Result |
|---|---|---|
| between two codes | f(100) 0.08 % high, f(101) 0.32 % low, and the reverse | 100, and 101 |
| past the top | every code 0.1 % fast or more | 255 |
| past the bottom | every code 0.1 % slow or more | 0, after reading code 0 |
| non-monotonic step | a step of 2 LSB back up at code 96 | 97, the best code |
| non-monotonic dip | codes 40 to 47 dip to the target far from the crossing | 100, the crossing, since the search never reads the dip |
| no CLK | CLK stops at code 112 | error naming 27 C, TCTRIM 20, CTRIM 112 |
| no settling | the frequency wanders by 1 % | error after 8 periods |
| TC code | zero TC at 20 with either sign of the step, at -0.4 and -0.6, at 63.4 and 63.6 | 20, 0, 0 clamped, 63, 63 clamped |
| bow of -2.37e-6 /K² | calibration at -40 and 85 C against 27 and 85 C | 27 against 23, the hand calculation of finding 2 |

Further cases check that a calibration starts from power-up only three times, the points after the trim, the sweep, the bit decoders of the deck, and a garbled, cut or short log.

## Results

From `signoff run signoff/rosc.toml` in the CI run of commit 53ec770, on the schematic in signoff's ngspice view. Every corner clamps its TC code at 0 or rounds to it, as the hand analysis predicts for the ngspice view, and every calibration takes 13 readings.

| Corner | TC code, exact | TCTRIM | CTRIM | freq_err_pct | formula_err_pct | idd_ua |
|---|---|---|---|---|---|---|
| tt | -5.11, clamped | 0 | 159 | -0.087 | -0.76 | 0.959 |
| ss_hh | -4.14, clamped | 0 | 112 | +0.168 | -2.10 | 0.844 |
| ff_ll | -5.50, clamped | 0 | 232 | -0.160 | +0.76 | 1.132 |
| ff_hh | -0.15 | 0 | 113 | -0.044 | -0.55 | 0.855 |
| ss_ll | -8.44, clamped | 0 | 231 | -0.155 | -0.63 | 1.151 |
| sf_hl | -3.49, clamped | 0 | 168 | +0.144 | +0.25 | 0.787 |
| fs_lh | -4.95, clamped | 0 | 156 | +0.197 | -1.22 | 1.202 |

- The 40 mismatch samples at tt trim to -0.28 % to +0.27 %, on CTRIM 155 to 161. One sample (15) finds TC code 1, from an exact code of 0.78, and the other 39 find 0. Their untrimmed spread is 0.78 % (sigma/mean).
- A trim run took about 65 s and a drift run about 2 minutes on this machine, against 13 s and 88 s before the calibration. The calibration's three starts from power-up and its two TC code changes take about three quarters of it, in a run of the deck with ngspice's timing printed.

After the calibration the drift bench reads, in % against 27 C and 1.8 V:

| Corner | -40 C | 0 C | 55 C | 85 C | 1.62 V | 1.98 V | analysis_gap |
|---|---|---|---|---|---|---|---|
| tt | +0.088 | +0.053 | -0.053 | -0.132 | -0.088 | +0.080 | 0.370 |
| ss_hh | +0.196 | +0.103 | -0.099 | -0.259 | -0.100 | +0.085 | 0.334 |
| ff_ll | -0.064 | -0.013 | +0.002 | +0.025 | -0.084 | +0.073 | 0.666 |
| ff_hh | +0.021 | +0.028 | -0.028 | -0.070 | -0.089 | +0.082 | 0.335 |
| ss_ll | +0.104 | +0.056 | -0.068 | -0.154 | -0.093 | +0.081 | 0.486 |
| sf_hl | -0.068 | -0.011 | -0.002 | -0.053 | -0.090 | +0.088 | 0.467 |
| fs_lh | +0.173 | +0.087 | -0.067 | -0.088 | -0.088 | +0.073 | 0.766 |

## Exhaustive sweep

`make trim-long` in the same CI run read every CTRIM code at tt with TCTRIM 0. The best code is 159 at 32,739.65 Hz (-0.087 %), where the calibration lands, so the distance is 0 codes. Its neighbours read 32,925.06 Hz (158, +0.48 %) and 32,555.26 Hz (160, -0.65 %). The sweep took about 9 minutes on one core.

## Second calibration pair

`make pairs` in the CI run of commit d5376fb, in the card view. Drift in % against 27 C and 1.8 V.

| Corner | Calibrated at | TCTRIM | -40 C | 0 C | 55 C | 85 C |
|---|---|---|---|---|---|---|
| tt | -40 and 85 C | 55 | -0.647 | -0.116 | -0.105 | -0.447 |
| tt | 27 and 85 C | 52 | -1.414 | -0.423 | +0.206 | +0.184 |
| ss_hh | -40 and 85 C | 56 | -0.510 | -0.047 | -0.137 | -0.550 |
| ss_hh | 27 and 85 C | 54 | -1.068 | -0.270 | +0.088 | -0.095 |

The pair on one side of 27 C tilts the code by 2 to 3 codes and doubles the drift at -40 C, as finding 2 says, though it stays inside the 1.5 % row here. The same run's card-view formula_err_pct lies between -1.96 and +0.68 % at the seven corners (make formula-card).
