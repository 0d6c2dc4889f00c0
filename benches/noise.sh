#!/usr/bin/env bash
# Phase noise of the ring DCO near 4.0 GHz at the signoff corner, estimated from the impulse sensitivity of the ring
# nodes (charge kicks in a transient) and the device noise at bias points of the cycle (.noise).
set -euo pipefail
# The loop bench sets the CI's longest path, so this bench gives way to it when every core is busy.
renice -n 10 $$ > /dev/null
root=$PWD
measure=$root/build/bin/flebo-measure
[ -x "$measure" ] || { echo "flebo-measure is missing; run make measure" >&2; exit 1; }
# An argument names another folder to work in, so that the loop model can run this bench within its own.
work=${1:-${SIGNOFF_DIR:?run this through signoff}}
mkdir -p "$work"
cd "$work"
source "$root/benches/noise/dco.sh"
started=$SECONDS

target=4.0e9
tmax=2p                     # step limit of the kicked transients
search_tmax=5p              # the code search needs 0.25 %, and 5 ps reads 4 GHz about 0.1 % slow
charge=5e-15                # each kick, about 1 % of q_max on a ring node
ring_kicks=16               # a ring node, 6 cycles apart; 24 cost 1.5 times the CPU of the kicked runs
ring_spacing=6
supply_kicks=8              # vddr, 16 cycles apart, since its phase step takes about 2 ns to complete
supply_spacing=16
bias_points=24
vdd=$SIGNOFF_VDD

# ngspice, one thread, with its log and its last time point checked
spice() {
  local deck=$1 tstop=${2:-}
  "$root/benches/core.sh" ngspice -b "$deck" > "${deck%.sp}.log" 2>&1 || { echo "ngspice failed on $deck" >&2; tail -5 "${deck%.sp}.log" >&2; return 1; }
  if grep -Eiq '^(error|fatal)|simulation\(s\) aborted|timestep too small' "${deck%.sp}.log"; then
    echo "ngspice reported an error in $deck" >&2; grep -Ei '^(error|fatal)|aborted|too small' "${deck%.sp}.log" | head -3 >&2
    return 1
  fi
  if [ -n "$tstop" ]; then
    awk -v s="$tstop" 'END { if (!($1 >= s * (1 - 1e-6))) { print "the run stopped at " $1 " s of " s > "/dev/stderr"; exit 1 } }' "${deck%.sp}.dat"
    "$root/benches/dat_times.sh" "${deck%.sp}.dat" || return 1
  fi
}

# TRANSIENT DECK
# transient NAME BAND FINE TSTOP [KICK SOURCES]; the ring starts from alternating levels, vddr and vbias from ic_*.
# The deck keeps only the vectors that it writes: a 4 ns piece of a kicked run wrote the same file and took 19 % less
# CPU time than with every vector kept.
transient() {
  local name=$1 band=$2 fine=$3 tstop=$4 kicks=${5:-} step=${6:-$tmax}
  local vectors="v(${stage_ports[out]}) v(${stage_ports[in]}) v($stage.x) v($stage.p) v($stage.q) v(${stage_ports[vddr]}) v(vbias) i(vdco)"
  # every code line holds, so the equal header cells run merged (benches/dco/merge.py)
  local held=() line
  for line in $code_ports; do held+=("$line=$(code_level "$line" "$band" "$fine")"); done
  python3 "$root/benches/dco/merge.py" "$root/circuits/dco_dac.sp" "$root/circuits/dco.sp" "$PWD/$name.dco.sp" \
    "${held[@]}" > "$name.merge.txt" || { echo "no merged header for $name" >&2; return 1; }
  # a line that carries a merged group's gates is driven as that many lines (see code_lines)
  local word count
  line_drive=()
  while read -r word line count; do
    [ "$word" = drive ] && line_drive[$line]=$count
  done < "$name.merge.txt"
  {
    echo "* ring DCO noise bench, $name"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $PWD/$name.dco.sp"
    dco_lines "$band" "$fine"
    [ -z "$kicks" ] || cat "$kicks"
    echo ".ic v(ph0)=0 v(ph1)={vdd} v(ph2)=0 v(ph3)={vdd} v(${stage_ports[vddr]})=$ic_vddr v(vbias)=$ic_vbias"
    cat <<END
.option method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save $vectors
tran 1p $tstop 0 $step
wrdata $name.dat $vectors
rusage time
.endc
.end
END
  } > "$name.sp"
  line_drive=()
}

# mean of a column over the last 8 ns
tail_mean() { awk -v c="$2" -v t="$3" 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == c) k = i; next } $1 >= t - 8e-9 { s += $k; n++ } END { if (!n) exit 1; printf "%.5f\n", s / n }' "$1"; }

frequency() { "$measure" period --file "$1" --signal "v(${stage_ports[out]})" --threshold "$2" --from "$3" --to "$4" | awk '$1 == "freq_ghz" { printf "%.6e\n", $3 * 1e9 }'; }

# CODE SEARCH
# Bands are about 2.3 % apart near 4 GHz and a band is 544 fine LSB. The band is set at mid fine code, then the
# fine code by secant steps. A code within 0.25 % of the target is taken, which moves no noise figure.
# Each run starts from the last one's vddr and vbias, yet at ss the frequency still rose by 0.45 % within one 16 ns
# run, so a secant slope far from the expected one is taken as drift and the expected slope is used instead.
band=15 fine=512
ic_vddr=$(awk -v v="$vdd" 'BEGIN { print 0.46 * v }') ic_vbias=$(awk -v v="$vdd" 'BEGIN { print 0.34 * v }')
search_ns=20
near() { awk -v f="$1" -v t="$target" 'BEGIN { exit !((f - t)^2 < (2.5e-3 * t)^2) }'; }
last_fine="" last_freq=""
for attempt in 1 2 3 4 5 6 7; do
  transient "search$attempt" "$band" "$fine" "${search_ns}e-9" "" "$search_tmax"
  spice "search$attempt.sp" "${search_ns}e-9"
  ic_vddr=$(tail_mean "search$attempt.dat" "v(${stage_ports[vddr]})" "${search_ns}e-9")
  ic_vbias=$(tail_mean "search$attempt.dat" 'v(vbias)' "${search_ns}e-9")
  threshold=$(awk -v v="$ic_vddr" 'BEGIN { print v / 2 }')
  freq=$(frequency "search$attempt.dat" "$threshold" "$((search_ns - 8))e-9" "${search_ns}e-9")
  [ -n "$freq" ] || { echo "no oscillation in search run $attempt" >&2; exit 1; }
  echo "search $attempt: band $band, fine $fine, $freq Hz" >&2
  near "$freq" && break
  slope=$(awk -v f="$freq" 'BEGIN { printf "%.6e", f * 0.023 / 544 }')
  if [ -n "$last_fine" ] && [ "$last_fine" != "$fine" ]; then
    slope=$(awk -v a="$freq" -v b="$last_freq" -v m="$fine" -v n="$last_fine" -v e="$slope" \
      'BEGIN { k = (a - b) / (m - n); printf "%.6e", (k > e / 3 && k < 3 * e) ? k : e }')
  fi
  next=$(awk -v t="$target" -v f="$freq" -v k="$slope" -v c="$fine" 'BEGIN { printf "%d", c + (t - f) / k + ((t > f) ? 0.5 : -0.5) }')
  if [ "$next" -lt 32 ] || [ "$next" -gt 991 ]; then
    shift_bands=$(awk -v t="$target" -v f="$freq" -v c="$fine" 'BEGIN { b = log(t / f) / log(1.023) - (512 - c) / 544; printf "%d", (b > 0) ? b + 0.5 : b - 0.5 }')
    [ "$shift_bands" -ne 0 ] || shift_bands=$(( next < 32 ? -1 : 1 ))
    band=$((band + shift_bands)) fine=512 last_fine="" last_freq=""
    [ "$band" -ge 0 ] && [ "$band" -le 31 ] || { echo "no band reaches $target Hz" >&2; exit 1; }
  else
    last_fine=$fine last_freq=$freq fine=$next
  fi
done
near "$freq" || { echo "the code search ended at $freq Hz" >&2; exit 1; }

# KICK SCHEDULE
# Each kick is a 2 ps current pulse with 0.5 ps ramps. Successive kicks on a node step through the cycle. The nodes
# are kicked in three groups, each group's pair of runs side by side with the others from the same start, so the
# three pairs share the phase origin that the runs set before their first kick.
period=$(awk -v f="$freq" 'BEGIN { printf "%.6e", 1 / f }')
warmup=6e-9
groups=("out x" "p q" "vddr")
for ((g = 0; g < ${#groups[@]}; g++)); do
  awk -v T="$period" -v t0="$warmup" -v nr=$ring_kicks -v sr=$ring_spacing -v ns=$supply_kicks -v ss=$supply_spacing \
    -v nodes="${groups[g]}" -v end="kick_end_$g.txt" '
    BEGIN {
      t = t0; n = split(nodes, list, " ")
      for (i = 1; i <= n; i++) {
        if (list[i] == "vddr") for (k = 0; k < ns; k++) { printf "vddr %.6e\n", t; t += ss * T + T / ns }
        else for (k = 0; k < nr; k++) { printf "%s %.6e\n", list[i], t; t += sr * T + T / nr }
      }
      printf "%.6e\n", t > end }' > "kicks_$g.txt"
done
kick_sources() {
  local sign=$1 list=$2 node net
  for node in out x p q vddr; do
    case $node in out | vddr) net=${stage_ports[$node]} ;; *) net=$stage.$node ;; esac
    awk -v n=$node -v net="$net" -v q=$charge -v s="$sign" '
      BEGIN { i = s * q / 2e-12; printf "Ik_%s 0 %s PWL(0 0", n, net }
      $1 == n { printf " %.7e 0 %.7e %g %.7e %g %.7e 0", $2 - 1.25e-12, $2 - 0.75e-12, i, $2 + 0.75e-12, i, $2 + 1.25e-12 }
      END { print ")" }' "$list"
  done
}

# KICKED RUNS
# Each group's two runs are identical but for the sign of every kick. All six run side by side.
jobs=()
for ((g = 0; g < ${#groups[@]}; g++)); do
  tstop_g=$(cat "kick_end_$g.txt")
  kick_sources 1 "kicks_$g.txt" > "kicks_plus_$g.sp"
  kick_sources -1 "kicks_$g.txt" > "kicks_minus_$g.sp"
  transient "plus_$g" "$band" "$fine" "$tstop_g" "kicks_plus_$g.sp"
  transient "minus_$g" "$band" "$fine" "$tstop_g" "kicks_minus_$g.sp"
  spice "plus_$g.sp" "$tstop_g" & jobs+=($!)
  spice "minus_$g.sp" "$tstop_g" & jobs+=($!)
done
for job in "${jobs[@]}"; do wait "$job" || exit 1; done

nodes="out=v(${stage_ports[out]}),x=v($stage.x),p=v($stage.p),q=v($stage.q),vddr=v(${stage_ports[vddr]})"
nodes="$nodes,in=v(${stage_ports[in]})"
rm -f isf.txt
for ((g = 0; g < ${#groups[@]}; g++)); do
  "$measure" isf --plus "plus_$g.dat" --minus "minus_$g.dat" --signal "v(${stage_ports[out]})" --kicks "kicks_$g.txt" \
    --charge $charge --nodes "$nodes" --points $bias_points --isf-out "isf_$g.txt" --bias-out "bias_$g.txt" > "isf_figures_$g.txt"
  cat "isf_$g.txt" >> isf.txt
done
# the carrier and the bias points from the first group, each node's figures from its own group
cp bias_0.txt bias.txt
{
  grep '^freq_ghz ' isf_figures_0.txt
  for ((g = 0; g < ${#groups[@]}; g++)); do
    for node in ${groups[g]}; do grep -E "^[a-z]+_${node}_[a-z_]+ = " "isf_figures_$g.txt" || true; done
  done
} > isf_figures.txt
for node in out x p q vddr; do
  grep -q "^h_${node}_rms_rad_pc " isf_figures.txt || { echo "no ISF figures for node $node" >&2; exit 1; }
done
vddr=$(awk 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "vddr") k = i; next } { s += $k; n++ } END { printf "%.5f", s / n }' bias.txt)
power=$("$measure" power --file plus_0.dat --supply 'i(vdco)' --vdd "$vdd" --from 2e-9 --to "$warmup" | awk '$1 == "power_mw" { printf "%.6e", $3 * 1e-3 }')
[ -n "$power" ] || { echo "no power figure" >&2; exit 1; }

echo "noise bench: band $band fine $fine, $freq Hz, $SECONDS s so far" >&2

# RING DEVICE NOISE
# One fixture a device of the probed stage and a bias point, with every terminal held at its voltage at that point of
# the cycle. The noise current is read in the drain, or in the gate where source and drain are one node (varactors,
# load). Each fixture's source and drain nodes name the ISF nodes that its current leaves and enters.
# Ring spectra are fitted up to 100 MHz only. Above that the gate noise of the varactors rises as f^2, but stays
# below 1e-25 A^2/Hz up to 10 GHz, four orders under the switching devices. The junction geometry's parameters come
# from the stage's subcircuit line, since the fixtures stand outside it.
awk -v points=$bias_points -v sources=sources.txt -v fixtures=ring_fixtures.sp -v runs=ring_runs.sp '
  FNR == NR && FNR == 1 { for (i = 1; i <= NF; i++) column[$i] = i; next }
  FNR == NR { m = FNR - 2; phase[m] = $1; for (c in column) volt[m, c] = $column[c]; next }
  /^\.subckt/ { for (i = 3; i <= NF; i++) if ($i ~ /^fin_(area|edge)=/) printf ".param %s\n", $i > fixtures; next }
  /^\.ends/ || !/^N/ { next }
  {
    sub(/;.*/, ""); name = tolower($1); d = $2; g = $3; s = $4; b = $5
    params = $6; for (i = 7; i <= NF; i++) params = params " " $i
    measured = (d == s) ? g : d; other = (d == s) ? d : s
    split(d " " g " " s " " b, term, " ")
    for (i = 1; i <= 4; i++) if (term[i] != "vss" && !(term[i] in column)) { print "no bias for node " term[i] > "/dev/stderr"; exit 1 }
    printf "source ring_%s ring %s %s 5 1e3 1e8\n", name, (measured == "vss") ? "0" : measured, (other == "vss") ? "0" : other > sources
    for (m = 0; m < points; m++) {
      f = name "_" m
      printf "N%s", f > fixtures
      for (i = 1; i <= 4; i++) printf " f_%s_%s", f, term[i] > fixtures
      printf " %s\n", params > fixtures
      delete seen
      for (i = 1; i <= 4; i++) {
        node = term[i]; if (node in seen) continue; seen[node] = 1
        printf "V%s_%s f_%s_%s 0 %s%s\n", f, node, f, node, (node == "vss") ? 0 : volt[m, node], (node == measured) ? " ac 1" : "" > fixtures
      }
      printf "H%s o_%s 0 V%s_%s 1\n", f, f, f, measured > fixtures
      printf "noise v(o_%s) V%s_%s dec 4 1e3 1e10\nsetplot previous\nlet s_%s = onoise_spectrum\nwrdata ring.spectra s_%s\ndestroy all\n", f, f, measured, f, f > runs
      printf "point %s s_%s\n", phase[m], f > sources
    }
  }' bias.txt "$root/circuits/bsinv.sp"
[ -s ring_fixtures.sp ] || { echo "no ring device found in circuits/bsinv.sp" >&2; exit 1; }

noise_deck() {
  local name=$1 body=$2 runs=$3
  {
    echo "* ring DCO noise bench, $name"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    cat "$body"
    cat <<END
.option sparse
.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames
set appendwrite
END
    cat "$runs"
    echo "rusage time"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
}
rm -f ring.spectra header.spectra
noise_deck ring ring_fixtures.sp ring_runs.sp
spice ring.sp & ring_job=$!

# HEADER AND BIAS NOISE
# The header with vddr held at its running level, once with the bias reference and once with a noiseless vbias at
# the bias reference's own operating point, so that both decks bias the header alike. The difference is the bias
# reference's share. The runs stop at 1 GHz, because above that the bias reference only loads vbias, and at ss the
# header alone read 0.5 % above the total at 10 GHz.
header_lines "$band" "$fine" "$vddr" > header_total_body.sp
echo "Htotal o_total 0 Vring 1" >> header_total_body.sp
printf 'op\nprint v(vbias)\nnoise v(o_total) Vring dec 4 1e3 1e9\nsetplot previous\nlet h_total = onoise_spectrum\nwrdata header.spectra h_total\ndestroy all\n' > header_total_runs.sp
noise_deck header_total header_total_body.sp header_total_runs.sp
spice header_total.sp
vbias=$(awk '$1 == "v(vbias)" && $2 == "=" { print $3 }' header_total.log)
[ -n "$vbias" ] || { echo "no vbias operating point in header_total.log" >&2; exit 1; }

header_lines "$band" "$fine" "$vddr" "$vbias" > header_alone_body.sp
echo "Halone o_alone 0 Vring 1" >> header_alone_body.sp
printf 'noise v(o_alone) Vring dec 4 1e3 1e9\nsetplot previous\nlet h_alone = onoise_spectrum\nwrdata header.spectra h_alone\ndestroy all\n' > header_alone_runs.sp
noise_deck header_alone header_alone_body.sp header_alone_runs.sp
spice header_alone.sp
wait $ring_job || exit 1

cat >> sources.txt <<END
source header header vddr 0 1 1e3 3e6
spectrum h_alone
source bias bias vddr 0 1 1e3 3e6
difference h_total h_alone
END

# PHASE NOISE
# The carrier is the kicked runs' own frequency before the first kick.
carrier=$(awk '$1 == "freq_ghz" { printf "%.7e", $3 * 1e9 }' isf_figures.txt)
"$measure" phasenoise --isf isf.txt --spectra ring.spectra,header.spectra --sources sources.txt --carrier "$carrier" \
  --power "$power" > phase_noise.txt

# FIGURES
echo "band = $band"
echo "fine = $fine"
echo "power_mw = $(awk -v p="$power" 'BEGIN { printf "%.4f", p * 1e3 }')"
echo "vddr_v = $vddr"
cat isf_figures.txt phase_noise.txt
# ring and header without the bias reference, against the plan's budget for the ring
awk -v f="$carrier" -v p="$power" '$1 == "pn_ring_1mhz_dbc" { r = $3 } $1 == "pn_header_1mhz_dbc" { h = $3 }
  END { if (r == "" || h == "") exit 1
        printf "fom_ring_header_db = %.2f\n", 10 * log(10^(r / 10) + 10^(h / 10)) / log(10) + 10 * log(p / 1e-3) / log(10) - 20 * log(f / 1e6) / log(10) }' phase_noise.txt
echo "cpu_s = $(cat ./*.log | awk '/Total analysis time/ { s += $NF } END { printf "%.0f", s }')"
echo "wall_s = $((SECONDS - started))"
