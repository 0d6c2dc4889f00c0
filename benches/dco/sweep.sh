#!/usr/bin/env bash
# Run the DCO and buffer through a list of codes in one transient:
#   sweep.sh [--step LIMIT] [--agree PPM] [--walk STEP] [--start-step LIMIT] NAME WARMUP SEGMENT BAND:FINE[:KP[:DITH]] ...
# BAND is 0 to 31 coarse units, FINE 0 to 1023, KP the number of proportional cells on (0 to 32) and DITH 0 or 1.
# FINE turns on fine[9:3] whole cells. Its three lower bits reach the header only through the dither, so a static code
# drops them, and DITH = 1 holds the dither cell on as a 128th cell.
# The warm-up walks the coarse code up from band 0 to the first code, which then holds. Each code is read in the last
# two quarters of its segment, and the run fails when the two readings differ by more than PPM of the frequency
# (default 300). Prints "step_limit_s = LIMIT", then for each code
# "point = index band fine freq_ghz vddr_v vbias_v power_mw first_ghz kp dith low_v high_v", where freq_ghz is
# the last quarter, first_ghz the quarter before it, power_mw that of the ring and header alone, and low_v and high_v
# the extremes of ph0 in the last quarter, then the sweep's worst boost beyond each rail and its largest voltage
# between two nodes of a stage.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
measure=$root/build/bin/flebo-measure
[ -x "$measure" ] || { echo "flebo-measure is missing; run make measure" >&2; exit 1; }

step=5e-12
agree=300
walk_step=25e-12
start_step=
while [ $# -gt 0 ]; do
  case $1 in
    --step) step=$2; shift 2 ;;
    --agree) agree=$2; shift 2 ;;
    --walk) walk_step=$2; shift 2 ;;
    --start-step) start_step=$2; shift 2 ;;
    *) break ;;
  esac
done
[ $# -ge 4 ] || { echo "usage: sweep.sh [--step LIMIT] [--agree PPM] [--walk STEP] [--start-step LIMIT] NAME WARMUP SEGMENT BAND:FINE[:KP[:DITH]] ..." >&2; exit 2; }
name=$1 warmup=$2 segment=$3
shift 3
codes=()
for code in "$@"; do
  IFS=: read -r band fine kp dith <<< "$code"
  kp=${kp:-0} dith=${dith:-0}
  if ! [[ $band =~ ^[0-9]+$ && $fine =~ ^[0-9]+$ && $kp =~ ^[0-9]+$ && $dith =~ ^[01]$ ]] ||
    [ "$band" -gt 31 ] || [ "$fine" -gt 1023 ] || [ "$kp" -gt 32 ]; then
    echo "bad code $code" >&2; exit 2
  fi
  codes+=("$band:$fine:$kp:$dith")
done
vdd=${SIGNOFF_VDD:?run this through signoff}
count=${#codes[@]}
tstop=$(awk -v w="$warmup" -v s="$segment" -v n="$count" 'BEGIN { printf "%.6e", w + n * s }')

# LINE LEVELS
# level LINE CODE gives 1 when the line is high for that code.
level() {
  local line=$1 band fine kp dith
  IFS=: read -r band fine kp dith <<< "$2"
  case $line in
    ct*) (( ${line#ct} < band )) && echo 1 || echo 0 ;;
    fc*) (( ${line#fc} < fine / 8 )) && echo 1 || echo 0 ;;
    pp*) (( ${line#pp} < kp )) && echo 1 || echo 0 ;;
    dith) echo "$dith" ;;
  esac
}

lines=()
for ((i = 0; i < 31; i++)); do lines+=("ct$i"); done
for ((i = 0; i < 127; i++)); do lines+=("fc$i"); done
lines+=(dith)
for ((i = 0; i < 32; i++)); do lines+=("pp$i"); done

# START
# The ring is released from rest in band 0 with the first code's fine, proportional and dither lines and with vddr at
# the first code's running level. Once it runs, the coarse lines walk up to the first band, by default one unit every
# 25 ps, which is quicker than vddr can follow, so vddr ends near where it started and the release does not move vbias.
# Released in a high band, the stopped ring let the whole header current charge vddr 75 mV over its running level
# before it started, with 0.2 V of boost beyond the rails, and at ff the step deck stopped there at 0.39 ns with a
# time step too small. A walk from the level of band 0 with 0.25 ns a unit ran, but lifted vbias 0.5 mV as vddr rose
# at ss, and the bias reference took tens of ns to take it back.
walk_start=0.5e-9
IFS=: read -r band fine kp dith <<< "${codes[0]}"
walk=()
for ((c = 0; c <= band; c++)); do walk+=("$c:$fine:$kp:$dith"); done
awk -v n=${#walk[@]} -v a=$walk_start -v d=$walk_step -v w="$warmup" 'BEGIN { exit !(a + n * d <= w / 2) }' ||
  { echo "the warm-up of $warmup s is too short for the walk to ${codes[0]}" >&2; exit 2; }

# START STEP
# At ff, -40 C ngspice stopped at a 5 ps limit in the ring's first edges, which come about 0.9 ns after the release
# from the low bands, with or without the walk. --start-step puts a time point every LIMIT from the release until
# 2.5 ns after the walk, and the codes are still read at the run's own limit.
start_end=$(awk -v n=${#walk[@]} -v a=$walk_start -v d=$walk_step 'BEGIN { printf "%.6e", a + n * d + 2.5e-9 }')
if [ -n "$start_step" ]; then
  awk -v e="$start_end" -v w="$warmup" 'BEGIN { exit !(e <= w / 2) }' ||
    { echo "the warm-up of $warmup s is too short for the start step up to $start_end s" >&2; exit 2; }
fi

# CODE SOURCES
# Each line is driven from a PWL source through 2 kohm, about a kit inverter's output resistance; a kit inverter on
# each of the 190 lines would double the CPU time of a sweep. Step j of the walk starts at walk_start + (j-1)*walk_step,
# segment k at warmup + (k-1)*segment, and a line that changes there switches in 20 ps.
edge() {
  awk -v t="$1" -v a="$2" -v b="$3" -v v="$vdd" 'BEGIN { printf "%.6e %g %.6e %g", t, a * v, t + 20e-12, b * v }'
}
source_line() {
  local line=$1 out="" j=0 k=0 previous="" value changed=0
  for code in "${walk[@]}"; do
    value=$(level "$line" "$code")
    if [ $j -eq 0 ]; then
      out="0 $(awk -v a="$value" -v v="$vdd" 'BEGIN { print a * v }')"
    elif [ "$value" != "$previous" ]; then
      changed=1
      out="$out $(edge "$(awk -v j=$j -v a=$walk_start -v d=$walk_step 'BEGIN { printf "%.6e", a + (j - 1) * d }')" \
        "$previous" "$value")"
    fi
    previous=$value
    j=$((j + 1))
  done
  for code in "${codes[@]}"; do
    value=$(level "$line" "$code")
    if [ $k -gt 0 ] && [ "$value" != "$previous" ]; then
      changed=1
      out="$out $(edge "$(awk -v w="$warmup" -v s="$segment" -v k=$k 'BEGIN { printf "%.6e", w + (k - 1) * s }')" \
        "$previous" "$value")"
    fi
    previous=$value
    k=$((k + 1))
  done
  if [ $changed -eq 1 ]; then echo "Vs_$line s_$line 0 PWL($out)"; else echo "Vs_$line s_$line 0 {$previous*vdd}"; fi
  if [ -n "${drive[$line]:-}" ]; then
    echo "Rs_$line s_$line $line {2k*rscale/${drive[$line]}}"
    echo "Cw_$line $line 0 {${drive[$line]}*1f*wire*cscale}"
  else
    echo "Rs_$line s_$line $line {2k*rscale}"
    echo "Cw_$line $line 0 {1f*wire*cscale}"
  fi
}

# HELD LINES
# Header cells whose lines hold one level through the whole run, and whose nodes are then the same, run as one
# instance with the devices multiplied, and a line that carries a merged group's gates is driven as that many lines
# (benches/dco/merge.py, which says how it was checked). The instances before and after are in NAME.merge.txt.
held=()
for line in "${lines[@]}"; do
  first=$(level "$line" "${walk[0]}")
  same=1
  for code in "${walk[@]}" "${codes[@]}"; do
    [ "$(level "$line" "$code")" = "$first" ] || { same=0; break; }
  done
  [ $same -eq 0 ] || held+=("$line=$first")
done
python3 "$root/benches/dco/merge.py" "$root/circuits/dco_dac.sp" "$root/circuits/dco.sp" "$PWD/$name.dco.sp" \
  "${held[@]}" > "$name.merge.txt" || { echo "no merged header for $name" >&2; exit 1; }
declare -A drive=()
while read -r word line count; do
  [ "$word" = drive ] && drive[$line]=$count
done < "$name.merge.txt"

ports="dco_en ${lines[*]} vbias ph4 ph3 ph2 ph1 ph0"
{
  echo "* DCO sweep $name"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $PWD/$name.dco.sp"
  # vddr of the first code, from the header current into the ring at tt
  IFS=: read -r band fine kp dith <<< "${codes[0]}"
  awk -v b="$band" -v f="$fine" 'BEGIN { printf ".param vring=%.3f\n", 0.23 + 0.0075 * (4.5 + 0.533 * b + 0.00098 * f) }'
  cat "$root/benches/dco/blocks.sp"
  for line in "${lines[@]}"; do source_line "$line"; done
  if [ -n "$start_step" ]; then
    echo "* time points over the start"
    awk -v s="$start_step" -v e="$start_end" 'BEGIN {
      printf "Vstart start 0 PULSE(0 1 0 %g %g %g %g %d)\n", s, s, s, 4 * s, int(e / (4 * s)) + 1 }'
    echo "Rstart start 0 {1k*rscale}"
  fi
  echo "Xdco vdco 0 $ports dco" | fold -s -w 118 | sed '2,$s/^/+ /'
  cat <<END
* Trap with a little damping (xmu). It did not by itself cure the stop at ff on an all-lines code step,
* which went away with the header's compensation devices, but it was kept in every deck since.
* At ss and -40 C the operating point was not found without a 1 Gohm shunt on every node, whose 1 nA a volt is far
* below any current of the DCO.
* KLU: the same readings within 1e-7 at tt and a quarter less CPU than the sparse solver.
.option method=trap xmu=0.4 rshunt=1e9 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
* only what is written or measured below, to hold the memory of a long sweep
save v(spine) v(xdco.vddr) v(vbias) i(vdco) v(ph0) v(ph4) v(xdco.xs0.x) v(xdco.xs0.p) v(xdco.xs0.q)
tran 1p $tstop 0 $step
wrdata $name.dat v(spine) v(xdco.vddr) v(vbias) i(vdco) v(ph0)
meas tran ph_low min v(ph0) from=$warmup to=$tstop
let above = v(ph0)-v(xdco.vddr)
meas tran ph_high max above from=$warmup to=$tstop
let boost_low_v = -ph_low
let boost_high_v = ph_high
END
  # Every pair of stage-0 nodes bounds the voltage across any ring device.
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
let t_end = time[length(time)-1]
echo "sweep_end_s = \$&t_end"
echo "sweep_boost_low_v = \$&boost_low_v"
echo "sweep_boost_high_v = \$&boost_high_v"
echo "sweep_device_v = \$&device_v"
.endc
.end
END
} > "$name.sp"

# SHARED RESULTS
# The dco and model benches of a corner ask for the same band sweeps. A sweep's output and exit status are kept under
# build/sweeps/KEY, where KEY (deck_key.py) hashes what the deck simulates, so a second bench that asks for the same
# deck at the same corner, from any run folder, reads the first one's figures and links its waveform and log. A lock
# makes it wait while the first one runs. A sweep that ngspice did not finish leaves nothing behind, and CI starts
# from an empty build folder.
shared=$root/build/sweeps
mkdir -p "$shared"
key=$(python3 "$root/benches/dco/deck_key.py" "$name.sp" "$name") || { echo "no key for $name.sp" >&2; exit 1; }
exec 9> "$shared/$key.lock"
flock 9
if [ -f "$shared/$key/status" ]; then
  ln -sf "$(cat "$shared/$key/folder")/$(cat "$shared/$key/name").dat" "$name.dat"
  ln -sf "$(cat "$shared/$key/folder")/$(cat "$shared/$key/name").log" "$name.log"
  cat "$shared/$key/output"
  echo "sweep $name: the run of $(cat "$shared/$key/folder")/$(cat "$shared/$key/name").sp, shared" >&2
  [ "$(cat "$shared/$key/status")" = 0 ] || echo "the shared sweep did not pass its own checks" >&2
  exit "$(cat "$shared/$key/status")"
fi

"$root/benches/core.sh" ngspice -b "$name.sp" > "$name.log" 2>&1 || { echo "ngspice failed on $name.sp" >&2; exit 1; }
if grep -Eiq '^(error|fatal)|aborted|timestep too small| failed!' "$name.log"; then
  echo "the DCO sweep $name failed; see $PWD/$name.log" >&2
  grep -Ei '^(error|fatal)|aborted|too small| failed!' "$name.log" | head -3 >&2
  exit 1
fi
awk -v t="$tstop" '$1 == "sweep_end_s" { if ($3 < t * (1 - 1e-6)) bad = 1; seen = 1 }
  END { exit !(seen && !bad) }' "$name.log" || { echo "the DCO sweep $name stopped before $tstop s" >&2; exit 1; }
"$root/benches/dat_times.sh" "$name.dat"

# FIGURES A CODE
figures() {
echo "step_limit_s = $step"
[ -z "$start_step" ] || echo "start_step_s = $start_step"
k=0
bad=0
for code in "${codes[@]}"; do
  IFS=: read -r band fine kp dith <<< "$code"
  read -r from middle to <<< "$(awk -v w="$warmup" -v s="$segment" -v k=$k 'BEGIN {
    end = (k == 0) ? w : w + k * s; printf "%.6e %.6e %.6e", end - 0.5 * s, end - 0.25 * s, end }')"
  levels=$(awk -v a="$middle" -v b="$to" 'NR == 1 { next } $1 >= a && $1 <= b { r += $3; v += $4; n++ } END { if (n) printf "%.5f %.5f", r / n, v / n }' "$name.dat")
  # The ring node at half of vddr, not the spine: at ff and 5 ps the spine's fast edges read a period 0.5 ps off
  # at random, 500 ppm over 2.5 ns, where stage 0 reads within 0.03 ps.
  threshold=$(awk -v l="$levels" 'BEGIN { split(l, x, " "); printf "%.5f", x[1] / 2 }')
  first=$("$measure" period --file "$name.dat" --signal 'v(ph0)' --threshold "$threshold" --from "$from" --to "$middle" | awk '$1 == "freq_ghz" { print $3 }')
  freq=$("$measure" period --file "$name.dat" --signal 'v(ph0)' --threshold "$threshold" --from "$middle" --to "$to" | awk '$1 == "freq_ghz" { print $3 }')
  power=$("$measure" power --file "$name.dat" --supply 'i(vdco)' --vdd "$vdd" --from "$middle" --to "$to" | awk '$1 == "power_mw" { print $3 }')
  swing=$(awk -v a="$middle" -v b="$to" 'NR == 1 { next } $1 >= a && $1 <= b { if (n == 0 || $6 < lo) lo = $6; if (n == 0 || $6 > hi) hi = $6; n++ }
    END { if (n) printf "%.5f %.5f", lo, hi }' "$name.dat")
  [ -n "$first" ] && [ -n "$freq" ] && [ -n "$power" ] && [ -n "$levels" ] && [ -n "$swing" ] || { echo "no figures for code $code" >&2; exit 1; }
  echo "point = $k $band $fine $freq $levels $power $first $kp $dith $swing"
  if ! awk -v a="$first" -v b="$freq" -v p="$agree" 'BEGIN { d = (a - b) / b * 1e6; exit !(d <= p && d >= -p) }'; then
    echo "code $code read $first GHz and then $freq GHz, more than $agree ppm apart" >&2
    bad=1
  fi
  k=$((k + 1))
done
grep -E '^sweep_(boost_low_v|boost_high_v|device_v) = ' "$name.log"
return $bad
}
status=0
figures > "$name.figures" || status=$?
mkdir -p "$shared/$key.new"
cp "$name.figures" "$shared/$key.new/output"
echo "$PWD" > "$shared/$key.new/folder"
echo "$name" > "$shared/$key.new/name"
echo "$status" > "$shared/$key.new/status"
rm -rf "$shared/$key"
mv "$shared/$key.new" "$shared/$key"
cat "$name.figures"
exit $status
