# The driver datasheet that `make` regenerated (build/gaslice all -> docs/driver-datasheet.md) equals the
# committed one byte for byte (its inputs, the extracted netlists, are a pure function of the sources, and
# ngspice runs one thread per deck, so a rerun on the same netlists writes the same file), and its figures
# are present and consistent with each other and with the physics of the bench:
#   - every corner of driver/datasheet/datasheet.conf has a column, the trim code lies in 1..slices
#     (driver/sizing.conf) and the array's Z at that code is within 2 LSB-sized steps (2 x lsb_max_ohm of
#     driver/sizing/sizing.in) of target_ohm;
#   - single-ended swing > 0 and within 5 % of the ideal VDD/2 (a 50 ohm driver into 50 ohm to VDD/2):
#     a code within one LSB (<= 2 ohm) of 50 ohm moves the swing by at most about 2 %; the rest is left
#     for the switches' large-signal resistance differing from the small-signal Z the code was chosen on;
#   - differential swing = 2 x single-ended (+-1 mV of rounding);
#   - static VDDX current of a high leg = (V_high - VDD/2) / term_ohm within 2 % (all of it flows into
#     the termination);
#   - delays and rise/fall times > 0 and shorter than the lowest rate's UI;
#   - each eye row's "open" verdict agrees with the stated criterion (height and width fractions from
#     datasheet.conf, +-1 % for the table's rounding), and the maximum toggle rate is the highest rate
#     whose row and every lower row are open;
#   - the m = code model equals the extracted array at DC within 1 mV.
set -e
test -s docs/driver-datasheet.md
git ls-files --error-unmatch docs/driver-datasheet.md >/dev/null
git diff --exit-code HEAD -- docs/driver-datasheet.md
echo "docs/driver-datasheet.md: regenerated = committed"
python3 - <<'PY'
import re, sys

def conf(path):
    d = {}
    for l in open(path):
        w = l.split("#")[0].split()
        if w:
            d.setdefault(w[0], []).append(w[1:])
    return d

ds, sz, si = conf("driver/datasheet/datasheet.conf"), conf("driver/sizing.conf"), conf("driver/sizing/sizing.in")
corners = [c[0] for c in ds["corner"]]
vdd = {c[0]: float(c[3]) for c in ds["corner"]}
n = int(sz["slices"][0][0]); target = float(sz["target_ohm"][0][0]); term = float(si["term_ohm"][0][0])
lsb = float(si["lsb_max_ohm"][0][0])
hfrac, wfrac = float(ds["eye_height_frac"][0][0]), float(ds["eye_width_frac"][0][0])
rates = [float(r) for r in ds["rates_gbps"][0]]
md = open("docs/driver-datasheet.md").read()
bad = []
def check(ok, what):
    print(("ok   " if ok else "BAD  ") + what)
    if not ok: bad.append(what)

# summary table: row name -> one cell per corner, in the header's order
lines = md.split("## Summary", 1)[1].split("\n")
head = [h.strip().split(" ")[0] for h in lines[2].strip().strip("|").split("|")[1:] if h.strip()]
check(head == corners, "summary columns %s = corners %s" % (head, corners))
rows = {}
for l in lines[4:]:
    if not l.startswith("|"): break
    cells = [c.strip() for c in l.strip().strip("|").split("|")]
    rows[cells[0]] = dict(zip(head, cells[1:]))
def row(prefix):
    k = [r for r in rows if r.startswith(prefix)]
    if len(k) != 1: raise SystemExit("no summary row '%s'" % prefix)
    return rows[k[0]]
def pair(s): return [float(x) for x in s.split("/")]
ut = 1e12 / rates[0]  # lowest rate's UI, ps
for c in corners:
    code = int(row("trim code")[c])
    check(1 <= code <= n, "%s: code %d in 1..%d" % (c, code, n))
    zu, zd = pair(row("array Z")[c])
    check(abs(zu - target) <= 2 * lsb and abs(zd - target) <= 2 * lsb, "%s: array Z %g / %g ohm near %g" % (c, zu, zd, target))
    vh, vl = pair(row("static far-end levels")[c])
    se, ideal, de = float(row("swing single-ended")[c]), float(row("ideal single-ended")[c]), float(row("swing differential")[c])
    check(abs(ideal - vdd[c] / 2 * 1e3) <= 0.5, "%s: ideal swing %g mV = VDD/2" % (c, ideal))
    check(se > 0 and abs(se / ideal - 1) <= 0.05, "%s: single-ended swing %g mV within 5 %% of %g" % (c, se, ideal))
    check(abs(se - (vh - vl)) <= 1, "%s: swing = high - low" % c)
    check(abs(de - 2 * se) <= 1, "%s: differential %g = 2 x %g" % (c, de, se))
    ix = pair(row("supply current static, one leg high")[c])[0]
    want = (vh - vdd[c] / 2 * 1e3) / term
    check(abs(ix / want - 1) <= 0.02, "%s: VDDX high %g mA = (Vh - VDD/2)/%g = %.2f" % (c, ix, term, want))
    for name in ("delay D to far end", "rise / fall time"):
        a, b = pair(row(name)[c])
        check(0 < a < ut and 0 < b < ut, "%s: %s %g / %g ps in (0, %g)" % (c, name, a, b, ut))

# eye table: verdicts and the maximum toggle rate
eye = {}
for l in md.split("## Eye per bit rate", 1)[1].split("\n"):
    m = re.match(r"\| (\w+) \| ([\d.]+) \| (\w+) \| ([-\d]+) \| (\d+) \| (\w+) \| ([-\d]+) \| (\d+) \| (yes|no) / (yes|no) \|", l)
    if m: eye.setdefault(m.group(1), []).append(m.groups())
for c in corners:
    got = [float(r[1]) for r in eye.get(c, [])]
    check(got == rates, "%s: eye rows at every tried rate" % c)
    for kind, off in (("single-ended", 0), ("differential", 1)):
        top = 0
        allopen = True
        for r in eye.get(c, []):
            h = -1 if r[3 + 3 * off] == "-" else float(r[3 + 3 * off]); w = float(r[4 + 3 * off]); verdict = r[8 + off] == "yes"
            if verdict: ok = h >= 100 * hfrac - 1 and w >= 100 * wfrac - 1
            else: ok = h <= 100 * hfrac + 1 or w <= 100 * wfrac + 1
            check(ok, "%s %s Gb/s %s: height %g %%, width %g %% UI -> open %s" % (c, r[1], kind, h, w, r[8 + off]))
            allopen = allopen and verdict
            if allopen: top = float(r[1])
        stated = row("maximum toggle rate, " + kind)[c]
        num = re.search(r"[\d.]+", stated)
        check((float(num.group()) if num else 0) == top, "%s: maximum toggle rate %s '%s' = %g" % (c, kind, stated, top))

# the model against the array at DC
for l in md.split("## The m = code model", 1)[1].split("\n"):
    m = re.match(r"\| (\w+) \| \d+ \| .* \| ([-\d.]+) / ([-\d.]+) \|", l)
    if m:
        check(abs(float(m.group(2))) <= 1 and abs(float(m.group(3))) <= 1, "%s: model = array at DC within 1 mV" % m.group(1))
check("Moonshot" in md, "moonshot line present")
sys.exit(1 if bad else 0)
PY
