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
    echo "Written by bench/long/dark100ms.sh (make dark100ms): signoff sim bench/long/long.toml dark100ms, $(date -u +%F)"
    for corner in ff_hot ss_cold; do
        for dark in 0.8f 0; do
            echo "film dark current on pixel 0: $dark A"
            signoff sim bench/long/long.toml dark100ms --corner "$corner" --samples 0 --at "dark0=$dark" 2>&1 \
                | grep -E "^dark100ms|rror" || echo "dark100ms $corner dark0=$dark: no figures"
        done
    done
} | tee "$record"
