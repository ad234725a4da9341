#!/usr/bin/env bash
# fc_ctrl through the stock ORFS flow into RUN_FOLDER, then timed one library corner at a time
# usage: scripts/flow.sh RUN_FOLDER
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
run="${1:?usage: scripts/flow.sh RUN_FOLDER}"
mkdir -p "$run"
run="$(cd "$run" && pwd)"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
cores="${NUM_CORES:-$(nproc)}"
platform="$FLOW_HOME/platforms/ihp-sg13g2"

fail() {
    echo "flow: $*" >&2
    exit 1
}

# the flow's own copies, outside the repository
rm -rf "$run/design" "$run/work" "$run/sta_slow.log" "$run/sta_fast.log" "$run/fc_ctrl.spice"
mkdir -p "$run/design" "$run/work"
cp "$root"/flow/config.mk "$root"/flow/fc_ctrl.sdc "$root"/flow/*.tcl "$root/rtl/fc_ctrl.sv" "$run/design/"

make -C "$run/work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$run/design/config.mk" \
    WORK_HOME="$run/work" NUM_CORES="$cores" > "$run/flow.log" 2>&1 || {
    tail -n 30 "$run/flow.log" >&2
    fail "ORFS failed, see $run/flow.log"
}
results="$run/work/results/ihp-sg13g2/fc_ctrl/base"
reports="$run/work/reports/ihp-sg13g2/fc_ctrl/base"
logs="$run/work/logs/ihp-sg13g2/fc_ctrl/base"
for file in "$results/6_final.v" "$results/6_final.odb" "$results/6_final.spef" \
    "$reports/5_route_drc.rpt" "$logs/5_2_route.json"; do
    [ -f "$file" ] || fail "missing $file"
done

# detailed router's violations: its report and its metric must agree
drc_listed=$(grep -c "violation type:" "$reports/5_route_drc.rpt" || true)
drc_metric=$(sed -n 's/^[[:space:]]*"detailedroute__route__drc_errors": *\([0-9][0-9]*\),\{0,1\}$/\1/p' "$logs/5_2_route.json")
[ -n "$drc_metric" ] || fail "no detailedroute__route__drc_errors in $logs/5_2_route.json"
[ "$drc_listed" -eq "$drc_metric" ] || fail "route DRC report lists $drc_listed, metric says $drc_metric"

# each library corner alone, the SDC as committed; any warning (a name that matches nothing,
# a missing delay) fails
declare -A slack
for corner in slow fast; do
    case $corner in
        slow) lib="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) lib="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    STA_LIB="$lib" STA_RESULTS="$results" STA_SDC="$run/design/fc_ctrl.sdc" \
        openroad -exit -no_init "$run/design/sta.tcl" > "$run/sta_$corner.log" 2>&1 ||
        fail "STA at $corner failed, see $run/sta_$corner.log"
    if grep -qi "warning\|error" "$run/sta_$corner.log"; then
        grep -i "warning\|error" "$run/sta_$corner.log" >&2
        fail "STA at $corner warns, see $run/sta_$corner.log"
    fi
    for check in setup hold; do
        value=$(sed -n "s/^${check}_slack = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p" "$run/sta_$corner.log")
        [ -n "$value" ] || fail "no $check slack at $corner in $run/sta_$corner.log"
        slack[${check}_$corner]=$value
    done
done

# the transistor-level netlist for the channel's benches
python3 "$root/scripts/ctrl_netlist.py" "$results/6_final.v" "$run/fc_ctrl.spice" || fail "no SPICE netlist"

echo "route_drc_violations = $drc_metric"
for corner in slow fast; do
    echo "setup_slack_${corner}_ns = ${slack[setup_$corner]}"
    echo "hold_slack_${corner}_ns = ${slack[hold_$corner]}"
done
