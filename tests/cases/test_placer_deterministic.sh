# The placer's output is a pure function of (cell, template, kit rules, z3 version): it runs on z3
# resource limits, not on wall-clock timeouts. Generate a few cells twice, the second time with the
# machine made busy on purpose, and require byte-identical placements and equal GDS geometry.
# (both cells end their wire descent on the resource budget, where a time budget used to differ).
set -e; T=$1; D=$T/determinism; mkdir -p $D/a $D/b
cells="gsl_inv_4 gsl_buf_4"
for c in $cells; do build/gaslice gen $c --out $D/a/$c.gds; cp build/place/$c.json $D/a/; done
hogs=""
for i in 1 2; do ( while :; do :; done ) & hogs="$hogs $!"; done
trap 'kill $hogs 2>/dev/null' EXIT
for c in $cells; do build/gaslice gen $c --out $D/b/$c.gds; cp build/place/$c.json $D/b/; done
kill $hogs; trap - EXIT
for c in $cells; do
  cmp $D/a/$c.json $D/b/$c.json
  strmcmp $D/a/$c.gds $D/b/$c.gds
  echo "$c: identical"
done
