#!/usr/bin/env bash
# ----------------------------------------------------------------------------------------------------
# logic_flow.sh: acq_search through ORFS, then routed timing
# ----------------------------------------------------------------------------------------------------
set -euo pipefail

root=$(realpath "$(dirname "$0")/..")
design=$root/flow/acq_search
run=$(realpath -m "${1:-$root/build/flow/acq_search}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform_dir=$flow_home/platforms/ihp-sg13g2
threads=2

fail() {
    echo "logic_flow: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------------------------------

# Every run starts empty. KLayout and OpenROAD's image writer keep settings under HOME and
# XDG_RUNTIME_DIR, so both are given folders of their own inside the run.
case $run in
    "$root"/build/?*) rm -rf "${run:?}"/* ;;
    *) fail "the run folder must be under $root/build" ;;
esac
mkdir -p "$run/home" "$run/runtime"
chmod 700 "$run/runtime"
export HOME=$run/home XDG_RUNTIME_DIR=$run/runtime

# Settings given to the project's own make would reach the flow's make through MAKEFLAGS.
unset MAKEFLAGS MFLAGS MAKELEVEL

results=$run/results/ihp-sg13g2/acq_search/base
logs=$run/logs/ihp-sg13g2/acq_search/base

cd "$run"
if ! make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$design/config.mk" \
        WORK_HOME="$run" NUM_CORES=$threads finish >"$run/flow.log" 2>&1; then
    tail -n 30 "$run/flow.log" >&2
    fail "the flow failed, see $run/flow.log"
fi
for final in 6_final.odb 6_final.spef; do
    [ -f "$results/$final" ] || fail "the flow left no $final"
done

# ----------------------------------------------------------------------------------------------------
# Detailed-route violations
# ----------------------------------------------------------------------------------------------------

violations=$(python3 - "$logs/5_2_route.json" <<'EOF'
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
EOF
) || fail "no violation count in $logs/5_2_route.json"

# ----------------------------------------------------------------------------------------------------
# Timing at slow and fast
# ----------------------------------------------------------------------------------------------------

setup=""
hold=""
for corner in slow_1p08V_125C fast_1p32V_m40C; do
    report=$run/timing_$corner.log
    CORNER_LIB=$platform_dir/lib/sg13g2_stdcell_$corner.lib RESULTS=$results SDC=$design/constraint.sdc \
        openroad -exit -no_init -threads $threads "$design/final_timing.tcl" >"$report" 2>&1 \
        || fail "the timing read-out at $corner failed, see $report"
    grep -qi 'warning\|error' "$report" && fail "the timing read-out at $corner has warnings, see $report"

    corner_setup=$(awk '$1 == "worst" && $3 == "max" { print $4 }' "$report")
    corner_hold=$(awk '$1 == "worst" && $3 == "min" { print $4 }' "$report")
    for slack in "$corner_setup" "$corner_hold"; do
        [[ $slack =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no worst slack in $report"
    done
    setup=$(printf '%s\n' $setup "$corner_setup" | sort -g | head -n 1)
    hold=$(printf '%s\n' $hold "$corner_hold" | sort -g | head -n 1)
done

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
