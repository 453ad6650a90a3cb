#!/usr/bin/env bash
# Measurement library tests
set -u
cd "$(dirname "$0")/.."
out=build/tests/measure
mkdir -p "$out"
passed=0
failed=0

# shared pass, fail and figure helpers
source tests/lib/check.sh

# run the known-answer deck
echo "running measure_known"
if ! ngspice -b tests/cases/measure_known.sp >"$out/known.log" 2>&1; then
  check measure_known "ngspice exited non-zero"
fi
grep -q -i "error" "$out/known.log" && check measure_known_clean "ngspice printed an error"
near "$out/known.log" case_if_amp 0.3 0.003
near "$out/known.log" case_if_phase -60 1
near "$out/known.log" case_rf_amp 0.5 0.005
near "$out/known.log" case_if_phase_negated 120 1
near "$out/known.log" case_pm 52.56 1
near "$out/known.log" case_fu_mhz 78.61e6 1e6
near "$out/known.log" case_pm_negated 232.56 1

# run the two-period DFT deck
echo "running measure_windowed"
if ! ngspice -b tests/cases/measure_windowed.sp >"$out/windowed.log" 2>&1; then
  check measure_windowed "ngspice exited non-zero"
fi
grep -q -i "error" "$out/windowed.log" && check measure_windowed_clean "ngspice printed an error"
near "$out/windowed.log" case_windowed_amp 0.3004 0.0003
near "$out/windowed.log" case_windowed_phase -60 0.5
near "$out/windowed.log" case_plain_amp 0.3093 0.0005

# run the duty-cycle deck: unequal edges in both orders
echo "running measure_duty"
if ! ngspice -b tests/cases/measure_duty.sp >"$out/duty.log" 2>&1; then
  check measure_duty "ngspice exited non-zero"
fi
grep -q -i "error" "$out/duty.log" && check measure_duty_clean "ngspice printed an error"
near "$out/duty.log" case_duty_a_pct 45 0.05
near "$out/duty.log" case_rise_a_ps 40 0.5
near "$out/duty.log" case_fall_a_ps 20 0.5
near "$out/duty.log" case_duty_b_pct 55 0.05
near "$out/duty.log" case_rise_b_ps 20 0.5
near "$out/duty.log" case_fall_b_ps 40 0.5

# run the loop, extreme and settling deck
echo "running measure_known_loops"
if ! ngspice -b tests/cases/measure_known_loops.sp >"$out/known_loops.log" 2>&1; then
  check measure_known_loops "ngspice exited non-zero"
fi
grep -q -i "error" "$out/known_loops.log" && check measure_known_loops_clean "ngspice printed an error"
near "$out/known_loops.log" case_loop_pm 52.56 1
near "$out/known_loops.log" case_loop_fu_mhz 78.61e6 1e6
near "$out/known_loops.log" case_below_pm 180 0.001
near "$out/known_loops.log" case_below_fu 0 0.001
near "$out/known_loops.log" case_below_dc_db -6.02 0.01
near "$out/known_loops.log" case_below_negated_pm 180 0.001
near "$out/known_loops.log" case_latch_pm -60 1
near "$out/known_loops.log" case_latch_fu_mhz 1.732e6 0.02e6
near "$out/known_loops.log" case_min_forward 47.5 0.001
near "$out/known_loops.log" case_max_forward 63.25 0.001
near "$out/known_loops.log" case_min_reverse 47.5 0.001
near "$out/known_loops.log" case_max_reverse 63.25 0.001
near "$out/known_loops.log" case_min_spread 30 0.001
near "$out/known_loops.log" case_max_spread 70 0.001
near "$out/known_loops.log" case_settle_up_us 2.996 0.02
near "$out/known_loops.log" case_settle_down_us 4.593 0.02

# check that the below-unity rule says so in the log
if grep -q "half-gain loop gain stays below unity, margin 180" "$out/known_loops.log"; then
  check below_unity_message ok
else
  check below_unity_message "no below-unity line"
fi

# run the decks whose input is missing or garbled: no figure may come out
for name in measure_missing measure_garbled measure_loop_missing measure_loop_real measure_loop_above \
  measure_extreme_missing measure_extreme_complex measure_settle_ac measure_windowed_span \
  measure_duty_partial measure_duty_stuck measure_duty_missing; do
  echo "running $name"
  ngspice -b "tests/cases/$name.sp" >"$out/$name.log" 2>&1
  value=$(awk '$1 ~ /^case_/ && $2 == "=" && NF == 3 {print $3}' "$out/$name.log")
  if [ -n "$value" ]; then
    check "$name" "printed $value from a bad input"
  elif ! grep -q -i "error" "$out/$name.log"; then
    check "$name" "no error reported"
  else
    check "$name" ok
  fi
done

echo "measure: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
