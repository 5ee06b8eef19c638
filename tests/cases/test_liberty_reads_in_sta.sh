# Every Liberty file in lib/ (written by make) reads into OpenSTA with no warning or error, and
# holds one cell per line of cells/ORDER (arrays and clocked cells excepted); tt and ss are there (ff if characterised).
set -e; T=$1
ls lib/gaslice_tt_1p20V_25C.lib lib/gaslice_ss_1p08V_125C.lib
# every cell but arrays (kind array: copies of a characterised cell) and clocked cells (kind clocked:
# the characteriser writes no sequential tables yet, src/views/liberty.cpp liberty_kind)
want=$(for c in $(grep -v '^#' cells/ORDER); do grep -q -E '^kind *(array|clocked)' cells/$c/cell.conf || echo $c; done | sort | tr '\n' ' ')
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
