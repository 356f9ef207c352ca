#!/usr/bin/env bash
# ============================================================================
# run_flow.sh   Stock OpenROAD flow on the sequencer
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
results=$work/results/ihp-sg13g2/pufrise_seq/base
reports=$work/reports/ihp-sg13g2/pufrise_seq/base
logs=$work/logs/ihp-sg13g2/pufrise_seq/base

fail() {
  echo "flow error: $*" >&2
  exit 1
}

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
# The flow's lvs target fails as installed, so the run stops at finish.
rm -rf "$work"
mkdir -p "$work"
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" FLOW_ROOT="$root" \
  WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  fail "stock flow stopped, see build/flow/flow.log"
}
test -s "$results/6_final.odb" || fail "no 6_final.odb"

# ----------------------------------------------------------------------------
# Corners and derate as read by the flow
# ----------------------------------------------------------------------------
for corner in slow fast; do
  grep -q "read_liberty -corner $corner " "$logs/6_report.log" ||
    fail "final report did not read the $corner corner"
done
grep -q "set_timing_derate -early" "$results/6_final.sdc" &&
  grep -q "set_timing_derate -late" "$results/6_final.sdc" ||
  fail "6_final.sdc holds no early and late derate"

# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------
# The last count of the detailed router, which the metrics also keep
route_log=$logs/5_2_route.log
test -s "$route_log" || fail "no detailed route log"
violations=$(sed -nE 's/^\[INFO DRT-0199\] +Number of violations = ([0-9]+)\.?$/\1/p' "$route_log" | tail -n 1)
[[ $violations =~ ^[0-9]+$ ]] || fail "no violation count in the detailed route log"
metric=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
  "$logs/5_2_route.json") || fail "no violation count in 5_2_route.json"
[[ $metric == "$violations" ]] || fail "route log ($violations) and metrics ($metric) disagree"

# ----------------------------------------------------------------------------
# Worst slack at each corner
# ----------------------------------------------------------------------------
# One timing session on the routed design and its extracted parasitics, with
# the derated SDC that the flow wrote.
libraries=$flow_home/platforms/ihp-sg13g2/lib
for file in 6_final.odb 6_final.sdc 6_final.spef; do
  test -s "$results/$file" || fail "no $file"
done
RESULTS_DIR=$results \
SLOW_LIB_FILE=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib \
FAST_LIB_FILE=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib \
  openroad -no_init -no_splash -exit flow/slack.tcl > "$work/slack.log" 2>&1 || {
  cat "$work/slack.log" >&2
  fail "timing session stopped"
}

number='^-?[0-9]+(\.[0-9]+)?$'
slacks=()
for name in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns; do
  value=$(sed -nE "s/^$name = (.*)$/\1/p" "$work/slack.log")
  [[ $value =~ $number ]] || fail "no $name in build/flow/slack.log"
  slacks+=("$value")
  echo "$name = $value"
done
worst=$(printf '%s\n' "${slacks[@]}" | sort -g | head -n 1)

echo "route_violations = $violations"
echo "worst_slack_ns = $worst"
