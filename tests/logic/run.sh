#!/usr/bin/env bash
# Range control bench and reset test
set -euo pipefail
cd "$(dirname "$0")/../.."

what=${1:-all}
case "$what" in
  all | bench | reset) ;;
  *) echo "usage: tests/logic/run.sh [all|bench|reset]"; exit 2 ;;
esac
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "logic: $tool is missing"; exit 1; }
done

# compile one test, run it, and insist on its end marker and its one figure
run_test() {
  local name=$1 top=$2 figure=$3 marker=$4
  shift 4
  echo "logic: compiling $top"
  iverilog -g2012 -Wall -o "$out/$name.vvp" -s "$top" "$@"
  echo "logic: running $top"
  vvp -n "$out/$name.vvp" | tee "$out/$name.log"
  grep -qx "$marker" "$out/$name.log" || { echo "logic: $top did not finish"; exit 1; }
  [ "$(grep -c "^$figure = [0-9][0-9]*$" "$out/$name.log")" = 1 ] ||
    { echo "logic: $top printed no single $figure"; exit 1; }
}

if [ "$what" != reset ]; then
  run_test bench range_ctrl_tb failures "logic: bench done" \
    tests/logic/range_ctrl_tb.sv rtl/range_ctrl.sv model/mixer.sv
fi
if [ "$what" != bench ]; then
  run_test reset range_ctrl_reset_tb unknown_outputs "reset_test: done" \
    tests/logic/range_ctrl_reset_tb.sv rtl/range_ctrl.sv
fi
