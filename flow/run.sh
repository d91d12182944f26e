#!/usr/bin/env bash
# ============================================================================
# run.sh  Trim search logic through the stock flow and OpenSTA
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
cores=${NUM_CORES:-3}
work=$out/orfs
platform=ihp-sg13g2

fail() {
    echo "cal-flow: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
for tool in make yosys openroad sta; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

rm -rf "$work"
mkdir -p "$work"
results=$work/results/$platform/regata_cal/base
reports=$work/reports/$platform/regata_cal/base
logs=$work/logs/$platform/regata_cal/base

# Stop before GDS merge and LVS, which sign-off does not read from this run.
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" NUM_CORES="$cores" \
    "$results/6_final.v" > "$out/flow.log" 2>&1 \
    || { tail -n 30 "$out/flow.log" >&2; fail "the flow stopped, see $out/flow.log"; }
for file in 6_final.v 6_final.spef; do
    [[ -s $results/$file ]] || fail "the flow wrote no $file"
done

# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------

# Detailed routing lists every violation left after its last pass, and the
# stage log gives the same count, so a report that went missing shows.
drc_report=$reports/5_route_drc.rpt
[[ -f $drc_report ]] || fail "detailed routing wrote no $drc_report"
violations=$(grep -c "^violation type" "$drc_report" || true)
logged=$(sed -nE 's/.*Number of violations = ([0-9]+).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[[ $logged =~ ^[0-9]+$ ]] || fail "no violation count in $logs/5_2_route.log"
(( violations == logged )) || fail "$drc_report lists $violations violations, the log $logged"

# ----------------------------------------------------------------------------
# OpenSTA, one corner at a time
# ----------------------------------------------------------------------------

declare -A libraries=(
    [slow]=$FLOW_HOME/platforms/$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$FLOW_HOME/platforms/$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
    CAL_CORNER=$corner CAL_LIBERTY=${libraries[$corner]} CAL_NETLIST=$results/6_final.v \
        CAL_SPEF=$results/6_final.spef CAL_SDC=$root/flow/constraint.sdc \
        sta -no_splash -no_init -exit "$root/flow/sta.tcl" > "$out/sta_$corner.log" 2>&1 \
        || { tail -n 20 "$out/sta_$corner.log" >&2; fail "OpenSTA failed at $corner"; }
done

figure() {
    local value
    value=$(grep -hE "^$1 = " "$out"/sta_*.log | awk '{print $3}' | head -n 1)
    [[ $value =~ ^-?[0-9.]+$ ]] || fail "OpenSTA printed no $1"
    echo "$value"
}

setup_slow=$(figure setup_slack_slow_ns)
setup_fast=$(figure setup_slack_fast_ns)
hold_slow=$(figure hold_slack_slow_ns)
hold_fast=$(figure hold_slack_fast_ns)
area=$(figure area_slow_um2)
cells=$(figure cells_slow)

worst() {
    awk -v a="$1" -v b="$2" 'BEGIN { print (a < b ? a : b) }'
}

echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "violations = $violations"
echo "setup_slack_ns = $(worst "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(worst "$hold_slow" "$hold_fast")"
echo "area_um2 = $area"
echo "cells = $cells"
