# A copy of gsl_einvn_2 with the enable (TE_B) and data (A) labels exchanged must fail, the check named,
# graded as the cell and in the tristate lab.
# caught-by: lvs,sim_tt,z_tt
set -e; source tests/cases/lib.sh; T=$1
damage build/gds/gsl_einvn_2.gds $T/einvn2_swap.gds swap_labels A,TE_B
expect_caught gsl_einvn_2 $T/einvn2_swap.gds "lvs|sim_tt|z_tt"
expect_caught tristate $T/einvn2_swap.gds "lvs|sim_tt|z_tt"
