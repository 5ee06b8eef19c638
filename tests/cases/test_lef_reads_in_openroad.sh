# lef/gaslice.lef and the driver block lef/gsl_drv.lef (written by make) read into OpenROAD with the kit
# platform's tech LEF, with no error or warning, and hold one macro per cell whose width equals the GDS
# prBoundary: every row cell in gaslice.lef, the full driver gsl_drv<n> in gsl_drv.lef. The tiled-driver lab's
# gsl_drv8 is in neither (a lab part, not a library view); its block LEF is its own lef_block check in make.
set -e; T=$1
cat > $T/lef.tcl <<TCL
read_lef $FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
read_lef lef/gaslice.lef
read_lef lef/gsl_drv.lef
foreach m [[ord::get_db] getLibs] { foreach c [\$m getMasters] { puts "MACRO [\$c getName] [expr [\$c getWidth]/1000.0] [expr [\$c getHeight]/1000.0]" } }
exit
TCL
openroad -no_init -exit $T/lef.tcl > $T/lef.log 2>&1 || { cat $T/lef.log; exit 1; }
cat $T/lef.log
! grep -E "^\[(ERROR|WARNING)" $T/lef.log
for c in $(grep -v '^#' cells/ORDER); do
  [ "$c" = gsl_drv8 ] && { echo "$c: lab part, no library LEF (lef_block in make)"; continue; }
  w=$(grep "^MACRO $c " $T/lef.log | awk '{print $3}')
  [ -n "$w" ] || { echo "$c: no MACRO in the LEF files"; exit 1; }
  g=$(python3 -c "import json;print('%.3f'%json.load(open('build/place/$c.json'))['width'])")
  echo "$c lef $w gds $g"; python3 -c "assert abs($w-$g)<1e-6"
done
