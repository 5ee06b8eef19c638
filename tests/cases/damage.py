# Make a damaged copy of a layout at test time (never committed).
# klayout -zz -r damage.py -rd src=IN.gds -rd dst=OUT.gds -rd mode=MODE [-rd arg=...]
#   rename_top  arg=NEWNAME      the top cell gets another name
#   drop_label  arg=NET          the text label (x/25) of NET is removed
#   swap_labels arg=NET1,NET2    the labels (and pin shapes' text) of two nets are exchanged
#   empty                        a layout with the top cell but no shapes
import pya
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
elif m == "empty":
    for c in list(ly.each_cell()):
        c.clear_shapes()
        c.clear_insts()
else:
    raise SystemExit("unknown mode " + m)
ly.write(dst)  # noqa: F821
