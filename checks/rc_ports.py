# gaslice checks: puts each port of an R+C extracted netlist where its pin is.
# Run as  $PYTHON_EXE rc_ports.py spice=<cell.spice> resext=<top.res.ext> gds=<flat test layout>
# Magic's resistance extraction roots every net's network at the net's first (lowest, then leftmost) tile
# and names that node after the net: the subcircuit's port. For a segment that is the series resistor's
# head, not the Metal2 pin a neighbour connects to, so the path from the head through Via1 and the pin
# would be left out of every figure measured at the port. Here, for every port net with a resistor
# network, the node nearest the net's pin label (text on a */25 layer of the flat layout; the first in
# (y, x) order when there are several) takes the net's name, and the old root takes that node's name: the
# two names are swapped in the netlist and in the .res.ext (rnode places), so the network is unchanged and
# only the port moves. Prints "port NET at x y (node OLD, label at x y, d um)" per net moved or kept.
import math, re, sys

args = dict(a.split("=", 1) for a in sys.argv[1:] if "=" in a)
try:
    import pya
except ImportError:
    import klayout.db as pya

ly = pya.Layout()
ly.read(args["gds"])
top = ly.top_cell()
labels = {}
for li in ly.layer_indexes():
    if ly.get_info(li).datatype != 25:
        continue
    for sh in top.shapes(li).each():
        if sh.is_text():
            p = sh.text.trans.disp
            labels.setdefault(sh.text.string, []).append((p.y * ly.dbu, p.x * ly.dbu))

sys.path.insert(0, __import__("os").path.dirname(__import__("os").path.abspath(__file__)))
from rc_network import places  # noqa: E402

res = open(args["resext"]).read()
place = places(res)

sp = open(args["spice"]).read()
ports = []
for line in sp.splitlines():
    if line.lower().startswith(".subckt"):
        ports = line.split()[2:]
    elif ports and line.startswith("+"):
        ports += line[1:].split()
    elif ports:
        break
swaps = []
for net in ports:
    nodes = [n for n in place if n == net or re.fullmatch(re.escape(net) + r"\.[nt]\d+", n)]
    if net not in place or len(nodes) < 2 or net not in labels:
        continue
    ly_, lx = sorted(labels[net])[0]
    best = min(nodes, key=lambda n: (math.hypot(place[n][0] - lx, place[n][1] - ly_), n))
    d = math.hypot(place[best][0] - lx, place[best][1] - ly_)
    print("port %s at %.3f %.3f (node %s, label at %.3f %.3f, %.3f um)" % (net, place[best][0], place[best][1], best, lx, ly_, d))
    if best != net:
        swaps.append((net, best))


def swap_tokens(text, a, b, quoted):
    if quoted:
        pat = re.compile(r'"(%s|%s)"' % (re.escape(a), re.escape(b)))
        return pat.sub(lambda m: '"%s"' % (b if m.group(1) == a else a), text)
    pat = re.compile(r"(?<![^\s])(%s|%s)(?![^\s])" % (re.escape(a), re.escape(b)))
    return pat.sub(lambda m: b if m.group(1) == a else a, text)


for a, b in swaps:
    head, _, body = sp.partition("\n.subckt") if "\n.subckt" in sp else ("", "", sp)
    # the port list keeps the net's name; every other occurrence is swapped
    lines = sp.splitlines(keepends=True)
    out, in_head = [], False
    for l in lines:
        if l.lower().startswith(".subckt"):
            in_head = True
            out.append(l)
            continue
        if in_head and l.startswith("+"):
            out.append(l)
            continue
        in_head = False
        out.append(swap_tokens(l, a, b, False))
    sp = "".join(out)
    res = swap_tokens(res, a, b, True)
open(args["spice"], "w").write(sp)
open(args["resext"], "w").write(res)
print("moved %d" % len(swaps))
