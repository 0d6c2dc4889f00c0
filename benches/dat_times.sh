#!/usr/bin/env bash
# dat_times.sh FILE: drops from an ngspice wrdata record each row whose time prints the same as the row before it.
# ngspice can end a run with a step of under 1e-20 s onto its stop time, which the record's 13 digits print as
# the time before it, and the measurement reader refuses a time that does not increase (the fine sweep of band 17 at
# ss, its last row). The row dropped is the earlier of the two.
set -euo pipefail
[ $# -eq 1 ] && [ -s "$1" ] || { echo "usage: dat_times.sh FILE (a wrdata record)" >&2; exit 2; }
awk 'NR == 1 { print; next } NR > 2 && $1 != time { print row } { row = $0; time = $1 } END { if (NR > 1) print row }' \
  "$1" > "$1.tmp"
mv "$1.tmp" "$1"
