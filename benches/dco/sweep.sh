#!/usr/bin/env bash
# Run the DCO and buffer through a list of codes in one transient: sweep.sh NAME WARMUP SEGMENT COARSE:FINE ...
# The first code also holds through the warm-up. Prints, for each code, "point = index coarse fine freq_ghz vddr_v
# vbias_v power_mw", then the sweep's worst boost beyond each rail and its largest voltage between two nodes of a stage.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
measure=$root/build/bin/flebo-measure
name=$1 warmup=$2 segment=$3
shift 3
codes=("$@")
vdd=$SIGNOFF_VDD
count=${#codes[@]}
tstop=$(awk -v w="$warmup" -v s="$segment" -v n="$count" 'BEGIN { printf "%.6e", w + n * s }')

# CODE SOURCES
# Segment k runs from warmup + (k-1)*segment (0 for the first) and its lines switch in 10 ps.
pwl() {
  local line=$1 bit=$2 out="" k=0 level previous=""
  for code in "${codes[@]}"; do
    local c=${code%%:*} f=${code##*:} value
    if [ "$line" = coarse ]; then value=$c; else value=$f; fi
    level=$(awk -v v="$value" -v b="$bit" -v s="$vdd" 'BEGIN { print (int(v / 2^b) % 2) ? 0 : s }')
    if [ $k -eq 0 ]; then
      out="0 $level"
    elif [ "$level" != "$previous" ]; then
      out="$out $(awk -v w="$warmup" -v s="$segment" -v k=$k 'BEGIN { t = w + (k - 1) * s; printf "%.6e", t }') $previous"
      out="$out $(awk -v w="$warmup" -v s="$segment" -v k=$k 'BEGIN { t = w + (k - 1) * s + 10e-12; printf "%.6e", t }') $level"
    fi
    previous=$level
    k=$((k + 1))
  done
  echo "Vn_$line$bit n_$line$bit 0 PWL($out)"
}

{
  echo "* DCO sweep $name"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $root/circuits/dco.sp"
  for bit in 4 3 2 1 0; do pwl coarse $bit; done
  for bit in 9 8 7 6 5 4 3 2 1 0; do pwl fine $bit; done
  cat "$root/benches/loop/codeline.sp" "$root/benches/dco/point.sp" "$root/benches/loop/dco.sp"
  cat <<END
* Trap with a little damping (xmu). It did not by itself cure the stop at ff on an all-lines code step,
* which went away with the header's compensation devices, but it was kept in every deck since.
.option method=trap xmu=0.4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1p $tstop 0 5p
wrdata $name.dat v(spine) v(xdco.vddr) v(vbias) i(vana)
meas tran ph_low min v(ph0) from=$warmup to=$tstop
END
  # boost: the lowest excursion below vss and above vddr, over the sweep
  echo "let above = v(ph0)-v(xdco.vddr)"
  echo "meas tran ph_high max above from=$warmup to=$tstop"
  echo "let boost_low_v = -ph_low"
  echo "let boost_high_v = ph_high"
  # every pair of stage-0 nodes bounds the voltage across any ring device
  nodes=("v(ph4)" "v(ph0)" "v(xdco.xs0.x)" "v(xdco.xs0.p)" "v(xdco.xs0.q)" "v(xdco.vddr)" "0")
  k=0
  for ((i = 0; i < ${#nodes[@]}; i++)); do
    for ((j = i + 1; j < ${#nodes[@]}; j++)); do
      echo "let pair$k = abs(${nodes[i]}-${nodes[j]})"
      echo "meas tran vpair$k max pair$k from=$warmup to=$tstop"
      k=$((k + 1))
    done
  done
  echo "let device_v = vpair0"
  for ((n = 1; n < k; n++)); do printf 'if vpair%d > device_v\nlet device_v = vpair%d\nend\n' $n $n; done
  cat <<END
echo "sweep_boost_low_v = \$&boost_low_v"
echo "sweep_boost_high_v = \$&boost_high_v"
echo "sweep_device_v = \$&device_v"
.endc
.end
END
} > "$name.sp"

ngspice -b "$name.sp" > "$name.log" 2>&1 || { echo "ngspice failed on $name.sp" >&2; exit 1; }
if grep -Eiq '^(error|fatal)|aborted|timestep too small| failed!' "$name.log"; then
  echo "the DCO sweep $name failed; see $PWD/$name.log" >&2
  grep -Ei '^(error|fatal)|aborted|too small| failed!' "$name.log" | head -3 >&2
  exit 1
fi

# FIGURES A CODE
# Each code is measured over the last 40 % of its segment.
k=0
for code in "${codes[@]}"; do
  read -r from to <<< "$(awk -v w="$warmup" -v s="$segment" -v k=$k 'BEGIN {
    end = (k == 0) ? w : w + k * s; printf "%.6e %.6e", end - 0.4 * s, end }')"
  freq=$("$measure" period --file "$name.dat" --signal 'v(spine)' --vdd "$vdd" --from "$from" --to "$to" | awk '$1 == "freq_ghz" { print $3 }')
  power=$("$measure" power --file "$name.dat" --supply 'i(vana)' --vdd "$vdd" --from "$from" --to "$to" | awk '$1 == "power_mw" { print $3 }')
  levels=$(awk -v a="$from" -v b="$to" 'NR == 1 { next } $1 >= a && $1 <= b { r += $3; v += $4; n++ } END { if (n) printf "%.5f %.5f", r / n, v / n }' "$name.dat")
  [ -n "$freq" ] && [ -n "$power" ] && [ -n "$levels" ] || { echo "no figures for code $code" >&2; exit 1; }
  echo "point = $k ${code%%:*} ${code##*:} $freq $levels $power"
  k=$((k + 1))
done
grep -E '^sweep_(boost_low_v|boost_high_v|device_v) = ' "$name.log"
