# gaslice check "lef_gds": the LEF view says what the GDS draws.
#   $PYTHON_EXE lef_gds.py lef=<gaslice.lef> dir=<gds folder>
#
# For every MACRO of the LEF, read <dir>/<macro>.gds (top cell = the macro) and require:
#   size   SIZE equals the prBoundary (189/4) box, with the prBoundary at the origin;
#   pin    every PORT rect of a PIN lies on its layer's drawn shapes (flattened, merged) and holds
#          that pin's text label (<layer>/25) inside it, i.e. the pin sits on the pin's own metal;
#   obs    every OBS rect lies on its layer's drawn shapes;
#   cover  every drawn shape of Metal1 to Metal5 is covered by the LEF's rects of that layer
#          (PORT and OBS), so a router sees all the metal the cell draws.
# Output: one line "bad <macro> <what> <text>" per finding, then "macros <n> rects <m> bad <k>".
# Exit 0 when the comparison ran, 2 on bad input.
import os
import sys

import klayout.db as pya  # the EDA python's klayout module

ARGS = dict(a.split("=", 1) for a in sys.argv[1:] if "=" in a)

LAYER = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67}
BND = (189, 4)


def fail(msg):
    sys.stderr.write("lef_gds.py: " + msg + "\n")
    sys.exit(2)


def nm(s):
    return int(round(float(s) * 1000))


def parse_lef(path):
    """{macro: {"size": (w, h), "pins": {pin: [(layer, box)]}, "obs": [(layer, box)]}} in nm."""
    try:
        toks = open(path).read().replace(";", " ; ").split()
    except OSError as e:
        fail("cannot read %s: %s" % (path, e))
    macros, i, cur, pin, layer, in_obs = {}, 0, None, None, None, False
    while i < len(toks):
        t = toks[i]
        if t == "MACRO":
            cur = macros.setdefault(toks[i + 1], {"size": None, "pins": {}, "obs": []})
            i += 2
            continue
        if cur is not None:
            if t == "SIZE":
                cur["size"] = (nm(toks[i + 1]), nm(toks[i + 3]))
                i += 4
                continue
            if t == "PIN":
                pin, in_obs = toks[i + 1], False
                cur["pins"].setdefault(pin, [])
                i += 2
                continue
            if t == "OBS":
                pin, in_obs = None, True
            elif t == "LAYER":
                layer = toks[i + 1]
                i += 2
                continue
            elif t == "RECT":
                b = pya.Box(*(nm(v) for v in toks[i + 1:i + 5]))
                (cur["obs"] if in_obs else cur["pins"][pin]).append((layer, b))
                i += 5
                continue
            elif t == "END" and i + 1 < len(toks) and macros.get(toks[i + 1]) is cur:
                cur, pin, in_obs = None, None, False
            elif t == "END" and in_obs:
                in_obs = False
        i += 1
    return macros


lef = ARGS.get("lef") or fail("missing lef=")
gdir = ARGS.get("dir") or fail("missing dir=")
macros = parse_lef(lef)
if not macros:
    fail("%s: no MACRO" % lef)
bad, nrect = [], 0
for name, m in macros.items():
    path = os.path.join(gdir, name + ".gds")
    if not os.path.exists(path):
        bad.append((name, "gds", "no " + path))
        continue
    ly = pya.Layout()
    ly.read(path)
    top = ly.cell(name)
    if top is None:
        bad.append((name, "gds", "%s has no cell %s" % (path, name)))
        continue
    to_nm = pya.ICplxTrans(ly.dbu * 1000)
    li = ly.find_layer(*BND)
    bb = pya.Box() if li is None else top.bbox_per_layer(li).transformed(to_nm)
    if m["size"] is None or bb.empty() or (bb.left, bb.bottom, bb.width(), bb.height()) != (0, 0) + m["size"]:
        bad.append((name, "size", "LEF SIZE %s, GDS prBoundary %s" % (m["size"], bb)))
    drawn, labels = {}, {}
    for ln, l in LAYER.items():
        li = ly.find_layer(l, 0)
        drawn[ln] = (pya.Region() if li is None else pya.Region(top.begin_shapes_rec(li))).transformed(to_nm).merged()
        lt = ly.find_layer(l, 25)
        labels[ln] = [] if lt is None else [
            (it.shape().text.string, it.shape().text.transformed(it.trans()).transformed(to_nm))
            for it in top.begin_shapes_rec(lt) if it.shape().is_text()]
    covered = {ln: pya.Region() for ln in LAYER}
    for pin, rects in list(m["pins"].items()) + [(None, m["obs"])]:
        what = "obs" if pin is None else "pin " + pin
        for layer, b in rects:
            nrect += 1
            if layer not in LAYER:
                bad.append((name, what, "layer %s not checked" % layer))
                continue
            covered[layer].insert(b)
            off = pya.Region(b) - drawn[layer]
            if not off.is_empty():
                bad.append((name, what, "%s rect %s not on drawn %s (%.4f um2 off)" % (layer, b, layer, off.area() / 1e6)))
            if pin is not None and not any(s == pin and b.contains(t.x, t.y) for s, t in labels[layer]):
                bad.append((name, what, "%s rect %s holds no %s label on %d/25" % (layer, b, pin, LAYER[layer])))
    for ln in LAYER:
        left = drawn[ln] - covered[ln]
        if not left.is_empty():
            bad.append((name, "cover", "%s drawn but not in the LEF: %.4f um2, e.g. %s" % (ln, left.area() / 1e6, left.bbox())))
for b in bad:
    print("bad %s %s: %s" % b)
print("macros %d rects %d bad %d" % (len(macros), nrect, len(bad)))
