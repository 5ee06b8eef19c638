# A copy of the pull-down segment with its series resistor shorted (a Metal1 strip from one head of
# the rppd to the other, drawn by script) must fail, with the series-resistor check named (as the
# cell and in the segment lab).
set -e; source tests/cases/lib.sh; T=$1
damage build/gds/gsl_segpd.gds $T/segpd_short.gds short_res
expect_caught gsl_segpd $T/segpd_short.gds "series_r"
expect_caught segment $T/segpd_short.gds "series_r"
