#!/usr/bin/env bash
# ==============================================================================
# luxsweep.sh  one pixel from 1 lux to 1e6 lux
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/../.."
mkdir -p doc/runs
record=doc/runs/luxsweep.txt
corner=${CORNER:-tt}
{
    echo "Written by bench/long/luxsweep.sh (make lux-sweep): signoff sim bench/long/long.toml luxsweep, pixtile and cds extracted, $corner, $(date -u +%F)"
    signoff sim bench/long/long.toml luxsweep --corner "$corner" --samples 0 2>&1 \
        | grep -E "^luxsweep|rror" || echo "luxsweep $corner: no figures"
    grep -E "^(out[0-9]|rises|swing_v|hold_mv) = " \
        "build/signoff/long.sim.luxsweep/spec/luxsweep/$corner/run.log" || true
} | tee "$record"
