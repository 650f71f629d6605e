# Benchmarks

Written by benches/benchmark.sh on this machine with 8 cores, at commit 0582c1e.

## Extraction

One run of `signoff extract signoff/prims.toml CELL` on one core for each array.

| Cell | MIM units | Parasitics | Cores | Wall time, s |
|---|---|---|---|---|
| gt_cap_b7_base16_u4 | 195 | c | 1 | 1.8 |
| gt_cap_b7_base68_u315 | 287 | c | 1 | 1.8 |
| gt_cap_b8_base10_u27 | 385 | c | 1 | 1.6 |

## Oscillator benches

One run of `signoff sim signoff/rosc.toml BENCH --corner tt --schematic --samples 0 -j 1` for each bench, held to one core. The limits leave a quarter for the extracted block within the plan's 30, 60 and 20 s.

| Bench | Wall time, s | Limit, s | |
|---|---|---|---|
| trim | 29.7 | 24 | over |
| drift | 33.7 | 48 | within |
| startup | 11.8 | 16 | within |

The profiles below come from the logs of the same trim and drift runs. Each reading prints its simulated time and ngspice's totals of analysis time, timepoints and rejected timepoints. A fresh start solves its operating point and reads from its first edge of CLK, and a CTRIM reading runs from the code change to the end of its period. Shares are of the run's wall time. The time outside the analyses holds the start state's power-up, the model loads, the formula comparison and signoff's own work.

Trim run:

| Phase | Readings | Periods | Analysis time, s | Share, % | Timepoints a period | Rejected a period |
|---|---|---|---|---|---|---|
| start for a TC reading | 4 | 9.0 | 10.2 | 34 | 696 | 214 |
| start at the trim temperature | 1 | 2.5 | 2.5 | 9 | 703 | 218 |
| CTRIM reading | 7 | 10.5 | 13.3 | 45 | 778 | 221 |
| trimmed part | 1 | 1.0 | 1.1 | 4 | 739 | 213 |
| outside the analyses | | | 2.6 | 9 | | |

Drift run:

| Phase | Readings | Periods | Analysis time, s | Share, % | Timepoints a period | Rejected a period |
|---|---|---|---|---|---|---|
| start for a TC reading | 4 | 9.0 | 8.1 | 24 | 696 | 214 |
| start at the trim temperature | 1 | 2.5 | 1.9 | 6 | 703 | 218 |
| CTRIM reading | 7 | 10.5 | 10.2 | 30 | 778 | 221 |
| trimmed part | 1 | 1.0 | 1.1 | 3 | 739 | 213 |
| drift point | 6 | 12.0 | 9.8 | 29 | 683 | 207 |
| outside the analyses | | | 2.6 | 8 | | |

## CI

Each stage of make check, measured alone as CPU time of the stage and its child processes.

| Stage | CPU minutes |
|---|---|
| building all cells, geometry check, own tests, analysis check | 2.0 |
| primitive sign-off | 1.5 |
| oscillator sign-off on the schematic, 47 trim, 7 drift and 7 startup runs | 22.8 |
| card-view reruns of the strings and of the 7 drift runs | 4.4 |
| exhaustive CTRIM sweep at tt | 6.2 |
| 14 samples of the draw with seed 60611 | 5.7 |
| long start-up form at sf_hl and ff_ll | 10.1 |
| readings against the reference at tt, ss_ll and ff_hh | 2.5 |
| analysis gap and card-view formula | 0.0 |
| total | 55.2 |

A clean clone of 0582c1e ran .ci/run held to cores 0 and 1 with taskset, with an empty HOME and CI=true, in 30 min 9 s and exited 0.

The projection for the laid-out block takes the oscillator's sign-off and own checks four thirds as long, and adds the layout's DRC, LVS, extraction and LEF (6 CPU minutes in the plan), the jitter bench (5), the card-view check of the converter fault at tt and the fault line, which counts as 9 minutes of wall time on one core (finding 24).

| Projection | CPU minutes |
|---|---|
| building, own tests and primitive sign-off as today | 3.5 |
| oscillator layout checks | 6 |
| oscillator benches and own checks on the extracted block | 68.9 |
| jitter bench, 7 corners | 5 |
| card-view check of the converter fault, one drift run at tt | 0.7 |
| total besides the fault line | 84.1 |

With the fault line's 9 minutes of wall time on one core, the laid-out block's CI comes to about 51 minutes of wall time on two cores, against 60.
