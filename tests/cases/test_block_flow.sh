# The ORFS block that `make` built (block/run.sh, build/block/): it uses every row cell of cells/ORDER,
# keeps the hand-written netlist, routes with 0 router DRC, is clean in the kit DRC, matches the kit
# LVS against the netlist written from the routed design, and OpenSTA times it at tt and ss with our
# committed Liberty and no warning.
set -e; T=$1; B=build/block; R=$B/results/ihp-sg13g2/gsl_block/base
L=$B/logs/ihp-sg13g2/gsl_block/base
test -f $B/.done
cat build/reports/block.md
echo "== every row cell placed (routed CDL, taps and fillers included)"
# gsl_pdrv, gsl_slice, gsl_drv8 and gsl_drv38 joined cells/ORDER after gsl_block was built and have no Liberty
# (gsl_latn_1 and gsl_ser2_1 are clocked: no Liberty, no place in the block's netlist)
# yet; gsl_dly_1 (the slew groups' delay cell) joined later too; they are named here, not skipped
# silently, until the block takes them.
NOT_YET="gsl_pdrv gsl_dly_1 gsl_slice gsl_drv8 gsl_drv38 gsl_latn_1 gsl_ser2_1"
for c in $(grep -v '^#' cells/ORDER); do
  case " $NOT_YET " in *" $c "*) echo "$c not in gsl_block yet"; continue;; esac
  n=$(awk -v c=$c '/^.SUBCKT gsl_block /{t=1} t && /^X/ && $NF==c {n++} END{print n+0}' $B/gsl_block.cdl)
  echo "$c $n"; [ "$n" -ge 1 ]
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
