#!/usr/bin/env bash
# Header under threshold mismatch at the signoff corner, for each named seed. Every device of dco_dac gets its own
# delvtrand.
set -euo pipefail
# The loop bench sets the CI's longest path, so this bench gives way to it when every core is busy.
renice -n 10 $$ > /dev/null
root=$PWD
cd "${SIGNOFF_DIR:?run this through signoff}"

# shellcheck source=benches/mismatch.sh
source "$root/benches/mismatch.sh"

# DECK
# Every line on. The weights are taken at the top code, where vddr is highest; a cell's current moves with vddr
# alike in every cell, so the ratios hold at other codes.
header_mismatch_deck "$root" 31 > mismatch.sp
header_mismatch_run mismatch

# FIGURES
# Weights in each seed: base, coarse units, fine segments, lower bits, dither and proportional cells. The overlap of
# bands c and c+1 is the fine range less unit c, as a share of the fine range. Fine steps are in the seed's own mean
# LSB over the 1023 codes.
awk '
  $1 == "cell" {
    s = $2; name = $3; i = $4
    if ($4 !~ /^-?[0-9]/) { print "no current for " name > "/dev/stderr"; exit 1 }
    if (!(s in seen)) { seen[s] = 1; order[++n] = s }
    if (name ~ /\.xct[0-9]+\./) { split(name, p, "."); unit[s, substr(p[3], 4) + 0] += i }
    else if (name ~ /\.xft[0-9]+\./) { split(name, p, "."); segment[s, substr(p[3], 4) + 0] += i }
    else if (name ~ /\.xpp[0-9]+\./) { split(name, p, "."); prop[s] += i }
    else if (name ~ /\.nc[0-5][a-d]?$/) { bit[s, substr(name, length("n.xdac.nc") + 1, 1) + 0] += i }
    else if (name ~ /\.ncd$/) dith[s] = i
  }
  END {
    worst = 1e9; step_min = 1e9; step_max = -1e9; bands = 1; fine = 1
    for (k = 1; k <= n; k++) {
      s = order[k]
      if (s == 0) continue
      range = 0
      for (j = 0; j < 15; j++) range += segment[s, j]
      for (b = 0; b < 6; b++) range += bit[s, b]
      lsb = range / 1023
      for (c = 0; c < 31; c++) {
        if (unit[s, c] <= 0) bands = 0
        share = 100 * (range - unit[s, c]) / range
        if (share <= 0) bands = 0
        if (share < worst) { worst = share; worst_seed = s; worst_unit = c }
      }
      previous = 0
      for (f = 1; f < 1024; f++) {
        value = 0
        for (j = 0; j < int(f / 64); j++) value += segment[s, j]
        for (b = 0; b < 6; b++) if (int(f / 2 ^ b) % 2) value += bit[s, b]
        step = (value - previous) / lsb
        if (step <= 0) fine = 0
        if (step < step_min) { step_min = step; min_code = f; min_seed = s }
        if (step > step_max) { step_max = step; max_code = f; max_seed = s }
        previous = value
      }
      share = prop[s] / lsb
      if (share < prop_min || prop_min == "") prop_min = share
      if (share > prop_max || prop_max == "") prop_max = share
      d = dith[s] / lsb
      if (d < dith_min || dith_min == "") dith_min = d
      if (d > dith_max || dith_max == "") dith_max = d
    }
    if (!(0 in seen) || n < 9) { print "the nominal header or a seed is missing" > "/dev/stderr"; exit 1 }
    nominal = 0
    for (c = 0; c < 31; c++) nominal += unit[0, c]
    range = 0
    for (j = 0; j < 15; j++) range += segment[0, j]
    for (b = 0; b < 6; b++) range += bit[0, b]
    printf "seeds = %d\n", n - 1
    printf "nominal_range_steps = %.3f\n", range / (nominal / 31)
    printf "overlap_min_pct = %.2f\n", worst
    printf "overlap_min_seed = %s\n", worst_seed
    printf "overlap_min_band = %d\n", worst_unit
    printf "bands_monotonic = %d\nfine_monotonic = %d\nmonotonic = %d\n", bands, fine, bands * fine
    printf "fine_step_min_lsb = %.3f\n", step_min
    printf "fine_step_min_code = %d\n", min_code
    printf "fine_step_min_seed = %s\n", min_seed
    printf "fine_step_max_lsb = %.3f\n", step_max
    printf "fine_step_max_code = %d\n", max_code
    printf "fine_step_max_seed = %s\n", max_seed
    printf "prop_bank_min_lsb = %.3f\n", prop_min
    printf "prop_bank_max_lsb = %.3f\n", prop_max
    printf "dith_min_lsb = %.3f\n", dith_min
    printf "dith_max_lsb = %.3f\n", dith_max
  }' mismatch.log

# CPU time of the simulation and the figures
times > times.txt
awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "cpu_s = %.0f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' times.txt
