#!/usr/bin/env bash
# ==============================================================================
# inttime.sh  dark-limited integration time against temperature
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/../.."

temps=(0 35 70)
out=build/model/inttime
runs=build/signoff/column.sim.model/spec/model
record=doc/runs/inttime.txt
rm -rf "$out"
mkdir -p "$out"

# ---- model parameters at tt and ff_hot, at each temperature ---------------------
list=$(IFS=,; echo "${temps[*]}")
signoff sim signoff/column.toml model --corner tt,ff_hot --samples 0 --at "temp=$list" | tee "$out/model.log"

iverilog -g2012 -o "$out/inttime.vvp" model/column.sv model/inttime_top.sv rtl/seq.sv

# ---- time to 20 mV of dark signal, own and with the film -------------------------
{
    echo "# make inttime: time for the released node's dark signal to reach 20 mV, commit $(git rev-parse --short HEAD)"
    echo "# Real-number model on parameters from signoff sim signoff/column.toml model --corner tt,ff_hot"
    echo "# --at temp=$list (block simulations, pixtile and cds extracted). own: node current alone;"
    echo "# with_film: node current and the film's 0.8 fA dark current. reached 0 means not within 10 s."
    echo "# corner temp_c own_ms own_reached with_film_ms with_film_reached"
} > "$record"
for corner in tt ff_hot; do
    for temp in "${temps[@]}"; do
        # signoff names the run folders by the temperature as a real (temp_0.0)
        folder=$runs/${corner}_temp_$temp.0
        [ -f "$folder/model_params.txt" ] || { echo "inttime.sh: $folder/model_params.txt is missing" >&2; exit 1; }
        log=$out/${corner}_$temp.log
        trace=
        [ "$temp" = 70 ] && trace=+trace=$out/${corner}_70c_trace.txt
        vvp -n "$out/inttime.vvp" +model_params="$folder/model_params.txt" $trace > "$log"
        value() { sed -n "s/^$1 = //p" "$log"; }
        [ -n "$(value own_ms)" ] && [ -n "$(value with_film_ms)" ] || { echo "inttime.sh: $log has no times" >&2; exit 1; }
        echo "$corner $temp $(value own_ms) $(value own_reached) $(value with_film_ms) $(value with_film_reached)" >> "$record"
    done
done
cat "$record"

# ---- curves for the datasheet ------------------------------------------------------
python3 bench/plot_inttime.py "$record" doc/integration_time.png
python3 bench/plot_drift.py "$out/tt_70c_trace.txt" "$out/ff_hot_70c_trace.txt" doc/dark_drift.png
