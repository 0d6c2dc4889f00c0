#!/usr/bin/env bash
# Feedback divider and Johnson tap at the signoff corner: every ratio N = 10 to 16 after a restart, and the tap
# period from all 16 start states. Prints ratio_errors, the count of wrong or missing periods.
set -euo pipefail
# The loop bench sets the CI's longest path, so this bench gives way to it when every core is busy.
renice -n 10 $$ > /dev/null
root=$PWD
cd "${SIGNOFF_DIR:?run this through signoff}"

fclk=4.4e9
tclk=$(awk -v f=$fclk 'BEGIN { printf "%.6e", 1 / f }')
trelease=$(awk -v t="$tclk" 'BEGIN { printf "%.6e", 1e-9 + 0.37 * t }')
ratios=(10 11 12 13 14 15 16)
periods=5                     # fb periods counted at N = 16, more fit at smaller N
settle=5                      # tap clocks allowed to reach the Johnson cycle
tap_periods=4                 # j rises looked for after the settling clocks

chain_stop=$(awk -v r="$trelease" -v t="$tclk" -v p=$periods 'BEGIN { printf "%.6e", r + (16 * p + 6) * t }')
tap_stop=$(awk -v t="$tclk" -v s=$settle -v p=$tap_periods 'BEGIN { printf "%.6e", (s + 8 * p + 3) * t }')

# ngspice, one thread, with its log checked and its CPU time kept
spice() {
  local deck=$1 log=${1%.sp}.log
  local TIMEFORMAT='%3U %3S'
  { time "$root/benches/core.sh" ngspice -b "$deck" > "$log" 2>&1; } 2> "${deck%.sp}.cpu" || { echo "ngspice failed on $deck" >&2; tail -5 "$log" >&2; exit 1; }
  # A measure that finds no edge is a reading of -1, not an error of the run.
  if grep -Ev '^Error: measure |^ meas tran .* failed!$' "$log" | grep -Ei '^(error|fatal)|simulation\(s\) aborted|timestep too small' > /dev/null; then
    echo "ngspice reported an error in $deck" >&2; grep -Ei '^(error|fatal)|aborted|too small' "$log" | head -3 >&2; exit 1
  fi
  grep -q '^run_complete = 1' "$log" || { echo "the transient of $deck stopped before its end" >&2; exit 1; }
}

# CLOCK
# One 4.4 GHz source feeds every case through its own resistor and a copy of the clk_loc driver in the output
# buffer (3-fin SLVT pair), so each case sees a real edge and its own load.
clock() {
  local net=$1 sibling=$2
  cat <<END
Rck_$net ckin ckg_$net {1k*rscale}
Cw_ckg_$net ckg_$net 0 {0.15f*wire*cscale}
Nckn_$net $net ckg_$net 0 0 nmos_slvt l=20n nfin=3
Nckp_$net $net ckg_$net vclk vclk pmos_slvt l=20n nfin=3
Cw_$net $net 0 {0.5f*wire*cscale}
Csib_$net $net 0 {$sibling*cscale}
END
}

# CHAIN DECKS
# Prescaler, counter and the detector as the counter's load, one deck a ratio, all decks side by side.
# The divide-by-8 tap on the same clk_loc branch is its clock pin charge (1.5 fF, 16 clock fins).
chain_deck() {
  local n=$1 p s b k bits sline edges line dir
  echo "* FLEBO divider chain, N = $n"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  cat <<END
* The deck starts from an operating point with restart asserted. The dynamic nodes float there, and a 1 Gohm
* shunt on every node lets it converge.
.option method=trap rshunt=1e9
.param tclk=$tclk trelease=$trelease

* SUPPLIES
Vdut vdut 0 {vdd}
Vclk vclk 0 {vdd}
Vaux vaux 0 {vdd}

* SOURCES
Vck ckin 0 PULSE({vdd} 0 {tclk/2} 20p 20p {tclk/2-20p} {tclk})
Vrs rsin 0 PWL(0 0 {trelease} 0 {trelease+20p} {vdd})
Vref refin 0 PULSE(0 {vdd} 0.5n 20p 20p 1.98n 4n)
Vhi hiin 0 0
Vlo loin 0 {vdd}
END
  {
    p=$((n / 2)) s=$((n % 2))
    bits=()
    for b in 3 2 1 0; do if (( (p >> b) & 1 )); then bits+=(hiin); else bits+=(loin); fi; done
    if ((s)); then sline=hiin; else sline=loin; fi
    echo
    echo "* N = $n"
    clock clk$n 1.5f
    k=0
    for b in 3 2 1 0; do
      echo "Xp${b}_$n 0 vaux ${bits[k]} p${b}_$n INVx1_ASAP7_75t_SL"
      echo "Cw_p${b}_$n p${b}_$n 0 {1f*wire*cscale}"
      k=$((k + 1))
    done
    echo "Xs_$n 0 vaux $sline s_$n INVx1_ASAP7_75t_SL"
    echo "Cw_s_$n s_$n 0 {1f*wire*cscale}"
    echo "Xrs_$n 0 vaux rsin restart_$n INVx1_ASAP7_75t_SL"
    echo "Cw_restart_$n restart_$n 0 {1f*wire*cscale}"
    echo "Rref_$n refin ref_$n {50*rscale}"
    echo "Cw_ref_$n ref_$n 0 {1f*wire*cscale}"
    echo "Xpre_$n vdut 0 clk$n mc_$n restart_$n pout_$n presc23"
    echo "Xcount_$n vdut 0 pout_$n p3_$n p2_$n p1_$n p0_$n s_$n restart_$n mc_$n fb_$n fbb_$n pcount"
    echo "Xpd_$n vaux 0 ref_$n fb_$n fbb_$n up_$n bbpd"
    echo "Xup_$n 0 vaux up_$n upl_$n INVx1_ASAP7_75t_SL"
    echo "Cw_upl_$n upl_$n 0 {0.15f*wire*cscale}"
  }
  cat <<END

.csparam half={vdd/2}
.control
set num_threads=1
* At ff, -40 C a 4 ps step limit stopped the transient at the first reference edge, with singular-matrix
* warnings from the detector's trim capacitors, so the chain keeps 2 ps.
tran 1p $chain_stop 0 2p
let complete = time[length(time) - 1] ge 0.999*$chain_stop
echo "run_complete = \$&complete"
let tclock = $tclk
let count = 0
let x = 0
meas tran trs when v(restart_$n)=\$&half fall=1
END
  # Each rising fb and falling fbb edge after the restart is timed; a missing edge keeps the -1 set before its
  # measure, and an interval off the clock grid by over a quarter period reads -2.
  {
    edges=$(awk -v n=$n -v p=$periods 'BEGIN { print int(16 * p / n) + 1 }')
    for line in fb fbb; do
      if [ $line = fb ]; then dir=rise; else dir=fall; fi
      for ((k = 1; k <= edges; k++)); do
        echo "let ${line}${n}_$k = -1"
        echo "meas tran ${line}${n}_$k when v(${line}_$n)=\$&half $dir=$k td=\$&trs"
      done
      for ((k = 1; k < edges; k++)); do
        echo "let count = -1"
        echo "if (${line}${n}_$k gt 0) and (${line}${n}_$((k + 1)) gt 0)"
        echo "  let x = (${line}${n}_$((k + 1)) - ${line}${n}_$k)/tclock"
        echo "  let count = floor(x + 0.5)"
        echo "  if abs(x - count) gt 0.25"
        echo "    let count = -2"
        echo "  end"
        echo "end"
        echo "echo \"${line}_count $n $k = \$&count\""
      done
    done
    echo "let x = -1"
    echo "if fb${n}_1 gt 0"
    echo "  let x = (fb${n}_1 - trs)/tclock"
    echo "end"
    echo "echo \"restart_latency $n = \$&x\""
  }
  echo ".endc"
  echo ".end"
}
for n in "${ratios[@]}"; do chain_deck "$n" > "chain_$n.sp"; done

# TAP DECK
# One Johnson tap a start state, all in one transient. The prescaler on the same branch is its clock pin charge
# (1.4 fF, 15 clock fins). The state is set on the third-stage nodes, which hold it while clk is low, and on j,
# and the operating point keeps it with the same shunt as the chain deck.
{
  echo "* FLEBO Johnson tap from every start state"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  cat <<END
.option method=trap rshunt=1e9
.param tclk=$tclk

* SUPPLIES
Vdut vdut 0 {vdd}
Vclk vclk 0 {vdd}
Vaux vaux 0 {vdd}

* SOURCES
Vck ckin 0 PULSE({vdd} 0 {tclk/2} 20p 20p {tclk/2-20p} {tclk})
END
  for ((state = 0; state < 16; state++)); do
    echo
    echo "* START STATE $state"
    clock tclk$state 1.4f
    echo "Xtap_$state vdut 0 tclk$state j3_$state j2_$state j1_$state j0_$state div8"
    for b in 3 2 1 0; do
      echo "Xl${b}_$state 0 vaux j${b}_$state y${b}_$state INVx1_ASAP7_75t_SL"
      echo "Cw_y${b}_$state y${b}_$state 0 {0.15f*wire*cscale}"
      bit=$(( (state >> b) & 1 ))
      echo ".ic v(xtap_$state.c$b)={vdd*(1-$bit)} v(j${b}_$state)={vdd*$bit}"
    done
  done
  cat <<END

.csparam half={vdd/2}
.control
set num_threads=1
tran 1p $tap_stop 0 4p
let complete = time[length(time) - 1] ge 0.999*$tap_stop
echo "run_complete = \$&complete"
let tclock = $tclk
let count = 0
let x = 0
END
  for ((state = 0; state < 16; state++)); do
    echo "meas tran ts$state when v(tclk$state)=\$&half rise=$settle"
    for b in 3 2 1 0; do
      for ((k = 1; k <= tap_periods; k++)); do
        echo "let j${b}s${state}_$k = -1"
        echo "meas tran j${b}s${state}_$k when v(j${b}_$state)=\$&half rise=$k td=\$&ts$state"
      done
      for ((k = 1; k < tap_periods; k++)); do
        echo "let count = -1"
        echo "if (j${b}s${state}_$k gt 0) and (j${b}s${state}_$((k + 1)) gt 0)"
        echo "  let x = (j${b}s${state}_$((k + 1)) - j${b}s${state}_$k)/tclock"
        echo "  let count = floor(x + 0.5)"
        echo "  if abs(x - count) gt 0.25"
        echo "    let count = -2"
        echo "  end"
        echo "end"
        echo "echo \"tap_count $state $b $k = \$&count\""
      done
    done
  done
  echo ".endc"
  echo ".end"
} > tap.sp

# RUNS
# The eight decks go side by side, at most DIVIDER_JOBS at once (all eight unless set), the longest first. A deck
# that fails leaves a mark, since a status reaped by wait -n is not kept.
slots=${DIVIDER_JOBS:-8}
[[ $slots =~ ^[1-9][0-9]*$ ]] || { echo "DIVIDER_JOBS must be a positive count" >&2; exit 1; }
rm -f ./*.failed
for deck in tap "${ratios[@]/#/chain_}"; do
  while [ "$(jobs -rp | wc -l)" -ge "$slots" ]; do wait -n || true; done
  { (spice "$deck.sp") || touch "$deck.failed"; } &
done
wait
if compgen -G '*.failed' > /dev/null; then exit 1; fi
for n in "${ratios[@]}"; do cat "chain_$n.log"; done > chain.log
for n in "${ratios[@]}"; do cat "chain_$n.cpu"; done | awk '{ u += $1; s += $2 } END { printf "%.3f %.3f\n", u, s }' > chain.cpu

# COUNTS
# Every expected line must be in the log; a wrong or missing period is one error.
expected_chain=0
for n in "${ratios[@]}"; do
  expected_chain=$((expected_chain + 2 * $(awk -v n=$n -v p=$periods 'BEGIN { print int(16 * p / n) }')))
done
awk -v want=$expected_chain '
  ($1 == "fb_count" || $1 == "fbb_count") && $4 == "=" { read++; if ($5 != $2) { wrong++; bad[$2]++ } }
  $1 == "restart_latency" && $3 == "=" { printf "restart_latency_n%d = %s\n", $2, $4 }
  END {
    if (read != want) { printf "read %d chain counts of %d\n", read, want > "/dev/stderr"; exit 1 }
    for (n = 10; n <= 16; n++) printf "wrong_periods_n%d = %d\n", n, bad[n] + 0
    printf "chain_errors = %d\n", wrong + 0
  }' chain.log > chain.txt
awk -v want=$((16 * 4 * (tap_periods - 1))) '
  $1 == "tap_count" && $5 == "=" { read++; if ($6 != 8) { wrong++; bad[$2]++ } }
  END {
    if (read != want) { printf "read %d tap counts of %d\n", read, want > "/dev/stderr"; exit 1 }
    states = 0
    for (s in bad) states++
    printf "tap_states_failed = %d\n", states
    printf "tap_errors = %d\n", wrong + 0
  }' tap.log > tap.txt
grep -E '^(fb_count|fbb_count|tap_count) .* = (-1|-2)$' chain.log tap.log | head -5 >&2 || true

# FIGURES
chain_errors=$(awk '$1 == "chain_errors" { print $3 }' chain.txt)
tap_errors=$(awk '$1 == "tap_errors" { print $3 }' tap.txt)
echo "ratio_errors = $((chain_errors + tap_errors))"
cat chain.txt tap.txt
echo "cpu_chain_s = $(awk '{ print $1 + $2 }' chain.cpu)"
echo "cpu_tap_s = $(awk '{ print $1 + $2 }' tap.cpu)"
