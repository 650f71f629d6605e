#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
cores=$(nproc)

# Wall time of a command, in seconds
elapsed() {
    local start end
    start=$(date +%s.%N)
    "$@" > /dev/null
    end=$(date +%s.%N)
    awk -v start="$start" -v end="$end" 'BEGIN { printf "%.1f", end - start }'
}

# EXTRACTION
cells=(gt_cap_b7_base16_u4 gt_cap_b7_base68_u315 gt_cap_b8_base10_u27)
make cells > /dev/null
extraction=""
for cell in "${cells[@]}"; do
    seconds=$(elapsed signoff extract signoff/prims.toml "$cell")
    units=$(grep -c cap_mim_m3_1 "build/extracted/$cell.spice")
    extraction+="| $cell | $units | c | $cores | $seconds |"$'\n'
done

# OSCILLATOR BENCHES
# One run each at tt on the schematic, one ngspice thread a run
declare -A budget=([trim]="30 a run" [drift]="90 a run" [startup]="34 a run, from 4 CPU minutes for 7 corners")
benches=""
for bench in trim drift startup; do
    seconds=$(elapsed signoff sim signoff/rosc.toml "$bench" --corner tt --schematic --samples 0)
    benches+="| $bench | schematic | $seconds | ${budget[$bench]} |"$'\n'
done

cat > doc/benchmarks.md <<TEXT
# Benchmarks

Written by benches/benchmark.sh on this machine with $cores cores. It times one run of \`signoff extract signoff/prims.toml CELL\` for each array below, and one run of each oscillator bench at tt with \`signoff sim signoff/rosc.toml BENCH --corner tt --schematic --samples 0\`.

| Cell | MIM units | Parasitics | Cores | Wall time, s |
|---|---|---|---|---|
${extraction%$'\n'}

| Bench | Netlist | Wall time, s | Plan's CI budget, s |
|---|---|---|---|
${benches%$'\n'}

The trim run is one calibration, three starts from power-up and ten readings that run on from the state before, then the formula comparison. The drift run adds four starts at the other temperatures and two supply steps.
TEXT
cat doc/benchmarks.md
