# The Liberty files and the Verilog library in lib/ are committed and equal what make wrote; and a
# second characterisation on the same extracted netlists gives byte-identical Liberty.
set -e; T=$1
for f in lib/gaslice_tt_1p20V_25C.lib lib/gaslice_ss_1p08V_125C.lib lib/gaslice.v; do
  git ls-files --error-unmatch "$f" > /dev/null || { echo "$f is not committed"; exit 1; }
done
for f in lib/*; do git ls-files --error-unmatch "$f" > /dev/null || { echo "$f is not committed"; exit 1; }; done
git diff --stat --exit-code -- lib/ || { echo "lib/ differs from the committed files (see git diff lib/)"; exit 1; }
build/gaslice liberty --out $T/lib
for f in lib/gaslice_*.lib; do cmp "$f" "$T/lib/$(basename $f)"; echo "$f: rerun identical"; done
# internal power is written (rise_power and fall_power tables) at every corner
for f in lib/gaslice_*.lib; do
  n=$(grep -c "internal_power ()" $f); echo "$f: $n internal_power groups"
  [ "$n" -gt 0 ] && grep -q "rise_power (" $f && grep -q "fall_power (" $f
done
