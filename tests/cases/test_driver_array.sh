# The full driver array: driver/array.py (run by `make`) regenerates the committed cell from
# driver/sizing.conf, and `make`'s check of it ran and passed DRC, LVS, tiling, matched output routes
# measured to the PAD pin (routes), the standby leakage (leak_standby), the output impedance per code on the
# R+C extracted array at tt and ss (zcode_tt, zcode_ss: one code for both sides within zcode_lsb LSB of the
# target, driver/array.conf) and electromigration / IR drop (em_ir, driver/em.conf), read from its report.
set -e
n=$(awk '$1=="slices"{print $2}' driver/sizing.conf)
cell=gsl_drv$n
python3 driver/array.py
git diff --exit-code HEAD -- cells/ORDER "cells/$cell"
test -z "$(git status --porcelain -- cells/ORDER "cells/$cell")"
echo "$cell: regenerated = committed"
python3 - "$cell" <<'PY'
import json, sys
cell = sys.argv[1]
r = json.load(open("build/reports/%s.json" % cell))
got = {c["name"]: c for c in r["checks"]}
bad = 0
for k in ("drc", "lvs", "tiling", "routes", "zcode_tt", "zcode_ss", "leak_standby", "em_ir"):
    c = got.get(k)
    print("%-9s %s  %s %s" % (k, "PASS" if c and c["pass"] else "FAIL", c["figure"] if c else "(missing)", c["detail"] if c else ""))
    bad += not (c and c["pass"])
sys.exit(1 if bad else 0)
PY
