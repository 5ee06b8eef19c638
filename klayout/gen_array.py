# Draw a driver array: rows x cols copies of the slice (its own GDS, instanced, not copied), with the
# output bus and the driver supply on thick metal above them (issue 14: a floorplan a pad can use).
# Run: klayout -zz -r gen_array.py -rd name=gsl_drv8 -rd slice=build/gds/gsl_slice.gds \
#        -rd place=build/place/gsl_slice.json -rd rows=2 -rd cols=4 -rd rules=<kit json> -rd out=F.gds
#
# Floorplan (docs/driver-floorplan.md): slice (r, c) is mirrored in y on odd rows (rows share their rails).
# Per slice, in its own coordinates (so every slice is drawn the same, mirrored with it):
#   PAD   - a Metal3 landing in the free channel beside the pull-down segment's output,
#           the slice's Metal3 output track widened towards the pull-up output, Via3 arrays to a Metal4 strip,
#           Via4 to a Metal5 strap over the landing that runs the full array height, TopVia1 along it to a
#           TopMetal1 strap of the same outline, TopVia2 to a TopMetal2 strip over the column, the columns'
#           strips fed alike by a binary TopMetal2 tree below the array from the PAD pin: the tree's root
#           tab, at the bottom, where a pad connects.
#   VDDX / VSSX - Via3 along the slice's Metal3 stripes to Metal4 strips (merged with the mirrored row's
#           across the rail), Via4 to Metal5 straps, TopVia1 to TopMetal1 straps of the same outline over
#           the full height; their pins are the TopMetal1 straps' ends at the array's top and bottom edges.
# Every spacing, width and enclosure is a kit rule read by name from sg13g2_tech_default.json.
import json, os, sys
import pya
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import template as T

tp = T.load()


def die(msg):
    """KLayout swallows a SystemExit's text (and exits 0): say it where the caller looks (its log, 'ERROR')."""
    print("ERROR: gen_array: " + msg)
    sys.stdout.flush()
    raise SystemExit(1)


R = json.load(open(rules))["drc_rules"]  # noqa: F821 (set by -rd)
nrows, ncols = int(rows), int(cols)  # noqa: F821
if nrows < 1 or ncols < 1 or (nrows > 1 and nrows % 2):
    die("rows must be 1 or even (rows mirrored in pairs), got %s x %s" % (rows, cols))  # noqa: F821
pl = json.load(open(place))  # noqa: F821

ly = pya.Layout()
ly.dbu = 0.001
ly.read(slice)  # noqa: F821
sl = ly.cell(pl["cell"])
if sl is None:
    die("no cell %s in %s" % (pl["cell"], slice))  # noqa: F821
top = ly.create_cell(name)  # noqa: F821
ly.technology_name = "sg13g2"

W, H = pl["width"], pl["height"]
g = tp["grid"]


def snap(v):
    return round(round(v / g) * g, 6)


def L(n):
    l, d = T.LAYERS[n]
    return ly.layer(l, d)


def place(r, c):
    """Trans of slice (r, c): odd rows mirrored in y (M0) about the rail they share with the row below.
    Columns are not mirrored: a slice's substrate tie (its tap part, at its left end) must stay within
    LU.b of the next slice's devices, which a mirrored neighbour would put two pull-down segments away."""
    if r % 2:
        return pya.DTrans(0, True, c * W, (r + 1) * H)
    return pya.DTrans(0, False, c * W, r * H)


# the slice's own labels leave the array's copy of it (the array's ports are labelled at the top, as an
# LVS of the flattened array needs one label per net)
for ci in [sl.cell_index()] + list(sl.called_cells()):
    for li in ly.layer_indexes():
        if ly.get_info(li).datatype == 25:
            ly.cell(ci).shapes(li).clear()


for r in range(nrows):
    for c in range(ncols):
        top.insert(pya.DCellInstArray(sl.cell_index(), place(r, c)))

# ---- the slice's own Metal3 (from its placement): the output track, the stripes, other nets' tracks
m3 = [x for x in pl["rects"] if x["layer"] == "Metal3"]
v2pad = [x for x in pl["rects"] if x["layer"] == "Via2" and x["net"] == "PAD"]
pad_track = [x["box"] for x in m3 if x["net"] == "PAD"][0]
vddx = [x["box"] for x in m3 if x["net"] == "VDDX" and x["box"][0] == 0][0]
vssx = [x["box"] for x in m3 if x["net"] == "VSSX" and x["box"][0] == 0][0]
others = [x["box"] for x in m3 if x["net"] not in ("PAD", "VDDX", "VSSX")]
m_b, m_e = R["Mn_b"], R["Mn_e"]          # metal space; space to a wide (> Mn_e_w) metal
v_a, v_b, v_b1, v_c, v_c1 = R["Vn_a"], R["Vn_b"], R["Vn_b1"], R["Vn_c"], R["Vn_c1"]
band = (vssx[3] + m_e, vddx[1] - m_e)    # the channel between the stripes, wide-metal space from them
# the landing: beside the last other-net track's end, to the slice's edge (the pair's shared edge)
land_x0 = snap(max(b[2] for b in others) + m_e)
land = (land_x0, band[0], W, band[1])
# the output track widened to the widest non-wide line (Mn_e_w), up from its bottom edge, from a little
# before the pull-up output's Via2 to the landing (it stays Mn_b from the track below: not a wide line)
pu_x = min((b["box"][0] + b["box"][2]) / 2 for b in v2pad)
widen = (snap(pu_x - 4.0), pad_track[1], land_x0, snap(pad_track[1] + R["Mn_e_w"]))
if widen[3] > vddx[1] - m_e:
    die("no room to widen the output track")


def via_array(x0, y0, x1, y1, a, s, enc, ency=None):
    """Cuts of size a, space s, inside (x0..x1, y0..y1) less enc in x and ency (default enc) in y, centred."""
    ency = enc if ency is None else ency
    out = []
    nx = int((x1 - x0 - 2 * enc + s) // (a + s) + 1e-9)
    ny = int((y1 - y0 - 2 * ency + s) // (a + s) + 1e-9)
    if nx < 1 or ny < 1:
        return out
    if nx > 3 and ny > 3 and s < v_b1 and a == v_a:  # Vn.b1: arrays of more than 3 x 3 cuts
        return via_array(x0, y0, x1, y1, a, v_b1, enc, ency)
    ox = snap(x0 + (x1 - x0 - (nx * a + (nx - 1) * s)) / 2)
    oy = snap(y0 + (y1 - y0 - (ny * a + (ny - 1) * s)) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = snap(ox + i * (a + s)), snap(oy + j * (a + s))
            out.append((x, y, snap(x + a), snap(y + a)))
    return out


# local shapes of one slice: (layer, box)
loc = []
loc.append(("Metal3", land))
loc.append(("Metal3", widen))
m4pad = (widen[0], band[0], W, band[1])
loc.append(("Metal4", m4pad))
enc3 = v_c1  # end-cap enclosure on every side (the simple, always-legal choice)
loc += [("Via3", b) for b in via_array(*land, v_a, v_b, enc3)]
loc += [("Via3", b) for b in via_array(widen[0], widen[1], land_x0 - m_b, widen[3], v_a, v_b, enc3)]
# supplies: Metal4 strips from the stripe to the rail line (the mirrored row's strip merges across it)
m4vss = (0, 0, W, vssx[3])
m4vdd = (0, vddx[1], W, H)
loc += [("Metal4", m4vss), ("Metal4", m4vdd)]
# (half a via space from the slice's side edges: the next slice's cuts continue the row)
loc += [("Via3", b) for b in via_array(0, vssx[1], W, vssx[3], v_a, v_b, v_b / 2, enc3)]
loc += [("Via3", b) for b in via_array(0, vddx[1], W, vddx[3], v_a, v_b, v_b / 2, enc3)]
# vertical straps (Metal5 and TopMetal1 of one outline): PAD over the landing, VDDX / VSSX in the rest
tm_b = R["TM1_b"]
# the supply straps' width is the floorplan's one number (driver/array.conf supply_strap_w); the rest of
# the slice width goes to the output strap, whose TopVia2 count sets most of the bus resistance
conf = {}
for line in open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "driver", "array.conf")):
    w = line.split("#", 1)[0].split()
    if len(w) >= 2:
        conf[w[0]] = w[1]
sw = float(conf["supply_strap_w"])
strap_vdd = (tm_b, snap(tm_b + sw))           # TM1.b from the previous slice's output strap, which ends at x = 0
strap_vss = (snap(strap_vdd[1] + tm_b), snap(strap_vdd[1] + tm_b + sw))
strap_pad = (snap(strap_vss[1] + tm_b), W)
if strap_pad[0] > land_x0:
    die("supply straps of %g um leave the output strap short of the landing" % sw)
for (a, b) in (strap_pad, strap_vdd, strap_vss):
    if b - a < R["TM1_a"]:
        die("a TopMetal1 strap narrower than TM1.a")
# Via4 where a strap crosses its net's Metal4 (kept half a via space from the rail line: the mirrored row's cuts)
half = v_b1 / 2
loc += [("Via4", b) for b in via_array(max(strap_pad[0], m4pad[0]), band[0], strap_pad[1], band[1], v_a, v_b, enc3)]
loc += [("Via4", b) for b in via_array(strap_vss[0], half, strap_vss[1], vssx[3], v_a, v_b, enc3)]
loc += [("Via4", b) for b in via_array(strap_vdd[0], vddx[1], strap_vdd[1], H - half, v_a, v_b, enc3)]
# TopVia1 along each strap, per slice height (half a TopVia1 space kept from the slice's top and bottom
# edges so the mirrored row's cuts stay TV1.b away), inside Metal5 (TV1.c) and TopMetal1 (TV1.d)
tv1_enc = max(R["TV1_c"], R["TV1_d"])
tv2_enc = max(R["TV2_c"], R["TV2_d"])
for (a, b) in (strap_pad, strap_vdd, strap_vss):
    loc += [("TopVia1", v) for v in via_array(a, 0, b, H, R["TV1_a"], R["TV1_b"], tv1_enc, R["TV1_b"] / 2)]
# TopVia2 on the PAD strap (TV2.c in TopMetal1, TV2.d in TopMetal2)
# (the column's TopMetal2 strip ends TM2.b / 2 inside the slice's right edge)
loc += [("TopVia2", v) for v in via_array(strap_pad[0], 0, snap(strap_pad[1] - R["TM2_b"] / 2), H, R["TV2_a"], R["TV2_b"], tv2_enc,
                                          R["TV2_b"] / 2)]

for r in range(nrows):
    for c in range(ncols):
        t = place(r, c)
        for layer, b in loc:
            top.shapes(L(layer)).insert(t * pya.DBox(*b))
AH, AW = nrows * H, ncols * W
for c in range(ncols):
    t = place(0, c)
    for (a, b), net in ((strap_pad, "PAD"), (strap_vdd, "VDDX"), (strap_vss, "VSSX")):
        bx = t * pya.DBox(a, 0, b, H)
        for layer in ("Metal5", "TopMetal1"):
            top.shapes(L(layer)).insert(pya.DBox(bx.left, 0, bx.right, AH))
# TopMetal2: a strip over each column (its output strap's TopVia2 land there), TM2.b from the next one and
# no wider than Slt.c (a wider TopMetal2 would need slits), each fed at its bottom by a binary tree of
# TopMetal2 (an H-tree folded below the array): every column's path from the pin has the same length.
# The pin is the tree's root stub, a tab at the bottom, where a pad connects. It is the lowest point of the
# net, which is where Magic's resistance extraction roots the net's port node (its first tile);
# checks/bus_r.py verifies that the port node lies on it, so every bus figure is measured from here.
if ncols & (ncols - 1):
    die("the output tree wants a power-of-two column count, got %d" % ncols)
# spaces: TM2.b, or TM2.bR between lines wider than TM2.bR_w and longer than TM2.bR_cr
strip_b = R["TM2_bR"] if (W - R["TM2_b"] > R["TM2_bR_w"] and AH > R["TM2_bR_cr"]) else R["TM2_b"]
# a strip no wider than Slt.c (no slits), flush with the column's right side, over its output strap
strip_x0 = max(strip_b / 2, W - strip_b / 2 - R["Slt_c"])
if strip_x0 > strap_pad[0]:
    die("a column's TopMetal2 strip (at most Slt.c wide) would not cover its output strap")
tw = snap(float(conf["tree_w"]))                             # tree line width (at most Slt.c: no slits)
if tw > R["Slt_c"]:
    die("tree_w %g is wider than Slt.c and would need slits" % tw)
tm2_b = R["TM2_bR"] if tw > R["TM2_bR_w"] else R["TM2_b"]   # between the tree's levels (and the strips)
leaves = []
for c in range(ncols):
    x0, x1 = snap(c * W + strip_x0), snap((c + 1) * W - strip_b / 2)
    top.shapes(L("TopMetal2")).insert(pya.DBox(x0, 0, x1, AH))
    leaves.append(snap((x0 + x1) / 2))  # the tree enters each strip in its middle
if tw > x1 - x0:
    die("tree_w %g is wider than a column's TopMetal2 strip" % tw)
level, ybot = leaves, 0.0
while True:
    # each bar hangs TM2.b below the level above (the strips, then the bar above), on stubs
    ybar = snap(ybot - tm2_b - tw)
    if len(level) == 1:
        break
    nxt = []
    for i in range(0, len(level), 2):
        a, b = level[i], level[i + 1]
        for xc in (a, b):  # stubs down from the two children to the bar
            top.shapes(L("TopMetal2")).insert(pya.DBox(snap(xc - tw / 2), ybar, snap(xc + tw / 2), ybot))
        top.shapes(L("TopMetal2")).insert(pya.DBox(snap(a - tw / 2), ybar, snap(b + tw / 2), snap(ybar + tw)))
        nxt.append(snap((a + b) / 2))
    level, ybot = nxt, ybar
# the tab as narrow as TopMetal2 may be (TM2.a): the extraction roots the net at its lower-left corner, so a
# wider tab would put the measured feed point off the tree's axis and favour one half (a 7.2 um tab gave the
# left pair of columns 0.013 ohm less than the right, and the mirrored layout the same in its own frame)
tab_w, tab_h = snap(R["TM2_a"]), snap(R["TM2_a"])
tab = pya.DBox(snap(level[0] - tab_w / 2), snap(ybot - tab_h), snap(level[0] + tab_w / 2), ybot)
top.shapes(L("TopMetal2")).insert(tab)
# core supply: the rails of a row pair are joined to the others' by two Metal2 straps over the first
# column's tap part (the slice's left end, free of Metal2), Via1 on every rail of their net
if nrows > 1:
    m2w, sitew = tp["m2_pin_w"], tp["site_width"]
    for k, (net, y0) in enumerate((("VSS", 0.0), ("VDD", H))):
        xc = tp["m2_offset"] + k * sitew
        top.shapes(L("Metal2")).insert(pya.DBox(snap(xc - m2w / 2), 0, snap(xc + m2w / 2), AH))
        for j in range(nrows + 1):
            y = j * H
            if (j % 2 == 1) != (net == "VDD"):
                continue
            if 0 < j < nrows:
                top.shapes(L("Via1")).insert(pya.DBox(snap(xc - v_a / 2), snap(y - v_a / 2), snap(xc + v_a / 2), snap(y + v_a / 2)))
                continue
            # the array's outer rails: the cut inside the array (V1.c from the rail's inner edge) and the
            # strap's end widened to take the end-cap enclosure (V1.c1) sideways, so nothing leaves the outline
            rin = tp["rail_width"] / 2 - R["V1_c"]
            cut = pya.DBox(snap(xc - v_a / 2), snap(y - rin) if j == nrows else snap(y + rin - v_a), snap(xc + v_a / 2),
                           snap(y - rin + v_a) if j == nrows else snap(y + rin))
            top.shapes(L("Via1")).insert(cut)
            e = R["V1_c1"]
            top.shapes(L("Metal2")).insert(pya.DBox(snap(xc - v_a / 2 - e), snap(cut.bottom - R["V1_c"]) if j == nrows else 0,
                                                    snap(xc + v_a / 2 + e), AH if j == nrows else snap(cut.top + R["V1_c"])))
top.shapes(L("prBoundary")).insert(pya.DBox(0, tab.bottom, AW, AH))

# ---- pins and labels
def label(layer, net, x, y, box=None):
    if box is not None:
        top.shapes(L(layer + ".pin")).insert(box)
    top.shapes(L(layer + ".text")).insert(pya.DText(net, pya.DTrans(pya.DVector(snap(x), snap(y)))))


label("TopMetal2", "PAD", tab.center().x, tab.center().y, tab)
# supply pins: both ends of each TopMetal1 supply strap (TM1.a long), at the array's top and bottom edges
for c in range(ncols):
    t = place(0, c)
    for (a, b), net in ((strap_vdd, "VDDX"), (strap_vss, "VSSX")):
        bx = t * pya.DBox(a, 0, b, H)
        ends = (pya.DBox(bx.left, AH - R["TM1_a"], bx.right, AH), pya.DBox(bx.left, 0, bx.right, R["TM1_a"]))
        for e in ends:
            label("TopMetal1", net, e.center().x, e.center().y, e)
# core rails: one label each (the rails of all rows are one net through the slices' taps and the Metal1 rails)
label("Metal1", "VSS", W / 2, 0)
label("Metal1", "VDD", W / 2, H)
# data and enables: slice k = r * cols + c, its Metal2 pins
pins = {p["net"]: p for p in pl["pins"]}
for r in range(nrows):
    for c in range(ncols):
        k = r * ncols + c
        t = place(r, c)
        for net, pn in (("D", "D%d" % k), ("EN", "EN%d" % k)):
            b = t * pya.DBox(*pins[net]["box"])
            label("Metal2", pn, b.center().x, b.center().y, b)
ly.write(out)  # noqa: F821
print("array %s: %d x %d slices, %.3f x %.3f um" % (name, nrows, ncols, AW, AH))  # noqa: F821
