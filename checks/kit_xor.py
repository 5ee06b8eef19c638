# gaslice check "kit_xor": is a layout a copy of a kit standard cell?
#   $PYTHON_EXE kit_xor.py gds=<cell.gds> name=<cell> kit=<sg13g2_stdcell.gds>
#
# The footprint of a cell is its prBoundary (189/4) box. Every kit cell with the same width and
# height is compared with the cell, both in the cell's frame (prBoundary lower-left at the origin):
# XOR of Activ (1/0), GatPoly (5/0) and Metal1 (8/0), flattened and merged, once as drawn and once
# mirrored in x (about the prBoundary's vertical centre line). A cell equals a kit cell when all
# three XORs are empty in one orientation. The kit GDS is read where the kit keeps it, at run time.
# Output, one fact a line:
#   footprint <w_um> <h_um>
#   kit <kitcell> <r0|mx> <xor_um2>        per compared kit cell, the smaller of the two orientations
#   equal <kitcell> <r0|mx>                 for every equality found
#   compared <n>
# Exit 0 when the comparison ran (whatever it found), 2 on bad input.
import sys

import klayout.db as pya  # the EDA python's klayout module

ARGS = dict(a.split("=", 1) for a in sys.argv[1:] if "=" in a)

BND = (189, 4)
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}


def fail(msg):
    sys.stderr.write("kit_xor.py: " + msg + "\n")
    sys.exit(2)


def read(path):
    ly = pya.Layout()
    try:
        ly.read(path)
    except Exception as e:
        fail("cannot read %s: %s" % (path, e))
    return ly


def frame(ly, cell):
    """prBoundary box of cell in nm, or None."""
    li = ly.find_layer(*BND)
    if li is None:
        return None
    bb = cell.dbbox_per_layer(li)
    if bb.empty():
        return None
    return (round(bb.left * 1000), round(bb.bottom * 1000), round(bb.right * 1000), round(bb.top * 1000))


def regions(ly, cell, fr, mirror):
    """Flat, merged regions of the compared layers in nm, prBoundary lower-left at the origin."""
    x0, y0, x1, _ = fr  # nm
    if mirror:  # x -> x1 - x: mirrored about the vertical centre line and back onto [0, w]
        t = pya.ICplxTrans(1.0, 180, True, x1, -y0)  # M0 then 180 degrees = mirror in x
    else:
        t = pya.ICplxTrans(1.0, 0, False, -x0, -y0)
    scale = pya.ICplxTrans(ly.dbu * 1000)  # to nm
    out = {}
    for n, (l, d) in LAYERS.items():
        li = ly.find_layer(l, d)
        r = pya.Region() if li is None else pya.Region(cell.begin_shapes_rec(li))
        out[n] = r.transformed(scale).transformed(t).merged()
    return out


ly = read(ARGS.get("gds") or fail("missing gds="))
name = ARGS.get("name") or fail("missing name=")
me = ly.cell(name)
if me is None:
    fail("%s has no cell %s" % (ARGS["gds"], name))
fr = frame(ly, me)
if fr is None:
    fail("cell %s has no prBoundary on 189/4" % name)
w, h = fr[2] - fr[0], fr[3] - fr[1]
print("footprint %.3f %.3f" % (w / 1000.0, h / 1000.0))
mine = regions(ly, me, fr, False)

kly = read(ARGS.get("kit") or fail("missing kit="))
n = 0
for kc in kly.each_cell():
    kfr = frame(kly, kc)
    if kfr is None or (kfr[2] - kfr[0], kfr[3] - kfr[1]) != (w, h):
        continue
    n += 1
    best = None
    for orient, mir in (("r0", False), ("mx", True)):
        kr = regions(kly, kc, kfr, mir)
        area = sum((mine[k] ^ kr[k]).area() for k in LAYERS) / 1e6  # um2
        if best is None or area < best[1]:
            best = (orient, area)
        if area == 0:
            print("equal %s %s" % (kc.name, orient))
    print("kit %s %s %.4f" % (kc.name, best[0], best[1]))
print("compared %d" % n)
