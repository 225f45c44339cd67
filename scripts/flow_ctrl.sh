#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
results=$run/results/ihp-sg13g2/lpf_ctrl/base

# FLOW
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results" "$run"/*.log "$run"/*.rpt
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" LPF_ROOT="$root" WORK_HOME="$run" NUM_CORES=2 \
    > "$run/flow.log" 2>&1

# TIMING
for corner in slow fast; do
    LPF_CORNER=$corner LPF_RESULTS=$results LPF_SDC=$root/flow/lpf_ctrl.sdc \
        openroad -no_init -no_splash -threads 2 -exit "$root/flow/sta.tcl" > "$run/sta_$corner.log" 2>&1
done

# FINAL DRC
LPF_RESULTS=$results LPF_REPORT=$run/final_drc.rpt \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/final_drc.tcl" > "$run/final_drc.log" 2>&1
