# Standby leakage of the full driver (issue 5): `make`'s check of gsl_drv<n> ran leak_hot (every EN = 0,
# D = 0 and 1, PAD held at VSS, VDD/2 and VDD, at labs/tristate/lab.conf's hot_corner, on the extracted
# array) against the kit reference of driver/array.conf (leak_ref_cell) in the count of equal drive,
# and it passed within leakage_multiple. The count must be the one the drive table of the same run
# measured (the kit group's output impedance nearest the array's, mean of pull-up and pull-down).
set -e
n=$(awk '$1=="slices"{print $2}' driver/sizing.conf)
python3 - "gsl_drv$n" <<'PY'
import json, re, sys
cell = sys.argv[1]
r = json.load(open("build/reports/%s.json" % cell))
c = {x["name"]: x for x in r["checks"]}.get("leak_hot")
assert c, "%s: no leak_hot check in the report" % cell
print("leak_hot", "PASS" if c["pass"] else "FAIL", c["figure"], c["detail"])
tsv = re.search(r"(\S+/leak_hot\.tsv)", c["figure"]).group(1)
ours, kit = None, {}
for line in open(tsv):
    w = line.rstrip("\n").split("\t")
    if w[0] == cell:
        ours = float(w[3])
    m = re.match(r"(\d+) x ", w[0])
    if m:
        kit[int(m.group(1))] = float(w[3])
nums = c.get("nums", {})
m = min(kit, key=lambda k: abs(kit[k] - ours))
print("drive: ours %.2f ohm, nearest %d kit cells %.2f ohm; check used %d" % (ours, m, kit[m], nums.get("leak_ref_count", -1)))
assert int(nums["leak_ref_count"]) == m, "reference count is not the measured equal-drive count"
sys.exit(0 if c["pass"] else 1)
PY
