#!/usr/bin/env bash
# Long pre-roll agreement runs
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/preroll
record=doc/preroll.md
mkdir -p "$out"

# read one figure from the run logs of a signoff sim folder
figure() {
  local value
  value=$(cat "$1"/spec/*/*/run.log | awk -v key="$2" '$1 == key && $2 == "=" {print $3}' | tail -n 1)
  [ -n "$value" ] || { echo "preroll: no $2 in $1" >&2; exit 1; }
  echo "$value"
}

echo "preroll: chain at tt, CI pre-roll and 1.5 us pre-roll"
signoff sim signoff/mixer.toml chain --corner tt --out "$out/chain_short" | tee "$out/chain_short.log"
signoff sim signoff/mixer.toml chain --corner tt --at preroll_ns=1500 --out "$out/chain_long" | tee "$out/chain_long.log"

echo "preroll: supply at tt, one mismatch sample, CI pre-roll and 1.2 us pre-roll"
signoff sim signoff/mixer.toml supply --corner tt --samples 1 --out "$out/supply_short" | tee "$out/supply_short.log"
signoff sim signoff/mixer.toml supply --corner tt --samples 1 --at preroll_ns=1200 --out "$out/supply_long" | tee "$out/supply_long.log"

# write the record
{
  echo "# Pre-roll agreement"
  echo
  echo "Written by scripts/preroll.sh (make preroll) on $(date -u +%Y-%m-%d). Schematic, typical corner."
  echo
  echo "| Figure | CI pre-roll | Long pre-roll | Difference | Allowed |"
  echo "|---|---|---|---|---|"
  for name in gain_high_db gain_low_db range_step_db; do
    short=$(figure "$out/chain_short" "$name")
    long=$(figure "$out/chain_long" "$name")
    diff=$(awk -v a="$short" -v b="$long" 'BEGIN {d = a - b; if (d < 0) d = -d; printf "%.3f", d}')
    echo "| chain.$name | $short | $long | $diff | 0.05 |"
  done
  short=$(figure "$out/supply_short" psrr_db)
  long=$(figure "$out/supply_long" psrr_db)
  diff=$(awk -v a="$short" -v b="$long" 'BEGIN {d = a - b; if (d < 0) d = -d; printf "%.2f", d}')
  echo "| supply.psrr_db, sample 1 | $short | $long | $diff | 1 |"
} > "$record"
cat "$record"
