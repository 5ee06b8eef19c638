# `make` wrote build/reports/summary.md; every cell of cells/ORDER is in it and every check passed,
# every cell was solved to a proven optimum (or the summary states the gap), and the cells of the
# template (issue 2) in under 10 s; a cell over 10 s has its reason in the summary (issue 3).
set -e
S=build/reports/summary.md
test -f $S
for c in $(grep -v '^#' cells/ORDER); do
  grep -q "^| $c |" $S || { echo "missing $c"; exit 1; }
  f=build/reports/$c.json
  python3 - "$f" <<'PY'
import json, sys
r = json.load(open(sys.argv[1]))
bad = [c["name"] for c in r["checks"] if not c["pass"]]
p = r["place"]
assert not bad, f"{r['cell']}: failing {bad}"
assert p["proven_optimal"] or p["gap"], f"{r['cell']}: not proven and no gap stated"
template = r["cell"].split("_")[1] in ("inv", "buf", "tiehi", "tielo", "tap", "fill")
assert not template or p["solve_seconds"] < 10, f"{r['cell']}: solve {p['solve_seconds']} s"
if p["solve_seconds"] > 10:  # issue 3: over 10 s, the summary says why (each width query's z3 steps)
    lines = [l for l in open("build/reports/summary.md") if l.startswith("- " + r["cell"] + " (")]
    assert lines and "Most of it is" in lines[0] and "steps" in lines[0], f"{r['cell']}: {p['solve_seconds']} s and no reason in the summary"
print(r["cell"], "ok", p["sites"], "sites", p["solve_seconds"], "s")
PY
done
grep -q "Abutment .*: pass" $S
! grep -q FAIL $S
