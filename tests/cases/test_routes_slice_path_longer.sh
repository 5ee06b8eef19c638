# One slice of the 8-slice array (row 1, column 1) loses its Via4 cuts (erased by script inside that slice's
# window): its output reaches the pad only through its own Metal4 and Metal3 and a neighbour's cuts are no
# longer under it. The matched-output-routes check must fail, naming routes: that tile's path differs from
# tile 0's, and its bus resistance to the PAD pin leaves the limit.
set -e; source tests/cases/lib.sh; T=$1
win=$(python3 - <<'PY'
import json
p = json.load(open("build/place/gsl_slice.json"))
W, H = p["width"], p["height"]
print("%g,%g,%g,%g" % (W, H, 2 * W, 2 * H))
PY
)
damage build/gds/gsl_drv8.gds $T/drv8_long.gds erase_in "Via4:$win"
out=$(build/gaslice check gsl_drv8 $T/drv8_long.gds --only routes) && { echo "$out"; exit 1; } || true
echo "$out"
echo "$out" | grep -E "^  routes +FAIL.*(Via4|bus resistance)"
