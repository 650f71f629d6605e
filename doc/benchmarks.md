# Benchmarks

Written by benches/benchmark.sh on this machine with 8 cores, at commit 4d58bf3.

Every time is given in seconds and in reference loads. A reference load, t_ref, is the median wall time of five runs of `ngspice -b benches/reference.sp` on the idle core that times the benches. The deck loads the kit's library at tt and solves one operating point of one nfet_01v8. In this run t_ref is 4.54 s, from 4.54, 4.26, 4.66, 4.93, 4.54 s.

## Extraction

One run of `signoff extract signoff/prims.toml CELL` on one core for each array.

| Cell | MIM units | Parasitics | Cores | Wall time, s | t_ref |
|---|---|---|---|---|---|
| gt_cap_b7_base16_u4 | 195 | c | 1 | 2.0 | 0.4 |
| gt_cap_b7_base68_u315 | 287 | c | 1 | 1.8 | 0.4 |
| gt_cap_b8_base10_u27 | 385 | c | 1 | 2.0 | 0.4 |

## Oscillator benches

Three runs of `signoff sim signoff/rosc.toml BENCH --corner tt --schematic --samples 0 -j 1` for each bench, held to one core while nothing else runs, and their median.

| Bench | Wall times, s | Median, s | t_ref | Limit, t_ref | |
|---|---|---|---|---|---|
| trim | 18.6, 19.5, 18.0 | 18.6 | 4.1 | 5.5 | within |
| drift | 29.1, 28.6, 25.4 | 28.6 | 6.3 | 10 | within |
| startup | 8.0, 8.6, 9.1 | 8.6 | 1.9 | 3 | within |

The profiles below come from the logs of the last trim and drift runs. Each reading prints its simulated time and ngspice's totals of analysis time, timepoints and rejected timepoints. A fresh start solves its operating point and reads from its first edge of CLK, and a CTRIM reading runs from the code change to the end of its period. Shares are of the run's wall time. The time outside the analyses holds the start state's power-up, the model loads, the formula comparison and signoff's own work.

Trim run:

| Phase | Readings | Periods | Analysis time, s | Share, % | Timepoints a period | Rejected a period |
|---|---|---|---|---|---|---|
| start for a TC reading | 4 | 9.0 | 9.1 | 50 | 690 | 219 |
| start at the trim temperature | 1 | 2.5 | 2.1 | 12 | 689 | 218 |
| CTRIM reading | 3 | 4.5 | 3.9 | 22 | 760 | 223 |
| outside the analyses | | | 2.9 | 16 | | |

Drift run:

| Phase | Readings | Periods | Analysis time, s | Share, % | Timepoints a period | Rejected a period |
|---|---|---|---|---|---|---|
| start for a TC reading | 4 | 9.0 | 7.3 | 29 | 690 | 219 |
| start at the trim temperature | 1 | 2.5 | 1.9 | 8 | 689 | 218 |
| CTRIM reading | 3 | 4.5 | 3.9 | 15 | 760 | 223 |
| drift point | 6 | 12.0 | 9.6 | 38 | 684 | 214 |
| outside the analyses | | | 2.6 | 10 | | |

## CI

Each stage of make check, measured alone as CPU time of the stage and its child processes.

| Stage | CPU minutes | t_ref |
|---|---|---|
| building all cells, geometry check, own tests, analysis check | 2.7 | 35.7 |
| primitive sign-off | 3.6 | 47.6 |
| oscillator sign-off on the schematic, 47 trim, 7 drift and 7 startup runs | 19.2 | 253.7 |
| card-view reruns of the strings and of the 7 drift runs | 3.3 | 43.6 |
| exhaustive CTRIM sweep at tt | 6.1 | 80.6 |
| 14 samples of the draw with seed 60611 and sample 38 of the draw with seed 81437 | 4.4 | 58.1 |
| long start-up form at sf_hl and ff_ll | 11.1 | 146.7 |
| readings against the reference at tt, ss_ll and ff_hh | 2.2 | 29.1 |
| analysis gap and card-view formula | 0.0 | 0.0 |
| total | 52.6 | 695.2 |

A clean clone of 4d58bf3 ran .ci/run held to cores 0 and 1 with taskset, with an empty HOME and CI=true, in 1469 s (24 min 29 s), which is 323.6 t_ref, within the limit of 450 t_ref, and exited 0.

The projection for the laid-out block takes the oscillator's sign-off and own checks four thirds as long, and adds the layout's DRC, LVS, extraction and LEF (6 CPU minutes in the plan), the jitter bench (5), the card-view check of the converter fault at tt and the fault line, which counts as 9 minutes of wall time on one core (finding 24).

| Projection | CPU minutes | t_ref |
|---|---|---|
| building, own tests and primitive sign-off as today | 6.3 | 83.3 |
| oscillator layout checks | 6 | 79.3 |
| oscillator benches and own checks on the extracted block | 61.7 | 815.4 |
| jitter bench, 7 corners | 5 | 66.1 |
| card-view check of the converter fault, one drift run at tt | 0.6 | 7.9 |
| total besides the fault line | 79.6 | 1052.0 |

With the fault line's 9 minutes of wall time on one core, the laid-out block's CI comes to about 49 minutes of wall time on two cores, 647.6 t_ref, against 800 t_ref.
