#!/usr/bin/env bash
# ==============================================================================
# model.sh  real-number model against the transistors at one corner
# ==============================================================================
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?model.sh runs under signoff, which sets SIGNOFF_DIR}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
leaf_cells=" pixtile colload cds ota bias holdref lvlsh "

[ -f "$root/bench/model.sh" ] || { echo "model.sh: not started in the project root" >&2; exit 1; }
# Deck composition, runs and figures, shared with the supply bench
. "$root/bench/compose.sh"
[ -f "$root/build/rtl/seq_cosim.vvp" ] || fail "build/rtl/seq_cosim.vvp is missing (make rtl)"

# Node-current rows of a leak run as model parameters, checked against the
# count the deck printed
table_rows() {
    local log=$1 points rows
    points=$(calc "int($(figure "$log" leak_points) + 0.5)")
    rows=$(grep -c '^leak_row ' "$dir/$log" || true)
    [ "$rows" = "$points" ] || fail "$log has $rows table rows for $points points"
    awk '/^leak_row / { printf "leak_v_%-4d %s\nleak_a_%-4d %s\n", $2, $3, $2, $4 }' "$dir/$log"
}

cd "$dir"

# ---- reset, release and select levels, node capacitance ----------------------------
compose "$root/bench/model_node.spice" "$header" node.sp
simulate node
vlift_v=$(figure node.log vlift_v)
release_step_v=$(figure node.log release_step_v)
select_step_v=$(figure node.log select_step_v)
dark_sel_v=$(figure node.log dark_sel_v)
node_desel_f=$(figure node.log node_desel_f)
node_sel_f=$(figure node.log node_sel_f)
release_v=$(calc "$vlift_v - $release_step_v")

# ---- M1a's node-side diffusion in the simulated tile --------------------------------
diffusion=$(cd "$root" && python3 -c '
import sys
sys.path.insert(0, "bench")
import leak_post
area, perimeter, _ = leak_post.node_diffusion(open(sys.argv[1]).read())
print(f"{area:.6g} {perimeter:.6g}")' "$netlist") || fail "M1a's node-side diffusion is not in $netlist"
read -r m1a_ad m1a_pd <<< "$diffusion"

# ---- node current, hold and clip levels: run temperature and 70 C ----------------
# The lone M1a sits at the release level, so the split matches the start of
# the model's drift
sed 's/^\.temp .*/.temp 70/' "$header" > header_70c.spice
grep -q '^\.temp 70$' header_70c.spice || fail "the header has no .temp line to set to 70 C"
lone=".param vrelease = $release_v m1a_ad = $m1a_ad m1a_pd = $m1a_pd"
compose "$root/bench/model_leak.spice" "$header" leak.sp "$lone"
simulate leak
compose "$root/bench/model_leak.spice" "$dir/header_70c.spice" leak_70c.sp "$lone"
simulate leak_70c

vhold_v=$(figure leak.log vhold_v)
clip_v=$(figure leak.log clip_v)
film_dark_a=$(figure leak.log film_dark_a)

# ---- follower, from the dark signal up ------------------------------------------------
compose "$root/bench/model_follower.spice" "$header" follower.sp \
    ".param vreset = $vlift_v vdark = $dark_sel_v vclipped = $clip_v"
simulate follower
sf_gain=$(figure follower.log sf_gain)
sf_offset_v=$(figure follower.log sf_offset_v)
col_top_v=$(figure follower.log col_top_v)
ecl_col_v=$(figure follower.log ecl_col_v)

# ---- CDS and buffer, on the column's own reset level and dark swing -----------------
col_reset=$(calc "$sf_offset_v + $sf_gain * $vlift_v")
dcol_dark=$(calc "$sf_gain * ($dark_sel_v - $vlift_v)")
compose "$root/bench/model_cds.spice" "$header" cds.sp \
    ".param col_reset = $col_reset dcol_dark = $dcol_dark"
simulate cds
cds_gain=$(figure cds.log cds_gain)
cds_offset_v=$(figure cds.log cds_offset_v)
buf_gain=$(figure cds.log buf_gain)
buf_offset_v=$(figure cds.log buf_offset_v)
pd_out_v=$(figure cds.log pd_out_v)

compose "$root/bench/model_buffer.spice" "$header" buffer.sp
simulate buffer
buf_low_v=$(figure buffer.log buf_low_v)
buf_high_v=$(figure buffer.log buf_high_v)

# ---- read noise: the noise bench and its post, in a folder of their own -------------
mkdir -p noise
compose "$root/bench/noise.spice" "$header" noise/noise.sp
(cd noise && ngspice -b noise.sp > run.log 2>&1) || fail "ngspice failed on the noise deck (see $dir/noise/run.log)"
(cd "$root" && python3 -m ptc.noise_post "$dir/noise") > noise/post.log 2>&1 || fail "the noise post failed (see $dir/noise/post.log)"
read_noise_uv=$(figure noise/post.log total_uv)

# ---- parameter files ----------------------------------------------------------------
# One at the run's temperature, and one with the leak bench's figures at 70 C
# for the dark drift
write_parameters() {
    local out=$1 leak_log=$2 temp=$3
    {
        echo "# column_model parameters at $SIGNOFF_CORNER, $temp C, from the block benches of model.sh"
        echo "# node"
        printf '%-16s %s\n' node_desel_f "$node_desel_f" node_sel_f "$node_sel_f" \
            select_step_v "$select_step_v" vlift_v "$vlift_v" release_step_v "$release_step_v" \
            vhold_v "$(figure "$leak_log" vhold_v)" clip_v "$(figure "$leak_log" clip_v)" \
            film_dark_a "$(figure "$leak_log" film_dark_a)"
        echo "# chain"
        printf '%-16s %s\n' sf_gain "$sf_gain" sf_offset_v "$sf_offset_v" col_top_v "$col_top_v" \
            ecl_col_v "$ecl_col_v" cds_gain "$cds_gain" cds_offset_v "$cds_offset_v" \
            buf_gain "$buf_gain" buf_offset_v "$buf_offset_v" buf_low_v "$buf_low_v" \
            buf_high_v "$buf_high_v" pd_out_v "$pd_out_v" read_noise_v "$(calc "$read_noise_uv * 1e-6")" \
            temp_c "$temp"
        echo "# node current out of the node against PIX, A"
        printf '%-16s %s\n' leak_points "$(calc "int($(figure "$leak_log" leak_points) + 0.5)")"
        table_rows "$leak_log"
    } > "$out"
}
write_parameters model_params.txt leak.log "$SIGNOFF_TEMP"
write_parameters model_params_70c.txt leak_70c.log 70

# ---- the model, compiled here from source -----------------------------------------------
iverilog -g2012 -o model_cg.vvp "$root/model/column.sv" "$root/model/cg_top.sv" "$root/rtl/seq.sv" \
    || fail "iverilog failed on the cg top"
iverilog -g2012 -o model_drift.vvp "$root/model/column.sv" "$root/model/drift_top.sv" "$root/rtl/seq.sv" \
    || fail "iverilog failed on the drift top"
vvp -n model_cg.vvp +model_params=model_params.txt +model_seed=1 +model_noise=0 > model_cg.log 2>&1 \
    || fail "the model's cg run failed (see $dir/model_cg.log)"
vvp -n model_drift.vvp +model_params=model_params_70c.txt +model_seed=1 +model_noise=0 > model_drift.log 2>&1 \
    || fail "the model's drift run failed (see $dir/model_drift.log)"
if grep -q -i "fatal" model_cg.log model_drift.log; then
    fail "a model run stopped (see model_cg.log and model_drift.log)"
fi
model_uv_per_e=$(figure model_cg.log cg_uv_per_e)
model_gain_uv_per_e=$(figure model_cg.log gain_uv_per_e)
drift_mv=$(figure model_drift.log drift_mv)
own_drift_mv=$(figure model_drift.log own_drift_mv)
film_drift_mv=$(figure model_drift.log film_drift_mv)
drift_start_v=$(figure model_drift.log drift_start_v)

# ---- the transistors' conversion gain: the cg bench on the same netlist ------------
compose "$root/bench/cg.spice" "$header" cg.sp
simulate cg
transistor_uv_per_e=$(figure cg.log uv_per_e)
transistor_node_ff=$(figure cg.log node_ff)

# ---- figures ---------------------------------------------------------------------------
cg_err_pct=$(calc "($model_uv_per_e - $transistor_uv_per_e) / $transistor_uv_per_e * 100")
cg_err_pct=$(calc "($cg_err_pct) < 0 ? -($cg_err_pct) : ($cg_err_pct)")
{
    printf '%s = %.6g\n' cg_err_pct "$cg_err_pct" drift_mv "$drift_mv" film_drift_mv "$film_drift_mv"
    printf '%s = %.6g\n' model_uv_per_e "$model_uv_per_e" model_gain_uv_per_e "$model_gain_uv_per_e" \
        transistor_uv_per_e "$transistor_uv_per_e"
    printf '%s = %.6g\n' own_drift_mv "$own_drift_mv" drift_start_v "$drift_start_v" \
        node_desel_ff "$(calc "$node_desel_f * 1e15")" node_sel_ff "$(calc "$node_sel_f * 1e15")" \
        transistor_node_ff "$transistor_node_ff" select_step_mv "$(calc "$select_step_v * 1e3")" \
        vlift_v "$vlift_v" vhold_v "$vhold_v" release_step_mv "$(calc "$release_step_v * 1e3")" \
        clip_v "$clip_v" sf_gain "$sf_gain" cds_gain "$cds_gain" buf_gain "$buf_gain" \
        read_noise_uv "$read_noise_uv"
    printf '%s = %.6g\n' release_v "$release_v" vhold_70c_v "$(figure leak_70c.log vhold_v)" \
        node_fa "$(figure leak_70c.log node_fa)" node_device_fa "$(figure leak_70c.log node_device_fa)" \
        node_junction_fa "$(figure leak_70c.log node_junction_fa)" \
        node_channel_fa "$(figure leak_70c.log node_channel_fa)" node_ids_fa "$(figure leak_70c.log node_ids_fa)" \
        m1a_node_area_um2 "$(calc "$m1a_ad * 1e12")" m1a_node_perim_um "$(calc "$m1a_pd * 1e6")"
} | tee figures.txt
