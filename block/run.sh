#!/usr/bin/env bash
# Build and check the gsl_block: merge the cells' GDS, run ORFS (ihp-sg13g2 + gaslice), write the
# routed netlist as CDL, time it at tt and ss with OpenSTA, run the kit DRC and LVS on the routed GDS.
# Everything lands in build/block/; build/reports/block.md sums it up. Exit 1 when a check fails.
#   block/run.sh [JOBS]            (make runs it; GSL_LIB_TT / GSL_LIB_SS override the Liberty)
set -uo pipefail
: "${FLOW_HOME:?set FLOW_HOME to OpenROAD-flow-scripts flow/ folder}"
cd "$(dirname "$0")/.."
JOBS=${1:-$(nproc)}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3} TMPDIR=${TMPDIR:-/tmp}
LIB_TT=${GSL_LIB_TT:-$PWD/lib/gaslice_tt_1p20V_25C.lib}
LIB_SS=${GSL_LIB_SS:-$PWD/lib/gaslice_ss_1p08V_125C.lib}
KIT=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech
B=build/block R=build/block/results/ihp-sg13g2/gsl_block/base
rm -rf $B; mkdir -p $B build/reports
times=""
step() {  # step NAME LOG cmd...: run, keep its output in LOG, record its wall time
  local name=$1 log=$2 s=$(date +%s.%N) rc; shift 2
  "$@" > "$log" 2>&1; rc=$?
  times+=$(awk -v n="$name" -v a=$s -v b=$(date +%s.%N) 'BEGIN{printf "| %s | %.0f s |\\n", n, b-a}')
  [ $rc -eq 0 ] || { echo "block: $name failed (rc $rc), see $log"; tail -20 "$log"; }
  return $rc
}
for f in "$LIB_TT" "$LIB_SS"; do [ -f "$f" ] || { echo "block: no Liberty $f"; exit 1; }; done

step "merge cell GDS" $B/merge_gds.log klayout -zz -r block/merge_gds.py -rd order=cells/ORDER \
  -rd gds=build/gds -rd out=build/gds/gaslice.gds || exit 1
step "ORFS flow" $B/flow.log make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=$PWD/block/config.mk \
  WORK_HOME=$PWD/$B NUM_CORES=$JOBS GSL_LIB_TT="$LIB_TT" GSL_LIB_SS="$LIB_SS" || exit 1
step "write CDL" $B/write_cdl.log env GSL_ODB=$R/6_final.odb GSL_CELLS=cells GSL_CDL=$B/gsl_block.cdl \
  openroad -no_init -exit block/write_cdl.tcl || exit 1
for c in tt ss; do
  lib=$LIB_TT; [ $c = ss ] && lib=$LIB_SS
  step "sta $c" $B/sta_$c.log env GSL_LIB="$lib" GSL_RESULTS=$R GSL_SDC=block/constraint.sdc \
    sta -no_init -exit block/sta.tcl || exit 1
done
mkdir -p $B/drc $B/lvs
step "kit DRC" $B/drc/drc.log "$PYTHON_EXE" $KIT/drc/run_drc.py --path=$R/6_final.gds --topcell=gsl_block \
  --no_density --mp=$JOBS --run_dir=$B/drc/out
drc_rc=$?
step "LVS layout" $B/lvs/top_labels.log klayout -zz -r block/top_labels.py -rd src=$R/6_final.gds \
  -rd top=gsl_block -rd out=$B/gsl_block_lvs.gds || exit 1
step "kit LVS" $B/lvs/lvs.log "$PYTHON_EXE" $KIT/lvs/run_lvs.py --layout=$B/gsl_block_lvs.gds \
  --netlist=$PWD/$B/gsl_block.cdl --topcell=gsl_block --run_dir=$B/lvs/out
lvs_rc=$?

# ---- grade
python3 checks/drc_count.py $B/drc/out > $B/drc/count.txt
drc_total=$(awk '$1=="total"{print $2}' $B/drc/count.txt)
"$PYTHON_EXE" checks/lvs_grade.py $B/lvs/out/gsl_block_lvs.lvsdb > $B/lvs/grade.txt 2>&1
lvs_ok=0
grep -q "Congratulations! Netlists match." $B/lvs/out/gsl_block_lvs.log 2>/dev/null && grep -q "^all_match 1" $B/lvs/grade.txt \
  && [ $lvs_rc -eq 0 ] && lvs_ok=1
route_drc=$(grep -a -o "Number of violations = [0-9]*" $B/logs/ihp-sg13g2/gsl_block/base/5_2_route.log | tail -1 | awk "{print \$NF}")
sta_warn=$(grep -ciE "warning|error" $B/sta_tt.log $B/sta_ss.log | awk -F: '{s+=$2} END {print s}')
slack() { awk -v k="$2" '$0 ~ "worst slack "k {print $4}' $B/sta_$1.log; }
ok=1
[ "$route_drc" = 0 ] || ok=0; [ "$drc_total" = 0 ] && [ $drc_rc -eq 0 ] || ok=0; [ $lvs_ok = 1 ] || ok=0; [ "$sta_warn" = 0 ] || ok=0
{
  echo "# gsl_block (ORFS, ihp-sg13g2 + gaslice)"
  echo
  echo "| check | result |"
  echo "|---|---|"
  echo "| routed netlist (write_cdl) | $(awk '/^.SUBCKT gsl_block /{t=1} t && /^X/{n++; m[$NF]=1} END{printf "%d instances of %d masters", n, length(m)}' $B/gsl_block.cdl) |"
  echo "| router DRC (detailed_route) | ${route_drc:-?} violations |"
  echo "| kit DRC (run_drc.py --no_density) | ${drc_total:-?} errors |"
  echo "| kit LVS (run_lvs.py, flat) vs write_cdl netlist | $([ $lvs_ok = 1 ] && echo match || echo MISMATCH) |"
  echo "| OpenSTA warnings/errors (tt, ss) | $sta_warn |"
  echo "| worst slack max/min, tt | $(slack tt max) / $(slack tt min) ns |"
  echo "| worst slack max/min, ss | $(slack ss max) / $(slack ss min) ns |"
  echo
  echo "| step | wall time |"
  echo "|---|---|"
  printf "$times"
  echo
  echo "block: $([ $ok = 1 ] && echo PASS || echo FAIL)"
} > build/reports/block.md
cat build/reports/block.md
[ $ok = 1 ]
