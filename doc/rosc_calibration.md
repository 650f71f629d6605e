# gt_rosc calibration

This note describes how we trim gt_rosc as a tester would, how the trim and drift benches run that calibration, and how we check it. The calibration is ngspice control code, `benches/rosc_calibration.ctl`. `benches/rosc_bench.tcl` puts it into a deck of the block, runs ngspice once and reads the log.

## Procedure

The calibration reads the frequency of the running block, one period at a time, and sets the codes between readings.

1. At -40 C it starts the block with TCTRIM 16 and CTRIM 128 and reads a settled period, then starts it again with TCTRIM 48 and reads again.
2. It does the same at 85 C.
3. It takes the log ratio of the two temperatures' frequencies at each TC code, and the code at which that ratio is zero, rounded. A code below 0 or above 63 is clamped, and the log says so. A run always ends with a measured frequency.
4. At 27 C and 1.8 V it starts the block again with that TC code and CTRIM 128, and searches CTRIM from the highest bit down. A bit stays set while the frequency is still above 32.768 kHz, since more capacitance slows the block.
5. When the search ends at code 0 without having read it, it reads code 0.
6. Of every code that it read it takes the one closest to 32.768 kHz, sets it and reads once more. That last reading is the trimmed part.

The TC codes 16 and 48 come from `blocks/gt_rosc/parameters.tcl`, where the hand analysis writes the codes that its own calibration uses. The trim bench prints `tctrim_code`, `ctrim_code` and `calibration_runs`, the number of readings. A calibration that clamps nothing takes 13 readings, and 14 when it reads code 0.

## Starts

The startup bench proves that the block starts from a supply ramp, so the calibration does not ramp the supply itself. It starts the running block from an operating point instead.

- Before the calibration the bench runs a short power-up of the block at the low calibration temperature, from 0 V with every node at zero and no operating point solved, on the coarse solver (reltol 1e-3) for 60 us. Its last node voltages become node sets of the calibration deck.
- Each change of temperature, supply or TC code starts a new transient at the point's supply. Its operating point holds INT1, INT2 and Q at 0 V by initial conditions and starts Newton from the node sets. The bias then sits at its DC value, CLK is low and ramp 2 rises from 0 V, so the first rising edge of CLK comes after half a period.
- From a zero guess the operating point at -40 C needs gmin stepping in every sample. In the draw with seed 60611 a res_xhigh_po body overflowed during it in one sample, and the old TC code change, an alter of a running transient, overflowed the same way in sample 14 and voided it. From the node sets no operating point of the 48 samples of that draw needs gmin stepping.
- Only CTRIM steps run on from the state that the reading before left.

## Readings

- A period runs from the first edge of CLK after the change to the next edge of the same sense. The run stops just after each edge, which a stop on the level of CLK finds, so no time is simulated past the edge that ends a reading.
- A fresh start reads periods until one agrees within 1e-4 with the period that started an edge before it. This holds the TC code to about a quarter of a code in the ngspice view and a twentieth in the card view.
- A CTRIM step changes the code 0.2 us after the edge at which the last reading stopped, once the ramp that tripped there has been reset. The ramp that runs takes the charge of the switches that turn off and ends at the first edge after the change, so the period starts there. A reading of a CTRIM step therefore takes one and a half periods, and it takes the first period, since a CTRIM change leaves the bias alone.
- A reading at the code that already runs, as the trimmed part usually is, starts at the last edge and takes one period.

Every loop is bounded by a count.

| Bound | Value | On reaching it |
|---|---|---|
| periods in a settled reading | 8 | the run stops with an error |
| guard stops of a run that shows no edge, each half a period | 40 | the run stops with an error |
| readings in one calibration | 16, more with points and the sweep | the run stops with an error |
| transient length | 40 ms | a run that reaches it shows no edge and stops |

ngspice then exits 1, and the bench stops and names the reading. Every measure runs after its edge has passed, so the bench also stops on any error line in the log.

## Benches

- The trim bench runs the calibration and prints the trimmed part's `freq_err_pct`, `idd_ua` and `duty_pct`. Its `freq_untrimmed_khz` is the first reading of the CTRIM search, at CTRIM 128 and the calibrated TC code.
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
- An operating point that needed gmin stepping leaves ngspice's "Too many iterations without convergence" to be printed at the next stop. With the node sets no start needs it.

## Tests

tests/calibration.test runs the control code, through the bench's own deck writers, on a behavioural block, `tests/cases/calibration/stepped.spice`. Its CLK runs at a frequency from a table of CTRIM codes, with a TC that a TCTRIM code moves and an optional bow, and switches within about a hundredth of a period.

| Case | Table | Result |
|---|---|---|
| between two codes | f(100) 0.08 % high, f(101) 0.32 % low, and the reverse | 100, and 101 |
| past the top | every code 0.1 % fast or more | 255 |
| past the bottom | every code 0.1 % slow or more | 0, after reading code 0 |
| non-monotonic step | a step of 2 LSB back up at code 96 | 97, the best code |
| non-monotonic dip | codes 40 to 47 dip to the target far from the crossing | 100, the crossing, since the search never reads the dip |
| no CLK | CLK stops at code 112 | error naming 27 C, TCTRIM 20, CTRIM 112 |
| no settling | the frequency drifts by 1 % every 37 us | error after 8 periods |
| TC code | zero TC at 20 with either sign of the step, at -0.4 and -0.6, at 63.4 and 63.6 | 20, 0, 0 clamped, 63, 63 clamped |
| bow of -2.37e-6 /K² | calibration at -40 and 85 C against 27 and 85 C | 27 against 23, the hand calculation of finding 2 |

Further cases check that only the four TC readings and the trim start afresh, the points after the trim at their own supply and temperature, the sweep, the bit decoders, the initial conditions and node sets of the deck, the reader of the start state on a whole, cut, garbled or missing raw file, and a garbled, cut or short log. A failed measure of an edge stops the reader like any other error.

## Results

From `signoff run signoff/rosc.toml` in a run of `make check` of this change on a machine with 8 cores, on the schematic in signoff's ngspice view. Every corner clamps its TC code at 0 or rounds to it, as the hand analysis predicts for the ngspice view, and every calibration takes 13 readings. The codes are those of the calibration before the fresh starts (the CI run of commit 53ec770), and each frequency lies within 0.01 % of that run's.

| Corner | TC code, exact | TCTRIM | CTRIM | freq_err_pct | formula_err_pct | idd_ua |
|---|---|---|---|---|---|---|
| tt | -5.11, clamped | 0 | 159 | -0.084 | -0.76 | 0.959 |
| ss_hh | -4.17, clamped | 0 | 112 | +0.176 | -2.09 | 0.844 |
| ff_ll | -5.55, clamped | 0 | 232 | -0.164 | +0.76 | 1.132 |
| ff_hh | -0.18 | 0 | 113 | -0.042 | -0.55 | 0.852 |
| ss_ll | -8.48, clamped | 0 | 231 | -0.154 | -0.63 | 1.151 |
| sf_hl | -3.58, clamped | 0 | 168 | +0.144 | +0.25 | 0.782 |
| fs_lh | -4.96, clamped | 0 | 156 | +0.205 | -1.22 | 1.201 |

- The 40 mismatch samples at tt trim to -0.28 % to +0.27 %, on CTRIM 155 to 161. One sample finds TC code 1 and the other 39 find 0. Their untrimmed spread is 0.78 % (sigma/mean).
- The draw with seed 60611 (`signoff sim signoff/rosc.toml trim --corner tt --schematic --samples 48 --seed 60611`) trims all 48 samples within -0.28 % to +0.27 %. Sample 14, which the calibration before the fresh starts voided, finds TCTRIM 0 and CTRIM 156 and reads freq_err_pct +0.181 %, idd_ua 0.944, duty_pct 49.81 and formula_err_pct -2.24 %. `make cold-start` runs the first 14 samples of that draw.

After the calibration the drift bench reads, in % against 27 C and 1.8 V:

| Corner | 1.62 V | 1.98 V | -40 C | 0 C | 55 C | 85 C | analysis_gap |
|---|---|---|---|---|---|---|---|
| tt | -0.079 | +0.088 | +0.085 | +0.052 | -0.053 | -0.131 | 0.373 |
| ss_hh | -0.087 | +0.098 | +0.190 | +0.099 | -0.101 | -0.265 | 0.325 |
| ff_ll | -0.077 | +0.080 | +0.019 | -0.009 | +0.009 | +0.031 | 0.687 |
| ff_hh | -0.078 | +0.094 | +0.022 | +0.030 | -0.028 | -0.071 | 0.331 |
| ss_ll | -0.092 | +0.082 | +0.103 | +0.056 | -0.066 | -0.152 | 0.490 |
| sf_hl | -0.085 | +0.097 | -0.065 | -0.006 | +0.000 | -0.050 | 0.456 |
| fs_lh | -0.083 | +0.078 | +0.166 | +0.081 | -0.072 | -0.093 | 0.750 |

- The supply points now start afresh at their own supply, where they stepped the running part before, and read up to 0.009 % away from the earlier figures.
- At ff_ll and -40 C the block has two periodic states 0.08 % apart. From the operating point it runs at 32,720.6 Hz and from a supply ramp at 32,694.6 Hz (TCTRIM 0, CTRIM 232, both steady over more than 15 periods). The switched-off groups' bottom plates hold their charge at -40 C, so each start keeps the level that it gave them. The drift at -40 C reads +0.019 % where the earlier form read -0.064 %. At tt the two starts agree within 3e-5 at -40 C.

## Readings against the reference

`make accuracy` in the same run compares readings of the calibration with a plain transient of the same codes from a supply ramp (the trim bench's form 2):

| Corner | 85 C, TCTRIM 16, CTRIM 128 | trimmed part at 27 C |
|---|---|---|
| tt | +0.0025 % | -0.0034 % |
| ss_ll | +0.0060 % | -0.0007 % |
| ff_hh | -0.0020 % | -0.0030 % |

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

The calibration before the fresh starts, the trim deck of commit 8cf17a5 at tt run once on one idle core of this machine with a time stamp after each reading, took 51.3 s. Its three starts from power-up took 56 % of it, with 20,215 timepoints, its two TC code changes 19 % with 6,988, its seven CTRIM readings after the first 20 % with 8,084, and the final reading 2 % with 1,067. Of all its timepoints 30 % more were rejected. doc/benchmarks.md gives the profile of the calibration as it is now, from benches/benchmark.sh.
