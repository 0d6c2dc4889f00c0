#!/usr/bin/env bash
# Detector flip point under 15 mV threshold mismatch on every device of the bbpd cell, one fixed seed a run.
# Prints flip_ps for each seed and offset_worst_ps, the largest untrimmed offset of the set.
set -euo pipefail
root=$PWD
cd "${SIGNOFF_DIR:?run this through signoff}"

# shellcheck source=benches/mismatch.sh
source "$root/benches/mismatch.sh"

# ngspice, one thread, with its log checked
spice() {
  local deck=$1 log=${1%.sp}.log
  local TIMEFORMAT='%3U %3S'
  { time "$root/benches/core.sh" ngspice -b "$deck" > "$log" 2>&1; } 2> "${deck%.sp}.cpu" || { echo "ngspice failed on $deck" >&2; tail -5 "$log" >&2; exit 1; }
  if grep -Eiq '^(error|fatal)|simulation\(s\) aborted|timestep too small| failed!$' "$log"; then
    echo "ngspice reported an error in $deck" >&2; grep -Ei '^(error|fatal)|aborted|too small| failed!$' "$log" | head -3 >&2; exit 1
  fi
}

# SEEDS
# The model bench at tt runs the same seeds, and whichever bench comes first runs each (see shared_run).
worst=0
for seed in "${bbpd_seeds[@]}"; do
  bbpd_mismatch_deck "$seed" > "seed$seed.sp"
  shared_run spice "seed$seed.sp" || exit 1
  read -r flip hysteresis <<< "$(bbpd_mismatch_flip "$seed" "seed$seed.log")"
  [ -n "$hysteresis" ] || exit 1
  echo "flip_ps_seed$seed = $flip"
  echo "hysteresis_ps_seed$seed = $hysteresis"
  worst=$(awk -v a="$flip" -v w="$worst" 'BEGIN { a = (a < 0) ? -a : a; print (a > w) ? a : w }')
done
echo "offset_worst_ps = $worst"
# CPU time of the seeds that this bench ran itself
echo "cpu_s = $(cat /dev/null seed*.cpu 2> /dev/null | awk '{ s += $1 + $2 } END { print s + 0 }')"
