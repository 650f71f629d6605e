# Benchmarks

Written by benches/benchmark.sh on this machine with 8 cores, at commit d1116a9.

## Extraction

One run of `signoff extract signoff/prims.toml CELL` on one core for each array.

| Cell | MIM units | Parasitics | Cores | Wall time, s |
|---|---|---|---|---|
| gt_cap_b7_base16_u4 | 195 | c | 1 | 2.0 |
| gt_cap_b7_base68_u315 | 287 | c | 1 | 1.6 |
| gt_cap_b8_base10_u27 | 385 | c | 1 | 1.7 |

## Oscillator benches

One run of `signoff sim signoff/rosc.toml BENCH --corner tt --schematic --samples 0 -j 1` for each bench, held to one core while nothing else runs. The limits leave a quarter for the extracted block within the plan's 30, 60 and 20 s.

| Bench | Wall time, s | Limit, s | |
|---|---|---|---|
| trim | 24.9 | 24 | over |
| drift | 34.1 | 48 | within |
| startup | 10.8 | 16 | within |

The profiles below come from the logs of the same trim and drift runs. Each reading prints its simulated time and ngspice's totals of analysis time, timepoints and rejected timepoints. A fresh start solves its operating point and reads from its first edge of CLK, and a CTRIM reading runs from the code change to the end of its period. Shares are of the run's wall time. The time outside the analyses holds the start state's power-up, the model loads, the formula comparison and signoff's own work.

Trim run:

| Phase | Readings | Periods | Analysis time, s | Share, % | Timepoints a period | Rejected a period |
|---|---|---|---|---|---|---|
| start for a TC reading | 4 | 9.0 | 8.6 | 35 | 696 | 214 |
| start at the trim temperature | 1 | 2.5 | 2.3 | 9 | 703 | 218 |
| CTRIM reading | 7 | 10.5 | 10.2 | 41 | 778 | 221 |
| trimmed part | 1 | 1.0 | 0.8 | 3 | 739 | 213 |
| outside the analyses | | | 3.0 | 12 | | |

Drift run:

| Phase | Readings | Periods | Analysis time, s | Share, % | Timepoints a period | Rejected a period |
|---|---|---|---|---|---|---|
| start for a TC reading | 4 | 9.0 | 7.2 | 21 | 696 | 214 |
| start at the trim temperature | 1 | 2.5 | 2.0 | 6 | 703 | 218 |
| CTRIM reading | 7 | 10.5 | 9.8 | 29 | 778 | 221 |
| trimmed part | 1 | 1.0 | 0.9 | 3 | 739 | 213 |
| drift point | 6 | 12.0 | 11.5 | 34 | 683 | 207 |
| outside the analyses | | | 2.7 | 8 | | |

## CI

Each stage of make check, measured alone as CPU time of the stage and its child processes.

| Stage | CPU minutes |
|---|---|
| building all cells, geometry check, own tests, analysis check | 2.0 |
| primitive sign-off | 1.9 |
| oscillator sign-off on the schematic, 47 trim, 7 drift and 7 startup runs | 26.7 |
| card-view reruns of the strings and of the 7 drift runs | 4.8 |
| exhaustive CTRIM sweep at tt | 6.9 |
| 14 samples of the draw with seed 60611 | 5.9 |
| long start-up form at sf_hl and ff_ll | 10.9 |
| readings against the reference at tt, ss_ll and ff_hh | 2.7 |
| analysis gap and card-view formula | 0.0 |
| total | 61.8 |

A clean clone of d1116a9 ran .ci/run held to cores 0 and 1 with taskset, with an empty HOME and CI=true, in 32 min 49 s and exited 0.

The projection for the laid-out block takes the oscillator's sign-off and own checks four thirds as long, and adds the layout's DRC, LVS, extraction and LEF (6 CPU minutes in the plan), the jitter bench (5), the card-view check of the converter fault at tt and the fault line, which counts as 9 minutes of wall time on one core (finding 24).

| Projection | CPU minutes |
|---|---|
| building, own tests and primitive sign-off as today | 3.9 |
| oscillator layout checks | 6 |
| oscillator benches and own checks on the extracted block | 77.2 |
| jitter bench, 7 corners | 5 |
| card-view check of the converter fault, one drift run at tt | 0.8 |
| total besides the fault line | 92.9 |

With the fault line's 9 minutes of wall time on one core, the laid-out block's CI comes to about 55 minutes of wall time on two cores, against 60.
