#!/usr/bin/env bash
# ==============================================================================
# model_fault.sh  hold-follower fault seen by the model's dark drift
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/../.."

corner=${CORNER:-tt}
root=$(pwd)
work=build/model_fault
record=doc/runs/model_fault.txt
rm -rf "$work"
mkdir -p "$work"

# ---- faulted copy of the committed tree ------------------------------------------
git archive HEAD | tar -x -C "$work"
patch -d "$work" -p1 < tests/faults/holdref_follower_gate.patch
mkdir -p "$work/build"
cp -r build/layout build/rtl "$work/build/"

# ---- the model bench on both, at one corner ------------------------------------------
signoff sim signoff/column.toml model --corner "$corner" --samples 0 > "$work/intact.log" &
intact=$!
(cd "$work" && signoff sim signoff/column.toml model --corner "$corner" --samples 0) > "$work/faulted.log"
wait "$intact"

figures() {
    grep -E "^model $corner" "$1" | while IFS= read -r line; do
        run=${line%%:*}
        values=$(echo "${line#*: }" | tr -d ' ' | tr ',' '\n' \
            | grep -E '^(cg_err_pct|drift_mv|own_drift_mv|film_drift_mv|vhold_v)=' | tr '\n' ' ')
        echo "${run#model }: $values"
    done
}

{
    echo "# make model-fault: bench/model.sh at $corner on the committed tree, commit $(git rev-parse --short HEAD),"
    echo "# and on a copy with tests/faults/holdref_follower_gate.patch applied (pixtile and cds extracted)."
    echo "# One line a run: the corner's own temperature, and the run at 70 C for the dark_drift row."
    echo "## intact"
    figures "$work/intact.log"
    echo "## faulted"
    figures "$work/faulted.log"
} > "$record"
cat "$record"
