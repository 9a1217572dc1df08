#!/usr/bin/env bash
# ==============================================================================
# dark100ms.sh  100 ms dark drift at ff_hot and ss_cold
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/../.."
mkdir -p doc/runs
record=doc/runs/dark100ms.txt

# ---- two runs a corner ------------------------------------------------------
# The film's dark current on pixel 0 (dark0) is on in the first run and off in
# the second, so the second gives the node's own drift and the difference the
# film's share.
{
    echo "Written by bench/long/dark100ms.sh (make dark100ms): signoff sim bench/long/long.toml dark100ms, pixtile and cds extracted, $(date -u +%F)"
    for dark in 0.8f 0; do
        echo "film dark current on pixel 0: $dark A"
        signoff sim bench/long/long.toml dark100ms --corner ff_hot,ss_cold --samples 0 --at "dark0=$dark" 2>&1 \
            | grep -E "^dark100ms|rror" || echo "dark100ms dark0=$dark: no figures"
    done
} | tee "$record"

# ---- the film's share, apart from the node's own drift ----------------------
awk '/^dark100ms/ {
        corner = $2; film = ($3 ~ /dark0=0.8f/)
        for (field = 1; field <= NF; field++)
            if ($field ~ /^drift_mv=/) { sub(/^drift_mv=/, "", $field); sub(/,$/, "", $field); drift[corner, film] = $field }
        seen[corner] = 1
    }
    END {
        for (corner in seen) {
            if (!((corner, 0) in drift) || !((corner, 1) in drift)) { print "dark100ms " corner ": a run gave no drift"; failed = 1; continue }
            printf "dark100ms %s: node_drift_mv=%s, film_drift_mv=%.4g\n", corner, drift[corner, 0], drift[corner, 1] - drift[corner, 0]
        }
        exit failed
    }' "$record" | tee -a "$record"
