#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
    mkdir -p "$SIGNOFF_DIR"
    work=$(cd "$SIGNOFF_DIR" && pwd)/flow
else
    work=$root/build/flow
fi
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/whaslice_counter/base
reports=$work/reports/sky130hd/whaslice_counter/base
logs=$work/logs/sky130hd/whaslice_counter/base

fail() {
    echo "flow: $1" >&2
    [ -f "${2:-}" ] && tail -20 "$2" >&2
    exit 1
}

# PLACE AND ROUTE
# A stale step would survive a change of the RTL or the SDC, so every run
# starts from an empty work folder.
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish drc > "$work/make.log" 2>&1 || fail "make failed" "$work/make.log"

# ROUTING AND ANTENNA VIOLATIONS
metric() {
    sed -n "s/^[[:space:]]*\"$1\": *\([0-9][0-9]*\),*$/\1/p" "$logs/5_2_route.json" | tail -1
}
route=$(metric detailedroute__route__drc_errors)
antenna=$(metric detailedroute__antenna__violating__nets)
[ -n "$route" ] || fail "no routing violation count in 5_2_route.json"
[ -n "$antenna" ] || fail "no antenna count in 5_2_route.json"

# KLAYOUT DRC ON THE GDS
drc=$reports/6_drc.lyrdb
grep -q '</report-database>' "$drc" 2>/dev/null || fail "KLayout DRC report missing or cut short"
klayout=$(grep -c '<item>' "$drc" || true)

# SLACK AT EACH CORNER
# One corner is loaded in each session, with the parasitics that the flow
# extracted from the routed design and the derates of the SDC.
for corner in slow fast; do
    case $corner in
        slow) lib=$library/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) lib=$library/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    log=$work/slack_$corner.log
    SLACK_LIB=$lib SLACK_RESULTS=$results SLACK_SDC=$root/flow/constraint.sdc \
        openroad -no_init -exit "$root/flow/slack.tcl" > "$log" 2>&1 || fail "timing at $corner failed" "$log"
    for check in setup hold; do
        value=$(sed -n "s/^worst $check \(-\{0,1\}[0-9][0-9.]*\)$/\1/p" "$log")
        [ -n "$value" ] || fail "no $check slack in $log"
        eval "${check}_$corner=\$value"
    done
done

# FIGURES
worst() {
    awk -v a="$1" -v b="$2" 'BEGIN { printf "%.3f\n", (a + 0 < b + 0) ? a : b }'
}
echo "setup_slack_ns = $(worst "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(worst "$hold_slow" "$hold_fast")"
echo "violations = $((route + antenna + klayout))"
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "route_violations = $route"
echo "antenna_violations = $antenna"
echo "klayout_violations = $klayout"
