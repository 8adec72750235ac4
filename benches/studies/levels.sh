#!/usr/bin/env bash
# HINV_1 output levels at both CI corners, driven at the level table
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
run=$root/build/studies/levels
mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
cp "$root/build/extracted/HINV_1.spice" "$run/"

for corner in "mos_tt 25 3.3 2.61" "mos_ss 125 3.0 2.31"; do
  set -- $corner
  sed -e "s/CORNER/$1/" -e "s/TEMP/$2/" -e "s/VSUPPLY/$3/g" -e "s/NHIGH/$4/g" "$root/benches/studies/levels.sp" > "$run/levels_$1.sp"
  (cd "$run" && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b "levels_$1.sp" > "levels_$1.log" 2>&1)
  if grep -qiE "error|failed" "$run/levels_$1.log"; then
    echo "levels $1: ngspice reported an error, see $run/levels_$1.log" >&2
    exit 1
  fi
  echo "== $1"
  grep -E "^(dc_|load|pout_|nout_)" "$run/levels_$1.log"
done
