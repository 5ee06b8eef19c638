# An inner node cut: the Metal1 the placer drew for gsl_buf_1's inner node net1 (drain strips and the
# bar to the output stage's gate contact) is erased. LVS must fail, named.
# caught-by: lvs
set -e; source tests/cases/lib.sh; T=$1
damage build/gds/gsl_buf_1.gds $T/buf1_cut.gds erase_net Metal1:net1 -rd place=build/place/gsl_buf_1.json
expect_caught gsl_buf_1 $T/buf1_cut.gds "lvs"
