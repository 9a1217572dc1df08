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

# ---- film dark current against temperature ----------------------------------------
# 2 pA/mm2 at room temperature, 0.8 fA on the pixel (Hybrid Amorphous-Selenium/
# CMOS Low-Light Imager, section 4.2.2). Above room temperature the dark
# conductivity of evaporated a-Se films is thermally activated with 1.05 eV
# (Anomalous DC Dark Conductivity Behaviour in a-Se Films, abstract). Below
# it the same work sees the dark current rise again, so the film keeps its
# room-temperature current there.
film_current() {
    awk -v t="$1" 'BEGIN {
        k = 8.617333e-5; ea = 1.05; room = 300.15
        factor = (t + 273.15 > room) ? exp(ea / k * (1 / room - 1 / (t + 273.15))) : 1
        printf "%.6g", 0.8e-15 * factor
    }'
}

# ---- time to 20 mV of dark signal, own and with the film -------------------------
{
    echo "# make inttime: time for the released node's dark signal to reach 20 mV, commit $(git rev-parse --short HEAD)"
    echo "# Real-number model on parameters from signoff sim signoff/column.toml model --corner tt,ff_hot"
    echo "# --at temp=$list (block simulations, pixtile and cds extracted). own: node current alone;"
    echo "# with_film: node current and the film's dark current, 0.8 fA up to 27 C and thermally"
    echo "# activated above it with 1.05 eV (film_fa). reached 0 means not within 10 s."
    echo "# corner temp_c own_ms own_reached with_film_ms with_film_reached film_fa"
} > "$record"
for corner in tt ff_hot; do
    for temp in "${temps[@]}"; do
        # signoff names the run folders by the temperature as a real (temp_0.0)
        folder=$runs/${corner}_temp_$temp.0
        [ -f "$folder/model_params.txt" ] || { echo "inttime.sh: $folder/model_params.txt is missing" >&2; exit 1; }
        log=$out/${corner}_$temp.log
        trace=
        [ "$temp" = 70 ] && trace=+trace=$out/${corner}_70c_trace.txt
        film_a=$(film_current "$temp")
        params=$out/${corner}_$temp.par
        awk -v film="$film_a" '$1 == "film_dark_a" { $2 = film; found = 1 } { print }
            END { if (!found) exit 1 }' "$folder/model_params.txt" > "$params" \
            || { echo "inttime.sh: $folder/model_params.txt has no film_dark_a" >&2; exit 1; }
        vvp -n "$out/inttime.vvp" +model_params="$params" $trace > "$log"
        value() { sed -n "s/^$1 = //p" "$log"; }
        [ -n "$(value own_ms)" ] && [ -n "$(value with_film_ms)" ] || { echo "inttime.sh: $log has no times" >&2; exit 1; }
        echo "$corner $temp $(value own_ms) $(value own_reached) $(value with_film_ms) $(value with_film_reached) $(awk -v a="$film_a" 'BEGIN { printf "%.4g", a * 1e15 }')" >> "$record"
    done
done
cat "$record"

# ---- curves for the datasheet ------------------------------------------------------
python3 bench/plot_inttime.py "$record" doc/integration_time.png
python3 bench/plot_drift.py "$out/tt_70c_trace.txt" "$out/ff_hot_70c_trace.txt" doc/dark_drift.png
