#!/usr/bin/env bash
# Closed loop at one corner: find the preset codes and gains, then run the loop deck from them with a phase error.
# Arguments name the blocks that run as behavioural stand-ins (dco, divider, detector); none for the transistor loop.
set -euo pipefail

root=$PWD
dir=${SIGNOFF_DIR:?run this through signoff}
# Its runs one after another set the CI's longest path, so they take the next free core (see benches/core.sh).
export CORE_PRIORITY=first
measure=$root/build/bin/flebo-measure
[ -x "$measure" ] || { echo "flebo-measure is missing; run make measure" >&2; exit 1; }
standins=" $* "

# FORM
# The whole transistor loop takes about two hours a corner, so two runs serve in its place at every corner:
# ten reference cycles on transistors, started in lock with the feedback a little late, and the settling run with
# behavioural oscillator and dividers fitted to this corner's DCO readings, with the detector and logic as in the
# whole deck. Stand-in decks run whole. LOOP_FORM=full or two-run overrides the choice (make loop-full).
form=${LOOP_FORM:-}
if [ -z "$form" ]; then
  if [ -z "${standins// /}" ]; then form=two-run; else form=full; fi
fi
[ "$form" = full ] || [ "$form" = two-run ] || { echo "LOOP_FORM must be full or two-run" >&2; exit 2; }
[ "$form" = full ] || [ -z "${standins// /}" ] || { echo "the two-run form takes no stand-ins" >&2; exit 2; }
cd "$dir"

# LOOP TARGETS
ndiv=16
fref=250e6
ftarget=$(awk -v n=$ndiv -v f=$fref 'BEGIN { printf "%.6e", n*f }')
step_ps=20                    # initial phase error, feedback late
hold_cycles=50
run_cycles=${LOOP_CYCLES:-100}
check_cycles=10               # transistor cycles of the two-run form, judged after the hold below
check_hold_cycles=8           # the logic leaves its reference-loss hold a few cycles after the reference starts
check_step_ps=5
preroll=40e-9            # from 20 ns, the logic still held its codes 16 cycles after the reference started

# ngspice, one thread, with its log checked
spice() {
  local deck=$1
  "$root/benches/core.sh" ngspice -b "$deck" > "${deck%.sp}.log" 2>&1 || { echo "ngspice failed on $deck" >&2; tail -5 "${deck%.sp}.log" >&2; exit 1; }
  if grep -Eiq '^(error|fatal)|simulation\(s\) aborted|timestep too small' "${deck%.sp}.log"; then
    echo "ngspice reported an error in $deck" >&2; grep -Ei '^(error|fatal)|aborted|too small' "${deck%.sp}.log" | head -3 >&2; exit 1
  fi
  [ ! -s "${deck%.sp}.dat" ] || "$root/benches/dat_times.sh" "${deck%.sp}.dat"
}

# value of name = number in a file
figure() { awk -v n="$1" '$1 == n && $2 == "=" { v = $3 } END { if (v == "") exit 1; print v }' "$2"; }

# DCO OPERATING POINT
if [[ $standins == *" dco "* ]]; then
  # stand-in: 90 MHz bands, 170 kHz fine LSB, 4 GHz at coarse 16 and fine 511.85
  dco_f0=4.0e9; dco_kc=90e6; dco_kf=170e3; dco_c0=16; dco_fc=511.85
  band=16; fine=512; kdco=$dco_kf
else
  "$root/benches/loop_dco.sh" "$ftarget" > dco_point.txt
  band=$(figure band dco_point.txt); fine=$(figure fine dco_point.txt); kdco=$(figure kdco_hz dco_point.txt)
  vbias=$(figure vbias_v dco_point.txt); vddr=$(figure vddr_v dco_point.txt)
  # band spacing next to the chosen band, for a fitted stand-in
  kband=$(awk -v b="$band" 'BEGIN { n = 0 } $1 == "point" { c[n] = $4; f[n] = $6 * 1e9; n++ }
    END { k = 0; while (k < n - 2 && c[k + 1] < b) k++; printf "%.6e", (f[k + 1] - f[k]) / (c[k + 1] - c[k]) }' bands.txt)
fi

# LOGIC
# Built with the preset codes as its reset values. A first build, run alone on its reset, gives the level of every
# output after reset. The second sends those that are 1 inverted, and the deck restores them, so the operating point
# already holds every code line at its reset level (see code_lines).
logic() {
  line_code=$1
  local gains=(-GRESET_RUN=1 -GRESET_COARSE="$band" -GRESET_FINE="$1" -GRESET_KP="$kp" -GRESET_KI="$ki" -GRESET_N=$ndiv)
  "$root/benches/cosim/build.sh" logic/plain "${gains[@]}" >&2
  reset_levels logic/plain > logic/levels.txt
  local flips=() word=0 flip
  for flip in $(awk -v widths="${word_widths[*]}" '{ b[NR] = $1 } END {
    n = split(widths, width, " "); i = 0
    for (w = 1; w <= n; w++) { v = 0; for (k = 0; k < width[w]; k++) v = v * 2 + b[++i]; printf "%d\n", v }
    if (i != NR) exit 1 }' logic/levels.txt); do
    flips+=(-GFLIP_$word="$flip")
    word=$((word + 1))
  done
  [ "${#flips[@]}" -eq "${#word_widths[@]}" ] || { echo "the reset levels do not fill the wrapper's output words" >&2; exit 1; }
  "$root/benches/cosim/build.sh" logic "${gains[@]}" "${flips[@]}" >&2
  ln -sf logic/flebo_cosim.so flebo_cosim.so
}

# One dac_bridge a wrapper word: bridges NAME DIGITAL ANALOG, with the names of two arrays in the order of outputs[].
# ngspice 45 stopped on a dac_bridge of 200 lines (a realloc of -2147483648 bytes) and ran one of 199.
bridges() {
  local -n from=$2 to=$3
  local first=0 word
  for word in "${!word_widths[@]}"; do
    echo "$1_$word [${from[*]:first:word_widths[word]}] [${to[*]:first:word_widths[word]}] bridge_out" |
      fold -s -w 118 | sed '2,$s/^/+ /'
    first=$((first + word_widths[word]))
  done
}

# Output levels after reset of the library in folder $1, one line each in the order of outputs[], with no clock
reset_levels() {
  local folder=$1 line digital=() analog=() views=()
  for line in "${outputs[@]}"; do digital+=("d_$line"); analog+=("a_$line"); views+=("v(a_$line)"); done
  {
    echo "* FLEBO logic, levels after reset"
    echo "Vrst rstsrc 0 PWL(0 0.7 5p 0.7 6p 0 30p 0 31p 0.7)"
    echo "Vlow low 0 0"
    echo "aadc_in [low low low low low low low rstsrc] [dj3 dj2 dj1 dj0 dup dtap dref drst] bridge_in"
    echo ".model bridge_in adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p"
    echo "alogic [dj3 dj2 dj1 dj0 dup dtap dref drst] [${digital[*]}] logic" | fold -s -w 118 | sed '2,$s/^/+ /'
    echo ".model logic d_cosim simulation=\"$folder/flebo_cosim.so\" delay=10p"
    bridges adac digital analog
    echo ".model bridge_out dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p"
    for line in "${outputs[@]}"; do echo "Ra_$line a_$line 0 1meg"; done
    echo ".control"
    echo "tran 1p 200p"
    echo "wrdata $folder/levels.dat ${views[*]}" | fold -s -w 118 | sed '2,$s/^/+ /'
    echo ".endc"
    echo ".end"
  } > "$folder/levels.sp"
  "$root/benches/core.sh" ngspice -b "$folder/levels.sp" > "$folder/levels.log" 2>&1 || { echo "ngspice failed on $folder/levels.sp" >&2; exit 1; }
  awk -v n=${#outputs[@]} 'END { if (NF != 2 * n) exit 1; for (i = 2; i <= NF; i += 2) print ($i > 0.5) ? 1 : 0 }' "$folder/levels.dat" ||
    { echo "no output levels after reset in $folder/levels.dat" >&2; exit 1; }
}

# LOGIC AND CODE LINES
# The wrapper's seven output words, each MSB first, read as one list: pp[31:0], {dith, ct[30:0]},
# {en_gate, restart, s, p[3:0], dco_en, bias_en, fc[126:104]}, then fc[103:0] in words of 32, 32, 20 and 20.
word_widths=(32 32 32 32 32 20 20)
outputs=()
for ((i = 31; i >= 0; i--)); do outputs+=("pp$i"); done
outputs+=(dith)
for ((i = 30; i >= 0; i--)); do outputs+=("ct$i"); done
outputs+=(en_gate restart s p3 p2 p1 p0 dco_en bias_en)
for ((i = 126; i >= 0; i--)); do outputs+=("fc$i"); done

code_lines() {
  local digital=() complement=() line
  for line in "${outputs[@]}"; do digital+=("d_$line"); complement+=("c_$line"); done
  echo "alogic [dj3 dj2 dj1 dj0 dup dtap dref drst] [${digital[*]}] logic" | fold -s -w 118 | sed '2,$s/^/+ /'
  # A delay no longer than the 5 ps step limit lets d_cosim cut steps short to place an output.
  echo '.model logic d_cosim simulation="./flebo_cosim.so" delay=10p'
  echo '.model complement d_inverter rise_delay=1p fall_delay=1p'
  echo '.model restore d_buffer rise_delay=1p fall_delay=1p'
  # A dac_bridge with out_low above out_high steps at once instead of ramping, so the kit inverter's complement is
  # taken in the digital domain, where a line whose bit comes inverted (level 1 after reset) takes a buffer instead.
  # A behavioural DCO reads the bridges straight, without the kit inverters, which took most of the settling run's
  # CPU time, so there only a line whose bit comes inverted is complemented.
  local direct=0 targets=() lines=() line_level=() i want
  local -A drive=()
  [[ $standins == *" dco "* ]] && direct=1
  mapfile -t line_level < logic/levels.txt
  [ "${#line_level[@]}" -eq "${#outputs[@]}" ] || { echo "logic/levels.txt does not hold every output" >&2; exit 1; }
  for ((i = 0; i < ${#outputs[@]}; i++)); do
    line=${outputs[i]}
    if [ "$direct" = 1 ]; then
      targets+=("$line")
    elif kit_driven "$line"; then
      targets+=("n_$line"); lines+=("$line")
    else
      targets+=("r_$line")
    fi
    # a line that reads the bridge straight is complemented where its bit comes inverted, one behind a kit inverter
    # where it does not
    if [ "${targets[i]}" = "n_$line" ]; then want=0; else want=1; fi
    if [ "${line_level[i]}" = "$want" ]; then echo "ainv_$line d_$line c_$line complement"; else echo "abuf_$line d_$line c_$line restore"; fi
  done
  bridges adac_out complement targets
  # A transistor DCO whose lines partly hold takes the header with the equal cells on those lines merged
  # (benches/dco/merge.py); the lines that hold are written, and the bench fails if one of them moves.
  held_views=""
  if [ "$direct" = 0 ]; then
    if [ "$form" = two-run ]; then
      local held=()
      for ((i = 0; i < ${#outputs[@]}; i++)); do
        [ "${targets[i]}" = "r_${outputs[i]}" ] || continue
        held+=("${outputs[i]}=${line_level[i]}")
        [[ ${outputs[i]} == fc* ]] || held_views="$held_views v(${outputs[i]})"
      done
      python3 "$root/benches/dco/merge.py" "$root/circuits/dco_dac.sp" "$root/circuits/dco.sp" "$PWD/dco_run.sp" \
        "${held[@]}" > merge.txt || { echo "no merged header in $PWD" >&2; exit 1; }
      echo ".include $PWD/dco_run.sp"
      # a line that carries a merged group's gates is driven as that many lines
      local word count
      while read -r word line count; do
        [ "$word" = drive ] && drive[$line]=$count
      done < merge.txt
    else
      echo ".include $root/circuits/dco.sp"
    fi
  fi
  for line in "${lines[@]}"; do echo "Xl_$line n_$line $line vddi 0 codeline"; done
  # A line that holds its level through the run is driven from its bridge through 2 kohm, about a kit inverter's
  # output resistance, with the same wire load, as in the DCO sweeps.
  for ((i = 0; i < ${#outputs[@]}; i++)); do
    [ "${targets[i]}" = "r_${outputs[i]}" ] || continue
    if [ -n "${drive[${outputs[i]}]:-}" ]; then
      echo "Rl_${outputs[i]} r_${outputs[i]} ${outputs[i]} {2k*rscale/${drive[${outputs[i]}]}}"
      echo "Cw_${outputs[i]} ${outputs[i]} 0 {${drive[${outputs[i]}]}*1f*wire*cscale}"
    else
      echo "Rl_${outputs[i]} r_${outputs[i]} ${outputs[i]} {2k*rscale}"
      echo "Cw_${outputs[i]} ${outputs[i]} 0 {1f*wire*cscale}"
    fi
  done
}

# KIT DRIVERS
# In the whole form every code line has its kit inverter. In the two-run form the transistor decks start from the
# code that the pre-rolls measure and run 18 reference cycles, in which the band and most of the thermometer hold
# still, while the 191 kit inverters took a third of the CPU time of the whole deck (the settling run at ff took 2139 s
# with them and 186 s without). There a kit inverter drives only the lines that can move or that carry control:
# the proportional cells, the dither, the fine cells within five cells (40 LSB) of the code's boundary, and the
# enables, restart and divider lines. The other lines hold, so the equal header cells on them run merged (see
# code_lines); the bench reports any held line that moved (check_bridged_moves) and fails on one.
cell_reach=5
kit_driven() {
  [ "$form" = two-run ] || return 0
  case $1 in
    ct*) return 1 ;;
    fc*) local cell=${1#fc}; (( (cell - line_code / 8)**2 <= cell_reach**2 )) ;;
    *) return 0 ;;
  esac
}

# fine cell lines for the lock measurement and their weights in LSB; dith moves at the tap rate and is left out
fine_lines=() fine_weights=()
for ((i = 126; i >= 0; i--)); do fine_lines+=("v(fc$i)"); fine_weights+=(8); done

# DECK
deck() {
  local name=$1 tref=$2 tstop=$3
  awk -v t0="$tref" -v t1="$tstop" 'BEGIN { print "0 0s"; for (t = t0 + 10e-12; t < t1; t += 4e-9) printf "%.6e 1s\n%.6e 0s\n", t, t + 2e-9 }' > refdig.txt
  {
    echo "* FLEBO loop, $name"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".param tref=$tref ndiv=$ndiv"
    if [[ $standins == *" dco "* ]]; then
      echo ".param dco_f0=$dco_f0 dco_kc=$dco_kc dco_kf=$dco_kf dco_c0=$dco_c0 dco_fc=$dco_fc"
    else
      echo "* The DCO's subcircuits come with the code lines below."
      echo "* The ring starts from a kick, the bias and vddr at their running levels. The buffer's coupled node starts"
      echo "* low, so clk_loc is low at the operating point: held at its trip point it left clk_loc at mid-rail, and at ss"
      echo "* the operating point of the dividers behind it then failed to converge."
      echo ".ic v(ph0)=0 v(ph1)=$vddr v(ph2)=0 v(ph3)=$vddr v(vbias)=$vbias v(xdco.vddr)=$vddr v(xbuf.x)=0"
    fi
    if [[ $standins != *" detector "* ]]; then
      echo "* The detector's SR latch starts set. Left to the operating point it sat at mid-rail, and at ss the"
      echo "* operating point then failed to converge."
      echo ".ic v(xpd.qa)={vdd} v(xpd.qb)=0"
    fi
    cat "$root/benches/loop/codeline.sp" "$root/benches/loop/top.sp"
    code_lines
    for block in dco divider detector; do
      if [[ $standins == *" $block "* ]]; then cat "$root/benches/loop/standin_$block.sp"; else cat "$root/benches/loop/$block.sp"; fi
    done
    # a stand-in next to transistors takes its digital input through a bridge
    if [[ $standins != *" dco "* && $standins == *" divider "* ]]; then echo "aglue_clk [clk_loc] [dig_clk] bridge_in"; fi
    if [[ $standins != *" divider "* && $standins == *" detector "* ]]; then echo "aglue_fb [fb] [dig_fb] bridge_in"; fi
    cat <<END
* Trap with a little damping (xmu). It did not by itself cure the stop at ff on an all-lines code step,
* which went away with the header's compensation devices, but it was kept in every deck since.
.option method=trap rshunt=1e9 xmu=0.4 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
* Only the written vectors are kept: with every node kept, the settling run at ss held 6.9 GB and was killed
* when the memory ran out.
save $views v(ref) v(fb) v(clk_loc) v(spine) i(vana) ${fine_lines[*]} v(dith) v(pp0) v(up) $supply_views$held_views
tran 1p $tstop 0 $tmax
wrdata $name.dat $views v(ref) v(fb) v(clk_loc) v(spine) i(vana) ${fine_lines[*]} v(dith) v(pp0) v(up) $supply_views$held_views
rusage time
.endc
.end
END
  } > "$name.sp"
}
# VIEWS AND STEP LIMIT
views_for() {
  # A stand-in detector's edge error is taken from its own view of both edges, free of bridge timing.
  if [[ $standins == *" detector "* ]]; then
    refv='v(pd_ref_view)'; fbv='v(pd_fb_view)'; views="$refv $fbv"
  else
    refv='v(ref)'; fbv='v(fb)'; views=""
  fi
  # the ring's own supply and bias, where the ring is transistors
  if [[ $standins == *" dco "* ]]; then supply_views=""; else supply_views="v(xdco.vddr) v(vbias)"; fi
  # Stand-ins pass clocks as events, so only a bridge from transistors into a stand-in needs a short step.
  if [[ $standins == *" dco "* && $standins == *" divider "* && $standins == *" detector "* ]]; then
    tmax=10p
  elif [[ $standins == *" dco "* && $standins == *" divider "* ]]; then
    tmax=5p
  elif [ -n "${standins// /}" ]; then
    tmax=2p
  else
    tmax=5p
  fi
  # At ff a step grown to 4 or 5 ps across an edge of the buffer, the dividers or the detector left ngspice failing
  # every smaller step after it. 3 ps added about 7 % more time points to the whole deck, and the settling run
  # still ends before the ten transistor cycles.
  if [ "${SIGNOFF_CORNER:-}" = ff ] && [ "$tmax" = 5p ]; then tmax=3p; fi
}
views_for

# GAINS
# Crossover 4 MHz, zero 1.2 MHz, detector gain sqrt(2/pi)/sigma with sigma = 4 ps (R2 of the design review).
gains() {
  awk -v kdco="$1" -v f0="$ftarget" -v fref=$fref 'BEGIN {
    pi = atan2(0, -1); fu = 4e6; fz = 1.2e6; sigma = 4e-12
    pm0 = atan2(fu, fz)
    dfp = fu * 2 * pi * f0 * sin(pm0) * sigma / sqrt(2 / pi)
    kp = int(8 * dfp / kdco + 0.5)
    ki = int(kp * 256 * 2 * pi * fz / fref + 0.5)
    print kp, ki }'
}
read -r kp ki <<< "$(gains "$kdco")"

# PRE-ROLL
# The loop deck itself, open loop with no reference. The gains act only from the first reference edge, so up to
# tref a pre-roll is the loop run at its code. Three codes run side by side around the sweep's estimate, and the
# code that meets the target is interpolated between the two measured codes that bracket it, since the sweep runs
# another deck. Their feedback edges, interpolated the same way, place the reference.
# The frequency is read over 64.5 output cycles at the target from 16 ns, so that the dither of the fine cell, which
# repeats every 8 tap cycles (64 output cycles, four feedback periods at N = 16), averages out. The 12 ns window used
# before could leave up to 1.3 LSB of it. Every 64-cycle window from 12 ns on read within 3 ppm of the one at 40 ns
# in the pre-rolls of CI run /tmp/ci22, so the pre-roll stops 1 ns after its window, and the feedback edges up to
# 10 ns after the reference's start are carried on from the measured ones by whole dither periods: each edge lies one
# period of 64 output cycles, measured over the edges after 12 ns, after the edge four feedback periods before it. The
# closed-loop decks still run their own 40 ns before the reference, which the logic needs (see preroll above).
read_from=16e-9
read_to=$(awk -v p=$read_from -v f="$ftarget" 'BEGIN { printf "%.6e", p + 64.5 / f }')
tpre=$(awk -v t="$read_to" 'BEGIN { print t + 1e-9 }')
vt=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
group=$((64 / ndiv))
[ $((group * ndiv)) -eq 64 ] || { echo "the dither period is not a whole number of feedback periods at N = $ndiv" >&2; exit 2; }
preroll_at() {
  mkdir -p "pre_$1"
  (
    cd "pre_$1"
    logic "$1"
    deck preroll 1 "$tpre"
    spice preroll.sp
    "$measure" period --file preroll.dat --signal 'v(clk_loc)' --vdd "$SIGNOFF_VDD" --from "$read_from" --to "$read_to" |
      awk '$1 == "freq_ghz" { printf "%.6f\n", $3 * 1e9 }' > freq.txt
    [ -s freq.txt ] || { echo "no DCO frequency in the pre-roll at fine $1" >&2; exit 1; }
    awk -v vt="$vt" 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(fb)") c = i; next }
      prev != "" && prev < vt && $c >= vt { printf "%.6e\n", pt + ($1 - pt) * (vt - prev) / ($c - prev) }
      { prev = $c; pt = $1 }' preroll.dat > fb_measured.txt
    awk -v g=$group -v from=12e-9 -v until="$(awk -v p=$preroll 'BEGIN { print p + 10e-9 }')" '
      { t[++n] = $1 }
      END {
        k = 0; while (n - g * (k + 1) >= 1 && t[n - g * (k + 1)] >= from) k++
        if (k < 1) { print "fewer than one dither period of feedback edges after " from " s" > "/dev/stderr"; exit 1 }
        period = (t[n] - t[n - g * k]) / k
        for (i = 1; i <= n; i++) printf "%.6e\n", t[i]
        while (t[n] < until) { n++; t[n] = t[n - g] + period; printf "%.6e\n", t[n] }
      }' fb_measured.txt > fb_edges.txt
  )
}

# feedback edge after the pre-roll window at code $1, from pre-roll $2 (and $3), by the measured codes' edges
predict_fb() {
  local code=$1 a=$2 b=${3:-}
  if [ -n "$b" ]; then
    awk -v p=$preroll -v a="$a" -v b="$b" -v m="$code" '
      FNR == 1 { file++ }
      file == 1 { ta[FNR] = $1; if (!i && $1 > p) i = FNR }
      file == 2 { tb[FNR] = $1 }
      END { if (!i || !(i in tb) || (tb[i] - ta[i])^2 > 1e-18) exit 1; printf "%.6e", ta[i] + (m - a) / (b - a) * (tb[i] - ta[i]) }' \
      "pre_$a/fb_edges.txt" "pre_$b/fb_edges.txt"
  else
    # every edge of the one measured code scaled by its frequency over that of the new code
    awk -v p=$preroll -v ratio="$(awk -v f="$(cat "pre_$a/freq.txt")" -v k="$slope" -v d=$((code - a)) 'BEGIN { printf "%.9f", f / (f + k * d) }')" '
      FNR == 1 { t1 = $1 } $1 > p { printf "%.6e", t1 + ($1 - t1) * ratio; found = 1; exit }
      END { if (!found) exit 1 }' "pre_$a/fb_edges.txt"
  fi
}

# The code that meets the target, its gains, and the feedback edge that places the reference. LOOP_JOBS caps the
# pre-rolls that run at once (3 unless set), which changes only the wall time.
preset() {
  local center=$fine spread=24 bracket="" round code pid pids jobs=${LOOP_JOBS:-3}
  for round in 1 2 3; do
    pids=()
    for code in $((center - spread)) "$center" $((center + spread)); do
      [ "$code" -ge 0 ] && [ "$code" -le 1023 ] || { echo "the pre-roll asks for fine code $code" >&2; exit 1; }
      [ -s "pre_$code/freq.txt" ] && continue
      preroll_at "$code" &
      pids+=($!)
      if [ "${#pids[@]}" -ge "$jobs" ]; then
        wait "${pids[0]}" || { echo "a pre-roll failed" >&2; exit 1; }
        pids=("${pids[@]:1}")
      fi
    done
    for pid in "${pids[@]}"; do wait "$pid" || { echo "a pre-roll failed" >&2; exit 1; }; done
    for folder in pre_*; do echo "${folder#pre_} $(cat "$folder/freq.txt")"; done | sort -n > prerolls.txt
    sed 's/^/pre-roll: fine /; s/$/ Hz/' prerolls.txt >&2
    bracket=$(awk -v t="$ftarget" 'BEGIN { n = 0 } { c[n] = $1; f[n] = $2; n++ }
      END { for (i = 0; i + 1 < n; i++) if (f[i] <= t && t <= f[i + 1] && f[i + 1] > f[i]) { print c[i], f[i], c[i + 1], f[i + 1]; exit } }' prerolls.txt)
    [ -z "$bracket" ] || break
    # Not bracketed yet: move by the slope of the measured codes nearest the target.
    center=$(awk -v t="$ftarget" 'BEGIN { n = 0 } { c[n] = $1; f[n] = $2; n++ }
      END { i = (f[0] > t) ? 0 : n - 2; k = (f[i + 1] - f[i]) / (c[i + 1] - c[i]); if (k <= 0) exit 1
            s = (f[0] > t) ? f[0] : f[n - 1]; e = (f[0] > t) ? c[0] : c[n - 1]; printf "%d", e + (t - s) / k + 0.5 }' prerolls.txt) ||
      { echo "the DCO gain in the pre-roll is not positive" >&2; exit 1; }
  done
  [ -n "$bracket" ] || { echo "three pre-roll rounds did not bracket $ftarget Hz" >&2; exit 1; }
  read -r code_low freq_low code_high freq_high <<< "$bracket"
  read -r fine_exact fine <<< "$(awk -v t="$ftarget" -v a="$code_low" -v fa="$freq_low" -v b="$code_high" -v fb="$freq_high" \
    'BEGIN { x = a + (t - fa) / (fb - fa) * (b - a); printf "%.3f %d", x, x + 0.5 }')"
  kdco=$(awk -v a="$code_low" -v fa="$freq_low" -v b="$code_high" -v fb="$freq_high" 'BEGIN { printf "%.6e", (fb - fa) / (b - a) }')
  read -r kp ki <<< "$(gains "$kdco")"
  # the first feedback edge after the pre-roll, between the same edge of the two runs
  tfb=$(predict_fb "$fine" "$code_low" "$code_high") || { echo "no matching feedback edges after the pre-roll" >&2; exit 1; }
}

# First reference edge with the feedback STEP_PS late; the source's 50 % point lies 10 ps after its start
ref_start() { awk -v t="$tfb" -v s="$1" 'BEGIN { printf "%.6e", t - s * 1e-12 - 10e-12 }'; }

# Closed loop from the preset, the feedback step_ps late: close_loop NAME CYCLES STEP_PS
close_loop() {
  tref=$(ref_start "$3")
  tstop=$(awk -v t="$tref" -v n="$2" 'BEGIN { printf "%.6e", t + (n + 0.5) * 4e-9 }')
  deck "$1" "$tref" "$tstop"
  spice "$1.sp"
}

# Lock and settling of a closed-loop record: lock_figures NAME, into lock.txt and settle.txt
codes=$(IFS=,; echo "${fine_lines[*]}")
weights=$(IFS=,; echo "${fine_weights[*]}")
lock_figures() {
  "$measure" lock --file "$1.dat" --ref "$refv" --fb "$fbv" --out 'v(spine)' --supply 'i(vana)' --code "$codes" \
    --code-weights "$weights" --vdd "$SIGNOFF_VDD" --target "$ftarget" --cycles $hold_cycles > lock.txt
  local limit_ps band_s
  limit_ps=$(figure max_error_ps lock.txt)
  band_s=$(awk -v l="$limit_ps" 'BEGIN { b = 3 * l; if (b < 1) b = 1; printf "%.4e", b * 1e-12 }')
  "$measure" edges --file "$1.dat" --ref "$refv" --fb "$fbv" --vdd "$SIGNOFF_VDD" --from "$tref" --band "$band_s" > settle.txt ||
    echo "no settling time: the error never stays within three times its limit cycle" >&2
}

# FULL FORM
if [ "$form" = full ]; then
  preset
  logic "$fine"
  close_loop loop "$run_cycles" "$step_ps"
  lock_figures loop
  if [[ $standins == *" dco "* ]]; then grep -v '^power_mw' lock.txt; else cat lock.txt; fi
  echo "settle_ns = $(figure settle_ns settle.txt || echo nan)"
  # the open-loop frequency over the 12 ns before the first reference edge
  preset_hz=$("$measure" period --file loop.dat --signal 'v(clk_loc)' --vdd "$SIGNOFF_VDD" \
    --from "$(awk -v t="$tref" 'BEGIN { print t - 12e-9 }')" --to "$tref" | awk '$1 == "freq_ghz" { printf "%.6f", $3 * 1e9 }')
  echo "preset_ppm = $(awk -v f="$preset_hz" -v t="$ftarget" 'BEGIN { printf "%.1f", (f - t) / t * 1e6 }')"
  echo "band = $band"
  echo "fine_preset = $fine"
  echo "kdco_khz = $(awk -v k="$kdco" 'BEGIN { print k / 1e3 }')"
  echo "kp = $kp"
  echo "ki = $ki"
  echo "cpu_s = $(awk '/Total analysis time/ { print $NF }' loop.log | tail -1)"
  exit 0
fi

# TWO-RUN FORM
# Pre-rolls one after another, from the sweep's code, each at the code that the last two measured codes (the first
# with the sweep's slope) put on the target, until one reads within one fine LSB of it. Both runs take that code.
# From the second pre-roll on, the ten transistor cycles at the same code run beside it, with the reference placed
# 5 ps ahead of the feedback edge that the measured pre-rolls predict for that code, so the search costs no extra
# stage when its second code lands. The check's own record gives the error it started from.
check_length=$((check_hold_cycles + check_cycles))

# the ten transistor cycles at code $1 with the feedback edge $2, in folder check_$1
check_at() {
  local code=$1
  mkdir -p "check_$code"
  (
    cd "check_$code"
    tfb=$2
    read -r kp ki <<< "$(gains "$slope")"
    echo "$tfb $kp $ki" > placed.txt
    logic "$code"
    close_loop check "$check_length" "$check_step_ps"
  )
}

# stop a process and everything it started
stop_tree() {
  local child
  for child in $(pgrep -P "$1"); do stop_tree "$child"; done
  kill "$1" 2> /dev/null || true
}

swept=$fine
code=$fine prev_code="" prev_freq="" slope=$kdco
declare -A check_pids=()
for ((round = 1; round <= 3; round++)); do
  [ -s "pre_$code/freq.txt" ] || preroll_at "$code"
  freq=$(cat "pre_$code/freq.txt")
  if [ -n "$prev_code" ]; then
    slope=$(awk -v a="$prev_code" -v fa="$prev_freq" -v b="$code" -v fb="$freq" 'BEGIN { printf "%.6e", (fb - fa) / (b - a) }')
    awk -v k="$slope" 'BEGIN { exit !(k > 0) }' || { echo "the DCO gain between pre-rolls is not positive" >&2; exit 1; }
  fi
  fine_exact=$(awk -v t="$ftarget" -v c="$code" -v k="$slope" -v f="$freq" 'BEGIN { printf "%.3f", c + (t - f) / k }')
  awk -v x="$fine_exact" -v c="$code" 'BEGIN { exit !((x - c)^2 <= 1) }' && break
  [ "$round" -lt 3 ] || { echo "three pre-rolls did not come within one fine LSB of $ftarget Hz" >&2; exit 1; }
  next=$(awk -v x="$fine_exact" 'BEGIN { c = int(x + 0.5); if (c < 0) c = 0; if (c > 1023) c = 1023; print c }')
  [ "$next" != "$code" ] || { echo "the pre-roll search stalled at fine $code" >&2; exit 1; }
  predicted=$(predict_fb "$next" "$code" "$prev_code") || { echo "no feedback edge to place the reference at fine $next" >&2; exit 1; }
  # a check at the code that just missed is not needed
  [ -z "${check_pids[$code]:-}" ] || { stop_tree "${check_pids[$code]}"; unset "check_pids[$code]"; }
  check_at "$next" "$predicted" > "check_$next.out" 2>&1 &
  check_pids[$next]=$!
  prev_code=$code prev_freq=$freq code=$next
done
fine=$code
freq_swept=$(cat "pre_$swept/freq.txt")
kdco=$slope
if [ -z "${check_pids[$fine]:-}" ]; then
  tfb=$(awk -v p=$preroll '$1 > p { printf "%.6e", $1; exit }' "pre_$fine/fb_edges.txt")
  [ -n "$tfb" ] || { echo "no feedback edge after the pre-roll" >&2; exit 1; }
  check_at "$fine" "$tfb" > "check_$fine.out" 2>&1 &
  check_pids[$fine]=$!
fi

mkdir -p settle
(
  cd settle
  standins=" dco divider "
  views_for
  dco_f0=$ftarget dco_kc=$kband dco_kf=$kdco dco_c0=$band dco_fc=$fine_exact
  fine=$(awk -v f="$fine_exact" 'BEGIN { printf "%d", f + 0.5 }')
  preset
  logic "$fine"
  close_loop loop "$run_cycles" "$step_ps"
  lock_figures loop
) &
settle_pid=$!
wait "${check_pids[$fine]}" || { echo "the transistor run of the two-run form failed; see check_$fine.out" >&2; cat "check_$fine.out" >&2; exit 1; }
wait "$settle_pid" || { echo "the settling run of the two-run form failed" >&2; exit 1; }
read -r tfb kp ki < "check_$fine/placed.txt"
check_tref=$(ref_start "$check_step_ps")
# The pre-roll ran without a reference, so the logic starts frozen and acts only once its watchdog has seen the
# reference again; the ten cycles are judged from the first reference edge after that hold.
check_from=$(awk -v t="$check_tref" -v n="$check_hold_cycles" 'BEGIN { printf "%.6e", t + (n - 0.5) * 4e-9 }')
ln -sf "check_$fine/check.dat" check.dat
ln -sf "check_$fine/check.log" check.log

# Ten cycles on transistors: N output periods in every feedback period, and the late feedback pulled in.
"$measure" ratio --file check.dat --out 'v(clk_loc)' --fb 'v(fb)' --vdd "$SIGNOFF_VDD" --from "$check_tref" > ratio.txt
"$measure" edges --file check.dat --ref 'v(ref)' --fb 'v(fb)' --vdd "$SIGNOFF_VDD" --from "$check_from" > check_edges.txt
"$measure" power --file check.dat --supply 'i(vana)' --vdd "$SIGNOFF_VDD" --from "$check_from" > check_power.txt
read -r ratio_min ratio_max first_ps last_ps <<< "$(figure ratio_min ratio.txt) $(figure ratio_max ratio.txt) \
  $(figure first_error_ps check_edges.txt) $(figure last_error_ps check_edges.txt)"
# lines without a kit inverter (band lines and fine lines beyond the reach) that moved in the ten cycles' run
bridged_moves=$(awk -v code="$fine" -v reach=$cell_reach -v half="$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')" '
  NR == 1 { for (i = 1; i <= NF; i++) {
      if ($i ~ /^v\(fc[0-9]+\)$/) { cell = substr($i, 5) + 0; if ((cell - int(code / 8))^2 > reach^2) watch[i] = 1 }
      if ($i ~ /^v\(ct[0-9]+\)$/) watch[i] = 1 }
    for (i in watch) watched++
    if (watched < 100) { print "the check record holds too few held lines" > "/dev/stderr"; exit 1 }
    next }
  { for (i in watch) { if (!(i in lo) || $i < lo[i]) lo[i] = $i; if (!(i in hi) || $i > hi[i]) hi[i] = $i } }
  END { n = 0; for (i in watch) if (hi[i] - lo[i] > half) n++; print n }' check.dat)
count_ok=$(( ratio_min == ndiv && ratio_max == ndiv ))
sign_ok=$(awk -v a="$first_ps" -v b="$last_ps" 'BEGIN { print (a > 0 && a - b > 1) ? 1 : 0 }')
settle_locked=$(figure locked settle/lock.txt)

echo "locked = $(( settle_locked && count_ok && sign_ok ))"
echo "settle_locked = $settle_locked"
sed -n 's/^\(max_error_ps\|mean_error_ps\|freq_ppm\|fine_min\|fine_max\) /settle_\1 /p' settle/lock.txt

# MODEL AGAINST TRANSISTORS
# The noiseless model repeats the settling run with the deck's own stand-in fit and logic build, and its detector
# flips where the run's detector was seen to flip. One step rule in the measurement code judges both records.
# The model's code and divider delays follow the deck's digital timing (d_cosim 10 ps, 1 ps gates and half of each
# 15 ps bridge ramp). Code delays of 10 and 60 ps, or no divider delay, moved the step figures by under 0.01 ps.
agreement=ok
(
  cd settle
  read -r tref_settle f0 kc kf c0 fc <<< "$(awk '{ for (i = 2; i <= NF; i++) { split($i, p, "="); v[p[1]] = p[2] } }
    END { print v["tref"], v["dco_f0"], v["dco_kc"], v["dco_kf"], v["dco_c0"], v["dco_fc"] }' <(grep '^\.param' loop.sp))"
  [ -n "$fc" ] || { echo "no stand-in fit in settle/loop.sp" >&2; exit 1; }
  "$measure" step --file loop.dat --ref "$refv" --fb "$fbv" --vdd "$SIGNOFF_VDD" --from "$tref_settle" > step.txt
  "$measure" detector --file loop.dat --ref "$refv" --fb "$fbv" --up 'v(up)' --vdd "$SIGNOFF_VDD" \
    --from "$tref_settle" > detector.txt
  cat > model.txt <<END
ref.frequency_hz = $fref
loop.n = $ndiv
preset.step_ps = $step_ps
preset.cycles = $run_cycles
preset.preroll_ns = $(awk -v p=$preroll 'BEGIN { print p * 1e9 }')
linear.f0_hz = $f0
linear.band_hz = $kc
linear.lsb_hz = $kf
linear.band = $c0
linear.fine = $fc
linear.cell_lsb = 0.25
pd.offset_ps = $(figure flip_ps detector.txt)
pd.clk_to_q_ps = $(figure latency_ps detector.txt)
dco.code_delay_ps = 18.5
div.delay_ps = 8.5
END
  "$root/build/bin/flebo-model" preset --params model.txt --logic logic/plain/flebo_cosim.so > model_step.txt
  # The overshoot of both runs is printed but not compared, since a step that settles without one reads 0 in each.
  for name in settle_ns excursion_ps; do
    "$measure" agree --model "$(figure "preset_$name" model_step.txt)" --transistors "$(figure "$name" step.txt)" |
      sed "s/^error_pct/${name%_*}_error_pct/"
  done > agreement.txt
) &
wait $! || {
  agreement=failed
  echo "the model could not be compared with the settling run; see settle/step.txt, detector.txt and model_step.txt" >&2
}
echo "settle_ns = $(figure settle_ns settle/step.txt || echo nan)"
if [ "$agreement" = ok ]; then
  sed -n 's/^\(excursion_ps\|overshoot_ps\) /settle_\1 /p' settle/step.txt
  sed -n 's/^preset_\(settle_ns\|excursion_ps\|overshoot_ps\|limit_cycle_ps\) /model_\1 /p' settle/model_step.txt
  sed -n 's/^\(flip_ps\|latency_ps\) /detector_\1 /p' settle/detector.txt
  cat settle/agreement.txt
fi
echo "check_ratio_min = $ratio_min"
echo "check_ratio_max = $ratio_max"
echo "check_first_error_ps = $first_ps"
echo "check_last_error_ps = $last_ps"
echo "check_edges = $(figure edges check_edges.txt)"
echo "check_bridged_moves = $bridged_moves"
cat check_power.txt
echo "band = $band"
echo "fine_preset = $fine"
echo "swept_fine = $swept"
echo "swept_ppm = $(awk -v f="$freq_swept" -v t="$ftarget" 'BEGIN { printf "%.1f", (f - t) / t * 1e6 }')"
echo "fine_fit = $fine_exact"
echo "kdco_khz = $(awk -v k="$kdco" 'BEGIN { print k / 1e3 }')"
echo "kband_mhz = $(awk -v k="$kband" 'BEGIN { print k / 1e6 }')"
echo "kp = $kp"
echo "ki = $ki"
echo "cpu_s = $(cat pre_*/preroll.log check.log settle/loop.log | awk '/Total analysis time/ { s += $NF } END { print s }')"

# CPU FOR 1 US OF LOOP TIME
# The whole transistor deck from the ten cycles' run, the model from its repeat of the settling run, both counted
# from time zero of their own runs.
transistor_cpu=$(awk -v deck="$(awk '$1 == "tran" { print $3 }' "check_$fine/check.sp")" \
  -v spice="$(awk '/Total analysis time/ { print $NF }' check.log)" 'BEGIN {
    if (deck <= 0 || spice <= 0) { print "no CPU time or span for the ten cycles" > "/dev/stderr"; exit 1 }
    printf "%.1f", spice / (deck * 1e6)
  }')
echo "transistor_cpu_s_per_us = $transistor_cpu"
if [ "$agreement" = ok ]; then
  model_cpu=$(figure preset_cpu_s_per_us settle/model_step.txt)
  echo "model_cpu_s_per_us = $model_cpu"
  awk -v m="$model_cpu" -v t="$transistor_cpu" 'BEGIN { if (m > 0) printf "cpu_ratio = %.0f\n", t / m }'
fi
# The merged header answers none of the held lines, so a run in which one moved does not stand.
[ "$bridged_moves" = 0 ] || { echo "$bridged_moves held code lines moved in the ten cycles' run, whose header merged their cells" >&2; exit 1; }
# A settling run that never settles gives the comparison no settling time, so the agreement rows get no figure and
# fail, while the rows of the ten cycles are still judged. Any other failure of the comparison stops the bench.
if [ "$agreement" != ok ]; then
  [ "$settle_locked" = 0 ] || exit 1
  echo "no agreement figures: the settling run did not lock" >&2
fi
