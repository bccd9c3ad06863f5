#!/usr/bin/env bash
# Logic through the stock OpenROAD flow
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
root=$(cd "$(dirname "$0")/.." && pwd)
target=${1:-$root/build/flow}
mkdir -p "$target"
work=$(cd "$target" && pwd)

# Start from an empty work folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Run up to the final report
# The last target is the report log, so the GDS merge and the flow's own layout checks are left out.
echo "flow: rtl/ to the final report in $work"
make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    "$work/logs/sky130hd/rapsic_logic/base/6_report.log"
echo "flow: done, reports in $work/reports/sky130hd/rapsic_logic/base"
