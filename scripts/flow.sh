#!/usr/bin/env bash
# Counter through the stock flow
set -euo pipefail

cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

work=$PWD/build/flow
log=$work/flow.log
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work")
rm -rf "$work"
mkdir -p "$work"

# Run the stages
start=$SECONDS
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage ($((SECONDS - start)) s)"
    if ! "${flow[@]}" "$stage" >>"$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "flow: $stage failed, see $log" >&2
        exit 1
    fi
done
echo "flow: done in $((SECONDS - start)) s"

# Time both corners on the routed design
# The flow's run target pipes through tee and hides a failure, so a missing
# slack line is what fails this step.
echo "flow: timing slow and fast corners"
"${flow[@]}" run RUN_SCRIPT="$PWD/flow/slack.tcl" >"$work/slack.log" 2>&1 || true

# Supply current: clock running at typical, leakage at fast and hot
echo "flow: power at typical and at fast and hot"
"${flow[@]}" run RUN_SCRIPT="$PWD/flow/power.tcl" >"$work/power.log" 2>&1 || true

# Report
python3 scripts/flow_figures.py "$work/logs/sky130hd/apc_ctrl/base/5_2_route.json" "$work/slack.log" "$work/power.log"
