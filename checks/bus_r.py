# gaslice checks: resistance of a driver array's output bus from every slice to the PAD pin, on Magic's
# R+C extraction (checks/extract.tcl with gsl_rc 1: extresist).
# Run as  $PYTHON_EXE bus_r.py spice=<cell.spice> resext=<top.res.ext> gds=<flat test layout> net=PAD dx=<um> h=<row um> rows=R cols=C
#         rmax=<ohm> smax=<fraction>   (driver/array.conf bus_r_max, bus_spread_max: the comparisons are made here)
# The net's wiring is the extracted resistor network between its nodes (NET, NET.nK, NET.tK). Each
# terminal node NET.tK is a device terminal (here the series resistors' output heads); its place comes
# from the rnode line of the .res.ext (Magic's units: the file's scale line), which names its slice
# (row = y / h, column = (x - dx) / w; dx = the tap cell left of the array in the flat test layout, w = the
# array's width over cols). The port node NET must lie on the pin: the pin shape (*/2) under the NET
# label of the flat layout (Magic roots a net's port at the net's first, lowest, tile).
# For every terminal, head = effective resistance from the terminal to the port node NET (the PAD pin), every
# other terminal open (the network alone, no device). For a slice with its two terminals (the pull-up and the
# pull-down head), bus = the resistance their paths to the pin share: the transfer resistance Z(pu, pd) of the
# network with the pin grounded (the voltage at one head per unit current into the other). For a T network
# (a pull-up chain a and a pull-down chain b meeting the bus c) Z(pu, pd) = c exactly, and in a mesh it is
# still (head_pu + head_pd - R(pu, pd)) / 2, from effective resistances alone: no node of Magic's network
# needs a meaning, so its lumping cannot move the figure. tile = head - bus (the slice's own wiring).
# Prints "slice r c kind head tile bus" lines and "summary ..." with max, min, spread = (max - min) / mean;
# "bad" lines when the worst slice's bus exceeds rmax or the spread exceeds smax; "ok 1" when none.
import math, re, sys

import numpy as np

args = dict(a.split("=", 1) for a in sys.argv[1:] if "=" in a)
net = args.get("net", "PAD")
dx, H = float(args["dx"]), float(args["h"])
rows, cols = int(args["rows"]), int(args["cols"])
try:
    import pya
except ImportError:
    import klayout.db as pya
ly = pya.Layout()
ly.read(args["gds"])
top = ly.top_cell()
bnd = pya.Region(top.begin_shapes_rec(ly.layer(189, 4))).bbox()
W = (bnd.width() * ly.dbu - 2 * dx) / cols
pinbox = None
for li in ly.layer_indexes():
    info = ly.get_info(li)
    if info.datatype != 25:
        continue
    for sh in top.shapes(li).each():
        if sh.is_text() and sh.text.string == net:
            pt = sh.text.trans.disp
            for pb in top.shapes(ly.layer(info.layer, 2)).each():
                if pb.bbox().enlarged(1, 1).contains(pt):
                    pinbox = pb.bbox().to_dtype(ly.dbu)


sys.path.insert(0, __import__("os").path.dirname(__import__("os").path.abspath(__file__)))
from rc_network import conductance, net_edges, places  # noqa: E402

# resistors of the net, from the simulated netlist
edges = net_edges(args["spice"]).get(net, [])
if not edges:
    print("error no extracted resistor on net %s (was the netlist extracted with resistance?)" % net)
    print("ok 0")
    sys.exit(0)
nodes, ix, G = conductance(edges)
if net not in nodes:
    print("error the port node %s is not in the network" % net)
    print("ok 0")
    sys.exit(0)
N = len(nodes)
# ground the port: voltages at every node for a unit current injected at each node (columns of the inverse)
p = ix[net]
keep = [i for i in range(N) if i != p]
Z = np.linalg.inv(G[np.ix_(keep, keep)])
kpos = {i: k for k, i in enumerate(keep)}


def reff(n):  # resistance from node n to the port
    return 0.0 if n == net else float(Z[kpos[ix[n]], kpos[ix[n]]])


# terminal places from the .res.ext
place = places(open(args["resext"]).read())
terms = [n for n in nodes if re.fullmatch(re.escape(net) + r"\.t\d+", n)]
port_at = place.get(net)
if pinbox is None:
    print("error no pin shape under the %s label" % net)
    print("ok 0")
    sys.exit(0)
if port_at is None or not pinbox.enlarged(0.01, 0.01).contains(pya.DPoint(*port_at)):
    print("error the extraction's port node %s lies at %s, not on the %s pin %s" % (net, port_at, net, pinbox))
    print("ok 0")
    sys.exit(0)
print("port %s at %.3f %.3f on the pin %s" % (net, port_at[0], port_at[1], pinbox))
per = {}
for t in terms:
    x, y = place[t]
    r, c = int(math.floor(y / H)), int(math.floor((x - dx) / W))
    per.setdefault((r, c), []).append(t)
bus_of = {}
for (r, c), ts in per.items():
    if len(ts) == 2:
        bus_of[(r, c)] = float(Z[kpos[ix[ts[0]]], kpos[ix[ts[1]]]])
bad = []
for r in range(rows):
    for c in range(cols):
        if (r, c) not in per:
            bad.append("slice row %d column %d: no terminal of %s found there" % (r, c, net))
vals = []
for (r, c) in sorted(per):
    ts = per[(r, c)]
    if (r, c) not in bus_of:
        bad.append("slice row %d column %d: %d terminals of %s, not a pull-up and a pull-down head" % (r, c, len(ts), net))
        continue
    bus = bus_of[(r, c)]
    for t in sorted(ts):
        print("slice %d %d %s head %.4f tile %.4f bus %.4f" % (r, c, t, reff(t), reff(t) - bus, bus))
    vals.append(((r, c), bus, max(reff(t) for t in ts), len(ts)))
for v in vals:
    print("slice_bus %d %d %.4f head %.4f terminals %d" % (v[0][0], v[0][1], v[1], v[2], v[3]))
bs = [v[1] for v in vals]
if bs:
    mx, mn, mean = max(bs), min(bs), sum(bs) / len(bs)
    w = max(vals, key=lambda v: v[1])
    print("summary max %.4f min %.4f mean %.4f spread %.4f worst %d %d slices %d" % (mx, mn, mean, (mx - mn) / mean if mean else 0,
                                                                                    w[0][0], w[0][1], len(vals)))
    spread = (mx - mn) / mean if mean else 0
    if "rmax" in args and not mx <= float(args["rmax"]):
        bad.append("bus resistance %.3f ohm to the slice at row %d column %d, over %s ohm" % (mx, w[0][0], w[0][1], args["rmax"]))
    if "smax" in args and not spread <= float(args["smax"]):
        lo = min(vals, key=lambda v: v[1])
        bad.append("bus resistance spread %.1f %% (%.3f ohm at row %d column %d .. %.3f ohm at row %d column %d), over %g %%" % (
            100 * spread, mn, lo[0][0], lo[0][1], mx, w[0][0], w[0][1], 100 * float(args["smax"])))
for b in bad:
    print("bad " + b)
print("ok %d" % (0 if bad else 1))
