# Wrong file, GDS without the top cell, empty layout, a pin label removed, a shape off the 5 nm
# grid: exit 2 with a reason, for a cell check and for a lab check alike.
source tests/cases/lib.sh; T=$1; ok=0
echo "not a layout" > $T/notgds.gds
damage build/gds/gsl_inv_1.gds $T/renamed.gds rename_top other_cell
damage build/gds/gsl_inv_1.gds $T/empty.gds empty
damage build/gds/gsl_inv_1.gds $T/nolabel.gds drop_label A
damage build/gds/gsl_inv_1.gds $T/offgrid.gds offgrid
for target in gsl_inv_1 template; do
  for f in notgds renamed empty nolabel offgrid does_not_exist; do
    expect_exit 2 build/gaslice check $target $T/$f.gds || ok=1
  done
done
expect_exit 2 build/gaslice check no_such_cell build/gds/gsl_inv_1.gds || ok=1
# a cell of another lab is refused by name
expect_exit 2 build/gaslice check mux build/gds/gsl_inv_1.gds || ok=1
# the reasons are stated
build/gaslice check template $T/offgrid.gds 2>&1 | grep -q "off the 5 nm grid" || { echo "no off-grid reason"; ok=1; }
build/gaslice check mux build/gds/gsl_inv_1.gds 2>&1 | grep -q "not a cell of lab mux" || { echo "no top-cell reason"; ok=1; }
exit $ok
