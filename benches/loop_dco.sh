#!/usr/bin/env bash
# Preset band, fine code and DCO gain for a target frequency at the signoff corner: loop_dco.sh TARGET_HZ
# Prints band, fine, kdco_hz, vbias_v, vddr_v and kband_hz (the step of a band's middle next to the chosen band), all
# read at a 5 ps step limit, that of the loop deck at tt and ss.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
target=$1

# BANDS
# The band table of the corner, from the sweeps of benches/dco/bands.sh that the dco and model benches of the corner
# also read, so the three benches share one run of each: every band at fine 0 and 1023 (a static sweep reads the 127
# cells of 1016 at 1023). The band whose middle, the geometric mean of its two ends, lies nearest the target is
# taken, as the model bench takes its operating bands. The upper bands come first; the lower half is read only when
# the target lies below the middle of band 16.
band_table() {
  local jobs=() half end job status=0
  for half in "$@"; do
    for end in 0 1023; do
      "$root/benches/dco/bands.sh" "$end" "$half" > "bands_${end}_$half.txt" & jobs+=($!)
    done
  done
  for job in "${jobs[@]}"; do wait "$job" || status=1; done
  [ "$status" -eq 0 ] || { echo "a band sweep failed" >&2; exit 1; }
  cat bands_*_*.txt | awk '$1 == "point" { print $4, $5, $6 * 1e9 }' | sort -n -k 1,1 -k 2,2 > bands.txt
}
# middle(band) for every band with both ends read: "band middle_hz"
middles() { awk '{ f[$1, $2] = $3; b[$1] = 1 } END { for (c in b) if ((c, 0) in f && (c, 1023) in f) printf "%d %.6e\n", c, sqrt(f[c, 0] * f[c, 1023]) }' bands.txt | sort -n; }
band_table 16
if ! awk -v t="$target" '$1 == 16 { exit !($2 <= t) }' <(middles); then band_table 0; fi
read -r band kband <<< "$(middles | awk -v t="$target" '{ c[n] = $1; m[n] = $2; n++ }
  END {
    for (i = 0; i < n; i++) { d = log(m[i] / t); if (d < 0) d = -d; if (i == 0 || d < best) { best = d; k = i } }
    lo = (k > 0) ? k - 1 : k; hi = (k < n - 1) ? k + 1 : k
    printf "%d %.6e\n", c[k], (m[hi] - m[lo]) / (c[hi] - c[lo]) }')"
[ -n "$kband" ] || { echo "no band table" >&2; exit 1; }

# FINE CODE AND GAIN
# Three measured codes in the chosen band; the slope of the two that bracket the target is the DCO gain there.
# The first code read is still drifting by some hundred ppm after the 20 ns warm-up, as the bias settles (0.1 %
# at tt after the walk up from band 0), so code 512 is read first and again after 384, and its later reading
# counts. The check is 2000 ppm: these readings only centre the loop deck's own pre-rolls. The walk to the band takes
# 0.25 ns a unit, because at ff the default 25 ps walk to 13:512 stopped ngspice at the header's enable switch. At ff
# the sweep takes time points every 2 ps through the ring's start, since there the fine sweep of band 11 stopped at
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
echo "kband_hz = $kband"
