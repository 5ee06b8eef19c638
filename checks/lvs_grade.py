# gaslice checks: grade a kit LVS run from its .lvsdb (run with $PYTHON_EXE, which has klayout.db).
#   python lvs_grade.py <file.lvsdb>
# Prints "pair <layout> <schematic> <status>" per circuit pair, the mismatching nets/devices of
# non-matching pairs (at most 10 each), and finally "all_match 1|0". The C++ side also requires the
# log line "Congratulations! Netlists match." (run_lvs.py exits 0 on a mismatch).
import sys
import klayout.db as db

l = db.LayoutVsSchematic()
try:
    l.read(sys.argv[1])
except Exception as e:
    print("error cannot read lvsdb: %s" % str(e).splitlines()[0])
    print("all_match 0")
    sys.exit(0)
x = l.xref()
ok = True
n = 0
nm = lambda o: o.name if o is not None else "-"
dn = lambda d: (d.expanded_name() if d is not None else "-")
for cp in x.each_circuit_pair():
    n += 1
    st = str(cp.status())
    print("pair %s %s %s" % (nm(cp.first()), nm(cp.second()), st))
    # Topology can match while labels sit on the wrong nets (e.g. A and Y swapped on an inverter):
    # the deck's strict port mode then fails the run; name the nets here so the report says why.
    k = 0
    for np in x.each_net_pair(cp):
        a, b = np.first(), np.second()
        if a is not None and b is not None and a.name and b.name and a.name.upper() != b.name.upper() \
                and not a.name.startswith("$") and k < 10:
            print("  label %s on schematic net %s" % (a.name, b.name))
            k += 1
    if st != "Match":
        ok = False
        k = 0
        for np in x.each_net_pair(cp):
            if str(np.status()) not in ("Match", "MatchWithWarning") and k < 10:
                print("  net %s %s %s" % (np.first().expanded_name() if np.first() else "-",
                                          np.second().expanded_name() if np.second() else "-", np.status()))
                k += 1
        k = 0
        for dp in x.each_device_pair(cp):
            if str(dp.status()) != "Match" and k < 10:
                print("  device %s %s %s" % (dn(dp.first()), dn(dp.second()), dp.status()))
                k += 1
        k = 0
        for pp in x.each_pin_pair(cp):
            if str(pp.status()) != "Match" and k < 10:
                print("  pin %s %s %s" % (pp.first().expanded_name() if pp.first() else "-",
                                          pp.second().expanded_name() if pp.second() else "-", pp.status()))
                k += 1
if n == 0:
    ok = False
print("all_match %d" % (1 if ok else 0))
