#!/usr/bin/env bash
# Icarus reset test of the loop logic; prints reset_unknowns, the output bits ever unknown after reset.
set -euo pipefail

root=$PWD
dir=${SIGNOFF_DIR:-$root/build/logic_reset}
mkdir -p "$dir"

sources=()
for name in divider freq_count ref_watchdog out_gate dsm lock_detect band_search gain_trim pi_filter regs sequencer flebo_ctrl; do
  sources+=("$root/rtl/$name.sv")
done
sources+=("$root/tests/rtl/dco_model.sv" "$root/tests/rtl/reset_test.sv")

iverilog -g2012 -s reset_test -o "$dir/reset_test.vvp" "${sources[@]}" > "$dir/iverilog.log" 2>&1 || {
  echo "iverilog failed; see $dir/iverilog.log" >&2
  tail -20 "$dir/iverilog.log" >&2
  exit 1
}
vvp -n "$dir/reset_test.vvp" > "$dir/reset_test.log" 2>&1 || {
  echo "vvp failed; see $dir/reset_test.log" >&2
  tail -20 "$dir/reset_test.log" >&2
  exit 1
}

# The run must end at its own $finish with exactly one figure line.
grep -q 'finish called' "$dir/reset_test.log" || { echo "the reset test did not reach its end" >&2; exit 1; }
figures=$(grep -Ec '^reset_unknowns = [0-9]+$' "$dir/reset_test.log" || true)
[ "$figures" -eq 1 ] || { echo "expected one reset_unknowns line, found $figures" >&2; exit 1; }
# An unknown output fails the row by itself, whatever checks it also broke; a failed check with no unknown output
# leaves the run's coverage short, so the bench stops.
unknowns=$(awk '$1 == "reset_unknowns" { print $3 }' "$dir/reset_test.log")
if grep -q '^FAIL' "$dir/reset_test.log"; then
  grep '^FAIL' "$dir/reset_test.log" >&2
  echo "the reset test failed a check; see $dir/reset_test.log" >&2
  [ "$unknowns" -gt 0 ] || exit 1
fi
grep '^#' "$dir/reset_test.log"
grep '^reset_unknowns = ' "$dir/reset_test.log"
