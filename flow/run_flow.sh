#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=$PWD/build/flow
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

rm -rf "$work"
mkdir -p "$work"

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" \
        FLOW_HOME="$FLOW_HOME" PDK_ROOT="$PDK_ROOT" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "the flow stopped, see $work/flow.log" >&2
    for figure in route_violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns; do
        echo "$figure = failed"
    done
    exit 1
fi

# figures from the routed database, one process for each corner
export RESULTS_DIR=$work/results/ihp-sg13g2/kq_ctrl/base
export REPORTS_DIR=$work/reports/ihp-sg13g2/kq_ctrl/base
export LOG_DIR=$work/logs/ihp-sg13g2/kq_ctrl/base
export SDC=$PWD/flow/kq_ctrl.sdc
# a figure that its script did not print is reported as failed
status=0
run() {
    local log=$1 names=$2
    shift 2
    "$@" > "$work/$log.log" 2>&1 || status=1
    grep -E '^(timing|routing)' "$work/$log.log" >&2
    for name in $names; do
        if ! grep -E "^$name = " "$work/$log.log"; then
            echo "$name = failed"
            status=1
        fi
    done
}

run route route_violations openroad -no_init -exit flow/route.tcl
for corner in slow fast; do
    case $corner in
        slow) export LIBERTY=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) export LIBERTY=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    export CORNER=$corner
    run "timing_$corner" "setup_slack_${corner}_ns hold_slack_${corner}_ns" openroad -no_init -exit flow/timing.tcl
done
exit $status
