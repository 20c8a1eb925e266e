#!/usr/bin/env bash
#------------------------------------------------------------------------------
# run.sh  Stock ORFS flow of notch_cal and its figures
#------------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
work=${1:-${SIGNOFF_DIR:-build}/flow}
cores=${NUM_CORES:-1}

# Run-time folder
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp

# Flow
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
        WORK_HOME="$work" NUM_CORES="$cores" finish) > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "flow failed, log in $work/flow.log"
  exit 1
fi

results=$work/results/sky130hd/notch_cal/base

# Routing and antenna violations, from the router's own metrics
python3 - "$work/logs/sky130hd/notch_cal/base/5_2_route.json" <<'PY'
import json
import sys

with open(sys.argv[1]) as file:
    metrics = json.load(file)
drc = int(metrics["detailedroute__route__drc_errors"])
antenna = int(metrics["detailedroute__antenna__violating__nets"])
print(f"routing DRC {drc}, antenna nets {antenna}")
print(f"violations = {drc + antenna}")
PY

# Slack at each corner, routed and extracted
if ! FLOW_RESULTS="$results" FLOW_SDC="$root/flow/notch_cal.sdc" \
     openroad -no_init -no_splash -exit "$root/flow/slack.tcl" \
       > "$work/slack.log" 2>&1 < /dev/null; then
  cat "$work/slack.log"
  exit 1
fi
figures=$(grep -cE '^(setup|hold)_slack_ns = -?[0-9]+\.[0-9]+$' "$work/slack.log" || true)
if [ "$figures" != 2 ]; then
  echo "slack figures missing, log in $work/slack.log"
  exit 1
fi
grep -E '^(corner|setup_slack_ns|hold_slack_ns)' "$work/slack.log"
