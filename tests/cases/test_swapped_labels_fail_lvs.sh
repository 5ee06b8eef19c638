# Two pins of an asymmetric cell swapped (buffer A <-> X): LVS must fail and be named.
# caught-by: lvs
set -e; source tests/cases/lib.sh; T=$1
damage build/gds/gsl_buf_1.gds $T/buf1_swap.gds swap_labels A,X
expect_caught gsl_buf_1 $T/buf1_swap.gds "lvs"
