#!/usr/bin/env bash
# Runs the whole circuit at ss_cold with the supply aggressor off, over mismatch samples, outside CI.
set -euo pipefail
cd "$(dirname "$0")/.."
cores=${CORES:-2}
seeds=${SEEDS:-"0 2 3"}
out=build/quiet_supply
mkdir -p "$out"

# SEEDS
# Seed 0 draws the samples of CI's mismatch rows. Each seed runs the nominal point and 14 samples,
# and a run that stops early leaves no accuracy figure in values.csv.
status=0
for seed in $seeds; do
  folder="$out/seed_$seed"
  signoff sim signoff/tismira.toml calibrate --corner ss_cold --samples 14 --seed "$seed" --at aggressor=0 \
    -j "$cores" --out "$folder" > "$folder.log" 2>&1 || status=1
  finished=$(grep -cE '^accuracy(_mismatch)?,[^,]*,[-+0-9.eE]+,' "$folder/spec/values.csv" 2>/dev/null || true)
  echo "seed $seed: ${finished:-0} of 15 runs finished with figures"
  [ "${finished:-0}" -eq 15 ] || status=1
done
exit $status
