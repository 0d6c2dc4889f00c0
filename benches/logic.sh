#!/usr/bin/env bash
# Logic bench: the Icarus reset test, then the self-checking bench of the logic closed around the loop model
# at the typical corner's parameters. Prints reset_unknowns, failures, refloss_periods and refloss_drift_pct.
set -euo pipefail

root=$PWD
dir=${SIGNOFF_DIR:-$root/build/logic}
model=$root/build/bin/flebo-model
params=$root/tests/cases/logic/tt_params.txt
mkdir -p "$dir"

# RESET TEST
SIGNOFF_DIR=$dir "$root/benches/logic_reset.sh"

# BENCH ON THE MODEL
[ -x "$model" ] || { echo "flebo-model is missing; run make model" >&2; exit 1; }
[ -f "$params" ] || { echo "no parameter file $params" >&2; exit 1; }
"$model" logic --params "$params" > "$dir/logic_bench.log" 2> "$dir/logic_bench.err" || {
  echo "the logic bench on the model failed; see $dir/logic_bench.err" >&2
  tail -5 "$dir/logic_bench.err" >&2
  exit 1
}

# Every figure exactly once, and every check line read.
figures="checks failures outages searches lock_worst_us relock_worst_us refloss_periods refloss_drift_pct edge_starts
  gear_ratio_worst handovers"
for name in $figures; do
  found=$(grep -Ec "^$name = [0-9.]+$" "$dir/logic_bench.log" || true)
  [ "$found" -eq 1 ] || { echo "expected one $name line from the model, found $found" >&2; exit 1; }
done
lines=$(wc -l < "$dir/logic_bench.log")
checks=$(awk '$1 == "checks" { print $3 }' "$dir/logic_bench.log")
results=$(grep -Ec '^(PASS|FAIL) ' "$dir/logic_bench.log" || true)
[ "$results" -eq "$checks" ] && [ "$lines" -eq $((checks + $(echo $figures | wc -w))) ] ||
  { echo "the model printed $results check lines for $checks checks in $lines lines" >&2; exit 1; }
failed=$(grep -c '^FAIL ' "$dir/logic_bench.log" || true)
[ "$failed" -eq "$(awk '$1 == "failures" { print $3 }' "$dir/logic_bench.log")" ] ||
  { echo "the failures figure does not match the FAIL lines" >&2; exit 1; }

grep '^FAIL ' "$dir/logic_bench.log" | sed 's/^/# /' || true
grep -E "^($(echo $figures | tr ' ' '|')) = " "$dir/logic_bench.log"
