# gaslice checks: tiling of an array of identical tiles (the driver's slices), on the array's GDS.
# Run as  $PYTHON_EXE tiling.py k=v ...  (or klayout -zz -rd k=v -r tiling.py)
#   gds=<array.gds> name=<array cell> tile=<tile.gds> tile_name=<tile cell> count=<n> pins=D,EN [rows=R row_h=H]
# The pitch is the tile's own width (its prBoundary 189/4): the array must be count / rows x that wide,
# and pin <P><k> (text on a */25 layer) must sit at the same offset in tile k as <P>0 in tile 0,
# i.e. on the same Metal2 track in every tile. With rows R > 1 (klayout/gen_array.py), tile k is at row
# k // (count / R), column k % (count / R), odd rows mirrored in y about their shared rail: its pins at
# tile 0's, moved and mirrored so, and the rows end at R x row_h. Prints "key value" lines; "ok 1" when all hold.
import sys
try:
    import pya
except ImportError:
    import klayout.db as pya
if "__file__" in globals() and not hasattr(pya, "Application"):
    for _a in sys.argv[1:]:
        if "=" in _a:
            globals()[_a.split("=", 1)[0]] = _a.split("=", 1)[1]

def boundary(path, cell_name):
    ly = pya.Layout()
    ly.read(path)
    c = ly.cell(cell_name)
    if c is None:
        print("error %s has no cell %s" % (path, cell_name))
        sys.exit(0)
    li = ly.find_layer(189, 4)
    bb = c.dbbox_per_layer(li) if li is not None else pya.DBox()
    return ly, c, bb

ly, top, abox = boundary(gds, name)  # noqa: F821
_, _, tbox = boundary(tile, tile_name)  # noqa: F821
n = int(count)  # noqa: F821
nrows = int(globals().get("rows", "1"))
row_h = float(globals().get("row_h", "0") or 0)
ncols = n // nrows if nrows > 0 and n % nrows == 0 else 0
if abox.empty() or tbox.empty():
    print("error no prBoundary (189/4) in the array or the tile")
    sys.exit(0)
pitch = tbox.width()
print("pitch_um %.3f" % pitch)
bad = []
if ncols < 1:
    bad.append("%d tiles do not fill %d rows" % (n, nrows))
    ncols = max(1, n)
print("width_um %.3f %.3f" % (abox.width(), ncols * pitch))
if abs(abox.width() - ncols * pitch) > 1e-4:
    bad.append("array %.3f um wide, %d tiles of %.3f um in a row make %.3f um" % (abox.width(), ncols, pitch, ncols * pitch))
if nrows > 1 and abs(abox.top - nrows * row_h) > 1e-4:
    bad.append("array rows end at %.3f um, %d rows of %.3f um end at %.3f um" % (abox.top, nrows, row_h, nrows * row_h))
labels = {}
for li in ly.layer_indexes():
    if ly.get_info(li).datatype != 25:
        continue
    it = top.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            p = s.text.trans.disp
            p = it.dtrans() * pya.DPoint(p.x * ly.dbu, p.y * ly.dbu)
            labels.setdefault(s.text.string, []).append(p)
        it.next()
for base in pins.split(","):  # noqa: F821
    ref = labels.get(base + "0")
    if not ref:
        bad.append("no label %s0" % base)
        continue
    x0 = ref[0].x - abox.left
    y0 = ref[0].y
    for k in range(n):
        pk = labels.get("%s%d" % (base, k))
        if not pk:
            bad.append("no label %s%d" % (base, k))
            continue
        r, c = k // ncols, k % ncols
        off = pk[0].x - abox.left - c * pitch
        if abs(off - x0) > 1e-4:
            bad.append("%s%d at %.3f um into tile %d, %s0 at %.3f um (pitch %.3f um)" % (base, k, off, k, base, x0, pitch))
        if nrows > 1:
            want = (r + 1) * row_h - y0 if r % 2 else r * row_h + y0
            if abs(pk[0].y - want) > 1e-4:
                bad.append("%s%d (row %d) at y %.3f um, tile 0's pin %s at y %.3f um (row %d%s)" % (
                    base, k, r, pk[0].y, "mirrored" if r % 2 else "moved", want, r, ", mirrored" if r % 2 else ""))
for b in bad:
    print("bad " + b)
print("ok %d" % (0 if bad else 1))
