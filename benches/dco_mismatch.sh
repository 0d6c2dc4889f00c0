#!/usr/bin/env bash
# Header under threshold mismatch at the signoff corner, for each named seed. Every device of dco_dac gets its own
# delvtrand.
set -euo pipefail
# One short run that no other bench waits for, but at nice 10 and the lowest rank it had no core after 60 minutes in
# CI run /tmp/ci25, so it keeps normal priority and takes the next free core after the loop bench's runs.
export CORE_PRIORITY=next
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
# Weights in each seed: coarse units, fine cells and the 128th cell, in the seed's own mean LSB, fine 1023 being 127
# cells and seven eighths of the 128th. The overlap of bands c and c+1 is the fine range less unit c, as a share of
# the fine range. Every step of fine[9:3] turns one cell on, so the fine code is monotonic when every cell carries
# current.
header_weights mismatch.log > weights.txt
awk '
  $2 == "unit" { unit[$1, $3] = $4 }
  $2 == "cell" { cell[$1, $3] = $4 }
  $2 == "dith" { dith[$1] = $4 }
  { if (!($1 in seen)) { seen[$1] = 1; order[++n] = $1 } }
  END {
    if (!(0 in seen) || n < 9) { print "the nominal header or a seed is missing" > "/dev/stderr"; exit 1 }
    worst = 1e9; bands = 1; fine = 1
    for (k = 1; k <= n; k++) {
      s = order[k]
      range = 7 / 8 * dith[s]
      for (j = 0; j < 127; j++) range += cell[s, j]
      if (s == 0) { nominal_range = range; continue }
      for (c = 0; c < 31; c++) {
        if (unit[s, c] <= 0) bands = 0
        share = 100 * (range - unit[s, c]) / range
        if (share <= 0) bands = 0
        if (share < worst) { worst = share; worst_seed = s; worst_unit = c }
      }
      for (j = 0; j < 127; j++) if (cell[s, j] <= 0) fine = 0
      if (dith[s] <= 0) fine = 0
      d = 1023 * dith[s] / range
      if (dith_min == "" || d < dith_min) dith_min = d
      if (dith_max == "" || d > dith_max) dith_max = d
    }
    nominal = 0
    for (c = 0; c < 31; c++) nominal += unit[0, c]
    printf "seeds = %d\n", n - 1
    printf "nominal_range_steps = %.3f\n", nominal_range / (nominal / 31)
    printf "nominal_cell_lsb = %.3f\n", 1023 * cell[0, 0] / nominal_range
    printf "overlap_min_pct = %.2f\n", worst
    printf "overlap_min_seed = %s\n", worst_seed
    printf "overlap_min_band = %d\n", worst_unit
    printf "bands_monotonic = %d\nfine_monotonic = %d\nmonotonic = %d\n", bands, fine, bands * fine
    printf "dith_min_lsb = %.3f\n", dith_min
    printf "dith_max_lsb = %.3f\n", dith_max
  }' weights.txt

# Cell steps and the carries at the cell boundaries, with the codes that turn the cell on
header_fine_steps mismatch.log | awk '
  $1 == "path" { printf "dith_path_ratio = %s\n", $2; next }
  { printf "fine_%s_max_lsb = %s\nfine_%s_max_code = %s\nfine_%s_max_seed = %s\n", $1, $2, $1, $3, $1, $4
    printf "fine_%s_min_lsb = %s\nfine_%s_min_code = %s\nfine_%s_min_seed = %s\n", $1, $5, $1, $6, $1, $7 }'

# Proportional bank in each seed's own mean LSB
awk '
  $1 == "cell" && $2 != 0 && $3 ~ /\.xpp[0-9]+\./ { prop[$2] += $4 }
  END { for (s in prop) print s, prop[s] }' mismatch.log | sort -n > prop.txt
awk 'NR == FNR { if ($2 == "cell" || $2 == "dith") range[$1] += ($2 == "dith") ? 7 / 8 * $4 : $4; next }
  { share = 1023 * $2 / range[$1]
    if (low == "" || share < low) low = share
    if (high == "" || share > high) high = share }
  END { if (low == "") { print "no proportional cells read" > "/dev/stderr"; exit 1 }
    printf "prop_bank_min_lsb = %.3f\nprop_bank_max_lsb = %.3f\n", low, high }' weights.txt prop.txt

# CPU time of the simulation and the figures
times > times.txt
awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "cpu_s = %.0f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' times.txt
