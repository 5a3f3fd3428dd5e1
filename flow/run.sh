#!/bin/sh
# twisq_ctrl, or the I/Q pair's twisq_ctrl_iq, through the stock OpenROAD flow, then timed at the
# slow and fast corners
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}

fail() {
  echo "flow: $*" >&2
  exit 1
}

design=${1:-twisq_ctrl}
case $design in
  twisq_ctrl) config=$root/flow/config.mk; folder=flow ;;
  twisq_ctrl_iq) config=$root/flow/config_iq.mk; folder=flow_iq ;;
  *) fail "no flow configuration for $design" ;;
esac

if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/$folder
else
  work=$root/build/$folder
fi
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)
logs=$work/logs/sky130hd/$design/base
reports=$work/reports/sky130hd/$design/base

[ -f "$flow_home/Makefile" ] || fail "no OpenROAD flow at $flow_home"

flow() {
  make -f "$flow_home/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" "$@"
}

# RTL to GDS
flow > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; fail "the flow stopped, see $work/flow.log"; }

# Violations left after the detailed router's last iteration. The DRC report lists each one
# with a "violation type" line.
route_log=$logs/5_2_route.log
drc_report=$reports/5_route_drc.rpt
[ -s "$route_log" ] || fail "no detailed routing log"
[ -f "$drc_report" ] || fail "no detailed routing DRC report"
last=$(grep 'DRT-0199' "$route_log" | tail -n 1)
violations=$(printf '%s\n' "$last" | sed -n 's/^\[INFO DRT-0199\] *Number of violations = \([0-9][0-9]*\)\.$/\1/p')
[ -n "$violations" ] || fail "no violation count in the last DRT-0199 line of $route_log"
listed=$(grep -c "violation type" "$drc_report" || true)
[ "$listed" -eq "$violations" ] || fail "$route_log counts $violations violations, $drc_report lists $listed"

# slack at both library corners
flow run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=timing > "$work/timing.log" 2>&1 \
  || { tail -n 20 "$work/timing.log" >&2; fail "timing stopped, see $work/timing.log"; }
slacks=$(grep -E '^(setup|hold)_slack_(slow|fast)_ns = -?[0-9]+\.[0-9]+$' "$work/timing.log" || true)
for name in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns; do
  [ "$(printf '%s\n' "$slacks" | grep -c "^$name = ")" -eq 1 ] || fail "no single $name in $work/timing.log"
done

echo "route_violations = $violations"
printf '%s\n' "$slacks"
