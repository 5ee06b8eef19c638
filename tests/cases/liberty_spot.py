"""Spot check of the Liberty tables against a fresh ngspice run (test_liberty_spot_ngspice.sh).

usage: liberty_spot.py out=<dir> tol=<fraction> libs=<file.lib>:<mos section>:<res section>[,...]

For every cell of each Liberty file with a combinational arc, the first such arc is simulated on
the cell's extracted netlist (build/runs/<cell>/ext/cell.spice) with its own bench: a PWL input ramp
whose 20-80 % time is the table's slew index 3, the load index 3 on the output, the other inputs
at 0 V, a 1 ps print step, .meas between the Liberty thresholds. cell_rise, cell_fall,
rise_transition and fall_transition must be within tol of the table value at that point.
Exit 1 on any miss or a cell without a result.
"""
import concurrent.futures as cf
import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "checks"))
from liberty import nums, parse  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")


def ports(netlist):
    text = open(netlist).read().replace("\n+", " ")
    for line in text.splitlines():
        w = line.split()
        if w and w[0].lower() == ".subckt":
            return w[1], w[2:]
    raise RuntimeError("no .subckt in " + netlist)


def bench(job):
    cell, lib, mos, res, frm, to, sense, slew, load, vdd, temp, thr, want, out = job
    d = os.path.join(out, os.path.basename(lib)[:-4], cell)
    os.makedirs(d, exist_ok=True)
    net = os.path.abspath("build/runs/%s/ext/cell.spice" % cell)
    sub, pp = ports(net)
    node = {"VDD": "vdd", "VSS": "0", frm: "in", to: "out"}
    lo, hi, mid = thr[0] / 100 * vdd, thr[1] / 100 * vdd, thr[2] / 100 * vdd
    ramp = slew * 1e-9 / ((thr[1] - thr[0]) / 100)
    t1, settle = 0.2e-9, 15e-9
    t2 = t1 + ramp + settle
    tend = t2 + ramp + settle
    up, dn = ("RISE", "FALL") if sense == "positive_unate" else ("FALL", "RISE")
    deck = [
        "* liberty spot check %s %s -> %s" % (cell, frm, to),
        ".lib cornerMOSlv.lib " + mos,
        ".lib cornerRES.lib " + res,
        ".include " + net,
        ".temp %g" % temp,
        ".option rshunt=1e12",
        "Vdd vdd 0 %g" % vdd,
        "Vin in 0 PWL(0 0 %g 0 %g %g %g %g %g 0)" % (t1, t1 + ramp, vdd, t2, vdd, t2 + ramp),
        "X1 " + " ".join(node.get(p, "0") for p in pp) + " " + sub,
        "Cl out 0 %gp" % load,
        ".tran 1p %g" % tend,
        # input rises at t1: the output goes `up`; it falls at t2: the output goes `dn`
        ".meas tran s_a TRIG v(in) VAL=%g RISE=1 TARG v(out) VAL=%g %s=1" % (mid, mid, up),
        ".meas tran s_b TRIG v(in) VAL=%g FALL=1 TARG v(out) VAL=%g %s=1" % (mid, mid, dn),
        ".meas tran s_tr TRIG v(out) VAL=%g RISE=1 TARG v(out) VAL=%g RISE=1" % (lo, hi),
        ".meas tran s_tf TRIG v(out) VAL=%g FALL=1 TARG v(out) VAL=%g FALL=1" % (hi, lo),
        ".end",
    ]
    open(os.path.join(d, "spot.cir"), "w").write("\n".join(deck) + "\n")
    init = open(os.path.join(KIT, "libs.tech/ngspice/.spiceinit")).read()
    open(os.path.join(d, ".spiceinit"), "w").write("set num_threads=1\n" + init)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.path.dirname(KIT))
    log = subprocess.run(["ngspice", "-b", "spot.cir"], cwd=d, env=env, capture_output=True, text=True).stdout
    open(os.path.join(d, "ngspice.log"), "w").write(log)
    m = {}
    for line in log.splitlines():
        w = line.split()
        if len(w) >= 3 and w[1] == "=" and w[0].startswith("s_"):
            m[w[0]] = float(w[2]) * 1e9
    got = {}
    if "s_a" in m and "s_b" in m:
        got["cell_rise"] = m["s_a"] if up == "RISE" else m["s_b"]
        got["cell_fall"] = m["s_b"] if up == "RISE" else m["s_a"]
    if "s_tr" in m:
        got["rise_transition"] = m["s_tr"]
    if "s_tf" in m:
        got["fall_transition"] = m["s_tf"]
    return job, got


def main():
    kw = dict(a.split("=", 1) for a in sys.argv[1:])
    tol = float(kw["tol"])
    jobs = []
    for spec in kw["libs"].split(","):
        path, mos, res = spec.split(":")
        lib = parse(open(path).read())["groups"][0]
        la = lib["attrs"]
        thr = [float(la["slew_lower_threshold_pct_rise"]), float(la["slew_upper_threshold_pct_rise"]),
               float(la["input_threshold_pct_rise"])]
        vdd, temp = float(la["nom_voltage"]), float(la["nom_temperature"])
        tmpl = {g["args"][0]: g for g in lib["groups"] if g["type"] == "lu_table_template"}
        for c in lib["groups"]:
            if c["type"] != "cell":
                continue
            arc = None
            for p in c["groups"]:
                if p["type"] != "pin" or p["attrs"].get("direction") != "output":
                    continue
                for t in p["groups"]:
                    if t["type"] == "timing" and t["attrs"].get("timing_type") == "combinational" and arc is None:
                        arc = (p["args"][0], t)
            if arc is None:
                print("%s %s: no combinational arc (no inputs), skipped" % (os.path.basename(path), c["args"][0]))
                continue
            to, t = arc
            want = {}
            slew = load = None
            for tb in t["groups"]:
                tm = tmpl[tb["args"][0]]["attrs"]
                i1, i2 = nums(tm["index_1"]), nums(tm["index_2"])
                vals = nums(tb["attrs"]["values"])
                want[tb["type"]] = vals[3 * len(i2) + 3]
                slew, load = i1[3], i2[3]
            jobs.append((c["args"][0], path, mos, res, t["attrs"]["related_pin"], to, t["attrs"]["timing_sense"],
                         slew, load, vdd, temp, thr, want, kw["out"]))
    bad = 0
    with cf.ThreadPoolExecutor(max_workers=os.cpu_count() or 4) as ex:
        for job, got in ex.map(bench, jobs):
            cell, path, frm, to, slew, load, want = job[0], job[1], job[4], job[5], job[7], job[8], job[12]
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                if k not in got:
                    print("FAIL %s %s %s->%s %s: no ngspice result" % (os.path.basename(path), cell, frm, to, k))
                    bad += 1
                    continue
                err = got[k] / want[k] - 1
                ok = abs(err) <= tol
                bad += not ok
                print("%s %s %s %s->%s slew %g ns load %g pF %s: liberty %.4f ns, ngspice %.4f ns (%+.1f %%)" % (
                    "ok  " if ok else "FAIL", os.path.basename(path), cell, frm, to, slew, load, k, want[k], got[k], 100 * err))
    print("%d cells checked, %d misses" % (len(jobs) // max(1, len(kw["libs"].split(","))), bad))
    return 1 if bad or not jobs else 0


if __name__ == "__main__":
    sys.exit(main())
