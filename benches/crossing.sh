#!/usr/bin/env bash
# DCO, bias and output buffer while the code crosses a coarse band boundary upward and downward, at the boundaries
# nearest 4.0 GHz and 2.5 GHz. Prints half_period_pct, the shortest spine half-period in any crossing window as a
# share of the mean period in that window.
set -euo pipefail
root=$PWD
measure=$root/build/bin/flebo-measure
[ -x "$measure" ] || { echo "flebo-measure is missing; run make measure" >&2; exit 1; }
cd "${SIGNOFF_DIR:?run this through signoff}"
vdd=$SIGNOFF_VDD

targets=(4.0e9 2.5e9)         # the ends of the output range, crossed in this order
band_step=544                 # fine LSB a coarse unit: 68 fins against an eighth of a fin
top=895                       # the last code before the handover up, which the integral takes at 896
bottom=128                    # the last code before the handover down, at 127
search_warmup=12e-9           # the bias and vddr settle from the operating point
warmup=10e-9                  # with vbias and vddr preset from the search
hold=4e-9                     # each code after a crossing
settle=8e-9                   # after the jump to the second boundary, which is no crossing and is not measured

# CODE LINES
# Everything that depends on the header's code lines is in this section. codelines START:BAND:FINE ... writes, for a
# line that changes between segments, a PWL source that holds its complement and switches in 10 ps at each start time
# into the kit inverter that drives the line in the loop deck. A line that holds one level throughout is a DC source
# through 2 kohm, about that inverter's output resistance, as in the DCO sweep, because 190 kit inverters would double
# the CPU time. The proportional bank and the dither cell stay off.
lines=()
for ((i = 0; i < 31; i++)); do lines+=("ct$i"); done
for ((i = 0; i < 127; i++)); do lines+=("fc$i"); done
lines+=(dith)
for ((i = 0; i < 32; i++)); do lines+=("pp$i"); done

# level LINE BAND FINE gives 1 when the line is high. A static code holds whole fine cells, fine[9:3], since the
# three lower bits only reach the header through the dither.
level() {
  case $1 in
    ct*) (( ${1#ct} < $2 )) && echo 1 || echo 0 ;;
    fc*) (( ${1#fc} < $3 / 8 )) && echo 1 || echo 0 ;;
    *) echo 0 ;;
  esac
}

codelines() {
  local line value out previous segment start band fine changed held=() word count
  local -A wave=() fixed=() drive=()
  for line in "${lines[@]}"; do
    out="" previous="" changed=0
    for segment in "$@"; do
      IFS=: read -r start band fine <<< "$segment"
      value=$(level "$line" "$band" "$fine")
      if [ -z "$previous" ]; then
        out="0 $(awk -v a="$value" -v s="$vdd" 'BEGIN { print (1 - a) * s }')"
      elif [ "$value" != "$previous" ]; then
        changed=1
        out="$out $(awk -v t="$start" -v a="$previous" -v b="$value" -v s="$vdd" \
          'BEGIN { printf "%.6e %g %.6e %g", t, (1 - a) * s, t + 10e-12, (1 - b) * s }')"
      fi
      previous=$value
    done
    if [ $changed -eq 1 ]; then wave[$line]=$out; else held+=("$line=$previous"); fixed[$line]=$previous; fi
  done
  # the equal header cells on the lines that hold run merged (benches/dco/merge.py), and a line that carries a merged
  # group's gates is driven as that many lines
  python3 "$root/benches/dco/merge.py" "$root/circuits/dco_dac.sp" "$root/circuits/dco.sp" "$merged" "${held[@]}" \
    > "${merged%.sp}.txt" || { echo "no merged header for $merged" >&2; exit 1; }
  while read -r word line count; do
    [ "$word" = drive ] && drive[$line]=$count
  done < "${merged%.sp}.txt"
  for line in "${lines[@]}"; do
    if [ -n "${wave[$line]:-}" ]; then
      echo "Vn_$line n_$line 0 PWL(${wave[$line]})"
      echo "Xl_$line n_$line $line vddi 0 codeline"
    else
      echo "Vs_$line s_$line 0 {${fixed[$line]}*vdd}"
      echo "Rs_$line s_$line $line {2k*rscale/${drive[$line]:-1}}"
      echo "Cw_$line $line 0 {${drive[$line]:-1}*1f*wire*cscale}"
    fi
  done
  echo "Xdco vdd 0 dco_en ${lines[*]} vbias ph4 ph3 ph2 ph1 ph0 dco" | fold -s -w 118 | sed '2,$s/^/+ /'
}

# DECK
# deck NAME TSTOP PRESET SEGMENT... writes NAME.sp. PRESET holds extra .ic terms, and the transient writes the spine,
# vddr and vbias to NAME.dat.
deck() {
  local name=$1 tstop=$2 preset=$3
  shift 3
  merged=$PWD/$name.dco.sp
  echo "* FLEBO band crossing, $name"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  cat <<END
.subckt codeline in out vddi vss
Xinv vss vddi in out INVx1_ASAP7_75t_SL
Cw_out out vss {1f*wire*cscale}
.ends

* SUPPLIES
* vdd feeds the analog blocks, vddi the code-line drivers.
Vana vdd 0 {vdd}
Vif vddi 0 {vdd}

* STATIC LINES
Vn_dco_en n_dco_en 0 0
Vn_bias_en n_bias_en 0 0
Vn_en_gate n_en_gate 0 0
Xl_dco_en n_dco_en dco_en vddi 0 codeline
Xl_bias_en n_bias_en bias_en vddi 0 codeline
Xl_en_gate n_en_gate en_gate vddi 0 codeline

END
  codelines "$@"
  cat <<END

* BIAS AND OUTPUT BUFFER
* Cloc is the clock pin charge of the prescaler and the divide-by-8 tap on clk_loc.
.include $merged
Xbias vdd 0 bias_en vbias bias
Xbuf vdd 0 ph0 en_gate clk_loc spine outbuf
Cloc clk_loc 0 {2.9f*cscale}
Cspine spine 0 {20f*cscale}

* START
* The ring starts from a kick after the operating point.
.ic v(ph0)=0 v(ph1)={vdd} v(ph2)=0 v(ph3)={vdd} v(xbuf.x)={vdd/2} $preset

* At ff, -40 C the DCO sweep's deck, with a 5 ps step limit, stopped on the dco_en line driver. 2 ps ran on, and so
* does 3 ps, whose half-periods read within 0.04 points of those at 2 ps at every corner with about 40 % less CPU time
* (scratch runs /tmp/s25/cross-tt, cross-ss and cross-ff against CI run /tmp/ci25).
.option method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1p $tstop 0 3p
let complete = time[length(time) - 1] ge 0.999*$tstop
echo "run_complete = \$&complete"
wrdata $name.dat v(spine) v(xdco.vddr) v(vbias)
.endc
.end
END
}

# ngspice, one thread, with its log checked and its CPU time kept
spice() {
  local name=$1
  local TIMEFORMAT='%3U %3S'
  { time "$root/benches/core.sh" ngspice -b "$name.sp" > "$name.log" 2>&1; } 2> "$name.cpu" \
    || { echo "ngspice failed on $name.sp" >&2; tail -5 "$name.log" >&2; exit 1; }
  if grep -Eiq '^(error|fatal)|simulation\(s\) aborted|timestep too small' "$name.log"; then
    echo "ngspice reported an error in $name.sp" >&2; grep -Ei '^(error|fatal)|aborted|too small' "$name.log" | head -3 >&2; exit 1
  fi
  grep -q '^run_complete = 1' "$name.log" || { echo "the transient of $name.sp stopped before its end" >&2; exit 1; }
  "$root/benches/dat_times.sh" "$name.dat"
}

# value of a column of NAME.dat at the last row before a time
sample() { awk -v t="$3" -v c="$2" 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == c) k = i; next } $1 <= t { v = $k } END { if (!k || v == "") exit 1; print v }' "$1.dat"; }

# BOUNDARIES NEAREST THE TARGETS
# Every fourth band at the upper handover code, 3 ns a code after the warm-up, each read over its last 1.2 ns.
# ln f is interpolated over the bands between.
probe=(0 4 8 12 16 20 24 28 31)
segments=()
for ((k = 0; k < ${#probe[@]}; k++)); do
  segments+=("$(awk -v w=$search_warmup -v k=$k 'BEGIN { printf "%.6e", (k == 0) ? 0 : w + (k - 1) * 3e-9 }'):${probe[k]}:$top")
done
search_stop=$(awk -v w=$search_warmup -v n=${#probe[@]} 'BEGIN { printf "%.6e", w + (n - 1) * 3e-9 }')
deck search "$search_stop" "" "${segments[@]}" > search.sp
spice search
for ((k = 0; k < ${#probe[@]}; k++)); do
  read -r from to <<< "$(awk -v w=$search_warmup -v k=$k 'BEGIN { e = w + k * 3e-9; printf "%.6e %.6e", e - 1.2e-9, e }')"
  freq=$("$measure" period --file search.dat --signal 'v(spine)' --vdd "$vdd" --from "$from" --to "$to" | awk '$1 == "freq_ghz" { print $3 }')
  [ -n "$freq" ] || { echo "no frequency for band ${probe[k]} in the search" >&2; exit 1; }
  echo "${probe[k]} $freq $(sample search 'v(vbias)' "$to") $(sample search 'v(xdco.vddr)' "$to")"
done > search.txt
boundaries=()
for target in "${targets[@]}"; do
  boundary=$(awk -v t="$target" 'BEGIN { n = 0 } { c[n] = $1; f[n] = log($2 * 1e9); v[n] = $3; r[n] = $4; n++ }
    END {
      if (n < 9) exit 1
      for (k = 1; k < n; k++) if (f[k] <= f[k - 1]) exit 1
      best = -1
      for (b = 0; b < 31; b++) {
        k = 0; while (k < n - 2 && c[k + 1] < b) k++
        m = f[k] + (f[k + 1] - f[k]) * (b - c[k]) / (c[k + 1] - c[k])
        if (best < 0 || (m - log(t))^2 < dist) { best = b; dist = (m - log(t))^2; near = (b - c[k] < c[k + 1] - b) ? k : k + 1 }
      }
      printf "%d %.5f %.5f\n", best, v[near], r[near] }' search.txt) \
    || { echo "the band search read no rising set of frequencies" >&2; exit 1; }
  boundaries+=("$boundary")
done
read -r band_high vbias vddr <<< "${boundaries[0]}"
read -r band_low _ _ <<< "${boundaries[1]}"
[ "$band_high" -ne "$band_low" ] || { echo "both targets fall at boundary $band_high" >&2; exit 1; }

# CROSSING
# At each boundary b: the upward handover from b:895 to b+1:352, a fine step down to the lower handover code, and
# the downward handover from b+1:128 to b:671. The boundary near 4.0 GHz comes first, with vbias and vddr preset
# where the search read them, and the jump to the other boundary is given time to settle.
tabulate() { awk -v w=$warmup -v h=$hold -v s=$settle "BEGIN { printf \"%.6e\", $1 }"; }
up=$((top + 1 - band_step)) down=$((bottom - 1 + band_step))
segments=("0:$band_high:$top" "$(tabulate w):$((band_high + 1)):$up"
  "$(tabulate w+h):$((band_high + 1)):$bottom" "$(tabulate w+2*h):$band_high:$down"
  "$(tabulate w+3*h):$band_low:$top" "$(tabulate w+3*h+s):$((band_low + 1)):$up"
  "$(tabulate w+4*h+s):$((band_low + 1)):$bottom" "$(tabulate w+5*h+s):$band_low:$down")
windows=("up_high $(tabulate w-1e-9) $(tabulate w+h)" "down_high $(tabulate w+2*h-1e-9) $(tabulate w+3*h)"
  "up_low $(tabulate w+3*h+s-1e-9) $(tabulate w+4*h+s)" "down_low $(tabulate w+5*h+s-1e-9) $(tabulate w+6*h+s)")
tstop=$(tabulate w+6*h+s)
deck crossing "$tstop" "v(vbias)=$vbias v(xdco.vddr)=$vddr" "${segments[@]}" > crossing.sp
spice crossing

# FIGURES
worst=""
for window in "${windows[@]}"; do
  read -r name from to <<< "$window"
  "$measure" halfperiod --file crossing.dat --signal 'v(spine)' --vdd "$vdd" --from "$from" --to "$to" > "$name.txt"
  share=$(awk '$1 == "half_min_pct" { print $3 }' "$name.txt")
  period=$(awk '$1 == "period_ps" { print $3 }' "$name.txt")
  [ -n "$share" ] && [ -n "$period" ] || { echo "no half-period in window $name" >&2; exit 1; }
  echo "half_period_pct_$name = $share"
  echo "period_ps_$name = $period"
  worst=$(awk -v a="$share" -v b="$worst" 'BEGIN { print (b == "" || a < b) ? a : b }')
done
echo "half_period_pct = $worst"
echo "boundary_band_high = $band_high"
echo "boundary_band_low = $band_low"
awk '{ printf "search_ghz_band%d = %s\n", $1, $2 }' search.txt
echo "cpu_s = $(cat search.cpu crossing.cpu | awk '{ s += $1 + $2 } END { print s }')"
