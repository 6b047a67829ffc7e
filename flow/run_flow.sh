#!/usr/bin/env bash
# Sequencer place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
export FALRIN_ROOT=$root
mkdir -p "$work"

# Run the stock flow to a routed block
echo "flow: synthesis to final report in $work"
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log"
    echo "flow: the flow stopped, see $work/flow.log"
    exit 1
}
echo "flow: routed"

# Time the routed block at each corner and count routing violations
echo "flow: timing the slow and fast corners"
make -s -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    RUN_SCRIPT="$root/flow/report.tcl" \
    RUN_LOG_NAME_STEM=falrin_report \
    run 2>&1 | grep -E '^(flow:|[a-z_]+ = )'
