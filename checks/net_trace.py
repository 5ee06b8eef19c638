# gaslice checks: one net of a layout traced from its labels through the metals and vias, shared by
# checks/routes.py (matched output routes) and checks/em_ir.py (electromigration).
# The kit's GDS layers by name (sg13g2.lyp); Cont is not a via here: a trace stops at the device terminals.
try:
    import pya
except ImportError:
    import klayout.db as pya

METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67), ("TopMetal1", 126), ("TopMetal2", 134)]
VIAS = [("Via1", 19, "Metal1", "Metal2"), ("Via2", 29, "Metal2", "Metal3"), ("Via3", 49, "Metal3", "Metal4"),
        ("Via4", 66, "Metal4", "Metal5"), ("TopVia1", 125, "Metal5", "TopMetal1"), ("TopVia2", 133, "TopMetal1", "TopMetal2")]


def layers(ly, top):
    """Every metal and via layer of the cell, merged: name -> Region."""
    out = {}
    for name, l in [(m, l) for m, l in METALS] + [(v, l) for v, l, _, _ in VIAS]:
        li = ly.find_layer(l, 0)
        r = pya.Region() if li is None else pya.Region(top.begin_shapes_rec(li))
        r.merge()
        out[name] = r
    return out


def trace(ly, top, lay, net):
    """The net's shapes per layer (name -> Region), from every text label NET on a metal's text layer (*/25);
    None when no label of NET lies on drawn metal."""
    seed = {m: pya.Region() for m, _ in METALS}
    by_layer = {l: m for m, l in METALS}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype != 25 or info.layer not in by_layer:
            continue
        m = by_layer[info.layer]
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text() and s.text.string == net:
                p = it.trans() * s.text.trans.disp
                seed[m] += lay[m].interacting(pya.Region(pya.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
            it.next()
    if all(r.is_empty() for r in seed.values()):
        return None
    nr = dict(seed)
    nr.update({v: pya.Region() for v, _, _, _ in VIAS})
    while True:
        before = sum(r.count() for r in nr.values())
        for v, _, lo, hi in VIAS:
            nr[v] = (lay[v].interacting(nr[lo]) + lay[v].interacting(nr[hi])).merged()
            for m in (lo, hi):
                nr[m] = (nr[m] + lay[m].interacting(nr[v])).merged()
        if sum(r.count() for r in nr.values()) == before:
            return nr
