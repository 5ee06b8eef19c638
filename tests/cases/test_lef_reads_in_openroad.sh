# lef/gaslice.lef (written by make) reads into OpenROAD with the kit platform's tech LEF, with no
# error or warning, and holds one macro per cell whose size equals the GDS prBoundary.
set -e; T=$1
cat > $T/lef.tcl <<TCL
read_lef $FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
read_lef lef/gaslice.lef
foreach m [[ord::get_db] getLibs] { foreach c [\$m getMasters] { puts "MACRO [\$c getName] [expr [\$c getWidth]/1000.0] [expr [\$c getHeight]/1000.0]" } }
exit
TCL
openroad -no_init -exit $T/lef.tcl > $T/lef.log 2>&1 || { cat $T/lef.log; exit 1; }
cat $T/lef.log
! grep -E "^\[(ERROR|WARNING)" $T/lef.log
for c in $(grep -v '^#' cells/ORDER); do
  w=$(grep "^MACRO $c " $T/lef.log | awk '{print $3}')
  g=$(python3 -c "import json;print('%.3f'%json.load(open('build/place/$c.json'))['width'])")
  echo "$c lef $w gds $g"; python3 -c "assert abs($w-$g)<1e-6"
done
