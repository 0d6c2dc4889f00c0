#!/usr/bin/env bash
# Header under threshold mismatch at the signoff corner: one operating point a code into the ring-like load of the
# dco_dac bench, for each named seed. Every device of dco_dac gets its own delvtrand.
set -euo pipefail
root=$PWD
cd "${SIGNOFF_DIR:?run this through signoff}"

seeds=(1 2 3 4 5 6 7 8)
sigma=0.015                   # V, threshold sigma of every device
probe_band=16                 # band where the fine weights are taken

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

# LINES
lines=()
for ((i = 0; i < 31; i++)); do lines+=("ct$i"); done
for ((i = 0; i < 15; i++)); do lines+=("ft$i"); done
for i in 5 4 3 2 1 0; do lines+=("fl$i"); done
lines+=(dith)
for ((i = 0; i < 32; i++)); do lines+=("pp$i"); done

high() {
  local line=$1 band=$2 fine=$3 kp=$4
  case $line in
    ct*) (( ${line#ct} < band )) && echo 1 || echo 0 ;;
    ft*) (( ${line#ft} < fine / 64 )) && echo 1 || echo 0 ;;
    fl*) echo $(( (fine >> ${line#fl}) & 1 )) ;;
    pp*) (( ${line#pp} < kp )) && echo 1 || echo 0 ;;
    dith) echo 0 ;;
  esac
}

# CODES
# Every band at both ends of the fine code, then the fine code at the probe band on every segment boundary and every
# single lower bit, then the proportional bank fully on.
codes=()
for ((c = 0; c < 32; c++)); do
  if ((c % 2)); then codes+=("$c:1023:0" "$c:0:0"); else codes+=("$c:0:0" "$c:1023:0"); fi
done
for ((j = 1; j < 16; j++)); do codes+=("$probe_band:$((64 * j)):0"); done
for b in 0 1 2 3 4 5; do codes+=("$probe_band:$((1 << b)):0"); done
codes+=("$probe_band:0:0" "$probe_band:0:32")

# DECK
# Lines are held by DC sources: at a fixed code no current flows into a line except the steered cells' own, and the
# figures are the currents into vddr.
{
  echo "* DCO header mismatch"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo "Vdd vdd 0 {vdd}"
  echo "Vdac vdd_dac 0 {vdd}"
  echo "Ven en 0 {vdd}"
  echo "Xbias vdd 0 en vbias bias"
  for line in "${lines[@]}"; do echo "V$line $line 0 0"; done
  echo "Xdac vdd_dac vddr en ${lines[*]} vbias dco_dac" | fold -s -w 118 | sed '2,$s/^/+ /'
  cat <<'END'
Cw_vddr vddr 0 {2f*wire*cscale}
Vmeas vddr vload 0
Nload vload vload 0 0 nmos_slvt l=20n nfin=1500
.option reltol=1e-7 abstol=1e-14
.control
set num_threads=1
set wr_singlescale
END
  for seed in "${seeds[@]}"; do
    echo "echo \"seed $seed\""
    awk -v seed="$seed" -v sigma="$sigma" '
      # Park-Miller generator, exact in double precision, so every awk gives the same draws
      function uniform() { state = (16807 * state) % 2147483647; return state / 2147483647 }
      BEGIN { state = seed * 7919 % 2147483647; if (state == 0) state = 1; pi = atan2(0, -1) }
      {
        u1 = uniform(); u2 = uniform()
        z = sqrt(-2 * log(u1)) * cos(2 * pi * u2)
        printf "alter @%s[delvtrand]=%.6e\n", $1, sigma * z
      }' <<< "$devices"
    previous=()
    for line in "${lines[@]}"; do previous+=(x); done
    for code in "${codes[@]}"; do
      IFS=: read -r band fine kp <<< "$code"
      k=0
      for line in "${lines[@]}"; do
        level=$(high "$line" "$band" "$fine" "$kp")
        if [ "${previous[k]}" != "$level" ]; then
          if [ "$level" = 1 ]; then echo "alter v$line dc=\$&vsup"; else echo "alter v$line dc=0"; fi
          previous[k]=$level
        fi
        k=$((k + 1))
      done
      echo "op"
      echo "let ix = i(vmeas)"
      echo "echo \"current $seed $band $fine $kp \$&ix\""
    done
  done
  echo ".endc"
  echo ".end"
} > mismatch.sp
sed -i 's/^\.control$/.csparam vsup={vdd}\n.control/' mismatch.sp

ngspice -b mismatch.sp > mismatch.log 2>&1 || { echo "ngspice failed on mismatch.sp" >&2; tail -5 mismatch.log >&2; exit 1; }
if grep -Eiq '^(error|fatal)|aborted|no such|not found|singular' mismatch.log; then
  echo "ngspice reported an error; see $PWD/mismatch.log" >&2
  grep -Ei '^(error|fatal)|aborted|no such|not found|singular' mismatch.log | head -3 >&2
  exit 1
fi
expected=$(( ${#seeds[@]} * ${#codes[@]} ))
found=$(grep -c '^current ' mismatch.log || true)
[ "$found" -eq "$expected" ] || { echo "$found of $expected operating points were read" >&2; exit 1; }

# FIGURES
# A band's span is its fine range; the overlap of bands c and c+1 is a share of the narrower span. The fine code is
# rebuilt from the segment and lower-bit weights at the probe band, in LSB of the seed's own mean step.
awk -v probe="$probe_band" '
  $1 == "current" {
    s = $2; i = $6 * 1e3
    if (!(s in seen)) { seen[s] = 1; order[++n] = s }
    if ($5 == 32) prop[s] = i; else { cur[s, $3, $4] = i }
  }
  END {
    worst = 1e9; step_min = 1e9; step_max = -1e9; monotonic = 1
    for (k = 1; k <= n; k++) {
      s = order[k]
      for (c = 0; c < 31; c++) {
        low = cur[s, c, 1023] - cur[s, c, 0]; high = cur[s, c + 1, 1023] - cur[s, c + 1, 0]
        narrow = (low < high) ? low : high
        if (cur[s, c + 1, 0] <= cur[s, c, 0] || cur[s, c + 1, 1023] <= cur[s, c, 1023] || narrow <= 0) monotonic = 0
        share = 100 * (cur[s, c, 1023] - cur[s, c + 1, 0]) / narrow
        if (share <= 0) monotonic = 0
        if (share < worst) { worst = share; worst_seed = s; worst_band = c }
      }
      base = cur[s, probe, 0]
      lsb = (cur[s, probe, 1023] - base) / 1023
      for (b = 0; b < 6; b++) w[b] = cur[s, probe, 2 ^ b] - base
      previous = base
      for (f = 1; f < 1024; f++) {
        value = cur[s, probe, 64 * int(f / 64)]
        for (b = 0; b < 6; b++) if (int(f / 2 ^ b) % 2) value += w[b]
        if (f == 1023) value = cur[s, probe, 1023]
        step = (value - previous) / lsb
        if (step <= 0) monotonic = 0
        if (step < step_min) { step_min = step; min_code = f; min_seed = s }
        if (step > step_max) { step_max = step; max_code = f; max_seed = s }
        previous = value
      }
      p = (prop[s] - base) / lsb
      if (k == 1 || p < prop_min) prop_min = p
      if (k == 1 || p > prop_max) prop_max = p
      printf "seed_%s_fine_lsb_ua = %.5f\n", s, lsb * 1e3
    }
    printf "seeds = %d\n", n
    printf "overlap_min_pct = %.2f\n", worst
    printf "overlap_min_seed = %s\n", worst_seed
    printf "overlap_min_band = %d\n", worst_band
    printf "monotonic = %d\n", monotonic
    printf "fine_step_min_lsb = %.3f\n", step_min
    printf "fine_step_min_code = %d\n", min_code
    printf "fine_step_min_seed = %s\n", min_seed
    printf "fine_step_max_lsb = %.3f\n", step_max
    printf "fine_step_max_code = %d\n", max_code
    printf "fine_step_max_seed = %s\n", max_seed
    printf "prop_bank_min_lsb = %.3f\n", prop_min
    printf "prop_bank_max_lsb = %.3f\n", prop_max
  }' mismatch.log
