# Every new limit of the driver's bus, electromigration and IR checks, tried just inside and just outside, on
# copies of the reference runs of `make` (build/runs/gsl_drv8 and gsl_drv<n>), nudged by script:
#  - bus_r_max (driver/array.conf), checks/bus_r.py: the PAD network's resistors scaled so that the worst slice's
#    bus resistance is 0.98x and 1.02x the limit: passes, then fails on "bus resistance ... over";
#  - bus_spread_max: one slice's stack (every PAD resistor with both nodes inside its window) scaled until the
#    spread is just under and just over the limit: passes, then fails on "spread";
#  - EM (driver/em.conf), checks/em_ir.py: the per-slice currents scaled so that the worst element carries 0.98x
#    and 1.02x its kit limit: no "EM" finding, then an "EM" finding;
#  - ir_max_frac: the DC currents scaled so that the worst IR drop is 0.98x and 1.02x the limit: no "IR"
#    finding, then an "IR" finding.
set -e; T=$1
DRV=gsl_drv$(awk '$1=="slices"{print $2}' driver/sizing.conf); export DRV
R8=build/runs/gsl_drv8; RN=build/runs/$DRV
for f in $R8/ext/cell.spice $R8/ext/gsl_drv8_x.res.ext $R8/flat/gsl_drv8.gds $RN/em_ir/em_ir.txt $RN/em_ir/cmd.txt; do
  test -f $f || { echo "missing $f (run make)"; exit 1; }; done
PY=${PYTHON_EXE:-/opt/eda/bin/python3}
$PY - "$T" <<'PY'
import re, subprocess, sys, os, json
T = sys.argv[1]
PY = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
conf = {}
for f in ("driver/array.conf", "driver/em.conf"):
    for l in open(f):
        w = l.split("#")[0].split()
        if len(w) >= 2: conf[w[0]] = w[1:]
rmax, smax = float(conf["bus_r_max"][0]), float(conf["bus_spread_max"][0])
place = json.load(open("build/place/gsl_slice.json"))
W, H = place["width"], place["height"]
tap = json.load(open("build/place/gsl_tap.json"))["width"]
fails = []

def cellconf(cell):
    d = {}
    for l in open("cells/%s/cell.conf" % cell):
        w = l.split("#")[0].split()
        if len(w) >= 2: d[w[0]] = w[1:]
    return d

def bus(spice, cell, rows, cols):
    r = subprocess.run([PY, "checks/bus_r.py", "spice=" + spice, "resext=build/runs/%s/ext/%s_x.res.ext" % (cell, cell),
                        "gds=build/runs/%s/flat/%s.gds" % (cell, cell), "net=PAD", "dx=%g" % tap, "h=%g" % H, "rows=%d" % rows,
                        "cols=%d" % cols, "rmax=%g" % rmax, "smax=%g" % smax], capture_output=True, text=True).stdout
    s = [l.split() for l in r.splitlines() if l.startswith("summary")]
    return r, (float(s[0][2]), float(s[0][8])) if s else (None, None)

def scaled(src, dst, pick, k):
    out = []
    for l in open(src):
        w = l.split()
        if len(w) >= 4 and w[0][0] in "Rr" and pick(w):
            w[3] = "%.9g" % (float(w[3]) * k); l = " ".join(w) + "\n"
        out.append(l)
    open(dst, "w").write("".join(out))

fp = cellconf("gsl_drv8")["floorplan"]; rows, cols = int(fp[0]), int(fp[1])
src = "build/runs/gsl_drv8/ext/cell.spice"
out, (mx, sp) = bus(src, "gsl_drv8", rows, cols)
print("reference gsl_drv8: worst bus %.4f ohm, spread %.4f" % (mx, sp))
pad = lambda w: w[1].split(".")[0] == "PAD" and w[2].split(".")[0] == "PAD"
for f, want_bad in ((0.98, False), (1.02, True)):
    dst = "%s/bus_%g.spice" % (T, f)
    scaled(src, dst, pad, f * rmax / mx)
    o, (m2, _) = bus(dst, "gsl_drv8", rows, cols)
    got = "bus resistance" in o and "over %g ohm" % rmax in o
    print("bus_r_max x%.2f: worst %.4f ohm -> %s" % (f, m2, "caught" if got else "passes"))
    if got != want_bad: fails.append("bus_r_max x%g" % f)
# spread: slice (0, 0)'s own stack made heavier until the spread crosses smax
rn = {}
for l in open("build/runs/gsl_drv8/ext/gsl_drv8_x.res.ext"):
    w = l.split()
    if w[:1] == ["rnode"]: rn[w[1].strip('"')] = (float(w[4]) * 0.005, float(w[5]) * 0.005)
inside = lambda n: n in rn and tap <= rn[n][0] < tap + W and 0 <= rn[n][1] < H
mine = lambda w: pad(w) and inside(w[1]) and inside(w[2])
lo_k, hi_k = 1.0, 4.0
for _ in range(30):
    k = (lo_k + hi_k) / 2
    scaled(src, T + "/spread.spice", mine, k)
    _, (_, s2) = bus(T + "/spread.spice", "gsl_drv8", rows, cols)
    (lo_k, hi_k) = (k, hi_k) if s2 < smax else (lo_k, k)
for k, want_bad in ((lo_k * 0.995, False), (hi_k * 1.005, True)):
    scaled(src, T + "/spread.spice", mine, k)
    o, (_, s2) = bus(T + "/spread.spice", "gsl_drv8", rows, cols)
    got = "spread" in o and "over %g %%" % (100 * smax) in o
    print("bus_spread_max: slice (0,0) stack x%.4f, spread %.4f (limit %g) -> %s" % (k, s2, smax, "caught" if got else "passes"))
    if got != want_bad: fails.append("bus_spread_max k=%g" % k)

# EM and IR on the full driver's reference: the currents the check simulated, scaled
DRV = os.environ["DRV"]
rep = open("build/runs/%s/em_ir/em_ir.txt" % DRV).read()
em_worst = max(float(l.split()[1]) for l in rep.splitlines() if l.startswith("em_worst_"))
ir_drop = max(float(l.split()[2]) for l in rep.splitlines() if l.startswith("ir "))
import shlex
cmdl = shlex.split(open("build/runs/%s/em_ir/cmd.txt" % DRV).read())
args = dict(a.split("=", 1) for a in cmdl if "=" in a)
def em_run(fdc, frms):
    a = dict(args)
    for k, f in (("dc", fdc), ("rms", frms)):
        a[k] = ",".join("%s:%.6g" % (p.split(":")[0], float(p.split(":")[1]) * f) for p in a[k].split(","))
    return subprocess.run([PY, "checks/em_ir.py"] + ["%s=%s" % kv for kv in a.items()], capture_output=True, text=True).stdout
irlim = float(conf["ir_max_frac"][0]) * float(args["vdd"]) * 1e3
print("reference " + DRV + ": worst EM %.4f of its limit, worst IR %.3f mV (limit %.2f mV)" % (em_worst, ir_drop, irlim))
for f, want_bad in ((0.98, False), (1.02, True)):
    o = em_run(f / em_worst, f / em_worst)
    got = "bad EM" in o
    print("EM x%.2f of the limit -> %s" % (f, "caught" if got else "passes"))
    if got != want_bad: fails.append("EM x%g" % f)
    o = em_run(f * irlim / ir_drop, 0)
    got = "bad IR" in o
    print("IR x%.2f of the limit -> %s" % (f, "caught" if got else "passes"))
    if got != want_bad: fails.append("IR x%g" % f)
print("not as expected: %s" % fails if fails else "every limit holds just inside and is caught just outside")
sys.exit(1 if fails else 0)
PY
