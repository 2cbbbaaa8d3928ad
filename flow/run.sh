#!/bin/sh
# grove_edge_logic through the stock OpenROAD flow, from synthesis to the final reports
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

# Start clean, because make does not see a changed SDC or config.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

make -C "${FLOW_HOME:-/opt/orfs/flow}" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-1}" \
    finish
