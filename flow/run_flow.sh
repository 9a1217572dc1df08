#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh  sequencer through the stock OpenROAD flow
# ==============================================================================
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
# The work folder may be given, so that the build can route its own copy
work=${1:-$root/build/flow}
logs=$work/logs/ihp-sg13g2/seq/base

rm -rf "$work"
mkdir -p "$work"

# The stock flow's Makefile is not safe under parallel make: an outer make's
# job server (make -j) is kept from it
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log"
    exit 1
fi

# ---- figures -----------------------------------------------------------------

# The finish metrics are the worst over the slow and fast corners, with the
# SDC's 5% derates.
python3 - "$logs" <<'PY'
import json
import sys

logs = sys.argv[1]
with open(f"{logs}/5_2_route.json") as handle:
    route = json.load(handle)
with open(f"{logs}/6_report.json") as handle:
    final = json.load(handle)

violations = (route["detailedroute__route__drc_errors"]
              + route["detailedroute__antenna__violating__nets"])
print(f"violations = {violations}")
print(f"setup_slack_ns = {final['finish__timing__setup__ws']:.3f}")
print(f"hold_slack_ns = {final['finish__timing__hold__ws']:.3f}")
PY
