#!/usr/bin/env bash
# Every bench that a row reads, rerun with doubled wire loads and set against a finished sign-off run.
set -euo pipefail
cd "$(dirname "$0")/.."
config=${WIRES_CONFIG:-signoff/flebo.toml}
base=${WIRES_BASE:-build/signoff/flebo}
out=${WIRES_OUT:-build/wires}
doc=${WIRES_DOC:-doc/wire_loads.md}
jobs=${WIRES_JOBS:-3}
benches=${WIRES_BENCHES:-}
corners=${WIRES_CORNERS:-}
signoff=${SIGNOFF:-signoff}
[[ $jobs =~ ^[1-9][0-9]*$ ]] || { echo "WIRES_JOBS must be a positive count" >&2; exit 1; }

# BASE RUN
# The study takes hours, so a missing base stops it before the first run rather than after the last.
[ -f "$base/spec/values.csv" ] ||
  { echo "no sign-off run in $base (spec/values.csv); run make signoff or set WIRES_BASE" >&2; exit 1; }

# PLAN
# One line a run, "minutes bench corner", longest first.
plan=$(python3 benches/wires.py plan "$config" "$benches" "$corners")
[ -n "$plan" ] || { echo "no bench to run" >&2; exit 1; }
# The output folder is emptied, so it must be new or hold an earlier study.
[ ! -e "$out" ] || [ -f "$out/plan.txt" ] || { echo "$out exists and holds no earlier study; set WIRES_OUT" >&2; exit 1; }
rm -rf "$out"
mkdir -p "$out"
printf '%s\n' "$plan" > "$out/plan.txt"
echo "$(wc -l < "$out/plan.txt") runs at wire = 2, $jobs at a time, logs in $out"

# RUNS
# A missed row also makes signoff sim exit 1, so the status only records the run. The table tells a miss from a
# run that gave no value.
run() {
  local bench=$1 corner=$2 name=$1-$2 started=$SECONDS status=0
  "$signoff" sim "$config" "$bench" --corner "$corner" --at wire=2 --out "$out/$name" \
    < /dev/null > "$out/$name.log" 2>&1 || status=$?
  echo "$status $((SECONDS - started))" > "$out/$name.status"
  echo "$name done, exit $status after $((SECONDS - started)) s"
}

running=0
while read -r _ bench corner; do
  if ((running >= jobs)); then
    wait -n || true
    running=$((running - 1))
  fi
  run "$bench" "$corner" &
  running=$((running + 1))
done < "$out/plan.txt"
wait

# TABLE
commit=$(git rev-parse --short HEAD)
changes=$(git status --porcelain --untracked-files=no -- . ":(exclude)doc/wire_loads.md")
[ -z "$changes" ] || commit="$commit with uncommitted changes"
python3 benches/wires.py table "$config" "$benches" "$corners" "$base" "$out" "$doc" "$commit"
