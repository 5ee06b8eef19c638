# The ORFS block that `make` built (block/run.sh, build/block/): it uses every row cell of cells/ORDER,
# keeps the hand-written netlist, routes with 0 router DRC, is clean in the kit DRC, matches the kit
# LVS against the netlist written from the routed design, and OpenSTA times it at tt and ss with our
# committed Liberty and no warning.
set -e; T=$1; B=build/block; R=$B/results/ihp-sg13g2/gsl_block/base
L=$B/logs/ihp-sg13g2/gsl_block/base
test -f $B/.done
cat build/reports/block.md
echo "== every row cell placed (routed CDL, taps and fillers included)"
# Every cell of cells/ORDER must be in the routed block, but for those named here with a reason.
# Arrays (cell.conf `kind array`: gsl_drv8, gsl_drv<n>) are not row cells: they are macros of tiled
# gsl_slice (no Liberty entry of their own; gsl_drv<n> has its block LEF lef/gsl_drv.lef) that a user
# places as a macro; gsl_slice, the row cell they are made of, is in the block.
# A new row cell joins the block with one instance line in block/gsl_block.v.
not_row() {  # not_row CELL: prints the reason if CELL is not required in the block
  grep -qx "kind array" cells/$1/cell.conf && echo "kind array: a macro of tiled gsl_slice, not a row cell"
  return 0
}
for c in $(grep -v '^#' cells/ORDER); do
  why=$(not_row $c)
  if [ -n "$why" ]; then echo "$c not required: $why"; continue; fi
  n=$(awk -v c=$c '/^.SUBCKT gsl_block /{t=1} t && /^X/ && $NF==c {n++} END{print n+0}' $B/gsl_block.cdl)
  echo "$c $n"
  [ "$n" -ge 1 ] || { echo "FAIL: row cell $c is not in the routed block (add one line to block/gsl_block.v)"; exit 1; }
done
echo "== the routed netlist is block/gsl_block.v"
python3 block/same_netlist.py block/gsl_block.v $R/6_final.v
echo "== rows of GslSite only"
grep -q "Added [0-9]* rows of [0-9]* site GslSite" $L/2_1_floorplan.log
! grep -E "rows of [0-9]* site [^G]" $L/2_1_floorplan.log
echo "== router DRC"
v=$(grep -a -o "Number of violations = [0-9]*" $L/5_2_route.log | tail -1); echo "$v"
[ "$v" = "Number of violations = 0" ]
[ ! -s $B/reports/ihp-sg13g2/gsl_block/base/5_route_drc.rpt ]
echo "== kit DRC"
python3 checks/drc_count.py $B/drc/out | tee $T/block_drc.txt
grep -qx "total 0" $T/block_drc.txt
echo "== kit LVS (log and lvsdb)"
grep "Congratulations! Netlists match." $B/lvs/out/gsl_block_lvs.log
"${PYTHON_EXE:-/opt/eda/bin/python3}" checks/lvs_grade.py $B/lvs/out/gsl_block_lvs.lvsdb | tee $T/block_lvs.txt
grep -qx "all_match 1" $T/block_lvs.txt
echo "== OpenSTA: the committed Liberty, both corners, no warning"
grep -q "read_liberty .*$PWD/lib/gaslice_tt_1p20V_25C.lib" $L/2_1_floorplan.log
for c in tt ss; do
  grep "worst slack" $B/sta_$c.log
  ! grep -iE "warning|error" $B/sta_$c.log
done
