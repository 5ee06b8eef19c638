# A leakier copy of the full driver array, made now: a Metal1 strip across the first long-L pull-up
# switch finger (tests/cases/damage.py short_mos), so that slice's pull-up stays on when disabled (a
# leakage path the kit cell does not have). `build/gaslice check` must fail it with leak_standby named.
set -e; source tests/cases/lib.sh; T=$1
n=$(awk '$1=="slices"{print $2}' driver/sizing.conf)
L=$(awk '$1=="pu_pmos_l"{print $2}' driver/sizing.conf)
damage build/gds/gsl_drv$n.gds $T/drv_leaky.gds short_mos "$L"
expect_caught gsl_drv$n $T/drv_leaky.gds "leak_standby" --only leak_standby
