#!/usr/bin/env bash
# Thread time of each sign-off job
# Reads build/signoff/*/spec/BENCH/RUN, build/signoff/*/faults/FAULT and the other folders of each
# configuration (cells, netlists, drc), and prints for each the time from its first file to its last. Each job runs on one thread, so this is its thread time.
# A bench run whose files hold no figure line (name = value) was stopped before its end, by a time-out or a
# crash, so its last file does not mark its end: it is printed as unfinished, left out of the totals, and the
# script exits 1.
set -euo pipefail
cd "$(dirname "$0")/.."
root=${1:-build/signoff}
[ -d "$root" ] || { echo "job_times: no $root; run make test first" >&2; exit 1; }

# one line per job: configuration, group, name, run, seconds
span() {
  find "$1" -type f -printf '%T@\n' | sort -n | awk 'NR == 1 {first = $1} {last = $1} END {printf "%.0f", last - first}'
}
mkdir -p build
for config in "$root"/*/; do
  config_name=$(basename "$config")
  for run in "$config"spec/*/*/ "$config"faults/*/ "$config"*/; do
    [ -d "$run" ] || continue
    case "$run" in
      */spec/ | */faults/) continue ;;
      */faults/*) group=fault; name=$(basename "$run"); label=- ;;
      "$config"*/*/*/) group=bench; name=$(basename "$(dirname "$run")"); label=$(basename "$run") ;;
      "$config"*/) group=step; name=$(basename "$run"); label=- ;;
      *) group=bench; name=$(basename "$(dirname "$run")"); label=$(basename "$run") ;;
    esac
    if [ "$group" = bench ] && ! grep -qsE '^[A-Za-z_][A-Za-z0-9_]* = ' "$run"*; then
      echo "$config_name $group $name $label unfinished"
    else
      echo "$config_name $group $name $label $(span "$run")"
    fi
  done
done | sort -k1,1 -k2,2 -k3,3 -k4,4V | tee build/job_times.txt
[ -s build/job_times.txt ] || { echo "job_times: no run folders under $root" >&2; exit 1; }

# totals by job, then the whole
echo
echo "job_times: totals (s)"
awk '$5 == "unfinished" {unfinished++; print "unfinished, time unknown: " $1 " " $2 " " $3 " " $4; next}
     {key = $1 " " $2 " " $3; total[key] += $5; count[key]++; all += $5
      if (!(key in low) || $5 < low[key]) low[key] = $5
      if (!(key in high) || $5 > high[key]) high[key] = $5}
     END {for (key in total) printf "%-40s %3d runs %6d s (%d to %d s each)\n", key, count[key], total[key], low[key], high[key];
          printf "all finished jobs: %d s, %.1f thread-minutes\n", all, all / 60
          if (unfinished) {printf "%d bench runs unfinished, left out of the totals\n", unfinished; exit 1}}' build/job_times.txt | sort
