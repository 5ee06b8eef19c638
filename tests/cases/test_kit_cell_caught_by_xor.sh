# A layout that IS a kit cell (sg13g2_inv_1 taken from the kit GDS at test time into build/, renamed
# gsl_inv_1) must be caught by kit_xor; so must the same kit cell mirrored in x.
# caught-by: kit_xor
set -e; source tests/cases/lib.sh; T=$1
damage build/gds/gsl_inv_1.gds $T/kit_inv1.gds kit_cell sg13g2_inv_1
expect_caught gsl_inv_1 $T/kit_inv1.gds "kit_xor" | tee $T/out.txt
grep -E "kit_xor +FAIL.*equal to kit cell sg13g2_inv_1" $T/out.txt
damage build/gds/gsl_inv_1.gds $T/kit_inv1_mx.gds kit_cell sg13g2_inv_1 -rd mirror=1
expect_caught gsl_inv_1 $T/kit_inv1_mx.gds "kit_xor" | tee $T/out_mx.txt
grep -E "kit_xor +FAIL.*equal to kit cell sg13g2_inv_1 \(mirrored in x\)" $T/out_mx.txt
