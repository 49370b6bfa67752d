#!/usr/bin/env bash
# Maupil logic flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
cores=${NUM_CORES:-3}

# Check the flow and its tools
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of the OpenROAD flow scripts}"
test -f "$FLOW_HOME/Makefile" || { echo "flow: no Makefile in $FLOW_HOME"; exit 1; }
for tool in yosys openroad klayout; do
    command -v "$tool" >/dev/null || { echo "flow: $tool not found"; exit 1; }
done

# Start from a clean work folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
echo "flow: $FLOW_HOME on $root/rtl, $cores cores, results in $work"

# Run the stock flow from synthesis to the final report and GDS. The RTL is
# read by ORFS's own slang frontend (SYNTH_HDL_FRONTEND in config.mk), which
# calls the read_slang built into Yosys. make runs in the work folder because
# openroad writes scratch files into its working folder, and $FLOW_HOME is
# only read. The flow's `make lvs` fails as installed, so it is not run.
cd "$work"
make --file="$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="$cores" \
    finish
echo "flow: done"
