#!/bin/sh
# One point of the ratio study's grid, drawn and extracted. The tracked files are copied to a run
# folder, the template is set to the point's ratios, the cells are drawn, extracted and
# characterised there, and signoff's spec group runs on them. The result of each central cell's
# strike bench is kept as OUT/NAME/CORNER/CELL.json.
# Usage: ratio_extract.sh NAME BETA_P BETA_N OUT [JOBS]
set -eu
if [ $# -lt 4 ]; then
    echo "usage: $0 NAME BETA_P BETA_N OUT [JOBS]" >&2
    exit 2
fi
name=$1
beta_p=$2
beta_n=$3
out=$(realpath -m "$4")
jobs=${5:-2}
root=$(git rev-parse --show-toplevel)
point=$out/$name
tree=$point/tree

rm -rf "$point"
mkdir -p "$tree"
(cd "$root" && git ls-files -z | tar --null -T - -cf -) | tar -xf - -C "$tree"
sed -i -e "s/^BETA_P = .*/BETA_P = $beta_p/" -e "s/^BETA_N = .*/BETA_N = $beta_n/" "$tree/wolmark/template.py"
if ! grep -qx "BETA_P = $beta_p" "$tree/wolmark/template.py" || ! grep -qx "BETA_N = $beta_n" "$tree/wolmark/template.py"; then
    echo "$0: $tree/wolmark/template.py does not hold BETA_P = $beta_p and BETA_N = $beta_n" >&2
    exit 1
fi

cd "$tree"
echo "$name: building at beta_P = $beta_p, beta_N = $beta_n in $tree"
if ! make -j"$jobs" build/lib/wolmark_typ_3p30V_25C.lib build/lib/wolmark_slow_3p00V_125C.lib > "$point/make.log" 2>&1; then
    tail -20 "$point/make.log" >&2
    exit 1
fi
# the strike benches read the committed Liberty, so the built one takes its place
cp build/lib/wolmark_typ_3p30V_25C.lib build/lib/wolmark_slow_3p00V_125C.lib lib/
# the listed misses leave the verdict open; a missing result below fails the point
signoff run signoff/wolmark.toml --only spec > "$point/signoff.log" 2>&1 || true
tail -1 "$point/signoff.log"

for corner in typ_3p30V_25C slow_3p00V_125C; do
    mkdir -p "$point/$corner"
    for cell in HINV_1 HNAND2_1 HNOR2_1; do
        bench=seu_$(echo "$cell" | tr 'A-Z' 'a-z')
        found=build/signoff/wolmark/spec/$bench/$corner/$cell/result.json
        if [ ! -f "$found" ]; then
            echo "$0: $name: no $found; see $point/signoff.log" >&2
            exit 1
        fi
        cp "$found" "$point/$corner/$cell.json"
    done
done
echo "$name: strike results in $point"
