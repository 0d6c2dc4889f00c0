# Threshold mismatch draws and decks of the detector and the DAC header, sourced by the benches bbpd_mismatch,
# dco_mismatch and model so that every bench draws the same devices from the same seeds, and the runs that two benches
# share.

# SHARED RUNS
# shared_run RUN DECK: RUN DECK, with RUN the bench's own ngspice function, unless a bench of the same build has run the
# same simulation, whose log is then linked in. The model bench at tt and bench bbpd_mismatch run the same ten
# detector seeds. The key hashes what the deck simulates, as for the band sweeps (benches/dco/deck_key.py), and the
# finished runs are kept beside those under build/sweeps. A lock makes the second bench wait for the first; a run
# that failed leaves nothing behind, so the second runs it again and fails on its own.
shared_run() {
  local run=$1 deck=$2 key store=$root/build/sweeps
  key=$(python3 "$root/benches/dco/deck_key.py" "$deck" "$(basename "${deck%.sp}")") || { echo "no key for $deck" >&2; return 1; }
  mkdir -p "$store" || return 1
  (
    exec 8> "$store/$key.lock"
    flock 8
    if [ -f "$store/$key/log" ]; then
      ln -sf "$(cat "$store/$key/log")" "${deck%.sp}.log"
      echo "$deck: the run of $(cat "$store/$key/log"), shared" >&2
      exit 0
    fi
    ( "$run" "$deck" ) || exit 1
    mkdir -p "$store/$key.new" && echo "$PWD/${deck%.sp}.log" > "$store/$key.new/log" && mv "$store/$key.new" "$store/$key"
  )
}

# DETECTOR
bbpd_seeds=(11 23 37 41 53 67 79 83 97 101)
bbpd_sigma=0.015              # V of delvtrand a device
bbpd_bracket=16e-12           # the bisection starts from +-16 ps
bbpd_steps=10                 # 32 fs at the end

# The cell from the signoff netlist under another name, each device with its own threshold shift. The shifts
# come from a Park-Miller generator and Box-Muller, written out here so that any awk gives the same draws.
bbpd_mismatch_cell() {
  awk -v seed="$1" -v sigma=$bbpd_sigma -v list="seed$1.delvt" '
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

# The detector bench's timing: a 250 MHz reference and a fb pair from 200 ohm sources with 20 ps edges. Cycle 0
# leaves a late or an early decision, and the skew of cycle 1 is bisected on the decision read at the third
# reference edge. Both supplies ramp up, since the operating point does not converge with them up.
# The transients take a 3 ps step limit, where the detector bench and the model bench's nominal detector take 1 ps:
# seeds 11, 67 and 97 at tt read flip points 0.078, -0.033 and -0.017 ps from their 1 ps figures (0.969, -1.786 and
# -1.831 ps) in a third of the CPU time (scratch decks /tmp/s25/seed), and the seeds feed only the reference spur,
# through the largest offset.
bbpd_mismatch_deck() {
  local seed=$1
  echo "* FLEBO detector mismatch, seed $seed"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  bbpd_mismatch_cell "$seed"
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
  let lo = -$bbpd_bracket
  let hi = $bbpd_bracket
  let skew_lo = -99
  let skew_hi = 99
  let step = 0
  while step lt $bbpd_steps
    let mid = 0.5*(lo + hi)
    alterparam o1 = \$&mid
    reset
    tran 0.1p 9.5n 0 3p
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

# Flip point and hysteresis of one seed's log. A flip point outside the bracket leaves one side unread, and
# that seed fails the bench.
bbpd_mismatch_flip() {
  local seed=$1 log=$2 hit flip hysteresis
  hit=$(awk '$1 == "bracket_hit" && $2 == "=" { print $3 }' "$log")
  flip=$(awk '$1 == "flip_ps" && $2 == "=" { print $3 }' "$log")
  hysteresis=$(awk '$1 == "hysteresis_ps" && $2 == "=" { print $3 }' "$log")
  [ -n "$hit" ] && [ -n "$flip" ] && [ -n "$hysteresis" ] || { echo "seed $seed printed no flip point" >&2; return 1; }
  [ "$hit" = 0 ] || { echo "seed $seed flips outside +-$bbpd_bracket s" >&2; return 1; }
  echo "$flip $hysteresis"
}

# HEADER
header_seeds=(1 2 3 4 5 6 7 8)
header_sigma=0.015            # V, threshold sigma of every device

# Full names of the devices of dco_dac as ngspice sees them under the instance xdac.
header_devices() {
  awk '
    $1 == ".subckt" { sub_name = $2; next }
    $1 == ".ends" { sub_name = ""; next }
    sub_name != "" && toupper(substr($1, 1, 1)) == "N" { own[sub_name] = own[sub_name] " " tolower($1) }
    sub_name == "dco_dac" && toupper(substr($1, 1, 1)) == "X" {
      sub(/;.*/, "")
      for (k = NF; k > 1 && index($k, "="); k--) ;
      inst[++n] = tolower($1); kind[n] = $k
    }
    END {
      m = split(own["dco_dac"], top, " ")
      for (i = 1; i <= m; i++) print "n.xdac." top[i]
      for (j = 1; j <= n; j++) {
        m = split(own[kind[j]], cell, " ")
        if (m == 0) { print "no devices in " kind[j] > "/dev/stderr"; exit 1 }
        for (i = 1; i <= m; i++) print "n.xdac." inst[j] "." cell[i]
      }
    }' "$1/circuits/dco_dac.sp"
}

# One operating point a seed, seed 0 being the nominal header, into the ring-like load of the dco_dac bench, with
# the coarse units below the band and every other line on. Each cell then carries its own current, and every code
# is the sum of the cells that it turns on. Prints "cell SEED DEVICE CURRENT" for every current source.
header_mismatch_deck() {
  local root=$1 band=$2 devices cells lines=() line_nodes="" i seed cell
  devices=$(header_devices "$root")
  [ "$(wc -l <<< "$devices")" -gt 400 ] || { echo "only $(wc -l <<< "$devices") devices found in dco_dac" >&2; return 1; }
  cells=$(grep -E '\.nc[^.]*$' <<< "$devices")
  for ((i = 0; i < 31; i++)); do lines+=("ct$i"); done
  for ((i = 0; i < 127; i++)); do lines+=("fc$i"); done
  lines+=(dith)
  for ((i = 0; i < 32; i++)); do lines+=("pp$i"); done
  for line in "${lines[@]}"; do
    if [[ $line == ct* ]] && [ "${line#ct}" -ge "$band" ]; then line_nodes+="off "; else line_nodes+="on "; fi
  done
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
  if [ "$band" -lt 31 ]; then
    echo "Voff_b off_b 0 {vdd}"
    echo "Xl_off 0 vdd off_b off INVx1_ASAP7_75t_SL"
    echo "Cw_off off 0 {1f*wire*cscale}"
  fi
  echo "Xdac vdd_dac vddr en ${line_nodes}vbias dco_dac" | fold -s -w 118 | sed '2,$s/^/+ /'
  cat <<'END'
Cw_vddr vddr 0 {2f*wire*cscale}
Vmeas vddr vload 0
Nload vload vload 0 0 nmos_slvt l=20n nfin=1500
* KLU at a relative tolerance of 1e-6 finds no operating point at ff and -40 C. The sparse solver at the default
* tolerance does, and reads every cell at tt within 0.2 pA of the tighter run.
.option sparse
.control
set num_threads=1
END
  for seed in 0 "${header_seeds[@]}"; do
    if [ "$seed" != 0 ]; then
      awk -v seed="$seed" -v sigma="$header_sigma" '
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
}

# Runs NAME.sp in the current folder and checks that every cell of every seed was read. Warnings go to their own
# file, since ngspice can print one in the middle of an echoed line.
header_mismatch_run() {
  local name=$1 expected found
  "$root/benches/core.sh" ngspice -b "$name.sp" > "$name.log" 2> "$name.err" || { echo "ngspice failed on $name.sp" >&2; tail -5 "$name.err" >&2; return 1; }
  if grep -Eiq '^(error|fatal)|aborted|no such|not found' "$name.log" "$name.err"; then
    echo "ngspice reported an error; see $PWD/$name.log and $name.err" >&2
    grep -Ehi '^(error|fatal)|aborted|no such|not found' "$name.log" "$name.err" | head -3 >&2
    return 1
  fi
  expected=$(grep -c '^let i_cell' "$name.sp")
  found=$(grep -c '^cell ' "$name.log" || true)
  [ "$found" -eq "$expected" ] || { echo "$found of $expected cell currents were read" >&2; return 1; }
}

# Weights of the header in each seed of a header mismatch log, seed 0 being the nominal header, as "SEED KIND INDEX
# CURRENT" with KIND cell (fc0 to fc126), dith (the 128th cell, on through its dither path) or unit (ct0 to ct30).
header_weights() {
  awk '
    $1 == "cell" {
      if ($4 !~ /^-?[0-9]/) { print "no current for " $3 > "/dev/stderr"; exit 1 }
      n = split($3, p, ".")
      if (p[3] ~ /^xfc[0-9]+$/ && p[n] == "nc") print $2, "cell", substr(p[3], 4), $4
      else if (p[3] == "ncd") print $2, "dith", 0, $4
      else if (p[3] ~ /^xct[0-9]+$/) unit[$2, substr(p[3], 4) + 0] += $4
      if (!($2 in seen)) { seen[$2] = 1; order[++m] = $2 }
    }
    END { for (k = 1; k <= m; k++) for (c = 0; c < 31; c++) print order[k], "unit", c, unit[order[k], c] }' "$1"
}

# Fine steps of a header mismatch log in each seed's own mean LSB, fine 1023 being 127 cells and seven eighths of the
# 128th. A step is one cell turned on by its line, the only step of fine[9:3]. A carry is the change of the dithered
# mean from 8k+7 to 8k+8, where cell k goes from seven eighths through its dither path to its line, the step of one
# LSB that the loop sees at a cell boundary. The deck reads only the 128th cell through that path, so a cell's
# dither weight is its own current times the nominal header's ratio of the two paths. Prints "step MAX CODE SEED MIN
# CODE SEED" and "carry MAX CODE SEED MIN CODE SEED", CODE being the fine code that turns the cell on, and
# "path RATIO".
header_fine_steps() {
  header_weights "$1" | awk '
    $2 == "cell" { cell[$1, $3 + 0] = $4; seeds[$1] = 1 }
    $2 == "dith" { dith[$1] = $4 }
    END {
      mean = 0
      for (k = 0; k < 127; k++) mean += cell[0, k] / 127
      if (!(0 in dith) || mean <= 0) { print "the nominal header is missing" > "/dev/stderr"; exit 1 }
      ratio = dith[0] / mean
      n = 0
      for (s in seeds) {
        if (s == 0) continue
        n++; range = 7 / 8 * dith[s]
        for (k = 0; k < 127; k++) { if (!((s, k) in cell)) { print "seed " s " lacks cell " k > "/dev/stderr"; exit 1 }; range += cell[s, k] }
        lsb = range / 1023
        for (k = 0; k < 127; k++) {
          step = cell[s, k] / lsb; carry = cell[s, k] * (1 - 7 / 8 * ratio) / lsb; code = 8 * (k + 1)
          if (n == 1 && k == 0) { hi = lo = step; ch = cl = carry; hc = lc = chc = clc = code; hs = ls = chs = cls = s }
          if (step > hi) { hi = step; hc = code; hs = s }
          if (step < lo) { lo = step; lc = code; ls = s }
          if (carry > ch) { ch = carry; chc = code; chs = s }
          if (carry < cl) { cl = carry; clc = code; cls = s }
        }
      }
      if (n == 0) { print "no seeds in the header mismatch log" > "/dev/stderr"; exit 1 }
      printf "step %.3f %d %s %.3f %d %s\n", hi, hc, hs, lo, lc, ls
      printf "carry %.3f %d %s %.3f %d %s\n", ch, chc, chs, cl, clc, cls
      printf "path %.4f\n", ratio
    }'
}
