#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

config=signoff/flebo.toml
top=build/crossings
doc=doc/crossings.md
jobs=${CROSSINGS_JOBS:-2}
base=${CROSSINGS_BASE:-1}
blocks=(bsinv ring dco_dac bias outbuf bbpd presc23 pcount div8)
commands=(divider)

# CORES
# The divider and dco benches start several ngspice runs of their own, so every run is pinned to as many cores as
# CROSSINGS_JOBS allows, which keeps the whole target within that budget.
if [ -z "${CROSSINGS_CPUS:-}" ]; then
  last=$(($(nproc) - 1))
  CROSSINGS_CPUS=$((last - jobs + 1))-$last
fi

# CASES
# name, process corner and --at settings; the base corners come first
cases=(
  "tt tt"
  "ss ss"
  "ff ff"
  "slow_cold ss temp=-40 vdd=0.665"
  "fast_hot ff temp=125 vdd=0.665"
  "ss_passives_ff ss rscale=0.8 cscale=0.8"
  "ff_passives_ss ff rscale=1.2 cscale=1.2"
)

# UNUSED PARAMETERS
# signoff refuses a parameter that a bench's deck never names, even where a cell uses it, so such a setting is left
# out and the run keeps the corner's value.
unused() {
  local deck
  deck=$(awk -v b="$1" '/^\[\[/ { name = "" } /^name *=/ { name = $3; gsub(/"/, "", name) }
    /^deck *=/ && name == b { gsub(/"/, "", $3); print $3 }' "$config")
  case $2 in temp|vdd) return 1 ;; esac
  [ -n "$deck" ] && ! grep -q "\b$2\b" "$deck"
}

# ONE RUN
# Leaves BENCH-CASE.run beside the run folder: the command, exit status, CPU and wall seconds.
run_one() {
  local bench=$1 name=$2 corner=$3 out=$top/$1-$2 status=0 start cpu setting
  shift 3
  local at=() dropped=()
  for setting in "$@"; do
    if unused "$bench" "${setting%%=*}"; then dropped+=("${setting%%=*}"); else at+=(--at "$setting"); fi
  done
  local command=("${SIGNOFF:-signoff}" sim "$config" "$bench" --corner "$corner" "${at[@]}" -j 1 --out "$out")
  rm -f "$out.run"
  start=$(date +%s)
  local TIMEFORMAT='%3U %3S'
  { time OMP_NUM_THREADS=1 taskset -c "$CROSSINGS_CPUS" "${command[@]}" > "$out.log" 2>&1; } 2> "$out.time" || status=$?
  cpu=$(awk '{ printf "%.0f", $1 + $2 }' "$out.time")
  {
    echo "command=${command[*]}"
    echo "status=$status"
    echo "dropped=${dropped[*]}"
    echo "cpu=$cpu"
    echo "wall=$(($(date +%s) - start))"
  } > "$out.run"
  echo "$bench $name: status $status, $cpu s CPU"
}

# Block decks run CROSSINGS_JOBS at a time, the command benches one after another on the same cores.
run_cases() {
  local bench entry
  for bench in "${blocks[@]}"; do
    for entry in "${cases[@]}"; do
      [ "$base" = 1 ] || case $entry in tt\ *|ss\ ss|ff\ ff) continue ;; esac
      while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n || true; done
      run_one "$bench" $entry &
    done
  done
  wait
  for bench in "${commands[@]}"; do
    for entry in "${cases[@]}"; do
      [ "$base" = 1 ] || case $entry in tt\ *|ss\ ss|ff\ ff) continue ;; esac
      run_one "$bench" $entry
    done
  done
}

# STAMP
# The commit and state of the tree that the runs used, kept for the document.
stamp() {
  local changed
  changed=$(git status --porcelain -- circuits benches signoff Makefile |
    awk '$2 != "benches/crossings.sh" { print $2 }')
  {
    echo "commit=$(git rev-parse --short HEAD)"
    echo "changed="$changed
    echo "started=$(date -u +%Y-%m-%dT%H:%MZ)"
  } > "$top/$1.stamp"
}

# FIGURES
# Every "name = number" line that a deck or a bench script prints with print or echo, in the order printed. The
# result lines of meas (a padded name, then "=" and two spaces) are left out, because the loops of some decks repeat
# them a varying number of times. A name printed again with another value gets its count (#2).
figures() {
  local logs
  logs=$(ls "$1"/spec/*/*/run.log "$1"/spec/*/*/command.log 2>/dev/null || true)
  [ -n "$logs" ] || return 0
  awk '
    /^[A-Za-z_][A-Za-z0-9_]* = [-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?([ \t]|$)/ {
      name = $1
      value = $3
      if (name in last && last[name] == value) next
      last[name] = value
      seen[name]++
      print (seen[name] > 1 ? name " #" seen[name] : name) "\t" value
    }' $logs
}

# LIMITS
# Rows of the configuration and the limits file: figure, row, min, max, corners.
limits() {
  python3 benches/wires.py rows "$config"
}

# RUN RECORDS
# A line a run (bench, case, status, CPU, error, parameters left out), signoff's verdicts and the figures.
gather() {
  local run bench name status cpu dropped message out
  for run in "$top"/*.run; do
    [ -e "$run" ] || continue
    out=${run%.run}
    name=${out##*-}
    bench=$(basename "${out%-*}")
    status=$(sed -n 's/^status=//p' "$run")
    cpu=$(sed -n 's/^cpu=//p' "$run")
    dropped=$(sed -n 's/^dropped=//p' "$run")
    # signoff also exits non-zero when a row is missed, which is a finished run.
    message=""
    if [ "$status" != 0 ]; then
      message=$(grep -v '^row ' "$out.log" | grep -Ei 'error|fail|time.?out|stopped|abort' | tail -1 |
        tr '|\t' '/ ' | cut -c1-240 || true)
      if [ -z "$message" ] && grep -q '^row .*, missed' "$out.log"; then
        status=0
      elif [ -z "$message" ]; then
        message=$(tail -1 "$out.log" | tr '|\t' '/ ' | cut -c1-240)
      fi
    fi
    printf 'run\t%s\t%s\t%s\t%s\t%s\t%s\n' "$bench" "$name" "$status" "$cpu" "$message" "$dropped"
    sed -n 's/^row \([A-Za-z0-9_]*\), \([^:]*\):.*/verdict\t'"$bench\t$name"'\t\1\t\2/p' "$out.log"
    figures "$out" | sed "s/^/figure\t$bench\t$name\t/"
  done
}

# DOCUMENT
write_doc() {
  local stamp_line commit changed order
  stamp_line=""
  for part in blocks dco; do
    [ -e "$top/$part.stamp" ] || continue
    commit=$(sed -n 's/^commit=//p' "$top/$part.stamp")
    changed=$(sed -n 's/^changed=//p' "$top/$part.stamp")
    [ -z "$changed" ] || commit="$commit with uncommitted changes to $changed"
    stamp_line="$stamp_line${stamp_line:+, }$part runs at commit $commit"
  done
  [ -n "$stamp_line" ] || stamp_line="no runs yet"
  {
    printf 'Generated by benches/crossings.sh (make crossings, make crossings-dco) from the runs in %s, %s. ' \
      "$top" "$stamp_line"
    echo "Do not edit."
    echo
    cat <<'END'
# Corner crossings

The locked corners pair each process corner with one end of the supply and temperature ranges and with passives that follow the process. The specification's ranges also allow the other pairings, so we run the shortest bench of every block once at four crossings, outside CI. Every figure below comes from a schematic run of the block's bench, `signoff sim signoff/flebo.toml BENCH --corner C --at ...`, with its run folder in build/crossings/BENCH-CASE. The locked corners are run beside them for comparison, and the run table marks any run not made.

| Case | Devices | Supply (V) | Temperature (C) | Passives (rscale, cscale) | Settings |
|---|---|---|---|---|---|
| tt | tt | 0.70 | 25 | 1.0 | locked corner |
| ss | ss | 0.665 | 125 | 1.2 | locked corner |
| ff | ff | 0.735 | -40 | 0.8 | locked corner |
| slow_cold | ss | 0.665 | -40 | 1.2 | `--corner ss --at temp=-40 --at vdd=0.665` |
| fast_hot | ff | 0.665 | 125 | 0.8 | `--corner ff --at temp=125 --at vdd=0.665` |
| ss_passives_ff | ss | 0.665 | 125 | 0.8 | `--corner ss --at rscale=0.8 --at cscale=0.8` |
| ff_passives_ss | ff | 0.735 | -40 | 1.2 | `--corner ff --at rscale=1.2 --at cscale=1.2` |

Every ngspice run has one thread. The CPU time of a run counts signoff and every ngspice process that it started, and the runs shared the machine with other simulations. A figure with a row in signoff/flebo.toml or signoff/flebo.limits.toml shows its limit, and each reading is marked pass or miss by the verdict that signoff printed for that run. A run that failed is marked error in the run table and in every cell that it left empty, and its last error line is listed under the run table. A figure that a failed run printed before it stopped is marked (run failed). signoff also exits non-zero on a missed row, and such a run counts as finished.

The dco bench has its own target (`make crossings-dco`) and runs at fast_hot and slow_cold only, the crossings that set the lowest and the highest code of the range (rows range_low and range_high). Its locked corners are those of the CI runs and are not repeated here.
END
    echo
    order=$(printf '%s ' "${cases[@]%% *}")
    { limits | sed 's/^/limit\t/'; gather; } | awk -F '\t' -v order="$order" -v benches="${blocks[*]} ${commands[*]} dco" '
      function key_of(b, f,   key) { key = b "." f; sub(/ #[0-9]+$/, "", key); return key }
      function value(v) { return (v ~ /^[-+0-9.eE]+$/) ? sprintf("%.4g", v) + 0 : v }
      # signoff prints its own verdict on every row that a run reads ("row NAME, met on the schematic: ...").
      function judge(b, f, c,   key, k, r, ok, row) {
        key = b "." f; sub(/ #[0-9]+$/, "", key)
        if (!(key in lrow)) return ""
        row = lrow[key]
        if (lcorners[key] != "") {
          k = split(lcorners[key], r, ",")
          ok = 0
          for (; k > 0; k--) if (r[k] == corner_of[c]) ok = 1
          if (!ok) return ", no row here"
        }
        if (!((b, c, row) in verdict)) return ", no verdict"
        return (verdict[b, c, row] ~ /^met/) ? ", pass" : ", miss"
      }
      BEGIN {
        ncase = split(order, cases, " ")
        nbench = split(benches, blist, " ")
        split("tt ss ff ss ff ss ff", corners, " ")
        for (i = 1; i <= ncase; i++) corner_of[cases[i]] = corners[i]
      }
      $1 == "limit" { lrow[$2] = $3; lmin[$2] = $4; lmax[$2] = $5; lcorners[$2] = $6; next }
      $1 == "run" {
        ran[$2, $3] = 1; status[$2, $3] = $4; cpu[$2, $3] = $5; message[$2, $3] = $6; dropped[$2, $3] = $7
        have[$2] = 1
        next
      }
      $1 == "verdict" { verdict[$2, $3, $4] = $5; next }
      $1 == "figure" {
        if (!(($2, $4) in known)) { known[$2, $4] = 1; names[$2, ++count[$2]] = $4 }
        got[$2, $3, $4] = $5
      }
      END {
        # run table
        print "## Runs"
        print ""
        print "Exit status and CPU seconds of every run. A run not made is marked not run."
        print ""
        line = "| Bench |"; rule = "|---|"
        for (i = 1; i <= ncase; i++) { line = line " " cases[i] " |"; rule = rule "---|" }
        print line; print rule
        failures = 0
        for (j = 1; j <= nbench; j++) {
          b = blist[j]
          if (!have[b]) continue
          line = "| " b " |"
          for (i = 1; i <= ncase; i++) {
            c = cases[i]
            if (!ran[b, c]) cell = "not run"
            else if (status[b, c] == 0) cell = "ok, " cpu[b, c] " s"
            else { cell = "error, " cpu[b, c] " s"; failures++ }
            line = line " " cell " |"
          }
          print line
        }
        print ""
        ndropped = 0
        for (j = 1; j <= nbench; j++) for (i = 1; i <= ncase; i++) {
          b = blist[j]; c = cases[i]
          if (ran[b, c] && dropped[b, c] != "") {
            if (!ndropped++) {
              printf "signoff refuses to set a parameter that the deck itself never names, even where a cell uses it, "
              print "so these runs keep the corner'"'"'s value of it:"
              print ""
            }
            printf "- %s at %s: %s\n", b, c, dropped[b, c]
          }
        }
        if (ndropped) print ""
        if (failures) {
          print "Errors, by the last error line of each failed run:"
          print ""
          for (j = 1; j <= nbench; j++) for (i = 1; i <= ncase; i++) {
            b = blist[j]; c = cases[i]
            if (ran[b, c] && status[b, c] != 0)
              printf "- %s at %s: %s\n", b, c, (message[b, c] == "" ? "no message" : message[b, c])
          }
          print ""
        }

        # misses
        nmiss = 0
        for (j = 1; j <= nbench; j++) {
          b = blist[j]
          for (n = 1; n <= count[b]; n++) for (i = 1; i <= ncase; i++) {
            c = cases[i]; f = names[b, n]
            if ((b, c, f) in got && judge(b, f, c) == ", miss")
              miss[++nmiss] = "- " b "." f " at " c ": " value(got[b, c, f]) ", " verdict[b, c, lrow[key_of(b, f)]]
          }
        }
        print "## Rows missed"
        print ""
        if (nmiss == 0) print "No reading missed the limit of its row."
        else for (k = 1; k <= nmiss; k++) print miss[k]
        print ""

        # one table a bench
        for (j = 1; j <= nbench; j++) {
          b = blist[j]
          if (!have[b]) continue
          limited = 0
          for (n = 1; n <= count[b]; n++) {
            key = b "." names[b, n]; sub(/ #[0-9]+$/, "", key)
            if (key in lrow) limited = 1
          }
          print "## " b
          print ""
          line = "| Figure |"; rule = "|---|"
          if (limited) { line = line " Row and limit |"; rule = rule "---|" }
          for (i = 1; i <= ncase; i++) if (ran[b, cases[i]]) { line = line " " cases[i] " |"; rule = rule "---|" }
          print line; print rule
          for (n = 1; n <= count[b]; n++) {
            f = names[b, n]
            line = "| " f " |"
            if (limited) {
              key = b "." f; sub(/ #[0-9]+$/, "", key)
              limit = ""
              if (key in lrow) {
                limit = lrow[key]
                if (lmin[key] != "") limit = limit ", min " lmin[key]
                if (lmax[key] != "") limit = limit ", max " lmax[key]
              }
              line = line " " limit " |"
            }
            for (i = 1; i <= ncase; i++) {
              c = cases[i]
              if (!ran[b, c]) continue
              if ((b, c, f) in got) cell = value(got[b, c, f]) judge(b, f, c)
              else cell = (status[b, c] == 0) ? "not printed" : "error"
              if (status[b, c] != 0 && (b, c, f) in got) cell = cell " (run failed)"
              line = line " " cell " |"
            }
            print line
          }
          if (count[b] == 0) {
            line = "| no figure |"
            if (limited) line = line " |"
            for (i = 1; i <= ncase; i++)
              if (ran[b, cases[i]]) line = line " " (status[b, cases[i]] == 0 ? "none printed" : "error") " |"
            print line
          }
          print ""
        }
      }'
  } > "$doc"
  echo "wrote $doc"
}

mkdir -p "$top"
case ${1:-blocks} in
  blocks)
    stamp blocks
    run_cases
    write_doc
    ;;
  dco)
    stamp dco
    shift
    names=("$@")
    [ ${#names[@]} -gt 0 ] || names=(fast_hot slow_cold)
    for name in "${names[@]}"; do
      for entry in "${cases[@]}"; do
        if [ "${entry%% *}" = "$name" ]; then run_one dco $entry; fi
      done
    done
    write_doc
    ;;
  doc)
    write_doc
    ;;
  *)
    echo "usage: $0 [blocks | dco [CASE ...] | doc]" >&2
    exit 2
    ;;
esac
