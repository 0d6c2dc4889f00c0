#!/usr/bin/env bash
# Detector flip point under 15 mV threshold mismatch on every device of the bbpd cell, one fixed seed a run.
# Prints flip_ps for each seed and offset_worst_ps, the largest untrimmed offset of the set.
set -euo pipefail
cd "${SIGNOFF_DIR:?run this through signoff}"

seeds=(11 23 37 41 53 67 79 83 97 101)
sigma=0.015                   # V of delvtrand a device
bracket=16e-12                # the bisection starts from +-16 ps
steps=10                      # 32 fs at the end

# ngspice, one thread, with its log checked
spice() {
  local deck=$1 log=${1%.sp}.log
  local TIMEFORMAT='%3U %3S'
  { time ngspice -b "$deck" > "$log" 2>&1; } 2> "${deck%.sp}.cpu" || { echo "ngspice failed on $deck" >&2; tail -5 "$log" >&2; exit 1; }
  if grep -Eiq '^(error|fatal)|simulation\(s\) aborted|timestep too small| failed!$' "$log"; then
    echo "ngspice reported an error in $deck" >&2; grep -Ei '^(error|fatal)|aborted|too small| failed!$' "$log" | head -3 >&2; exit 1
  fi
}

# MISMATCHED COPY
# The cell from the signoff netlist under another name, each device with its own threshold shift. The shifts
# come from a Park-Miller generator and Box-Muller, written out here so that any awk gives the same draws.
mismatch() {
  awk -v seed="$1" -v sigma=$sigma -v list="seed$1.delvt" '
    function uniform() { state = (16807 * state) % 2147483647; return state / 2147483647 }
    function gauss(  u, v) { u = uniform(); v = uniform(); return sqrt(-2 * log(u)) * cos(6.283185307179586 * v) }
    BEGIN { state = seed; for (k = 0; k < 10; k++) uniform() }
    tolower($1) == ".subckt" && tolower($2) == "bbpd" { inside = 1; $2 = "bbpd_mismatch"; print; next }
    inside && tolower($1) == ".ends" { inside = 0; print ".ends bbpd_mismatch"; next }
    inside && /^[Nn]/ {
      sub(/;.*/, "")
      shift = sigma * gauss()
      printf "%s delvtrand=%.6f\n", $0, shift
      printf "%s %.6f\n", $1, shift > list
      devices++
      next
    }
    inside { print }
    END { if (devices == 0) { print "no bbpd devices in the netlist" > "/dev/stderr"; exit 1 } }' "$SIGNOFF_NETLIST"
}

# DECK
# The detector bench's timing: a 250 MHz reference and a fb pair from 200 ohm sources with 20 ps edges. Cycle 0
# leaves a late or an early decision, and the skew of cycle 1 is bisected on the decision read at the third
# reference edge. Both supplies ramp up, since the operating point does not converge with them up.
deck() {
  local seed=$1
  echo "* FLEBO detector mismatch, seed $seed"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  mismatch "$seed"
  cat <<END
.param per=4n t0=1n edge=20p width=1n
.param o0=100p o1=0

* SUPPLIES
Vdd vdd 0 PWL(0 0 200p {vdd})
Vload vddl 0 PWL(0 0 200p {vdd})

* INPUTS
Vref refs 0 PULSE(0 {vdd} {t0} {edge} {edge} {per/2-edge} {per})
Rref refs ref {200*rscale}
Cw_ref ref 0 {1f*wire*cscale}
Vfb fbs 0 PWL(0 0
+ {t0+o0} 0 {t0+o0+edge} {vdd} {t0+o0+width} {vdd} {t0+o0+width+edge} 0
+ {t0+per+o1} 0 {t0+per+o1+edge} {vdd} {t0+per+o1+width} {vdd} {t0+per+o1+width+edge} 0)
Vfbb fbbs 0 PWL(0 {vdd}
+ {t0+o0} {vdd} {t0+o0+edge} 0 {t0+o0+width} 0 {t0+o0+width+edge} {vdd}
+ {t0+per+o1} {vdd} {t0+per+o1+edge} 0 {t0+per+o1+width} 0 {t0+per+o1+width+edge} {vdd})
Rfb fbs fb {200*rscale}
Rfbb fbbs fbb {200*rscale}
Cw_fb fb 0 {1f*wire*cscale}
Cw_fbb fbb 0 {1f*wire*cscale}

* DETECTOR AND LOAD
Xdut vdd 0 ref fb fbb up bbpd_mismatch
Xload 0 vddl up upb INVx1_ASAP7_75t_SL

.option method=trap
.csparam half={vdd/2}

.control
set num_threads=1
let pass = 1
let step = 0
let lo = 0
let hi = 0
let mid = 0
let skew_lo = 0
let skew_hi = 0
let flip_late = 0
let flip_early = 0
let edge_hit = 0

* BISECTION
* Once after a late and once after an early decision in cycle 0. Each run is destroyed once it is read, and the
* loop state lives in the const plot, which survives this.
while pass le 2
  if pass eq 1
    alterparam o0 = 100p
  else
    alterparam o0 = -100p
  end
  let lo = -$bracket
  let hi = $bracket
  let skew_lo = -99
  let skew_hi = 99
  let step = 0
  while step lt $steps
    let mid = 0.5*(lo + hi)
    alterparam o1 = \$&mid
    reset
    tran 0.1p 9.5n 0 1p
    meas tran tref when v(ref)=\$&half rise=2
    meas tran tfb when v(fb)=\$&half rise=2
    meas tran vup find v(up) when v(ref)=\$&half rise=3
    if vup gt half
      let hi = mid
      let skew_hi = (tfb - tref)*1e12
    else
      let lo = mid
      let skew_lo = (tfb - tref)*1e12
    end
    destroy all
    let step = step + 1
  end
  if (skew_lo eq -99) or (skew_hi eq 99)
    let edge_hit = 1
  end
  if pass eq 1
    let flip_late = 0.5*(skew_lo + skew_hi)
  else
    let flip_early = 0.5*(skew_lo + skew_hi)
  end
  let pass = pass + 1
end
let flip = 0.5*(flip_late + flip_early)
let hysteresis = flip_late - flip_early
echo "bracket_hit = \$&edge_hit"
echo "flip_ps = \$&flip"
echo "hysteresis_ps = \$&hysteresis"
.endc
.end
END
}

# SEEDS
# A flip point outside the bracket leaves one side unread, and that seed fails the bench.
worst=0
for seed in "${seeds[@]}"; do
  deck "$seed" > "seed$seed.sp"
  spice "seed$seed.sp"
  hit=$(awk '$1 == "bracket_hit" && $2 == "=" { print $3 }' "seed$seed.log")
  flip=$(awk '$1 == "flip_ps" && $2 == "=" { print $3 }' "seed$seed.log")
  hysteresis=$(awk '$1 == "hysteresis_ps" && $2 == "=" { print $3 }' "seed$seed.log")
  [ -n "$hit" ] && [ -n "$flip" ] && [ -n "$hysteresis" ] || { echo "seed $seed printed no flip point" >&2; exit 1; }
  [ "$hit" = 0 ] || { echo "seed $seed flips outside +-$bracket s" >&2; exit 1; }
  echo "flip_ps_seed$seed = $flip"
  echo "hysteresis_ps_seed$seed = $hysteresis"
  worst=$(awk -v a="$flip" -v w="$worst" 'BEGIN { a = (a < 0) ? -a : a; print (a > w) ? a : w }')
done
echo "offset_worst_ps = $worst"
echo "cpu_s = $(cat seed*.cpu | awk '{ s += $1 + $2 } END { print s }')"
