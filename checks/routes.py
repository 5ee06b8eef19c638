# gaslice checks: matched output routes of an array of identical tiles (the driver's slices).
# Run as  $PYTHON_EXE routes.py gds=<array.gds> name=<array cell> count=<n> net=PAD [rows=R row_h=H]
# The tile window is the array's prBoundary (189/4) width / (n / R) (the tiling check proves it is the tile's
# width); with R rows (klayout/gen_array.py) also one row high, odd rows mirrored in y about their shared rail.
# From the layout alone: the output net is traced from its label (text on a */25 layer) through
# TopMetal2 .. Metal1 and their vias (stopping at Cont, i.e. at the devices' terminals: the series
# resistors' heads). In each tile window the net's shapes are measured:
# wire length per metal (each merged polygon's long side, i.e. its centreline for straight wires) and
# the via count per via layer. Every tile must equal tile 0 (and its shapes, shifted by k * pitch, must
# be tile 0's: the same path, not just the same totals). Prints "key value" lines; "ok 1" when all hold.
import sys
try:
    import pya
except ImportError:
    import klayout.db as pya
for _a in sys.argv[1:]:
    if "=" in _a:
        globals()[_a.split("=", 1)[0]] = _a.split("=", 1)[1]

import os
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from net_trace import METALS, VIAS, layers, trace  # noqa: E402
nrows = int(globals().get("rows", "1"))
row_h = float(globals().get("row_h", "0") or 0)

ly = pya.Layout()
ly.read(gds)  # noqa: F821
top = ly.cell(name)  # noqa: F821
if top is None:
    print("error no cell %s" % name)  # noqa: F821
    print("ok 0")
    sys.exit(0)
dbu = ly.dbu
n = int(count)  # noqa: F821


lay = layers(ly, top)
bound = top.dbbox()
x_org = 0
li_b = ly.find_layer(189, 4)
if li_b is not None:
    bb = pya.Region(top.begin_shapes_rec(li_b)).bbox()
    if not bb.empty():
        x_org = bb.left
P = (bound_w := (bb.width() if li_b is not None and not bb.empty() else top.bbox().width())) // (n // nrows)
Hn = int(round(row_h / dbu))
print("pitch_um %.3f" % (P * dbu))
# the output net from its label (Cont ends the trace: device terminals are not followed)
netr = trace(ly, top, lay, net)  # noqa: F821
if netr is None:
    print("error no %s label on a metal" % net)  # noqa: F821
    print("ok 0")
    sys.exit(0)


def tile(k):
    c, r = k % (n // nrows), k // (n // nrows)
    if nrows > 1:
        win = pya.Region(pya.Box(x_org + c * P, r * Hn, x_org + (c + 1) * P, (r + 1) * Hn))
        back = pya.Trans(0, r % 2 == 1, -c * P, (r + 1) * Hn if r % 2 else -r * Hn)  # into tile 0's frame
        if r % 2:
            back = pya.Trans(pya.Trans.M0, pya.Vector(-c * P, (r + 1) * Hn))
    else:
        win = pya.Region(pya.Box(x_org + k * P, bound.bottom * 0 - 10 ** 9, x_org + (k + 1) * P, 10 ** 9))
        back = pya.Trans(-k * P, 0)
    out = {}
    for key, rg in netr.items():
        out[key] = (rg & win).transformed(back)
        out[key].merge()
    return out


def measure(t):
    f = {}
    for m, _ in METALS:
        f[m + "_um"] = sum(max(p.bbox().width(), p.bbox().height()) for p in t[m].each()) * dbu
    for v, _, _, _ in VIAS:
        f[v] = t[v].count()
    return f


def fmt(v):
    return ("%.3f" % v) if isinstance(v, float) else str(v)


t0 = tile(0)
f0 = measure(t0)
print("tile0 " + " ".join("%s=%s" % (k, fmt(v)) for k, v in sorted(f0.items())))
bad = []
for k in range(1, n):
    tk = tile(k)
    fk = measure(tk)
    diff = [key for key in f0 if (abs(f0[key] - fk[key]) > 1e-6 if isinstance(f0[key], float) else f0[key] != fk[key])]
    if diff:
        bad.append("tile %d: %s" % (k, ", ".join("%s %s vs %s" % (d, fmt(fk[d]), fmt(f0[d])) for d in diff)))
        continue
    same = all((tk[key] ^ t0[key]).is_empty() for key in t0)
    if not same:
        bad.append("tile %d: the output path has tile 0's length and vias but not its shapes" % k)
for b in bad:
    print("bad " + b)
print("ok %d" % (0 if bad else 1))
