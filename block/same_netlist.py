# Compare the routed netlist (the flow's 6_final.v) with the hand-written block/gsl_block.v:
# the same instances, masters and pin-to-net connections; tap and fill cells (added by the flow)
# are listed, not compared. Prints the differences; exit 1 if any.
#   python3 block/same_netlist.py block/gsl_block.v build/block/results/.../6_final.v
import re, sys

INST = re.compile(r"\b(gsl_\w+)\s+(\\\S+|\w+)\s*\(([^;]*)\)\s*;", re.S)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")

def netlist(path):
    out = {}
    for master, name, pins in INST.findall(open(path).read()):
        out[name.lstrip("\\")] = (master, {p: re.sub(r"\s+", "", n) for p, n in PIN.findall(pins)})
    return out

src, routed = netlist(sys.argv[1]), netlist(sys.argv[2])
added = {k: v for k, v in routed.items() if k not in src and re.match(r"gsl_(tap|fill_\d+)$", v[0])}
bad = 0
for k in sorted(set(src) | set(routed)):
    if k in added:
        continue
    if src.get(k) != routed.get(k):
        print("differs %s: source %s, routed %s" % (k, src.get(k), routed.get(k)))
        bad += 1
masters = sorted({v[0] for v in routed.values()})
print("instances %d as written, %d tap/fill added; masters %s" % (len(src), len(added), " ".join(masters)))
sys.exit(1 if bad or not src else 0)
