#!/usr/bin/env bash
# Range control through the stock flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

# check the kit
for var in FLOW_HOME PDK_ROOT; do
  [ -n "${!var:-}" ] || { echo "flow: $var is not set"; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no Makefile in $FLOW_HOME"; exit 1; }
for tool in yosys openroad; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is missing"; exit 1; }
done

lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
fast_lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
work=$root/build/flow/work
out=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$out"

# run the flow from a clean folder
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
echo "flow: running ORFS on range_ctrl in build/flow/work"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    NUM_CORES="${NUM_CORES:-2}" >"$out/flow.log" 2>&1); then
  tail -n 40 "$out/flow.log"
  echo "flow: ORFS failed, log in $out/flow.log"
  exit 1
fi
flow_s=$(( $(date +%s) - start ))
echo "flow: ORFS done after $flow_s s"

results=$work/results/sky130hd/range_ctrl/base
reports=$work/reports/sky130hd/range_ctrl/base
logs=$work/logs/sky130hd/range_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" \
    "$logs/5_2_route.json" "$logs/6_report.json"; do
  [ -f "$file" ] || { echo "flow: $file is missing"; exit 1; }
done

# time each corner alone on the routed database
status=0
declare -A figure
for corner in slow fast; do
  lib_var=${corner}_lib
  antenna=0
  [ "$corner" = slow ] && antenna=1
  echo "flow: timing the routed database at the $corner corner ($(basename "${!lib_var}"))"
  if ! STA_LIB=${!lib_var} STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef \
      STA_SDC=$root/flow/constraint.sdc STA_ANTENNA=$antenna \
      openroad -no_init -no_splash -exit "$root/flow/sta.tcl" >"$out/sta_$corner.log" 2>&1; then
    echo "flow: OpenSTA failed at the $corner corner, log in $out/sta_$corner.log"
    status=1
    continue
  fi
  if grep -q '^Warning: There \(is\|are\) ' "$out/sta_$corner.log"; then
    grep '^Warning: There' "$out/sta_$corner.log"
    echo "flow: the constraints leave paths unchecked at the $corner corner"
    status=1
  fi
  for kind in setup hold; do
    value=$(sed -n "s/^sta: ${kind}_slack = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p" "$out/sta_$corner.log")
    if [ "$(printf '%s\n' "$value" | grep -c .)" != 1 ]; then
      echo "flow: no $kind slack in $out/sta_$corner.log"
      status=1
    else
      figure[${kind}_slack_${corner}_ns]=$value
    fi
  done
  if [ "$corner" = slow ]; then
    value=$(sed -n 's/^\[INFO ANT-0002\] Found \([0-9][0-9]*\) net violations\.$/\1/p' "$out/sta_$corner.log")
    if [ "$(printf '%s\n' "$value" | grep -c .)" != 1 ]; then
      echo "flow: no antenna count in $out/sta_$corner.log"
      status=1
    else
      antenna_nets=$value
    fi
  fi
done

# read the detailed router's violation count
drc=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.json")
if [ "$(printf '%s\n' "$drc" | grep -c .)" != 1 ]; then
  echo "flow: no DRC count in $logs/5_2_route.json"
  status=1
fi
listed=0
[ -s "$reports/5_route_drc.rpt" ] && listed=1
if [ -n "$drc" ] && [ "$(( drc > 0 ))" != "$listed" ]; then
  echo "flow: the router's count ($drc) disagrees with its report"
  status=1
fi

# count the cells
cells=$(sed -n 's/.*"finish__design__instance__count__stdcell": *\([0-9][0-9]*\).*/\1/p' "$logs/6_report.json")
taps=$(sed -n 's/.*"finish__design__instance__count__class:tap_cell": *\([0-9][0-9]*\).*/\1/p' "$logs/6_report.json")
if [ -n "$cells" ] && [ -n "$taps" ]; then
  echo "flow: $(( cells - taps )) cells, besides $taps taps and the fill"
fi

# print the figures
for name in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns; do
  [ -n "${figure[$name]:-}" ] && echo "$name = ${figure[$name]}"
done
if [ -n "$drc" ] && [ -n "${antenna_nets:-}" ]; then
  echo "flow: $drc detailed-route violations, $antenna_nets nets with antenna violations"
  echo "route_violations = $(( drc + antenna_nets ))"
fi
echo "flow: wall time $(( $(date +%s) - start )) s"
exit $status
