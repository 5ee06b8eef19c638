# Standby leakage of the driver (issue 5) and of the tiled-driver lab's 8-slice part (issue 6): `make`'s
# checks of gsl_drv<n> and gsl_drv8 ran leak_standby (every EN = 0, D = 0 and 1, PAD held at VSS, VDD/2 and
# VDD, at labs/tristate/lab.conf's hot_corner, on the extracted array) against the kit references of
# driver/array.conf (leak_ref_cells) in the count of equal drive, and passed within leakage_multiple.
# The reference must be the one the drive table of the same run measured (the (kit cell, count) whose
# output impedance is nearest the array's, mean of pull-up and pull-down; on a tie the cell listed first).
set -e
n=$(awk '$1=="slices"{print $2}' driver/sizing.conf)
refs=$(awk '$1=="leak_ref_cells"{$1=""; print}' driver/array.conf)
python3 - "$refs" "gsl_drv$n" gsl_drv8 <<'PY'
import json, re, sys
order = sys.argv[1].split()
bad = 0
for cell in sys.argv[2:]:
    r = json.load(open("build/reports/%s.json" % cell))
    c = {x["name"]: x for x in r["checks"]}.get("leak_standby")
    assert c, "%s: no leak_standby check in the report" % cell
    print(cell, "leak_standby", "PASS" if c["pass"] else "FAIL", c["figure"], c["detail"])
    tsv = re.search(r"(\S+/leak_standby\.tsv)", c["figure"]).group(1)
    ours, kit = None, {}
    for line in open(tsv):
        w = line.rstrip("\n").split("\t")
        if w[0] == cell:
            ours = float(w[3])
        m = re.match(r"(\d+) x (\S+)$", w[0])
        if m:
            kit[(order.index(m.group(2)), int(m.group(1)))] = float(w[3])
    best = min(kit, key=lambda jk: (abs(kit[jk] - ours), jk[0]))
    print("  drive: ours %.2f ohm, nearest %d x %s %.2f ohm; check used %d x" % (ours, best[1], order[best[0]], kit[best], c["nums"].get("leak_ref_count", -1)))
    assert int(c["nums"]["leak_ref_count"]) == best[1] and (" x %s " % order[best[0]]) in c["figure"], \
        "%s: reference is not the measured equal-drive group" % cell
    bad += not c["pass"]
sys.exit(1 if bad else 0)
PY
