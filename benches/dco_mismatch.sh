#!/usr/bin/env bash
# Header under threshold mismatch at the signoff corner, for each named seed. Every device of dco_dac gets its own
# delvtrand.
set -euo pipefail
# The loop bench sets the CI's longest path, so this bench gives way to it when every core is busy.
renice -n 10 $$ > /dev/null
root=$PWD
cd "${SIGNOFF_DIR:?run this through signoff}"

seeds=(1 2 3 4 5 6 7 8)
sigma=0.015                   # V, threshold sigma of every device

# DEVICES
# Full names of the devices of dco_dac as ngspice sees them under the instance xdac.
devices=$(awk '
  $1 == ".subckt" { sub_name = $2; next }
  $1 == ".ends" { sub_name = ""; next }
  sub_name != "" && toupper(substr($1, 1, 1)) == "N" { own[sub_name] = own[sub_name] " " tolower($1) }
  sub_name == "dco_dac" && toupper(substr($1, 1, 1)) == "X" { inst[++n] = tolower($1); kind[n] = $NF }
  END {
    m = split(own["dco_dac"], top, " ")
    for (i = 1; i <= m; i++) print "n.xdac." top[i]
    for (j = 1; j <= n; j++) {
      m = split(own[kind[j]], cell, " ")
      if (m == 0) { print "no devices in " kind[j] > "/dev/stderr"; exit 1 }
      for (i = 1; i <= m; i++) print "n.xdac." inst[j] "." cell[i]
    }
  }' "$root/circuits/dco_dac.sp")
count=$(wc -l <<< "$devices")
[ "$count" -gt 400 ] || { echo "only $count devices found in dco_dac" >&2; exit 1; }

# DECK
# One operating point a seed with every line on, into the ring-like load of the dco_dac bench. Each cell then carries
# its own current, and every code is the sum of the cells that it turns on. The weights are taken at the top code,
# where vddr is highest; a cell's current moves with vddr alike in every cell, so the ratios hold at other codes.
cells=$(grep -E '\.nc[^.]*$' <<< "$devices")
lines=()
for ((i = 0; i < 31; i++)); do lines+=("ct$i"); done
for ((i = 0; i < 15; i++)); do lines+=("ft$i"); done
for i in 5 4 3 2 1 0; do lines+=("fl$i"); done
lines+=(dith)
for ((i = 0; i < 32; i++)); do lines+=("pp$i"); done
{
  echo "* DCO header mismatch"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo "Vdd vdd 0 {vdd}"
  echo "Vdac vdd_dac 0 {vdd}"
  echo "Ven_b en_b 0 0"
  echo "Xl_en 0 vdd en_b en INVx1_ASAP7_75t_SL"
  echo "Cw_en en 0 {1f*wire*cscale}"
  echo "Xbias vdd 0 en vbias bias"
  echo "Von_b on_b 0 0"
  echo "Xl_on 0 vdd on_b on INVx1_ASAP7_75t_SL"
  echo "Cw_on on 0 {1f*wire*cscale}"
  echo "Xdac vdd_dac vddr en $(printf 'on %.0s' "${lines[@]}")vbias dco_dac" | fold -s -w 118 | sed '2,$s/^/+ /'
  cat <<'END'
Cw_vddr vddr 0 {2f*wire*cscale}
Vmeas vddr vload 0
Nload vload vload 0 0 nmos_slvt l=20n nfin=1500
.option reltol=1e-6
.control
set num_threads=1
END
  for seed in 0 "${seeds[@]}"; do
    # seed 0 is the nominal header
    if [ "$seed" != 0 ]; then
      awk -v seed="$seed" -v sigma="$sigma" '
        # Park-Miller generator, exact in double precision, so every awk gives the same draws
        function uniform() { state = (16807 * state) % 2147483647; return state / 2147483647 }
        BEGIN { state = seed * 7919 % 2147483647; if (state == 0) state = 1; pi = atan2(0, -1) }
        {
          u1 = uniform(); u2 = uniform()
          z = sqrt(-2 * log(u1)) * cos(2 * pi * u2)
          printf "alter @%s[delvtrand]=%.6e\n", $1, sigma * z
        }' <<< "$devices"
    fi
    echo "op"
    while read -r cell; do
      echo "let i_cell = -@$cell[ids]"
      echo "echo \"cell $seed $cell \$&i_cell\""
    done <<< "$cells"
  done
  echo ".endc"
  echo ".end"
} > mismatch.sp

# Warnings go to their own file, since ngspice can print one in the middle of an echoed line.
ngspice -b mismatch.sp > mismatch.log 2> mismatch.err || { echo "ngspice failed on mismatch.sp" >&2; tail -5 mismatch.err >&2; exit 1; }
if grep -Eiq '^(error|fatal)|aborted|no such|not found' mismatch.log mismatch.err; then
  echo "ngspice reported an error; see $PWD/mismatch.log and mismatch.err" >&2
  grep -Ehi '^(error|fatal)|aborted|no such|not found' mismatch.log mismatch.err | head -3 >&2
  exit 1
fi
expected=$(( (${#seeds[@]} + 1) * $(wc -l <<< "$cells") ))
found=$(grep -c '^cell ' mismatch.log || true)
[ "$found" -eq "$expected" ] || { echo "$found of $expected cell currents were read" >&2; exit 1; }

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
