# Make a damaged copy of a layout at test time (never committed).
# klayout -zz -r damage.py -rd src=IN.gds -rd dst=OUT.gds -rd mode=MODE [-rd arg=...]
#   rename_top  arg=NEWNAME      the top cell gets another name
#   drop_label  arg=NET          the text label (x/25) of NET is removed
#   swap_labels arg=NET1,NET2    the labels (and pin shapes' text) of two nets are exchanged
#   empty                        a layout with the top cell but no shapes
#   short_res   [arg=N]          a Metal1 strip across the N-th (default first) poly resistor's body,
#                                from its lower head pad to its upper one: the series resistor is shorted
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
elif m == "short_res":
    pr = ly.find_layer(128, 0)  # PolyRes: the resistor body of the rppd/rsil PCell
    bodies = []
    for it in top.begin_shapes_rec(pr) if pr is not None else []:
        bodies.append(it.shape().dbbox().transformed(it.dtrans()))
    bodies.sort(key=lambda b: (b.left, b.bottom))
    if not bodies:
        raise SystemExit("short_res: no poly resistor (PolyRes 128/0) in " + src)  # noqa: F821
    b = bodies[int(a or 0)]
    # the PCell's head pads sit 0.13-0.43 um beyond the body: 0.2 um reaches into both
    top.shapes(ly.layer(8, 0)).insert(pya.DBox(b.center().x - 0.08, b.bottom - 0.2, b.center().x + 0.08, b.top + 0.2))
else:
    raise SystemExit("unknown mode " + m)
ly.write(dst)  # noqa: F821
