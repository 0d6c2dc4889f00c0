#!/usr/bin/env bash
# core.sh COMMAND [ARGS]: runs one simulation on one of the machine's cores.
# A signoff run starts up to eight benches at once and each starts several simulations, so without this the machine
# ran about four times as many simulations as it has cores. A deck of the DCO then took 40 % more CPU time than alone
# (24 copies side by side on 8 cores: 14.1 s each; 8 copies: 11.3 s; one: 10.0 s). Through this script at most one
# command a core runs at a time, across every bench that shares the project's build folder. A command waits for a
# free core by polling, every 2 s, one lock file a core in build/cores, counting the online cores (not nproc, which
# reads one under signoff's OMP_NUM_THREADS). A waiting command goes ahead of every waiting command of a lower rank:
# CORE_PRIORITY=first (the loop bench, whose runs one after another set the CI's longest path) ranks above
# CORE_PRIORITY=next (runs that other benches wait for, such as the shared band sweeps), which ranks above the rest.
# The command does not inherit the lock, so a killed wrapper frees its core at once.
set -uo pipefail
[ $# -gt 0 ] || { echo "usage: core.sh COMMAND [ARGS]" >&2; exit 2; }
dir=$(cd "$(dirname "$0")/.." && pwd)/build/cores
mkdir -p "$dir" || exit 1
cores=$(getconf _NPROCESSORS_ONLN) || exit 1
rank=0
case ${CORE_PRIORITY:-} in
  first) rank=2 ;;
  next) rank=1 ;;
  "") ;;
  *) echo "core.sh: CORE_PRIORITY must be first, next or unset" >&2; exit 2 ;;
esac
mark=""
if [ "$rank" -gt 0 ]; then
  mark=$dir/rank$rank.$$
  : > "$mark" || exit 1
  trap 'rm -f "$mark"' EXIT
fi

# true while a command of a higher rank than this one is waiting; a mark whose process is gone is removed
higher_waiting() {
  local file pid found=1 r
  for ((r = rank + 1; r <= 2; r++)); do
    for file in "$dir"/rank$r.*; do
      [ -e "$file" ] || continue
      pid=${file##*.}
      if kill -0 "$pid" 2> /dev/null; then found=0; else rm -f "$file"; fi
    done
  done
  return $found
}

while :; do
  if ! higher_waiting; then
    for ((k = 0; k < cores; k++)); do
      exec {fd}>> "$dir/core$k" || exit 1
      if flock -n "$fd"; then
        [ -z "$mark" ] || rm -f "$mark"
        start=$EPOCHREALTIME
        "$@" {fd}>&-
        status=$?
        exec {fd}>&-
        # CPU and wall time of each command, one line each in build/cores/usage.log
        times > "$dir/times.$$"
        cpu=$(awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "%.1f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$dir/times.$$")
        rm -f "$dir/times.$$"
        printf '%s %.1f %s %s %s\n' "$(date +%s)" "$(awk -v a="$start" -v b="$EPOCHREALTIME" 'BEGIN { print b - a }')" \
          "$cpu" "$PWD" "$*" | cut -c 1-400 >> "$dir/usage.log"
        exit $status
      fi
      exec {fd}>&-
    done
  fi
  sleep 2
done
