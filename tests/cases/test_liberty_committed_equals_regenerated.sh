# The Liberty files and the Verilog library in lib/ are committed and equal what make wrote (make
# characterised every cell at every corner into the work tree: git diff); and a second characterisation on
# the same extracted netlists gives byte-identical cell groups, on a sample of one cell of every kind that
# has a Liberty entry (logic, tristate, clocked, tie, tap, fill, segment) at every corner.
set -e; T=$1
for f in lib/gaslice_tt_1p20V_25C.lib lib/gaslice_ss_1p08V_125C.lib lib/gaslice_ff_1p32V_m40C.lib lib/gaslice.v; do
  git ls-files --error-unmatch "$f" > /dev/null || { echo "$f is not committed"; exit 1; }
done
for f in lib/*; do git ls-files --error-unmatch "$f" > /dev/null || { echo "$f is not committed"; exit 1; }; done
git diff --stat --exit-code -- lib/ || { echo "lib/ differs from the committed files (see git diff lib/)"; exit 1; }
# the sample: the first cell of each kind in cells/ORDER, kinds read from each cell.conf
sample=$(for c in $(grep -v '^#' cells/ORDER); do echo "$(awk '$1=="kind"{print $2}' cells/$c/cell.conf) $c"; done |
         awk '$1 != "array" && !seen[$1]++ {print $2}' | paste -sd, -)
echo "sample: $sample"
[ $(echo "$sample" | tr ',' '\n' | wc -l) -ge 7 ]
build/gaslice liberty --out $T/lib --cells "$sample"
for f in lib/gaslice_*.lib; do
  python3 - "$f" "$T/lib/$(basename $f)" "$sample" <<'PY'
import sys
def groups(path):
    # each top-level "cell (name) {...}" group of the library, by brace depth
    text, out, i = open(path).read(), {}, 0
    while True:
        i = text.find("\n  cell (", i)
        if i < 0: return out
        name = text[i + 9:text.index(")", i)]
        j, depth = text.index("{", i), 0
        for k in range(j, len(text)):
            depth += {"{": 1, "}": -1}.get(text[k], 0)
            if depth == 0: break
        out[name] = text[i:k + 1]
        i = k
committed, rerun = groups(sys.argv[1]), groups(sys.argv[2])
for c in sys.argv[3].split(","):
    assert c in committed and c in rerun, "%s: no cell group for %s" % (sys.argv[1], c)
    assert committed[c] == rerun[c], "%s: %s differs on a rerun" % (sys.argv[1], c)
    print("%s: %s rerun identical (%d bytes)" % (sys.argv[1], c, len(rerun[c])))
PY
done
# internal power is written (rise_power and fall_power tables) at every corner
for f in lib/gaslice_*.lib; do
  n=$(grep -c "internal_power ()" $f); echo "$f: $n internal_power groups"
  [ "$n" -gt 0 ] && grep -q "rise_power (" $f && grep -q "fall_power (" $f
done
