# An unretimed serialiser: the plain mux gsl_mux2_1 renamed gsl_ser2_1 with its pins relabelled
# (A0 -> D0, A1 -> D1, S -> CK), so D1 reaches the mux without the latch and changes while it is
# selected. The clocked simulation's glitch check must name it (LVS fails too: no latch).
# caught-by: glitch
set -e; source tests/cases/lib.sh; T=$1
damage build/gds/gsl_mux2_1.gds $T/a.gds rename_top gsl_ser2_1
damage $T/a.gds $T/b.gds swap_labels A0,D0
damage $T/b.gds $T/c.gds swap_labels A1,D1
damage $T/c.gds $T/plain_mux.gds swap_labels S,CK
expect_caught gsl_ser2_1 $T/plain_mux.gds "glitch"
