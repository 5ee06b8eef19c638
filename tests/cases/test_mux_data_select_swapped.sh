# A copy of gsl_mux2_1 with the data (A0) and select (S) labels exchanged must fail, the check named,
# graded as the cell and in the mux lab.
# caught-by: lvs,sim_tt
set -e; source tests/cases/lib.sh; T=$1
damage build/gds/gsl_mux2_1.gds $T/mux2_swap.gds swap_labels A0,S
expect_caught gsl_mux2_1 $T/mux2_swap.gds "lvs|sim_tt"
expect_caught mux $T/mux2_swap.gds "lvs|sim_tt"
