#!/usr/bin/env bash
# Runs the benches once at the crossings of the specification's ranges, outside CI.
set -euo pipefail
cd "$(dirname "$0")/.."
cores=${CORES:-4}
out=build/crossings
mkdir -p "$out"

# CONFIGURATION WITH THE PASSIVE CORNERS
# The sign-off configuration is copied with two more corners, typical devices with passives high
# and low, so that nothing in signoff/ changes.
config="$out/crossings.toml"
cat signoff/tismira.toml - > "$config" <<'CORNERS'

[[corner]]
name = "tt_passives_high"
process = "tt"
vdd = 1.8
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "tt_passives_low"
process = "tt"
vdd = 1.8
temp = 27
res = "low"
cap = "low"
CORNERS

# CROSSINGS
# Every crossing runs in both output ranges. With range_5u set here, signoff holds every row
# against the runs of both ranges, so a 5 uA row can read missed on a 20 uA run and fail the
# status. Read each range's figures against its own rows from the runs' values.csv.
benches=${BENCHES:-"stability supply compliance drift startup noise calibrate"}
ranges=${RANGES:-"0,1"}
status=0
run() {
  local name=$1
  shift
  local start=$SECONDS
  signoff sim "$config" $benches --samples 0 -j "$cores" --out "$out/$name" --at range_5u="$ranges" "$@" \
    > "$out/$name.log" 2>&1 || status=1
  echo "$name ($((SECONDS - start)) s): $(tail -n 1 "$out/$name.log")"
}
run ff_hot_low_supply --corner ff_hot --at vdd=1.62
run ss_cold_high_supply --corner ss_cold --at vdd=1.98
run tt_passives --corner tt_passives_high,tt_passives_low
exit $status
