#!/usr/bin/env bash
# Noise combination tests
set -u
cd "$(dirname "$0")/.."
out=build/tests/noise
mkdir -p "$out"
passed=0
failed=0

# shared pass, fail and figure helpers
source tests/lib/check.sh

# run the known-answer and bad-input deck
echo "running noise_known"
log=$out/known.log
if ! ngspice -b tests/cases/noise_known.sp >"$log" 2>&1; then
  check noise_known "ngspice exited non-zero"
fi

# check the combination against the answers worked by hand
near "$log" case_known_nf_db 4.9751 0.002
near "$log" case_pre_nv 1.24116 0.0005
near "$log" case_post_nv 0.684437 0.0005
near "$log" case_source_nv 0.96794 0.0005
near "$log" case_pre_pct 76.6815 0.01
near "$log" case_match_db -2.49877 0.001
near "$log" case_conversion_db 18.5884 0.001

# check that every bad input stops the combination with its own message
for pair in "missing:not every input exists" "garbled:an input has the wrong number of values" \
  "negative:an input is zero or negative" "complex:an input is complex"; do
  name=${pair%%:*}
  message=${pair#*:}
  value=$(figure "$log" "case_${name}_nf_db")
  if [ -n "$value" ]; then
    check "noise_$name" "printed $value from a bad input"
  elif ! grep -q "noise: error, $message" "$log"; then
    check "noise_$name" "no error reported"
  else
    check "noise_$name" ok
  fi
done

# the good case must not report an error of its own
errors=$(grep -c "noise: error" "$log")
if [ "$errors" -eq 4 ]; then
  check noise_error_count ok
else
  check noise_error_count "$errors error lines, want one for each of the 4 bad cases"
fi

echo "noise: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
