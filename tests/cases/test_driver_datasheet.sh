# The driver datasheet that `make` regenerated (build/gaslice all -> docs/driver-datasheet.md) equals the
# committed one byte for byte (its inputs, the extracted netlists, are a pure function of the sources, and
# ngspice runs one thread per deck, so a rerun on the same netlists writes the same file), and its figures
# are present and consistent with each other, with the physics of the bench and with an independent simulation:
#   - every corner of driver/datasheet/datasheet.conf has a column, the trim code lies in 1..slices
#     (driver/sizing.conf), is the one shared code for both sides that this script chooses itself from the
#     array's zcode.tsv (every code tried: minimum of max(|Zpu - target| / LSBpu, |Zpd - target| / LSBpd), each
#     side's LSB its step between the two codes around the target, the lower code on a tie), the array's Z at
#     that code is the one in zcode.tsv and within 2 LSB-sized steps (2 x lsb_max_ohm of driver/sizing/sizing.in)
#     of target_ohm, and the slew groups hold ceil(code/2) / floor(code/2) enabled slices;
#   - single-ended swing > 0 and within 5 % of the ideal VDD/2 (a 50 ohm driver into 50 ohm to VDD/2):
#     a code within one LSB (<= 2 ohm) of 50 ohm moves the swing by at most about 2 %; the rest is left
#     for the switches' large-signal resistance differing from the small-signal Z the code was chosen on;
#   - differential swing = 2 x single-ended (+-1 mV of rounding);
#   - static VDDX current of a high leg = (V_high - VDD/2) / term_ohm within 2 % (all of it flows into
#     the termination);
#   - delays and rise/fall times > 0 and shorter than the lowest rate's UI;
#   - in both eye tables (front end, ideal-source reference), each row's "open" verdict agrees with the stated
#     criterion (height and width fractions from datasheet.conf, +-1 % for the table's rounding), and each
#     maximum toggle rate (summary and comparison table) is the highest rate whose row and every lower row
#     are open; the comparison table's front-end column repeats the summary;
#   - the m = code model equals the extracted array at DC within 1 mV;
#   - an independent simulation (this script's own deck, written here, not from driver/datasheet/: one leg,
#     the front end of driver/slew.conf built here from the extracted gsl_buf_4, gsl_dly_1 and gsl_slice with
#     ports by name, a short hand pattern with isolated bits and runs at the lowest rate, crossings
#     measured here in Python) at every corner, at the datasheet's code, gives settled far-end levels within
#     3 mV of the datasheet's static levels (a 1 on the data input must give the high level: the sense), and
#     delays (source 50 % to far end 50 %, line delay removed), 20-80 % rise / fall times and the front end's
#     figures (source to group 0's D pins at 50 %, group 1 after group 0, 10-90 % edges at both groups' D pins)
#     within 2 % + 1 ps of the datasheet's rise and fall figures; group 1 must switch after group 0. A factor
#     of 2 fails that everywhere, and so does a delay without the front end (it adds several hundred ps); a
#     swapped rise and fall fails where the two differ by more than twice the tolerance, which the script
#     prints for each pair ("swapped rise / fall would fail"). The deck runs with 10 ps steps and rshunt 1e9,
#     as the datasheet's.
set -e
T=${1:-build/tests/test_driver_datasheet}
mkdir -p "$T"
test -s docs/driver-datasheet.md
git ls-files --error-unmatch docs/driver-datasheet.md >/dev/null
git diff --exit-code HEAD -- docs/driver-datasheet.md
echo "docs/driver-datasheet.md: regenerated = committed"
OUT="$T" python3 - <<'PY'
import concurrent.futures as cf, math, os, re, subprocess, sys

def conf(path):
    d = {}
    for l in open(path):
        w = l.split("#")[0].split()
        if w:
            d.setdefault(w[0], []).append(w[1:])
    return d

ds, sz, si, sl = (conf("driver/datasheet/datasheet.conf"), conf("driver/sizing.conf"), conf("driver/sizing/sizing.in"),
                  conf("driver/slew.conf"))
corners = [c[0] for c in ds["corner"]]
cinfo = {c[0]: c for c in ds["corner"]}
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
def section(title):  # the text of "## title" up to the next "## "
    part = md.split("\n## " + title + "\n", 1)
    if len(part) != 2: raise SystemExit("no section '## %s'" % title)
    return part[1].split("\n## ", 1)[0]

# summary table: row name -> one cell per corner, in the header's order
lines = section("Summary").split("\n")
h0 = next(i for i, l in enumerate(lines) if l.startswith("| |"))  # the header, then the |---| line, then the rows
head = [h.strip().split(" ")[0] for h in lines[h0].strip().strip("|").split("|")[1:] if h.strip()]
check(head == corners, "summary columns %s = corners %s" % (head, corners))
rows = {}
for l in lines[h0 + 2:]:
    if not l.startswith("|"): break
    cells = [c.strip() for c in l.strip().strip("|").split("|")]
    rows[cells[0]] = dict(zip(head, cells[1:]))
def row(prefix):
    k = [r for r in rows if r.startswith(prefix)]
    if len(k) != 1: raise SystemExit("no summary row '%s'" % prefix)
    return rows[k[0]]
def pair(s): return [float(x) for x in s.split("/")]

# the shared code, chosen here from the array's impedance per code
def shared_code(tsv):
    zu, zd = {}, {}
    for l in open(tsv):
        w = l.split()
        if len(w) == 3 and not l.startswith("#") and w[0] != "code":
            zu[int(w[0])], zd[int(w[0])] = float(w[1]), float(w[2])
    ks = sorted(zu)
    assert ks == list(range(1, n + 1)), "%s: codes %s" % (tsv, ks)
    def step(z):  # the step between the two codes around the target (Z falls with the code)
        for k in ks[:-1]:
            if z[k] >= target > z[k + 1]: return z[k] - z[k + 1]
        raise SystemExit("%s: no two codes around %g ohm" % (tsv, target))
    lu, ld = step(zu), step(zd)
    err = {k: max(abs(zu[k] - target) / lu, abs(zd[k] - target) / ld) for k in ks}
    best = min(ks, key=lambda k: (err[k], k))
    return best, zu[best], zd[best]

ut = 1e3 / rates[0]  # lowest rate's UI, ps
doc = {}
for c in corners:
    code = int(row("trim code")[c])
    check(1 <= code <= n, "%s: code %d in 1..%d" % (c, code, n))
    k, zu_, zd_ = shared_code("build/runs/gsl_drv%d/zcode_%s/zcode.tsv" % (n, c))
    check(code == k, "%s: code %d = the shared code %d chosen here from zcode.tsv" % (c, code, k))
    zu, zd = pair(row("array Z at the code")[c])
    check(abs(zu - zu_) <= 0.006 and abs(zd - zd_) <= 0.006, "%s: array Z %g / %g = zcode.tsv %g / %g" % (c, zu, zd, zu_, zd_))
    check(abs(zu - target) <= 2 * lsb and abs(zd - target) <= 2 * lsb, "%s: array Z %g / %g ohm near %g" % (c, zu, zd, target))
    g = pair(row("enabled slices per slew group")[c])
    check(g == [(code + 1) // 2, code // 2], "%s: groups %s = ceil / floor of %d / 2" % (c, g, code))
    vh, vl = pair(row("static far-end levels")[c])
    se, ideal, de = float(row("swing single-ended")[c]), float(row("ideal single-ended")[c]), float(row("swing differential")[c])
    check(abs(ideal - vdd[c] / 2 * 1e3) <= 0.5, "%s: ideal swing %g mV = VDD/2" % (c, ideal))
    check(se > 0 and abs(se / ideal - 1) <= 0.05, "%s: single-ended swing %g mV within 5 %% of %g" % (c, se, ideal))
    check(abs(se - (vh - vl)) <= 1, "%s: swing = high - low" % c)
    check(abs(de - 2 * se) <= 1, "%s: differential %g = 2 x %g" % (c, de, se))
    ix = pair(row("supply current static, one leg high")[c])[0]
    want = (vh - vdd[c] / 2 * 1e3) / term
    check(abs(ix / want - 1) <= 0.02, "%s: VDDX high %g mA = (Vh - VDD/2)/%g = %.2f" % (c, ix, term, want))
    for name in ("delay, front-end input to far end", "rise / fall time"):
        a, b = pair(row(name)[c])
        check(0 < a < ut and 0 < b < ut, "%s: %s %g / %g ps in (0, %g)" % (c, name, a, b, ut))
    doc[c] = dict(code=code, vh=vh, vl=vl, delay=pair(row("delay, front-end input to far end")[c]), edge=pair(row("rise / fall time")[c]),
                  d0=pair(row("front end: source to group 0")[c]), gap=pair(row("front end: group 1's D pins after")[c]),
                  e0=pair(row("front end: edge at group 0")[c]), e1=pair(row("front end: edge at group 1")[c]))
    check(all(x > 0 for x in doc[c]["gap"]), "%s: group 1 switches after group 0 (%s ps)" % (c, doc[c]["gap"]))

# eye tables: verdicts and the maximum toggle rates
def eye_rows(title):
    eye = {}
    for l in section(title).split("\n"):
        m = re.match(r"\| (\w+) \| ([\d.]+) \| (\w+) \| ([-\d]+) \| (\d+) \| (\w+) \| ([-\d]+) \| (\d+) \| (yes|no) / (yes|no) \|", l)
        if m: eye.setdefault(m.group(1), []).append(m.groups())
    return eye
def top_rates(eye, c, label):
    got = [float(r[1]) for r in eye.get(c, [])]
    check(got == rates, "%s %s: eye rows at every tried rate" % (c, label))
    tops = []
    for kind, off in (("single-ended", 0), ("differential", 1)):
        top, allopen = 0, True
        for r in eye.get(c, []):
            h = -1 if r[3 + 3 * off] == "-" else float(r[3 + 3 * off]); w = float(r[4 + 3 * off]); verdict = r[8 + off] == "yes"
            if verdict: ok = h >= 100 * hfrac - 1 and w >= 100 * wfrac - 1
            else: ok = h <= 100 * hfrac + 1 or w <= 100 * wfrac + 1
            check(ok, "%s %s %s Gb/s %s: height %g %%, width %g %% UI -> open %s" % (c, label, r[1], kind, h, w, r[8 + off]))
            allopen = allopen and verdict
            if allopen: top = float(r[1])
        tops.append(top)
    return tops
def num(s):
    m = re.search(r"[\d.]+", s)
    return float(m.group()) if m else 0.0
fe_eye, id_eye = eye_rows("Eye per bit rate"), eye_rows("Eye per bit rate, ideal source (reference)")
cmp = {}
for l in section("The front end against the ideal source and the previous datasheet").split("\n"):
    cells = [x.strip() for x in l.strip().strip("|").split("|")]
    if len(cells) == 6 and cells[0] in corners: cmp[(cells[0], cells[1].split(" (")[0])] = cells
for c in corners:
    se_top, d_top = top_rates(fe_eye, c, "front end")
    for kind, top in (("single-ended", se_top), ("differential", d_top)):
        stated = row("maximum toggle rate, " + kind)[c]
        check(num(stated) == top, "%s: maximum toggle rate %s '%s' = %g" % (c, kind, stated, top))
    ise, idf = top_rates(id_eye, c, "ideal source")
    r = cmp.get((c, "maximum toggle rate SE / diff"))
    check(r is not None and [num(x) for x in r[3].split("/")] == [ise, idf] and [num(x) for x in r[4].split("/")] == [se_top, d_top],
          "%s: comparison table's maximum toggle rates (ideal %s, front end %s) = the eye tables' %g / %g, %g / %g"
          % (c, r and r[3], r and r[4], ise, idf, se_top, d_top))
    for fig, key in (("delay rise / fall", "delay"), ("rise / fall time", "edge")):
        r = cmp.get((c, fig))
        check(r is not None and pair(r[4]) == doc[c][key], "%s: comparison table's %s (front end) = the summary's %s" % (c, fig, doc[c][key]))
        if r is not None:
            d = [a - b for a, b in zip(pair(r[4]), pair(r[3]))]
            check(all(abs(x - y) <= 0.11 for x, y in zip(d, pair(r[5]))), "%s: %s front end - ideal = %s" % (c, fig, r[5]))

# the model against the array at DC
for l in section("The m = code model against the extracted array (DC)").split("\n"):
    m = re.match(r"\| (\w+) \| \d+ \| .* \| ([-\d.]+) / ([-\d.]+) \|", l)
    if m:
        check(abs(float(m.group(2))) <= 1 and abs(float(m.group(3))) <= 1, "%s: model = array at DC within 1 mV" % m.group(1))
check("Moonshot" in md, "moonshot line present")

# ---- the independent simulation
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
out = os.path.abspath(os.environ["OUT"])
def subckt(cell):
    # the model's slice is the array's unit cell (one slice with the array's own structure over it), which the
    # datasheet stage extracts into build/runs/datasheet/unit; the front-end cells are the checks' extractions
    path = os.path.abspath("build/runs/datasheet/unit/ext/cell.spice" if cell == "gsl_slice" else "build/runs/%s/ext/cell.spice" % cell)
    for l in open(path).read().replace("\n+", " ").splitlines():
        w = l.split()
        if w and w[0].lower() == ".subckt": return path, w[1], w[2:]
    raise SystemExit("no .subckt in " + path)
cells = {x: subckt(x) for x in ("gsl_slice", "gsl_buf_4", "gsl_dly_1")}
def inst(name, cell, conn, m=None):
    path, sub, ports = cells[cell]
    # the unit cell names its slice's pins D0 / EN0
    return "%s %s %s%s" % (name, " ".join(conn[p] if p in conn else conn[p.rstrip("0")] for p in ports), sub, "" if m is None else " m=%d" % m)
assert int(sl["slew_groups"][0][0]) == 2, "this bench builds two slew groups"
PATTERN = [0, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 1, 0, 0, 0]  # isolated bits and runs
TR = float(ds["input_tr_ps"][0][0]) * 1e-12  # 10-90 %
TD = float(ds["line_td_ps"][0][0]) * 1e-12
def spot(c):
    _, mos, res, v, temp = cinfo[c]
    v = float(v); code = doc[c]["code"]; ui = 1 / (rates[0] * 1e9); ramp = TR / 0.8
    pwl, lvl = ["0 0"], 0
    for i, b in enumerate(PATTERN):
        if b != lvl:
            pwl += ["%.6g %g" % (i * ui, lvl * v), "%.6g %g" % (i * ui + ramp, b * v)]
            lvl = b
    deck = ["* test_driver_datasheet: independent spot bench, corner " + c,
            ".lib cornerMOSlv.lib " + mos, ".lib cornerRES.lib " + res]
    deck += [".include " + cells[x][0] for x in cells]
    deck += [".temp " + temp, ".option rshunt=1e9",  # 1e9: the disabled slices' toggling D pins (see driver/datasheet/eye.cir)
             "Vs vdd 0 %g" % v, "Vh mid 0 %g" % (v / 2), "Vin din 0 PWL(%s)" % " ".join(pwl)]
    rails = {"VDD": "vdd", "VSS": "0"}
    # per group a root gsl_buf_4 on `leaves` leaf gsl_buf_4 (one instance of that multiplicity), group 1 behind gsl_dly_1
    leaves = int(sl["fanout_leaves"][0][0])
    deck += [inst("Xroot0", "gsl_buf_4", dict(rails, A="din", X="root0")),
             inst("Xleaf0", "gsl_buf_4", dict(rails, A="root0", X="grp0"), leaves),
             inst("Xdly", "gsl_dly_1", dict(rails, A="din", X="dly")),
             inst("Xroot1", "gsl_buf_4", dict(rails, A="dly", X="root1")),
             inst("Xleaf1", "gsl_buf_4", dict(rails, A="root1", X="grp1"), leaves)]
    size, on = [(n + 1) // 2, n // 2], [(code + 1) // 2, code // 2]
    for g in (0, 1):
        base = dict(rails, VDDX="vdd", VSSX="0", PAD="pad", D="grp%d" % g)
        if on[g]: deck.append(inst("Xon%d" % g, "gsl_slice", dict(base, EN="vdd"), on[g]))
        if size[g] > on[g]: deck.append(inst("Xoff%d" % g, "gsl_slice", dict(base, EN="0"), size[g] - on[g]))
    deck += ["Cpad pad 0 %sf" % ds["pad_cap_ff"][0][0], "Tline pad 0 far 0 Z0=%s TD=%g" % (ds["line_z0_ohm"][0][0], TD),
             "Rterm far mid %g" % term, ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             # 10 ps steps, the datasheet's own: finer ones (1, 1.5, 2, 5 ps) stopped ngspice on this deck with
             # "timestep too small" at a source corner or the stop time (tt or ss, 2026-12-17)
             "tran 10p %g 0 10p" % (len(PATTERN) * ui + 0.5e-9), "wrdata spot.dat v(din) v(far) v(grp0) v(grp1)", ".endc", ".end"]
    d = os.path.join(out, "spot_" + c)
    os.makedirs(d, exist_ok=True)
    open(os.path.join(d, "spot.cir"), "w").write("\n".join(deck) + "\n")
    open(os.path.join(d, ".spiceinit"), "w").write("set num_threads=1\n" + open(os.path.join(KIT, "libs.tech/ngspice/.spiceinit")).read())
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.path.dirname(KIT))
    log = subprocess.run(["ngspice", "-b", "spot.cir"], cwd=d, env=env, capture_output=True, text=True)
    open(os.path.join(d, "ngspice.log"), "w").write(log.stdout + log.stderr)
    t, vin, vfar, vg0, vg1 = [], [], [], [], []
    for l in open(os.path.join(d, "spot.dat")).readlines()[1:]:
        w = [float(x) for x in l.split()]
        t.append(w[0]); vin.append(w[1]); vfar.append(w[2]); vg0.append(w[3]); vg1.append(w[4])
    def at(x):
        i = next(j for j in range(len(t)) if t[j] >= x)
        return vfar[i - 1] + (vfar[i] - vfar[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1])
    def cross(y, level, up, t0, t1):
        for j in range(1, len(t)):
            if t[j] < t0: continue
            if t[j] > t1: break
            a, b = y[j - 1] - level, y[j] - level
            if (up and a < 0 <= b) or (not up and a > 0 >= b): return t[j - 1] + (t[j] - t[j - 1]) * a / (a - b)
        raise SystemExit("%s: no crossing of %g V between %g and %g s" % (d, level, t0, t1))
    # settled levels: the far end just before the line delay carries the next edge, after the longest runs
    hi = at(21 * ui + TD - 5e-12)   # after 1 1 1 1 (bits 17..20)
    lo = at(9 * ui + TD - 5e-12)    # after 0 0 0 (bits 6..8)
    mid, l20, l80 = (hi + lo) / 2, lo + 0.2 * (hi - lo), lo + 0.8 * (hi - lo)
    dl, ed = {1: [], 0: []}, {1: [], 0: []}
    fe = {k: {1: [], 0: []} for k in ("d0", "gap", "e0", "e1")}  # the front end at the D pins (rail to rail)
    for i in range(1, len(PATTERN)):
        b = PATTERN[i]
        if b == PATTERN[i - 1]: continue
        up = b == 1
        tin = cross(vin, v / 2, up, i * ui, (i + 1) * ui)
        end = tin + 2 * ui  # the pattern's input edges of one sense are at least 2 UI apart
        dl[b].append(cross(vfar, mid, up, tin, end) - tin - TD)
        ed[b].append(abs(cross(vfar, l80 if up else l20, up, tin, end) - cross(vfar, l20 if up else l80, up, tin, end)))
        t0 = cross(vg0, v / 2, up, tin, end)
        fe["d0"][b].append(t0 - tin)
        fe["gap"][b].append(cross(vg1, v / 2, up, tin, end) - t0)
        for k, y in (("e0", vg0), ("e1", vg1)):
            fe[k][b].append(abs(cross(y, 0.9 * v, up, tin, end) - cross(y, 0.1 * v, up, tin, end)))
    mean = lambda x: sum(x) / len(x)
    rf = lambda x: [mean(x[1]) * 1e12, mean(x[0]) * 1e12]
    return c, hi, lo, rf(dl), rf(ed), {k: rf(x) for k, x in fe.items()}

REL, ABS = 0.02, 1.0
def near(got, want): return abs(got - want) <= REL * abs(want) + ABS
with cf.ThreadPoolExecutor(max_workers=len(corners)) as ex:
    results = list(ex.map(spot, corners))
for c, hi, lo, delay, edge, fe in results:
    D = doc[c]
    check(hi > lo, "%s: independent: a 1 on the data input gives the high level (%.1f mV > %.1f mV)" % (c, hi * 1e3, lo * 1e3))
    check(abs(hi * 1e3 - D["vh"]) <= 3 and abs(lo * 1e3 - D["vl"]) <= 3,
          "%s: independent levels %.1f / %.1f mV = datasheet %g / %g within 3 mV" % (c, hi * 1e3, lo * 1e3, D["vh"], D["vl"]))
    for what, sim, dsv in (("delay", delay, D["delay"]), ("rise / fall time", edge, D["edge"]), ("front end: source to group 0", fe["d0"], D["d0"]),
                           ("front end: group 1 after group 0", fe["gap"], D["gap"]), ("front end: group 0 edge", fe["e0"], D["e0"]),
                           ("front end: group 1 edge", fe["e1"], D["e1"])):
        for j, e in enumerate(("rise", "fall")):
            swapped = not near(sim[1 - j], dsv[j])
            check(near(sim[j], dsv[j]), "%s: %s %s: independent %.1f ps = datasheet %g ps within %g %% + %g ps (swapped rise / fall would fail: %s)"
                  % (c, what, e, sim[j], dsv[j], REL * 100, ABS, "yes" if swapped else "no"))
sys.exit(1 if bad else 0)
PY
