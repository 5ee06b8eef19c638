"""Spot check of the Liberty tables against a fresh ngspice run (test_liberty_spot_ngspice.sh).

usage: liberty_spot.py out=<dir> tol=<fraction> libs=<file.lib>:<mos section>:<res section>[,...]

For every cell of each Liberty file with a timing arc, its first combinational arc (else its first
three_state_enable arc) is simulated on the cell's extracted netlist (build/runs/<cell>/ext/cell.spice)
with its own bench: a PWL input ramp whose 20-80 % time is the table's slew index 3, the load index 3
on the output, the other inputs at the first levels that pass the arc (driver supplies on the rails), a 1 ps print step, .meas
between the Liberty thresholds. Combinational: the input rises, then falls. Enable: the input goes
from its inactive to its active level once, the output preset (.ic) to the opposite rail. Every
table of the arc (delay and transition) must be within tol of its value at that point.
Clocked cells (a latch group): their first clock edge arc (rising_edge / falling_edge) instead; two
instances, one whose output rises on the edge and one whose output falls, in the first states (from
the output's function of the inputs and the latch state IQ) where the edge moves the output. The
clock starts at the latch's transparent level; for an opening edge the clock first closes and the
latch data then moves, so the latch holds the other value until the edge.
With covered=1, instead: for every arc whose Liberty cell notes that one state covers others
(`/* A0 -> X: state 0 covers 2 4 6 (within ...) */`, views/liberty/liberty.conf merge_tol), every
covered state (bit i = input i of cells/<cell>/cell.conf) is simulated the same way, so the table (the
maximum over the states run in full) is checked against a state that was only run at the probe points:
it must not exceed the table by more than tol (it may lie below it, where another state is slower).
Exit 1 on any miss or a cell without a result.
"""
import concurrent.futures as cf
import os
import re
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
    cell, lib, mos, res, frm, to, sense, kind, slew, load, vdd, temp, thr, want, out, others, side = job
    if kind in ("rising_edge", "falling_edge"):
        return edge_bench(job)
    d = os.path.join(out, os.path.basename(lib)[:-4], cell)
    os.makedirs(d, exist_ok=True)
    net = os.path.abspath("build/runs/%s/ext/cell.spice" % cell)
    sub, pp = ports(net)
    node = {"VDD": "vdd", "VDDX": "vdd", "VSS": "0", "VSSX": "0", frm: "in", to: "out"}
    node.update({i: ("vdd" if v else "0") for i, v in side.items()})  # side inputs that pass the arc
    node.update({o: "nc_" + o for o in others})  # the cell's other outputs stay open
    lo, hi, mid = thr[0] / 100 * vdd, thr[1] / 100 * vdd, thr[2] / 100 * vdd
    ramp = slew * 1e-9 / ((thr[1] - thr[0]) / 100)
    t1, settle = 0.2e-9, 15e-9
    t2 = t1 + ramp + settle
    tend = t2 + ramp + settle
    meas = []
    tr = ".meas tran s_%s TRIG v(out) VAL=%g RISE=1 TARG v(out) VAL=%g RISE=1" % ("rise_transition", lo, hi)
    tf = ".meas tran s_%s TRIG v(out) VAL=%g FALL=1 TARG v(out) VAL=%g FALL=1" % ("fall_transition", hi, lo)
    if kind == "combinational":
        # input rises at t1, falls at t2
        src = "PWL(0 0 %g 0 %g %g %g %g %g 0)" % (t1, t1 + ramp, vdd, t2, vdd, t2 + ramp)
        up, dn = ("RISE", "FALL") if sense == "positive_unate" else ("FALL", "RISE")
        meas += [".meas tran s_%s TRIG v(in) VAL=%g RISE=1 TARG v(out) VAL=%g %s=1" % ("cell_" + up.lower(), mid, mid, up),
                 ".meas tran s_%s TRIG v(in) VAL=%g FALL=1 TARG v(out) VAL=%g %s=1" % ("cell_" + dn.lower(), mid, mid, dn), tr, tf]
    else:
        # three_state_enable: negative_unate enables on a falling input
        v0 = vdd if sense == "negative_unate" else 0
        edge = "FALL" if v0 else "RISE"
        src = "PWL(0 %g %g %g %g %g)" % (v0, t1, v0, t1 + ramp, vdd - v0)
        # two instances: out preset low (can only rise), outb preset high (can only fall); the
        # side inputs decide which one the enable moves
        meas += ["X2 " + " ".join({**node, to: "outb"}.get(p, "0") for p in pp) + " " + sub,
                 "Clb outb 0 %gp" % load,
                 ".ic v(out)=0 v(outb)=%g" % vdd,
                 ".meas tran s_cell_rise TRIG v(in) VAL=%g %s=1 TARG v(out) VAL=%g RISE=1" % (mid, edge, mid),
                 ".meas tran s_cell_fall TRIG v(in) VAL=%g %s=1 TARG v(outb) VAL=%g FALL=1" % (mid, edge, mid),
                 tr, tf.replace("v(out)", "v(outb)")]
    deck = [
        "* liberty spot check %s %s -> %s (%s)" % (cell, frm, to, kind),
        ".lib cornerMOSlv.lib " + mos,
        ".lib cornerRES.lib " + res,
        ".include " + net,
        ".temp %g" % temp,
        ".option rshunt=1e12",
        "Vdd vdd 0 %g" % vdd,
        "Vin in 0 " + src,
        "X1 " + " ".join(node.get(p, "0") for p in pp) + " " + sub,
        "Cl out 0 %gp" % load,
        ".tran 1p %g" % tend,
    ] + meas + [".end"]
    open(os.path.join(d, "spot.cir"), "w").write("\n".join(deck) + "\n")
    init = open(os.path.join(KIT, "libs.tech/ngspice/.spiceinit")).read()
    open(os.path.join(d, ".spiceinit"), "w").write("set num_threads=1\n" + init)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.path.dirname(KIT))
    log = subprocess.run(["ngspice", "-b", "spot.cir"], cwd=d, env=env, capture_output=True, text=True).stdout
    open(os.path.join(d, "ngspice.log"), "w").write(log)
    got = {}
    for line in log.splitlines():
        w = line.split()
        if len(w) >= 3 and w[1] == "=" and w[0].startswith("s_"):
            got[w[0][2:]] = float(w[2]) * 1e9
    return job, got


def py_expr(e):
    return " ".join(e.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("(", " ( ").replace(")", " ) ").split())


def table_point(t, tmpl, a, b):
    """Every table of timing group t at slew index a, load index b: ({table: value}, slew, load)."""
    want, slew, load = {}, None, None
    for tb in t["groups"]:
        tm = tmpl[tb["args"][0]]["attrs"]
        i1, i2 = nums(tm["index_1"]), nums(tm["index_2"])
        want[tb["type"]] = nums(tb["attrs"]["values"])[a * len(i2) + b]
        slew, load = i1[a], i2[b]
    return want, slew, load


def edge_states(cell, to, clk, data, kind):
    """For a clock edge arc of a latch cell (enable "!clk", data_in data): {"rise": (levels, iq0),
    "fall": ...}, the first input levels (clock excluded) and the latch state before the edge for
    which the edge moves the output up / down."""
    pins = {p["args"][0]: p["attrs"] for p in cell["groups"] if p["type"] == "pin"}
    ins = [n for n, a in pins.items() if a.get("direction") == "input" and n != clk]
    fn = py_expr(pins[to]["function"])
    f = lambda env, c, iq: bool(eval(fn, {}, dict(env, **{clk: c, "IQ": iq})))  # noqa: E731,S307
    got = {}
    for k in range(1 << len(ins)):
        env = {n: (k >> i) & 1 for i, n in enumerate(ins)}
        for iq0 in (0, 1):
            if kind == "rising_edge":  # transparent before (IQ = data), holding after
                if iq0 != env[data]:
                    continue
                a, b = f(env, 0, env[data]), f(env, 1, env[data])
            else:  # holding iq0 before, transparent after
                a, b = f(env, 1, iq0), f(env, 0, env[data])
            if a != b:
                got.setdefault("rise" if b else "fall", (env, iq0))
    return got


def edge_bench(job):
    cell, lib, mos, res, clk, to, sense, kind, slew, load, vdd, temp, thr, want, out, others, side = job
    data, states = side
    d = os.path.join(out, os.path.basename(lib)[:-4], cell)
    os.makedirs(d, exist_ok=True)
    net = os.path.abspath("build/runs/%s/ext/cell.spice" % cell)
    sub, pp = ports(net)
    lo, hi, mid = thr[0] / 100 * vdd, thr[1] / 100 * vdd, thr[2] / 100 * vdd
    ramp = slew * 1e-9 / ((thr[1] - thr[0]) / 100)
    t1, settle, dr = 0.2e-9, 15e-9, 20e-12
    if kind == "rising_edge":  # the clock rises once at t1
        src = "PWL(0 0 %g 0 %g %g)" % (t1, t1 + ramp, vdd)
        td, edge = None, "RISE"
    else:  # the clock closes at t1, the data moves at td, the clock opens at t2
        td = t1 + ramp + 0.2e-9
        t2 = td + dr + 0.3e-9
        src = "PWL(0 0 %g 0 %g %g %g %g %g 0)" % (t1, t1 + ramp, vdd, t2, vdd, t2 + ramp)
        edge = "FALL"
    tend = t1 + 2 * ramp + 0.7e-9 + settle
    lines = ["Vin in 0 " + src]
    for n, (o, dirn) in enumerate((("out", "rise"), ("outb", "fall"))):
        env, iq0 = states[dirn]
        node = {"VDD": "vdd", "VSS": "0", clk: "in", to: o}
        for i, v in env.items():
            node[i] = "vdd" if v else "0"
        if td is not None:  # the data starts at the stored value and moves while the clock is high
            node[data] = "dat%d" % n
            a, b = iq0 * vdd, env[data] * vdd
            lines.append("Vd%d dat%d 0 PWL(0 %g %g %g %g %g)" % (n, n, a, td, a, td + dr, b))
        node.update({x: "nc%d_%s" % (n, x) for x in others})
        lines.append("X%d " % (n + 1) + " ".join(node.get(p, "0") for p in pp) + " " + sub)
        lines.append("C%d %s 0 %gp" % (n, o, load))
    meas = [".meas tran s_cell_rise TRIG v(in) VAL=%g %s=1 TARG v(out) VAL=%g RISE=1" % (mid, edge, mid),
            ".meas tran s_cell_fall TRIG v(in) VAL=%g %s=1 TARG v(outb) VAL=%g FALL=1" % (mid, edge, mid),
            ".meas tran s_rise_transition TRIG v(out) VAL=%g RISE=1 TARG v(out) VAL=%g RISE=1" % (lo, hi),
            ".meas tran s_fall_transition TRIG v(outb) VAL=%g FALL=1 TARG v(outb) VAL=%g FALL=1" % (hi, lo)]
    deck = ["* liberty spot check %s %s -> %s (%s)" % (cell, clk, to, kind), ".lib cornerMOSlv.lib " + mos,
            ".lib cornerRES.lib " + res, ".include " + net, ".temp %g" % temp, ".option rshunt=1e12",
            "Vdd vdd 0 %g" % vdd] + lines + [".tran 1p %g" % tend] + meas + [".end"]
    return job, run_deck(d, deck)


def run_deck(d, deck):
    open(os.path.join(d, "spot.cir"), "w").write("\n".join(deck) + "\n")
    init = open(os.path.join(KIT, "libs.tech/ngspice/.spiceinit")).read()
    open(os.path.join(d, ".spiceinit"), "w").write("set num_threads=1\n" + init)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.path.dirname(KIT))
    log = subprocess.run(["ngspice", "-b", "spot.cir"], cwd=d, env=env, capture_output=True, text=True).stdout
    open(os.path.join(d, "ngspice.log"), "w").write(log)
    got = {}
    for line in log.splitlines():
        w = line.split()
        if len(w) >= 3 and w[1] == "=" and w[0].startswith("s_"):
            got[w[0][2:]] = float(w[2]) * 1e9
    return got


def side_state(cell, to, frm):
    """Levels of the other inputs (first in binary order) for which the output's function changes
    with `frm` and the output is not tri-stated; {} if none is found (then all at 0)."""
    pins = {p["args"][0]: p["attrs"] for p in cell["groups"] if p["type"] == "pin"}
    ins = [n for n, a in pins.items() if a.get("direction") == "input" and n != frm]
    fn, ts = py_expr(pins[to].get("function", "0")), py_expr(pins[to].get("three_state", "0"))
    for k in range(1 << len(ins)):
        env = {n: (k >> i) & 1 for i, n in enumerate(ins)}
        vals = [bool(eval(fn, {}, dict(env, **{frm: v}))) for v in (0, 1)]  # noqa: S307
        if vals[0] != vals[1] and not any(eval(ts, {}, dict(env, **{frm: v})) for v in (0, 1)):  # noqa: S307
            return env
    return {}


def covered_jobs(c, notes, path, mos, res, thr, vdd, temp, tmpl, out, points):
    """Bench jobs for the covered states noted in cell c at the table points (slew, load indices)."""
    name = c["args"][0]
    if not notes:
        return []
    conf = open(os.path.join("cells", name, "cell.conf")).read()
    inputs = re.search(r"^inputs\s+(\S+)", conf, re.M).group(1).split(",")
    outs = [p["args"][0] for p in c["groups"] if p["type"] == "pin" and p["attrs"].get("direction") == "output"]
    jobs = []
    for frm, to, state in notes:
        pin = next(p for p in c["groups"] if p["type"] == "pin" and p["args"][0] == to)
        t = next(t for t in pin["groups"] if t["type"] == "timing" and t["attrs"].get("related_pin") == frm
                 and t["attrs"].get("timing_type", "combinational") == "combinational")
        side = {n: (state >> i) & 1 for i, n in enumerate(inputs) if n != frm}
        # the sense in this state (a non_unate arc is positive in some states, negative in others)
        fn = py_expr(pin["attrs"]["function"])
        rises = [bool(eval(fn, {}, dict(side, **{frm: v}))) for v in (0, 1)]  # noqa: S307
        sense = "positive_unate" if rises == [False, True] else "negative_unate"
        for a, b in points:
            want, slew, load = table_point(t, tmpl, a, b)
            jobs.append((name, path, mos, res, frm, to, sense, "combinational", slew, load, vdd, temp, thr, want,
                         os.path.join(out, "state%d_%s_%d_%d" % (state, frm, a, b)), [o for o in outs if o != to], side))
    return jobs


def main():
    kw = dict(a.split("=", 1) for a in sys.argv[1:])
    tol = float(kw["tol"])
    jobs = []
    bad_setup = []
    covered = kw.get("covered") == "1"
    # covered=1: the table points to check, "slew index,load index" separated by ";" (default 3,3)
    cpoints = [tuple(int(v) for v in p.split(",")) for p in kw.get("points", "3,3").split(";")]
    for spec in kw["libs"].split(","):
        path, mos, res = spec.split(":")
        text = open(path).read()
        lib = parse(text)["groups"][0]
        notes = {}  # cell -> [(input, output, covered state)]: every state the notes name
        cell = None
        for line in text.splitlines():
            m = re.match(r"\s*cell \((\w+)\)", line)
            if m:
                cell = m.group(1)
            m = re.match(r"\s*/\* (\w+) -> (\w+): state \d+ covers ([\d ]+) \(", line)
            if m and cell:
                notes.setdefault(cell, []).extend((m.group(1), m.group(2), int(st)) for st in m.group(3).split())
        la = lib["attrs"]
        thr = [float(la["slew_lower_threshold_pct_rise"]), float(la["slew_upper_threshold_pct_rise"]),
               float(la["input_threshold_pct_rise"])]
        vdd, temp = float(la["nom_voltage"]), float(la["nom_temperature"])
        tmpl = {g["args"][0]: g for g in lib["groups"] if g["type"] == "lu_table_template"}
        for c in lib["groups"]:
            if c["type"] != "cell":
                continue
            if covered:
                jobs += covered_jobs(c, notes.get(c["args"][0], []), path, mos, res, thr, vdd, temp, tmpl, kw["out"], cpoints)
                continue
            arc = None
            latch = [g for g in c["groups"] if g["type"] == "latch"]
            kinds = ("rising_edge", "falling_edge") if latch else ("combinational", "three_state_enable")
            for kind in kinds:
                for p in c["groups"]:
                    if p["type"] != "pin" or p["attrs"].get("direction") != "output":
                        continue
                    for t in p["groups"]:
                        if t["type"] == "timing" and t["attrs"].get("timing_type") == kind and arc is None:
                            arc = (p["args"][0], t)
            if arc is None:
                print("%s %s: no timing arc (no inputs), skipped" % (os.path.basename(path), c["args"][0]))
                continue
            to, t = arc
            want, slew, load = table_point(t, tmpl, 3, 3)
            frm, kind = t["attrs"]["related_pin"], t["attrs"]["timing_type"]
            if latch:
                data = latch[0]["attrs"]["data_in"]
                side = (data, edge_states(c, to, frm, data, kind))
                if set(side[1]) != {"rise", "fall"}:
                    print("FAIL %s %s: no states that move %s both ways on the %s" % (os.path.basename(path), c["args"][0], to, kind))
                    bad_setup.append(c["args"][0])
                    continue
            else:
                side = side_state(c, to, frm)
            jobs.append((c["args"][0], path, mos, res, frm, to, t["attrs"].get("timing_sense", ""),
                         kind, slew, load, vdd, temp, thr, want, kw["out"],
                         [p["args"][0] for p in c["groups"] if p["type"] == "pin" and p["attrs"].get("direction") == "output"
                          and p["args"][0] != to], side))
    bad = len(bad_setup)
    with cf.ThreadPoolExecutor(max_workers=os.cpu_count() or 4) as ex:
        for job, got in ex.map(bench, jobs):
            cell, path, frm, to, slew, load, want = job[0], job[1], job[4], job[5], job[8], job[9], job[13]
            compared = 0
            for k in sorted(want):
                if k not in got and job[7] == "three_state_enable":
                    print("     %s %s %s->%s %s: not exercised with the other inputs at 0" % (os.path.basename(path), cell, frm, to, k))
                    continue
                compared += 1
                if k not in got:
                    print("FAIL %s %s %s->%s %s: no ngspice result" % (os.path.basename(path), cell, frm, to, k))
                    bad += 1
                    continue
                err = got[k] / want[k] - 1
                # covered: the table is the maximum over the states run in full, so a covered state
                # must not exceed it by more than tol (it may lie below: another state sets the maximum)
                ok = err <= tol if covered else abs(err) <= tol
                bad += not ok
                print("%s %s %s %s->%s slew %g ns load %g pF %s: liberty %.4f ns, ngspice %.4f ns (%+.1f %%)" % (
                    "ok  " if ok else "FAIL", os.path.basename(path), cell, frm, to, slew, load, k, want[k], got[k], 100 * err))
            if compared < 2:
                print("FAIL %s %s %s->%s: no delay and transition compared" % (os.path.basename(path), cell, frm, to))
                bad += 1
    if covered:
        print("%d covered states checked at %d table points, %d misses" % (len(jobs) // len(cpoints), len(cpoints), bad))
    else:
        print("%d cells checked, %d misses" % (len(jobs) // max(1, len(kw["libs"].split(","))), bad))
    return 1 if bad or not jobs else 0


if __name__ == "__main__":
    sys.exit(main())
