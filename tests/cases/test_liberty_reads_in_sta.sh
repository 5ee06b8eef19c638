# Every Liberty file in lib/ (written by make) reads into OpenSTA with no warning or error, and
# holds one cell per line of cells/ORDER (arrays excepted); tt and ss are there (ff if characterised).
# The clocked cells carry a latch group and their sequential arcs.
set -e; T=$1
ls lib/gaslice_tt_1p20V_25C.lib lib/gaslice_ss_1p08V_125C.lib
# every cell but arrays (kind array: copies of a characterised cell, src/views/liberty.cpp liberty_kind)
want=$(for c in $(grep -v '^#' cells/ORDER); do grep -q -E '^kind *array' cells/$c/cell.conf || echo $c; done | sort | tr '\n' ' ')
for f in lib/gaslice_*.lib; do
  n=$(basename $f .lib)
  cat > $T/$n.tcl <<TCL
read_liberty $f
foreach c [get_lib_cells */*] { puts "CELL [get_name \$c]" }
TCL
  sta -no_init -no_splash -exit $T/$n.tcl > $T/$n.log 2>&1 || { cat $T/$n.log; exit 1; }
  echo "$n: $(grep -c '^CELL' $T/$n.log) cells"
  if grep -i -E "warning|error" $T/$n.log; then echo "$n: OpenSTA reported the lines above"; exit 1; fi
  got=$(grep '^CELL' $T/$n.log | awk '{print $2}' | sort | tr '\n' ' ')
  [ "$got" = "$want" ] || { echo "$n cells: $got"; echo "want: $want"; exit 1; }
done
# each clocked cell (kind clocked) has its latch group, setup and hold against the clock and a clock
# edge arc to its output, at every corner
for f in lib/gaslice_*.lib; do
  for c in $(grep -v '^#' cells/ORDER); do
    grep -q -E '^kind *clocked' cells/$c/cell.conf || continue
    awk -v c="$c" '$1=="cell" && $2=="("c")" {t=1; next} t && $1=="cell" {t=0} t' $f > $T/$c.txt
    for k in "latch (IQ, IQN)" "timing_type : setup_rising" "timing_type : hold_rising" "_edge;" "clock : true"; do
      grep -q -F "$k" $T/$c.txt || { echo "$f $c: no '$k'"; exit 1; }
    done
    echo "$f $c: latch, setup_rising, hold_rising, clock edge arc"
  done
done
