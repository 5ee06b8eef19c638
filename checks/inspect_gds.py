# gaslice checks: facts about one GDS for input validation.
# Run as  klayout -zz -rd k=v ... -r inspect_gds.py  or  $PYTHON_EXE inspect_gds.py k=v ...
#   -rd gds=<file> -rd name=<expected top cell> -rd grid_nm=5
# Prints one "key value..." line per fact; exit code 0 even for bad input (the C++ side judges).
#   tops <name> ...          top cells
#   has_cell 0|1             a cell named like the cell exists
#   shapes <n>               shapes under that cell (recursive)
#   label <layer>/<dt> <text> one line per text label under that cell
#   offgrid <n> <x_um> <y_um> shapes/instances with a coordinate off the grid (first one given)
#   dbu <um>
#   layer <layer>/<dt> <n>   shape count per layer (recursive)
#   boundary <x0> <y0> <x1> <y1>  prBoundary (189/4) box of that cell, um (none: no line)
import sys
try:
    import pya  # klayout -zz -r, or the klayout python module ($PYTHON_EXE): 1.5 s faster start-up
except ImportError:
    import klayout.db as pya
if "__file__" in globals() and not hasattr(pya, "Application"):  # plain python: k=v arguments
    for _a in sys.argv[1:]:
        if "=" in _a:
            globals()[_a.split("=", 1)[0]] = _a.split("=", 1)[1]

gds = globals().get("gds")
name = globals().get("name")
grid = int(globals().get("grid_nm", "5"))
ly = pya.Layout()
try:
    ly.read(gds)
except Exception as e:
    print("error cannot read as GDS: %s" % str(e).splitlines()[0])
    sys.exit(0)
print("dbu %g" % ly.dbu)
print("tops " + " ".join(c.name for c in ly.top_cells()))
c = ly.cell(name) if name else None
print("has_cell %d" % (1 if c is not None else 0))
if c is None:
    sys.exit(0)
g = grid * 1e-3 / ly.dbu  # grid in dbu
def on(v):
    r = v / g
    return abs(r - round(r)) < 1e-6
n = 0
bad = 0
first = None
for li in ly.layer_indexes():
    info = ly.get_info(li)
    nl = 0
    it = c.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        t = it.trans()
        n += 1
        nl += 1
        if s.is_text():
            tx = s.text.transformed(t)
            print("label %d/%d %s" % (info.layer, info.datatype, tx.string))
            pts = [pya.Point(tx.x, tx.y)]
        elif s.is_box():
            b = s.box.transformed(t)
            pts = [b.p1, b.p2]
        elif s.is_path():
            pts = list(s.path.transformed(t).each_point())
        elif s.is_polygon() or s.is_simple_polygon():
            p = s.polygon.transformed(t)
            pts = list(p.each_point_hull())
            for h in range(p.holes()):
                pts += list(p.each_point_hole(h))
        else:
            pts = []
        for p in pts:
            if not (on(p.x) and on(p.y)):
                bad += 1
                if first is None:
                    first = (p.x * ly.dbu, p.y * ly.dbu)
                break
        it.next()
    if nl:
        print("layer %d/%d %d" % (info.layer, info.datatype, nl))
print("shapes %d" % n)
_bl = ly.find_layer(189, 4)
_bb = c.dbbox_per_layer(_bl) if _bl is not None else pya.DBox()
if not _bb.empty():
    print("boundary %.4f %.4f %.4f %.4f" % (_bb.left, _bb.bottom, _bb.right, _bb.top))
if bad:
    print("offgrid %d %.4f %.4f" % (bad, first[0], first[1]))
else:
    print("offgrid 0")
