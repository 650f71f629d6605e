# Benchmarks

Written by benches/benchmark.sh on this machine with 8 cores, at commit 3cc3aec.

Every time is given in seconds and in reference loads. A reference load, t_ref, is the median wall time of five runs of `ngspice -b benches/reference.sp` on the idle core that times the benches. The deck loads the kit's library at tt and solves one operating point of one nfet_01v8. In this run t_ref is 2.82 s, from 2.44, 2.44, 2.82, 3.00, 4.08 s.

## Extraction

One run of `signoff extract signoff/prims.toml CELL` on one core for each array.

| Cell | MIM units | Parasitics | Cores | Wall time, s | t_ref |
|---|---|---|---|---|---|
| gt_cap_b7_base16_u4 | 195 | c | 1 | 1.8 | 0.6 |
| gt_cap_b7_base68_u315 | 287 | c | 1 | 1.6 | 0.6 |
| gt_cap_b8_base10_u27 | 385 | c | 1 | 1.7 | 0.6 |

## Oscillator benches

Three runs of `signoff sim signoff/rosc.toml BENCH --corner tt --schematic --samples 0 -j 1` for each bench, held to one core while nothing else runs, and their median.

| Bench | Wall times, s | Median, s | t_ref | Limit, t_ref | |
|---|---|---|---|---|---|
| trim | 11.2, 11.7, 12.1 | 11.7 | 4.1 | 5.5 | within |
| drift | 17.8, 18.0, 18.6 | 18.0 | 6.4 | 10 | within |
| startup | 6.0, 5.6, 6.2 | 6.0 | 2.1 | 3 | within |

The profiles below come from the logs of the last trim and drift runs. Each reading prints its simulated time and ngspice's totals of analysis time, timepoints and rejected timepoints. A fresh start solves its operating point and reads from its first edge of CLK, and a CTRIM reading runs from the code change to the end of its period. Shares are of the run's wall time. The time outside the analyses holds the start state's power-up, the model loads, the formula comparison and signoff's own work.

Trim run:

| Phase | Readings | Periods | Analysis time, s | Share, % | Timepoints a period | Rejected a period |
|---|---|---|---|---|---|---|
| start for a TC reading | 4 | 9.0 | 5.5 | 45 | 696 | 214 |
| start at the trim temperature | 1 | 2.5 | 1.6 | 14 | 699 | 215 |
| CTRIM reading | 3 | 4.5 | 2.7 | 22 | 780 | 225 |
| outside the analyses | | | 2.3 | 19 | | |

Drift run:

| Phase | Readings | Periods | Analysis time, s | Share, % | Timepoints a period | Rejected a period |
|---|---|---|---|---|---|---|
| start for a TC reading | 4 | 9.0 | 5.0 | 27 | 696 | 214 |
| start at the trim temperature | 1 | 2.5 | 1.4 | 8 | 699 | 215 |
| CTRIM reading | 3 | 4.5 | 3.1 | 17 | 780 | 225 |
| drift point | 6 | 12.0 | 7.2 | 39 | 685 | 208 |
| outside the analyses | | | 1.9 | 10 | | |

## CI

Each stage of make check, measured alone as CPU time of the stage and its child processes.

| Stage | CPU minutes | t_ref |
|---|---|---|
| building all cells, geometry check, own tests, analysis check | 1.8 | 38.3 |
| primitive sign-off | 1.4 | 29.8 |
| oscillator sign-off on the schematic, 47 trim, 7 drift and 7 startup runs | 12.8 | 272.3 |
| card-view reruns of the strings and of the 7 drift runs | 2.6 | 55.3 |
| exhaustive CTRIM sweep at tt | 4.8 | 102.1 |
| 14 samples of the draw with seed 60611 and sample 38 of the draw with seed 81437 | 3.3 | 70.2 |
| long start-up form at sf_hl and ff_ll | 7.4 | 157.4 |
| readings against the reference at tt, ss_ll and ff_hh | 1.6 | 34.0 |
| analysis gap and card-view formula | 0.0 | 0.0 |
| total | 35.7 | 759.6 |

A clean clone of 3cc3aec ran .ci/run held to cores 0 and 1 with taskset, with an empty HOME and CI=true, in 1055 s (17 min 35 s), which is 374.1 t_ref, within the limit of 450 t_ref, and exited 0.

The projection for the laid-out block takes the oscillator's sign-off and own checks four thirds as long, and adds the layout's DRC, LVS, extraction and LEF (6 CPU minutes in the plan), the jitter bench (5), the card-view check of the converter fault at tt and the fault line, which counts as 9 minutes of wall time on one core (finding 24).

| Projection | CPU minutes | t_ref |
|---|---|---|
| building, own tests and primitive sign-off as today | 3.2 | 68.1 |
| oscillator layout checks | 6 | 127.7 |
| oscillator benches and own checks on the extracted block | 43.3 | 921.3 |
| jitter bench, 7 corners | 5 | 106.4 |
| card-view check of the converter fault, one drift run at tt | 0.4 | 8.5 |
| total besides the fault line | 57.9 | 1231.9 |

With the fault line's 9 minutes of wall time on one core, the laid-out block's CI comes to about 38 minutes of wall time on two cores, 808.5 t_ref, against 800 t_ref.
