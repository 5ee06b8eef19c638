# The block's kit LVS is not blind: the routed netlist with the data inputs of two taps swapped
# (u_tap0 takes b1 and u_tap1 takes i1, see block/gsl_block.v) must fail against the routed layout.
set -e; T=$1; B=build/block
KIT=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech
sed -e 's/^Xu_tap0 i1 /Xu_tap0 b1 /' -e 's/^Xu_tap1 b1 /Xu_tap1 i1 /' \
  $B/gsl_block.cdl > $T/swapped.cdl
! cmp -s $B/gsl_block.cdl $T/swapped.cdl
diff $B/gsl_block.cdl $T/swapped.cdl || true
"${PYTHON_EXE:-/opt/eda/bin/python3}" $KIT/lvs/run_lvs.py --layout=$B/gsl_block_lvs.gds --netlist="$(realpath $T/swapped.cdl)" --topcell=gsl_block \
  --run_dir=$T/lvs_swap > $T/lvs_swap.log 2>&1 || true
grep "Netlists don't match" $T/lvs_swap/gsl_block_lvs.log
! grep -q "Congratulations" $T/lvs_swap/gsl_block_lvs.log
"${PYTHON_EXE:-/opt/eda/bin/python3}" checks/lvs_grade.py $T/lvs_swap/gsl_block_lvs.lvsdb | tee $T/lvs_swap_grade.txt
grep -qx "all_match 0" $T/lvs_swap_grade.txt
