"""Read tech/gaslice.tmpl (the template's one file) for the KLayout scripts."""
import os

def load(path=None):
    if path is None:
        path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tech", "gaslice.tmpl")
    t = {}
    with open(path) as f:
        for line in f:
            line = line.split("#", 1)[0].split()
            if len(line) >= 2:
                try:
                    t[line[0]] = float(line[1])
                except ValueError:
                    t[line[0]] = line[1]
    return t

# The kit's GDS layer numbers, by the kit's layer names (sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "Metal2": (10, 0), "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "NWell": (31, 0), "prBoundary": (189, 4),
    "Via3": (49, 0), "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
    "Via4": (66, 0), "Metal5": (67, 0), "Metal5.pin": (67, 2), "Metal5.text": (67, 25),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopMetal1.pin": (126, 2), "TopMetal1.text": (126, 25),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "TopMetal2.pin": (134, 2), "TopMetal2.text": (134, 25),
}
