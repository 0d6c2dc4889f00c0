#!/usr/bin/env bash
# Loop logic through the kit's stock OpenROAD flow; prints setup_slack_ns, hold_slack_ns and route_violations.
set -euo pipefail

root=$PWD
dir=${SIGNOFF_DIR:-$root/build/flow}
threads=${FLOW_THREADS:-2}

# With --reports the flow is not run again, and the reports of an earlier run
# in the same folder are read.
run_flow=1
if [ "${1:-}" = "--reports" ]; then
  run_flow=0
fi

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "FLOW_HOME does not hold the OpenROAD flow" >&2; exit 1; }

# Yosys's ABC can hang under a long TMPDIR.
export TMPDIR=/tmp

# FLOW
# Synthesis to the merged GDS, every output in the run folder.
if [ "$run_flow" -eq 1 ]; then
  mkdir -p "$dir"
  rm -rf "$dir"/logs "$dir"/objects "$dir"/reports "$dir"/results
  TIMEFORMAT='%U %S'
  status=0
  { time make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" FLEBO_ROOT="$root" \
      WORK_HOME="$dir" NUM_CORES="$threads" finish > "$dir/flow.log" 2>&1 || status=$?; } 2> "$dir/cpu_time.txt"
  if [ "$status" -ne 0 ]; then
    echo "the flow stopped with status $status; see $dir/flow.log" >&2
    tail -30 "$dir/flow.log" >&2
    exit 1
  fi
fi

reports=$dir/reports/asap7/flebo_ctrl/base
logs=$dir/logs/asap7/flebo_ctrl/base
results=$dir/results/asap7/flebo_ctrl/base

# CHECKS ON THE RUN
# The derate must have reached the final constraints, and every step its log.
grep -q '^set_timing_derate .*-late.* 1.05' "$results/6_final.sdc" || { echo "6_final.sdc has lost the late derate" >&2; exit 1; }
grep -q '^set_timing_derate .*-early.* 0.95' "$results/6_final.sdc" || { echo "6_final.sdc has lost the early derate" >&2; exit 1; }
for log in 1_2_yosys 2_1_floorplan 3_3_place_gp 3_5_place_dp 4_1_cts 5_1_grt 5_2_route 6_report; do
  [ -s "$logs/$log.log" ] || { echo "missing flow log $log.log" >&2; exit 1; }
done

# SLACK
# The final report's metrics hold the worst setup and hold slack over both
# library corners, and its text repeats the setup figure. The asap7
# libraries count time in ps.
metrics=$logs/6_report.json
[ -f "$metrics" ] || { echo "missing 6_report.json" >&2; exit 1; }
[ -f "$reports/6_finish.rpt" ] || { echo "missing 6_finish.rpt" >&2; exit 1; }
metric() {
  python3 - "$metrics" "$1" <<'PYTHON'
import json, math, sys
value = json.load(open(sys.argv[1])).get(sys.argv[2])
if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
    sys.exit(f"6_report.json has no number for {sys.argv[2]}")
print(value)
PYTHON
}
setup_ps=$(metric finish__timing__setup__ws)
hold_ps=$(metric finish__timing__hold__ws)

lines=$(sed -n '/finish report_worst_slack/,/=====/p' "$reports/6_finish.rpt" | grep -E '^worst slack max ' || true)
[ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] || { echo "no single 'worst slack max' line in 6_finish.rpt" >&2; exit 1; }
printf '%s\n' "$lines" | awk -v metric="$setup_ps" '
  $4 !~ /^-?[0-9]+(\.[0-9]+)?$/ { print "unreadable worst slack in 6_finish.rpt" > "/dev/stderr"; exit 1 }
  { d = $4 - metric; if (d < 0) d = -d; if (d > 0.01) { print "6_finish.rpt and 6_report.json disagree on setup slack" > "/dev/stderr"; exit 1 } }'

setup=$(awk -v ps="$setup_ps" 'BEGIN { printf "%.4f", ps / 1000 }')
hold=$(awk -v ps="$hold_ps" 'BEGIN { printf "%.4f", ps / 1000 }')

# ROUTING
# The detailed router's last iteration states the violations left.
violations=$(grep -E 'Number of violations = [0-9]+' "$logs/5_2_route.log" | tail -1 | grep -oE '[0-9]+\.?$' | tr -d . || true)
[ -n "$violations" ] || { echo "no violation count in 5_2_route.log" >&2; exit 1; }
[ -f "$reports/5_route_drc.rpt" ] || { echo "missing 5_route_drc.rpt" >&2; exit 1; }
listed=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
[ "$listed" -eq "$violations" ] || { echo "5_route_drc.rpt lists $listed violations, the router log $violations" >&2; exit 1; }

# FIGURES
read -r user system < "$dir/cpu_time.txt" || { echo "no CPU time recorded" >&2; exit 1; }
[ -s "$reports/6_corners.rpt" ] || { echo "missing 6_corners.rpt" >&2; exit 1; }
sed 's/^/# /' "$reports/6_corners.rpt"
echo "# cpu_s: $(awk -v u="$user" -v s="$system" 'BEGIN { printf "%.0f", u + s }')"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
