#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/sky130hd/cal_engine/base
reports=$work/reports/sky130hd/cal_engine/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "flow: $1, see $2" >&2
    tail -n 20 "$2" >&2
    exit 1
}

# stock flow to routing
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" CAL_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES=2 route > "$work/flow.log" 2>&1 ||
    fail "the stock flow failed" "$work/flow.log"

# slack of the routed design at both corners
FLOW_RESULTS=$results FLOW_WORK=$work CAL_SDC=$root/flow/constraint.sdc \
    PLATFORM_DIR=$FLOW_HOME/platforms/sky130hd \
    SLOW_LIB_FILES=$libs/sky130_fd_sc_hd__ss_100C_1v40.lib \
    FAST_LIB_FILES=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib \
    openroad -no_init -threads 2 -exit "$root/flow/slack.tcl" > "$work/slack.log" 2>&1 ||
    fail "timing of the routed design failed" "$work/slack.log"

tclsh "$root/scripts/flow.tcl" drc="$reports/5_route_drc.rpt" slack="$work/slack.txt"
