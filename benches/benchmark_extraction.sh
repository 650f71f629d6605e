#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
cells=(gt_cap_b7_base16_u4 gt_cap_b7_base68_u315 gt_cap_b8_base10_u25)
make cells > /dev/null
cores=$(nproc)
rows=""
for cell in "${cells[@]}"; do
    start=$(date +%s.%N)
    signoff extract signoff/prims.toml "$cell" > /dev/null
    end=$(date +%s.%N)
    seconds=$(awk -v start="$start" -v end="$end" 'BEGIN { print end - start }')
    units=$(grep -c cap_mim_m3_1 "build/extracted/$cell.spice")
    rows+="| $cell | $units | c | $cores | $(printf %.1f "$seconds") |"$'\n'
done
cat > doc/benchmarks.md <<TEXT
# Benchmarks

Written by benches/benchmark_extraction.sh, which times one run of \`signoff extract signoff/prims.toml CELL\` for each cell below.

| Cell | MIM units | Parasitics | Cores | Wall time, s |
|---|---|---|---|---|
${rows%$'\n'}
TEXT
cat doc/benchmarks.md
