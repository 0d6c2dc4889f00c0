#!/usr/bin/env bash
# Loop logic through the kit's stock OpenROAD flow; prints setup_slack_ns, hold_slack_ns and route_violations.
set -euo pipefail

root=$PWD
dir=${SIGNOFF_DIR:-$root/build/flow}
threads=${FLOW_THREADS:-2}
mkdir -p "$dir"
rm -rf "$dir"/logs "$dir"/objects "$dir"/reports "$dir"/results

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "FLOW_HOME does not hold the OpenROAD flow" >&2; exit 1; }

# Yosys's ABC can hang under a long TMPDIR.
export TMPDIR=/tmp

# FLOW
# Synthesis to the merged GDS, every output in the run folder.
TIMEFORMAT='%U %S'
status=0
{ time make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" FLEBO_ROOT="$root" \
    WORK_HOME="$dir" NUM_CORES="$threads" finish > "$dir/flow.log" 2>&1 || status=$?; } 2> "$dir/cpu_time.txt"
if [ "$status" -ne 0 ]; then
  echo "the flow stopped with status $status; see $dir/flow.log" >&2
  tail -30 "$dir/flow.log" >&2
  exit 1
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
# report_worst_slack in the final report covers both library corners. The
# asap7 libraries count time in ps.
slack() {
  local kind=$1 lines
  lines=$(sed -n '/finish report_worst_slack/,/=====/p' "$reports/6_finish.rpt" | grep -E "^worst slack $kind " || true)
  [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] || { echo "no single 'worst slack $kind' line in 6_finish.rpt" >&2; return 1; }
  printf '%s\n' "$lines" | awk -v kind="$kind" '
    $4 ~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/ { printf "%.4f\n", $4 / 1000; found = 1 }
    END { if (!found) { print "unreadable worst slack " kind > "/dev/stderr"; exit 1 } }'
}
[ -f "$reports/6_finish.rpt" ] || { echo "missing 6_finish.rpt" >&2; exit 1; }
setup=$(slack max)
hold=$(slack min)

# ROUTING
# The detailed router's last iteration states the violations left.
violations=$(grep -E 'Number of violations = [0-9]+' "$logs/5_2_route.log" | tail -1 | grep -oE '[0-9]+\.?$' | tr -d . || true)
[ -n "$violations" ] || { echo "no violation count in 5_2_route.log" >&2; exit 1; }
[ -f "$reports/5_route_drc.rpt" ] || { echo "missing 5_route_drc.rpt" >&2; exit 1; }
listed=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
[ "$listed" -eq "$violations" ] || { echo "5_route_drc.rpt lists $listed violations, the router log $violations" >&2; exit 1; }

# FIGURES
read -r user system < "$dir/cpu_time.txt" || { echo "no CPU time recorded" >&2; exit 1; }
echo "# corners: $(tr '\n' ' ' < "$reports/6_corners.rpt")"
echo "# cpu_s: $(awk -v u="$user" -v s="$system" 'BEGIN { printf "%.0f", u + s }')"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
