# Draw one gaslice cell from the solver's placement file with the kit's SG13_dev PCells.
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r gen_cell.py \
#        -rd placement=build/place/<cell>.json -rd out=build/gds/<cell>.gds
import json, os, sys
import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import template as T


def die(msg):
    """Stop with the message on stderr and exit code 1 (KLayout's -r exits 0 on SystemExit with a string)."""
    sys.stderr.write(str(msg) + "\n")
    sys.exit(1)


tp = T.load()
pl = json.load(open(placement))  # noqa: F821 (set by -rd)
ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell(pl["cell"])

def L(name):
    l, d = T.LAYERS[name]
    return ly.layer(l, d)

def box(x0, y0, x1, y1):
    return pya.DBox(x0, y0, x1, y1)

W, H = pl["width"], pl["height"]
rw = tp["rail_width"] / 2
# rails, wells, implant band, boundary: the template's, identical in every cell so rows abut
for net, y in (("VSS", tp["vss_rail_y"]), ("VDD", tp["vdd_rail_y"])):
    top.shapes(L("Metal1")).insert(box(0, y - rw, W, y + rw))
    top.shapes(L("Metal1.pin")).insert(box(0, y - rw, W, y + rw))
    top.shapes(L("Metal1.text")).insert(pya.DText(net, pya.DTrans(pya.DVector(W / 2, y))))
top.shapes(L("NWell")).insert(box(0, tp["nwell_y0"], W, tp["nwell_y1"]))
if pl.get("kind") != "tap":  # the tap's N+ NWell tie sits where the band would end
    # the band stays EXTB.c away from every poly resistor's EXTBlock: the placer lists the cut x-ranges
    x = 0.0
    for c0, c1 in sorted(pl.get("psd_cuts", [])) + [(W, W)]:
        if c0 > x:
            top.shapes(L("pSD")).insert(box(x, tp["psd_y0"], c0, tp["psd_y1"]))
        x = max(x, c1)
top.shapes(L("prBoundary")).insert(box(0, 0, W, H))

for p in pl["pcells"]:
    if p["pcell"] in ("rppd", "rsil"):  # poly resistor: body along y, origin at the body's lower-left corner
        params = {"w": "%gu" % p["w"], "l": "%gu" % p["l"], "m": "1"}
    else:
        params = {"model": p["model"], "w": "%gu" % p["w"], "l": "%gu" % p["l"], "ng": "1", "m": "1"}
    pc = ly.create_cell(p["pcell"], "SG13_dev", params)
    if pc is None:
        die("SG13_dev PCell %s not found: set KLAYOUT_PATH to the kit's klayout folder" % p["pcell"])
    tr = pya.DTrans(pya.DVector(p["x"], p["y"])) * pya.DTrans(int(p.get("rot", 0)) // 90, False, 0.0, 0.0)
    top.insert(pya.DCellInstArray(pc.cell_index(), tr))

for r in pl["rects"]:
    top.shapes(L(r["layer"])).insert(box(*r["box"]))
for p in pl["pins"]:
    b = box(*p["box"])
    top.shapes(L(p["layer"] + ".pin")).insert(b)
    top.shapes(L(p["layer"] + ".text")).insert(pya.DText(p["net"], pya.DTrans(pya.DVector(b.center().x, b.center().y))))

ly.write(out)  # noqa: F821
