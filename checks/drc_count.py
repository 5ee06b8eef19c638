# gaslice checks: count kit DRC errors from a run_drc.py run folder (python, no klayout needed).
#   python drc_count.py <run_dir> [dx_um]
# dx_um: x of the graded cell inside the test layout (tap | cell | tap), so that the coordinate
# printed is in the cell's own frame, as the student drew it.
# Uses only the merged *_full.lyrdb (the stdout "Rule X: N error(s)" lines miss the main deck).
# Prints: "total N", then "rule <name> <count>" per rule, then "first <rule> <cell> <x_um> <y_um>".
# Exit 3 when no _full.lyrdb exists (DRC did not run to the end).
import collections, glob, re, sys
import xml.etree.ElementTree as ET

files = sorted(glob.glob(sys.argv[1] + "/*_full.lyrdb"))
if not files:
    print("error no _full.lyrdb in " + sys.argv[1])
    sys.exit(3)
root = ET.parse(files[0]).getroot()
cnt = collections.Counter()
first = None
for it in root.iter("item"):
    cat = (it.findtext("category") or "?").strip().strip("'")
    cnt[cat] += 1
    if first is None:
        cell = (it.findtext("cell") or "?").strip()
        v = it.find("values")
        txt = " ".join((x.text or "") for x in v.iter("value")) if v is not None else ""
        m = re.search(r"\(?(-?[0-9.]+),(-?[0-9.]+)", txt)
        dx = float(sys.argv[2]) if len(sys.argv) > 2 else 0.0
        xy = ("%.3f" % (float(m.group(1)) - dx), m.group(2)) if m else ("?", "?")
        first = (cat, cell, xy[0], xy[1])
print("total %d" % sum(cnt.values()))
for k, v in sorted(cnt.items()):
    print("rule %s %d" % (k, v))
if first:
    print("first %s %s %s %s" % first)
