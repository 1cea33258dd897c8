#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/logic_flow
results=$work/results/ihp-sg13g2/nitdsm_logic/base
logs=$work/logs/ihp-sg13g2/nitdsm_logic/base
reports=$work/reports/ihp-sg13g2/nitdsm_logic/base

fail() {
  echo "Error: $*" >&2
  exit 1
}

for tool in make openroad yosys timeout; do
  command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
test -f "$flow_home/Makefile" || fail "no ORFS flow in $flow_home"

rm -rf "$work"
mkdir -p "$work"
export NUM_CORES=1 OMP_NUM_THREADS=1

orfs=(make -C "$flow_home" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

setting() {
  local value
  value=$("${orfs[@]}" "print-$1" | sed -n "s/^$1: //p")
  test -n "$value" || fail "the flow has no $1"
  printf '%s\n' "$value"
}

# stock flow
for stage in synth floorplan place cts route; do
  if ! timeout 900 "${orfs[@]}" "$stage" > "$work/$stage.log" 2>&1; then
    tail -n 20 "$work/$stage.log" >&2
    fail "flow stage $stage failed or timed out, see $work/$stage.log"
  fi
done

# router violations
report=$reports/5_route_drc.rpt
test -f "$report" || fail "the detailed router wrote no report $report"
route_violations=$(grep -c '^ *violation type:' "$report" || true)
logged=$(sed -n 's/^\[INFO DRT-0199\] *Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -n 1)
test -n "$logged" || fail "no final violation count in $logs/5_2_route.log"
test "$logged" = "$route_violations" || fail "$report lists $route_violations violations, the router's log $logged"

# each corner alone
figure() {
  local value
  value=$(sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9]*\.[0-9][0-9]*\)$/\1/p" "$2")
  test "$(printf '%s\n' "$value" | grep -c .)" = 1 || fail "no single $1 in $2"
  printf '%s\n' "$value"
}

rules=$(setting RCX_RULES)
setup=()
hold=()
for corner in slow fast; do
  liberty=$(setting "${corner^^}_LIB_FILES")
  log=$work/timing_$corner.log
  if ! TIMING_CORNER=$corner TIMING_LIBERTY=$liberty TIMING_ODB=$results/5_route.odb \
      TIMING_SDC=$root/flow/nitdsm_logic.sdc TIMING_RULES=$rules \
      TIMING_SPEF=$work/5_route_$corner.spef \
      timeout 600 openroad -exit -no_init -no_splash -threads 1 "$root/flow/logic_timing.tcl" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "timing at the $corner corner failed or timed out, see $log"
  fi
  setup+=("$(figure setup_slack_ns "$log")")
  hold+=("$(figure hold_slack_ns "$log")")
done

worst() {
  printf '%s\n' "$@" | sort -g | head -n 1
}

echo "setup_slack_ns = $(worst "${setup[@]}")"
echo "hold_slack_ns = $(worst "${hold[@]}")"
echo "route_violations = $route_violations"
