#!/usr/bin/env bash
# Preset band, fine code and DCO gain for a target frequency at the signoff corner: loop_dco.sh TARGET_HZ
# Prints band, fine, kdco_hz, vbias_v and vddr_v, all read at a 5 ps step limit, that of the loop deck at tt and ss.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
target=$1

# BANDS
# Every fourth band at mid code; the band whose interpolated mid frequency lies nearest the target is taken.
# A step of four units has not settled to 300 ppm in 6 ns (at ss not to 3000), which does not matter for the
# choice of a band.
codes=()
for ((c = 0; c < 32; c += 4)); do codes+=("$c:512"); done
codes+=("31:512")
start=()
[ "${SIGNOFF_CORNER:-}" = ff ] && start=(--start-step 2e-12)
"$root/benches/dco/sweep.sh" "${start[@]}" --agree 10000 bands 20e-9 6e-9 "${codes[@]}" > bands.txt
band=$(awk -v t="$target" 'BEGIN { n = 0 } $1 == "point" { c[n] = $4; f[n] = $6 * 1e9; n++ }
  END {
    best = -1
    for (b = 0; b < 32; b++) {
      k = 0; while (k < n - 2 && c[k + 1] < b) k++
      m = f[k] + (f[k + 1] - f[k]) * (b - c[k]) / (c[k + 1] - c[k])
      if (best < 0 || (m - t)^2 < (mbest - t)^2) { best = b; mbest = m }
    }
    print best }' bands.txt)

# FINE CODE AND GAIN
# Three measured codes in the chosen band; the slope of the two that bracket the target is the DCO gain there.
# The first code read is still drifting by some hundred ppm after the 20 ns warm-up, as the bias settles (0.1 %
# at tt after the walk up from band 0), so code 512 is read first and again after 384, and its later reading
# counts. The check is 2000 ppm: these readings only centre the loop deck's own pre-rolls. The walk to the band takes
# 0.25 ns a unit, because at ff the default 25 ps walk to 13:512 stopped ngspice at the header's enable switch. Both
# sweeps take time points every 2 ps through the ring's start, since at ff the fine sweep of band 11 stopped at
# 0.44 ns on the enable line's driver; the walk to a band above 28 is too long for the warm-up to hold that. tt and
# ss keep the plain start, on which their presets were read.
fine_code() {
  local start=()
  [ "${SIGNOFF_CORNER:-}" = ff ] && (( $1 <= 28 )) && start=(--start-step 2e-12)
  "$root/benches/dco/sweep.sh" "${start[@]}" --agree 2000 --walk 250e-12 "fine$1" 20e-9 8e-9 "$1:512" "$1:384" "$1:512" "$1:640" > "fine$1.txt" ||
    { echo "the fine sweep of band $1 failed" >&2; echo none; return; }
  awk -v t="$target" '$1 == "point" { f[$5] = $6 * 1e9; r = $7; v = $8 }
    END {
      if (t < f[512]) { lo = 384; hi = 512 } else { lo = 512; hi = 640 }
      k = (f[hi] - f[lo]) / (hi - lo)
      if (k <= 0) { print "none"; exit }
      printf "%d %.6e %.5f %.5f\n", lo + (t - f[lo]) / k + 0.5, k, v, r }' "fine$1.txt"
}
read -r fine kdco vbias vddr <<< "$(fine_code "$band")"
[ "$fine" != none ] || { echo "no fine code from band $band" >&2; exit 1; }
if [ "$fine" -lt 160 ] || [ "$fine" -gt 863 ]; then
  if [ "$fine" -lt 160 ]; then band=$((band - 1)); else band=$((band + 1)); fi
  read -r fine kdco vbias vddr <<< "$(fine_code "$band")"
fi
if [ "$fine" = none ] || [ "$fine" -lt 0 ] || [ "$fine" -gt 1023 ]; then
  echo "no band holds $target Hz within its fine range" >&2; exit 1
fi

echo "band = $band"
echo "fine = $fine"
echo "kdco_hz = $kdco"
echo "vbias_v = $vbias"
echo "vddr_v = $vddr"
