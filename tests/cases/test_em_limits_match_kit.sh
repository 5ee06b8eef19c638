# Every current-density limit of driver/em.conf is the kit's: the process specification's table 2.15
# (libs.doc/doc/SG13G2_os_process_spec.pdf, read with pdftotext at test time) holds, on the line of the
# parameter named in the limit's comment (IMAXM1, JMAXVIA2, ...), the same value, and for a metal the same
# width range ("w = a ... b" for imax, "w > a" for jmax).
set -e; T=$1
pdftotext -layout "$PDK_ROOT/ihp-sg13g2/libs.doc/doc/SG13G2_os_process_spec.pdf" $T/spec.txt
python3 - $T/spec.txt driver/em.conf <<'PY'
import re, sys
spec = open(sys.argv[1], encoding="utf-8").read().splitlines()
bad, n = [], 0
for line in open(sys.argv[2]):
    body, _, note = line.partition("#")
    w = body.split()
    if len(w) < 3 or w[1] not in ("imax", "jmax", "icut"):
        continue
    name = note.split()[0] if note.split() else ""
    hits = [s for s in spec if re.search(r"\b%s\b" % re.escape(name), s)]
    if len(hits) != 1:
        bad.append("%s: %d lines name %s in the spec" % (line.strip(), len(hits), name)); continue
    s = hits[0]
    nums = [float(x) for x in re.findall(r"(?<![\w.])(\d+(?:\.\d+)?)(?![\w.])", s.split(name, 1)[1])]
    want = float(w[2])
    ok = bool(nums) and abs(nums[0] - want) < 1e-9
    if w[1] == "imax":
        ok = ok and len(nums) >= 3 and abs(nums[1] - float(w[3])) < 1e-9 and abs(nums[2] - float(w[4])) < 1e-9
    if w[1] == "jmax" and float(w[3]) > 0:
        ok = ok and len(nums) >= 2 and abs(nums[1] - float(w[3])) < 1e-9 and "w >" in s
    if w[0].split()[0] not in s:
        ok = False
    n += 1
    print("%-10s %-5s %-6s spec: %s" % (w[0], w[1], w[2], " ".join(s.split())))
    if not ok:
        bad.append("%s: the spec says '%s'" % (line.strip(), " ".join(s.split())))
print("%d limits compared" % n)
for b in bad:
    print("MISMATCH " + b)
sys.exit(1 if bad or n < 19 else 0)
PY
