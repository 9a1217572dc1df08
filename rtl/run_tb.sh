#!/usr/bin/env bash
# ==============================================================================
# run_tb.sh  build and run the sequencer testbench in Icarus
# ==============================================================================
set -euo pipefail

cd "$(dirname "$0")/.."
mkdir -p build/rtl

# The column model runs on the parameters that bench/model.sh wrote at tt,
# kept in tests/cases so the bench needs no analog run
iverilog -g2012 -Wall -o build/rtl/seq_tb.vvp rtl/seq_tb.sv rtl/seq.sv model/column.sv
vvp -n build/rtl/seq_tb.vvp +model_params=tests/cases/model_tt.par +model_noise=0 \
    | tee build/rtl/seq_tb.log | grep -v '\$finish called'

# A bench that stops before its summary has not run.
grep -q '^failures = [0-9][0-9]*$' build/rtl/seq_tb.log
