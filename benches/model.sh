#!/usr/bin/env bash
# Loop model at the signoff corner, from the block runs that it needs. With "lock" (bench model_lock) only the
# cold-start lock time, from the band table, the detector and the header.
set -euo pipefail
mode=${1:-all}
case $mode in all | lock) ;; *) echo "usage: model.sh [lock]" >&2; exit 2 ;; esac
# Its chain of block runs and then model runs ended last in CI run /tmp/ci25, when the bench ran at nice 10 and its
# simulations, holding their cores, got a small share of the CPU beside the flow's threads. It now keeps normal
# priority and takes the next free core after the loop bench's runs (see benches/core.sh), as the band sweeps do.
export CORE_PRIORITY=next
root=$PWD
# shellcheck source=benches/mismatch.sh
source "$root/benches/mismatch.sh"
model=$root/build/bin/flebo-model
[ -x "$model" ] || { echo "flebo-model is missing; run make model" >&2; exit 1; }
cd "${SIGNOFF_DIR:?run this through signoff}"
sweep=$root/benches/dco/sweep.sh
vdd=$SIGNOFF_VDD
step=5e-12
started=$SECONDS

# SIMULATOR SLOTS
# At most MODEL_JOBS simulations (ngspice or the loop model, one thread each) go at once, 5 unless set, taken as
# tokens from a pipe. A run goes in a subshell of its own, so its token comes back even when it exits on an error.
slots=${MODEL_JOBS:-5}
[[ $slots =~ ^[1-9][0-9]*$ ]] || { echo "MODEL_JOBS must be a positive count" >&2; exit 1; }
mkfifo slots.fifo
exec 3<> slots.fifo
rm slots.fifo
for ((slot = 0; slot < slots; slot++)); do echo >&3; done
in_slot() {
  local status=0
  read -r -u 3
  ( "$@" ) || status=$?
  echo >&3
  return "$status"
}

# Takes its token before it returns and runs the job in the background, so the long runs on the critical path
# start ahead of those queued behind them.
start_in_slot() {
  read -r -u 3
  ( status=0; ( "$@" ) || status=$?; echo >&3; exit "$status" ) &
}

spice() {
  local deck=$1 log=${1%.sp}.log
  "$root/benches/core.sh" ngspice -b "$deck" > "$log" 2>&1 || { echo "ngspice failed on $deck" >&2; tail -5 "$log" >&2; exit 1; }
  if grep -Eiq '^(error|fatal)|simulation\(s\) aborted|timestep too small| failed!$|no such|not found' "$log"; then
    echo "ngspice reported an error in $deck" >&2
    grep -Ei '^(error|fatal)|aborted|too small| failed!$|no such|not found' "$log" | head -3 >&2
    exit 1
  fi
}

# value of name = number in a file, which must be there
figure() { awk -v n="$1" '$1 == n && $2 == "=" { v = $3 } END { if (v == "") exit 1; print v }' "$2" ||
  { echo "no $1 in $2" >&2; exit 1; }; }

# DETECTOR
# The bbpd bench's drive: the flip point is bisected after a late and after an early decision in cycle 0, 9 steps
# from +-16 ps, and the latency runs from the falling reference edge to up at half supply behind a kit inverter.
{
  echo "* FLEBO detector runs for the loop model"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  cat <<'END'
.param per=4n t0=1n edge=20p width=1n
.param o0=100p o1=0
Vdd vdd 0 PWL(0 0 200p {vdd})
Vload vddl 0 PWL(0 0 200p {vdd})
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
Xdut vdd 0 ref fb fbb up bbpd
Xload 0 vddl up upb INVx1_ASAP7_75t_SL
Cw_up up 0 {1f*wire*cscale}
.option method=trap
.csparam half={vdd/2}
.control
set num_threads=1
let pass = 1
let lo = 0
let hi = 0
let mid = 0
let flip_late = 0
let flip_early = 0
let latency = 0
let latency_rise = 0
let latency_fall = 0
let edge_hit = 0
while pass le 2
  if pass eq 1
    alterparam o0 = 100p
  else
    alterparam o0 = -100p
  end
  let lo = -16e-12
  let hi = 16e-12
  let step = 0
  let skew_lo = -99
  let skew_hi = 99
  while step lt 9
    let mid = 0.5*(lo + hi)
    alterparam o1 = $&mid
    reset
    tran 0.1p 9.5n 0 1p
    meas tran tref when v(ref)=$&half rise=2
    meas tran tfb when v(fb)=$&half rise=2
    meas tran vup find v(up) when v(ref)=$&half rise=3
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
* LATENCY
* Early then late gives a rising up on the second falling reference edge, late then early a falling one.
alterparam o0 = -100p
alterparam o1 = 16p
reset
tran 0.1p 9.5n 0 1p
meas tran tfall when v(ref)=$&half fall=2
meas tran trise_up when v(up)=$&half rise=last
let latency_rise = trise_up - tfall
destroy all
alterparam o0 = 100p
alterparam o1 = -16p
reset
tran 0.1p 9.5n 0 1p
meas tran tfall when v(ref)=$&half fall=2
meas tran tfall_up when v(up)=$&half fall=last
let latency_fall = tfall_up - tfall
destroy all
let latency = 0.5*(latency_rise + latency_fall)*1e12
let flip = 0.5*(flip_late + flip_early)
let hysteresis = abs(flip_late - flip_early)
echo "detector_flip_ps = $&flip"
echo "detector_hysteresis_ps = $&hysteresis"
echo "detector_latency_ps = $&latency"
echo "detector_edge_hit = $&edge_hit"
.endc
.end
END
} > detector.sp
# The detector runs beside the band sweep below.
start_in_slot spice detector.sp
detector_job=$!

# DCO BANDS
# Every band at fine 0 and at fine 1023, in the four sweeps of benches/dco/bands.sh, which the dco bench of the corner
# shares. A static sweep drops the three bits below the
# cells, so code 1023 reads the 127 cells of code 1016, and the table takes it as 1016. The two readings of a code are
# held to 2 % of its band as in the dco bench.
# The lock runs need only the bands that a search for N = 10 to 16 can try. It starts at band 16 and never goes
# above a band that counts over the target, so bands 0 to 16 do wherever band 16 runs above 4.0 GHz at fine 0,
# which is checked below.
band_jobs=()
band_files=()
if [ "$mode" = lock ]; then
  for end in 0 1023; do
    codes=()
    for ((c = 0; c <= 16; c++)); do codes+=("$c:$end"); done
    start_in_slot "$sweep" --step $step --start-step 2e-12 --agree 1e6 "bands_${end}_low" 20e-9 8e-9 "${codes[@]}" > "bands_${end}_low.txt"
    band_jobs+=($!)
    band_files+=("bands_${end}_low.txt")
  done
else
  for half in 0 16; do
    for end in 0 1023; do
      start_in_slot "$root/benches/dco/bands.sh" "$end" "$half" > "bands_${end}_$half.txt"
      band_jobs+=($!)
    done
  done
  band_files=(bands_0_0.txt bands_0_16.txt bands_1023_0.txt bands_1023_16.txt)
fi

# DETECTOR MISMATCH
# The seeds of bench bbpd_mismatch, drawn by the same generator, in two chains beside the band sweeps; at tt the two
# benches share each run (see shared_run). The spur
# row takes the flip point of the seed with the largest untrimmed offset.
detector_seed() {
  bbpd_mismatch_deck "$1" > "seed$1.sp"
  shared_run spice "seed$1.sp"
}
seed_chain() {
  local seed
  for seed in "$@"; do in_slot detector_seed "$seed" || return 1; done
}
seed_jobs=()
if [ "$mode" = all ]; then
  seed_chain "${bbpd_seeds[@]:0:5}" & seed_jobs+=($!)
  seed_chain "${bbpd_seeds[@]:5}" & seed_jobs+=($!)
fi

for job in "${band_jobs[@]}"; do wait "$job" || exit 1; done
cat "${band_files[@]}" | awk '$1 == "point" && $5 == 1023 { $5 = 1016 } { print }' > bands.txt
if [ "$mode" = lock ]; then
  awk '$1 == "point" && $4 == 16 && $5 == 0 { f = $6 } END { exit !(f > 4.0) }' bands.txt ||
    { echo "band 16 does not run above 4.0 GHz at fine 0, so a search can leave the bands read" >&2; exit 1; }
fi

# check_readings FILE: each code of FILE read twice within 2 % of the width of its band in the band table
check_readings() {
  awk 'FNR == NR && $1 == "point" { lo[$4, $5] = $6; next }
    FNR == NR { next }
    $1 == "point" { f[n] = $6; g[n] = $10; band[n] = $4; fine[n] = $5; n++ }
    END {
      if (n == 0) { print "no codes read" > "/dev/stderr"; exit 1 }
      for (k = 0; k < n; k++) {
        b = band[k]
        if (!((b, 0) in lo) || !((b, 1016) in lo)) continue
        width = lo[b, 1016] - lo[b, 0]
        share = 100 * (g[k] - f[k]) / width; if (share < 0) share = -share
        if (share > 2) { printf "code %d:%d read %s GHz and then %s GHz, %.1f %% of its band apart\n", b, fine[k], g[k], f[k], share > "/dev/stderr"; bad = 1 }
      }
      exit bad
    }' bands.txt "$1"
}
check_readings bands.txt
wait "$detector_job" || exit 1
flip=$(figure detector_flip_ps detector.log)
hysteresis=$(figure detector_hysteresis_ps detector.log)
latency=$(figure detector_latency_ps detector.log)
awk -v l="$latency" 'BEGIN { exit !(l > 0 && l < 1000) }' || { echo "up did not follow the second falling reference edge ($latency ps)" >&2; exit 1; }
[ "$(figure detector_edge_hit detector.log)" = 0 ] || { echo "the flip point lies outside +-16 ps" >&2; exit 1; }

# OPERATING BANDS
# For N = 10, 13 and 16, the band whose middle lies nearest the target and the band above it, read at the middle
# fine code, which with the table's two ends gives the bow of the band's fine curve. The band table holds every band;
# the awk below would interpolate in log frequency between measured bands, as the model does, if one were missing.
# The step between the bands of two ratios is up to four coarse units, so these codes hold 10 ns where the one-unit
# steps of the band sweeps settle in 8 ns. At ff the ring's first edges after the release stopped ngspice at 5 ps, so
# the start of this sweep takes time points every 2 ps.
operating=$(awk -v list="10 13 16" '$1 == "point" { f[$4, $5] = $6 * 1e9; if (!($4 in seen)) { seen[$4] = 1; b[++n] = $4 } }
  END {
    for (i = 1; i <= n; i++) for (j = i + 1; j <= n; j++) if (b[j] < b[i]) { t = b[i]; b[i] = b[j]; b[j] = t }
    for (c = b[1]; c <= b[n]; c++) {
      for (i = 1; i < n && b[i + 1] < c; i++) ;
      if (c == b[i]) { low = f[c, 0]; high = f[c, 1016] }
      else {
        s = (c - b[i]) / (b[i + 1] - b[i])
        low = exp((1 - s) * log(f[b[i], 0]) + s * log(f[b[i + 1], 0]))
        high = exp((1 - s) * log(f[b[i], 1016]) + s * log(f[b[i + 1], 1016]))
      }
      middle[c] = sqrt(low * high)
    }
    m = split(list, ratios, " ")
    for (r = 1; r <= m; r++) {
      target = ratios[r] * 250e6; best = -1
      for (c = b[1]; c < b[n]; c++) {
        d = log(middle[c] / target); if (d < 0) d = -d
        if (best < 0 || d < bestd) { best = c; bestd = d }
      }
      print best; print best + 1
    }
  }' bands.txt | sort -n -u)
codes=()
for band in $operating; do codes+=("$band:512"); done
in_slot "$sweep" --step $step --agree 1e6 --start-step 2e-12 operating 20e-9 10e-9 "${codes[@]}" > operating.txt
check_readings operating.txt

# The band at N = 16, read at its middle code, carries the header's runs and the noise carrier.
read -r top_band f0 f512 f1016 <<< "$(awk '$1 == "point" { f[$4, $5] = $6 * 1e9; if ($5 == 512) b[$4] = 1 }
  END {
    for (c in b) { d = log(f[c, 512] / 4e9); if (d < 0) d = -d; if (best == "" || d < bestd) { best = c; bestd = d } }
    printf "%d %.6e %.6e %.6e\n", best, f[best, 0], f[best, 512], f[best, 1016]
  }' bands.txt operating.txt)"
[ -n "$top_band" ] || { echo "no operating band for N = 16" >&2; exit 1; }

if [ "$mode" = all ]; then
  # HEADER MISMATCH
  # The seeds of bench dco_mismatch at the band of N = 16, from the same generator and deck, beside the header runs
  # below.
  header_mismatch_deck "$root" "$top_band" > header_mismatch.sp
  in_slot header_mismatch_run header_mismatch & header_mismatch_job=$!

  # TEMPERATURE AND SUPPLY SLOPES
  # The code of N = 16 read alone at the corner, 20 C towards the middle of the range and 5 % below the supply, each
  # from the signoff header with one line changed. The three run beside the header runs below.
  temp=$SIGNOFF_TEMP
  temp_shifted=$(awk -v t="$temp" 'BEGIN { print (t > 42.5) ? t - 20 : t + 20 }')
  vdd_low=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", 0.95 * v }')
  sed "s/^\.temp .*/.temp $temp_shifted/" "$SIGNOFF_HEADER" > header_temp.spice
  sed "s/^\.param vdd=.*/.param vdd=$vdd_low/" "$SIGNOFF_HEADER" > header_vdd.spice
  grep -q "^\.temp $temp_shifted\$" header_temp.spice && grep -q "^\.param vdd=$vdd_low\$" header_vdd.spice ||
    { echo "the signoff header has no .temp or .param vdd line to change" >&2; exit 1; }
  # At ff the base sweep stopped at 0.44 ns on the enable line's driver, so there the three take the 2 ps start as the
  # operating sweep does.
  start=()
  [ "$SIGNOFF_CORNER" = ff ] && start=(--start-step 2e-12)
  in_slot "$sweep" --step $step "${start[@]}" --agree 1e6 slope_base 20e-9 10e-9 "$top_band:512" > slope_base.txt & base_job=$!
  SIGNOFF_HEADER=$PWD/header_temp.spice in_slot "$sweep" --step $step "${start[@]}" --agree 1e6 slope_temp 20e-9 10e-9 "$top_band:512" > slope_temp.txt & temp_job=$!
  SIGNOFF_HEADER=$PWD/header_vdd.spice SIGNOFF_VDD=$vdd_low in_slot "$sweep" --step $step "${start[@]}" --agree 1e6 slope_vdd 20e-9 10e-9 "$top_band:512" > slope_vdd.txt & vdd_job=$!
fi

# HEADER
# The header into the dco_dac bench's ring-like load, at the band of N = 16: the fine range and one proportional cell
# from operating points, the current noise into vddr from .noise, and the settling of the proportional bank's 32 cells
# switched on at 2 ns. Every line is driven by a kit inverter from a source that holds the code b0, f0, k0, d0 until ts
# and b1, f1, k1, d1 after it, as in the dco_dac bench, with f0 and f1 turning on their whole cells.
# The decoupling of vddr is read from the DCO itself, since the time constant scales with it.
decoupling=$(awk 'tolower($1) == "cdec" && $2 == "vddr" { print $4 }' "$root/circuits/dco.sp")
[ -n "$decoupling" ] || { echo "no decoupling of vddr in circuits/dco.sp" >&2; exit 1; }
header_code_lines() {
  local name count line level0 level1 ports=""
  for name in ct fc dith pp; do
    case $name in ct) count=31 ;; fc) count=127 ;; dith) count=1 ;; pp) count=32 ;; esac
    for ((i = 0; i < count; i++)); do
      line=$name$i
      case $name in
        ct) level0="($i<b0)" level1="($i<b1)" ;;
        fc) level0="($i<floor(f0/8))" level1="($i<floor(f1/8))" ;;
        dith) line=dith level0=d0 level1=d1 ;;
        pp) level0="($i<k0)" level1="($i<k1)" ;;
      esac
      echo "Vn_$line n_$line 0 PWL(0 {vdd*(1-$level0)} {ts} {vdd*(1-$level0)} {ts+10p} {vdd*(1-$level1)})"
      echo "Xl_$line 0 vdd n_$line $line INVx1_ASAP7_75t_SL"
      echo "Cw_$line $line 0 {1f*wire*cscale}"
      ports+="$line "
    done
  done
  echo "Xdac vdd_dac vddr en ${ports}vbias dco_dac" | fold -s -w 118 | sed '2,$s/^/+ /'
}
{
  echo "* FLEBO header runs for the loop model"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  cat <<'END'
.param b0=0 f0=0 k0=0 d0=0 b1=0 f1=0 k1=0 d1=0 ts=1
Vdd vdd 0 {vdd}
Vdd_dac vdd_dac 0 {vdd}
Ven_b en_b 0 0
Xl_en 0 vdd en_b en INVx1_ASAP7_75t_SL
Cw_en en 0 {1f*wire*cscale}
Xbias vdd 0 en vbias bias
END
  header_code_lines
  cat <<END
* the dco_dac bench's ring-like load and the DCO's own decoupling
Cw_vddr vddr 0 {2f*wire*cscale}
Vmeas vddr vload 0
Nload vload vload 0 0 nmos_slvt l=20n nfin=1500
Cdec vddr 0 $decoupling
.option method=trap
Hconv inoise 0 Vmeas 1
Vnin nin 0 dc 0 ac 1
Rnin nin 0 {1k*rscale}
.option sparse
.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames
alterparam b0=$top_band
alterparam f0=0
reset
op
let i_low = i(vmeas)
alterparam f0=1016
reset
op
let i_high = i(vmeas)
alterparam f0=512
reset
op
let i_mid = i(vmeas)
alterparam k0=32
reset
op
let i_cells = i(vmeas)
alterparam k0=0
reset
noise v(inoise) Vnin dec 10 1e4 1e8
setplot previous
let s_i = onoise_spectrum
wrdata header_noise.txt s_i
setplot const
let tau = 0
alterparam b1=$top_band
alterparam f1=512
alterparam k1=32
alterparam ts=2n
reset
tran 1p 22n 0 5p
let i_load = i(vmeas)
meas tran i_start find i_load at=1.9n
meas tran i_end find i_load at=22n
let i_tau = i_start + 0.6321*(i_end - i_start)
meas tran t_tau when i_load=\$&i_tau cross=1
let tau = (t_tau - 2n)*1e12
setplot const
let lsb_a = (op2.i_high - op1.i_low)/1016
let cell_lsb = (op4.i_cells - op3.i_mid)/32/lsb_a
print lsb_a
echo "header_cell_lsb = \$&cell_lsb"
echo "header_tau_ps = \$&tau"
.endc
.end
END
} > header.sp
in_slot spice header.sp
if [ "$mode" = all ]; then
  for job in "$base_job" "$temp_job" "$vdd_job"; do wait "$job" || exit 1; done
  reading() { awk '$1 == "point" { print $6 * 1e9 }' "$1" | tail -1; }
  read -r temp_slope vdd_slope <<< "$(awk -v b="$(reading slope_base.txt)" -v t="$(reading slope_temp.txt)" \
    -v u="$(reading slope_vdd.txt)" -v t0="$temp" -v t1="$temp_shifted" -v v0="$vdd" -v v1="$vdd_low" 'BEGIN {
      if (b <= 0 || t <= 0 || u <= 0) { print "a slope run read no frequency" > "/dev/stderr"; exit 1 }
      printf "%.6e %.6e\n", (t / b - 1) / (t1 - t0), (u / b - 1) / (v1 - v0)
    }')"
  [ -n "$vdd_slope" ] || { echo "no temperature or supply slope" >&2; exit 1; }
fi
lsb_a=$(awk '$1 == "lsb_a" && $2 == "=" { print $3 }' header.log)
cell_lsb=$(figure header_cell_lsb header.log)
tau_ps=$(figure header_tau_ps header.log)
[ -n "$lsb_a" ] || { echo "no fine LSB current in header.log" >&2; exit 1; }

# Frequency per ampere into vddr over the band's whole fine range, and the current noise fitted as a + b/f from
# 100 kHz to 10 MHz, where the loop passes the DCO's noise. S_phi = (K a)/f^2 + (K b)/f^3 with K in Hz per A squared.
read -r white flicker <<< "$(awk -v low="$f0" -v high="$f1016" -v lsb="$lsb_a" 'NR > 1 && $1 >= 1e5 && $1 <= 1e7 {
    x = 1 / $1; w = 1 / ($2 * $2); n++; sw += w; sx += w * x; sxx += w * x * x; sy += w * $2; sxy += w * x * $2 }
  END {
    if (n < 10) { print "too few noise points" > "/dev/stderr"; exit 1 }
    d = sw * sxx - sx * sx; b = (sw * sxy - sx * sy) / d; a = (sy - b * sx) / sw
    if (a <= 0 || b < 0) { printf "the header noise fit failed (a %g, b %g)\n", a, b > "/dev/stderr"; exit 1 }
    k = (high - low) / (1016 * lsb)
    printf "%.6e %.6e\n", k * k * a, k * k * b
  }' header_noise.txt)"

# PARAMETER FILE
{
  echo "# block runs at $SIGNOFF_CORNER, $vdd V, $SIGNOFF_TEMP C"
  echo "ref.frequency_hz = 250e6"
  # the band table's two ends of every band and the operating sweep's middle codes
  awk '$1 == "point" { f["dco.f." $4 "." $5] = $6 * 1e9 } END { for (k in f) printf "%s = %.6e\n", k, f[k] }' \
    bands.txt operating.txt | sort -t. -k3,3n -k4,4n
  echo "dco.tau_ps = $tau_ps"
  echo "dco.cell_lsb = $cell_lsb"
  echo "dco.table_cells = 0"
  echo "dco.table_temp_c = $SIGNOFF_TEMP"
  echo "dco.table_vdd = $vdd"
  if [ "$mode" = all ]; then
    echo "dco.temp_slope_per_c = $temp_slope"
    echo "dco.vdd_slope_per_v = $vdd_slope"
  fi
  echo "dco.pn_carrier_hz = $f512"
  echo "dco.pn_white_rad2hz = $white"
  echo "dco.pn_flicker_rad2hz2 = $flicker"
  echo "# assumed, not measured by this bench"
  echo "dco.code_delay_ps = 40"
  echo "div.delay_ps = 45"
  echo "tap.delay_ps = 40"
  echo "pd.noise_ps = 0.5"
  echo "# detector"
  echo "pd.offset_ps = $flip"
  echo "pd.window_ps = $hysteresis"
  echo "pd.clk_to_q_ps = $latency"
  echo "# reset values of CROSSOVER, ZERO, SIGMA_J and ADAPT_TARGET at every corner, adaptation on"
  echo "trim.fu_hz = 4e6"
  echo "trim.fz_hz = 1.2e6"
  echo "trim.sigma_ps = 4"
  echo "logic.adapt = 1"
  echo "logic.adapt_target = 3460"
  echo "loop.cold = 1"
  echo "noise.seed = 1"
  echo "bw.settle_cycles = 40000"
  echo "jitter.settle_cycles = 40000"
  echo "spur.settle_cycles = 40000"
} > params.txt

run_model() { "$root/benches/core.sh" "$model" "$@" --params params.txt 2>> model.err || { echo "the loop model failed: $*" >&2; cat model.err >&2; exit 1; }; }

# LOCK TIME
# Cold starts over N = 10 to 16 and 16 start phases with noise seeds 1 to 6. Seed 1 is the parameter file's own, so
# the run of every figure below holds it. A case that never locks counts as the run's whole length, so the figure
# cannot pass on the cases that did lock.
lock_seeds=(1 2 3 4 5 6)
[ "$mode" = all ] && lock_seeds=(2 3 4 5 6)
lock_jobs=()
for seed in "${lock_seeds[@]}"; do
  in_slot run_model settle "noise.seed=$seed" > "settle_seed$seed.txt" & lock_jobs+=($!)
done
lock_figures() {
  awk -v cycles="$(awk '$1 == "settle.max_cycles" { print $3 }' params.txt)" '
    $1 == "lock_cases" { cases[FILENAME] = $3 } $1 == "lock_failed" { failed[FILENAME] = $3 }
    $1 == "lock_time_us" { time[FILENAME] = $3 }
    END {
      if (cycles == "") cycles = 10000
      for (file in cases) {
        seed = file; sub(/^settle_seed/, "", seed); sub(/\.txt$/, "", seed)
        if (file == "model_all.txt") seed = 1
        t = (failed[file] > 0 || !(file in time)) ? cycles / 250 : time[file]
        printf "lock_time_us_seed%d = %.4f\n", seed, t
        if (worst == "" || t > worst) worst = t
        lost += failed[file]; n++
      }
      if (n != 6) { print "lock time read for " n + 0 " of 6 seeds" > "/dev/stderr"; exit 1 }
      printf "lock_time_us = %.4f\nlock_failed = %d\n", worst, lost
    }' "$@"
}

if [ "$mode" = lock ]; then
  for job in "${lock_jobs[@]}"; do wait "$job" || { echo "a lock run of the loop model failed" >&2; exit 1; }; done
  echo "fmin_ghz = $(awk '$1 == "point" && $4 == 0 && $5 == 0 { print $6 }' bands.txt)"
  awk '$1 == "point" { printf "band_%d_fine_%d_ghz = %s\n", $4, $5, $6 }' operating.txt
  echo "header_cell_lsb = $cell_lsb"
  echo "header_tau_ps = $tau_ps"
  echo "detector_flip_ps = $flip"
  echo "detector_latency_ps = $latency"
  lock_figures settle_seed*.txt
  times > times.txt
  awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "cpu_s = %.0f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' times.txt
  echo "wall_s = $((SECONDS - started))"
  exit 0
fi

# TEMPERATURE AND SUPPLY RAMPS
# In lock at N = 10 and 16, the temperature runs over -40 to 125 C and back and the supply over 0.735 to 0.665 V
# and back, each in 20 ms, with the slopes above taken as linear from the corner. The loop must follow by band
# handovers alone: every start locks, the lock flag never falls and no band search starts. The two ratios run side
# by side, and beside the runs below, since they take longest.
ramp_jobs=()
for ratio in 10 16; do
  for ramp in "env.temp_c=-40 env.temp_end_c=125" "env.temp_c=125 env.temp_end_c=-40" \
    "env.vdd=0.735 env.vdd_end=0.665" "env.vdd=0.665 env.vdd_end=0.735"; do
    # shellcheck disable=SC2086
    in_slot run_model ramp --ratio "$ratio" $ramp env.ramp_us=20000 | sed "s/^/$ratio ${ramp// /,} /"
  done > "ramp_$ratio.txt" &
  ramp_jobs+=($!)
done

# DETECTOR OFFSET
for job in "${seed_jobs[@]}"; do wait "$job" || { echo "a detector mismatch seed failed" >&2; exit 1; }; done
for seed in "${bbpd_seeds[@]}"; do
  read -r seed_flip seed_hysteresis <<< "$(bbpd_mismatch_flip "$seed" "seed$seed.log")"
  [ -n "$seed_hysteresis" ] || exit 1
  echo "$seed $seed_flip $seed_hysteresis"
done > detector_seeds.txt
read -r offset_seed offset_flip offset_window <<< "$(awk '{ a = ($2 < 0) ? -$2 : $2
    if (NR == 1 || a > worst) { worst = a; seed = $1; flip = $2; window = ($3 < 0) ? -$3 : $3 } }
  END { if (NR != 10) exit 1; print seed, flip, window }' detector_seeds.txt)"
[ -n "$offset_window" ] || { echo "the detector mismatch run gave no worst seed" >&2; exit 1; }

# FINE STEPS
# Cell steps and carries over the seeds, in each seed's own mean LSB, read from the log as bench dco_mismatch reads
# it. A carry is the step of one LSB at a cell boundary, from 8k + 7 (cell k through its dither path for seven eighths
# of the time) to 8k + 8 (cell k on its line). Each is one cell's current times a ratio common to every cell, so the
# seeds of the largest and the smallest cell also hold the largest and the smallest carry of nearly the same size.
# These two seeds go to the loop model whole, every cell and the ratio of the two paths, with the extreme's cell
# placed under the loop.
wait "$header_mismatch_job" || exit 1
header_weights header_mismatch.log > header_weights.txt
header_fine_steps header_mismatch.log > fine_steps.txt
read -r _ step_max step_max_code step_max_seed step_min step_min_code step_min_seed < <(grep '^step ' fine_steps.txt)
read -r _ carry_max carry_max_code carry_max_seed carry_min carry_min_code carry_min_seed < <(grep '^carry ' fine_steps.txt)
read -r _ path_ratio < <(grep '^path ' fine_steps.txt)
[ -n "$step_min_seed" ] && [ -n "$carry_min_seed" ] && [ -n "$path_ratio" ] ||
  { echo "the header mismatch run gave no fine steps" >&2; exit 1; }

# Overrides of one seed: its 127 cells and the 128th, which the deck reads through its dither path, in the seed's own
# mean LSB, the ratio of the two paths, and the cell that CODE turns on
seed_cells() {
  awk -v seed="$1" -v cell=$(($2 / 8 - 1)) -v ratio="$path_ratio" '
    $1 == seed && $2 == "cell" { c[$3 + 0] = $4; n++ }
    $1 == seed && $2 == "dith" { d = $4 }
    END {
      if (n != 127 || d == "") { print "seed " seed " lacks fine cells" > "/dev/stderr"; exit 1 }
      range = 7 / 8 * d
      for (k = 0; k < 127; k++) range += c[k]
      for (k = 0; k < 127; k++) printf "dco.fine_cell_lsb.%d=%.5f\n", k, 1023 * c[k] / range
      printf "dco.fine_cell_lsb.127=%.5f\n", 1023 * d / ratio / range
      printf "dco.dith_path_ratio=%s\ndco.step_cell=%d\n", ratio, cell
    }' header_weights.txt
}
mapfile -t step_max_cells < <(seed_cells "$step_max_seed" "$step_max_code")
mapfile -t step_min_cells < <(seed_cells "$step_min_seed" "$step_min_code")
for count in ${#step_max_cells[@]} ${#step_min_cells[@]}; do
  [ "$count" -eq 130 ] || { echo "a mismatch seed gave $count of 130 fine cell overrides" >&2; exit 1; }
done

# LOOP MODEL
# Lock time over N = 10 to 16, bandwidth and margin at N = 10, 13 and 16, jitter and the step response, all from
# cold starts at the same register values. Bandwidth and margin are measured again with the seeds of the largest and
# the smallest cell, each with that cell placed where the DAC dithers once the loop has locked. The spur is read at
# the measured flip point and at the flip point of the worst seed. The runs go side by side.
in_slot run_model all > model_all.txt & all_job=$!
in_slot run_model bandwidth "${step_max_cells[@]}" > model_step_max.txt & step_max_job=$!
in_slot run_model bandwidth "${step_min_cells[@]}" > model_step_min.txt & step_min_job=$!
in_slot run_model spur > spur_nominal.txt & spur_nominal_job=$!
in_slot run_model spur "pd.offset_ps=$offset_flip" "pd.window_ps=$offset_window" > spur_seed.txt & spur_seed_job=$!

for job in "$all_job" "$step_max_job" "$step_min_job" "$spur_nominal_job" "$spur_seed_job"; do
  wait "$job" || { echo "a run of the loop model failed" >&2; exit 1; }
done
for job in "${ramp_jobs[@]}"; do wait "$job" || { echo "a ramp run of the loop model failed" >&2; exit 1; }; done
for job in "${lock_jobs[@]}"; do wait "$job" || { echo "a lock run of the loop model failed" >&2; exit 1; }; done
cat ramp_10.txt ramp_16.txt > ramp.txt
awk 'NF == 5 && $4 == "=" { v[$3] = $5; n[$3]++
    if ($3 == "ramp_lock_drops" || $3 == "ramp_searches" || $3 == "ramp_no_lock") relocks += $5
    if ($3 == "ramp_handovers" && (h == "" || $5 < h)) h = $5
    if ($3 == "ramp_window_cycles" && $5 > w) w = $5
    if ($3 == "ramp_max_error_ps" && $5 > e) e = $5 }
  END {
    if (n["ramp_lock_drops"] != 8 || n["ramp_searches"] != 8 || n["ramp_handovers"] != 8 || n["ramp_window_cycles"] != 8 ||
        n["ramp_no_lock"] != 8) {
      print "the ramp runs gave " n["ramp_lock_drops"] + 0 " of 8 results" > "/dev/stderr"; exit 1 }
    printf "ramp_relocks = %d\nramp_handovers_min = %d\nramp_window_cycles = %.4f\nramp_max_error_ps = %.3f\n", relocks, h, w, e
  }' ramp.txt > ramp_figures.txt

# REFERENCE SPUR
# The worse of the two flip points.
awk '$1 == "spur_dbc" { level[FILENAME] = $3; n++ } $1 == "spur_floor_dbc" { floor[FILENAME] = $3 }
  END {
    if (n != 2) { print "the spur was read at " n + 0 " of 2 flip points" > "/dev/stderr"; exit 1 }
    worst = (level["spur_seed.txt"] > level["spur_nominal.txt"]) ? "spur_seed.txt" : "spur_nominal.txt"
    printf "spur_dbc = %s\nspur_floor_dbc = %s\n", level[worst], floor[worst]
    printf "spur_nominal_dbc = %s\nspur_seed_dbc = %s\n", level["spur_nominal.txt"], level["spur_seed.txt"]
  }' spur_nominal.txt spur_seed.txt > spur.txt

# FIGURES OF THE MODEL
# The runs with a mismatch seed keep their crossover and margin under the rows' names, so the rows hold them beside
# those of the nominal table, and drop their tones.
{
  grep -Ev '^(spur_|lock_time_us |lock_failed )' model_all.txt
  lock_figures model_all.txt settle_seed*.txt
  for extreme in step_max step_min; do
    grep -E '^(ugb_mhz|pm_deg|bw_ratio|bw_kp|bw_ki|bw_equal_share|bw_step_code|bw_on_step) ' "model_$extreme.txt" |
      sed -E "s/^(bw_[a-z_]+) /\1_$extreme /"
  done
  cat spur.txt ramp_figures.txt
} > model.txt

# FIGURES
echo "operating_band = $top_band"
echo "temp_slope_per_c = $temp_slope"
echo "vdd_slope_per_v = $vdd_slope"
echo "operating_ghz = $(awk -v f="$f512" 'BEGIN { printf "%.5f", f * 1e-9 }')"
echo "header_cell_lsb = $cell_lsb"
echo "header_tau_ps = $tau_ps"
echo "dco_white_rad2hz = $white"
echo "dco_flicker_rad2hz2 = $flicker"
echo "detector_flip_ps = $flip"
echo "detector_hysteresis_ps = $hysteresis"
echo "detector_latency_ps = $latency"
awk '{ printf "detector_flip_ps_seed%s = %s\n", $1, $2 }' detector_seeds.txt
echo "detector_offset_worst_seed = $offset_seed"
echo "detector_offset_worst_ps = $(awk -v f="$offset_flip" 'BEGIN { print (f < 0) ? -f : f }')"
echo "spur_flip_seed_ps = $offset_flip"
for extreme in step_max step_min carry_max carry_min; do
  echo "fine_${extreme}_lsb = ${!extreme}"
  code=${extreme}_code seed=${extreme}_seed
  echo "fine_${extreme}_code = ${!code}"
  echo "fine_${extreme}_seed = ${!seed}"
done
echo "dith_path_ratio = $path_ratio"
cat model.txt
times > times.txt
awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "cpu_s = %.0f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' times.txt
echo "wall_s = $((SECONDS - started))"
