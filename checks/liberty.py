"""Read figures of the kit's standard cells out of a Liberty file (read-only, at run time).

usage: liberty.py lib=<file.lib> arcs=<cell>:<from>:<to>[,...] slew=<ns> load=<pF>

Prints, one item per line (times in ps, caps in fF, leakage in pW):
  thresholds <slew_lower_pct> <slew_upper_pct> <input_pct> <output_pct>
  area <cell> <um2>
  cap <cell> <pin> <fF>
  delay <cell> <from> <to> <rise_ps> <fall_ps>      worst over 'when' variants of combinational arcs,
                                                    bilinear in (slew, load) on the table's own indices
  leak <cell> <all_pW> <enabled_pW|-> <tristated_pW|->
      all = cell_leakage_power; enabled / tristated = mean of the per-state values whose 'when'
      has !TE_B / TE_B (tri-state cells only; '-' when the Liberty gives no such state)
  error <text>
"""
import re
import sys


def parse(text):
    """Liberty -> nested dict nodes: {'type','args','attrs':{k:v},'groups':[...]}."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = text.replace("\\\n", " ")
    tok = re.compile(r'"[^"]*"|[{}();:,]|[^\s{}();:,"]+')
    toks = tok.findall(text)
    root = {"type": "root", "args": [], "attrs": {}, "groups": []}
    stack = [root]
    i, n = 0, len(toks)
    while i < n:
        t = toks[i]
        if t == "}":
            stack.pop()
            i += 1
            continue
        if i + 1 < n and toks[i + 1] == ":":  # simple attribute
            j = i + 2
            vals = []
            while j < n and toks[j] != ";" and toks[j] != "}":
                vals.append(toks[j])
                j += 1
            stack[-1]["attrs"][t] = " ".join(vals).strip('"')
            i = j + 1 if j < n and toks[j] == ";" else j
            continue
        if i + 1 < n and toks[i + 1] == "(":
            j = i + 2
            args = []
            while j < n and toks[j] != ")":
                if toks[j] != ",":
                    args.append(toks[j].strip('"'))
                j += 1
            j += 1
            if j < n and toks[j] == "{":
                g = {"type": t, "args": args, "attrs": {}, "groups": []}
                stack[-1]["groups"].append(g)
                stack.append(g)
                i = j + 1
            else:  # complex attribute, e.g. index_1 ("...") ;
                stack[-1]["attrs"][t] = args
                i = j + 1 if j < n and toks[j] == ";" else j
            continue
        i += 1
    return root


def nums(v):
    if isinstance(v, list):
        v = ",".join(v)
    return [float(x) for x in re.split(r"[,\s]+", v.strip()) if x]


def interp(tbl, x, y):
    i1 = nums(tbl["attrs"]["index_1"])
    i2 = nums(tbl["attrs"]["index_2"])
    vals = nums(tbl["attrs"]["values"])
    rows = [vals[k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))]

    def seg(ix, v):
        k = 0
        while k < len(ix) - 2 and v > ix[k + 1]:
            k += 1
        return k, (v - ix[k]) / (ix[k + 1] - ix[k])

    a, fa = seg(i1, x)
    b, fb = seg(i2, y)
    v0 = rows[a][b] * (1 - fb) + rows[a][b + 1] * fb
    v1 = rows[a + 1][b] * (1 - fb) + rows[a + 1][b + 1] * fb
    return v0 * (1 - fa) + v1 * fa


def main():
    kw = dict(a.split("=", 1) for a in sys.argv[1:])
    try:
        lib = parse(open(kw["lib"]).read())["groups"][0]
    except Exception as e:  # noqa: BLE001
        print("error cannot read %s: %s" % (kw.get("lib"), e))
        return 1
    slew, load = float(kw["slew"]), float(kw["load"])
    la = lib["attrs"]
    print("thresholds", la.get("slew_lower_threshold_pct_rise"), la.get("slew_upper_threshold_pct_rise"),
          la.get("input_threshold_pct_rise"), la.get("output_threshold_pct_rise"))
    cells = {g["args"][0]: g for g in lib["groups"] if g["type"] == "cell"}
    done = set()
    for arc in kw["arcs"].split(","):
        cname, frm, to = arc.split(":")
        c = cells.get(cname)
        if c is None:
            print("error no cell %s in %s" % (cname, kw["lib"]))
            continue
        if cname not in done:
            done.add(cname)
            print("area", cname, c["attrs"].get("area"))
            en, tri = [], []
            for g in c["groups"]:
                if g["type"] == "leakage_power" and "when" in g["attrs"]:
                    w = g["attrs"]["when"]
                    v = float(g["attrs"]["value"])
                    if "!TE_B" in w:
                        en.append(v)
                    elif "TE_B" in w:
                        tri.append(v)
            m = lambda v: "%.3f" % (sum(v) / len(v)) if v else "-"  # noqa: E731
            print("leak", cname, c["attrs"].get("cell_leakage_power"), m(en), m(tri))
            for p in c["groups"]:
                if p["type"] == "pin" and p["attrs"].get("direction") == "input":
                    print("cap", cname, p["args"][0], "%.3f" % (float(p["attrs"]["capacitance"]) * 1000))
        out = [p for p in c["groups"] if p["type"] == "pin" and p["args"][0] == to]
        rise = fall = None
        for p in out:
            for t in p["groups"]:
                if t["type"] != "timing" or t["attrs"].get("related_pin") != frm:
                    continue
                if t["attrs"].get("timing_type", "combinational") != "combinational":
                    continue
                for g in t["groups"]:
                    if g["type"] == "cell_rise":
                        v = interp(g, slew, load) * 1000
                        rise = v if rise is None else max(rise, v)
                    if g["type"] == "cell_fall":
                        v = interp(g, slew, load) * 1000
                        fall = v if fall is None else max(fall, v)
        if rise is None or fall is None:
            print("error no combinational arc %s -> %s in %s" % (frm, to, cname))
            continue
        print("delay", cname, frm, to, "%.2f" % rise, "%.2f" % fall)
    return 0


if __name__ == "__main__":
    sys.exit(main())
