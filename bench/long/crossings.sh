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
# A bench that fails is recorded with its error lines and the run goes on.
run() {
    local bench=$1 corners=$2
    signoff sim "$config" "$bench" --corner "$corners" --samples 0 > "build/crossings.$bench.log" 2>&1
    echo "exit status of $bench: $?"
    grep -E "^($bench |row |Not a sign-off)|rror|SIGNOFF" "build/crossings.$bench.log" || echo "$bench: no figures"
}

mkdir -p build
{
    echo "Written by bench/long/crossings.sh (make crossings): signoff sim $config, $(date -u +%F)"
    run leak "$every"
    run wake "$every"
    run frame "$every"
    run linrange "$cold"
} | tee "$record"
