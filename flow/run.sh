#!/usr/bin/env bash
# Runs the stock OpenROAD flow on rtl/sar_logic.sv and prints its slack and routing figures.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
rm -rf "$work"
mkdir -p "$work"

export LUZSUM_ROOT=$root
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=1)

fail() {
    tail -n 40 "$1"
    echo "$2; the log is $1"
    exit 1
}

# FLOW
TIMEFORMAT="flow took %R s of wall time and %U s user, %S s system CPU"
time { "${orfs[@]}" finish > "$work/flow.log" 2>&1 || fail "$work/flow.log" "the flow failed"; }

# TIMING AFTER ROUTING
for name in RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES; do
    export "$name=$("${orfs[@]}" "print-$name" | sed -n "s/^$name: //p")"
done
export LUZSUM_SDC=$root/flow/constraint.sdc
for corner in slow fast; do
    LUZSUM_CORNER=$corner openroad -no_init -threads 1 -exit "$root/flow/report.tcl" \
        > "$work/report_$corner.log" 2>&1 || fail "$work/report_$corner.log" "timing the routed layout failed"
    grep -E "^$corner corner: setup -?[0-9.]+ ns, hold -?[0-9.]+ ns$" "$work/report_$corner.log" \
        || fail "$work/report_$corner.log" "no slack in the $corner corner's timing report"
done

# FIGURES
# The worst of the two corners.
figure() {
    local value
    value=$(sed -n "s/^\(slow\|fast\) corner: setup \(-\?[0-9.]*\) ns, hold \(-\?[0-9.]*\) ns$/\\$1/p" \
        "$work/report_slow.log" "$work/report_fast.log" | sort -g | head -n 1)
    [ -n "$value" ] || fail "$work/report_slow.log" "no $2 in the timing reports"
    echo "$2 = $value"
}
figure 2 setup_slack_ns
figure 3 hold_slack_ns

# The router's count is checked against its own report, which lists each violation.
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$LOG_DIR/5_2_route.json") || fail "$LOG_DIR/5_2_route.log" "no violation count from detailed routing"
listed=$(grep -c '^violation type:' "$REPORTS_DIR/5_route_drc.rpt" || true)
[ "$violations" = "$listed" ] || fail "$REPORTS_DIR/5_route_drc.rpt" \
    "detailed routing counts $violations violations but its report lists $listed"
echo "route_violations = $violations"
