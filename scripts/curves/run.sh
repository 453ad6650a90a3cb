#!/usr/bin/env bash
# Datasheet curves
set -euo pipefail
cd "$(dirname "$0")/../.."
config=scripts/curves/curves.toml
out=${CURVES_OUT:-build/curves}
pictures=${CURVES_PICTURES:-doc/curves}
python=${CURVES_PYTHON:-build/venv/bin/python}
mkdir -p "$out" "$pictures"

# check the inputs before any simulation
[ -f build/layout/mixer_core.gds ] || { echo "curves: build/layout/mixer_core.gds is missing, run make layout"; exit 1; }
[ -x "$python" ] || { echo "curves: $python is missing"; exit 1; }
start=$(date +%s)
echo "curves: started $(date -u '+%Y-%m-%d %H:%M UTC') at tt, mixer_core extracted (parasitics c)"

# run one sweep, three simulations at a time, and stop on any failed run
sweep() {
  local name=$1
  shift
  echo "curves: running $name"
  if ! signoff sim "$config" "$@" --corner tt -j 3 --out "$out/$name" >"$out/$name.log" 2>&1; then
    cat "$out/$name.log"
    echo "curves: $name failed, see $out/$name.log"
    exit 1
  fi
  grep -v '^Not a sign-off' "$out/$name.log" || true
}

# AC curves, quad frozen
sweep ac if_response s11_sweep

# supply rejection, LO running, each ripple frequency with ripple on and off
sweep ripple ripple --at f_ripple=1e6,3e6,10e6,30e6,100e6

# gain against available power, taps held in each range
sweep power power_sweep --at high_range=0,1 --at p_avail_dbm=-40,-30,-25,-20,-15,-10

# draw the curves, with the model's points when a CSV is given
echo "curves: simulations took $(( $(date +%s) - start )) s"
model=()
[ -n "${CURVES_MODEL:-}" ] && model=(--model "$CURVES_MODEL")
"$python" scripts/curves/plot.py --runs "$out" --pictures "$pictures" "${model[@]}"
echo "curves: done after $(( $(date +%s) - start )) s"
