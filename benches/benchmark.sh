#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
cores=$(nproc)
if [ "$cores" -lt 2 ]; then
    echo "benchmark: needs two cores or more"
    exit 1
fi

# The single-core runs take the last core of an idle machine. With --ci a clean clone then runs .ci/run on
# cores 0 and 1 with the rest idle, so that the stages of make check, measured on every core after it, do not
# slow it.
with_ci=0
if [ "${1:-}" = "--ci" ]; then
    with_ci=1
elif [ $# -gt 0 ]; then
    echo "usage: benches/benchmark.sh [--ci]"
    exit 2
fi
single=$((cores - 1))
others="0-$((cores - 1))"

# Wall time of a command, in seconds
elapsed() {
    local start end
    start=$(date +%s.%N)
    "$@" > /dev/null
    end=$(date +%s.%N)
    awk -v start="$start" -v end="$end" 'BEGIN { printf "%.1f", end - start }'
}

# CPU minutes of a command and the processes that it waited for
cpu_minutes() {
    local report
    report=$(mktemp)
    /usr/bin/time -f "%U %S" -o "$report" "$@" > /dev/null
    awk '{ printf "%.1f", ($1 + $2) / 60 }' "$report"
    rm -f "$report"
}

# Seconds or minutes in reference loads
in_loads() {
    awk -v value="$1" -v scale="$2" -v load="$t_ref" 'BEGIN { printf "%.1f", value * scale / load }'
}

# REFERENCE LOAD
# The median of five runs of the committed reference deck on the core that times the benches, with no start-up
# file of a user. A run that solves no operating point is no load.
mkdir -p build/benchmark
sed "s|@PDK_ROOT@|$PDK_ROOT|" benches/reference.sp > build/benchmark/reference.sp
reference_runs=()
for run in 1 2 3 4 5; do
    start=$(date +%s.%N)
    output=$(cd build/benchmark && taskset -c "$single" env -u SPICE_USERINIT_DIR HOME="$PWD" ngspice -b reference.sp 2>&1)
    end=$(date +%s.%N)
    if ! grep -q '^i(vdrain) = ' <<< "$output"; then
        echo "benchmark: the reference deck solved no operating point"
        exit 1
    fi
    reference_runs+=("$(awk -v start="$start" -v end="$end" 'BEGIN { printf "%.2f", end - start }')")
done
t_ref=$(printf '%s\n' "${reference_runs[@]}" | sort -n | sed -n 3p)

# EXTRACTION
cells=(gt_cap_b7_base16_u4 gt_cap_b7_base68_u315 gt_cap_b8_base10_u27)
make cells > /dev/null
extraction=""
for cell in "${cells[@]}"; do
    seconds=$(elapsed taskset -c "$single" signoff extract signoff/prims.toml "$cell")
    units=$(grep -c cap_mim_m3_1 "build/extracted/$cell.spice")
    extraction+="| $cell | $units | c | 1 | $seconds | $(in_loads "$seconds" 1) |"$'\n'
done

# OSCILLATOR BENCHES
# Three runs each at tt on the schematic on one core, one ngspice thread a run, the median against its limit in
# reference loads. The machine's speed wanders by a tenth or more from run to run, so one run is no figure.
declare -A limit=([trim]=5.5 [drift]=10 [startup]=3)
declare -A seconds
declare -A last
benches=""
for bench in trim drift startup; do
    runs=()
    for run in 1 2 3; do
        runs+=("$(elapsed taskset -c "$single" signoff sim signoff/rosc.toml "$bench" --corner tt --schematic --samples 0 -j 1)")
    done
    last[$bench]=${runs[2]}
    seconds[$bench]=$(printf '%s\n' "${runs[@]}" | sort -n | sed -n 2p)
    bench_loads=$(in_loads "${seconds[$bench]}" 1)
    verdict=$(awk -v s="$bench_loads" -v l="${limit[$bench]}" 'BEGIN { print (s <= l ? "within" : "over") }')
    benches+="| $bench | $(printf '%s, ' "${runs[@]}" | sed 's/, $//') | ${seconds[$bench]} | $bench_loads | ${limit[$bench]} | $verdict |"$'\n'
done
trim_profile=$(tclsh benches/profile.tcl build/signoff/rosc.sim.trim/spec/trim/tt/trim.log "${last[trim]}")
drift_profile=$(tclsh benches/profile.tcl build/signoff/rosc.sim.drift/spec/drift/tt/drift.log "${last[drift]}")

# TWO-CORE CI
# A clean clone of HEAD with the shared folder beside it, as CI sees the project
if [ "$with_ci" -eq 1 ]; then
    clone=$(mktemp -d)
    git clone -q . "$clone/main"
    rsync -a ../shared/ "$clone/shared/"
    (
        cd "$clone/main"
        start=$(date +%s)
        status=0
        env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" CI=true taskset -c 0-1 bash .ci/run > "$clone/ci.log" 2>&1 || status=$?
        echo "$status $(( $(date +%s) - start ))" > "$clone/ci.result"
    )
fi

# CI STAGES
# Each stage as make check runs it
stage() {
    cpu_minutes taskset -c "$others" "$@"
}
make clean > /dev/null
build=$(stage make cells geometry test analysis-check)
prims=$(stage signoff run signoff/prims.toml)
rosc=$(stage signoff run signoff/rosc.toml)
cardview=$(stage make cardview)
# The gap and formula checks read the card-view reruns that the stage before left
declare -A own
for check in trim-long cold-start startup-long accuracy gap formula-card; do
    own[$check]=$(stage make -o cardview "$check")
done
own_total=$(awk -v c="$cardview" -v a="${own[trim-long]}" -v b="${own[cold-start]}" -v d="${own[startup-long]}" \
    -v e="${own[accuracy]}" -v f="${own[gap]}" -v g="${own[formula-card]}" 'BEGIN { printf "%.1f", c + a + b + d + e + f + g }')
today=$(awk -v a="$build" -v b="$prims" -v c="$rosc" -v d="$own_total" 'BEGIN { printf "%.1f", a + b + c + d }')

# PROJECTION
# The extracted block runs each oscillator bench four thirds as long as the schematic. The plan gives the
# layout's checks, the faults and the jitter bench. The fault line is wall time on one core, since signoff
# runs the faults last and shares the cores among them.
extracted=$(awk -v r="$rosc" -v c="$cardview" -v o="$own_total" 'BEGIN { printf "%.1f", (r + o) * 4 / 3 }')
fault_card=$(awk -v d="${seconds[drift]}" 'BEGIN { printf "%.1f", d * 4 / 3 / 60 }')
projected=$(awk -v a="$build" -v b="$prims" -v e="$extracted" -v f="$fault_card" 'BEGIN { printf "%.1f", a + b + 6 + e + 5 + f }')
projected_wall=$(awk -v p="$projected" 'BEGIN { printf "%.0f", p / 2 + 9 }')

ci_line="The two-core run of .ci/run was not made, since benches/benchmark.sh ran without --ci."
if [ "$with_ci" -eq 1 ]; then
    read -r ci_status ci_seconds < "$clone/ci.result"
    ci_verdict=$(awk -v s="$(in_loads "$ci_seconds" 1)" 'BEGIN { print (s <= 450 ? "within" : "over") }')
    ci_line="A clean clone of $(git rev-parse --short HEAD) ran .ci/run held to cores 0 and 1 with taskset, with an empty HOME and CI=true, in $ci_seconds s ($((ci_seconds / 60)) min $((ci_seconds % 60)) s), which is $(in_loads "$ci_seconds" 1) t_ref, $ci_verdict the limit of 450 t_ref, and exited $ci_status."
    rm -rf "$clone"
fi

cat > doc/benchmarks.md <<TEXT
# Benchmarks

Written by benches/benchmark.sh on this machine with $cores cores, at commit $(git rev-parse --short HEAD).

Every time is given in seconds and in reference loads. A reference load, t_ref, is the median wall time of five runs of \`ngspice -b benches/reference.sp\` on the idle core that times the benches. The deck loads the kit's library at tt and solves one operating point of one nfet_01v8. In this run t_ref is $t_ref s, from $(printf '%s, ' "${reference_runs[@]}" | sed 's/, $//') s.

## Extraction

One run of \`signoff extract signoff/prims.toml CELL\` on one core for each array.

| Cell | MIM units | Parasitics | Cores | Wall time, s | t_ref |
|---|---|---|---|---|---|
${extraction%$'\n'}

## Oscillator benches

Three runs of \`signoff sim signoff/rosc.toml BENCH --corner tt --schematic --samples 0 -j 1\` for each bench, held to one core while nothing else runs, and their median.

| Bench | Wall times, s | Median, s | t_ref | Limit, t_ref | |
|---|---|---|---|---|---|
${benches%$'\n'}

The profiles below come from the logs of the last trim and drift runs. Each reading prints its simulated time and ngspice's totals of analysis time, timepoints and rejected timepoints. A fresh start solves its operating point and reads from its first edge of CLK, and a CTRIM reading runs from the code change to the end of its period. Shares are of the run's wall time. The time outside the analyses holds the start state's power-up, the model loads, the formula comparison and signoff's own work.

Trim run:

| Phase | Readings | Periods | Analysis time, s | Share, % | Timepoints a period | Rejected a period |
|---|---|---|---|---|---|---|
$trim_profile

Drift run:

| Phase | Readings | Periods | Analysis time, s | Share, % | Timepoints a period | Rejected a period |
|---|---|---|---|---|---|---|
$drift_profile

## CI

Each stage of make check, measured alone as CPU time of the stage and its child processes.

| Stage | CPU minutes | t_ref |
|---|---|---|
| building all cells, geometry check, own tests, analysis check | $build | $(in_loads "$build" 60) |
| primitive sign-off | $prims | $(in_loads "$prims" 60) |
| oscillator sign-off on the schematic, 47 trim, 7 drift and 7 startup runs | $rosc | $(in_loads "$rosc" 60) |
| card-view reruns of the strings and of the 7 drift runs | $cardview | $(in_loads "$cardview" 60) |
| exhaustive CTRIM sweep at tt | ${own[trim-long]} | $(in_loads "${own[trim-long]}" 60) |
| 14 samples of the draw with seed 60611 and sample 38 of the draw with seed 81437 | ${own[cold-start]} | $(in_loads "${own[cold-start]}" 60) |
| long start-up form at sf_hl and ff_ll | ${own[startup-long]} | $(in_loads "${own[startup-long]}" 60) |
| readings against the reference at tt, ss_ll and ff_hh | ${own[accuracy]} | $(in_loads "${own[accuracy]}" 60) |
| analysis gap and card-view formula | $(awk -v a="${own[gap]}" -v b="${own[formula-card]}" 'BEGIN { printf "%.1f", a + b }') | $(in_loads "$(awk -v a="${own[gap]}" -v b="${own[formula-card]}" 'BEGIN { printf "%.2f", a + b }')" 60) |
| total | $today | $(in_loads "$today" 60) |

$ci_line

The projection for the laid-out block takes the oscillator's sign-off and own checks four thirds as long, and adds the layout's DRC, LVS, extraction and LEF (6 CPU minutes in the plan), the jitter bench (5), the card-view check of the converter fault at tt and the fault line, which counts as 9 minutes of wall time on one core (finding 24).

| Projection | CPU minutes | t_ref |
|---|---|---|
| building, own tests and primitive sign-off as today | $(awk -v a="$build" -v b="$prims" 'BEGIN { printf "%.1f", a + b }') | $(in_loads "$(awk -v a="$build" -v b="$prims" 'BEGIN { printf "%.2f", a + b }')" 60) |
| oscillator layout checks | 6 | $(in_loads 6 60) |
| oscillator benches and own checks on the extracted block | $extracted | $(in_loads "$extracted" 60) |
| jitter bench, 7 corners | 5 | $(in_loads 5 60) |
| card-view check of the converter fault, one drift run at tt | $fault_card | $(in_loads "$fault_card" 60) |
| total besides the fault line | $projected | $(in_loads "$projected" 60) |

With the fault line's 9 minutes of wall time on one core, the laid-out block's CI comes to about $projected_wall minutes of wall time on two cores, $(in_loads "$projected_wall" 60) t_ref, against 800 t_ref.
TEXT
cat doc/benchmarks.md
