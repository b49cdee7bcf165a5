#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_flow.sh   trim search through the stock flow, slack and violations
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
# yosys-abc hangs where TERM is unset or dumb, or where TMPDIR is long
export TMPDIR=/tmp
case ${TERM:-dumb} in
    dumb) export TERM=xterm ;;
esac
export SAR_ROOT=$root

fail() { echo "error: $*" >&2; exit 1; }

[ -f "$root/rtl/zinap_trim_sar.sv" ] || fail "run from the project root"
[ -f "$FLOW_HOME/Makefile" ] || fail "no flow at $FLOW_HOME"
for tool in openroad yosys make; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done

# fresh work area, so no figure comes from an earlier run
work=$root/build/flow_sar
rm -rf "$work"
mkdir -p "$work"

# flow
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/sar/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1 \
    || { tail -n 30 "$work/flow.log" >&2; fail "flow failed, log in $work/flow.log"; }
echo "flow_seconds = $(( $(date +%s) - start ))"

results=$work/results/ihp-sg13g2/zinap_trim_sar/base
logs=$work/logs/ihp-sg13g2/zinap_trim_sar/base
for file in 6_final.odb 6_final.sdc 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "flow left no $file"
done

# routing violations of the last detailed-routing iteration
route_log=$logs/5_2_route.log
[ -s "$route_log" ] || fail "no detailed routing log"
violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' "$route_log" | tail -n 1)
[ -n "$violations" ] || fail "no violation count in $route_log"
echo "route_violations = $violations"

# derated slack, one library corner loaded at a time
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    report=$work/timing_$corner.log
    TIMING_LIB=$liberty TIMING_ODB=$results/6_final.odb \
    TIMING_SDC=$results/6_final.sdc TIMING_SPEF=$results/6_final.spef \
        openroad -no_init -no_splash -exit "$root/flow/sar/final_timing.tcl" \
        > "$report" 2>&1 || { tail -n 20 "$report" >&2; fail "timing at $corner failed"; }
    setup=$(sed -n 's/^setup_slack = \(.*\)$/\1/p' "$report")
    hold=$(sed -n 's/^hold_slack = \(.*\)$/\1/p' "$report")
    number='^-?[0-9]+(\.[0-9]+)?$'
    [[ $setup =~ $number && $hold =~ $number ]] || fail "no slack in $report"
    worst=$(awk -v s="$setup" -v h="$hold" 'BEGIN { print (s < h) ? s : h }')
    echo "setup_${corner}_ns = $setup"
    echo "hold_${corner}_ns = $hold"
    echo "slack_${corner}_ns = $worst"
done
