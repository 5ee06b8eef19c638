# Merge every cell of cells/ORDER (build/gds/<cell>.gds) into one library GDS for the flow's
# ADDITIONAL_GDS. Each cell's PCell sub-cells ("nmos", "pmos", ...) are renamed <cell>_<sub>, as the
# same names carry different devices in different cells and a stream-in merges cells by name.
# Run: klayout -zz -r block/merge_gds.py -rd order=cells/ORDER -rd gds=build/gds -rd out=build/gds/gaslice.gds
import os
import pya

names = [l.strip() for l in open(order) if l.strip() and not l.startswith("#")]  # noqa: F821
lib = pya.Layout()
lib.dbu = 0.001
for name in names:
    src = pya.Layout()
    src.read(os.path.join(gds, name + ".gds"))  # noqa: F821
    top = src.cell(name)
    if top is None or src.dbu != lib.dbu:
        raise RuntimeError("%s.gds: no top cell %s or dbu %g" % (name, name, src.dbu))
    for c in list(src.each_cell()):
        if c.cell_index() != top.cell_index():
            c.name = name + "_" + c.name
        if lib.has_cell(c.name):
            raise RuntimeError("cell name %s twice" % c.name)
    lib.create_cell(name).copy_tree(top)
lib.write(out)  # noqa: F821
print("wrote %s: %d cells" % (out, lib.cells()))  # noqa: F821
