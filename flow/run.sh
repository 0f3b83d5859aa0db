#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
project=$PWD
out=${SIGNOFF_DIR:-$project/build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
corners=$(sed -n 's/^export CORNERS = //p' flow/config.mk)

# STOCK FLOW
export WORK_HOME=$out/orfs
export TISMIRA_FLOW_REPORT=$out/flow.rpt
rm -rf "$WORK_HOME" "$TISMIRA_FLOW_REPORT"
mkdir -p "$WORK_HOME"
start=$SECONDS
if ! (cd "$WORK_HOME" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" \
    NUM_CORES=2 finish) > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log"
  echo "flow failed, log in $out/flow.log" >&2
  exit 1
fi
echo "flow took $((SECONDS - start)) s"

# FIGURES
python3 flow/read_report.py --flow-report "$TISMIRA_FLOW_REPORT" \
  --drc-report "$WORK_HOME/reports/sky130hd/tismira_cal/base/5_route_drc.rpt" --corners $corners
