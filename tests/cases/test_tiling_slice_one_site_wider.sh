# The 8-slice array (2 rows of 4) with one column one site too wide (an empty site inserted by script,
# the array flattened, between the tap and the predriver of the slices in column 3: slices 3 and 7) must
# fail, with the tiling check named.
set -e; source tests/cases/lib.sh; T=$1
# the slice width and the tap width, read from the generated slice (not assumed)
x=$(${PYTHON_EXE:-/opt/eda/bin/python3} - <<'PY'
import klayout.db as pya
def width(path):
    ly = pya.Layout(); ly.read(path); c = ly.top_cell()
    return c.dbbox_per_layer(ly.find_layer(189, 4)).width()
print("%.3f" % (3 * width("build/gds/gsl_slice.gds") + width("build/gds/gsl_tap.gds")))  # the slice's own tap leads it
PY
)
echo "widen at x = $x um"
damage build/gds/gsl_drv8.gds $T/drv8_wide.gds widen "$x"
expect_caught gsl_drv8 $T/drv8_wide.gds "tiling" --only tiling
expect_caught tiled_driver $T/drv8_wide.gds "tiling"
