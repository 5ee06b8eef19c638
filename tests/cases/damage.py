# Make a damaged copy of a layout at test time (never committed).
# klayout -zz -r damage.py -rd src=IN.gds -rd dst=OUT.gds -rd mode=MODE [-rd arg=...]
#   rename_top  arg=NEWNAME      the top cell gets another name
#   drop_label  arg=NET          the text label (x/25) of NET is removed
#   swap_labels arg=NET1,NET2    the labels (and pin shapes' text) of two nets are exchanged
#   empty                        a layout with the top cell but no shapes
#   widen       arg=X_UM         one site (0.48 um) of empty row inserted at x = X_UM of the top cell:
#                                shapes right of it move, shapes across it stretch (rails, wells,
#                                stripes, buses), so one tile of an array becomes one site too wide
#   short_res   [arg=N]          a Metal1 strip over the N-th (default first, from the left) poly
#                                resistor, from one head contact to the other: the resistor is shorted
#   short_mos   arg=L_UM             a Metal1 strip across the first (from the left) MOS finger of gate
#                                length L_UM (GatPoly width), from its source contact to its drain
#                                contact: that switch is shorted (on in every state)
#   erase_net   arg=LAYER:NET    (-rd place=build/place/<cell>.json) every top-level shape of LAYER
#                                that the placer drew for NET is erased; prints "erased N"
#   kit_cell    arg=KITCELL      the kit standard cell KITCELL (read from $PDK_ROOT), flattened, as
#                                a new layout whose top cell is named like src's top cell
#                                (-rd mirror=1: mirrored in x, back onto its prBoundary)
#   grow_boundary arg=UM         only the prBoundary (189/4) of the top cell made UM wider to the right
#   offgrid                      one box of the top cell moved by one database unit (1 nm): off the 5 nm grid
#   thin_tree   arg=W_UM         the driver array's output tree (every TopMetal2 shape of the top cell below y = 0,
#                                but the pin tab) narrowed to W_UM: a bar (wider than tall) to its bottom W_UM, a stub
#                                (taller than wide) to W_UM about its centre line; the tree stays connected
#   narrow_in   arg=LAYER:W_UM:X0,Y0,X1,Y1  every top-level box of LAYER inside the box (um), taller than wide,
#                                narrowed to W_UM about its centre line (a vertical strap made thinner); prints "narrowed N"
#   erase_in    arg=LAYER:X0,Y0,X1,Y1  every top-level shape of LAYER (kit layer name, datatype 0) inside the box
#                                (um) is erased; prints "erased N" (e.g. one slice's Via4 cuts: its output path
#                                to the pad then runs through its neighbour's)
import pya
import sys


def die(msg):
    """Stop with the message on stderr and exit code 1 (KLayout's -r exits 0 on SystemExit with a string)."""
    sys.stderr.write(str(msg) + "\n")
    sys.exit(1)


def flatten_tiles():
    """An array of instanced tiles (gsl_slice in gsl_drv<n>): flattened down to the PCells, so that a damage
    reaches inside one tile (the first tile from the left then holds the first finger)."""
    def tiles():
        return [i for i in top.each_inst() if i.cell.name.startswith("gsl_")]
    if not tiles():
        return
    while tiles():  # a tile may hold tiles of its own: one level at a time, down to the devices
        for inst in tiles():
            inst.flatten(1)
    for c in [c for c in ly.top_cells() if c.cell_index() != top.cell_index()]:
        ly.prune_cell(c.cell_index(), -1)  # the tile and what only it used (the devices stay, top uses them)


ly = pya.Layout()
ly.read(src)  # noqa: F821
top = ly.top_cell()
m = mode  # noqa: F821
a = globals().get("arg", "")
texts = [li for li in ly.layer_indexes() if ly.get_info(li).datatype == 25]
if m == "rename_top":
    top.name = a
elif m == "drop_label":
    for li in texts:
        for s in list(top.shapes(li).each()):
            if s.is_text() and s.text.string == a:
                top.shapes(li).erase(s)
elif m == "swap_labels":
    n1, n2 = a.split(",")
    for li in texts:
        for s in list(top.shapes(li).each()):
            if s.is_text() and s.text.string in (n1, n2):
                t = s.text.dup()
                t.string = n2 if t.string == n1 else n1
                s.text = t
elif m == "erase_net":
    import json
    lname, net = a.split(":")
    gds_layer = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0)}
    li = ly.find_layer(*gds_layer[lname])
    dbu = ly.dbu
    want = {pya.DBox(*r["box"]).to_itype(dbu) for r in json.load(open(place))["rects"]  # noqa: F821
            if r["layer"] == lname and r["net"] == net}
    n = 0
    for s in list(top.shapes(li).each()):
        if s.is_box() and s.box in want:
            top.shapes(li).erase(s)
            n += 1
    print("erased %d" % n)
    if n == 0:
        die("no %s shape of %s found" % (lname, net))
elif m == "kit_cell":
    import os
    kit = pya.Layout()
    kit.read(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
    out = pya.Layout()
    out.dbu = kit.dbu
    c = out.create_cell(top.name)
    c.copy_tree(kit.cell(a))
    c.flatten(True)
    if globals().get("mirror"):
        bnd = c.bbox_per_layer(out.layer(189, 4))
        c.transform(pya.Trans(pya.Trans.M90, bnd.left + bnd.right, 0))
    ly = out
elif m == "empty":
    for c in list(ly.each_cell()):
        c.clear_shapes()
        c.clear_insts()
elif m == "short_res":
    # the head contacts of each rppd/rsil PCell instance; the strip joins their centres
    cont = ly.find_layer(6, 0)
    heads = []
    # every rppd/rsil PCell at any depth (an array instances its slices), with its placement in the top cell
    it = pya.RecursiveInstanceIterator(ly, top)
    while not it.at_end():
        c = it.inst_cell()
        tr = it.dtrans() * it.inst_dtrans()
        it.next()
        if c.basic_name() not in ("rppd", "rsil") and not c.name.startswith(("rppd", "rsil")):
            continue
        pts = [s.dbbox().transformed(tr).center() for s in c.shapes(cont).each()]
        if len(pts) == 2:
            heads.append(sorted(pts, key=lambda p: (p.x, p.y)))
    heads.sort(key=lambda h: (h[0].x, h[0].y))
    if not heads:
        die("short_res: no poly resistor PCell in " + src)  # noqa: F821
    p0, p1 = heads[int(a or 0)]
    hw = 0.08
    top.shapes(ly.layer(8, 0)).insert(pya.DBox(min(p0.x, p1.x) - hw, min(p0.y, p1.y) - hw, max(p0.x, p1.x) + hw, max(p0.y, p1.y) + hw))
elif m == "short_mos":
    flatten_tiles()
    cont, gat = ly.find_layer(6, 0), ly.find_layer(5, 0)
    want = round(float(a) / ly.dbu)
    fingers = []
    for inst in top.each_inst():
        c = inst.cell
        if c.basic_name() not in ("pmos", "nmos") and not c.name.startswith(("pmos", "nmos")):
            continue
        g = [s.bbox() for s in c.shapes(gat).each()]
        if not any(b.width() == want for b in g):
            continue
        pts = [s.dbbox().transformed(inst.dcplx_trans).center() for s in c.shapes(cont).each()]
        xs = sorted(set(round(p.x, 3) for p in pts))
        if len(xs) >= 2:
            ys = [p.y for p in pts]
            fingers.append((xs[0], xs[-1], min(ys), max(ys)))
    if not fingers:
        die("short_mos: no MOS finger of L = %s um in %s" % (a, src))  # noqa: F821
    x0, x1, y0, y1 = sorted(fingers)[0]
    hw = 0.08
    top.shapes(ly.layer(8, 0)).insert(pya.DBox(x0 - hw, (y0 + y1) / 2 - hw, x1 + hw, (y0 + y1) / 2 + hw))
elif m == "widen":
    x = float(a)
    d = 0.48
    flatten_tiles()  # the site opens inside the tile
    for li in ly.layer_indexes():
        for sh in list(top.shapes(li).each()):
            if sh.is_text():
                if sh.text.trans.disp.x * ly.dbu >= x:
                    sh.transform(pya.DTrans(pya.DVector(d, 0)))
                continue
            b = sh.dbbox()
            if b.left >= x:
                sh.transform(pya.DTrans(pya.DVector(d, 0)))
            elif b.right > x:
                if not sh.is_box():
                    die("widen: a non-box shape crosses x = %g" % x)
                sh.dbox = pya.DBox(b.left, b.bottom, b.right + d, b.top)
    # PCell instances go with their origin (a PCell's own well/implant margin may reach over the
    # boundary between two parts)
    for inst in list(top.each_inst()):
        if inst.dcplx_trans.disp.x >= x:
            inst.transform(pya.DTrans(pya.DVector(d, 0)))
elif m == "grow_boundary":
    bl = ly.find_layer(189, 4)
    boxes = [s for s in top.shapes(bl).each() if s.is_box()] if bl is not None else []
    if not boxes:
        die("grow_boundary: no prBoundary box in the top cell")
    b = boxes[0].dbox
    boxes[0].dbox = pya.DBox(b.left, b.bottom, b.right + float(a), b.top)
elif m == "offgrid":
    moved = False
    for li in ly.layer_indexes():
        for s in top.shapes(li).each():
            if s.is_box():
                s.box = s.box.moved(1, 1)
                moved = True
                break
        if moved:
            break
    if not moved:
        die("offgrid: no box in the top cell")
elif m == "thin_tree":
    w = float(a)
    li = ly.find_layer(134, 0)
    n = 0
    tab_pin = [s.dbbox() for s in top.shapes(ly.find_layer(134, 2)).each()] if ly.find_layer(134, 2) is not None else []
    for s in list(top.shapes(li).each()):
        b = s.dbbox()
        if b.top > 1e-6 or any(b == p for p in tab_pin):
            continue
        if b.width() >= b.height():
            s.dbox = pya.DBox(b.left, b.bottom, b.right, b.bottom + w)
        else:
            cx = b.center().x
            s.dbox = pya.DBox(cx - w / 2, b.bottom, cx + w / 2, b.top)
        n += 1
    print("thinned %d" % n)
    if not n:
        die("thin_tree: no TopMetal2 tree below y = 0")
elif m == "narrow_in":
    layers = {"Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
    name, w, box = a.split(":")
    w = float(w)
    win = pya.DBox(*[float(v) for v in box.split(",")]).enlarged(ly.dbu, ly.dbu)  # edges on the window count as inside
    li = ly.find_layer(layers[name], 0)
    n = 0
    for s in list(top.shapes(li).each()) if li is not None else []:
        b = s.dbbox()
        if s.is_box() and win.contains(b.p1) and win.contains(b.p2) and b.height() > b.width():
            g = 0.005  # the kit's grid: both new edges on it
            x0 = round((b.center().x - w / 2) / g) * g
            s.dbox = pya.DBox(x0, b.bottom, x0 + round(w / g) * g, b.top)
            n += 1
    print("narrowed %d" % n)
    if not n:
        die("narrow_in: no %s strap inside %s" % (name, win))
elif m == "erase_in":
    layers = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
              "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134}
    name, box = a.split(":")
    win = pya.DBox(*[float(v) for v in box.split(",")]).enlarged(ly.dbu, ly.dbu)  # edges on the window count as inside
    li = ly.find_layer(layers[name], 0)
    gone = [s for s in top.shapes(li).each() if win.contains(s.dbbox().p1) and win.contains(s.dbbox().p2)] if li is not None else []
    for s in gone:
        top.shapes(li).erase(s)
    print("erased %d" % len(gone))
    if not gone:
        die("erase_in: no %s shape inside %s" % (name, win))
else:
    die("unknown mode " + m)
ly.write(dst)  # noqa: F821
