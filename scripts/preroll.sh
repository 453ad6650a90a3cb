#!/usr/bin/env bash
# Long pre-roll agreement runs
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/preroll
record=doc/preroll.md
mkdir -p "$out"

# read one figure from the run logs of a signoff sim folder, optionally of one run
figure() {
  local value
  value=$(cat "$1"/spec/*/${3:-*}/run.log | awk -v key="$2" '$1 == key && $2 == "=" {print $3}' | tail -n 1)
  [ -n "$value" ] || { echo "preroll: no $2 in $1" >&2; exit 1; }
  echo "$value"
}

# run the four simulations side by side
echo "preroll: chain at tt with the CI pre-roll and with 1.5 us"
echo "preroll: supply at tt, mismatch samples 1 and 2, with the CI pre-roll and with 1.2 us"
signoff sim signoff/mixer.toml chain --corner tt --samples 0 --out "$out/chain_short" >"$out/chain_short.log" 2>&1 &
signoff sim signoff/mixer.toml chain --corner tt --samples 0 --at preroll_ns=1500 --out "$out/chain_long" >"$out/chain_long.log" 2>&1 &
signoff sim signoff/mixer.toml supply --corner tt --samples 2 --out "$out/supply_short" >"$out/supply_short.log" 2>&1 &
signoff sim signoff/mixer.toml supply --corner tt --samples 2 --at preroll_ns=1200 --out "$out/supply_long" >"$out/supply_long.log" 2>&1 &
wait
cat "$out"/*.log

# write the record
{
  echo "# Pre-roll agreement"
  echo
  echo "Written by scripts/preroll.sh (make preroll) on $(date -u +%Y-%m-%d). Typical corner, mixer_core extracted from its layout with wiring capacitance, the other cells from the schematic."
  echo
  echo "| Figure | CI pre-roll | Long pre-roll | Difference | Allowed |"
  echo "|---|---|---|---|---|"
  for name in gain_high_db gain_low_db range_step_db; do
    short=$(figure "$out/chain_short" "$name")
    long=$(figure "$out/chain_long" "$name")
    diff=$(awk -v a="$short" -v b="$long" 'BEGIN {d = a - b; if (d < 0) d = -d; printf "%.3f", d}')
    echo "| chain.$name | $short | $long | $diff | 0.05 |"
  done
  short=$(figure "$out/supply_short" psrr_db "tt*sample_1*")
  long=$(figure "$out/supply_long" psrr_db "tt*sample_1*")
  diff=$(awk -v a="$short" -v b="$long" 'BEGIN {d = a - b; if (d < 0) d = -d; printf "%.2f", d}')
  echo "| supply.psrr_db, sample 1 | $short | $long | $diff | 1 |"
} > "$record"
cat "$record"
