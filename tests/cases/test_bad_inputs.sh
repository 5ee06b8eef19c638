# Wrong file, GDS without the top cell, empty layout, a pin label removed: exit 2 with a reason.
source tests/cases/lib.sh; T=$1; ok=0
echo "not a layout" > $T/notgds.gds
expect_exit 2 build/gaslice check gsl_inv_1 $T/notgds.gds || ok=1
damage build/gds/gsl_inv_1.gds $T/renamed.gds rename_top other_cell
expect_exit 2 build/gaslice check gsl_inv_1 $T/renamed.gds || ok=1
damage build/gds/gsl_inv_1.gds $T/empty.gds empty
expect_exit 2 build/gaslice check gsl_inv_1 $T/empty.gds || ok=1
damage build/gds/gsl_inv_1.gds $T/nolabel.gds drop_label A
expect_exit 2 build/gaslice check gsl_inv_1 $T/nolabel.gds || ok=1
expect_exit 2 build/gaslice check no_such_cell build/gds/gsl_inv_1.gds || ok=1
expect_exit 2 build/gaslice check gsl_inv_1 $T/does_not_exist.gds || ok=1
exit $ok
