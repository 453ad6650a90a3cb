#!/usr/bin/env bash
# One bench deck on one named mismatch sample
set -euo pipefail
sample=${MISMATCH_SAMPLE:?set MISMATCH_SAMPLE to the sample number}
source=${1:?name the deck}
root=$(pwd)
case $sample in
  '' | *[!0-9]*) echo "mismatch-sample: '$sample' is not a sample number"; exit 1 ;;
esac
[ -f "$source" ] || { echo "mismatch-sample: no deck $source"; exit 1; }

# turn the kit's mismatch on in the nominal header and give it the named sample's seed
# signoff runs sample N of a mismatch row with ngspice's seed N, so this draws the devices of that sample.
header="$SIGNOFF_DIR/header_sample.spice"
seeds=$(grep -c '^\.option seed=1 *$' "$SIGNOFF_HEADER" || true)
switches=$(grep -c '^\.param MC_MM_SWITCH=0 *$' "$SIGNOFF_HEADER" || true)
if [ "$seeds" != 1 ] || [ "$switches" != 1 ]; then
  echo "mismatch-sample: the header is not a nominal run's (one seed line, mismatch off)"
  exit 1
fi
sed -e "s/^\.option seed=1 *\$/.option seed=$sample/" -e "s/^\.param MC_MM_SWITCH=0 *\$/.param MC_MM_SWITCH=1/" "$SIGNOFF_HEADER" >"$header"

# write the deck with the corner's models and cells
deck="$SIGNOFF_DIR/sample.sp"
{
  head -n 1 "$source"
  echo ".include $header"
  echo ".include $SIGNOFF_NETLIST"
  tail -n +2 "$source" | sed -e "s|^\.include circuits/|.include $root/circuits/|" -e "s|\.include benches/|.include $root/benches/|"
} >"$deck"

# run it and pass on its figures
echo "mismatch-sample: $source at $SIGNOFF_CORNER, sample $sample"
log="$SIGNOFF_DIR/sample.log"
status=0
(cd "$SIGNOFF_DIR" && ngspice -b sample.sp) >"$log" 2>&1 || status=$?
if [ "$status" -ne 0 ] || grep -Eq '^\s*[Ee]rror:|no such vector' "$log"; then
  echo "mismatch-sample: ngspice failed, see $log"
  grep -E '^\s*[Ee]rror:|no such vector' "$log" | head -n 3
  exit 1
fi
grep -E '^[a-z_0-9]+ = [-+0-9.eE]+$' "$log"
echo "mismatch_sample = $sample"
