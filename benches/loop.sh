#!/usr/bin/env bash
# Closed loop at one corner: find the preset codes and gains, then run the loop deck from them with a phase error.
# Arguments name the blocks that run as behavioural stand-ins (dco, divider, detector); none for the transistor loop.
set -euo pipefail

root=$PWD
dir=${SIGNOFF_DIR:?run this through signoff}
measure=$root/build/bin/flebo-measure
[ -x "$measure" ] || { echo "flebo-measure is missing; run make measure" >&2; exit 1; }
standins=" $* "
cd "$dir"

# LOOP TARGETS
ndiv=16
fref=250e6
ftarget=$(awk -v n=$ndiv -v f=$fref 'BEGIN { printf "%.6e", n*f }')
step_ps=20                    # initial phase error, feedback late
hold_cycles=50
run_cycles=${LOOP_CYCLES:-100}
preroll=40e-9            # the bias settles from the ring's start kick in about 40 ns

# ngspice, one thread, with its log checked
spice() {
  local deck=$1
  ngspice -b "$deck" > "${deck%.sp}.log" 2>&1 || { echo "ngspice failed on $deck" >&2; tail -5 "${deck%.sp}.log" >&2; exit 1; }
  if grep -Eiq '^(error|fatal)|simulation\(s\) aborted|timestep too small' "${deck%.sp}.log"; then
    echo "ngspice reported an error in $deck" >&2; grep -Ei '^(error|fatal)|aborted|too small' "${deck%.sp}.log" | head -3 >&2; exit 1
  fi
}

# value of name = number in a file
figure() { awk -v n="$1" '$1 == n && $2 == "=" { v = $3 } END { if (v == "") exit 1; print v }' "$2"; }

# DCO OPERATING POINT
if [[ $standins == *" dco "* ]]; then
  # stand-in: 160 MHz bands, 250 kHz fine LSB, 4 GHz at coarse 16 and fine 511.85
  dco_f0=4.0e9; dco_kc=160e6; dco_kf=250e3; dco_c0=16; dco_fc=511.85
  band=16; fine=512; kdco=$dco_kf
else
  "$root/benches/loop_dco.sh" "$ftarget" > dco_point.txt
  band=$(figure band dco_point.txt); fine=$(figure fine dco_point.txt); kdco=$(figure kdco_hz dco_point.txt)
  vbias=$(figure vbias_v dco_point.txt); vddr=$(figure vddr_v dco_point.txt)
fi

# LOGIC
# Built with the preset codes as its reset values, so the codes are valid from time zero.
logic() {
  "$root/benches/cosim/build.sh" logic -GRESET_RUN=1 -GRESET_COARSE="$band" -GRESET_FINE="$1" \
    -GRESET_KP="$kp" -GRESET_KI="$ki" -GRESET_N=$ndiv >&2
  ln -sf logic/flebo_cosim.so flebo_cosim.so
}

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
      echo ".include $root/circuits/dco.sp"
      echo "* The ring starts from a kick, the bias and vddr at their running levels."
      echo ".ic v(ph0)=0 v(ph1)={vdd} v(ph2)=0 v(ph3)={vdd} v(vbias)=$vbias v(xdco.vddr)=$vddr v(xbuf.x)={vdd/2}"
    fi
    cat "$root/benches/loop/codeline.sp" "$root/benches/loop/top.sp"
    for block in dco divider detector; do
      if [[ $standins == *" $block "* ]]; then cat "$root/benches/loop/standin_$block.sp"; else cat "$root/benches/loop/$block.sp"; fi
    done
    # a stand-in next to transistors takes its digital input through a bridge
    if [[ $standins != *" dco "* && $standins == *" divider "* ]]; then echo "aglue_clk [clk_loc] [dig_clk] bridge_in"; fi
    if [[ $standins != *" divider "* && $standins == *" detector "* ]]; then echo "aglue_fb [fb] [dig_fb] bridge_in"; fi
    cat <<END
* Trap with a little damping (xmu). It did not by itself cure the stop at ff on an all-lines code step,
* which went away with the header's compensation devices, but it was kept in every deck since.
.option method=trap rshunt=1e9 xmu=0.4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1p $tstop 0 $tmax
wrdata $name.dat $views v(ref) v(fb) v(clk_loc) v(spine) i(vana) v(fine9) v(fine8) v(fine7) v(fine6) v(fine5) v(fine4) v(fine3) v(fine2) v(fine1) v(fine0)
rusage time
.endc
.end
END
  } > "$name.sp"
}
# A stand-in detector's edge error is taken from its own view of both edges, free of bridge timing.
if [[ $standins == *" detector "* ]]; then
  refv='v(pd_ref_view)'; fbv='v(pd_fb_view)'; views="$refv $fbv"
else
  refv='v(ref)'; fbv='v(fb)'; views=""
fi
# Stand-ins pass clocks as events, so only a bridge from transistors to a stand-in needs a short step.
if [[ $standins == *" dco "* && $standins == *" divider "* && $standins == *" detector "* ]]; then
  tmax=10p
elif [ -n "${standins// /}" ]; then
  tmax=2p
else
  tmax=5p
fi

# PRE-ROLL
# Open loop with no reference. The pre-roll's own frequency corrects the fine code until it lands within one LSB,
# since the DCO sweep runs a different deck; its feedback edges then place the reference.
tpre=$(awk -v p=$preroll 'BEGIN { print p + 12e-9 }')
for attempt in 1 2 3 4; do
  kp=0 ki=0 logic "$fine"
  deck preroll 1 "$tpre"
  spice preroll.sp
  fdco=$("$measure" period --file preroll.dat --signal 'v(clk_loc)' --vdd "$SIGNOFF_VDD" --from "$preroll" | awk '$1 == "freq_ghz" { print $3 * 1e9 }')
  [ -n "$fdco" ] || { echo "no DCO frequency in the pre-roll" >&2; exit 1; }
  echo "pre-roll $attempt: fine $fine, $fdco Hz" >&2
  # After the first pass the gain is the slope between the last two pre-rolls, which ran this very deck.
  if [ -n "${fine_last:-}" ] && [ "$fine" != "$fine_last" ]; then
    kdco=$(awk -v a="$fdco" -v b="$fdco_last" -v m="$fine" -v n="$fine_last" 'BEGIN { printf "%.6e", (a - b) / (m - n) }')
    awk -v k="$kdco" 'BEGIN { exit !(k > 0) }' || { echo "the DCO gain in the pre-roll is not positive" >&2; exit 1; }
  fi
  step=$(awk -v t="$ftarget" -v f="$fdco" -v k="$kdco" 'BEGIN { s = (t - f) / k; printf "%d", (s < 0) ? s - 0.5 : s + 0.5 }')
  # The last pass keeps its code, so that the loop starts from a measured code and its feedback edges.
  [ "$step" -ne 0 ] && [ "$attempt" -lt 4 ] || break
  fine_last=$fine fdco_last=$fdco
  fine=$((fine + step))
  [ "$fine" -ge 0 ] && [ "$fine" -le 1023 ] || { echo "the pre-roll asks for fine code $fine" >&2; exit 1; }
done
[ "${step#-}" -le 1 ] || { echo "the fine code did not converge in the pre-roll" >&2; exit 1; }
tfb=$(awk -v p=$preroll -v vt="$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')" '
  NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(fb)") c = i; next }
  prev != "" && prev < vt && $c >= vt && $1 > p { printf "%.6e\n", pt + ($1 - pt) * (vt - prev) / ($c - prev); exit }
  { prev = $c; pt = $1 }' preroll.dat)
[ -n "$tfb" ] || { echo "no feedback edge after the pre-roll" >&2; exit 1; }

# GAINS
# Crossover 4 MHz, zero 1.2 MHz, detector gain sqrt(2/pi)/sigma with sigma = 4 ps (R2 of the design review).
read -r kp ki <<< "$(awk -v kdco="$kdco" -v f0="$ftarget" -v fref=$fref 'BEGIN {
  pi = atan2(0, -1); fu = 4e6; fz = 1.2e6; sigma = 4e-12
  pm0 = atan2(fu, fz)
  dfp = fu * 2 * pi * f0 * sin(pm0) * sigma / sqrt(2 / pi)
  kp = int(8 * dfp / kdco + 0.5)
  ki = int(kp * 256 * 2 * pi * fz / fref + 0.5)
  print kp, ki }')"

logic "$fine"

# CLOSED LOOP
# The source's 50 % point lies 10 ps after its start; the reference leads the feedback by step_ps.
tref=$(awk -v t="$tfb" -v s=$step_ps 'BEGIN { printf "%.6e", t - s * 1e-12 - 10e-12 }')
tstop=$(awk -v t="$tref" -v n=$run_cycles 'BEGIN { printf "%.6e", t + (n + 0.5) * 4e-9 }')
deck loop "$tref" "$tstop"
spice loop.sp

codes='v(fine9),v(fine8),v(fine7),v(fine6),v(fine5),v(fine4),v(fine3),v(fine2),v(fine1),v(fine0)'
"$measure" lock --file loop.dat --ref "$refv" --fb "$fbv" --out 'v(spine)' --supply 'i(vana)' --code "$codes" \
  --vdd "$SIGNOFF_VDD" --target "$ftarget" --cycles $hold_cycles > lock.txt
limit_ps=$(figure max_error_ps lock.txt)
band_s=$(awk -v l="$limit_ps" 'BEGIN { b = 3 * l; if (b < 1) b = 1; printf "%.4e", b * 1e-12 }')
"$measure" edges --file loop.dat --ref "$refv" --fb "$fbv" --vdd "$SIGNOFF_VDD" --from "$tref" --band "$band_s" > settle.txt || true

# FIGURES
if [[ $standins == *" dco "* ]]; then grep -v '^power_mw' lock.txt; else cat lock.txt; fi
echo "settle_ns = $(figure settle_ns settle.txt || echo nan)"
echo "band = $band"
echo "fine_preset = $fine"
echo "kdco_khz = $(awk -v k="$kdco" 'BEGIN { print k / 1e3 }')"
echo "kp = $kp"
echo "ki = $ki"
echo "cpu_s = $(awk '/Total analysis time/ { print $NF }' loop.log | tail -1)"
