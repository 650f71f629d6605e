# Benchmarks

Written by benches/benchmark.sh on this machine with 8 cores. It times one run of `signoff extract signoff/prims.toml CELL` for each array below, and one run of each oscillator bench at tt with `signoff sim signoff/rosc.toml BENCH --corner tt --schematic --samples 0`.

| Cell | MIM units | Parasitics | Cores | Wall time, s |
|---|---|---|---|---|
| gt_cap_b7_base16_u4 | 195 | c | 8 | 2.2 |
| gt_cap_b7_base68_u315 | 287 | c | 8 | 2.1 |
| gt_cap_b8_base0_u26 | 371 | c | 8 | 2.5 |

| Bench | Netlist | Wall time, s | Plan's CI budget, s |
|---|---|---|---|
| trim | schematic | 12.9 | 30 a run |
| drift | schematic | 88.2 | 90 a run |
| startup | schematic | 21.0 | 34 a run, from 4 CPU minutes for 7 corners |

The drift run holds seven transients, five temperatures and two supplies.
