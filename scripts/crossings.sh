#!/usr/bin/env bash
# Crossings of the specification's ranges
set -euo pipefail
cd "$(dirname "$0")/.."
config=crossings/crossings.toml
out=${CROSSINGS_OUT:-build/crossings}
record=${1:-build/crossings/crossings.md}
benches=${CROSSINGS_BENCHES:-"s11 ifbw stability startup compress chain"}
corners="ss_cold_low ff_hot_low_supply ff_hot_high ss_hot_high"
mkdir -p "$out"

# run every bench at every crossing, four simulations at a time
echo "crossings: $benches at $corners"
failed=0
for bench in $benches; do
  echo "crossings: running $bench"
  if ! signoff sim "$config" "$bench" --out "$out/$bench" >"$out/$bench.log" 2>&1; then
    echo "crossings: $bench failed, see $out/$bench.log"
    failed=1
  fi
done

# read one figure of one run, or a dash when it is missing
figure() {
  local log="$out/$1/spec/$1/$2/run.log"
  local value=""
  [ -f "$log" ] && value=$(awk -v key="$3" '$1 == key && $2 == "=" && NF == 3 {print $3}' "$log" | tail -n 1)
  if [ -n "$value" ]; then printf "%.4g" "$value"; else echo "missing"; fi
}

# write the table, one row a figure
{
  echo "| Figure | $(echo $corners | sed 's/ / | /g') |"
  echo "|---|---|---|---|---|"
  for bench in $benches; do
    names=$(cat "$out/$bench"/spec/"$bench"/*/run.log 2>/dev/null |
      awk '$2 == "=" && NF == 3 && $1 ~ /^[a-z][a-z0-9_]*$/ {print $1}' | awk '!seen[$0]++')
    for name in $names; do
      row="| $bench.$name |"
      for corner in $corners; do
        row="$row $(figure "$bench" "$corner" "$name") |"
      done
      echo "$row"
    done
  done
} >"$record"
cat "$record"
echo "crossings: table written to $record"
exit "$failed"
