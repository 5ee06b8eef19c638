# lef/gsl_drv.lef (the full driver array as a block, written by make) reads into OpenROAD with the kit
# platform's tech LEF, with no error or warning; it is one CLASS BLOCK macro as wide as the array's GDS,
# its driver-supply pins (VDDX, VSSX) only on Metal3 or above, its data and enable pins (D*, EN*) only on
# Metal2, and it has every pin of the array's CDL.
set -e; T=$1
n=$(awk '$1=="slices"{print $2}' driver/sizing.conf)
cell=gsl_drv$n
cat > $T/lefb.tcl <<TCL
read_lef $FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
read_lef lef/gsl_drv.lef
foreach lib [[ord::get_db] getLibs] { foreach m [\$lib getMasters] {
  puts "MACRO [\$m getName] [\$m getType] [expr [\$m getWidth]/1000.0]"
  foreach t [\$m getMTerms] { foreach p [\$t getMPins] { foreach b [\$p getGeometry] {
    puts "PIN [\$t getName] [[\$b getTechLayer] getName]" } } }
} }
exit
TCL
openroad -no_init -exit $T/lefb.tcl > $T/lefb.log 2>&1 || { cat $T/lefb.log; exit 1; }
! grep -E "^\[(ERROR|WARNING)" $T/lefb.log
grep "^MACRO" $T/lefb.log
python3 - $T/lefb.log $cell <<'PY'
import json, re, sys
log, cell = sys.argv[1], sys.argv[2]
macros, pins = [], {}
for l in open(log):
    w = l.split()
    if w[:1] == ["MACRO"]:
        macros.append(w[1:])
    elif w[:1] == ["PIN"]:
        pins.setdefault(w[1], set()).add(w[2])
assert len(macros) == 1 and macros[0][0] == cell and macros[0][1] == "BLOCK", macros
g = json.load(open("build/place/%s.json" % cell))["width"]
assert abs(float(macros[0][2]) - g) < 1e-6, (macros[0][2], g)
cdl = open("cells/%s/%s.cdl" % (cell, cell)).read()
want = re.search(r"^\.SUBCKT %s (.*)$" % cell, cdl, re.M).group(1).split()
bad = [p for p in want if p not in pins]
for p, ls in sorted(pins.items()):
    if p in ("VDDX", "VSSX") and not all(re.fullmatch(r"(Metal[3-5]|TopMetal[12])", x) for x in ls):
        bad.append("%s on %s" % (p, ls))
    if re.fullmatch(r"(D|EN)\d+", p) and ls != {"Metal2"}:
        bad.append("%s on %s" % (p, ls))
print("%s: width %s um (GDS %.3f), %d pins; VDDX %s, VSSX %s, D0 %s, EN0 %s" % (cell, macros[0][2], g, len(pins),
      sorted(pins.get("VDDX", [])), sorted(pins.get("VSSX", [])), sorted(pins.get("D0", [])), sorted(pins.get("EN0", []))))
print("bad: %s" % bad if bad else "all pins as required")
sys.exit(1 if bad else 0)
PY
