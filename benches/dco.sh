#!/usr/bin/env bash
# DCO and buffer at the signoff corner: range and overlap over every band, boost beyond each rail of vddr, the largest
# voltage across a ring device, and the settling of a coarse and a fine step. DCO_STEP_LIMIT=1 (make dco-limit) also
# reads one code at a 2 ps step limit.
set -euo pipefail
# No renice: the model bench of the corner waits for this bench's band sweeps.
root=$PWD
measure=$root/build/bin/flebo-measure
cd "${SIGNOFF_DIR:?run this through signoff}"
sweep=$root/benches/dco/sweep.sh
vdd=$SIGNOFF_VDD

# value of name = number in a file
figure() { awk -v n="$1" '$1 == n && $2 == "=" { v = $3 } END { if (v == "") exit 1; print v }' "$2"; }

# ENDS OF THE RANGE
# At the slow, cold crossing only the top of the range is judged (benches/dco.sh ends), each end in its own transient
# from band 0, and the bottom at the fast, hot crossing comes from the lock bench's band sweep. The whole bench runs
# at both crossings under make crossings-dco. At the slow, cold crossing the
# low bands' small current left band 1 2.3 % of its band apart after 8 ns, so the ends hold 10 ns and are held to
# 1000 ppm, about 2 % of the width of band 0.
if [ "${1:-}" = ends ]; then
  # two short runs, which at the lowest rank had no core after 60 minutes in CI run /tmp/ci25
  export CORE_PRIORITY=next
  "$sweep" --step 5e-12 --start-step 2e-12 --agree 1000 ends_low 20e-9 10e-9 0:0 > ends_low.txt & low_job=$!
  "$sweep" --step 5e-12 --start-step 2e-12 --agree 1000 ends_high 20e-9 10e-9 31:1023 > ends_high.txt & high_job=$!
  status=0
  for job in $low_job $high_job; do wait "$job" || status=1; done
  [ "$status" -eq 0 ] || { echo "a DCO sweep of this bench failed" >&2; exit 1; }
  echo "fmin_ghz = $(awk '$1 == "point" { print $6 }' ends_low.txt)"
  echo "fmax_ghz = $(awk '$1 == "point" { print $6 }' ends_high.txt)"
  times > times.txt
  awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "cpu_s = %.0f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' times.txt
  exit 0
fi

# BANDS
# Up the bands at fine 0 and again at fine 1023, each end in two halves (benches/dco/bands.sh), so every change between
# codes is one coarse unit and the model bench, which reads the same four sweeps, has its band table
# after a sweep of 16 codes. The four sweeps and the step deck below run side by side.
band_jobs=()
for half in 0 16; do
  for end in 0 1023; do
    "$root/benches/dco/bands.sh" "$end" "$half" > "bands_${end}_$half.txt" &
    band_jobs+=($!)
  done
done
# 16:512 through the warm-up, a coarse step to 17:512, then a fine step of eight cells (64 LSB) from 17:480 to
# 17:544.
segment=10e-9
"$sweep" --step 5e-12 --start-step 2e-12 steps 20e-9 "$segment" 16:512 17:512 17:480 17:544 > steps.txt & steps_job=$!
status=0
for job in "${band_jobs[@]}" $steps_job; do wait "$job" || status=1; done
[ "$status" -eq 0 ] || { echo "a DCO sweep of this bench failed" >&2; exit 1; }
cat bands_0_0.txt bands_0_16.txt bands_1023_0.txt bands_1023_16.txt > bands.txt

awk '$1 == "point" { f[$4, $5] = $6; g[$4, $5] = $10 }
  END {
    for (c = 0; c < 32; c++) if (!((c, 0) in f) || !((c, 1023) in f)) { print "band " c " was not measured" > "/dev/stderr"; exit 1 }
    settle = 0
    for (c = 0; c < 32; c++) for (e = 0; e <= 1023; e += 1023) {
      share = 100 * (g[c, e] - f[c, e]) / (f[c, 1023] - f[c, 0]); if (share < 0) share = -share
      if (share > settle) settle = share
      if (share > 2) { printf "code %d:%d read %s GHz and then %s GHz, %.1f %% of its band apart\n", c, e, g[c, e], f[c, e], share > "/dev/stderr"; bad = 1 }
    }
    if (bad) exit 1
    worst = 1e9; least = 1e9
    for (c = 0; c < 31; c++) {
      low = f[c, 1023] - f[c, 0]; high = f[c + 1, 1023] - f[c + 1, 0]
      narrow = (low < high) ? low : high
      if (narrow <= 0 || f[c + 1, 0] <= f[c, 0]) { print "bands " c " and " c + 1 " are not monotonic" > "/dev/stderr"; exit 1 }
      share = 100 * (f[c, 1023] - f[c + 1, 0]) / narrow
      if (share < worst) { worst = share; at = c }
      range = low / (f[c + 1, 0] - f[c, 0])
      if (range < least) least = range
    }
    printf "fmin_ghz = %.4f\nfmax_ghz = %.4f\noverlap_pct = %.2f\noverlap_worst_band = %d\n", f[0, 0], f[31, 1023], worst, at
    printf "fine_range_steps_min = %.3f\nreading_spread_pct = %.2f\n", least, settle
  }' bands.txt
awk '$1 ~ /^sweep_/ { k = $1; sub(/^sweep_/, "swing_", k); if (!(k in v) || $3 > v[k]) v[k] = $3; if (!(k in seen)) { seen[k] = 1; order[++n] = k } }
  END { for (i = 1; i <= n; i++) print order[i] " = " v[order[i]] }' bands.txt

# STEPS
# settle TIME FINAL TOLERANCE WINDOW: time from the step until every window of the rest of the segment, except the
# last quarter that gives the final value, reads within TOLERANCE (Hz) of FINAL
settle() {
  local t0=$1 final=$2 tolerance=$3 window=$4 t end last=-1 freq k
  end=$(awk -v a="$t0" -v s="$segment" 'BEGIN { printf "%.6e", a + 0.75 * s }')
  for ((k = 0; ; k++)); do
    t=$(awk -v a="$t0" -v k=$k 'BEGIN { printf "%.6e", a + k * 0.25e-9 }')
    awk -v t="$t" -v w="$window" -v e="$end" 'BEGIN { exit !(t + w <= e + 1e-15) }' || break
    freq=$("$measure" period --file steps.dat --signal 'v(ph0)' --threshold "$ring_threshold" --from "$t" \
      --to "$(awk -v t="$t" -v w="$window" 'BEGIN { printf "%.6e", t + w }')" | awk '$1 == "freq_ghz" { print $3 * 1e9 }')
    [ -n "$freq" ] || { echo "no frequency in the window from $t s" >&2; exit 1; }
    if ! awk -v f="$freq" -v g="$final" -v d="$tolerance" 'BEGIN { exit !(f - g <= d && g - f <= d) }'; then last=$k; fi
  done
  # a step still outside the band in its last window is given as the whole segment
  if [ $last -eq $((k - 1)) ]; then awk -v s="$segment" 'BEGIN { printf "%.3f", s * 1e9 }'; return; fi
  awk -v k=$last -v w="$window" 'BEGIN { printf "%.3f", (k + 1) * 0.25 + w * 1e9 }'
}
# vsettle TIME TOLERANCE: the same for vddr averaged over eight whole ring periods, against its mean over the last
# eight periods before TIME + segment. A fine LSB moves the ring by 40 ppm, which a 5 ps step limit cannot resolve in
# the period of a few cycles, while the ring follows vddr within a cycle and the average over whole periods drops the
# ripple. Prints the settle time in ns and the final mean of vddr.
vsettle() {
  awk -v t0="$1" -v tolerance="$2" -v span="$segment" -v threshold="$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" '
    NR == 1 { next }
    {
      t = $1; s = $2; v = $3
      if (t >= t0 && t <= t0 + span) {
        if (m > 0) { area += (t - tp) * (v + vp) / 2 }
        if (m > 0 && sp < threshold && s >= threshold) {
          tc = tp + (threshold - sp) / (s - sp) * (t - tp)
          n++; edge[n] = tc; integral[n] = area - (t - tc) * (v + (vp + (v - vp) * (tc - tp) / (t - tp))) / 2
        }
        m++
      }
      tp = t; sp = s; vp = v
    }
    END {
      if (n < 24) { print "too few ring periods after " t0 > "/dev/stderr"; exit 1 }
      final = (integral[n] - integral[n - 8]) / (edge[n] - edge[n - 8])
      last = 0
      for (i = 1; i + 8 <= n - 8; i++) {
        mean = (integral[i + 8] - integral[i]) / (edge[i + 8] - edge[i])
        if (mean - final > tolerance || final - mean > tolerance) last = i
      }
      printf "%.3f %.7f\n", (edge[last + 1 + 8] - t0) * 1e9, final
    }' steps.dat
}
f16=$(awk '$1 == "point" && $3 == 0 { print $6 * 1e9 }' steps.txt)
f17=$(awk '$1 == "point" && $3 == 1 { print $6 * 1e9 }' steps.txt)
f480=$(awk '$1 == "point" && $3 == 2 { print $6 * 1e9 }' steps.txt)
f544=$(awk '$1 == "point" && $3 == 3 { print $6 * 1e9 }' steps.txt)
lsb=$(awk -v a="$f480" -v b="$f544" 'BEGIN { printf "%.6e", (b - a) / 64 }')
# read on stage 0 at half of band 17's vddr, as in the sweep
ring_threshold=$(awk '$1 == "point" && $3 == 1 { printf "%.5f", $7 / 2 }' steps.txt)
coarse_settle=$(settle 20e-9 "$f17" "$(awk -v f="$f17" 'BEGIN { print f * 1e-3 }')" 1e-9)
read -r _ v480 <<< "$(vsettle 30e-9 1)"
read -r _ v544 <<< "$(vsettle 40e-9 1)"
read -r fine_settle _ <<< "$(vsettle 40e-9 "$(awk -v a="$v480" -v b="$v544" 'BEGIN { d = (b - a) / 64; print (d < 0) ? -d : d }')")"
echo "coarse_step_pct = $(awk -v a="$f16" -v b="$f17" 'BEGIN { printf "%.3f", 100 * (b - a) / a }')"
echo "coarse_settle_ns = $coarse_settle"
echo "fine_lsb_khz = $(awk -v l="$lsb" 'BEGIN { printf "%.2f", l * 1e-3 }')"
echo "fine_settle_ns = $fine_settle"

echo "code_16_512_5ps_ghz = $(awk '$1 == "point" && $3 == 0 { print $6 }' steps.txt)"
echo "power_16_512_mw = $(awk '$1 == "point" && $3 == 0 { print $9 }' steps.txt)"

# STEP LIMIT
# 16:512 after the same warm-up at a 2 ps limit, against the steps run's 5 ps reading (make dco-limit)
if [ "${DCO_STEP_LIMIT:-0}" = 1 ]; then
  "$sweep" --step 2e-12 limit 20e-9 10e-9 16:512 > limit.txt
  echo "code_16_512_2ps_ghz = $(awk '$1 == "point" { print $6 }' limit.txt)"
  echo "power_16_512_2ps_mw = $(awk '$1 == "point" { print $9 }' limit.txt)"
fi

# FULL-PERIMETER BOUND
# The top code at tt with the full-perimeter junction bound on the top instance (fin_area=918e-18 fin_edge=122n),
# beside fmax_ghz of the chosen geometry. No row reads it, and the other corners skip it to stay short. It runs after
# the sweeps, so the bench never has more than three simulations at once. The deck reads the DCO's ports from its
# subcircuit line and sets every coarse and fine line high and the dither and proportional lines low.
if [ "${SIGNOFF_CORNER:-}" = tt ]; then
  read -r -a dco_ports <<< "$(awk '$1 == ".subckt" && $2 == "dco" { on = 1; for (i = 3; i <= NF; i++) if ($i !~ /=/) printf "%s ", $i; next }
    on && $1 == "+" { for (i = 2; i <= NF; i++) if ($i !~ /=/) printf "%s ", $i; next }
    on { exit }' "$root/circuits/dco.sp")"
  # every line holds, so the header's equal cells run merged (benches/dco/merge.py)
  held=()
  for port in "${dco_ports[@]:2}"; do
    case $port in
      ct* | fc*) held+=("$port=1") ;;
      dith | pp*) held+=("$port=0") ;;
    esac
  done
  python3 "$root/benches/dco/merge.py" "$root/circuits/dco_dac.sp" "$root/circuits/dco.sp" "$PWD/bound.dco.sp" \
    "${held[@]}" > bound.merge.txt || { echo "no merged header for the bound deck" >&2; exit 1; }
  declare -A drive=()
  while read -r word line count; do
    [ "$word" = drive ] && drive[$line]=$count
  done < bound.merge.txt
  {
    echo "* DCO top code with the full-perimeter junction bound"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $PWD/bound.dco.sp"
    echo ".param vring=0.395"
    cat "$root/benches/dco/blocks.sp"
    nodes=()
    for port in "${dco_ports[@]:2}"; do
      case $port in
        en) nodes+=(dco_en) ;;
        vbias | ph*) nodes+=("$port") ;;
        *)
          level=1
          case $port in dith* | pp*) level=0 ;; esac
          echo "Vs_$port s_$port 0 {$level*vdd}"
          echo "Rs_$port s_$port $port {2k*rscale/${drive[$port]:-1}}"
          echo "Cw_$port $port 0 {${drive[$port]:-1}*1f*wire*cscale}"
          nodes+=("$port") ;;
      esac
    done
    echo "Xdco vdco 0 ${nodes[*]} dco fin_area=918e-18 fin_edge=122n" | fold -s -w 118 | sed '2,$s/^/+ /'
    cat <<END
.option method=trap xmu=0.4 rshunt=1e9 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1p 16e-9 0 5e-12
wrdata bound.dat v(xdco.vddr) v(ph0)
.endc
.end
END
  } > bound.sp
  "$root/benches/core.sh" ngspice -b bound.sp > bound.log 2>&1 || { echo "ngspice failed on bound.sp" >&2; exit 1; }
  if grep -Eiq '^(error|fatal)|aborted|timestep too small' bound.log; then
    echo "the bound deck failed; see $PWD/bound.log" >&2; exit 1
  fi
  threshold=$(awk 'NR > 1 && $1 >= 12e-9 { v += $2; n++ } END { if (n) printf "%.5f", v / n / 2 }' bound.dat)
  bound=$("$measure" period --file bound.dat --signal 'v(ph0)' --threshold "$threshold" --from 12e-9 --to 16e-9 |
    awk '$1 == "freq_ghz" { print $3 }')
  [ -n "$bound" ] || { echo "no frequency in the bound deck" >&2; exit 1; }
  echo "fmax_bound_ghz = $bound"
fi

# CPU time of every simulation and measurement of this bench
times > times.txt
awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "cpu_s = %.0f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' times.txt
