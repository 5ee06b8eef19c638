# The full driver with the VDDX straps (Metal5 and TopMetal1) of its first column narrowed by script, just
# past and just inside the electromigration limit: em_ir must fail at 0.95x the limiting width and pass at
# 1.05x (the narrowed layout breaks TopMetal1's minimum width, which drc names; em_ir is judged alone here).
# The limiting width is computed here from the reference run's currents (build/runs/<array>/em_ir/cmd.txt: the
# column's slices' RMS and DC VDDX current), the kit's limits (driver/em.conf) and the sheet resistances of the
# kit's Magic extraction tech: the two straps share the column's current by width / sheet resistance.
set -e; source tests/cases/lib.sh; T=$1
n=$(awk '$1=="slices"{print $2}' driver/sizing.conf); cell=gsl_drv$n
read w0 x0 x1 top <<< "$(${PYTHON_EXE:-/opt/eda/bin/python3} - $cell <<'PY'
import json, re, shlex, sys
cell = sys.argv[1]
args = dict(a.split("=", 1) for a in shlex.split(open("build/runs/%s/em_ir/cmd.txt" % cell).read()) if "=" in a)
rows = int(args["rows"])
i_col = rows * max(float(p.split(":")[1]) for k in ("dc", "rms") for p in args[k].split(",") if p.startswith("VDDX:"))
lim = {}
for l in open("driver/em.conf"):
    w = l.split("#")[0].split()
    if len(w) >= 3 and w[1] in ("imax", "jmax"): lim.setdefault(w[0], {})[w[1]] = [float(v) for v in w[2:]]
rsh = {}
for l in open(args["tech"]):
    m = re.match(r"\s*resist\s+\((allm[56])\)/\S+\s+([\d.]+)", l)
    if m and m.group(1) not in rsh: rsh[m.group(1)] = float(m.group(2))
share = {"Metal5": (1 / rsh["allm5"]) / (1 / rsh["allm5"] + 1 / rsh["allm6"])}
share["TopMetal1"] = 1 - share["Metal5"]
def cap(layer, w):
    L = lim[layer]
    if "imax" in L and L["imax"][1] - 1e-9 <= w <= L["imax"][2] + 1e-9: return L["imax"][0]
    if "imax" in L and w < L["imax"][1]: return L["imax"][0] * w / L["imax"][1]
    return L["jmax"][0] * w if w > L["jmax"][1] else 0.0
def ok(w): return all(cap(l, w) >= share[l] * i_col for l in share)
lo, hi = 0.01, 5.0  # bisection on the straps' common width
for _ in range(60):
    mid = (lo + hi) / 2
    (lo, hi) = (lo, mid) if ok(mid) else (mid, hi)
p = json.load(open("build/place/gsl_slice.json"))
rules = json.load(open(args["tech"].split("/libs.tech/")[0] + "/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"))["drc_rules"]
sw = [float(l.split()[1]) for l in open("driver/array.conf") if l.startswith("supply_strap_w")][0]
# the first column's VDDX strap (klayout/gen_array.py: TM1.b from the column's left edge, supply_strap_w wide), alone in the window
print("%.4f %.3f %.3f %.3f" % (hi, rules["TM1_b"] / 2, rules["TM1_b"] + sw + rules["TM1_b"] / 2, rows * p["height"]))
PY
)"
echo "column current limit: the VDDX straps fail below $w0 um"
for f in 0.95 1.05; do
  w=$(python3 -c "print(round(round($w0 * $f / 0.005) * 0.005, 3))")
  damage build/gds/$cell.gds $T/narrow_$f.gds narrow_in "Metal5:$w:$x0,0,$x1,$top" > /dev/null
  klayout -zz -r tests/cases/damage.py -rd src=$T/narrow_$f.gds -rd dst=$T/narrow_$f.gds -rd mode=narrow_in -rd arg="TopMetal1:$w:$x0,0,$x1,$top" > /dev/null
  build/gaslice check $cell $T/narrow_$f.gds --only em_ir > $T/check_$f.txt || true
  grep -E "^  em_ir" $T/check_$f.txt | cut -c1-400
  if [ $f = 0.95 ]; then grep -qE "^  em_ir +FAIL.*VDDX strap" $T/check_$f.txt; else grep -qE "^  em_ir +PASS" $T/check_$f.txt; fi
  echo "straps at $w um ($f x the limit): as expected"
done
