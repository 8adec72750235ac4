#!/usr/bin/env bash
# Strikes on a loaded HINV_1 output at both CI corners (second review, case 2)
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
run=$root/build/studies/load_strike
mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
cp "$root/build/extracted/HINV_1.spice" "$run/"

# corner, temperature, supply, then VIL_P VIH_P VIL_N VIH_N of the spec run's strike benches
for corner in "mos_tt 25 3.3 1.8400 2.7660 0.5379 1.4526" "mos_ss 125 3.0 1.6918 2.5261 0.5298 1.4007"; do
  set -- $corner
  for deck in load_strike_nout load_strike_pout; do
    sed -e "s/CORNER/$1/" -e "s/TEMP/$2/" -e "s/VSUPPLY/$3/g" \
      -e "s/VIL_P/$4/" -e "s/VIH_P/$5/" -e "s/VIL_N/$6/" -e "s/VIH_N/$7/" \
      "$root/benches/studies/$deck.sp" > "$run/${deck}_$1.sp"
    (cd "$run" && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b "${deck}_$1.sp" > "${deck}_$1.log" 2>&1)
    if grep -qiE "error|failed" "$run/${deck}_$1.log"; then
      echo "$deck $1: ngspice reported an error, see $run/${deck}_$1.log" >&2
      exit 1
    fi
    echo "== $deck $1"
    grep -E "^(edge|load|struck|next)" "$run/${deck}_$1.log"
  done
done
