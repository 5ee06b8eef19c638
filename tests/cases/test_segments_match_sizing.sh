# The hand CDL of the driver segments (and of the slice) must carry the sizes of the generated
# driver/sizing.conf: switch width, fingers and gate length, resistor w and l (l rounded to the 10 nm the rppd
# PCell needs to keep its shapes on the grid).
set -e
python3 - <<'PY'
import re, sys
conf = {}
for line in open("driver/sizing.conf"):
    w = line.split("#", 1)[0].split()
    if len(w) >= 2:
        conf[w[0]] = w[1]
def um(v):
    v = v.lower()
    return float(v[:-1]) if v.endswith("u") else float(v) * 1e6
def r10(x):  # um, to the 10 nm grid (half up)
    return int(x * 100 + 0.5 + 1e-9) / 100.0
want = {
    "gsl_segpu": ("sg13_lv_pmos", float(conf["pu_pmos_w"]), int(conf["pu_pmos_fingers"]), r10(float(conf["pu_res_l"])), float(conf["pu_pmos_l"])),
    "gsl_segpd": ("sg13_lv_nmos", float(conf["pd_nmos_w"]), int(conf["pd_nmos_fingers"]), r10(float(conf["pd_res_l"])), float(conf["pd_nmos_l"])),
}
bad = 0
for cell, (model, w, ng, l, gl) in want.items():
    for path in ("cells/%s/%s.cdl" % (cell, cell), "cells/gsl_slice/gsl_slice.cdl"):
        txt = open(path).read()
        mos = [m for m in re.findall(r"^M\S+ .* %s (w=\S+) (l=\S+) (ng=\d+)" % model, txt, re.M)
               if abs(um(m[0][2:]) - w) < 1e-6 and abs(um(m[1][2:]) - gl) < 1e-6]
        res = [x for x in re.findall(r"^R\S+ .* rppd w=(\S+) l=(\S+)", txt, re.M)
               if abs(um(x[0]) - float(conf["res_w"])) < 1e-6 and abs(um(x[1]) - l) < 1e-6]
        ok = any(int(m[2][3:]) == ng for m in mos) and res
        print("%-34s %s switch %s w=%gu l=%gu ng=%d, rppd w=%su l=%gu" % (path, "ok " if ok else "BAD", model, w, gl, ng, conf["res_w"], l))
        bad += not ok
sys.exit(1 if bad else 0)
PY
