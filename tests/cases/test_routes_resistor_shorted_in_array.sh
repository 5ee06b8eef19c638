# An 8-slice array with the series resistor of its first slice shorted (a Metal1 strip over the rppd,
# drawn by script) must fail, with the matched-output-routes check named: that slice's output path
# gains Metal1 the other slices do not have.
set -e; source tests/cases/lib.sh; T=$1
damage build/gds/gsl_drv8.gds $T/drv8_short.gds short_res
expect_caught gsl_drv8 $T/drv8_short.gds "routes" --only routes
