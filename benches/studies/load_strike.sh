#!/usr/bin/env bash
# Strikes on a loaded HINV_1 output at both CI corners (second review, case 2)
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
run=$root/build/studies/load_strike
mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
cp "$root/build/extracted/HINV_1.spice" "$run/"

for corner in "mos_tt 25 3.3" "mos_ss 125 3.0"; do
  set -- $corner
  for deck in load_strike_nout load_strike_pout; do
    sed -e "s/CORNER/$1/" -e "s/TEMP/$2/" -e "s/VSUPPLY/$3/g" "$root/benches/studies/$deck.sp" > "$run/${deck}_$1.sp"
    (cd "$run" && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b "${deck}_$1.sp" > "${deck}_$1.log" 2>&1)
    if grep -qiE "error|failed" "$run/${deck}_$1.log"; then
      echo "$deck $1: ngspice reported an error, see $run/${deck}_$1.log" >&2
      exit 1
    fi
    echo "== $deck $1"
    grep -E "^(load|struck|next)" "$run/${deck}_$1.log"
  done
done
