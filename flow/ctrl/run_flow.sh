#!/bin/sh
# ----------------------------------------------------------------------------
# run_flow.sh  stock ORFS flow and figures for pigota_ctrl
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/../.."
if [ -z "${FLOW_HOME:-}" ]; then
    echo "run_flow: FLOW_HOME is not set; it must name the ORFS flow folder" >&2
    exit 1
fi
export FLOW_HOME

work=build/ctrl
results=$work/results/ihp-sg13g2/ctrl/base
logs=$work/logs/ihp-sg13g2/ctrl/base

# ---- flow ----

rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/ctrl/config.mk \
        WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run_flow: ORFS flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "run_flow: flow took $(( $(date +%s) - start )) s"

# ---- timing at both corners ----

if ! RESULTS_DIR="$results" PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2" \
        openroad -exit -no_init -no_splash flow/ctrl/report.tcl \
        > "$work/report.log" 2>&1; then
    cat "$work/report.log" >&2
    echo "run_flow: timing report failed" >&2
    exit 1
fi

figure() {
    value=$(sed -n "s/^$1 = \([-+0-9.eE]*\)\$/\1/p" "$2" | tail -n 1)
    if [ -z "$value" ]; then
        echo "run_flow: no $1 in $2" >&2
        exit 1
    fi
    echo "$value"
}

setup=$(figure setup_slack_ns "$work/report.log")
hold=$(figure hold_slack_ns "$work/report.log")

# ---- routing violations ----

violations=$(python3 - "$logs/5_2_route.json" <<'PYTHON'
import json, sys
with open(sys.argv[1]) as handle:
    print(int(json.load(handle)["detailedroute__route__drc_errors"]))
PYTHON
) || { echo "run_flow: no violation count in $logs/5_2_route.json" >&2; exit 1; }

grep -v '^\(setup\|hold\)_slack_ns = ' "$work/report.log" | sed -n '/^corner /p'
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
