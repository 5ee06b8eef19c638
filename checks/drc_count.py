# gaslice checks: count kit DRC errors from a run_drc.py run folder (python, no klayout needed).
#   python drc_count.py <run_dir> [dx_um] [cells_file]
# dx_um: x of the graded cell inside the test layout (tap | cell | tap), so that the coordinate
# printed is in the cell's own frame, as the student drew it.
# Uses only the merged *_full.lyrdb (the stdout "Rule X: N error(s)" lines miss the main deck).
# Prints: "total N", then "rule <name> <count>" per rule, then "first <rule> <cell> <x_um> <y_um>".
# cells_file (lines "cell <name> <x0> <x1>", as tapped.py mode=kit_abut prints): each error is also given to the
# cell whose x span, widened by 0.5 um, holds its first point: "cell <name> <count> <rule>:<n>,...", the cells
# with errors only.
# Exit 3 when no _full.lyrdb exists (DRC did not run to the end).
import collections, glob, re, sys
import xml.etree.ElementTree as ET

files = sorted(glob.glob(sys.argv[1] + "/*_full.lyrdb"))
if not files:
    print("error no _full.lyrdb in " + sys.argv[1])
    sys.exit(3)
root = ET.parse(files[0]).getroot()
cnt = collections.Counter()
spans = []
if len(sys.argv) > 3:
    for l in open(sys.argv[3]):
        w = l.split()
        if len(w) == 4 and w[0] == "cell":
            spans.append((w[1], float(w[2]), float(w[3])))
per_cell = collections.defaultdict(collections.Counter)
first = None
dx = float(sys.argv[2]) if len(sys.argv) > 2 else 0.0
for it in root.iter("item"):
    cat = (it.findtext("category") or "?").strip().strip("'")
    cnt[cat] += 1
    v = it.find("values")
    txt = " ".join((x.text or "") for x in v.iter("value")) if v is not None else ""
    m = re.search(r"\(?(-?[0-9.]+),(-?[0-9.]+)", txt)
    if m and spans:
        x = float(m.group(1))
        near = [n for n, x0, x1 in spans if x0 - 0.5 <= x <= x1 + 0.5]
        if near:
            per_cell[near[0]][cat] += 1
    if first is None:
        cell = (it.findtext("cell") or "?").strip()
        xy = ("%.3f" % (float(m.group(1)) - dx), m.group(2)) if m else ("?", "?")
        first = (cat, cell, xy[0], xy[1])
print("total %d" % sum(cnt.values()))
for k, v in sorted(cnt.items()):
    print("rule %s %d" % (k, v))
if first:
    print("first %s %s %s %s" % first)
for n, _, _ in spans:
    if per_cell[n]:
        print("cell %s %d %s" % (n, sum(per_cell[n].values()), ",".join("%s:%d" % kv for kv in sorted(per_cell[n].items()))))
