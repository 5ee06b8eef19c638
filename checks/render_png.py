# gaslice checks: a PNG of a graded layout with the kit DRC's violations marked, for the lab report.
#   klayout -zz -r render_png.py -rd gds=<file> -rd cell=<name> -rd out=<png>
#           [-rd drc_dir=<run_drc.py run folder>] [-rd dx=<um>] [-rd notes=<text;text>]
# The DRC ran on tap | cell | tap, the cell dx um to the right; markers are shifted back into the
# cell's own frame. Each violation is drawn as a box on layer 1000/0 ("violation", red) with the
# rule name as text beside it; the notes (failing checks) are written above the cell.
# Layer colours from the kit's sg13g2.lyp. Writes only out.
import glob, os, sys
import pya


def die(msg):
    """Stop with the message on stderr and exit code 1 (KLayout's -r exits 0 on SystemExit with a string)."""
    sys.stderr.write(str(msg) + "\n")
    sys.exit(1)


gds = globals()["gds"]
cell = globals()["cell"]
out = globals()["out"]
drc_dir = globals().get("drc_dir", "")
dx = float(globals().get("dx", "0"))
notes = [n for n in globals().get("notes", "").split(";") if n]

ly = pya.Layout()
ly.read(gds)
top = ly.cell(cell)
if top is None:
    die("no cell " + cell)
for c in [c.cell_index() for c in ly.each_cell()]:
    if c != top.cell_index() and c not in top.called_cells():
        ly.delete_cell(c)
bb = top.dbbox()
mark = ly.layer(pya.LayerInfo(1000, 0, "violation"))
note = ly.layer(pya.LayerInfo(1000, 1, "notes"))
shift = pya.DVector(-dx, 0)
n = 0
files = sorted(glob.glob(os.path.join(drc_dir, "*_full.lyrdb"))) if drc_dir else []
if files:
    rdb = pya.ReportDatabase("drc")
    rdb.load(files[0])
    for item in rdb.each_item():
        rule = rdb.category_by_id(item.category_id()).name().strip("'")
        for v in item.each_value():
            if v.is_edge_pair():
                b = v.edge_pair().bbox()
            elif v.is_polygon():
                b = v.polygon().bbox()
            elif v.is_box():
                b = v.box()
            elif v.is_edge():
                b = v.edge().bbox()
            else:
                continue
            b = b.moved(shift).enlarged(0.03, 0.03)
            top.shapes(mark).insert(b)
            top.shapes(mark).insert(pya.DText(rule, pya.DTrans(pya.DVector(b.right, b.top))))
            n += 1
for k, t in enumerate(notes):
    top.shapes(note).insert(pya.DText(t, pya.DTrans(pya.DVector(bb.left, bb.top + 0.3 + 0.35 * k))))

lv = pya.LayoutView()
lv.set_config("background-color", "#ffffff")
lv.set_config("text-color", "#000000")
lv.set_config("default-text-size", "0.25")
lv.set_config("grid-visible", "false")
idx = lv.create_layout(False)
lv.cellview(idx).layout().assign(ly)
lv.cellview(idx).cell = lv.cellview(idx).layout().cell(cell)
lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.exists(lyp):
    lv.load_layer_props(lyp)
lv.add_missing_layers()
it = lv.begin_layers()
while not it.at_end():
    p = it.current()
    if p.source_layer == 1000:
        q = p.dup()
        q.fill_color = 0xff0000 if p.source_datatype == 0 else 0x000000
        q.frame_color = q.fill_color
        q.dither_pattern = 0 if p.source_datatype == 0 else 1
        q.width = 2
        q.visible = True
        lv.set_layer_properties(it, q)
    it.next()
lv.max_hier()
lv.zoom_box(bb.enlarged(0.6, 0.6 + 0.35 * len(notes)))
lv.save_image(out, 1200, 900)
print("markers %d" % n)
