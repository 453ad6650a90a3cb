#!/usr/bin/env bash
# LO drive sweep of the whole chain at ss_cold
set -euo pipefail
cd "$(dirname "$0")/.."
out=${LO_SWEEP_OUT:-build/lo_sweep}
record=${1:-doc/lo_sweep.md}
drops="0 2 4 6 8"

# source EMF a side for a drop below 0 dBm (0.447 V), written as signoff names its run folder
level() {
  awk -v d="$1" 'BEGIN {printf "%.4g", 0.447 * 10 ^ (-d / 20)}'
}
levels=""
for drop in $drops; do
  levels="$levels,$(level "$drop")"
done
levels=${levels#,}

# run the step bench once a level, high and low range, five at a time
echo "lo-sweep: step bench at ss_cold, a_lo = $levels"
status=0
signoff sim benches/lo_sweep.toml step --corner ss_cold --samples 0 --at "a_lo=$levels" -j 5 --out "$out" >"$out.log" 2>&1 || status=$?
tail -n 3 "$out.log"

# read one figure of one level, or a dash when the run printed none
figure() {
  local log value
  log="$out/spec/step/ss_cold_a_lo_$1/run.log"
  [ -f "$log" ] || log=""
  value=""
  [ -n "$log" ] && value=$(awk -v key="$2" '$1 == key && $2 == "=" && NF == 3 {print $3}' "$log" | tail -n 1)
  if [ -n "$value" ]; then printf "%.2f" "$value"; else echo "-"; fi
}

# write the table
nominal=$(figure "$(level 0)" chain_gain_high_db)
{
  echo "Written by scripts/lo_sweep.sh (make lo-sweep) on $(date -u +%Y-%m-%d) from \`signoff sim benches/lo_sweep.toml step --corner ss_cold --samples 0 --at a_lo=$levels\`."
  echo "ss_cold (ss, 1.62 V, -40 C, high R and C), drawn cells extracted with their wiring capacitance, the others from their schematics."
  echo
  echo "| LO below 0 dBm (dB) | Source EMF a side (V) | Duty p / n (%) | Rise p / n (ps) | Fall p / n (ps) | High-range gain (dB) | Against 0 dBm (dB) |"
  echo "|---|---|---|---|---|---|---|"
  for drop in $drops; do
    emf=$(level "$drop")
    gain=$(figure "$emf" chain_gain_high_db)
    change="-"
    if [ "$gain" != "-" ] && [ "$nominal" != "-" ]; then change=$(awk -v g="$gain" -v n="$nominal" 'BEGIN {printf "%+.2f", g - n}'); fi
    echo "| $drop | $emf | $(figure "$emf" lo_duty_p_pct) / $(figure "$emf" lo_duty_n_pct) | $(figure "$emf" lo_rise_p_ps) / $(figure "$emf" lo_rise_n_ps) | $(figure "$emf" lo_fall_p_ps) / $(figure "$emf" lo_fall_n_ps) | $gain | $change |"
  done
} >"$out.md"
cat "$out.md"

# keep the record, failures too
missing=$(grep -c -- "| - |\| - / \|/ - |" "$out.md" || true)
if [ "$status" -ne 0 ] || [ "$missing" -ne 0 ]; then
  echo >>"$out.md"
  echo "A dash marks a figure that its run did not print, because the gate lines did not switch through 10 and 90 % of the supply or the run failed (logs under $out)." >>"$out.md"
fi
cp "$out.md" "$record"
echo "lo-sweep: wrote $record"
if [ "$status" -ne 0 ] || [ "$missing" -ne 0 ]; then
  echo "lo-sweep: $missing levels printed no figure, or signoff sim failed"
  exit 1
fi
