# Benchmarks

Written by benches/benchmark_extraction.sh, which times one run of `signoff extract signoff/prims.toml CELL` for each cell below.

| Cell | MIM units | Parasitics | Cores | Wall time, s |
|---|---|---|---|---|
| gt_cap_b7_base16_u4 | 195 | c | 8 | 1.5 |
| gt_cap_b7_base68_u315 | 287 | c | 8 | 1.5 |
| gt_cap_b8_base10_u25 | 385 | c | 8 | 1.5 |
