# gaslice checks: build flat test layouts from cell GDS files.
# Run as  klayout -zz -rd k=v ... -r tapped.py  or  $PYTHON_EXE tapped.py k=v ...  (same arguments).
#
#   mode=tapped  tap | cell | tap, flat, top cell named after the cell (so its hand CDL is used unchanged)
#       -rd cell=<cell.gds> -rd name=<cell> -rd tap=<gsl_tap.gds> -rd out=<out.gds> [-rd taps_only=1]
#       taps_only=1: the layout is tap | tap (used for the tap cell itself)
#   mode=abut    every cell side by side between taps (row 0, y = 0 .. row_height), plus a second row
#                in reverse order mirrored about y=row_height (pya.Trans M0 at y = 2*row_height) that
#                shares the VDD rail, plus a third row in the same order mirrored about y=0 (pya.Trans M0,
#                y = -row_height .. 0) that shares the VSS rail, as OpenROAD's alternating rows do;
#                every cell meets itself across VSS. Top cell "gsl_abut"
#       [-rd tie_row=1]  (not used by the flow) adds a fourth row (R0, y = 2..3*row_height) of taps only
#                (gsl_fill_1 closing the width) sharing the VSS rail of the second row, so every cell also
#                meets the substrate tie that a tap or kit cell centres on VSS. It fails pSD.j today:
#                NMOS gates start nmos_activ_y0 = 0.40 um above the edge, the tie's pSD reaches 0.18 um
#                across it (the kit cells' gates start at 0.48 um).
#       -rd dir=<gds_dir> -rd cells=a,b,c -rd tap=<gsl_tap.gds> -rd out=<out.gds>
#       -rd row_h=<um> -rd tap_pitch=<um>  (a tap is inserted before a cell would end farther than
#       tap_pitch from the previous tap, as a placer must do; each row starts and ends with a tap)
#   mode=kit_abut  every cell beside the kit's own cells (issue 15): a row (R0, y = 0 .. row_height) of
#                kit cell | cell | kit cell | cell ... (the kit cells of kit_cells in turn), with a row of kit
#                cells only mirrored about VDD above it and one mirrored about VSS below it, each closed with
#                kit_fill to the same width; so every cell meets a kit cell on both sides and across both
#                rails (the kit cells carry their own substrate and well ties). Top cell "gsl_kit_abut".
#                Prints "cell <name> <x0> <x1>" (um, in the row) per cell, then "width_um W".
#       -rd dir=<gds_dir> -rd cells=a,b,c -rd kit=<kit stdcell .gds> -rd kit_cells=k1,k2 -rd kit_fill=<kit cell>
#       -rd row_h=<um> -rd tap=<gsl_tap.gds> -rd out=<out.gds>
#
# Cells are stepped by their prBoundary (189/4), never by the bbox. Every source cell is copied with
# copy_tree into its own fresh cell and the result is flattened, so subcell names of different
# files can never merge. Nothing is written except out.
import sys
try:
    import pya  # klayout -zz -r, or the klayout python module ($PYTHON_EXE): 1.5 s faster start-up
except ImportError:
    import klayout.db as pya
if "__file__" in globals() and not hasattr(pya, "Application"):  # plain python: k=v arguments
    for _a in sys.argv[1:]:
        if "=" in _a:
            globals()[_a.split("=", 1)[0]] = _a.split("=", 1)[1]

def fail(msg):
    sys.stderr.write("tapped.py: " + msg + "\n")
    sys.exit(2)

def var(n, d=None):
    v = globals().get(n, d)
    if v is None:
        fail("missing -rd " + n)
    return v

BND = (189, 4)

class Src:
    """One source GDS: its top cell and prBoundary box (dbu of the target layout). ly: a layout already read
    from path (the kit's library, one read for all its cells)."""
    def __init__(self, path, want=None, ly=None):
        self.ly = ly or pya.Layout()
        try:
            ly or self.ly.read(path)
        except Exception as e:
            fail("cannot read %s: %s" % (path, e))
        tops = self.ly.top_cells()
        if want is not None:
            c = self.ly.cell(want)
            if c is None:
                fail("%s has no cell named %s" % (path, want))
        else:
            if len(tops) != 1:
                fail("%s: expected one top cell, found %d" % (path, len(tops)))
            c = tops[0]
        self.cell = c
        li = self.ly.find_layer(*BND)
        bb = c.dbbox_per_layer(li) if li is not None else pya.DBox()
        if bb.empty():
            fail("%s: top cell %s has no prBoundary on 189/4" % (path, c.name))
        self.box = bb  # um

def place(top, src, x_um, y_um=0.0, mirror=False, cache={}):
    ly = top.layout()
    key = id(src)
    if key not in cache:
        nc = ly.create_cell(src.cell.name + "_src")
        nc.copy_tree(src.cell)
        cache[key] = nc
    nc = cache[key]
    dbu = ly.dbu
    # left edge of prBoundary at x_um; bottom edge at y_um (mirror: about y_um)
    dx = x_um - src.box.left
    if mirror:
        t = pya.DTrans(pya.DTrans.M0, pya.DVector(dx, y_um + src.box.bottom))
    else:
        t = pya.DTrans(pya.DVector(dx, y_um - src.box.bottom))
    top.insert(pya.DCellInstArray(nc.cell_index(), t))
    return src.box.width()

def finish(ly, top, out):
    top.flatten(-1, True)
    for c in [c.cell_index() for c in ly.each_cell()]:
        if c != top.cell_index():
            ly.delete_cell(c)
    ly.write(out)

def add_tie_row(top, srcs, names, width, row_h, tw, gdir):
    fill = ([s for s, n in zip(srcs, names) if n == "gsl_fill_1"] or [None])[0] or Src(gdir + "/gsl_fill_1.gds", "gsl_fill_1")
    x = 0.0
    while x + tw <= width + 1e-6:
        x += place(top, tap, x, 2 * row_h)
    while x + fill.box.width() <= width + 1e-6:
        x += place(top, fill, x, 2 * row_h)
    if abs(x - width) > 1e-6:
        fail("tap row %.3f um cannot match the row width %.3f um" % (x, width))

mode = var("mode")
out = var("out")
ly = pya.Layout()
ly.dbu = 0.001
tap = Src(var("tap"))

if mode == "tapped":
    name = var("name")
    top = ly.create_cell(name + "__build")
    # rows > 1: an array of mirrored row pairs (klayout/gen_array.py), its rows from y = 0 up whatever its
    # prBoundary below them holds (the PAD pin tab); a tap at both ends of every row, mirrored as the row
    nrows = int(globals().get("rows", "1"))
    row_h = float(globals().get("row_h", "0") or 0)
    if nrows > 1 and row_h <= 0:
        fail("rows > 1 needs -rd row_h")
    taps = lambda x0: [place(top, tap, x0, (r + 1) * row_h if r % 2 else r * row_h, mirror=r % 2 == 1) for r in range(nrows)][0]
    x = taps(0.0)
    if str(globals().get("taps_only", "0")) != "1":
        cell = Src(var("cell"), name)
        # an array keeps its own y = 0 (its boundary may reach below the rows); a row cell sits on its boundary
        x += place(top, cell, x, cell.box.bottom if nrows > 1 else 0.0)
    x += taps(x)
    top.name = name
    finish(ly, top, out)
    print("width_um %.3f" % x)
elif mode == "abut":
    gdir = var("dir")
    names = [n for n in var("cells").split(",") if n]
    row_h = float(var("row_h"))
    pitch = float(var("tap_pitch"))
    srcs = [Src(gdir + "/" + n + ".gds", n) for n in names]
    top = ly.create_cell("gsl_abut")
    tw = tap.box.width()
    widths = []
    # (row, order, mirrored, y passed to place): place() puts a mirrored cell's top edge at y
    for row, order, mir, y in ((0, srcs, False, 0.0), (1, list(reversed(srcs)), True, 2 * row_h),
                               (2, srcs, True, 0.0)):
        x = place(top, tap, 0.0, y, mir)
        last_tap = tw / 2
        for s in order:
            if x + s.box.width() + tw / 2 - last_tap > pitch:
                last_tap = x + tw / 2
                x += place(top, tap, x, y, mir)
            x += place(top, s, x, y, mir)
        x += place(top, tap, x, y, mir)
        widths.append(x)
    if str(globals().get("tie_row", "0")) == "1":
        add_tie_row(top, srcs, names, widths[0], row_h, tw, gdir)
    finish(ly, top, out)
    print("width_um %.3f %.3f %.3f" % tuple(widths))
elif mode == "kit_abut":
    gdir, kit, row_h = var("dir"), var("kit"), float(var("row_h"))
    srcs = [Src(gdir + "/" + n + ".gds", n) for n in var("cells").split(",") if n]
    kly = pya.Layout()
    try:
        kly.read(kit)
    except Exception as e:
        fail("cannot read %s: %s" % (kit, e))
    ks = [Src(kit, n, kly) for n in var("kit_cells").split(",") if n]
    kfill = Src(kit, var("kit_fill"), kly)
    top = ly.create_cell("gsl_kit_abut")
    x = 0.0
    for i, s in enumerate(srcs):
        x += place(top, ks[i % len(ks)], x)
        print("cell %s %.3f %.3f" % (s.cell.name, x, x + s.box.width()))
        x += place(top, s, x)
    x += place(top, ks[len(srcs) % len(ks)], x)
    width = x
    for k, y in ((1, 2 * row_h), (2, 0.0)):  # kit rows mirrored about VDD (above) and about VSS (below)
        x, i = 0.0, k
        while x + ks[i % len(ks)].box.width() <= width + 1e-6:
            x += place(top, ks[i % len(ks)], x, y, True)
            i += 1
        while x + kfill.box.width() <= width + 1e-6:
            x += place(top, kfill, x, y, True)
        if abs(x - width) > 1e-6:
            fail("kit row %.3f um cannot match the row width %.3f um" % (x, width))
    finish(ly, top, out)
    print("width_um %.3f" % width)
else:
    fail("unknown mode " + mode)
