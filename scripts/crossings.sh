#!/usr/bin/env bash
# Runs each block's shortest bench once at the crossings of the
# specification's ranges (signoff/crossings.toml), outside CI.
#
#   bash scripts/crossings.sh [CORNER ...]
#
# Each run's output goes to build/crossings/CORNER/BENCH.log, and the
# figure and row lines of all of them to build/crossings/summary.txt.
set -u
cd "$(dirname "$0")/.."
corners=("$@")
[ ${#corners[@]} -gt 0 ] || corners=(slow_cold_3v6 fast_hot_3v0 slow_hot_3v0 slow_fast_passives fast_slow_passives)
out=build/crossings
mkdir -p "$out"
status=0

run() {
    local config=$1 corner=$2 bench=$3; shift 3
    local log=$out/$corner/$bench.log
    mkdir -p "$out/$corner"
    echo "signoff sim $config $bench --corner $corner $*" > "$log"
    signoff sim "$config" "$bench" --corner "$corner" -j 1 --out "$out/$corner/$bench" "$@" >> "$log" 2>&1
    local code=$?
    echo "exit status $code" >> "$log"
    [ $code -eq 0 ] || status=1
}

# bgr_core, trim_dac, error_amp and core_frame, then start-up, window
# comparator, level shifters and sequencer in the whole macro, then
# core_sense and the window comparator's gate check
for corner in "${corners[@]}"; do
    run signoff/core_crossings.toml "$corner" dvbe
    run signoff/crossings.toml "$corner" trim --samples 0
    run signoff/crossings.toml "$corner" loop
    run signoff/crossings.toml "$corner" powerdown
    run signoff/crossings.toml "$corner" sim
    run signoff/crossings.toml "$corner" vid_sweep
    run signoff/crossings.toml "$corner" core_late
    run signoff/crossings.toml "$corner" gate_high
done

for log in "$out"/*/*.log; do
    echo "== $log"
    grep -E '^(signoff sim|exit status|row |[a-z_]+ [a-z_0-9]+ .*: )' "$log"
done > "$out/summary.txt"
exit $status
