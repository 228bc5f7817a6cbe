#!/bin/sh
# ============================================================================
# run_flow.sh  Encoder through the OpenROAD flow for sky130hd
# ============================================================================

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run_flow.sh: no OpenROAD flow at FLOW_HOME='${FLOW_HOME:-}'" >&2
    exit 1
fi

orfs() {
    make --no-print-directory -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base "$@"
}

# Fresh tree
rm -rf "$work"
mkdir -p "$work"

# Flow and corner timing
# Both run from the work tree, so that nothing lands under FLOW_HOME. The
# flow's run target hides the exit status of openroad, so the timing step
# counts only once its table exists.
cd "$work"
if ! orfs finish >flow.log 2>&1 ||
   ! orfs run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=7_timing >>flow.log 2>&1 ||
   [ ! -s reports/sky130hd/encoder/base/7_timing.rpt ]; then
    tail -n 30 flow.log >&2
    echo "run_flow.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi
