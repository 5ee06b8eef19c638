# Dropping a spacing family in the solver gives a layout the kit DRC rejects, with that rule named.
# caught-by: drc
set -e; source tests/cases/lib.sh; T=$1
build/gaslice gen gsl_inv_1 --drop M1.b --out $T/inv1_noM1b.gds
expect_caught gsl_inv_1 $T/inv1_noM1b.gds "drc" | tee $T/out.txt
grep -E "drc +FAIL.*M1\.b" $T/out.txt
