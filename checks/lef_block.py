# gaslice checks: the tiled driver as a LEF block, from the layout alone (the tiled-driver lab's lef_block).
# Run as  $PYTHON_EXE lef_block.py gds=<array.gds> name=<cell> pins=<P1,P2,...> drv=<VDDX,VSSX> core=<VDD,VSS> out=<output pin> out_lef=<file.lef>
# Writes one CLASS BLOCK macro: SIZE = the prBoundary (189/4), the layout's origin at FOREIGN's offset; every
# pin = the pin shape (<metal>/2) under each of its text labels (text on <metal>/25), else the drawn metal
# there, as rectangles; every other drawn Metal1..TopMetal2 shape an obstruction.
# Then judges the pin layers a block user relies on: the driver supply (drv) only on Metal3 or above, the
# core supply (core) on Metal1, every other pin (data, enables) on Metal2 except the output, which may be on
# Metal2, Metal3 or TopMetal2 (the driver's pad tab). Prints "key value" lines: "bad <pin> ..." per finding,
# "ok 1" when none.
import sys
try:
    import pya
except ImportError:
    import klayout.db as pya
for _a in sys.argv[1:]:
    if "=" in _a:
        globals()[_a.split("=", 1)[0]] = _a.split("=", 1)[1]

METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67), ("TopMetal1", 126), ("TopMetal2", 134)]
ly = pya.Layout()
ly.read(gds)  # noqa: F821
top = ly.cell(name)  # noqa: F821
if top is None:
    print("bad - no cell %s in %s" % (name, gds))  # noqa: F821
    print("ok 0")
    sys.exit(0)
dbu = ly.dbu
want = [p for p in pins.split(",") if p]  # noqa: F821
drvs = [p for p in drv.split(",") if p]  # noqa: F821
cores = [p for p in core.split(",") if p]  # noqa: F821

li_b = ly.find_layer(189, 4)
bb = pya.Region(top.begin_shapes_rec(li_b)).bbox() if li_b is not None else pya.Box()
if bb.empty():
    print("bad - no prBoundary (189/4) in %s" % name)  # noqa: F821
    print("ok 0")
    sys.exit(0)


def um(v):
    return "%.3f" % (v * dbu)


def rect(b):
    b = b.moved(-bb.left, -bb.bottom)
    return "RECT %s %s %s %s ;" % (um(b.left), um(b.bottom), um(b.right), um(b.top))


metal = {}
for m, l in METALS:
    li = ly.find_layer(l, 0)
    r = pya.Region() if li is None else pya.Region(top.begin_shapes_rec(li))
    r.merge()
    metal[m] = r
# pin shapes: the merged metal polygon under each label of a wanted pin
pinshape = {}  # pin -> {metal: Region}
for m, l in METALS:
    li = ly.find_layer(l, 25)
    if li is None:
        continue
    it = top.begin_shapes_rec(li)
    while not it.at_end():
        sh = it.shape()
        if sh.is_text() and sh.text.string in want:
            p = it.trans() * sh.text.trans * pya.Point(0, 0)
            at = pya.Region(pya.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
            lp = ly.find_layer(l, 2)
            hit = (pya.Region(top.begin_shapes_rec(lp)) & metal[m]).interacting(at) if lp is not None else pya.Region()
            if hit.is_empty():
                hit = metal[m].interacting(at)
            if not hit.is_empty():
                pinshape.setdefault(sh.text.string, {}).setdefault(m, pya.Region())
                pinshape[sh.text.string][m] += hit
        it.next()

bad = []
for p in want:
    if p not in pinshape:
        bad.append("%s no label on drawn metal (a block pin needs a shape)" % p)
        continue
    layers = set(pinshape[p])
    if p in drvs:
        if not layers <= {"Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"}:
            bad.append("%s on %s: the driver supply must enter on Metal3 or above" % (p, ",".join(sorted(layers))))
    elif p in cores:
        if layers != {"Metal1"}:
            bad.append("%s on %s: the core supply is the Metal1 rail" % (p, ",".join(sorted(layers))))
    elif p == out:  # noqa: F821
        if not layers <= {"Metal2", "Metal3", "TopMetal2"}:
            bad.append("%s on %s: the output on Metal2, Metal3 or TopMetal2" % (p, ",".join(sorted(layers))))
    elif layers != {"Metal2"}:
        bad.append("%s on %s: data and enable pins on Metal2" % (p, ",".join(sorted(layers))))

o = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
     "MACRO %s" % name, "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN %s %s %s ;" % (name, um(-bb.left), um(-bb.bottom)),  # noqa: F821
     "  SIZE %s BY %s ;" % (um(bb.width()), um(bb.height())), "  SYMMETRY X Y ;"]
used = {m: pya.Region() for m, _ in METALS}
for p in want:
    if p not in pinshape:
        continue
    use = "POWER" if p in (drvs[:1] + cores[:1]) else "GROUND" if p in (drvs[1:] + cores[1:]) else "SIGNAL"
    dirn = "INOUT" if use != "SIGNAL" or p == out else "INPUT"  # noqa: F821
    o += ["  PIN %s" % p, "    DIRECTION %s ;" % dirn, "    USE %s ;" % use, "    PORT"]
    for m in sorted(pinshape[p]):
        o.append("      LAYER %s ;" % m)
        for b in pinshape[p][m].each_merged():
            o.append("        " + rect(b.bbox()))
        used[m] += pinshape[p][m]
    o += ["    END", "  END %s" % p]
o.append("  OBS")
for m, _ in METALS:
    rest = metal[m] - used[m]
    if rest.is_empty():
        continue
    o.append("    LAYER %s ;" % m)
    for b in rest.each_merged():
        o.append("      " + rect(b.bbox()))
o += ["  END", "END %s" % name, "", "END LIBRARY", ""]  # noqa: F821
open(out_lef, "w").write("\n".join(o))  # noqa: F821
print("pins %d" % len(pinshape))
for b in bad:
    print("bad " + b)
print("ok %d" % (0 if bad else 1))
