# Copy of the routed block's GDS for the kit LVS with text labels kept at the top cell only (geometry
# untouched), as Calibre's default TEXT DEPTH PRIMARY reads them. Why: the gaslice cells are
# tapless, so the kit deck must run flat (in deep mode each cell's NWell is a net of its own, tied to
# VDD only through gsl_tap at the top), and flat it joins every cell label into the top net's name
# ("TE_B|en_b[1]"), which its strict port check (flag_missing_ports) then cannot match to the
# netlist's port "en_b[1]". Run: klayout -zz -r block/top_labels.py -rd src=F.gds -rd top=T -rd out=G.gds
import pya

ly = pya.Layout()
ly.read(src)  # noqa: F821
t = ly.cell(top)  # noqa: F821
if t is None:
    raise RuntimeError("no top cell %s in %s" % (top, src))  # noqa: F821
n = 0
for c in ly.each_cell():
    if c.cell_index() == t.cell_index():
        continue
    for li in ly.layer_indexes():
        sh = c.shapes(li)
        texts = [s for s in sh.each(pya.Shapes.STexts)]
        n += len(texts)
        for s in texts:
            sh.erase(s)
ly.write(out)  # noqa: F821
print("top_labels: removed %d labels below %s, wrote %s" % (n, top, out))  # noqa: F821
