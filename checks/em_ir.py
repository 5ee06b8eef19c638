# gaslice checks: electromigration and IR drop of a driver array's output bus and driver supply.
# Run as  $PYTHON_EXE em_ir.py gds=<flat test layout> spice=<R+C cell.spice> resext=<top.res.ext> dx=<um> h=<row um>
#         rows=R cols=C limits=driver/em.conf tech=<Magic extract tech> vdd=<V>
#         dc=PAD:mA,VDDX:mA,VSSX:mA rms=PAD:mA,VDDX:mA,VSSX:mA      (per slice, simulated by the caller)
# Prints "bad ..." lines (each names the check, net, layer, slice and coordinate), figure lines and "ok 1|0".
#
# IR drop (VDDX, VSSX): the net's extracted resistor network with its port node grounded (the supply pin:
# the port lies at a pin shape, checks/rc_ports.py), each slice's DC current injected equally at its device
# terminals on the net (the switches' sources); the drop at every terminal, worst against ir_max_frac x vdd.
#
# Electromigration, from the layout (every net traced from its labels through Metal1..TopMetal2 and vias):
#  - in every slice window, each via layer's cuts of the net, in clusters (cuts closer than 1 um): on the output
#    (PAD) each cluster is a leg's series path and must carry the slice's current alone, on a supply the clusters
#    feed the switch fingers side by side and share it by their cut counts; a cluster carries cuts x icut;
#  - in every slice window, each metal polygon of the net crossed by the window's vertical middle line (a
#    horizontal conductor: the slice's own) must carry the slice's current; crossed by the horizontal middle
#    line, a polygon within the row carries the slice's current, a polygon taller than a row (a column strap)
#    the current of every slice of the column, shared with the same net's other straps crossing there by their
#    conductance (width / sheet resistance, from the kit's Magic extraction tech);
#  - below the rows (the output tree and pin), every metal shape of the net carries the whole array's current.
# A line of width w in imax's range carries imax; wider than jmax's width, jmax x w; narrower than imax's
# range, imax x w / w_min. Both the DC and the RMS current are held to the same limits (driver/em.conf).
import math, re, sys

import numpy as np

try:
    import pya
except ImportError:
    import klayout.db as pya

A = dict(a.split("=", 1) for a in sys.argv[1:] if "=" in a)
dx, H = float(A["dx"]), float(A["h"])
rows, cols = int(A["rows"]), int(A["cols"])
vdd = float(A["vdd"])
cur = {k: dict((p.split(":")[0], float(p.split(":")[1])) for p in A[k].split(",")) for k in ("dc", "rms")}

lim, conf = {}, {}
for line in open(A["limits"]):
    w = line.split("#", 1)[0].split()
    if len(w) >= 3 and w[1] in ("imax", "jmax", "icut"):
        lim.setdefault(w[0], {})[w[1]] = [float(v) for v in w[2:]]
    elif len(w) >= 2:
        conf[w[0]] = w[1:]
# sheet resistances (mohm / sq) of the typical style of the kit's Magic extraction tech
rsh, style = {}, False
MAG = {"allm1": "Metal1", "allm2": "Metal2", "allm3": "Metal3", "allm4": "Metal4", "allm5": "Metal5", "allm6": "TopMetal1", "allm7": "TopMetal2"}
for line in open(A["tech"]):
    w = line.split()
    if w[:1] == ["style"]:
        style = len(rsh) == 0 and not style
    m = re.match(r"\s*resist\s+\((allm\d)\)/\S+\s+([\d.]+)", line)
    if m and style and MAG[m.group(1)] not in rsh:
        rsh[MAG[m.group(1)]] = float(m.group(2)) / 1000.0
sys.path.insert(0, __import__("os").path.dirname(__import__("os").path.abspath(__file__)))
from net_trace import METALS, VIAS, layers, trace  # noqa: E402
from rc_network import conductance, net_edges, places  # noqa: E402
for m, _ in METALS:
    if m not in rsh:
        print("error no sheet resistance of %s in %s" % (m, A["tech"]))
        print("ok 0")
        sys.exit(0)

ly = pya.Layout()
ly.read(A["gds"])
top = ly.top_cell()
dbu = ly.dbu


lay = layers(ly, top)
W = (pya.Region(top.begin_shapes_rec(ly.layer(189, 4))).bbox().width() * dbu - 2 * dx) / cols
bad, fig = [], []


def capacity(layer, w):
    L = lim.get(layer, {})
    if "imax" in L:
        imax, w0, w1 = L["imax"]
        if w0 - 1e-6 <= w <= w1 + 1e-6:
            return imax
        if w < w0:
            return imax * w / w0
    if "jmax" in L:
        j, wa = L["jmax"]
        if w > wa:
            return j * w
    return imax if "imax" in L else 0.0


worst = {"dc": (0, ""), "rms": (0, "")}


def judge(kind_what, layer, cap, i_dc, i_rms, where):
    for k, i in (("dc", i_dc), ("rms", i_rms)):
        ratio = i / cap if cap > 0 else float("inf")
        if ratio > worst[k][0]:
            worst[k] = (ratio, "%s %s %.3f mA of %.3f mA at %s" % (kind_what, layer, i, cap, where))
        if ratio > 1:
            bad.append("EM %s %s %s: %.3f mA %s over the kit's %.3f mA at %s" % (k, kind_what, layer, i, k.upper(), cap, where))


def um(v):
    return v * dbu


for net in ("PAD", "VDDX", "VSSX"):
    nr = trace(ly, top, lay, net)
    if nr is None:
        bad.append("EM %s: no shape traced from its label" % net)
        continue
    i_dc, i_rms = cur["dc"][net], cur["rms"][net]
    for r in range(rows):
        for c in range(cols):
            x0, x1 = dx + c * W, dx + (c + 1) * W
            y0, y1 = r * H, (r + 1) * H
            win = pya.Region(pya.Box(int(round(x0 / dbu)), int(round(y0 / dbu)), int(round(x1 / dbu)), int(round(y1 / dbu))))
            where = "slice row %d column %d" % (r, c)
            for v, _, _, _ in VIAS:
                cuts = nr[v] & win
                if cuts.is_empty():
                    continue
                total = cuts.count()
                for cl in cuts.sized(500).merged().each():  # clusters: cuts within 1 um
                    n = (cuts & pya.Region(cl)).count()
                    b = cl.bbox()
                    # the output's clusters are the legs' series paths (one leg carries the slice's current): each
                    # takes all of it; a supply's clusters feed the switch fingers side by side: they share it by cuts
                    share = 1.0 if net == "PAD" else n / total
                    judge("%s %d of %d cut(s)" % (net, n, total), v, n * lim[v]["icut"][0], i_dc * share, i_rms * share,
                          "%s (%.2f, %.2f) um" % (where, um(b.center().x), um(b.center().y)))
            xm, ym = int(round((x0 + x1) / 2 / dbu)), int(round((y0 + y1) / 2 / dbu))
            for m, _ in METALS:
                # horizontal conductors crossed by the vertical middle line: the slice's own current
                for e in (nr[m] & win).each():
                    b = e.bbox()
                    if b.left <= xm <= b.right and b.width() > b.height():
                        judge("%s line %.3f um wide" % (net, um(b.height())), m, capacity(m, um(b.height())), i_dc, i_rms,
                              "%s (%.2f, %.2f) um" % (where, um(xm), um(b.center().y)))
            # vertical conductors crossed by the horizontal middle line
            straps = []
            for m, _ in METALS:
                for poly in nr[m].each():
                    b = poly.bbox()
                    if not (b.bottom <= ym <= b.top) or b.right < x0 / dbu or b.left > x1 / dbu:
                        continue
                    piece = (pya.Region(poly) & pya.Region(pya.Box(int(x0 / dbu), ym - 1, int(x1 / dbu), ym + 1))).bbox()
                    if piece.empty() or piece.width() <= 2:
                        continue
                    tall = b.height() > H / dbu + 2
                    straps.append((m, um(piece.width()), tall, um(piece.center().x)))
            g_tall = sum(w / rsh[m] for m, w, t, _ in straps if t)
            for m, w, t, xc in straps:
                if t:
                    share = (w / rsh[m]) / g_tall
                    judge("%s strap %.3f um wide (%.0f %% of the column's %d slices)" % (net, w, 100 * share, rows), m,
                          capacity(m, w), rows * i_dc * share, rows * i_rms * share, "%s (%.2f, %.2f) um" % (where, xc, um(ym)))
                elif w < W:
                    judge("%s line %.3f um wide" % (net, w), m, capacity(m, w), i_dc, i_rms, "%s (%.2f, %.2f) um" % (where, xc, um(ym)))
    # below the rows (the output tree and its pin): the whole array's current through every shape
    below = pya.Region(pya.Box(int(-1e9), int(-1e9), int(1e9), 0))
    for m, _ in METALS:
        for e in (nr[m] & below).each():
            b = e.bbox()
            w = um(min(b.width(), b.height()))
            judge("%s tree %.3f um wide" % (net, w), m, capacity(m, w), rows * cols * i_dc, rows * cols * i_rms,
                  "(%.2f, %.2f) um" % (um(b.center().x), um(b.center().y)))
for k in ("dc", "rms"):
    fig.append("em_worst_%s %.4f %s" % (k, worst[k][0], worst[k][1]))

# ---- IR drop on the extracted networks of the driver supply
place = places(open(A["resext"]).read())
edges = net_edges(A["spice"])
irmax = float(conf["ir_max_frac"][0]) * vdd
for net in ("VDDX", "VSSX"):
    nodes, ix, G = conductance(edges.get(net, []))
    if net not in nodes:
        bad.append("IR %s: no extracted network with its port node" % net)
        continue
    terms = [n for n in nodes if re.fullmatch(re.escape(net) + r"\.t\d+", n)]
    per = {}
    for t in terms:
        x, y = place[t]
        per.setdefault((int(math.floor(y / H)), int(math.floor((x - dx) / W))), []).append(t)
    I = np.zeros(len(nodes))
    for (r, c), ts in per.items():
        for t in ts:
            I[ix[t]] += cur["dc"][net] * 1e-3 / len(ts)
    keep = [i for i in range(len(nodes)) if i != ix[net]]
    V = np.linalg.solve(G[np.ix_(keep, keep)], I[keep])
    drop = {nodes[i]: V[k] for k, i in enumerate(keep)}
    wt = max(terms, key=lambda t: drop[t])
    x, y = place[wt]
    fig.append("ir %s %.3f mV worst at (%.2f, %.2f) um, slice row %d column %d; limit %.1f mV; port at (%.2f, %.2f) um; %d slices" % (
        net, drop[wt] * 1e3, x, y, int(math.floor(y / H)), int(math.floor((x - dx) / W)), irmax * 1e3, place[net][0], place[net][1], len(per)))
    if drop[wt] > irmax:
        bad.append("IR %s: %.2f mV drop at (%.2f, %.2f) um (slice row %d column %d), over %.1f mV (%g x VDD)" % (
            net, drop[wt] * 1e3, x, y, int(math.floor(y / H)), int(math.floor((x - dx) / W)), irmax * 1e3, float(conf["ir_max_frac"][0])))
for f in fig:
    print(f)
# IR findings first (two at most), then the first EM findings: a long EM list must not hide an IR one
ordered = [b for b in bad if b.startswith("IR")] + [b for b in bad if not b.startswith("IR")]
for b in ordered[:40]:
    print("bad " + b)
if len(ordered) > 40:
    print("bad ... and %d more" % (len(ordered) - 40))
print("ok %d" % (0 if bad else 1))
