# A copy of the serialiser gsl_ser2_1 with the clock (CK) and a data (D1) label exchanged must fail,
# the check named, graded as the cell and in the serialiser lab.
# caught-by: lvs,sim_tt
set -e; source tests/cases/lib.sh; T=$1
damage build/gds/gsl_ser2_1.gds $T/ser_swap.gds swap_labels CK,D1
expect_caught gsl_ser2_1 $T/ser_swap.gds "lvs|sim_tt"
expect_caught serialiser $T/ser_swap.gds "lvs|sim_tt"
