#!/usr/bin/env bash
# habsp_ctrl through the stock OpenROAD flow, then its sign-off timing one corner at a time
set -euo pipefail

cd "$(dirname "$0")/../.."
root=$PWD
work=$root/build/flow
results=$work/results/ihp-sg13g2/habsp_ctrl/base
reports=$work/reports/ihp-sg13g2/habsp_ctrl/base
sdc=$root/logic/flow/habsp_ctrl.sdc
logs=$work/logs/ihp-sg13g2/habsp_ctrl/base

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Tools
for tool in openroad yosys make; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
platform=$FLOW_HOME/platforms/ihp-sg13g2
[ -f "$FLOW_HOME/Makefile" ] && [ -d "$platform" ] || fail "no flow for ihp-sg13g2 under $FLOW_HOME"

# Every run starts clean, so nothing from an older netlist is read
rm -rf "$work"
mkdir -p "$work"

# Stock flow up to the final netlist and its extracted parasitics. The GDS and
# the flow's own LVS are left out.
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/logic/flow/config.mk" HABSP_ROOT="$root" WORK_HOME="$work" NUM_CORES=8 \
    "$results/6_final.v" > "$work/flow.log" 2>&1 ||
    { tail -n 30 "$work/flow.log" >&2; fail "the stock flow failed, see $work/flow.log"; }

for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
    [ -f "$file" ] || fail "missing $file"
done

# Sign-off timing: slow Liberty for setup, fast for hold
declare -A liberty=(
    [slow]=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
    HABSP_RESULTS=$results HABSP_CORNER=$corner HABSP_LIBERTY=${liberty[$corner]} HABSP_SDC=$sdc \
        HABSP_FIGURES=$work/timing_$corner.txt HABSP_ANTENNA_REPORT=$work/antennas.rpt \
        openroad -no_init -exit "$root/logic/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 ||
        fail "timing at the $corner corner failed, see $work/timing_$corner.log"
done

figure() {
    local value
    value=$(sed -n "s/^$1 = \(-\{0,1\}[0-9.]*\)$/\1/p" "$work/timing_$2.txt")
    [ -n "$value" ] || fail "no $1 in $work/timing_$2.txt"
    echo "$value"
}

setup_slack=$(figure setup_slack_ns slow)
hold_slack=$(figure hold_slack_ns fast)
setup_slack_fast=$(figure setup_slack_ns fast)
hold_slack_slow=$(figure hold_slack_ns slow)
cells=$(figure cells slow)
area=$(figure area_um2 slow)
antennas=$(figure antenna_violations slow)

# Both crossings must be timed at every endpoint
for crossing in gray release; do
    endpoints=$(figure ${crossing}_endpoints slow)
    paths=$(figure ${crossing}_paths slow)
    [ "$endpoints" -gt 0 ] || fail "no $crossing endpoints in the netlist"
    [ "$paths" -eq "$endpoints" ] ||
        fail "report_checks finds paths to $paths of the $endpoints $crossing endpoints, see $work/timing_slow.log"
done
gray_slack=$(figure gray_slack_ns slow)
release_slack=$(figure release_slack_ns slow)

# Routing violations left by the detailed router, and antenna violations. The
# report is empty when the router ends clean, so its count must agree with
# the router's own last count.
drc=$(grep -c '^ *violation type:' "$reports/5_route_drc.rpt" || true)
router_drc=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\./\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$router_drc" ] || fail "no violation count in $logs/5_2_route.log"
[ "$router_drc" -eq "$drc" ] ||
    fail "the router counts $router_drc violations and $reports/5_route_drc.rpt lists $drc"

echo "setup_slack_ns = $setup_slack"
echo "hold_slack_ns = $hold_slack"
echo "route_violations = $((drc + antennas))"
echo "setup_slack_fast_ns = $setup_slack_fast"
echo "hold_slack_slow_ns = $hold_slack_slow"
echo "gray_slack_ns = $gray_slack"
echo "release_slack_ns = $release_slack"
echo "cells = $cells"
echo "area_um2 = $area"

# Run cost
sh benches/run_cost.sh $$ || fail "no run cost"

# No row reads setup at the fast corner or hold at the slow one, but neither
# may be negative either
for slack in "$setup_slack_fast" "$hold_slack_slow"; do
    awk -v slack="$slack" 'BEGIN { exit !(slack < 0) }' &&
        fail "negative slack at the other corner: setup at fast $setup_slack_fast ns, hold at slow $hold_slack_slow ns"
done
exit 0
