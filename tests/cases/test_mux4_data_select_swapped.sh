# A copy of gsl_mux4_1 with a data (A1, first level) and a select (S1, second level) label exchanged
# must fail, the check named, graded as the cell and in the mux lab.
# caught-by: lvs,sim_tt
set -e; source tests/cases/lib.sh; T=$1
damage build/gds/gsl_mux4_1.gds $T/mux4_swap.gds swap_labels A1,S1
expect_caught gsl_mux4_1 $T/mux4_swap.gds "lvs|sim_tt"
expect_caught mux $T/mux4_swap.gds "lvs|sim_tt"
