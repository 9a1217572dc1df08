#!/usr/bin/env bash
# ==============================================================================
# dark100ms.sh  100 ms dark drift at 70 C, every corner
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/../.."
mkdir -p doc/runs
record=doc/runs/dark100ms.txt

# ---- two runs a corner ------------------------------------------------------
# Every corner runs at 70 C, the specification's top temperature, whatever its
# own. The film's dark current on pixel 0 (dark0) is on in one run and off in
# the other, so the second gives the node's own drift and the difference the
# film's share.
{
    echo "Written by bench/long/dark100ms.sh (make dark100ms): signoff sim bench/long/long.toml dark100ms --at temp=70, pixtile and cds extracted, commit $(git rev-parse --short HEAD), $(date -u +%F)"
    echo "film dark current on pixel 0 (dark0): 0.8 fA in one run a corner, none in the other"
    signoff sim bench/long/long.toml dark100ms --corner tt,ss_cold,ff_hot --samples 0 --at temp=70 --at dark0=0.8f,0 -j 6 2>&1 \
        | grep -E "^dark100ms|rror" || echo "dark100ms: no figures"
} | tee "$record"

# ---- the film's share, apart from the node's own drift ----------------------
awk '/^dark100ms/ {
        corner = $2; film = ($0 ~ /dark0=0.8f/)
        for (field = 1; field <= NF; field++)
            if ($field ~ /^drift_mv=/) { sub(/^drift_mv=/, "", $field); sub(/,$/, "", $field); drift[corner, film] = $field }
        seen[corner] = 1
    }
    END {
        for (corner in seen) {
            if (!((corner, 0) in drift) || !((corner, 1) in drift)) { print "dark100ms " corner ": a run gave no drift"; failed = 1; continue }
            printf "dark100ms %s 70 C: node_drift_mv=%s, film_drift_mv=%.4g\n", corner, drift[corner, 0], drift[corner, 1] - drift[corner, 0]
        }
        exit failed
    }' "$record" | tee -a "$record"
