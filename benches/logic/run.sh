#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

# BENCHES
status=0
for bench in tismira_cal_tb tismira_cal_reset_tb; do
  rm -f "$out/$bench.vvp" "$out/$bench.log"
  if ! iverilog -g2012 -o "$out/$bench.vvp" "benches/logic/$bench.sv" rtl/tismira_cal.sv; then
    echo "$bench: compile failed" >&2
    status=1
    continue
  fi
  if ! vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1; then
    echo "$bench: simulation failed" >&2
    status=1
  fi
  cat "$out/$bench.log"
done

# FIGURES
# Each figure must come exactly once, as a whole number, from its own bench.
check_figure() {
  local name=$1 log=$2
  if [ "$(grep -cE "^$name = [0-9]+$" "$log" 2>/dev/null)" != 1 ]; then
    echo "$name: no single figure line in $log" >&2
    status=1
  fi
}
check_figure failures "$out/tismira_cal_tb.log"
check_figure unknowns "$out/tismira_cal_reset_tb.log"
exit $status
