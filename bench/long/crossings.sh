#!/usr/bin/env bash
# ==============================================================================
# crossings.sh  shortest benches at the crossings of the ranges
# ==============================================================================
set -uo pipefail
cd "$(dirname "$0")/../.."
mkdir -p doc/runs
config=bench/long/crossings.toml
record=doc/runs/crossings.txt
every=ff_hot_low,sf_cold_low,fs_cold_low,sf_hot_high,fs_hot_high,ss_cold_bcs,ff_hot_wcs
cold=sf_cold_low,fs_cold_low,ss_cold_bcs

# ---- one bench over its corners ---------------------------------------------
# A bench that fails is recorded with its error lines and the run goes on. The
# figures each run printed follow signoff's summary, one line a corner.
run() {
    local bench=$1 corners=$2 corner folder
    signoff sim "$config" "$bench" --corner "$corners" --samples 0 > "build/crossings.$bench.log" 2>&1
    echo "exit status of $bench: $?"
    grep -E "^(row |Not a sign-off)|rror|SIGNOFF" "build/crossings.$bench.log" || echo "$bench: no summary"
    for corner in ${corners//,/ }; do
        for folder in build/signoff/crossings.sim.$bench/spec/$bench/$corner*/; do
            [ -d "$folder" ] || { echo "$bench $corner: no run folder"; continue; }
            echo "$bench $(basename "$folder"): $(cat "$folder"/run.log "$folder"/post.log 2>/dev/null \
                | grep -E '^[a-z_0-9]+ = [-+0-9.eE]+$' | sed 's/ = /=/' | tr '\n' ' ')"
        done
    done
}

mkdir -p build
{
    echo "Written by bench/long/crossings.sh (make crossings): signoff sim $config, pixtile and cds extracted, commit $(git rev-parse --short HEAD), $(date -u +%F)"
    run leak "$every"
    run wake "$every"
    run frame "$every"
    run linrange "$cold"
} | tee "$record"
