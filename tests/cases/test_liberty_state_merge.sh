# Side states of an arc that differ only in logical don't-cares are characterised once when the probe
# points show them within merge_tol (views/liberty/liberty.conf) of a state run in full; each Liberty
# cell names what covers what. Checks, in every lib/*.lib: each covered state differs from its state
# only in inputs other than the arc's, with a stated spread <= merge_tol; and electrically distinct
# states stay apart: gsl_mux4_1's S0 -> X states (up to 7-21 % apart in timing at the probe points,
# every pair over 1 % in some quantity, measured: the unselected first-level mux moves with S0) are all
# characterised in full, while A0..A3 -> X are covered.
set -e; T=$1
python3 - <<'PY'
import glob, re
tol = None
for l in open("views/liberty/liberty.conf"):
    w = l.split("#")[0].split()
    if w and w[0] == "merge_tol": tol = float(w[1])
assert tol is not None and tol > 0, "no merge_tol in views/liberty/liberty.conf"
for f in sorted(glob.glob("lib/gaslice_*.lib")):
    cell, n, arcs = None, 0, set()
    inputs = {}
    for l in open(f):
        m = re.match(r"\s*cell \((\w+)\)", l)
        if m:
            cell = m.group(1)
            conf = open("cells/%s/cell.conf" % cell).read()
            mm = re.search(r"^inputs\s+(\S+)", conf, re.M)
            inputs = mm.group(1).split(",") if mm else []
        m = re.match(r"\s*/\* (\w+) -> (\w+): state (\d+) covers ([\d ]+) \(within ([\d.]+) % at the probe points\) \*/", l)
        if not m: continue
        pin, rep, covered, spread = m.group(1), int(m.group(3)), [int(s) for s in m.group(4).split()], float(m.group(5))
        k = inputs.index(pin)
        assert spread <= tol, f"{f} {cell} {pin}: spread {spread} % over merge_tol {tol} %"
        for s in covered:
            assert not ((s ^ rep) >> k) & 1 and not (s >> k) & 1, f"{f} {cell} {pin}: state {s} switches the arc input"
        arcs.add((cell, pin)); n += len(covered)
    print(f"{f}: {n} states covered, in {len(arcs)} arcs")
    assert ("gsl_mux4_1", "S0") not in arcs, f"{f}: a gsl_mux4_1 S0 -> X state was covered by another"
    for p in ("A0", "A1", "A2", "A3"):
        assert ("gsl_mux4_1", p) in arcs, f"{f}: gsl_mux4_1 {p} -> X: no state covered (the probe spread was over merge_tol?)"
PY
