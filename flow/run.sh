#!/usr/bin/env bash
set -euo pipefail

: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
: "${FLOW_HOME:?FLOW_HOME is not set}"
work="$SIGNOFF_DIR/flow"
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)
cp flow/config.mk flow/cal_ctrl.sdc flow/tracks.tcl flow/fastroute.tcl flow/slack.tcl rtl/cal_ctrl.sv "$work/"
cd "$work"

# FLOW
export TMPDIR=/tmp
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$work/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" \
  > flow.log 2>&1 || { tail -n 40 flow.log; echo "flow failed; see $work/flow.log" >&2; exit 1; }

platform="$FLOW_HOME/platforms/ihp-sg13g2"
results="$work/results/ihp-sg13g2/cal_ctrl/base"
logs="$work/logs/ihp-sg13g2/cal_ctrl/base"

# ROUTING VIOLATIONS
violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\.*$/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$violations" ] || { echo "no violation count in $logs/5_2_route.log" >&2; exit 1; }
echo "drc_violations = $violations"

# SLACK
export RESULTS="$results" SDC="$work/cal_ctrl.sdc"
LIBERTY="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" SIDE=max FIGURE=setup_slack_ns \
  openroad -no_init -exit slack.tcl > slow.log 2>&1 || { cat slow.log; exit 1; }
LIBERTY="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" SIDE=min FIGURE=hold_slack_ns \
  openroad -no_init -exit slack.tcl > fast.log 2>&1 || { cat fast.log; exit 1; }
grep '^setup_slack_ns = ' slow.log
grep '^hold_slack_ns = ' fast.log
