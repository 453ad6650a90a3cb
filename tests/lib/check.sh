# Test helpers, sourced by the test scripts

check() {
  local name=$1 verdict=$2
  if [ "$verdict" = ok ]; then
    passed=$((passed + 1)); echo "PASS $name"
  else
    failed=$((failed + 1)); echo "FAIL $name: $verdict"
  fi
}

# read one printed figure, empty when missing
figure() {
  awk -v key="$2" '$1 == key && $2 == "=" && NF == 3 {print $3}' "$1" | tail -n 1
}

# compare a figure with its known answer
near() {
  local log=$1 key=$2 want=$3 tol=$4 got
  got=$(figure "$log" "$key")
  if [ -z "$got" ]; then check "$key" "no figure"; return; fi
  if awk -v g="$got" -v w="$want" -v t="$tol" 'BEGIN {d = g - w; if (d < 0) d = -d; exit !(d <= t)}'; then
    check "$key" ok
  else
    check "$key" "got $got, want $want +/- $tol"
  fi
}
