# A Liberty delay halved: in a copy of lib/gaslice_tt_1p20V_25C.lib (made here), every value of
# gsl_inv_1's cell_rise table is halved. The Liberty spot check (tests/cases/liberty_spot.py: a
# fresh ngspice run of the arc against the table) must miss on gsl_inv_1; the unedited file passes
# for that cell in test_liberty_spot_ngspice.
# caught-by: liberty_spot
set -e; T=$1
python3 - lib/gaslice_tt_1p20V_25C.lib $T/halved.lib <<'PY'
import re, sys
s = open(sys.argv[1]).read()
c = s.index("cell (gsl_inv_1)")
a = s.index("cell_rise", c)
b = s.index(");", s.index("values", a))
half = re.sub(r"\d+\.\d+(e-?\d+)?", lambda m: "%.5g" % (float(m.group(0)) / 2), s[s.index("values", a):b])
open(sys.argv[2], "w").write(s[:s.index("values", a)] + half + s[b:])
PY
diff lib/gaslice_tt_1p20V_25C.lib $T/halved.lib || true
# GSL_SKIP_CHECKS=liberty_spot leaves the check out (docs/ci.md): then nothing is caught
case ",${GSL_SKIP_CHECKS:-}," in *,liberty_spot,*) echo "liberty_spot skipped (GSL_SKIP_CHECKS)"; exit 1;; esac
rc=0; python3 tests/cases/liberty_spot.py out=$T/spot tol=0.10 libs=$T/halved.lib:mos_tt:res_typ > $T/out.txt || rc=$?
cat $T/out.txt; echo "exit $rc (want 1)"
[ $rc -eq 1 ] && grep -E "^FAIL halved.lib gsl_inv_1 .*cell_rise" $T/out.txt
