# The 8-slice array with its output tree (the TopMetal2 from the PAD pin to the columns) narrowed back to a
# 0.2 um line (by script, still connected): the bus to the PAD pin is then several ohm, and the matched-
# output-routes check must fail on the bus resistance limit (bus_r_max, driver/array.conf), naming routes.
set -e; source tests/cases/lib.sh; T=$1
damage build/gds/gsl_drv8.gds $T/drv8_thin.gds thin_tree 0.2
out=$(build/gaslice check gsl_drv8 $T/drv8_thin.gds --only routes,lvs) && { echo "$out"; exit 1; } || true
echo "$out"
echo "$out" | grep -E "^  routes +FAIL.*bus resistance [0-9.]+ ohm to the slice"
echo "$out" | grep -E "^  lvs +PASS"   # the damage keeps the circuit: only the bus got longer
