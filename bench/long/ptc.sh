#!/usr/bin/env bash
# ==============================================================================
# ptc.sh  photon transfer of the column model at tt
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/../.."

run=build/signoff/column.sim.model/spec/model/tt
out=build/model
record=doc/runs/ptc.txt
mkdir -p "$out"

# ---- model parameters from the block simulations at tt ----------------------
signoff sim signoff/column.toml model --corner tt --samples 0 | tee "$out/model_tt.log"
[ -f "$run/model_params.txt" ] || { echo "ptc.sh: $run/model_params.txt is missing" >&2; exit 1; }

# ---- lux sweep, shot and read noise on -----------------------------------------
vvp -n "$out/ptc_run.vvp" +model_params="$run/model_params.txt" +model_noise=1 +model_seed=1 \
    +frames="$out/ptc_frames.txt" | tee "$out/ptc_run.log"
model_gain=$(sed -n 's/^model_cg_uv_per_e = //p' "$out/ptc_run.log")
[ -n "$model_gain" ] || { echo "ptc.sh: the sweep printed no model gain" >&2; exit 1; }

# ---- photon transfer measured from the frames -----------------------------------
python3 -m ptc.measure "$out/ptc_frames.txt" --png doc/ptc.png \
    --title "Photon transfer of the column model (make ptc, tt)" | tee "$out/ptc_measure.log"
measured=$(sed -n 's/^cg_uv_per_e = //p' "$out/ptc_measure.log")
[ -n "$measured" ] || { echo "ptc.sh: ptc.measure printed no gain" >&2; exit 1; }
error=$(awk -v m="$measured" -v g="$model_gain" 'BEGIN { e = (m - g) / g * 100; printf "%.2f", e < 0 ? -e : e }')

{
    echo "# make ptc: photon transfer of the real-number model at tt, commit $(git rev-parse --short HEAD)"
    echo "# Model parameters from signoff sim signoff/column.toml model --corner tt (block simulations,"
    echo "# pixtile and cds extracted); 8 model columns, 32 pixels, 64 frames a level, 1 ms"
    echo "# integration, 20 levels from dark and 0.5 to 150 lux, photon, dark and read noise on, seed 1."
    echo "# Figures measured by python3 -m ptc.measure on the frames:"
    cat "$out/ptc_measure.log"
    echo "# The model's own conversion gain from its parameters, and the measured gain against it:"
    echo "model_cg_uv_per_e = $model_gain"
    echo "ptc_gain_error_pct = $error"
    echo "# Model bench figures at tt from the same signoff sim:"
    grep -E "^model tt" "$out/model_tt.log" || true
} > "$record"
cat "$record"

# The measured gain must agree with the model's own within 3%
awk -v e="$error" 'BEGIN { exit !(e <= 3) }' || { echo "ptc.sh: measured gain $error% from the model's own" >&2; exit 1; }
