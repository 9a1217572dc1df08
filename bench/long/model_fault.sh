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
    grep -E "^model $corner(:| temp=70:)" "$1" | tr ',' '\n' \
        | grep -E "^ *(model $corner[^:]*: )?(cg_err_pct|drift_mv|own_drift_mv|film_drift_mv|vhold_v)=" \
        | sed -E 's/^ *model [^:]*: //'
}

{
    echo "# make model-fault: bench/model.sh at $corner on the committed tree, commit $(git rev-parse --short HEAD),"
    echo "# and on a copy with tests/faults/holdref_follower_gate.patch applied (pixtile and cds extracted)."
    echo "# Each block: the run at the corner's temperature, then the run at 70 C."
    echo "## intact"
    figures "$work/intact.log"
    echo "## faulted"
    figures "$work/faulted.log"
} > "$record"
cat "$record"
