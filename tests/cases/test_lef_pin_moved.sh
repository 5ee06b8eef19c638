# A LEF pin moved off its shape: in a copy of lef/gaslice.lef (made here), the first RECT of pin A of
# gsl_inv_1 is shifted 1 um right. lef_gds must fail and name the pin; the unedited LEF must pass.
# caught-by: lef_gds
set -e; T=$1
build/gaslice lefcheck lef/gaslice.lef build/gds
python3 - lef/gaslice.lef $T/moved.lef <<'PY'
import sys
lines, out, macro, pin, done = open(sys.argv[1]).read().split("\n"), [], None, None, False
for l in lines:
    w = l.split()
    if w[:1] == ["MACRO"]: macro = w[1]
    if w[:1] == ["PIN"]: pin = w[1]
    if not done and macro == "gsl_inv_1" and pin == "A" and w[:1] == ["RECT"]:
        x0, y0, x1, y1 = (float(v) for v in w[1:5])
        l = l.split("RECT")[0] + "RECT %.3f %.3f %.3f %.3f ;" % (x0 + 1, y0, x1 + 1, y1)
        done = True
    out.append(l)
assert done, "no RECT of pin A in gsl_inv_1"
open(sys.argv[2], "w").write("\n".join(out))
PY
diff lef/gaslice.lef $T/moved.lef || true
rc=0; build/gaslice lefcheck $T/moved.lef build/gds > $T/out.txt || rc=$?
cat $T/out.txt; echo "exit $rc (want 1)"
[ $rc -eq 1 ] && grep -E "lef_gds +FAIL.*gsl_inv_1 pin A" $T/out.txt
