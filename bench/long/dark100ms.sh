#!/usr/bin/env bash
# ==============================================================================
# dark100ms.sh  100 ms dark drift at ff_hot and ss_cold
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/../.."
mkdir -p doc/runs
record=doc/runs/dark100ms.txt
{
    echo "Written by bench/long/dark100ms.sh (make dark100ms): signoff sim bench/long/long.toml dark100ms, schematic, $(date -u +%F)"
    for corner in ff_hot ss_cold; do
        signoff sim bench/long/long.toml dark100ms --corner "$corner" --samples 0 2>&1 \
            | grep -E "^dark100ms|^row|rror" || echo "dark100ms $corner: no figures"
    done
} | tee "$record"
